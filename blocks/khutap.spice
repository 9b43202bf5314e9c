* khutap_analog: the level above the ten analog blocks of khutap (architecture.md, Signal flow).
* Decks include the blocks first (signoff's $SIGNOFF_NETLIST, or the block files) and then this
* file; it includes no block itself, so no block is defined twice. The control pins (trim, band,
* phase, preset, start, strobe) are driven by the logic once it exists, by the deck until then;
* vctrl is brought out as an analog observation pin.
*
* div8 is clocked from rx's output, ahead of the corrector: the control clock then runs whatever
* the trim or vctrl does (a trial trim code that swallows the pulse, or a stopped clock that rails
* vctrl, cannot stop the logic that must recover from it).
.subckt khutap_analog ckin ckout clk_ctl rst_n pol t7 t6 t5 t4 t3 t2 t1 t0 bt2 bt1 bt0
+ s5 s4 s3 s2 s1 s0 preset psel start wsel strobe q1 q2 q3 q4 q5 q6 q7 q8 qe ql ddec vdec vctrl
+ vdd vss
xrx      ckin ckrx vdd vss rx
xdcc     ckrx ckd pol t7 t6 t5 t4 t3 t2 t1 t0 vdd vss dcc
xref     vlo vtest vstart vdd vss dcc_ref
xvcdl    ckd ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vctrl bt2 bt1 bt0 vdd vss vcdl
xpfd     ck0 ck8 start up upb dn dnb vdd vss pfd
xcp      up upb dn dnb preset psel vtest vstart vctrl vdd vss cp
xtapsamp ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 q1 q2 q3 q4 q5 q6 q7 q8 qe ql vdd vss tapsamp
xdiv8    ckrx rst_n clk_ctl vdd vss div8
xinterp  ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 s5 s4 s3 s2 s1 s0 bt2 bt1 bt0 vctrl ckint vdd vss interp
xobuf    ckint ckout ckoutb vdd vss obuf
xdutydet ckout ckoutb vctrl vlo vstart wsel strobe ddec vdec vdd vss dutydet
* Estimated wire loads of the routes between blocks (0.1 fF/um): every tap ck0..ck8 runs ~80 um
* to the sampler, interpolator and pfd, all alike so that no tap is slower than its neighbours.
cwckd  ckd   vss 5f
cwckrx ckrx  vss 8f
cwint  ckint vss 5f
cwvc   vctrl vss 15f
cwck0  ck0   vss 8f
cwck1  ck1   vss 8f
cwck2  ck2   vss 8f
cwck3  ck3   vss 8f
cwck4  ck4   vss 8f
cwck5  ck5   vss 8f
cwck6  ck6   vss 8f
cwck7  ck7   vss 8f
cwck8  ck8   vss 8f
* Dummy loads: ck0 carries the sampler clock and pfd ref inputs (4.5 fF over a sampler D input),
* ck8 the pfd fb input and the early and late samplers but no interpolator inputs. Kit gates, so they
* track the corners as the inputs they copy do.
* The interpolator's selected inputs add up to 16 fF more, with the phase code: not evened here.
xtapdum  ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 vdd vss tapdum
.ends khutap_analog
