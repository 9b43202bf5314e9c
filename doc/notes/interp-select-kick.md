# interp: taps 4..7 came 22 ps early at ss_hot (weak select complements)

What failed. CI's signoff run of 773d1af, interp bench, ss_hot, 800 MHz (schematic): dnl_lsb 0.70.
The step 31 -> 32 was 0.30 LSB: every code from 32 on (taps 4..7 through the trees' second half)
came ~22 ps early against codes 0..31, while the line's taps were evenly spaced (8.1..8.2 LSB).

Where. Design deck in build/work/interp/dd2: that run's taps replayed as periodic PWL, interp and
obuf alone, same band and vctrl (it read 0.6999 LSB, as the bench). Tap inverter to tree output,
rise / fall: 293 / 264 ps through tap 3, 303 / 254 ps through tap 4. The tree alone with ideal
selects: equal within 1 ps. The trees with ideal complements: codes 24 -> 32 163.6 ps (taps 160 ps).

Cause. The complements s5b..s3b came from minimum inverters (0.84/0.42 um), the true selects
straight from the pin's 1 k driver. A switch whose gate hangs on a weak driver is kicked by the
edge it passes (through its gate-channel capacitance): an N gate on s5b speeds a rising edge and
slows a falling one, a P gate the other way. The two halves of a level have N and P on opposite
polarities, so they passed edges about 10 ps apart each way.

Fix. s5b..s3b from 2/1 um inverters and the true selects s5t..s3t from interp_buf (2/1 um) on
them, both polarities equally stiff (6 MOSFETs). Design deck, ss_hot 800 MHz: 0.70 -> 0.40 LSB;
ff_cold 400 MHz unchanged (0.58 -> 0.56; another cause, interp-ff-cold-400.md).
`signoff sim signoff/khutap.toml interp --corner ss_hot --at fin_mhz=800` with it and the band
trims: dnl_lsb 0.32, monotonic (all six cases: interp-ff-cold-400.md).

Then. The path from a tap to ckout still depended on the tap's duty (out does not settle at ss_hot,
band 0: ckint stays above 0.1 V): the taps' duty rises 48.7 -> 50.8 % along the line and the
path through tap 7 is 40 ps shorter than through tap 0, so the wrap interval (tap 7 to the next
tap 0) read 9.1 LSB. It is the duty gain of interp-duty-spread.md; with its fix the same run read
dnl_lsb 0.18.
