* dutydet: duty detector (two-pole RC filters on out and outb into a StrongARM, SR-latched to ddec)
* and vctrl window comparator (vlo/vstart by wsel through a TG mux, StrongARM, SR-latched to vdec).
.include ../build/xschem/dutydet_filt.spice
.include ../build/xschem/dutydet_san.spice
.include ../build/xschem/dutydet_sap.spice
.include ../build/xschem/dutydet_sr.spice
.include ../build/xschem/dutydet_inv.spice
.include ../build/xschem/dutydet_mux.spice
.subckt dutydet out outb vctrl vlo vstart wsel strobe ddec vdec vdd vss
* duty: ddec = 1 when out's duty > 50 % (mean(out) > mean(outb))
Xfo  out  fo  vss dutydet_filt                    $ 50 k/200 fF, 200 k/35 fF: ~3.5 mV p-p ripple at 400 MHz
Xfob outb fob vss dutydet_filt                    $ identical filter on the complement
Xsd  fo fob strobe dsp dsn vdd vss dutydet_san    $ nfet-input StrongARM, inputs ~0.9 V; evaluates on strobe high
Xld  dsp dsn ddec ddecb vdd vss dutydet_sr        $ holds ddec between strobes
* window: vdec = 1 when vctrl > (wsel ? vstart : vlo)
Xiw  wsel wselb vdd vss dutydet_inv
Xis  strobe strobeb vdd vss dutydet_inv           $ window StrongARM evaluates on strobe high too
Xmx  vlo vstart wsel wselb vref vdd vss dutydet_mux  $ mux on the reference side, 1 pF hold: vctrl sees one gate only
Xsw  vctrl vref strobeb wsp wsn vdd vss dutydet_sap  $ vctrl on a 1.25/0.35 gate only, no RC branch (R23)
Xlw  wsp wsn vdec vdecb vdd vss dutydet_sr
Cwfo fo vss 1f                                    $ filter outputs: ~10 um to the comparator
Cwfob fob vss 1f
Cwvc vctrl vss 2f                                 $ vctrl: ~20 um from the pin
Cwvr vref vss 1f
Cwst strobe vss 2f                                $ strobe: ~20 um to both comparators
.ends dutydet
