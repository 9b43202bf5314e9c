# vcdl, drawn with the kit's device generators.
# Run by `make layout` in an emptied build/layout: load adds to any .mag left there. um throughout.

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
set H    19.2     ;# row height
set ynt  8.3      ;# nfet gate pads, top
set ypb  11.385   ;# pfet gate pads, bottom
set ybt  {8.5 9.0 9.5}   ;# bt0 bt1 bt2 tracks (m2)
set yio  10.5     ;# in / out track (m3), 0.7 um clear of the m2 tracks
set yvbp 11.5     ;# vbp track (m2), on the pfet pads
set yvdd 18.3     ;# vdd rail bottom (m1)

# nfet, pad on top at ynt: stripes [ynt-0.39-w, ynt-0.39]
proc nat {cell w x} {at $cell $x [expr {$::ynt - $w/2.0 - 0.235}]}
# pfet, pad below at ypb: stripes [ypb+0.435, ypb+0.435+w]
proc pat {cell w x} {at $cell $x [expr {$::ypb + $w/2.0 + 0.255}]}
proc nbot {w} {expr {$::ynt - 0.39 - $w}}
proc ptop {w} {expr {$::ypb + 0.435 + $w}}
# stripe to a rail, m1
proc tovss {xs ybot} {r m1 [expr {$xs-0.115}] 0.3 [expr {$xs+0.115}] $ybot}
proc tovdd {xs ytop} {r m1 [expr {$xs-0.115}] $ytop [expr {$xs+0.115}] $::yvdd}
# in / out track on m3, away from the m2 tracks
proc io {x} {via 1 $x $::yio; via 2 $x $::yio}
proc iotrack {x1 x2} {r m3 $x1 [expr {$::yio-0.15}] $x2 [expr {$::yio+0.15}]}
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

# ---- devices, from the kit's generators ------------------------------------------------
set P {guard 0 topc 0 botc 1}
set N {guard 0 topc 1 botc 0}
dev vcdl_ps  sky130_fd_pr__pfet_01v8_lvt [dict merge $P {w 5 l 0.35 nf 6}]  ;# starve P, 6 x 5
dev vcdl_pd  sky130_fd_pr__pfet_01v8_lvt [dict merge $P {w 5 l 0.35}]
dev vcdl_p1  sky130_fd_pr__pfet_01v8 [dict merge $P {w 1 l 0.15}]
dev vcdl_p3  sky130_fd_pr__pfet_01v8 [dict merge $P {w 3 l 0.15}]
dev vcdl_p6  sky130_fd_pr__pfet_01v8 [dict merge $P {w 6 l 0.15}]
dev vcdl_n1  sky130_fd_pr__nfet_01v8 [dict merge $N {w 1 l 0.15}]
dev vcdl_n15 sky130_fd_pr__nfet_01v8 [dict merge $N {w 1.5 l 0.15}]
dev vcdl_n2  sky130_fd_pr__nfet_01v8 [dict merge $N {w 2 l 0.15}]
dev vcdl_n25 sky130_fd_pr__nfet_01v8 [dict merge $N {w 2.5 l 0.15}]
dev vcdl_n3  sky130_fd_pr__nfet_01v8 [dict merge $N {w 3 l 0.15}]
dev vcdl_mv  sky130_fd_pr__nfet_01v8_lvt [dict merge $N {w 4 l 0.5 nf 8}] ;# 8 x 4
dev vcdl_c0  sky130_fd_pr__cap_mim_m3_1 {w 1.55 l 1.55}
dev vcdl_c1  sky130_fd_pr__cap_mim_m3_1 {w 1.87 l 1.87}
dev vcdl_c2  sky130_fd_pr__cap_mim_m3_1 {w 2.47 l 2.47}
dev vcdl_rf  sky130_fd_pr__res_high_po_0p35 {w 0.35 l 11.75 guard 0}  ;# 8 in series: 94
dev vcdl_rv  sky130_fd_pr__res_high_po_0p35 {w 0.35 l 6 guard 0}

# ---- starved inverter ------------------------------------------------------------------
# Bands in a row at the bottom, each switch over its own MIM; N and P between bands 1 and 2,
# PS beside P. MIMs keep 1.35 um of clear m3 round them (capm.2b, capm.11).
set WI 10.4
load vcdl_inv -silent
set xps 3.3
set xp  6.0
pat vcdl_ps 5 $xps
pat vcdl_p3 3 $xp
nat vcdl_n2 2 $xp
# starve P: sources up, drains to np
foreach k {0 2 4 6} {tovdd [expr {$xps-1.92+0.64*$k}] [ptop 5]}
r m1 [expr {$xps-1.755}] $ypb [expr {$xps+1.755}] [expr {$ypb+0.23}]
via 1 $xps $yvbp
set ynp 14.0
foreach k {1 3 5} {via 1 [expr {$xps-1.92+0.64*$k}] $ynp}
via 1 [expr {$xp-0.25}] $ynp
r m2 [expr {$xps-1.28-0.13}] [expr {$ynp-0.15}] [expr {$xp-0.12}] [expr {$ynp+0.15}]
# N source, gate, out; out steps up to the m4 band bus below the tracks
tovss [expr {$xp-0.22}] [nbot 2]
glink $xp
io $xp
set xo [dbar $xp 2]
io $xo
iotrack 0 [expr {$xp+0.19}]
iotrack [expr {$xo-0.19}] $WI
set yos 6.2
r m1 [expr {$xp+0.105}] [nbot 2] [expr {$xo+0.115}] [expr {$ynt-0.39}]
via 1 $xo $yos
via 2 $xo $yos
via 3 $xo $yos
r m3 [expr {$xo-0.25}] [expr {$yos-0.25}] [expr {$xo+0.25}] [expr {$yos+0.25}]
set ybus 4.6
r m4 [expr {$xo-0.2}] $ybus [expr {$xo+0.2}] [expr {$yos+0.165}]
# bands: MIM turned top plate up, switch above it, drain straight down to the bottom plate
set xc 0.3
foreach k {0 1 2} w {1.55 1.87 2.47} cell {vcdl_n1 vcdl_n15 vcdl_n25} ws {1 1.5 2.5} {
    set xm [expr {$xc + $w/2.0 + 0.2}]
    at vcdl_c$k $xm [expr {0.3 + $w/2.0 + 0.93}] 90
    set x [expr {$xm-0.25}]
    set yb [expr {0.3 + 1.04}]
    nat $cell $ws $x
    tovss [expr {$x-0.22}] [nbot $ws]
    r m1 [expr {$x-0.145}] [expr {$ynt-0.1}] [expr {$x+0.145}] [lindex $ybt $k]
    via 1 $x [lindex $ybt $k]
    r m1 [expr {$x+0.135}] [expr {$yb-0.13}] [expr {$x+0.365}] [nbot $ws]
    via 1 $xm $yb
    via 2 $xm $yb
    r m4 [expr {$xm-0.3}] [expr {$w+1.5}] [expr {$xm+0.3}] [expr {$ybus+0.4}]
    set xc [expr {$xm + $w/2.0 + 0.2 + 1.35}]
}
r m4 1.0 $ybus 8.96 [expr {$ybus+0.4}]

# ---- dummy on a: a tap's input stage ----------------------------------------------------
# 1/2, drawn alike in the dummy and the tap; returns its drain bar's x
proc first {} {
    pat vcdl_p1 1 0.6
    nat vcdl_n2 2 0.6
    tovdd 0.38 [ptop 1]
    tovss 0.38 [nbot 2]
    glink 0.6
    io 0.6
    dbar 0.6 2
}
set WD 1.6
load vcdl_dum -silent
first
iotrack 0 $WD

# ---- tap on b: 1/2 then 6/3, ck on m4 to the top edge ------------------------------------
set WT 3.2
load vcdl_tap -silent
set xm [first]
pat vcdl_p6 6 2.0
nat vcdl_n3 3 2.0
tovss 1.78 [nbot 3]
tovdd 1.78 [ptop 6]
glink 2.0
r m1 [expr {$xm-0.115}] 9.55 1.9 9.8
set xck [dbar 2.0 3]
r m1 2.105 [expr {[nbot 3]+0.3}] [expr {$xck+0.115}] [expr {$ynt-0.39}]
set yck [expr {[nbot 3]+0.6}]
via 1 $xck $yck
via 2 $xck $yck
via 3 $xck $yck
r m3 [expr {$xck-0.25}] [expr {$yck-0.25}] [expr {$xck+0.25}] [expr {$yck+0.25}]
r m4 [expr {$xck-0.2}] [expr {$yck-0.165}] [expr {$xck+0.2}] $H
iotrack 0 $WT

# ---- b8's next stage, as a dummy, its gate where an inverter's is: b8 as long as b0..b7 ----
set WE 6.8
load vcdl_end -silent
pat vcdl_p3 3 $xp
nat vcdl_n2 2 $xp
foreach xs [list [expr {$xp-0.22}] [expr {$xp+0.22}]] {tovdd $xs [ptop 3]; tovss $xs [nbot 2]}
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
set hf [expr {11.75/2.0 - 0.04 + 2.16}]  ;# leg half height
set hv [expr {6/2.0 - 0.04 + 2.16}]
set yr0 1.2
for {set i 0} {$i < 8} {incr i} {
    set x [expr {0.6 + 1.2*$i}]
    at vcdl_rf $x [expr {$yr0+$hf}]
    if {$i % 2 == 0 && $i < 7} {
        r m1 [expr {$x-0.125}] [expr {$yr0+2*$hf-0.5}] [expr {$x+1.325}] [expr {$yr0+2*$hf-0.03}]
    }
    if {$i % 2 == 1 && $i < 7} {
        r m1 [expr {$x-0.125}] [expr {$yr0+0.03}] [expr {$x+1.325}] [expr {$yr0+0.5}]
    }
}
tovss 0.6 [expr {$yr0+0.5}]
via 1 9.0 [expr {$yr0+1.0}]
r m2 8.87 [expr {$yr0+0.8}] 9.13 [expr {$yvbp+0.15}]
set xrv 9.9
at vcdl_rv $xrv [expr {$yr0+$hv}]
tovss $xrv [expr {$yr0+0.5}]
set xmv 14.3
set ymv [expr {3.7 + 2.235}]
at vcdl_mv $xmv $ymv 180
# sources up to ns, drains to vbp on m2
set yns 9.6
foreach k {0 2 4 6 8} {
    set xs [expr {$xmv-3.16+0.79*$k}]
    r m1 [expr {$xs-0.115}] [expr {$ymv+2.0}] [expr {$xs+0.115}] [expr {$yns+0.3}]
}
r m1 [expr {$xrv-0.125}] $yns [expr {$xmv+3.275}] [expr {$yns+0.3}]
r m1 [expr {$xrv-0.125}] [expr {$yr0+2*$hv-2.1}] [expr {$xrv+0.125}] [expr {$yns+0.3}]
foreach k {1 3 5 7} {
    set xs [expr {$xmv-3.16+0.79*$k}]
    via 1 $xs 7.5
    r m2 [expr {$xs-0.13}] 7.4 [expr {$xs+0.13}] [expr {$yvbp+0.15}]
}
r m1 [expr {$xmv-2.995}] 3.7 [expr {$xmv+2.995}] 3.93
set xpd 13.5
pat vcdl_pd 5 $xpd
tovdd [expr {$xpd-0.32}] [ptop 5]
r m1 [expr {$xpd-0.18}] [expr {$yvbp-0.13}] [expr {$xpd+0.435}] [expr {$yvbp+0.13}]
r m1 [expr {$xpd+0.205}] [expr {$yvbp-0.13}] [expr {$xpd+0.435}] [expr {$ypb+0.6}]
via 1 $xpd $yvbp

# ---- top: rails, wells, tracks, ports ---------------------------------------------------------
set X0 18.2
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
set xnw 12.4
r nwell $xnw [expr {$ypb-0.6}] $XE $H
r m1 0 $yvdd $XE [expr {$yvdd+0.6}]
r nsd [expr {$xnw+0.3}] [expr {$yvdd+0.09}] [expr {$XE-0.3}] [expr {$yvdd+0.51}]
r nsc [expr {$xnw+0.425}] [expr {$yvdd+0.215}] [expr {$XE-0.425}] [expr {$yvdd+0.385}]
r li [expr {$xnw+0.345}] [expr {$yvdd+0.135}] [expr {$XE-0.345}] [expr {$yvdd+0.465}]
r mcon [expr {$xnw+0.425}] [expr {$yvdd+0.215}] [expr {$XE-0.425}] [expr {$yvdd+0.385}]
# tracks
r m2 8.87 [expr {$yvbp-0.15}] $XE [expr {$yvbp+0.15}]
foreach n {bt0 bt1 bt2} y $ybt {
    r m2 [expr {$X0-0.5}] [expr {$y-0.15}] $XE [expr {$y+0.15}]
    lab $n m2 [expr {$X0-0.5}] [expr {$y-0.15}] [expr {$X0}] [expr {$y+0.15}]
}
lab in m3 $X0 [expr {$yio-0.15}] [expr {$X0+0.5}] [expr {$yio+0.15}]
lab vctrl m1 [expr {$xmv-0.5}] 3.7 [expr {$xmv+0.5}] 3.93
lab vdd m1 0 $yvdd 1 [expr {$yvdd+0.6}]
lab vss m1 0 0 1 0.6
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$X0 + $k*$WS + 2*$WI + $WD + $xck}]
    lab ck$k m4 [expr {$x-0.2}] [expr {$H-0.5}] [expr {$x+0.2}] $H
}

select top cell
puts "vcdl bbox [box values]"
writeall force
gds write vcdl.gds
quit -noprompt
