* dcc_ref: the references ladder: vlo, vtest and vstart as fractions of vdd, for the pump's preset and
* the detector's window; its own block, beside the corrector, so a bench can take the references alone.
* one string, one device, one width: the ratios hold over corners; 100 k, 18 uA at 1.8 V
.subckt dcc_ref vlo vtest vstart vdd vss
XV0 vdd vstart vss sky130_fd_pr__res_high_po W=1.41 L=129.12 mult=1 m=1 $ 30.1 k: vstart 0.700 vdd, 1.323 V at 1.89 V
XV1 vstart vtest vss sky130_fd_pr__res_high_po W=1.41 L=23.10 mult=1 m=1 $ 5.6 k: vstart - vtest 0.056 vdd, ~0.1 V
XV2 vtest vlo vss sky130_fd_pr__res_high_po W=1.41 L=182.07 mult=1 m=1 $ 42.3 k: vtest 0.644 vdd
XV3 vlo vss vss sky130_fd_pr__res_high_po W=1.41 L=95.31 mult=1 m=1 $ 22.3 k: vlo 0.222 vdd, 0.380 V at 1.71 V
.ends dcc_ref
