* interp: 64-code phase interpolator: two matched 8:1 TG paths pick taps k and k+1, replica line stages
* slew them like the line, and eight blend units drive out from 8-n of edge A and n of edge B.
* 200 MOSFETs: decode 54, two trees 56, two buffers 8, bias 4, two replica cells 14, blend 64.
.include ../build/xschem/vcdl_bias.spice
.include ../build/xschem/vcdl_cell.spice
.include ../build/xschem/interp_dec.spice
.include ../build/xschem/interp_mux8.spice
.include ../build/xschem/interp_pair.spice
.include ../build/xschem/interp_buf.spice
.subckt interp ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s5 s4 s3 s2 s1 s0 bt2 bt1 bt0 vctrl out vdd vss
* select decode: s5b..s3b for the trees, thermometer t_i = (n > i) and complements for the blend
XDEC s5 s4 s3 s2 s1 s0 s5b s4b s3b t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss interp_dec
* path A: tap k = s5 s4 s3; path B: the same tree on inputs rotated by one, so it passes tap k+1 (k = 7: ck0)
XMA ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s3 s3b s4 s4b s5 s5b ma vdd vss interp_mux8
XMB ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck0 s3 s3b s4 s4b s5 s5b mb vdd vss interp_mux8
* the line's own V-to-I, from vctrl, so the replica stages starve as the line does
XBIAS vctrl vbp vbn vdd vss vcdl_bias
* tree outputs squared by two small inverters: the 3-TG tree after a slow tap rose to only ~1.1 V into two
* replica cells' 12 um of gate, so ea/eb never swung and out never toggled (docs/notes/interp-no-toggle.md)
XBA ma qa vdd vss interp_buf
XBB mb qb vdd vss interp_buf
* replica line stages with the line's band caps: slew of A and B tracks the tap spacing (R3); they invert.
* One vcdl_cell a path: the 4.5/1.5 um cell with a 40 um starve P drives the eight blend inputs (~13 um of
* gate, ~1 tap's load) at about a tap's slew; two in parallel were sized for the old 1.5/0.75 um cell
XRA qa ea vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
XRB qb eb vbp vbn bt2 bt1 bt0 vdd vss vcdl_cell
* blend: unit i takes B when t_i = 1, so n units from B and 8 - n from A; unit 7 always takes A
XP0 ea eb t0 tb0 out vdd vss interp_pair
XP1 ea eb t1 tb1 out vdd vss interp_pair
XP2 ea eb t2 tb2 out vdd vss interp_pair
XP3 ea eb t3 tb3 out vdd vss interp_pair
XP4 ea eb t4 tb4 out vdd vss interp_pair
XP5 ea eb t5 tb5 out vdd vss interp_pair
XP6 ea eb t6 tb6 out vdd vss interp_pair
XP7 ea eb vss vdd out vdd vss interp_pair
CWma ma vss 0.5f    $ estimated wire load: tree output to its buffer, ~5 um
CWqa qa vss 0.5f    $ estimated wire load: buffer to replica, ~5 um
CWmb mb vss 0.5f    $ estimated wire load: tree output to its buffer, ~5 um
CWqb qb vss 0.5f    $ estimated wire load: buffer to replica, ~5 um
CWea ea vss 2f      $ estimated wire load: replica to eight blend units, ~20 um
CWeb eb vss 2f      $ estimated wire load: replica to eight blend units, ~20 um
CWout out vss 3f    $ estimated wire load: shorted blend outputs to obuf, ~30 um
.ends interp
