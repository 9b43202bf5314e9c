* cp: current-steering charge pump (100 uA, replica-matched) with the 3.4 pF loop capacitor and the vtest/vstart preset.
.include ../build/xschem/cp_pump.spice
.include ../build/xschem/cp_preset.spice
.subckt cp up upb dn dnb preset psel vtest vstart vctrl vdd vss
xpump up upb dn dnb vctrl vdd vss cp_pump                 $ pump, replica, OTA, C_loop
xpre  preset psel vtest vstart vctrl vdd vss cp_preset    $ preset pass gates
Cwv vctrl vss 5f     $ estimated wire load, 50 um of vctrl route in the block
.ends cp
