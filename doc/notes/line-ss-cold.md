# line: no 800 MHz lock point at slow, cold and low supply

**What failed.** At ss, 1.71 V, -40 C (res and cap high; ss_cold) the drawn line of 50f1474 read
band 0 at 1291.8 ps at vctrl 1.35 V against the specification's 1190, and 1424.3 ps at the
ladder's vtest (1.101 V), more than T = 1250 ps. The band search kept no band, and band 0 reached T
only at 1.427 V, 230 mV above vstart (1.197 V): no lock at 800 MHz there. The locked corners pair
slow transistors with 105 C only, and the line was sized at ss_hot alone.

**Cause.** At ss the line is slower cold than hot. The starve current at vctrl 1.35 V falls with
temperature's fall: MV's threshold rises at -40 C, and res_high_po's own tc1 (+0.5e-3/K) gives back
only part of it. DC op of vcdl_vi with one starve P (drain at 0.9 V), uA at 1.1 / 1.35 V:

| V-to-I | ss 1.71 V -40 C | ss 1.71 V 105 C | ff 1.89 V 105 C |
|---|---|---|---|
| 50f1474 (MV 61 / 0.5, RV 3.1 um) | 514 / 697 | 592 / 766 | 903 / 1131 |
| now (MV 33 / 0.25, RV 2.6 um) | 524 / 730 | 610 / 806 | 951 / 1209 |

On 50f1474 each band's bottom plate also floated while the band was off, and its 2.2 fF over the
substrate loaded out through the MIM (layout-floating-plates.md): band 0 carried three plates' worth.

**Fix.** The band switches sit in series between out and each MIM's top plate, the bottom plates on
vss (vcdl-series-bands.md): an off band leaves on out only its switch's drain. With the re-sized
switch pair and V-to-I this takes band 0 at ss_cold from 1291.8 to 1078.2 ps, 112 ps inside the
limit, without a new branch in the bias.

**Runs.** `signoff sim benches/crossings.toml line --corner C`, the line extracted from
layout/vcdl.tcl; 50f1474's line with d349b79's bench, and `signoff run benches/crossings.toml
--only spec -j 2` on d349b79's tree (`make crossings`).

| figure | ss_cold, 50f1474 | ss_cold, d349b79 | ff 1.89 V 105 C, d349b79 | limit |
|---|---|---|---|---|
| min_delay_ps | 1291.8 | 1078.2 | 677.4 | <= 1190 |
| td_vtest_b0_ps | 1424.3 | 1197.0 | 675.6 | band kept: < 1250 |
| band_kept | 0 (long: no band) | 0 | 2 | |
| vctrl_lock_v (800 MHz) | 1.427 | 1.032 | | vlo..vstart |
| lock_window_mv | -230.2 | 165.4 | 220.6 | >= 0 |
| max_delay_ps | | | 2986.8 | >= 2625 |
| overlap_pct | not read | not read | 10.9 | >= 10 |
| drift_pct | 1.64 | 1.38 | 0.25 | 1 (architecture) |

The 10.9 % was read at T/50; band ends held at 5 ps read 5.7 % on d349b79's line, 15.5 % on
8681fe1's (vcdl-band-overlap-ff-hot.md).

**Tried and dropped** (on d349b79's tree with the change; none kept, as the tree meets the rows):
- A top branch into vbp, nfet_01v8 W 1 L 0.15 from vctrl on res_high_po L 3 to vss, drawn over
  RF with its own tap (zero DRC errors, LVS match). Off at 0.5 V at ff_cold; at ss_cold 524 / 730
  -> 635 / 955 uA at 1.1 / 1.35 V. Extracted, ss_cold min_delay 1078.2 -> 1013.9 ps, band 0 at
  vtest 1197.0 -> 1117.2, lock window 165.4 -> 234.2 mV; overlap at ff, 1.89 V, 105 C 10.9 ->
  20.9 %. But the model's bw_ratio at ff_cold 400 MHz read 0.0496 (0.0471 before; limit 0.05):
  band 3 is measured at 0.6 and 1.35 V, so a faster top steepens its fitted foot. ss_hot's
  spacing_err rose 3.55 -> 4.57 ps (`signoff sim signoff/khutap.toml model --corner ff_cold
  --at fin_mhz=400` and `line --corner ss_hot --samples 0`).
- RV shorter (DC op only): L 2.2 / 1.9 give 797 / 859 uA at 1.35 V at ss_cold, but raise the
  slope at 0.5 V at ff_cold, where the loop's a peaks, by 6.6 / 12 %. Not drawn.
- MV's body on its source (DC op only): 806 uA at 1.35 V at ss_cold, the ff_cold slope +9 %, and
  MV would need a deep n-well. Not drawn.

At ss_cold MV's source sits at 0.566 V on RV, so body effect lifts its threshold to 0.743 V; MV is
saturated at the edge of moderate inversion and the current is (vctrl - Vgs) / RV.

**Left at ss_cold** (signoff/pending, line_ss_cold and window_ss_cold):
- Bands 2 and 3 lose a 400 MHz 40 % clock at 0.35 V, and bands 1..3 an 800 MHz one (band 1 at
  0.35 V is 5530 ps): a slow band's starved ramp does not end inside the clock's phase, as in
  line_pass_800_b2 and _b3 at the locked corners. So overlap_pct is not read there.
- The window comparator reads vctrl = vstart + 10 mV as below vstart (window_errors 1;
  `signoff sim benches/crossings.toml dutydet --corner ss_cold`, schematic): its lvt pfet pair has
  ~0.5 V of Vsg at 1.197 V (dutydet-window-direct-gate.md). Lock is still judged; a vctrl that
  rises past vstart is not seen as loss of lock there.

**Since.** With a9 and the resized tap (tap-spacing-draws.md) the line is slower: `make crossings`
on 545a9f5's line reads min_delay 1146.0 ps, the lock point at 1.153 V (window 43.8 mV) and drift
0.73 % at ss_cold; band 1 now also loses a 400 MHz clock at 0.35 V there.
