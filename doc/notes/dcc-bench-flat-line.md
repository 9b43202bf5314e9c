# dcc bench: no output once the line is extracted

**What failed.** CI's run of eadfcae: duty_trimmed_mismatch gave no value in 24 of 24 runs, each
"duty needs two rising edges in the window, found 0". ckout stayed high.

**Cause.** The bench cuts the line's input stage out of the vcdl netlist as simulated, so that
ck0 carries the line's own load. The cut assumed the hierarchical schematic: the bias is the
lines on vctrl (the Xbias instance), and three hops from `in` reach the stage's cells. Since
5d46089 the netlist is the flat extraction. The lines on vctrl are then only the V-to-I
fingers: the bias diode, RV and the four segments of RF were left out, so vbp had no load and
the starve devices were off. Three hops of single devices also stop short of ck0's tap.

**Fix.** `line_input_stage` in benches/dcc.py works on either netlist:
- the bias is everything joined to vctrl that touches no net of the signal path (in, a*, b*,
  ck*, x[abdt]N_*), grown until nothing more joins;
- stage 1 is every device on a net of a0, b0 or their cells, dummy and tap;
- stage 2's first cell and dummy stay whole, as b0's load;
- a wiring capacitor stays where one end is on a kept net; its far end goes to vss.

On the extraction this keeps 64 devices and 389 capacitors. On blocks/vcdl.spice it keeps the
same instances as before, and stage 2's dummy.

**Run.** `signoff sim signoff/khutap.toml dcc --corner tt --samples 2 --at fin_mhz=800 --at
duty_in=40` on the working tree of 159d279: 50.108 / 50.179 %, trim codes 4 (pol 0) and 10
(pol 1), 6.7..6.8 minutes a sample. The cut's wiring costs little: the first trial's deck took
145 s with the 389 capacitors, 142 s with them merged by node pair, and 137 s on the
hierarchical cut (one run each, side by side).

The trim deck now moves the offset sources and the code pins with `alter`. A reset re-reads
the kit's models: the offset search's 11 steps took 103 s with a reset each and 57 s without,
with the same decisions (ngspice on the trim deck alone, side by side).
