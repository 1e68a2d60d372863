# Magic layout of topsw (sky130A), the top-plate switches. Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/topsw.tcl
# It writes topsw.gds there and saves no .mag: a save of every cell would rewrite the kit's cells.
#
# Two lvt nfets of two fingers each, XTP (XP-VCM) left of the axis and XTN (XN-VCM) right of it, and
# above each its clamp, two hvt pfets (XCP, XCN) on TOPB; the TOPB inverter on the axis in two
# mirrored halves. The cell is its own mirror image with XP and XN exchanged, so that TOP's fall
# injects the same charge into both top plates. Each plate is on its nfet's middle strip and on its
# pfets' inner strips, VCM on the outer ones.
# Rows, bottom to top: VSS strap with its substrate tap, the nfets (the inverter's between them) with
# three metal3 tracks over them (VCM, then XP and XN), the TOP bus on their gate pads, the TOPB buses
# on the pfets' gate pads, the pfets with two more metal3 tracks over them (XP and XN, then VCM), the
# VDD strap with the well tap. The upper XP and XN tracks drop to the lower ones beside the inverter,
# the upper VCM track to the lower one on the axis, where VCM leaves at the bottom; TOP leaves on
# metal2 at the left edge.

drc off
load topsw -force

# --- SIZES AND PLAN (um) -----------------------------------------------------------------------------
set sw  {w 6 l 0.5 nf 2}    ;# 2 fingers of 6 / 0.5 a side: ~1.2 kOhm at ss, 1.62 V, -40 C
set cl  {w 8 l 0.15}        ;# clamp: 2 x 8 / 0.15 hvt a side, ~1.5 mA with a plate at 1.8 V, ss, -40 C
set inv {w 0.5 l 0.15 wp 1} ;# half of the TOPB inverter (w 1 / 2 in the schematic)
set W 9.0                   ;# cell width
set dw 1.87                 ;# the two-finger nfet's diffusion width
set xl 1.3                  ;# XTP's left edge (XTN's right edge at W - xl)
set yn 1.2                  ;# bottom of the nfets
set yvcm 2.6                ;# lower VCM track (metal3)
set yx 3.6                  ;# lower XP and XN tracks (metal3)
set xi 4.0                  ;# inverter half's centre (the other at W - xi)
set xc {1.735 2.735}        ;# clamp pfets' centres, left side (mirrored on the right)
set yp 8.0                  ;# bottom of the pfets' wells (their gate poly 0.21 over the nfets')
set yxu 14.6                ;# upper XP and XN tracks (metal3)
set yvu 15.6                ;# upper VCM track (metal3)
set xd 3.2                  ;# the upper XP track's drop (XN's at W - xd), clear of TOP's riser
# switch devices {left edge, strip nets left to right}
set devs [list [list $xl VCM XP VCM] [list [expr {$W - $xl - $dw}] VCM XN VCM]]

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
# a kit one-finger MOS with its lower-left corner at x y, gate contact on top (t) or bottom (b)
proc mos {model name x y w l side} {
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
    topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]
}

# --- SWITCHES ----------------------------------------------------------------------------------------
# the kit's two-finger nfet with its lower-left corner at x yn: diffusion 1.87 wide, 0.13 .. w + 0.13
# high; strips (metal1) at 0.145, 0.935 and 1.725 from its left edge; gate pads (metal1) at 0.31 .. 0.77
# and 1.10 .. 1.56, w + 0.29 .. w + 0.52 high
dict with sw {
  set i 0
  foreach d $devs {
    set x0 [lindex $d 0]
    box [ongrid $x0]um [ongrid $yn]um [ongrid $x0]um [ongrid $yn]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt [lindex {XTP XTN} $i] w $w l $l nf $nf guard 0 topc 1 botc 0
    foreach dx {0.145 0.935 1.725} net [lrange $d 1 3] {
      set sx [expr {$x0 + $dx}]
      set yt [expr {$net eq "VCM" ? $yvcm : $yx}]
      via12 $sx $yt
      via23 $sx $yt
    }
    incr i
  }
  set ygn [expr {$yn + $w + 0.29}]   ;# TOP bus, on the gate pads
  set ytop [expr {$yn + $w + 0.52}]  ;# top of the gate pads
}

# --- CLAMPS ------------------------------------------------------------------------------------------
# one-finger pfet cell 1.09 wide (its well), strips 0.22 either side of its centre, 0.5 .. w + 0.5 high,
# gate pad 0.065 .. 0.295 (TOPB bus); plate on the inner strips, VCM on the outer ones, each strip up to
# its upper track through a via stack
dict with cl {
  set k 0
  foreach s {1 -1} {
    foreach x $xc nets {{VCM X} {X VCM}} {
      set cx [expr {$s > 0 ? $x : $W - $x}]
      mos pfet_01v8_hvt XC$k [expr {$cx - 0.545}] $yp $w $l b
      foreach sx [list [expr {$cx - 0.22 * $s}] [expr {$cx + 0.22 * $s}]] net $nets {
        set yt [expr {$net eq "VCM" ? $yvu : $yxu}]
        via12 $sx $yt
        via23 $sx $yt
      }
      incr k
    }
  }
  set yv [expr {$yp + $w + 0.81}]    ;# top of the pfets' cells: the VDD strap
}

# --- TOPB INVERTER HALVES ----------------------------------------------------------------------------
# nfet raised so that its gate pad lies on the TOP bus, pfet at the clamps' level with its gate pad
# joined down to that bus; rails on the inner strips (VSS down to its strap, VDD up to its strap),
# TOPB on the outer ones, joined on metal2 and across to the clamps' TOPB buses
set ygp [expr {$yp + 0.18}]          ;# TOPB buses, on the clamps' gate pads
dict with inv {
  foreach xh [list $xi [expr {$W - $xi}]] s {1 -1} k {a b} {
    set yni [expr {$ygn - $w - 0.29}]
    mos nfet_01v8 XMIN$k [expr {$xh - 0.365}] $yni $w $l t
    mos pfet_01v8 XMIP$k [expr {$xh - 0.545}] $yp $wp $l b
    set xr [expr {$xh + 0.22 * $s}]    ;# inner strips: rails
    set xo [expr {$xh - 0.22 * $s}]    ;# outer strips: TOPB
    vwire metal1 $xr 0 [expr {$yni + 0.5}] 0.115
    vwire metal1 $xr [expr {$yp + $wp}] $yv 0.115
    via12 $xo [expr {$yni + $w / 2. + 0.13}]
    via12 $xo [expr {$yp + $wp / 2. + 0.5}]
    vwire metal2 $xo [expr {$yni + $w / 2. + 0.13}] [expr {$yp + $wp / 2. + 0.5}]
    # the pfet's gate pad down to the TOP bus
    rect metal1 [expr {$xh - 0.145}] [expr {$ytop - 0.1}] [expr {$xh + 0.145}] [expr {$yp + 0.2}]
    # TOPB out to the clamps' bus
    set xv [expr {$xh - 0.9 * $s}]
    via12 $xv $ygp
    set xb [expr {$s > 0 ? [lindex $xc 0] : $W - [lindex $xc 0]}]
    rect metal1 [expr {min($xb, $xv) - 0.145}] [expr {$yp + 0.065}] [expr {max($xb, $xv) + 0.145}] [expr {$yp + 0.295}]
  }
  # the halves' TOPB joined across the axis on metal2, from one clamp bus to the other
  set xv [expr {$xi - 0.9}]
  rect metal2 [expr {$xv - 0.13}] [expr {$ygp - 0.13}] [expr {$W - $xv + 0.13}] [expr {$ygp + 0.13}]
}

# --- TRACKS AND TOP ----------------------------------------------------------------------------------
# lower VCM across both nfets' outer strips and down the axis; lower XP and XN from their middle strips
# to the pins and past the macro's drops onto them (XP at x = 3.5 um, XN at 6.5 um)
set x1 [expr {$xl + 0.145}]
rect metal3 [expr {$x1 - 0.19}] [expr {$yvcm - 0.17}] [expr {$W - $x1 + 0.19}] [expr {$yvcm + 0.17}]
rect metal3 1.0 [expr {$yx - 0.17}] 3.9 [expr {$yx + 0.17}]
rect metal3 [expr {$W - 3.9}] [expr {$yx - 0.17}] [expr {$W - 1.0}] [expr {$yx + 0.17}]
# upper tracks: XP and XN from the clamps' inner strips to their drops, VCM across the outer strips;
# the VCM axis from the bottom edge up to it
set xu [expr {[lindex $xc 0] - 0.22}]
set xpo [expr {[lindex $xc 0] + 0.22}]
rect metal3 [expr {$xpo - 0.19}] [expr {$yxu - 0.17}] [expr {$xd + 0.2}] [expr {$yxu + 0.17}]
rect metal3 [expr {$W - $xd - 0.2}] [expr {$yxu - 0.17}] [expr {$W - $xpo + 0.19}] [expr {$yxu + 0.17}]
vwire metal3 $xd $yx $yxu 0.2
vwire metal3 [expr {$W - $xd}] $yx $yxu 0.2
rect metal3 [expr {$xu - 0.19}] [expr {$yvu - 0.17}] [expr {$W - $xu + 0.19}] [expr {$yvu + 0.17}]
vwire metal3 [expr {$W / 2.}] 0 [expr {$yvu + 0.17}] 0.2
# TOP bus over every nfet's gate pad, down to the bottom edge on metal2 at the left
set xt 0.35
rect metal1 [expr {$xt - 0.13}] $ygn [expr {$W - $xl - 0.25}] $ytop
via12 $xt [expr {$ygn + 0.115}]
vwire metal2 $xt 0 [expr {$ygn + 0.115}]

# --- RAILS -------------------------------------------------------------------------------------------
# VSS strap on a substrate tap (the nfets' body); VDD strap on the well tap; one well over every pfet
rect metal1 0 0 $W 0.6
rect psubdiff 0.3 0.13 [expr {$W - 0.3}] 0.47
rect psc 0.45 0.215 [expr {$W - 0.45}] 0.385
rect locali 0.37 0.215 [expr {$W - 0.37}] 0.385
rect mcon 0.45 0.215 [expr {$W - 0.45}] 0.385
rect metal1 0 $yv $W [expr {$yv + 0.5}]
rect nsubdiff 0.6 [expr {$yv + 0.05}] [expr {$W - 0.6}] [expr {$yv + 0.45}]
rect nsc 0.75 [expr {$yv + 0.165}] [expr {$W - 0.75}] [expr {$yv + 0.335}]
rect locali 0.67 [expr {$yv + 0.165}] [expr {$W - 0.67}] [expr {$yv + 0.335}]
rect mcon 0.75 [expr {$yv + 0.165}] [expr {$W - 0.75}] [expr {$yv + 0.335}]
rect nwell 0.3 $yp [expr {$W - 0.3}] [expr {$yv + 0.7}]

# --- PORTS (the schematic's order) -------------------------------------------------------------------
set n 0
foreach {net layer x y} [list XP metal3 1.25 $yx  XN metal3 [expr {$W - 1.25}] $yx  VCM metal3 [expr {$W / 2.}] 0.25 \
    TOP metal2 $xt 0.25  VDD metal1 [expr {$W / 2.}] [expr {$yv + 0.25}]  VSS metal1 [expr {$W / 2.}] 0.3] {
  labelat $net $layer $x $y
  port make [incr n]
}
select clear
puts "topsw: [format %.2f $W] x [format %.2f [expr {$yv + 0.7}]] um"
gds write topsw.gds
quit -noprompt
