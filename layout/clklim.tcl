# Magic layout of clklim (sky130A), the CLK high-phase limiter. Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/clklim.tcl
# It writes clklim.gds there and saves no .mag: a save of every cell would rewrite the kit's cells.
#
# Left: the timer resistor, a serpentine of 14 res_xhigh_po pieces with both heads at the bottom (D
# right, RA left). Right, bottom to top: a row on the VSS strap (the timer switches XDN under XDP, the
# kit cells nand2, XQ and XX, a tap cell), the threshold inverter's nfet, the nfet capacitor, the
# threshold inverter's pfet under the VDD strap. D runs up a metal2 spine between the resistor and
# the devices, T up a metal2 wire on the right. A and X leave at the bottom on metal2.

drc off
load clklim -force

# --- SIZES AND PLAN (um) -----------------------------------------------------------------------------
set res {l 9.8 nx 14}   ;# XR: 140 um of res_xhigh_po as extracted (the bends add 2.9 um)
set xr 0.5             ;# resistor's lower left
set yr 1.1
set pitch 0.83         ;# the generator's piece pitch
set xk 12.9            ;# left of the right column
set yk 0.25            ;# kit cells' origin (VGND rail centre)
set xs 12.25           ;# D spine (metal2)
set xt 17.335          ;# T wire (metal2), over both threshold devices' right strips
set xv 18.7            ;# the row's VPWR to the VDD strap (metal2)
set yv 13.9            ;# VDD strap
set W 19.9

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
proc licon {x y} {padat mcon $x $y 0.17 0.17; padat metal1 $x $y 0.26 0.32}
proc vwire {layer x y0 y1 {hw 0.13}} {rect $layer [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1}
proc hwire {layer y x0 x1 {hw 0.13}} {rect $layer $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]}
# a kit MOS with its lower-left corner at x y, gate contact on top (t) or bottom (b)
proc mos {model name x y w l side} {
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
    topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]
}
# a kit cell with its origin at x y, mirrored left to right when flip is 1
proc kitcell {type name x y {flip 0}} {
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  getcell sky130_fd_sc_hd__$type
  identify $name
  if {$flip} {sideways}
}
# a psubstrate tap under a metal1 strap x0..x1, y0..y1 (the strap drawn by the caller)
proc ptap {x0 y0 x1 y1} {
  rect psubdiff [expr {$x0 + 0.04}] [expr {$y0 + 0.13}] [expr {$x1 - 0.04}] [expr {$y1 - 0.13}]
  rect psc [expr {$x0 + 0.165}] [expr {$y0 + 0.215}] [expr {$x1 - 0.165}] [expr {$y1 - 0.215}]
  rect locali [expr {$x0 + 0.085}] [expr {$y0 + 0.215}] [expr {$x1 - 0.085}] [expr {$y1 - 0.215}]
  rect mcon [expr {$x0 + 0.165}] [expr {$y0 + 0.215}] [expr {$x1 - 0.165}] [expr {$y1 - 0.215}]
}

# --- RESISTOR ----------------------------------------------------------------------------------------
# heads 0.35 x 2.16 at the bottom of pieces 0 (RA) and 13 (D)
box [ongrid $xr]um [ongrid $yr]um [ongrid $xr]um [ongrid $yr]um
dict with res {
  magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 XR l $l nx $nx snake 1 guard 0
  set xra [expr {$xr + 0.175}]
  set xd [expr {$xr + $pitch * ($nx - 1) + 0.175}]
}
licon $xra [expr {$yr + 0.35}]
licon $xd [expr {$yr + 1.35}]

# --- KIT CELL ROW --------------------------------------------------------------------------------------
# the timer switches first: XDN (A, RA to VSS) under XDP (A, VDD to D), gates facing; then the nand2
# and XQ mirrored so that each output meets the next input, XX, and the tap cell. The rails run on
# on from XDP's source, and the switches' implants keep 0.38 um from the cells'.
set xsw [expr {$xk + 0.15}]                 ;# XDN's left edge
mos nfet_01v8 XDN $xsw 0.65 0.42 0.15 t
mos pfet_01v8 XDP [expr {$xsw - 0.18}] 1.85 0.42 0.15 b
set xna [expr {$xsw + 1.25}]
kitcell nand2_1 XNA $xna $yk 1
kitcell inv_1 XQ [expr {$xna + 1.38}] $yk 1
kitcell inv_1 XX [expr {$xna + 2.76}] $yk
kitcell tapvpwrvgnd_1 XTAP [expr {$xna + 4.14}] $yk
set xend [expr {$xna + 4.6}]
rect metal1 [expr {$xsw + 0.47}] [expr {$yk + 2.48}] $xna [expr {$yk + 2.96}]
# pin access (li): A, B and Y of the mirrored nand2, A and Y of the mirrored XQ, A and Y of XX
set ya [expr {$yk + 1.2}]
set pa   [list [expr {$xna + 0.27}] $ya]
set pb   [list [expr {$xna + 1.12}] $ya]
set py   [list [expr {$xna + 0.68}] [expr {$yk + 1.95}]]
set pqa  [list [expr {$xna + 2.275}] $ya]
set pqy  [list [expr {$xna + 1.825}] $ya]
set pxa  [list [expr {$xna + 3.245}] $ya]
set pxy  [list [expr {$xna + 3.695}] $ya]
foreach p [list $pa $pb $py $pqa $pqy $pxa $pxy] {licon {*}$p}
# Q: XQ's output to the nand2's B
hwire metal1 $ya [lindex $pb 0] [lindex $pqy 0] 0.115
# Y: the nand2's output over XQ to XX's input
hwire metal1 [lindex $py 1] [expr {[lindex $py 0] - 0.13}] [expr {[lindex $pxa 0] + 0.13}] 0.115
vwire metal1 [lindex $pxa 0] $ya [lindex $py 1] 0.13
# switch strips: XDN left RA, right VSS; XDP left D, right VDD; gates joined to the nand2's A
set xl [expr {$xsw + 0.145}]
set xrs [expr {$xsw + 0.585}]
set xg [expr {$xsw + 0.365}]
rect metal1 [expr {$xrs - 0.115}] 0.3 [expr {$xrs + 0.115}] 1.2
rect metal1 [expr {$xrs - 0.115}] 2.35 [expr {$xrs + 0.115}] 2.85
rect metal1 [expr {$xg - 0.145}] 1.36 [expr {$xg + 0.145}] 2.145
hwire metal1 [expr {$ya + 0.05}] $xg [lindex $pa 0] 0.115
# RA: the resistor's left head along the bottom to XDN
vwire metal1 $xra 0.755 [expr {$yr + 0.35}] 0.13
hwire metal1 0.87 [expr {$xra - 0.13}] [expr {$xl + 0.115}] 0.115
# one well over the row's upper half, the switch's pfet included
rect nwell [expr {$xk - 0.19}] [expr {$yk + 1.305}] [expr {$xend + 0.19}] [expr {$yk + 2.91}]

# --- THRESHOLD INVERTER AND CAPACITOR --------------------------------------------------------------------
# XTN (gate pad below), the 5 x 4.8 um capacitor XC (pad above), XTP (pad below); left strips on the
# rails, right strips on T at xt
set ytn 3.7
set yc 4.9
set ytp 11.0
mos nfet_01v8 XTN $xk $ytn 0.42 4 b
mos nfet_01v8 XC $xk $yc 5 4.8 t
mos pfet_01v8 XTP [expr {$xt - 4.615}] $ytp 0.42 4 b
set xsl [expr {$xk + 0.145}]
# VSS: XTN's left strip up to XC's, both XC strips across to the right bus
rect metal1 [expr {$xsl - 0.115}] 4.14 [expr {$xsl + 0.115}] 5.2
set xb [expr {$W - 0.8}]
hwire metal1 7.5 [expr {$xsl - 0.115}] [expr {$xb + 0.6}] 0.2
# VDD: XTP's left strip up to the strap
rect metal1 [expr {$xsl - 0.115}] [expr {$ytp + 0.5}] [expr {$xsl + 0.115}] [expr {$yv + 0.1}]

# --- D AND T -------------------------------------------------------------------------------------------
# D: the resistor's right head, XDP's drain, the spine, and the three gate pads
set ydr [expr {$yr + 1.35}]
hwire metal1 $ydr $xd [expr {$xl + 0.115}] 0.115
set ygn [expr {$ytn + 0.165}]
set ygc [expr {$yc + 5.405}]
set ygp [expr {$ytp + 0.18}]
vwire metal2 $xs [expr {$ydr - 0.16}] [expr {$ygp + 0.16}]
foreach y [list $ydr $ygn $ygc $ygp] {
  via12 $xs $y
  if {$y != $ydr} {hwire metal1 $y [expr {$xs - 0.13}] [expr {$xk + 0.5}] 0.115}
}
# T: XQ's input, XTN's and XTP's right strips
set ytd [expr {$ytn + 0.65}]
set ytu [expr {$ytp + 0.71}]
via12 [lindex $pqa 0] $ya
hwire metal2 $ya [expr {[lindex $pqa 0] - 0.13}] [expr {$xt + 0.13}] 0.16
vwire metal2 $xt [expr {$ya - 0.16}] [expr {$ytu + 0.16}]
via12 $xt $ytd
via12 $xt $ytu

# --- PINS' WIRES --------------------------------------------------------------------------------------
via12 {*}$pa
vwire metal2 [lindex $pa 0] 0 [lindex $pa 1]
via12 {*}$pxy
vwire metal2 [lindex $pxy 0] 0 [lindex $pxy 1]

# --- RAILS -------------------------------------------------------------------------------------------
# VSS strap (its tap left of the row), the right bus with its tap; VDD strap with the well tap over XTP;
# the row's VPWR up to the VDD strap on metal2
rect metal1 0 0 $W 0.6
ptap 0.25 0 [expr {$xk - 0.3}] 0.6
rect metal1 $xb 0 [expr {$xb + 0.6}] 7.7
ptap $xb 3.6 [expr {$xb + 0.6}] 7.7
rect metal1 0 $yv $W [expr {$yv + 0.5}]
set xw0 [expr {$xt - 4.615 - 0.2}]
set xw1 [expr {$xt + 0.6}]
rect nwell $xw0 [expr {$ytp - 0.25}] $xw1 [expr {$yv + 0.7}]
rect nsubdiff [expr {$xw0 + 0.4}] [expr {$yv + 0.05}] [expr {$xw1 - 0.4}] [expr {$yv + 0.45}]
rect nsc [expr {$xw0 + 0.55}] [expr {$yv + 0.165}] [expr {$xw1 - 0.55}] [expr {$yv + 0.335}]
rect locali [expr {$xw0 + 0.47}] [expr {$yv + 0.165}] [expr {$xw1 - 0.47}] [expr {$yv + 0.335}]
rect mcon [expr {$xw0 + 0.55}] [expr {$yv + 0.165}] [expr {$xw1 - 0.55}] [expr {$yv + 0.335}]
set yp [expr {$yk + 2.72}]
via12 $xv $yp
vwire metal2 $xv $yp [expr {$yv + 0.25}]
via12 $xv [expr {$yv + 0.25}]

# --- PORTS (the schematic's order) -------------------------------------------------------------------
set n 0
foreach {net layer x y} [list A metal2 [lindex $pa 0] 0.25  X metal2 [lindex $pxy 0] 0.25 \
    VDD metal1 [expr {$W / 2.}] [expr {$yv + 0.25}]  VSS metal1 [expr {$W / 2.}] 0.3] {
  labelat $net $layer $x $y
  port make [incr n]
}
select clear
puts "clklim: [format %.2f $W] x [format %.2f [expr {$yv + 0.7}]] um"
gds write clklim.gds
quit -noprompt
