* div8: divide-by-eight for the control clock: three rippled TSPC divide-by-two stages, asynchronous reset (rst_n low: out low).
.include ../build/xschem/div8_inv.spice
.include ../build/xschem/div8_tffr.spice
.include ../build/xschem/div8_tffs.spice
.subckt div8 clk rst_n out vdd vss
xin clk ckb vdd vss div8_inv          $ the one small gate the receiver output sees
xrst rst_n rst vdd vss div8_inv       $ active-high reset for the q pull-downs
xa ckb rst rst_n qa vdd vss div8_tffr  $ fin/2; toggles on clk's falling edge
xb qa rst rst_n qb vdd vss div8_tffr   $ fin/4
xc qb rst_n qc vdd vss div8_tffs       $ fin/8; set high in reset
xout qc out vdd vss div8_inv          $ static full-swing out = not qc: low in reset, drives the logic's clock (10 fF)
Cwa qa vss 1f    $ estimated wire load: ~10 um stage to stage
Cwb qb vss 1f    $ estimated wire load
Cwc qc vss 0.5f  $ estimated wire load
.ends div8
