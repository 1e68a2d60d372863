# Magic layout of vcm (sky130A), the top-plate common mode. Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/vcm.tcl
# It writes vcm.gds there and saves no .mag: a save of every cell would rewrite the kit's cells.
#
# Left: the divider, 40 straight res_high_po pieces of 0.35 x 37 um side by side (20 a half: 740 um,
# the schematic's four 185 um segments in series), joined head to head on metal1 as a serpentine: the
# power-down switch's drain (vt) enters the first piece at the top left on metal3, VCM is the joint of
# pieces 19 and 20 at the top, and the last piece goes to VSS at the top right. Straight pieces extract
# their drawn length (a bent resistor does not). Middle: the four 10 x 10 um nfet capacitors in a
# column, gates on VCM through a metal2 spine that leaves at the top edge. Right: the wake path, four
# more pieces (two in parallel a leg, their feet on VCM), then three columns of switches: XWP over
# XWP2, XWN under XMPD, the WAKE inverter (an nfet under a pfet). PD and
# WAKE enter at the bottom edge on metal2. VSS strap with a substrate tap along the bottom and up the
# capacitors' right side; VDD strap along the top, with the well tap under it over the pfets.

drc off
load vcm -force

# --- SIZES AND PLAN (um) -----------------------------------------------------------------------------
set npiece 40        ;# 2 x 740 um: XRU1..4 and XRD1..4 of 185 um each, ~0.7 MOhm a half
set lpiece 37
set pitch 0.83       ;# the generator's piece pitch
set mc {w 10 l 10}   ;# XMC1..4: ~3.3 pF in all in inversion at VDD/2
set xr 1.0           ;# lower left of the resistor pieces
set yr 1.3
set xc 35.2          ;# left of the capacitor column
set yc 1.0           ;# bottom of the lowest capacitor
set cpitch 10.82     ;# capacitor pitch: 10.57 cell, poly spacing
set yv 44.25         ;# VDD strap
set xw 47.6          ;# the wake legs' four pieces
set xcol {51.8 54.2 56.6}   ;# switch columns: XWP; XWN under XMPD; the WAKE inverter
set xpd 55.1         ;# PD and WAKE, metal2 up from the bottom edge between the columns
set xwk 55.8
set xwd 52.75        ;# wd, metal2 up between the first two columns
set yvt 39.44        ;# vt on metal3, from the switches to the divider's first piece
set ywb 25.5         ;# WAKEB on metal3, from the inverter to XWP's gate
set W 58.0

# --- HELPERS -----------------------------------------------------------------------------------------
proc ongrid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x0 y0 x1 y1} {
  box [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
  paint $layer
}
proc padat {layer x y w h} {rect $layer [expr {$x - $w/2.}] [expr {$y - $h/2.}] [expr {$x + $w/2.}] [expr {$y + $h/2.}]}
proc labelat {net layer x y} {
  padat $layer $x $y 0.5 0.5
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  label $net c $layer
}
proc via12 {x y} {padat metal1 $x $y 0.26 0.32; padat via1 $x $y 0.26 0.26; padat metal2 $x $y 0.26 0.32}
proc via23 {x y} {padat metal2 $x $y 0.28 0.37; padat via2 $x $y 0.28 0.28; padat metal3 $x $y 0.38 0.34}
proc vwire {layer x y0 y1 {hw 0.13}} {rect $layer [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1}
proc hwire {layer y x0 x1 {hw 0.13}} {rect $layer $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]}
# a kit MOS with its lower-left corner at x y, gate contact on top (t) or bottom (b)
proc mos {model name x y w l side} {
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
    topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]
}
# a psubstrate tap under a metal1 strap x0..x1, y0..y1 (the strap drawn by the caller)
proc ptap {x0 y0 x1 y1} {
  rect psubdiff [expr {$x0 + 0.04}] [expr {$y0 + 0.13}] [expr {$x1 - 0.04}] [expr {$y1 - 0.13}]
  rect psc [expr {$x0 + 0.165}] [expr {$y0 + 0.215}] [expr {$x1 - 0.165}] [expr {$y1 - 0.215}]
  rect locali [expr {$x0 + 0.085}] [expr {$y0 + 0.215}] [expr {$x1 - 0.085}] [expr {$y1 - 0.215}]
  rect mcon [expr {$x0 + 0.165}] [expr {$y0 + 0.215}] [expr {$x1 - 0.165}] [expr {$y1 - 0.215}]
}

# --- DIVIDER -----------------------------------------------------------------------------------------
# piece k at xr + k pitch; its metal1 heads 0.05 .. 0.30 across, 0.03 .. 2.135 and l + 2.025 .. l + 4.13
# high; piece k joins k + 1 at the bottom for even k, at the top for odd k
box [ongrid $xr]um [ongrid $yr]um [ongrid $xr]um [ongrid $yr]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XR l $lpiece nx $npiece snake 0 guard 0
set ytop [expr {$yr + $lpiece + 4.13}]
for {set k 0} {$k < $npiece - 1} {incr k} {
  set x0 [expr {$xr + $pitch * $k + 0.05}]
  set x1 [expr {$xr + $pitch * ($k + 1) + 0.30}]
  if {$k % 2 == 0} {rect metal1 $x0 [expr {$yr + 0.03}] $x1 [expr {$yr + 0.5}]} else {
    rect metal1 $x0 [expr {$ytop - 0.47}] $x1 $ytop}
}
set xj [expr {$xr + $pitch * 19.5 + 0.175}]   ;# the VCM joint, pieces 19 and 20
set xlast [expr {$xr + $pitch * ($npiece - 1)}]
set xb [expr {$xlast + 0.7}]                  ;# VSS bus between the divider and the capacitors
# vt: the first piece's head from metal3 (see WAKE PATH)
set xvt [expr {$xr + 0.175}]
via12 $xvt [expr {$ytop - 0.33}]
via23 $xvt [expr {$ytop - 0.33}]
vwire metal3 $xvt $yvt [expr {$ytop - 0.33}] 0.19
rect metal1 [expr {$xlast + 0.05}] [expr {$ytop - 0.47}] [expr {$xb + 0.5}] $ytop
rect metal1 $xb 0 [expr {$xb + 0.5}] $ytop

# --- CAPACITORS --------------------------------------------------------------------------------------
# cell 10.58 x 10.57: strips 0.03 .. 0.26 and 10.32 .. 10.55 across, gate pad 10.29 .. 10.52 high
set xg [expr {$xc + 5.29}]
set xrb [expr {$xc + 10.95}]                   ;# right VSS bus
dict with mc {
  for {set k 0} {$k < 4} {incr k} {
    set y [expr {$yc + $cpitch * $k}]
    box [ongrid $xc]um [ongrid $y]um [ongrid $xc]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMC[expr {$k + 1}] w $w l $l nf 1 guard 0 topc 1 botc 0
    rect metal1 $xb [expr {$y + 4.9}] [expr {$xc + 0.26}] [expr {$y + 5.3}]
    rect metal1 [expr {$xc + 10.32}] [expr {$y + 4.9}] $xrb [expr {$y + 5.3}]
    via12 $xg [expr {$y + 10.405}]
  }
}
# VCM: metal2 spine over the capacitors' gates to the top edge, and from the divider's joint
rect metal2 [expr {$xg - 0.13}] [expr {$yc + 10.405}] [expr {$xg + 0.13}] [expr {$yv + 0.5}]
via12 $xj [expr {$ytop - 0.235}]
rect metal2 $xj [expr {$ytop - 0.395}] [expr {$xg + 0.13}] [expr {$ytop - 0.075}]

# --- WAKE PATH -----------------------------------------------------------------------------------------
# four pieces at xw: the upper leg's two (wu at their heads), the lower leg's two (wd); feet on VCM
box [ongrid $xw]um [ongrid $yr]um [ongrid $xw]um [ongrid $yr]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRW l $lpiece nx 4 snake 0 guard 0
proc head {k} {global xw pitch; return [expr {$xw + $pitch * $k}]}
rect metal1 [expr {[head 0] + 0.05}] [expr {$yr + 0.03}] [expr {[head 3] + 0.30}] [expr {$yr + 0.5}]
rect metal1 [expr {[head 0] + 0.05}] [expr {$ytop - 0.47}] [expr {[head 1] + 0.30}] $ytop
rect metal1 [expr {[head 2] + 0.05}] [expr {$ytop - 0.47}] [expr {[head 3] + 0.30}] $ytop
# the feet's VCM to the capacitors' spine on metal2
set yf [expr {$yr + 0.25}]
via12 [expr {[head 0] + 0.175}] $yf
hwire metal2 $yf [expr {$xg - 0.13}] [expr {[head 0] + 0.305}]
vwire metal2 $xg $yf [expr {$yc + 10.405}]

# switches: nfets from yn up, pfets down from the VDD strap; strips at the column centre -/+ 0.22
lassign $xcol xc1 xc2 xc3
set yn 1.2
set ypb [expr {$yv - 16.81}]            ;# the 16 um pfets
set ypb2 [expr {$ypb - 17.11}]          ;# XWP2, under XWP
set ypi [expr {$yv - 1.65}]             ;# the inverter's pfet
mos pfet_01v8 XWP  [expr {$xc1 - 0.545}] $ypb 16 0.15 b
mos pfet_01v8 XWP2 [expr {$xc1 - 0.545}] $ypb2 16 0.15 b
mos nfet_01v8 XWN  [expr {$xc2 - 0.365}] $yn 1 0.15 t
mos pfet_01v8 XMPD [expr {$xc2 - 0.545}] $ypb 16 0.15 b
mos nfet_01v8 XWI  [expr {$xc3 - 0.365}] $yn 0.42 0.15 t
mos pfet_01v8 XWIP [expr {$xc3 - 0.545}] $ypi 0.84 0.15 b
# sources on the rails: XWN's right strip, XWI's and XMPD's and XWIP's left strips
vwire metal1 [expr {$xc2 + 0.22}] 0 [expr {$yn + 0.5}] 0.115
vwire metal1 [expr {$xc3 - 0.22}] 0 [expr {$yn + 0.3}] 0.115
vwire metal1 [expr {$xc2 - 0.22}] [expr {$ypb + 1.0}] $yv 0.115
vwire metal1 [expr {$xc3 - 0.22}] [expr {$ypi + 0.7}] $yv 0.115
# vt: XMPD's drain and XWP's source, on metal3 to the divider
foreach x [list [expr {$xc1 - 0.22}] [expr {$xc2 + 0.22}]] {via12 $x $yvt; via23 $x $yvt}
hwire metal3 $yvt [expr {$xvt - 0.19}] [expr {$xc2 + 0.41}] 0.19
# wm: XWP's drain down to XWP2's source
set ywm [expr {$ypb2 + 16.2}]
via12 [expr {$xc1 + 0.22}] [expr {$ypb + 1.0}]
via12 [expr {$xc1 - 0.22}] $ywm
hwire metal2 $ywm [expr {$xc1 - 0.35}] [expr {$xc1 + 0.35}]
vwire metal2 [expr {$xc1 + 0.22}] $ywm [expr {$ypb + 1.0}]
# wu: XWP2's drain on metal3 over to the upper leg's heads
set yu [expr {$ypb2 + 8.0}]
set xu [expr {[head 0] + 0.6}]
via12 [expr {$xc1 + 0.22}] $yu
via23 [expr {$xc1 + 0.22}] $yu
hwire metal3 $yu [expr {$xu - 0.19}] [expr {$xc1 + 0.41}] 0.19
via23 $xu $yu
vwire metal2 $xu $yu [expr {$ytop - 0.23}]
via12 $xu [expr {$ytop - 0.23}]
# wd: XWN's drain up between the columns to the lower leg's heads
set yd [expr {$yn + 0.6}]
set yj [expr {$ytop - 1.6}]
via12 [expr {$xc2 - 0.22}] $yd
hwire metal2 $yd [expr {$xwd - 0.13}] [expr {$xc2 - 0.09}]
vwire metal2 $xwd $yd [expr {$yj + 0.13}]
hwire metal2 $yj [expr {[head 2] + 0.6 - 0.13}] [expr {$xwd + 0.13}]
vwire metal2 [expr {[head 2] + 0.6}] $yj [expr {$ytop - 0.1}]
via12 [expr {[head 2] + 0.6}] [expr {$ytop - 0.23}]
# PD: up to XMPD's gate
set ygb [expr {$ypb + 0.185}]
vwire metal2 $xpd 0 [expr {$ygb + 0.16}]
via12 $xpd $ygb
hwire metal1 $ygb $xc2 [expr {$xpd + 0.13}] 0.115
# WAKE: up to XWN's, XWI's and XWIP's gates
set ygn2 [expr {$yn + 1 + 0.405}]
set ygn3 [expr {$yn + 0.42 + 0.405}]
set ygi [expr {$ypi + 0.185}]
vwire metal2 $xwk 0 [expr {$ygi + 0.16}]
foreach {y x0 x1} [list $ygn2 $xc2 [expr {$xwk + 0.13}]  $ygn3 [expr {$xwk - 0.13}] $xc3  $ygi [expr {$xwk - 0.13}] $xc3] {
  via12 $xwk $y
  hwire metal1 $y $x0 $x1 0.115
}
# WAKEB: the inverter's drains, and on metal3 over to XWP's gate
set xwb [expr {$xc3 + 0.22}]
set ydi [expr {$yn + 0.34}]
set ydp [expr {$ypi + 1.1}]
via12 $xwb $ydi
via12 $xwb $ydp
vwire metal2 $xwb $ydi $ydp
via23 $xwb $ywb
set xg1 [expr {$xc1 - 0.9}]
hwire metal3 $ywb [expr {$xg1 - 0.19}] [expr {$xwb + 0.19}] 0.19
via23 $xg1 $ywb
set ygb2 [expr {$ypb2 + 0.185}]
vwire metal2 $xg1 [expr {$ygb2 - 0.16}] [expr {$ygb + 0.16}]
foreach y [list $ygb $ygb2] {
  via12 $xg1 $y
  hwire metal1 $y [expr {$xg1 - 0.13}] $xc1 0.115
}
# one well over the pfets, its tap under the VDD strap and down its right side (LU.3: the tall pfets'
# feet lie over 15 um from the strap)
rect nwell [expr {$xc1 - 0.9}] [expr {$ypb2 - 0.45}] [expr {$xc3 + 1.1}] [expr {$yv + 0.7}]
set xt [expr {$xc3 + 0.65}]
set yt1 [expr {$ypi - 0.5}]
rect nsubdiff [expr {$xt - 0.2}] [expr {$ypb2 + 0.3}] [expr {$xt + 0.2}] $yt1
rect nsc [expr {$xt - 0.085}] [expr {$ypb2 + 0.45}] [expr {$xt + 0.085}] [expr {$yt1 - 0.15}]
rect locali [expr {$xt - 0.165}] [expr {$ypb2 + 0.37}] [expr {$xt + 0.165}] [expr {$yt1 - 0.07}]
rect mcon [expr {$xt - 0.085}] [expr {$ypb2 + 0.45}] [expr {$xt + 0.085}] [expr {$yt1 - 0.15}]
vwire metal1 $xt [expr {$ypb2 + 0.37}] $yv 0.115
rect nsubdiff [expr {$xc1 - 0.5}] [expr {$yv + 0.05}] [expr {$xc3 + 0.5}] [expr {$yv + 0.45}]
rect nsc [expr {$xc1 - 0.35}] [expr {$yv + 0.165}] [expr {$xc3 + 0.35}] [expr {$yv + 0.335}]
rect locali [expr {$xc1 - 0.43}] [expr {$yv + 0.165}] [expr {$xc3 + 0.43}] [expr {$yv + 0.335}]
rect mcon [expr {$xc1 - 0.35}] [expr {$yv + 0.165}] [expr {$xc3 + 0.35}] [expr {$yv + 0.335}]

# --- RAILS -------------------------------------------------------------------------------------------
rect metal1 0 0 $W 0.6
ptap 0.25 0 [expr {$W - 0.25}] 0.6
rect metal1 $xrb 0 [expr {$xrb + 0.5}] [expr {$yv - 0.3}]
ptap $xrb 0.7 [expr {$xrb + 0.5}] [expr {$yv - 0.3}]
rect metal1 0 $yv $W [expr {$yv + 0.5}]

# --- PORTS (the schematic's order) -------------------------------------------------------------------
set n 0
foreach {net layer x y} [list VCM metal2 $xg [expr {$yv + 0.25}]  PD metal2 $xpd 0.25  WAKE metal2 $xwk 0.25 \
    VDD metal1 [expr {$xr + 8}] [expr {$yv + 0.25}]  VSS metal1 [expr {$xr + 8}] 0.3] {
  labelat $net $layer $x $y
  port make [incr n]
}
# VSS again on the capacitors' right-hand bus, where the macro joins the core's rail
labelat VSS metal1 [expr {$xrb + 0.25}] [expr {$yv / 2.}]
select clear
puts "vcm: [format %.2f $W] x [format %.2f [expr {$yv + 0.7}]] um"
gds write vcm.gds
quit -noprompt
