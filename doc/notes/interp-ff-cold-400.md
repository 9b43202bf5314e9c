# interp: DNL 0.79 LSB at ff_cold, 400 MHz (open)

What failed. `signoff sim signoff/khutap.toml interp --corner ff_cold --at fin_mhz=400 --at duty_in=40`
(line of blocks/vcdl.spice md5 c796331c, band 3 at 0.587 V, Td 2525.5 ps): dnl_lsb 0.79, monotonic 1.
The step 8k+7 -> 8k+8 is 0.24..0.58 LSB in every tap interval, the others 0.6..1.8 LSB.

Cause (as far as found). The late edge outweighs the early one again (interp-late-edge.md): the
ninth unit that fixes the boundary step at tt and ss_hot is too little in band 3 at ff_cold, where
the replica edges are 1.42..1.70 tap spacings. The replica's bias copies the line's V-to-I as it
was with RV L = 8; the line now has L = 6, so the replica tracks it less well at the corners.

Not fixed. Next: re-copy vcdl_vi into interp_bias, then weight the ninth unit by band.
