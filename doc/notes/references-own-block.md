# references ladder: its own block

**What failed.** The ladder that gives vlo, vtest and vstart sat inside the corrector (subckt
dcc). Once the dutydet, pfdcp and line benches took their references from it (R25), each had to
instance the whole corrector idle, since signoff wants every listed cell instanced: the dutydet
bench went from about 2 to 15 minutes a corner and the pfdcp bench's seven transients timed out
at 20 minutes (`signoff sim dutydet` / `pfdcp` at three corners, loaded machine; an idle dcc
makes each time point about 7x dearer).

**Fix.** The ladder is its own leaf block, dcc_ref (blocks/dcc_ref.spice, ports vlo vtest vstart
vdd vss), beside the corrector in blocks/khutap.spice; the corrector's ports lose vlo, vtest and
vstart, which it never used. Benches instance dcc_ref alone. `signoff sim dutydet --corner tt`
and `signoff sim pfdcp --corner tt` then ran in under 4 minutes each beside other jobs, with the
same figures as with the idle corrector (kick 1.231 mV, offset 0.0039 %; pump offset 6.21 ps,
match 0.123 %, reset pulse 181.5 ps).
