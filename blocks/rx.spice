* rx: CMOS clock receiver, two sized inverters with the trip point at vdd/2.
.include ../build/xschem/rx_buf.spice
.subckt rx in out vdd vss
Xb in out vdd vss rx_buf   $ inverter pair; sizes and reasons in xschem/rx_buf.sch
Cwin in vss 2f             $ pad-to-receiver route, ~20 um
Cwout out vss 3f           $ route to dcc in and the div8 clock, ~30 um
.ends rx
