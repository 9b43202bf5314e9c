* pfd: rising-edge tri-state phase-frequency detector of fast-reset dynamic flops; after start it counts fb first.
.include ../build/xschem/pfd_buf.spice
.include ../build/xschem/pfd_ffu.spice
.include ../build/xschem/pfd_ffd.spice
.include ../build/xschem/pfd_nor.spice
.include ../build/xschem/pfd_arm.spice
.include ../build/xschem/pfd_inv.spice
.subckt pfd ref fb start up upb dn dnb vdd vss
xbr  ref  refi vdd vss pfd_buf                   $ ref (ck0) buffer: one 1/2 um inverter on the line
xbf  fb   fbi  vdd vss pfd_buf                   $ fb (ck8) buffer: the same cell, the same load
xfu  refi rst armb  up upb yu vdd vss pfd_ffu    $ up flop: ref edge first means line too long
xfd  fbi  rst armb  dn dnb yd vdd vss pfd_ffd    $ dn flop: fb edge first means line too short
xrst yu yd rst vdd vss pfd_nor                   $ one reset for both flops: rst = up and dn
xarm refi start armb vdd vss pfd_arm             $ holds both flops until a ref rise after start: opens between ref k and fb k
xarf fbi  start armf vdd vss pfd_arm             $ load twin of xarm on fbi; armf unused
xdbl dnb  dnbl vdd vss pfd_inv                   $ dnb's load as before (the old arm's input): the pump offset was balanced with it
Cwri refi vss 1f     $ estimated wire load, 10 um
Cwfi fbi  vss 1f     $ estimated wire load, 10 um
Cwrs rst  vss 2f     $ estimated wire load, 20 um (to both flops)
Cwyu yu   vss 1.5f   $ estimated wire load, 15 um
Cwyd yd   vss 1.5f   $ estimated wire load, 15 um
Cwar armb vss 2f     $ estimated wire load, 20 um (to both flops)
Cwu  up   vss 3f     $ estimated wire load to the pump, 30 um
Cwub upb  vss 3f     $ estimated wire load to the pump, 30 um
Cwd  dn   vss 3f     $ estimated wire load to the pump, 30 um
Cwdb dnb  vss 3f     $ estimated wire load to the pump, 30 um
.ends pfd
