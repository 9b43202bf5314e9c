* interp: 64-code phase interpolator: two matched 8:1 TG paths pick taps k and k+1, replica line stages
* slew them like the line, and nine blend units drive out from 9-n of edge A and n of edge B.
* 249 MOSFETs: decode 54, true selects 6, tap inverters 16, two trees 56, two buffers 4, bias 4, two replica
* cells 14, blend 72, band trims 20, out band switches 3.
.include ../build/xschem/interp_bias.spice
.include ../build/xschem/interp_rep.spice
.include ../build/xschem/interp_dec.spice
.include ../build/xschem/interp_mux8.spice
.include ../build/xschem/interp_pair.spice
.include ../build/xschem/interp_trim.spice
.include ../build/xschem/interp_buf.spice
.include ../build/xschem/interp_tapinv.spice
.include ../build/xschem/interp_band.spice
.subckt interp ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s5 s4 s3 s2 s1 s0 bt2 bt1 bt0 vctrl out vdd vss
* select decode: s5b..s3b for the trees, thermometer t_i = (n > i) and complements for the blend
XDEC s5 s4 s3 s2 s1 s0 s5b s4b s3b t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss interp_dec
* true selects, as stiff as the complements: weak select gates are kicked by the edges they pass, and the
* two tree halves drifted 22 ps apart at ss_hot (interp-select-kick.md)
XS5 s5b s5t vdd vss interp_buf
XS4 s4b s4t vdd vss interp_buf
XS3 s3b s3t vdd vss interp_buf
* one inverter a tap: the tap sees a fixed gate whatever the code; the trees carry the inverted taps
XT0 ck0 ckn0 vdd vss interp_tapinv
XT1 ck1 ckn1 vdd vss interp_tapinv
XT2 ck2 ckn2 vdd vss interp_tapinv
XT3 ck3 ckn3 vdd vss interp_tapinv
XT4 ck4 ckn4 vdd vss interp_tapinv
XT5 ck5 ckn5 vdd vss interp_tapinv
XT6 ck6 ckn6 vdd vss interp_tapinv
XT7 ck7 ckn7 vdd vss interp_tapinv
* path A: tap k = s5 s4 s3; path B: the same tree on inputs rotated by one, so it passes tap k+1 (k = 7: ck0)
XMA ckn0 ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 s3t s3b s4t s4b s5t s5b ma vdd vss interp_mux8
XMB ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn0 s3t s3b s4t s4b s5t s5b mb vdd vss interp_mux8
* a copy of the line's V-to-I on vctrl, so the replica stages starve as the line does
XBIAS vctrl vbp vbn vdd vss interp_bias
* tree outputs inverted back and squared (interp-no-toggle.md)
XBA ma qa vdd vss interp_buf
XBB mb qb vdd vss interp_buf
* replica stages: the line's starved stage and band caps, scaled to the blend's load and starved on both
* sides, so the edges of A and B are ramps that follow the line's in every band (R3, R15); they invert.
XRA qa ea vbp vbn bt2 bt1 bt0 vdd vss interp_rep
XRB qb eb vbp vbn bt2 bt1 bt0 vdd vss interp_rep
* blend: unit i takes B when t_i = 1, so n units from B and 9 - n from A; units 7 and 8 always take A.
* The ninth unit: the late edge outweighs the early one in the fight, so with eight equal units code 8k+7
* sat 0.8 LSB late and the step to 8k+8 was 0.15 LSB (interp-late-edge.md)
XP0 ea eb t0 tb0 out vdd vss interp_pair
XP1 ea eb t1 tb1 out vdd vss interp_pair
XP2 ea eb t2 tb2 out vdd vss interp_pair
XP3 ea eb t3 tb3 out vdd vss interp_pair
XP4 ea eb t4 tb4 out vdd vss interp_pair
XP5 ea eb t5 tb5 out vdd vss interp_pair
XP6 ea eb t6 tb6 out vdd vss interp_pair
XP7 ea eb vss vdd out vdd vss interp_pair
XP8 ea eb vss vdd out vdd vss interp_pair
* band trims on A: ~0.3 unit in bands 1..3, ~0.6 in band 3 (interp-ff-cold-400.md)
XTR0 ea eb bt0 out vdd vss interp_trim
XTR2 ea eb bt2 out vdd vss interp_trim
* the line cell's band caps on out: out slows with the band, as ea and eb do (interp-out-band.md)
XOB out bt2 bt1 bt0 vss interp_band
CWma ma vss 0.5f    $ estimated wire load: tree output to its buffer, ~5 um
CWqa qa vss 0.5f    $ estimated wire load: buffer to replica, ~5 um
CWmb mb vss 0.5f    $ estimated wire load: tree output to its buffer, ~5 um
CWqb qb vss 0.5f    $ estimated wire load: buffer to replica, ~5 um
CWn0 ckn0 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWn1 ckn1 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWn2 ckn2 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWn3 ckn3 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWn4 ckn4 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWn5 ckn5 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWn6 ckn6 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWn7 ckn7 vss 1f    $ estimated wire load: tap inverter to both trees, ~10 um
CWea ea vss 2f      $ estimated wire load: replica to eight blend units, ~20 um
CWeb eb vss 2f      $ estimated wire load: replica to eight blend units, ~20 um
CWout out vss 3f    $ estimated wire load: shorted blend outputs to obuf, ~30 um
.ends interp
