# tapsamp: lock window set by gate delays spread 1.7x over the corners

**What failed.** First cut of qe/ql: an arbiter each (two cross-coupled NAND2, ck8 against ck0),
the early and late offsets from a slower path of equal drivers. With the extra delay from the
driver's load, or from a resistor after a weak driver into the arbiter, the window edges came
out -19/+24, -25/+32, -14/+18 ps at tt, ss_hot, ff_cold (sliding-edge deck, build/work/small/dev):
a 1.7x spread, against 15..25 ps at every corner (at most 1.67x).

**Cause.** The extra delay was mostly driver resistance times gate capacitance, and the slow
ramp into the NAND input switched at a threshold that moves with the corner.

**Fix.** The resistor (res_high_po, 4.8 and 3.2 um) sits between the input inverter and a
strong driver (2/1 um), so the NAND sees a sharp edge and the delay is the resistor's
(+15 % at ss_hot, -14 % at ff_cold, spread 1.34x). The late path's resistor is shorter: the
arbiter favours ck0 by ~4 ps. Window edges now 18.6/21.9, 21.9/24.6, 16.9/17.6 ps at tt,
ss_hot, ff_cold (`signoff sim signoff/khutap.toml tapsamp --corner C`, schematic). Mismatch is
not in these figures.
