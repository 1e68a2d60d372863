# Magic layout of topsw (sky130A), the top-plate switches. Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/topsw.tcl
# It writes topsw.gds there and saves no .mag: a save of every cell would rewrite the kit's cells.
#
# Five columns, each an nfet below its pfet with their strips on one x: the TOPB inverter's left half,
# XTP (XP-VCM), XTD (XP-XN), XTN (VCM-XN), the inverter's right half. The cell is its own mirror image
# with XP and XN exchanged, so that TOP's fall injects the same charge into both top plates; the
# inverter (w 1 / 2 um in the schematic) is drawn as two parallel halves, one at each end, for that.
# Rows, bottom to top: VSS strap with its substrate tap, nfets with their gates on the TOP bus above
# them, two metal3 tracks (VCM, then XP and XN), the TOPB bus on the pfet gates, pfets, VDD strap with
# the well tap. Each strip rises to its partner on metal2; VCM leaves at the bottom on the axis.

drc off
load topsw -force

# --- SIZES AND PLAN (um) -----------------------------------------------------------------------------
set tg  {w 4 l 0.5 wp 8}     ;# tgate wn=4 wp=8 l=0.5: ~3 kOhm at ss, 1.62 V, -40 C; a few nA off hot
set inv {w 0.5 l 0.15 wp 1}  ;# half of XMIN w=1 / XMIP w=2: ~1 ns into the three pfet gates
set xi 1.1                   ;# inverter column centre (the other at W - xi)
set xtg {2.5 4.5 6.5}        ;# TG column centres: XTP, XTD (on the axis), XTN
set W 9.0                    ;# cell width
set yn 1.2                   ;# bottom of the TG nfets
set yp 7.8                   ;# bottom of the TG pfets
set yvcm 6.35                ;# VCM track (metal3)
set yx 7.05                  ;# XP and XN tracks (metal3)
# TG columns {centre left-net right-net}; inverter columns {centre outer-side}
set cols [list [list [lindex $xtg 0] XP VCM] [list [lindex $xtg 1] XP XN] [list [lindex $xtg 2] VCM XN]]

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
# a kit MOS with its lower-left corner at x y, gate contact on top (t) or bottom (b)
proc mos {model name x y w l side} {
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
    topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]
}
proc vwire {layer x y0 y1 {hw 0.13}} {rect $layer [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1}

# --- TRANSMISSION GATES ------------------------------------------------------------------------------
# nfet cell 1.08 wide, strips 0.395 either side of its centre, 0.13 .. w + 0.13 high, gate pad at
# w + 0.29 .. w + 0.52; pfet cell 1.44 wide (its well), strips at the same x, 0.505 .. w + 0.505, gate
# pad 0.07 .. 0.30
dict with tg {
  set i 0
  foreach c $cols {
    lassign $c xc a b
    mos nfet_01v8_lvt XTN$i [expr {$xc - 0.54}] $yn $w $l t
    mos pfet_01v8_lvt XTP$i [expr {$xc - 0.72}] $yp $wp $l b
    foreach sx [list [expr {$xc - 0.395}] [expr {$xc + 0.395}]] net [list $a $b] {
      set y0 [expr {$yn + $w - 0.03}]
      set y1 [expr {$yp + 0.665}]
      via12 $sx $y0
      via12 $sx $y1
      vwire metal2 $sx $y0 $y1
      via23 $sx [expr {$net eq "VCM" ? $yvcm : $yx}]
    }
    incr i
  }
  set ygn [expr {$yn + $w + 0.29}]   ;# TOP bus, on the nfet gate pads
  set ytop [expr {$yp + $wp + 0.81}] ;# top of the pfets' cells
}

# --- TOPB INVERTER HALVES ----------------------------------------------------------------------------
# nfet raised so that its gate pad lies on the TOP bus; pfet lowered 0.45 so that its drain strip
# meets the TOPB bus and its gate pad lies below that bus. The gate pads are joined round the outer
# side on metal1 (a C), and the drains on metal2.
dict with inv {
  foreach xc [list $xi [expr {$W - $xi}]] s {-1 1} k {a b} {
    set yni [expr {$ygn - $w - 0.29}]
    set ypi [expr {$yp - 0.45}]
    mos nfet_01v8 XMIN$k [expr {$xc - 0.365}] $yni $w $l t
    mos pfet_01v8 XMIP$k [expr {$xc - 0.545}] $ypi $wp $l b
    set xo [expr {$xc + 0.22 * $s}]    ;# outer strips: rails
    set xd [expr {$xc - 0.22 * $s}]    ;# inner strips: TOPB
    vwire metal1 $xo 0 [expr {$yni + 0.5}] 0.115
    vwire metal1 $xo [expr {$ypi + 1.0}] $ytop 0.115
    via12 $xd [expr {$yni + $w - 0.03}]
    via12 $xd [expr {$ypi + 0.7}]
    vwire metal2 $xd [expr {$yni + $w - 0.03}] [expr {$ypi + 0.7}]
    # the C: pfet gate pad out to xcw, down to the TOP bus
    set xcw [expr {$xc + 0.75 * $s}]
    set yg [expr {$ypi + 0.185}]
    rect metal1 [expr {min($xcw, $xc) - 0.115}] [expr {$yg - 0.115}] [expr {max($xcw, $xc) + 0.115}] [expr {$yg + 0.115}]
    vwire metal1 $xcw $ygn [expr {$yg + 0.115}] 0.115
  }
  set xcl [expr {$xi - 0.75}]
}
# TOP bus over the nfet gates, from C to C; TOPB bus over the pfet gates, drain to drain
rect metal1 [expr {$xcl - 0.115}] $ygn [expr {$W - $xcl + 0.115}] [expr {$ygn + 0.23}]
rect metal1 [expr {$xi + 0.105}] [expr {$yp + 0.07}] [expr {$W - $xi - 0.105}] [expr {$yp + 0.30}]

# --- TRACKS AND PINS ---------------------------------------------------------------------------------
lassign $xtg x1 x2 x3
rect metal3 0 [expr {$yx - 0.17}] [expr {$x2 - 0.395 + 0.2}] [expr {$yx + 0.17}]
rect metal3 [expr {$x2 + 0.395 - 0.2}] [expr {$yx - 0.17}] $W [expr {$yx + 0.17}]
rect metal3 [expr {$x1 + 0.395 - 0.2}] [expr {$yvcm - 0.17}] [expr {$x3 - 0.395 + 0.2}] [expr {$yvcm + 0.17}]
vwire metal3 $x2 0 [expr {$yvcm + 0.17}] 0.2
# TOP down to the bottom edge on metal2 from the left C
via12 $xcl [expr {$ygn + 0.115}]
vwire metal2 $xcl 0 [expr {$ygn + 0.115}]

# --- RAILS -------------------------------------------------------------------------------------------
# VSS strap on a substrate tap; VDD strap on the well tap; one well over every pfet
rect metal1 0 0 $W 0.6
rect psubdiff 0.3 0.13 [expr {$W - 0.3}] 0.47
rect psc 0.45 0.215 [expr {$W - 0.45}] 0.385
rect locali 0.37 0.215 [expr {$W - 0.37}] 0.385
rect mcon 0.45 0.215 [expr {$W - 0.45}] 0.385
set yv $ytop
rect metal1 0 $yv $W [expr {$yv + 0.5}]
rect nsubdiff 0.6 [expr {$yv + 0.05}] [expr {$W - 0.6}] [expr {$yv + 0.45}]
rect nsc 0.75 [expr {$yv + 0.165}] [expr {$W - 0.75}] [expr {$yv + 0.335}]
rect locali 0.67 [expr {$yv + 0.165}] [expr {$W - 0.67}] [expr {$yv + 0.335}]
rect mcon 0.75 [expr {$yv + 0.165}] [expr {$W - 0.75}] [expr {$yv + 0.335}]
rect nwell 0.3 [expr {$yp - 0.45}] [expr {$W - 0.3}] [expr {$yv + 0.7}]

# --- PORTS (the schematic's order) -------------------------------------------------------------------
set n 0
foreach {net layer x y} [list XP metal3 0.25 $yx  XN metal3 [expr {$W - 0.25}] $yx  VCM metal3 $x2 0.25 \
    TOP metal2 $xcl 0.25  VDD metal1 [expr {$W / 2.}] [expr {$yv + 0.25}]  VSS metal1 [expr {$W / 2.}] 0.3] {
  labelat $net $layer $x $y
  port make [incr n]
}
select clear
puts "topsw: [format %.2f $W] x [format %.2f [expr {$yv + 0.7}]] um"
gds write topsw.gds
quit -noprompt
