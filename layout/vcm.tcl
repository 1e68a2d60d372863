# Magic layout of vcm (sky130A), the top-plate common mode. Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/vcm.tcl
# It writes vcm.gds there and saves no .mag: a save of every cell would rewrite the kit's cells.
#
# Left: the divider, 40 straight res_high_po pieces of 0.35 x 37 um side by side (20 a half: 740 um,
# the schematic's four 185 um segments in series), joined head to head on metal1 as a serpentine: VDD
# enters the first piece at the top left, VCM is the joint of pieces 19 and 20 at the top, and the
# last piece goes to VSS at the top right. Straight pieces extract their drawn length (a bent
# resistor does not). Right: the four 10 x 10 um nfet capacitors in a column, gates on VCM through a
# metal2 spine that leaves at the top edge. VSS strap with a substrate tap along the bottom and up the
# right side; VDD strap along the top.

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
set W 46.85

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
rect metal1 [expr {$xr + 0.05}] [expr {$ytop - 0.47}] [expr {$xr + 0.30}] $yv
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

# --- RAILS -------------------------------------------------------------------------------------------
rect metal1 0 0 $W 0.6
ptap 0.25 0 [expr {$W - 0.25}] 0.6
rect metal1 $xrb 0 [expr {$xrb + 0.5}] [expr {$yv - 0.3}]
ptap $xrb 0.7 [expr {$xrb + 0.5}] [expr {$yv - 0.3}]
rect metal1 0 $yv $W [expr {$yv + 0.5}]

# --- PORTS (the schematic's order) -------------------------------------------------------------------
set n 0
foreach {net layer x y} [list VCM metal2 $xg [expr {$yv + 0.25}]  VDD metal1 [expr {$xr + 8}] [expr {$yv + 0.25}] \
    VSS metal1 [expr {$xr + 8}] 0.3] {
  labelat $net $layer $x $y
  port make [incr n]
}
select clear
puts "vcm: [format %.2f $W] x [format %.2f [expr {$yv + 0.5}]] um"
gds write vcm.gds
quit -noprompt
