# vcdl, drawn with the kit's device generators.
# Run by `make layout` in an emptied build/layout: load adds to any .mag left there. um throughout.

# ---- sizes (blocks/vcdl.spice) -------------------------------------------------------
set psW 13.5; set psNF 4; set psL 0.35     ;# starve P, psNF x psW; psW <= 13.5 (LU.3)
set pW 3; set nW 2.1                         ;# switch pair, a finger; 2 on one drain (out)
set capW {3.5 2.4 2.8}                       ;# bands 0 1 2
set swW  {1.5 1 1}                           ;# their switches (lvt), in series to the top plates
set t1P 1.5; set t1N 3; set t2P 4;  set t2N 2 ;# tap
set d1N 3.3                                  ;# the dummy's N
set e9P 6; set e9N 4.2                       ;# a9's dummy load, one finger
set mimES 0.4                                ;# MIM end contact; the tail takes the vss tie
set mimT [expr {0.66+$mimES}]                ;# plate cell width less w
set pdW 12; set mvW 3.3; set mvNF 10; set mvL 0.25
set mvP [expr {$mvL+0.29}]                   ;# MV's finger pitch
set rfL 10; set rfN 4; set rvL 2.6           ;# RF as rfN legs in series (rfN even)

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
set gC 0.84                                  ;# capm to capm on one bottom plate (capm.2a)
set yc2 0.25                                 ;# plates' m3, bottom up: 2 1 0; one sheet on vss
set yc1 [expr {$yc2 + $c2 + $gC}]
set yc0 [expr {$yc1 + $c1 + $gC}]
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
ndev vcdl_d1n $d1N
ndev vcdl_t2n $t2N
foreach k {0 1 2} {ndev vcdl_b$k [lindex $swW $k] sky130_fd_pr__nfet_01v8_lvt}
ndev vcdl_mv $mvW sky130_fd_pr__nfet_01v8_lvt $mvL
foreach k {0 1 2} {
    set w [lindex $capW $k]
    dev vcdl_c$k sky130_fd_pr__cap_mim_m3_1 [list w $w l $w end_spacing $mimES]
}
dev vcdl_rf sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rfL guard 0]
dev vcdl_rv sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rvL guard 0]

# ---- starved inverter ------------------------------------------------------------------
# Plates stacked on the N side, capm to the right (turned 180), their m3 one sheet on vss,
# tied in the tails. The band switches stand in a column right of out's m1 spine, drains
# on it; each source on m2 to an m3 island right of the plates, m4 back to its top plate.
set xv  0.5     ;# plates' vss strap
set hp  [expr {0.32*$psNF}]
set xps [expr {0.44+$hp}]                        ;# PS
set xp  [expr {$xps+$hp+1.0}]                    ;# P over N
set xo  [expr {$xp+0.88}]                        ;# out's bar and spine
set xr  [expr {$xo+0.6}]                         ;# plates' right edge
set xsw [expr {$xo+0.44}]                        ;# switch gates; gate vias 0.14 off the spine
set xis [expr {$xr+1.39}]                        ;# islands, 1.34 from capm (capm.11)
set cmax [tcl::mathfunc::max {*}$capW]
set WI  [expr {ceil(20*($xo+0.055))/20.0}]
# dummy: a's islands 1.34 from b's widest capm too
set WD  [expr {max(1.6, ceil(20*($xis+1.79-$xr+$cmax-$WI))/20.0)}]
# switch k's gate pad, top: band 0 under the dummy's vss jog, then w + 0.8 a band (poly.2)
set ysw [expr {[nbot [expr {max($t1N,$d1N)}]]-0.63}]
set yts {}
foreach ws $swW {lappend yts $ysw; set ysw [expr {$ysw-$ws-0.8}]}
set ybt {}
set yvs {}
load vcdl_inv -silent
foreach k {0 1 2} {
    set yc [lindex [list $yc0 $yc1 $yc2] $k]
    set w  [lindex $capW $k]
    set ws [lindex $swW $k]
    set ysw [lindex $yts $k]
    set ym [expr {$yc + ($w+0.4)/2.0}]
    at vcdl_c$k [expr {$xr - ($w+$mimT)/2.0}] $ym 180
    # bottom plate: via2 in the tail, clear of capm and the bt tracks, to the vss strap
    set x2 [expr {$xr-$w-$mimT+0.205}]
    foreach y $yts {if {abs($ym-$y+0.115) < 0.45} {set ym [expr {$yc+0.5}]}}
    via 1 $x2 $ym
    via 2 $x2 $ym
    r m1 [expr {$xv-0.115}] [expr {$ym-0.15}] [expr {$x2+0.145}] [expr {$ym+0.15}]
    lappend yvs $ym
    # switch: drain on the spine, source to the island, gate on bt_k
    nat vcdl_b$k $ws $xsw $ysw
    set yb [nbot $ws $ysw]
    set yl [expr {$yb+min(0.3, $ws/2.0)}]
    r m1 $xo $yb [expr {$xsw-0.115}] [expr {$yb+$ws}]
    via 1 [expr {$xsw+0.22}] $yl
    r m2 [expr {$xsw+0.09}] [expr {$yl-0.15}] [expr {$xis+0.15}] [expr {$yl+0.15}]
    via 2 $xis $yl
    via 3 $xis $yl
    r m3 [expr {$xis-0.25}] [expr {$yl-0.25}] [expr {$xis+0.25}] [expr {$yl+0.25}]
    # m4 into the plate's top contact (yc+0.4 .. yc+w, right edge xr-0.4)
    set yj [expr {min(max($yl, $yc+0.6), $yc+$w-0.2)}]
    r m4 [expr {$xr-0.5}] [expr {$yj-0.2}] [expr {$xis+0.25}] [expr {$yj+0.2}]
    r m4 [expr {$xis-0.25}] [expr {min($yl,$yj)-0.25}] [expr {$xis+0.25}] [expr {max($yl,$yj)+0.25}]
    via 1 $xsw [expr {$ysw-0.115}]
    lappend ybt [expr {$ysw-0.115}]
    if {$k == 2} {set ysb $yb}
}
r m1 [expr {$xv-0.115}] 0.3 [expr {$xv+0.115}] [expr {[tcl::mathfunc::max {*}$yvs]+0.15}]
# plate gaps filled as wide as the wider plate: one m3 sheet (capm.2b)
foreach {ylo yhi w} [list [expr {$yc2+$c2+0.4}] $yc1 [expr {max($c2,$c1)}] \
                          [expr {$yc1+$c1+0.4}] $yc0 [expr {max($c1,$c0)}]] {
    r m3 [expr {$xr-$w-$mimT}] [expr {$ylo-0.1}] $xr [expr {$yhi+0.1}]
}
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
# N's sources: one stripe to the rail; the other joins it under N, off out's spine
set ynv [expr {[nbot $nW]-0.45}]
tovss [expr {$xp-0.44}] [nbot $nW]
r m1 [expr {$xp-0.555}] $ynv [expr {$xp+0.555}] [expr {$ynv+0.3}]
r m1 [expr {$xp+0.325}] $ynv [expr {$xp+0.555}] [expr {[nbot $nW]+0.3}]
# out: N's drain on m2 to the track, P's to the bar, the bar down as the switches' spine
set ynj [expr {$ynt-0.39-0.25}]
via 1 $xp $ynj
r m2 [expr {$xp-0.13}] [expr {$ynj-0.15}] [expr {$xo+0.13}] [expr {$ynj+0.15}]
via 1 $xo $ynj
iotrack [expr {$xo-0.13}] $WI
set yup [expr {$yvbp+0.5}]
via 1 $xp $yup
r m2 [expr {$xp-0.13}] [expr {$yup-0.15}] $xo [expr {$yup+0.15}]
r m1 [expr {$xo-0.115}] $ysb [expr {$xo+0.115}] [expr {$yup+0.18}]
io $xo
via 1 $xo $yup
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
# 1/2 (N 2.2 in the dummy), drawn alike in the dummy and the tap; returns its drain bar's x
proc first {nc nw} {
    pat vcdl_t1p $::t1P 0.6
    nat $nc $nw 0.6
    tovdd 0.38 [ptop $::t1P]
    # source to the rail at x 1.3: the inverter's switch column runs below x 0.38
    set yj [expr {[nbot $nw]-0.47}]
    r m1 0.265 $yj 0.495 [expr {[nbot $nw]+0.3}]
    r m1 0.265 $yj 1.415 [expr {$yj+0.31}]
    tovss 1.3 [expr {$yj+0.1}]
    glink 0.6
    io 0.6
    dbar 0.6 $nw
}
load vcdl_dum -silent
first vcdl_d1n $d1N
iotrack 0 $WD

# ---- tap on b: 1/2 then 6/3, ck on m4 to the top edge ------------------------------------
set WT 2.8
load vcdl_tap -silent
set xm [first vcdl_t1n $t1N]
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

# ---- a9's next stage, as a dummy, its gate where an inverter's is ----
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
set hm [expr {$mvP*$mvNF/2.0}]
set xmv [expr {$xrv+1.24+$hm}]
set ymv [expr {3.7 + $mvW/2.0 + 0.235}]
# one-finger cells on a shared pitch: at L < 0.26 the kit's multi-finger cell
# alternates its gate pads, one side on the sources' risers
for {set k 0} {$k < $mvNF} {incr k} {at vcdl_mv [expr {$xmv-$hm+$mvP*($k+0.5)}] $ymv 180}
# sources up to ns, drains to vbp on m2
set ymt [expr {$ymv + $mvW/2.0}]
set yns [expr {$ymt+1.2}]
for {set k 0} {$k <= $mvNF} {incr k} {
    set xs [expr {$xmv-$hm+$mvP*$k}]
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
set xpd [expr {$xmv-$hm+$mvP*(2*round(($hm-0.8)/(2*$mvP)-0.5)+1)}]   ;# on a drain stripe: its via joins the riser
pat vcdl_pd $pdW $xpd
tovdd [expr {$xpd-0.32}] [ptop $pdW]
r m1 [expr {$xpd-0.18}] [expr {$yvbp-0.13}] [expr {$xpd+0.435}] [expr {$yvbp+0.13}]
r m1 [expr {$xpd+0.205}] [expr {$yvbp-0.13}] [expr {$xpd+0.435}] [expr {$ypb+0.6}]
via 1 $xpd $yvbp

# ---- top: rails, wells, tracks, ports ---------------------------------------------------------
set X0 [expr {$xmv+$hm+0.74}]
set XE [expr {$X0 + 9*$WS + $WI + $WD + $WE + 0.4}]
load vcdl -silent
at vcdl_vi 0 0
for {set k 0} {$k < 9} {incr k} {at vcdl_stage [expr {$X0 + $k*$WS}] 0}
# b8 drives a9, drawn as every a: the same load, coupling and Miller charge as b0..b7
at vcdl_inv [expr {$X0 + 9*$WS}] 0
at vcdl_dum [expr {$X0 + 9*$WS + $WI}] 0
at vcdl_end [expr {$X0 + 9*$WS + $WI + $WD}] 0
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
