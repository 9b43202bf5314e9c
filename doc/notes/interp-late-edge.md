# interp: the late edge outweighs the early one (boundary step 0.15 LSB)

What failed. First run of the interp bench, `signoff sim signoff/khutap.toml interp --corner tt
--at fin_mhz=800 --at duty_in=40`, on the line then in blocks/vcdl.spice, band 0 at 0.941 V (Td 1272.6 ps): dnl_lsb 2.27, monotonic 0. A design deck
with ideal taps (exact T/8, same vctrl and band) showed the blend's own share: steps inside a tap
interval 0.92..1.18 LSB, the step 8k+7 -> 8k+8 only 0.13..0.18 LSB (dnl 0.87). Paths A and B agree
within 2.5 ps, so it is the blend.

Cause. While the early edge has switched and the late one has not, the late units hold out at its
rail; one early unit (code 8k+7) barely moves it, so the phase ran ~1.12 LSB a step and reached
7.8 LSB at n = 7. Slower replica edges did not help: with the replica current cut 1.5x it no longer
swung in half a period and out stopped. A wider blend P (1.68..3.5 um) did not change the shape.

Fix. A ninth blend unit held on A (the early edge keeps 2/9 at n = 7) and the blend P enable 2.5 ->
1.8 um. Ideal taps: steps 0.93..1.08 LSB, dnl 0.08.
