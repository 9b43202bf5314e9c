* obuf: output buffer, three tapered inverters from the interpolator into the 250 fF ckout spine (out),
* and a quarter-scale copy of the last stage into a quarter-scale MIM load for outb (= not out).
.include ../build/xschem/obuf_drv.spice
.subckt obuf in out outb vdd vss
Xdrv in out outb vdd vss obuf_drv   $ S1 1.2/3, S2 3.5/8.75, S3 12/30 um; S3q 3/7.5 um into ~60 fF
Cwout out vss 3f                    $ out: ~30 um inside the block to the spine pin
Cwoutb outb vss 2f                  $ outb: ~20 um to the MIM and the detector
.ends obuf
