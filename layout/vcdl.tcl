# vcdl, drawn with the kit's device generators.
# Run by `make layout` in an emptied build/layout: load adds to any .mag left there. um throughout.

# ---- sizes (blocks/vcdl.spice) -------------------------------------------------------
set psW 13.5; set psNF 4; set psL 0.35     ;# starve P, psNF x psW; psW <= 13.5 (LU.3)
set pW 3.25; set nW 2.25                     ;# switch pair, a finger; 2 on one drain (out)
set capW {3.0 3.0 2.8}                       ;# bands 0 1 2
set swW  {2 2 2}                             ;# their switches
set t1P 1;  set t1N 2;  set t2P 6;  set t2N 3 ;# tap, and the dummy's first stage
set e9P 6.5; set e9N 4.5                     ;# b8's dummy, one finger
set mimES 0.4                                ;# MIM end contact; the kit's 1.2 tail loads the floating plate
set mimT [expr {0.66+$mimES}]                ;# plate cell width less w
set pdW 12; set mvW 6.1; set mvNF 10; set mvL 0.5
set rfL 10.5; set rfN 4; set rvL 3.1         ;# RF as rfN legs in series (rfN even)

proc f {v} {format %.3f $v}
proc r {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc at {cell x y {o ""}} {
    box 0 0 0 0
    if {$o eq ""} {
        getcell $cell child 0 0 parent [f $x]um [f $y]um
    } else {
        getcell $cell $o child 0 0 parent [f $x]um [f $y]um
    }
}
# kit via procs, cut centred at x y
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    box [f [expr {$x-$h}]]um [f [expr {$y-$h}]]um [f [expr {$x+$h}]]um [f [expr {$y+$h}]]um
    sky130::via${n}_draw
}
proc dev {cell type p} {
    load $cell -silent
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $p]
}
proc lab {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---- row heights -------------------------------------------------------------------
# N side: the band plates stacked over the switches and N; P side: PS and P.
lassign $capW c0 c1 c2
set yc2 0.25                                 ;# plates, bottom up: 2 1 0
set yc1 [expr {$yc2 + $c2 + 0.4 + 1.2}]      ;# bt2 between 2 and 1
set yc0 [expr {$yc1 + $c1 + 0.4 + 1.6}]      ;# bt1, bt0 between 1 and 0
set ynt [expr {$yc0 + $c0 + 0.4 + 0.31}]     ;# nfet gate pads, top; 0.3 over plate 0
set yio  [expr {$ynt+0.2}]  ;# in / out track (m2), 0.5 over plate 0
set yvbp [expr {$yio+0.9}]  ;# vbp track (m2), on the pfet pads
set ypb  [expr {$yvbp-0.115}] ;# pfet gate pads, bottom
set yvdd [expr {$ypb+0.435+max($psW,$pW,$t2P,$pdW,$e9P)+0.7}] ;# vdd rail bottom (m1)
set H    [expr {$yvdd+0.9}]

proc nat {cell w x {yt ""}} {
    if {$yt eq ""} {set yt $::ynt}
    at $cell $x [expr {$yt - $w/2.0 - 0.235}]
}
proc pat {cell w x} {at $cell $x [expr {$::ypb + $w/2.0 + 0.255}]}
proc nbot {w {yt ""}} {
    if {$yt eq ""} {set yt $::ynt}
    expr {$yt - 0.39 - $w}
}
proc ptop {w} {expr {$::ypb + 0.435 + $w}}
# stripe to a rail, m1
proc tovss {xs ybot} {r m1 [expr {$xs-0.115}] 0.3 [expr {$xs+0.115}] $ybot}
proc tovdd {xs ytop} {r m1 [expr {$xs-0.115}] $ytop [expr {$xs+0.115}] $::yvdd}
proc io {x} {via 1 $x $::yio}
proc iotrack {x1 x2} {r m2 $x1 [expr {$::yio-0.15}] $x2 [expr {$::yio+0.15}]}
# gate link from nfet pad to pfet pad, l = 0.15
proc glink {x} {r m1 [expr {$x-0.145}] [expr {$::ynt-0.23}] [expr {$x+0.145}] [expr {$::ypb+0.23}]}
# drain bar right of a stacked nfet/pfet pair, l = 0.15
proc dbar {x wn} {
    set xb [expr {$x+0.65}]
    r m1 [expr {$x+0.105}] [expr {$::ynt-0.9}] [expr {$xb+0.23}] [expr {$::ynt-0.39}]
    r m1 [expr {$x+0.105}] [expr {$::ypb+0.435}] [expr {$xb+0.23}] [expr {$::ypb+0.8}]
    r m1 $xb [expr {$::ynt-0.9}] [expr {$xb+0.23}] [expr {$::ypb+0.8}]
    return [expr {$xb+0.115}]
}
# via stack to m4 on a 0.5 um m3 island (m3.6)
proc up4 {x y} {
    via 1 $x $y; via 2 $x $y; via 3 $x $y
    r m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

# ---- devices, from the kit's generators ------------------------------------------------
set P {guard 0 topc 0 botc 1}
set N {guard 0 topc 1 botc 0}
proc pdev {cell w {type sky130_fd_pr__pfet_01v8} {l 0.15} {nf 1}} {
    dev $cell $type [dict merge $::P [list w $w l $l nf $nf]]
}
proc ndev {cell w {type sky130_fd_pr__nfet_01v8} {l 0.15} {nf 1}} {
    dev $cell $type [dict merge $::N [list w $w l $l nf $nf]]
}
pdev vcdl_ps $psW sky130_fd_pr__pfet_01v8_lvt $psL $psNF
pdev vcdl_pd $pdW sky130_fd_pr__pfet_01v8_lvt $psL
pdev vcdl_p  $pW
pdev vcdl_p9 $e9P
pdev vcdl_t1p $t1P
pdev vcdl_t2p $t2P
ndev vcdl_n  $nW
ndev vcdl_n9 $e9N
ndev vcdl_t1n $t1N
ndev vcdl_t2n $t2N
# band 0's switch: pad below, in the gap with bt1
dev vcdl_b0 sky130_fd_pr__nfet_01v8 [list guard 0 topc 0 botc 1 w [lindex $swW 0] l 0.15]
foreach k {1 2} {ndev vcdl_b$k [lindex $swW $k]}
ndev vcdl_mv $mvW sky130_fd_pr__nfet_01v8_lvt $mvL $mvNF
foreach k {0 1 2} {
    set w [lindex $capW $k]
    dev vcdl_c$k sky130_fd_pr__cap_mim_m3_1 [list w $w l $w end_spacing $mimES]
}
dev vcdl_rf sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rfL guard 0]
dev vcdl_rv sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rvL guard 0]

# ---- starved inverter ------------------------------------------------------------------
# Plates stacked on the N side, capm to the right (turned 180), their top-plate contacts
# under one m4 strap from out. Each switch under its plate; its drain meets the plate in
# the plate's tail, clear of capm (capm.8). Plates 1.2 / 1.6 apart (capm.2b), the bt
# tracks between them; out's m3 island 1.2 above the stack.
set WD  1.6
set xs  1.35    ;# switches
set xv  0.5     ;# their vss strap
set hp  [expr {0.32*$psNF}]
set xps [expr {0.44+$hp}]                        ;# PS
set xp  [expr {$xps+$hp+1.0}]                    ;# P over N
set xo  [expr {$xp+0.88}]                        ;# out's bar and m4 strap
set xr  [expr {$xo+0.6}]                         ;# plates' right edge
set cmax [tcl::mathfunc::max {*}$capW]
set WI  [expr {ceil(20*max($xo+0.055, $cmax+$mimT+1.2-$WD))/20.0}]
# band k: plate bottom, switch pad top (band 0: diff bottom, pad below), drain via.
# The bt tracks run in the gaps: under a floating plate each put 0.4..1 fF on it.
lassign $swW s0 s1 s2
set yt2 [expr {$yc1-0.7}]
set yt1 [expr {$yc0-1.2}]
set yd0 [expr {$yc0-0.2}]
set band [list \
    0 [list $yc0 $yd0 [expr {max($yc0+0.25, $yd0+0.3)}]] \
    1 [list $yc1 $yt1 [expr {$yt1-0.39-$s1/2.0}]] \
    2 [list $yc2 $yt2 [expr {$yt2-0.39-$s2/2.0}]]]
set ybt {}
load vcdl_inv -silent
foreach k {0 1 2} {
    lassign [dict get $band $k] yc yt yv
    set w  [lindex $capW $k]
    set ws [lindex $swW $k]
    at vcdl_c$k [expr {$xr - ($w+$mimT)/2.0}] [expr {$yc + ($w+0.4)/2.0}] 180
    if {$k == 0} {
        at vcdl_b0 $xs [expr {$yt + $ws/2.0 - 0.155}]
        set yb $yt
        set yg [expr {$yt-0.3}]
    } else {
        nat vcdl_b$k $ws $xs $yt
        set yb [nbot $ws $yt]
        set yg [expr {$yt+0.1}]
    }
    # source: to the rail (band 2) or the strap
    if {$k == 2} {
        tovss [expr {$xs-0.22}] $yb
    } else {
        r m1 [expr {$xv-0.115}] [expr {$yb+0.1}] [expr {$xs-0.105}] [expr {$yb+0.4}]
    }
    # drain to the plate's tail, clear of capm
    set xd [expr {$xs+0.22}]
    set x2 [expr {min(max($xd, $xr-$w-$mimT+0.205), $xr-0.48-$w)}]
    via 1 $xd $yv
    via 2 $x2 $yv
    if {$x2 != $xd} {r m2 [expr {$xd-0.15}] [expr {$yv-0.15}] [expr {$x2+0.15}] [expr {$yv+0.15}]}
    via 1 $xs $yg
    lappend ybt $yg
}
r m1 [expr {$xv-0.115}] 0.3 [expr {$xv+0.115}] [expr {$yd0+0.4}]
# N and P, 2 fingers on one drain (out): one-finger cells 0.44 apart, their gate pads
# joined by one contact bar. The kit's 2-finger cell at L 0.15 puts one pad on each side.
foreach dx {-0.22 0.22} {
    nat vcdl_n $nW [expr {$xp+$dx}]
    pat vcdl_p $pW [expr {$xp+$dx}]
}
foreach y [list [expr {$ynt-0.115}] [expr {$ypb+0.115}]] {
    r poly [expr {$xp-0.385}] [expr {$y-0.165}] [expr {$xp+0.385}] [expr {$y+0.165}]
    r li [expr {$xp-0.385}] [expr {$y-0.085}] [expr {$xp+0.385}] [expr {$y+0.085}]
    r pc [expr {$xp-0.305}] [expr {$y-0.085}] [expr {$xp+0.305}] [expr {$y+0.085}]
    r m1 [expr {$xp-0.365}] [expr {$y-0.115}] [expr {$xp+0.365}] [expr {$y+0.115}]
}
glink $xp
r m1 [expr {$xp-0.18}] [expr {$ynt-0.23}] [expr {$xp+0.18}] [expr {$yio+0.13}]
io $xp
iotrack 0 [expr {$xp+0.13}]
foreach dx {-0.44 0.44} {tovss [expr {$xp+$dx}] [nbot $nW]}
# out: N's drain on m2 to the track, P's to the bar, the bar to m4 over the plates
set ynj [expr {$ynt-0.39-0.25}]
via 1 $xp $ynj
r m2 [expr {$xp-0.13}] [expr {$ynj-0.15}] [expr {$xp+0.53}] [expr {$ynj+0.15}]
r m2 [expr {$xp+0.27}] $ynj [expr {$xp+0.53}] $yio
iotrack [expr {$xp+0.27}] $WI
set yup [expr {$yvbp+0.5}]
via 1 $xp $yup
r m2 [expr {$xp-0.13}] [expr {$yup-0.15}] $xo [expr {$yup+0.15}]
r m1 [expr {$xo-0.115}] [expr {$yio-0.18}] [expr {$xo+0.115}] [expr {$yup+0.18}]
io $xo
up4 $xo $yup
r m4 [expr {$xo-0.2}] 0.65 [expr {$xo+0.2}] [expr {$yup+0.165}]
# PS: gates on vbp, even stripes to vdd, odd to np with P's source
pat vcdl_ps $psW $xps
r m1 [expr {$xps-$hp+0.165}] $ypb [expr {$xps+$hp-0.165}] [expr {$ypb+0.23}]
via 1 $xps $yvbp
set ynp [expr {$ypb+2.0}]
for {set k 0} {$k <= $psNF} {incr k} {
    set x [expr {$xps-$hp+0.64*$k}]
    if {$k % 2 == 0} {tovdd $x [ptop $psW]} else {via 1 $x $ynp}
}
via 1 [expr {$xp-0.44}] $ynp
via 1 [expr {$xp+0.44}] $ynp
r m2 [expr {$xps-$hp+0.64-0.13}] [expr {$ynp-0.15}] [expr {$xp+0.57}] [expr {$ynp+0.15}]

# ---- dummy on a: a tap's input stage ----------------------------------------------------
# 1/2, drawn alike in the dummy and the tap; returns its drain bar's x
proc first {} {
    pat vcdl_t1p $::t1P 0.6
    nat vcdl_t1n $::t1N 0.6
    tovdd 0.38 [ptop $::t1P]
    tovss 0.38 [nbot $::t1N]
    glink 0.6
    io 0.6
    dbar 0.6 $::t1N
}
load vcdl_dum -silent
first
iotrack 0 $WD

# ---- tap on b: 1/2 then 6/3, ck on m4 to the top edge ------------------------------------
set WT 2.8
load vcdl_tap -silent
set xm [first]
pat vcdl_t2p $t2P 2.0
nat vcdl_t2n $t2N 2.0
tovss 1.78 [nbot $t2N]
tovdd 1.78 [ptop $t2P]
glink 2.0
r m1 [expr {$xm-0.115}] [expr {$ynt+0.35}] 1.9 [expr {$ynt+0.6}]
set xck [dbar 2.0 $t2N]
r m1 2.105 [expr {[nbot $t2N]+0.3}] [expr {$xck+0.115}] [expr {$ynt-0.39}]
set yck [expr {$ypb+3.5}]
up4 2.22 $yck
r m4 2.02 [expr {$yck-0.165}] 2.42 $H
iotrack 0 $WT

# ---- b8's next stage, as a dummy, its gate where an inverter's is: b8 as long as b0..b7 ----
set WE [expr {$xp+1.0}]
load vcdl_end -silent
pat vcdl_p9 $e9P $xp
nat vcdl_n9 $e9N $xp
foreach xs [list [expr {$xp-0.22}] [expr {$xp+0.22}]] {tovdd $xs [ptop $e9P]; tovss $xs [nbot $e9N]}
glink $xp
io $xp
iotrack 0 [expr {$xp+0.19}]

# ---- stage: a, dummy, b, tap ----------------------------------------------------------------
set WS [expr {2*$WI + $WD + $WT}]
load vcdl_stage -silent
at vcdl_inv 0 0
at vcdl_dum $WI 0
at vcdl_inv [expr {$WI+$WD}] 0
at vcdl_tap [expr {2*$WI+$WD}] 0

# ---- V-to-I: RF as 8 legs, RV, MV, the diode -------------------------------------------------
load vcdl_vi -silent
set hf [expr {$rfL/2.0 - 0.04 + 2.16}]  ;# leg half height
set hv [expr {$rvL/2.0 - 0.04 + 2.16}]
set yr0 1.2
for {set i 0} {$i < $rfN} {incr i} {
    set x [expr {0.6 + 1.2*$i}]
    at vcdl_rf $x [expr {$yr0+$hf}]
    if {$i % 2 == 0 && $i < $rfN-1} {
        r m1 [expr {$x-0.125}] [expr {$yr0+2*$hf-0.5}] [expr {$x+1.325}] [expr {$yr0+2*$hf-0.03}]
    }
    if {$i % 2 == 1 && $i < $rfN-1} {
        r m1 [expr {$x-0.125}] [expr {$yr0+0.03}] [expr {$x+1.325}] [expr {$yr0+0.5}]
    }
}
tovss 0.6 [expr {$yr0+0.5}]
set xrl [expr {0.6 + 1.2*($rfN-1)}]     ;# last leg, ends at its foot
via 1 $xrl [expr {$yr0+1.0}]
r m2 [expr {$xrl-0.13}] [expr {$yr0+0.8}] [expr {$xrl+0.13}] [expr {$yvbp+0.15}]
set xrv [expr {$xrl+0.9}]
at vcdl_rv $xrv [expr {$yr0+$hv}]
tovss $xrv [expr {$yr0+0.5}]
set hm [expr {0.79*$mvNF/2.0}]
set xmv [expr {$xrv+1.24+$hm}]
set ymv [expr {3.7 + $mvW/2.0 + 0.235}]
at vcdl_mv $xmv $ymv 180
# sources up to ns, drains to vbp on m2
set ymt [expr {$ymv + $mvW/2.0}]
set yns [expr {$ymt+1.2}]
for {set k 0} {$k <= $mvNF} {incr k} {
    set xs [expr {$xmv-$hm+0.79*$k}]
    if {$k % 2 == 0} {
        r m1 [expr {$xs-0.115}] $ymt [expr {$xs+0.115}] [expr {$yns+0.3}]
    } else {
        via 1 $xs [expr {$ymt-0.5}]
        r m2 [expr {$xs-0.13}] [expr {$ymt-0.6}] [expr {$xs+0.13}] [expr {$yvbp+0.15}]
    }
}
r m1 [expr {$xrv-0.125}] $yns [expr {$xmv+$hm+0.115}] [expr {$yns+0.3}]
r m1 [expr {$xrv-0.125}] [expr {$yr0+2*$hv-2.1}] [expr {$xrv+0.125}] [expr {$yns+0.3}]
r m1 [expr {$xmv-$hm+0.165}] 3.7 [expr {$xmv+$hm-0.165}] 3.93
set xpd [expr {$xmv-$hm+0.79*(2*round(($hm-0.8)/1.58-0.5)+1)}]   ;# on a drain stripe: its via joins the riser
pat vcdl_pd $pdW $xpd
tovdd [expr {$xpd-0.32}] [ptop $pdW]
r m1 [expr {$xpd-0.18}] [expr {$yvbp-0.13}] [expr {$xpd+0.435}] [expr {$yvbp+0.13}]
r m1 [expr {$xpd+0.205}] [expr {$yvbp-0.13}] [expr {$xpd+0.435}] [expr {$ypb+0.6}]
via 1 $xpd $yvbp

# ---- top: rails, wells, tracks, ports ---------------------------------------------------------
set X0 [expr {$xmv+$hm+0.74}]
set XE [expr {$X0 + 9*$WS + $WE + 0.4}]
load vcdl -silent
at vcdl_vi 0 0
for {set k 0} {$k < 9} {incr k} {at vcdl_stage [expr {$X0 + $k*$WS}] 0}
at vcdl_end [expr {$X0 + 9*$WS}] 0
# vss rail and substrate ties
r m1 0 0 $XE 0.6
r psd 0.075 0.09 [expr {$XE-0.075}] 0.51
r psc 0.2 0.215 [expr {$XE-0.2}] 0.385
r li 0.12 0.135 [expr {$XE-0.12}] 0.465
r mcon 0.2 0.215 [expr {$XE-0.2}] 0.385
# vdd rail, one well tied along it
set xnw [expr {$xpd-1.1}]
r nwell $xnw [expr {$ypb-0.6}] $XE $H
r m1 0 $yvdd $XE [expr {$yvdd+0.6}]
r nsd [expr {$xnw+0.3}] [expr {$yvdd+0.09}] [expr {$XE-0.3}] [expr {$yvdd+0.51}]
r nsc [expr {$xnw+0.425}] [expr {$yvdd+0.215}] [expr {$XE-0.425}] [expr {$yvdd+0.385}]
r li [expr {$xnw+0.345}] [expr {$yvdd+0.135}] [expr {$XE-0.345}] [expr {$yvdd+0.465}]
r mcon [expr {$xnw+0.425}] [expr {$yvdd+0.215}] [expr {$XE-0.425}] [expr {$yvdd+0.385}]
# tracks
r m2 [expr {$xrl-0.13}] [expr {$yvbp-0.15}] $XE [expr {$yvbp+0.15}]
foreach n {bt0 bt1 bt2} y $ybt {
    r m2 [expr {$X0-0.3}] [expr {$y-0.15}] $XE [expr {$y+0.15}]
    lab $n m2 [expr {$X0-0.3}] [expr {$y-0.15}] [expr {$X0}] [expr {$y+0.15}]
}
lab in m2 $X0 [expr {$yio-0.15}] [expr {$X0+0.5}] [expr {$yio+0.15}]
lab vctrl m1 [expr {$xmv-0.5}] 3.7 [expr {$xmv+0.5}] 3.93
lab vdd m1 0 $yvdd 1 [expr {$yvdd+0.6}]
lab vss m1 0 0 1 0.6
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$X0 + $k*$WS + 2*$WI + $WD + 2.22}]
    lab ck$k m4 [expr {$x-0.2}] [expr {$H-0.5}] [expr {$x+0.2}] $H
}

select top cell
puts "vcdl bbox [box values]"
writeall force
gds write vcdl.gds
quit -noprompt
