* obuf: output buffer, a first inverter and three tapered ones from the interpolator into the 250 fF
* ckout spine (out), four in all so that ckout is in phase with the line's taps,
* and a quarter-scale copy of the last stage into a quarter-scale MIM load for outb (= not out).
.include ../build/xschem/obuf_pre.spice
.include ../build/xschem/obuf_drv.spice
.subckt obuf in out outb vdd vss
Xpre in inb vdd vss obuf_pre   $ 1/2.5 um: four stages in all, so out follows in (three alone inverted the clock)
Xdrv inb out outb vdd vss obuf_drv   $ S1 1.2/3, S2 3.5/8.75, S3 12/30 um; S3q 3/7.5 um into ~60 fF
Cwinb inb vss 1f                    $ inb: next to the first tapered stage
Cwout out vss 3f                    $ out: ~30 um inside the block to the spine pin
Cwoutb outb vss 2f                  $ outb: ~20 um to the MIM and the detector
.ends obuf
