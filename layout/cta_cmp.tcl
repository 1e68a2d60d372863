# Magic layout of cta_cmp (sky130A). Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/cta_cmp.tcl
# It writes cta_cmp.gds there and saves no .mag: a save of every cell would rewrite the kit's cells.

drc off
load cta_cmp -force

# --- DEVICE SIZES (um) -------------------------------------------------------------------------------
# MOS: {w l}. The pairs XM (XM1, XM2) and XMI (XMIP, XMIN) are drawn as two fingers of w/2 each.
array set size {
  XM    {18 4.5}   XMI   {5 0.8}
  XMPP  {1 0.15}   XMPN  {1 0.15}   XIPN  {0.5 0.15}   XIPP  {1 0.15}
  XMR   {2 0.15}   XIKN  {1 0.15}   XIKP  {2 0.15}
  XILN  {0.5 0.15} XILP  {1 0.15}   XMT   {2 0.15}
  XMCPP {3 0.3}    XMCPN {3 0.3}    XMCNP {1.5 0.3}    XMCNN {1.5 0.3}
  XMRP  {0.42 0.15} XMRN {0.42 0.15} XMXP {0.42 0.15}  XMXN  {0.42 0.15}
  XD1P  {0.42 0.15} XD1N {1 0.15}   XC1   {5 5}    XT1N  {0.42 4}   XT1P  {0.42 4}
  XQ1N  {0.42 8}   XQ1P  {0.42 2}   XQ1C  {2 2}
  XD2P  {0.42 0.15} XD2N {1 0.15}   XC2   {4 4}    XT2N  {0.42 4}   XT2P  {0.42 4}
}
# MIM banks {nx ny} of 2 x 2 um units (m = nx * ny; XCT, m = 55, is drawn as two banks of 30 and 25,
# one each side of the output banks); res_high_po_0p35 serpentines {l nx}, l a piece, nx even (both
# ends at the top): Magic extracts XR1 700.53 um and XR2 599.91 um, for 700 and 600 in the schematic
array set mim {XCOP {2 5}  XCON {2 5}  XCK {8 2}  XCTa {6 5}  XCTb {5 5}}
array set res {XR1 {20.6 34}  XR2 {20.01 30}}

# --- ROW, LEFT TO RIGHT ------------------------------------------------------------------------------
# MOS: {n|p|pl NAME left-strip gate right-strip [r: gate wire right]}; pair: {pair n|pl NAME A-nets B-nets dummy-rail},
# drawn dummy A B B A dummy, the second half mirrored; cells: kit cells after one tap cell.
# The timers' slow nodes are kept short: each threshold inverter's two devices side by side with the
# gate that reads them next, the pulse stage's devices beside the inverter that reads Q1. The kick
# driver sits above its MIM bank.
set row {
  {n XIPN PCHB CLK VSS}
  {p XMPP OP PCHB VDD}  {p XIPP PCHB CLK VDD}  {p XMPN VDD PCHB ON}
  {n XMR TAIL RST VSS}
  {pair n XM {TAIL INP ON} {OP INN TAIL} VSS}
  {n XMRP LP LFB VSS}  {n XMXP XP LFB VSS}  {n XMCNP LP LN VSS}
  {n XMCNN VSS LP LN}  {n XMXN VSS LFB XN}  {n XMRN VSS LFB LN}
  {p XMCPP XP LN LP}  {pair pl XMI {LT ON XP} {XN OP LT} VDD}  {p XMCPN LN LP XN r}
  {n XILN LFB LFIRE VSS}  {p XMT LT LFB VDD}  {p XILP LFB LFIRE VDD}
  {n XIKN KP KICK VSS}  {p XIKP KP KICK VDD}
  {cells {inv_1 XSB LP SB} {inv_1 XSS SB S} {nor2_1 XSRB S OUT OUTB} {nor2_1 XSRA R OUTB OUT}
         {inv_1 XRR RB R} {inv_1 XRB LN RB}
         {inv_1 XENB EN ENB} {buf_1 XCKD CLK CKD} {nor2_1 XKCK CKD ENB KICK} {inv_1 XEVB KICK EVB}
         {inv_1 XLF N3 LFIRE}}
  {n XT2N N3 D2 VSS}  {n XD2N D2 EVB VSS}
  {p XT2P N3 D2 VDD}  {p XC2 VDD D2 VDD}  {p XD2P RA2 EVB VDD}
  {p XD1P RA1 CKB VDD}  {p XC1 VDD D1 VDD}  {p XT1P N1 D1 VDD}
  {n XT1N N1 D1 VSS}  {n XD1N D1 CKB VSS}
  {cells {inv_1 XP1 N1 P1} {inv_1 XN1S P1 N1S} {inv_1 XCKB CLK CKB}}
  {n XQ1N Q1 P1 VSS}  {n XQ1C VSS Q1 VSS}
  {p XQ1P Q1 P1 VDD}
  {cells {inv_1 XN2 Q1 N2} {nor2_1 XRST N1S N2 RST}}
}
# bottom region, left to right: MIM banks {SIZE NAME top-plate bottom-plate mirrored}, then resistors
set banks {{XCTa XCTa TAIL VSS 0} {XCOP XCOP OP VSS 0} {XCON XCON ON VSS 1} {XCTb XCTb TAIL VSS 1}
  {XCK XCK TAIL KP 0}}
set mirror {XCOP XCON}
set matched {{OP ON} {INP INN} {TAIL} {XP XN}}
set lowpairs {{LP LN}}
set resistors {{XR2 RA2 D2} {XR1 D1 RA1}}
set quiet {D1 N1 Q1 D2 N3}
set labels {OP ON LFIRE RST TAIL}
set ports {INP INN CLK EN OUT OUTB VDD VSS}

# --- KIT GEOMETRY (um) ---------------------------------------------------------------------------------
# Generated MOS (nf 1, gate contact on top), in Magic's box of the cell (diffusion or well at the
# sides, poly at the bottom): strip centre inset from the side, diffusion inset from the bottom; the
# gate pad's metal1 ends padtop below the box top and is 0.23 high.
array set inset {n 0.145 p 0.325 pl 0.325}
array set diffy {n 0.13 p 0.31 pl 0.31}
array set padtop {n 0.05 p 0.07 pl 0.07}
array set model {n nfet_01v8 p pfet_01v8 pl pfet_01v8_lvt}
# kit cells: width, pin access points {x y} in the order of the schematic's pins
array set cell {
  inv_1  {1.38 {0.445 1.19  0.905 1.19}}
  buf_1  {1.38 {0.23 1.19   1.16 1.8}}
  nor2_1 {1.38 {1.15 1.19   0.23 1.19  0.69 1.19}}
}
set pitch 0.5       ;# least distance of two vertical wires
set tpitch 0.7      ;# channel track pitch
set tapevery 6      ;# kit cells between tap cells
set bankgap 2.0     ;# between MIM banks and resistors
set ny 0.55         ;# bottom of the nfets
set py 1.1          ;# bottom of the pfets (above their well tap)

# --- HELPERS -------------------------------------------------------------------------------------------
proc ongrid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x0 y0 x1 y1} {
  box [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
  paint $layer
}
proc padat {layer x y w h} {rect $layer [expr {$x - $w/2.}] [expr {$y - $h/2.}] [expr {$x + $w/2.}] [expr {$y + $h/2.}]}
proc extent {inst} {
  select cell $inst
  set b {}
  foreach v [box values] {lappend b [magic::i2u $v]}
  return $b
}
proc put {inst x y} {
  select cell $inst
  move to [ongrid $x]um [ongrid $y]um
  return [extent $inst]
}
# vias with their pads: 1 = metal1-2 (metal1 pad drawn by the caller), 2 = metal2-3, 3 = metal3-4
proc vias {n x y} {
  switch $n {
    1 {padat metal2 $x $y 0.26 0.32; padat via1 $x $y 0.26 0.26}
    2 {padat metal2 $x $y 0.28 0.37; padat metal3 $x $y 0.38 0.34; padat via2 $x $y 0.28 0.28}
    3 {padat metal3 $x $y 0.38 0.34; padat metal4 $x $y 0.4 0.4; padat via3 $x $y 0.32 0.32}
  }
}
# a vertical wire to the channel: NET reached at x from y on metal2 (stub) or metal4 (drop)
proc reach {net x y {layer metal2}} {
  global pins
  lappend pins($net) [list [ongrid $x] $y $layer]
}

# --- ROW -----------------------------------------------------------------------------------------------
set x 0.0          ;# next free x
set lastcol -1.0   ;# last vertical wire
set lastkind ""
set islands {}     ;# pfet wells {x0 x1}
set ptap {}        ;# substrate tap spans
set top 0.0
set tops {}        ;# {x0 x1 top} of each device and each run of kit cells
set ptop 0.0

proc drawmos {kind name w l left gate right {side l}} {
  global inset diffy padtop model x lastcol pitch ny py top ptop tops
  set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$model($kind) $name w $w l $l nf 1 guard 0 topc 1 botc 0
  set b [extent $name]
  set width [expr {[lindex $b 2] - [lindex $b 0]}]
  set height [expr {[lindex $b 3] - [lindex $b 1]}]
  set s $inset($kind)
  # gate wire: over the pad when it is long, else over a rail strip, else beside the device (side)
  set cx [expr {$width / 2.}]
  if {$l >= 0.75} {set gx $cx} elseif {$left eq $rail} {set gx $s} elseif {$right eq $rail} {
    set gx [expr {$width - $s}]} elseif {$side eq "r"} {set gx [expr {$width - $s + $pitch}]} else {
    set gx [expr {$s - $pitch}]}
  set cols {}
  if {$left ne $rail} {lappend cols $s}
  if {$right ne $rail} {lappend cols [expr {$width - $s}]}
  if {$gate ne $rail} {lappend cols $gx}
  set x0 [expr {$x - min(0, $gx - 0.16)}]
  if {$cols ne {}} {set x0 [expr {max($x0, $lastcol + $pitch - [tcl::mathfunc::min {*}$cols])}]}
  set y0 [expr {$kind eq "n" ? $ny : $py}]
  set b [put $name $x0 $y0]
  lappend tops [list $x0 [expr {$x0 + $width}] [expr {$y0 + $height}]]
  set x [expr {$x0 + max($width, $gx + 0.16)}]
  set top [expr {max($top, $y0 + $height)}]
  if {$kind ne "n"} {set ptop [expr {max($ptop, $y0 + $height)}]}
  foreach c $cols {set lastcol [expr {max($lastcol, $x0 + $c)}]}
  # strips: a rail strip runs down to the rail, a signal strip gets a via at its top
  set ys [expr {$y0 + $diffy($kind)}]
  set yt [expr {$ys + $w}]
  set yrail [expr {$kind eq "n" ? 0 : 0.87}]
  foreach {sx net} [list $s $left [expr {$width - $s}] $right] {
    set sx [expr {$x0 + $sx}]
    if {$net eq $rail} {
      rect metal1 [expr {$sx - 0.115}] $yrail [expr {$sx + 0.115}] $yt
    } else {
      padat metal1 $sx [expr {$yt - 0.16}] 0.26 0.32
      vias 1 $sx [expr {$yt - 0.16}]
      reach $net $sx [expr {$yt - 0.16}]
    }
  }
  # gate: pad extended to its wire, or tied to the rail strips for a dummy
  set yg [expr {$y0 + $height - $padtop($kind) - 0.1}]
  if {$gate eq $rail} {
    rect metal1 [expr {$x0 + $s - 0.115}] $ys [expr {$x0 + $width - $s + 0.115}] [expr {$yg + 0.115}]
  } else {
    rect metal1 [expr {$x0 + min($gx, $cx)}] [expr {$yg - 0.115}] [expr {$x0 + max($gx, $cx)}] [expr {$yg + 0.115}]
    padat metal1 [expr {$x0 + $gx}] $yg 0.32 0.26
    vias 1 [expr {$x0 + $gx}] $yg
    reach $gate [expr {$x0 + $gx}] $yg
  }
}

# a new group of nfets, pfets (a well, its tap wire left of the first device) or kit cells
proc newgroup {kind} {
  global x lastkind lastcol pitch islands ptap
  if {$lastkind eq $kind} return
  if {$lastkind ne ""} {set x [expr {$x + 1.4}]}
  if {$kind ne "c"} {lappend ptap [list $x $x]}
  if {$kind eq "p"} {
    lappend islands [list $x $x]
    set x [expr {max($x, $lastcol + $pitch) + 0.45}]
    vias 1 [expr {$x - 0.15}] 0.87
    reach VDD [expr {$x - 0.15}] 0.87
    set lastcol [expr {$x - 0.15}]
  }
  set lastkind $kind
}
proc extend {listname} {
  upvar #0 $listname l
  global x
  lset l end 1 $x
}

foreach item $row {
  set kind [lindex $item 0]
  switch $kind {
    n - p {
      newgroup $kind
      lassign $item kind name left gate right side
      drawmos $kind $name {*}$size($name) $left $gate $right {*}$side
      set x [expr {$x + 0.5}]
      if {$kind eq "p"} {extend islands}
      extend ptap
    }
    pair {
      lassign $item - kind name a b rail
      set k [expr {$kind eq "n" ? "n" : "p"}]
      newgroup $k
      lassign $size($name) w l
      set w [expr {$w / 2.}]
      set i 0
      set start $x
      foreach f [list $rail $a $b $b $a $rail] {
        set nets [expr {$f eq $rail ? [list $rail $rail $rail] : $f}]
        if {$i >= 3} {set nets [lreverse $nets]}
        drawmos $kind ${name}_$i $w $l {*}$nets
        set x [expr {$x + 0.5}]
        incr i
      }
      if {$k eq "p"} {extend islands}
      extend ptap
      if {$name eq "XM"} {set axis [expr {($start + $x - 0.5) / 2.}]}
    }
    cells {
      newgroup c
      set x [expr {max($x, $lastcol + $pitch)}]
      set cx0 $x
      set n 0
      foreach c [lrange $item 1 end] {
        # a tap cell every few cells keeps each well within the latch-up distance of a tap
        if {$n % $tapevery == 0} {
          box [ongrid $x]um 0 [ongrid $x]um 0
          getcell sky130_fd_sc_hd__tapvpwrvgnd_1
          identify TAP[incr ntap]
          vias 1 [expr {$x + 0.23}] 2.72
          reach VDD [expr {$x + 0.23}] 2.72
          set x [expr {$x + 0.46}]
        }
        incr n
        lassign $c type name
        box [ongrid $x]um 0 [ongrid $x]um 0
        getcell sky130_fd_sc_hd__$type
        identify $name
        lassign $cell($type) width access
        foreach {ax ay} $access net [lrange $c 2 end] {
          padat mcon [expr {$x + $ax}] $ay 0.17 0.17
          padat metal1 [expr {$x + $ax}] $ay 0.26 0.32
          vias 1 [expr {$x + $ax}] $ay
          reach $net [expr {$x + $ax}] $ay
        }
        set x [expr {$x + $width}]
      }
      set lastcol [expr {$x - 0.1}]
      set top [expr {max($top, 3.0)}]
      lappend tops [list $cx0 $x 3.0]
    }
  }
}
set xend $x

# substrate rail with its taps, and the pfet wells with theirs
rect metal1 0 -0.24 $xend 0.24
foreach span $ptap {
  lassign $span a b
  if {$b - $a < 1.6} continue
  rect psubdiff [expr {$a + 0.1}] -0.2 [expr {$b - 0.6}] 0.2
  rect psc [expr {$a + 0.3}] -0.085 [expr {$b - 0.8}] 0.085
  rect locali [expr {$a + 0.22}] -0.085 [expr {$b - 0.72}] 0.085
  rect mcon [expr {$a + 0.3}] -0.085 [expr {$b - 0.8}] 0.085
}
foreach span $islands {
  lassign $span a b
  rect nwell [expr {$a - 0.2}] 0.5 [expr {$b - 0.3}] $ptop
  rect nsubdiff [expr {$a + 0.05}] 0.7 [expr {$b - 0.55}] 1.04
  rect nsc [expr {$a + 0.2}] 0.785 [expr {$b - 0.7}] 0.955
  rect locali [expr {$a + 0.12}] 0.785 [expr {$b - 0.62}] 0.955
  rect mcon [expr {$a + 0.2}] 0.785 [expr {$b - 0.7}] 0.955
  rect metal1 [expr {$a + 0.05}] 0.7 [expr {$b - 0.55}] 1.04
}

# --- MIM BANKS AND RESISTORS (below the substrate rail) -----------------------------------------------
# generated first, then placed left to right so that the two output banks lie mirrored about the
# CTA pair's axis
set bottom {}
foreach bank $banks {
  lassign $bank sz name tnet bnet mirrored
  lassign $mim($sz) nx nyu
  box [expr {200 * [llength $bottom]}]um 200um [expr {200 * [llength $bottom]}]um 200um
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2 l 2 nx $nx ny $nyu
  if {$mirrored} {select cell $name; sideways}
  lappend bottom [list mim $name [expr {$bnet eq "VSS" ? 0 : 1.2}]]
}
foreach r $resistors {
  lassign $r name
  lassign $res($name) l nx
  box [expr {200 * [llength $bottom]}]um 200um [expr {200 * [llength $bottom]}]um 200um
  magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx snake 1 guard 0
  select cell $name
  upsidedown
  lappend bottom [list res $name 0]
}
set x 0.0
foreach item $bottom {
  lassign $item kind name extra
  lassign [extent $name] x0 y0 x1 y1
  set at($name) $x
  set x [expr {$x + $x1 - $x0 + $extra + $bankgap}]
}
set shift [expr {$axis - ($at([lindex $mirror 1]) - $bankgap / 2.)}]
set ytop -1.6

foreach bank $banks {
  lassign $bank sz name tnet bnet mirrored
  lassign $mim($sz) nx nyu
  lassign [extent $name] x0 y0 x1 y1
  lassign [put $name [expr {$at($name) + $shift}] [expr {$ytop - ($y1 - $y0)}]] x0 y0 x1 y1
  # bottom plates: columns bridged on metal3 beside the capacitors; top plates: a metal4 strap above
  for {set j 1} {$j < $nx} {incr j} {
    rect metal3 [expr {$x0 + 5.06 * $j - 1.3}] [expr {$y1 - 3.0}] [expr {$x0 + 5.06 * $j + 0.1}] [expr {$y1 - 0.6}]
  }
  for {set j 0} {$j < $nx} {incr j} {
    set sx [expr {$mirrored ? $x1 - 1.2 - 5.06 * $j : $x0 + 1.2 + 5.06 * $j}]
    rect metal4 [expr {$sx - 0.26}] $y1 [expr {$sx + 0.26}] [expr {$y1 + 0.95}]
  }
  rect metal4 $x0 [expr {$y1 + 0.35}] $x1 [expr {$y1 + 0.95}]
  reach $tnet [expr {($x0 + $x1) / 2.}] [expr {$y1 + 0.65}] metal4
  if {$bnet eq "VSS"} {
    set vx [expr {$mirrored ? $x1 - 3.6 : $x0 + 3.6}]
    rect metal3 [expr {$vx - 0.5}] [expr {$y1 - 1.0}] [expr {$vx + 0.5}] 0.2
    foreach dx {-0.2 0.3} {
      vias 2 [expr {$vx + $dx}] 0
      vias 1 [expr {$vx + $dx}] 0
    }
  } else {
    rect metal3 [expr {$x1 - 0.2}] [expr {$y1 - 2.4}] [expr {$x1 + 1.2}] [expr {$y1 - 0.6}]
    vias 3 [expr {$x1 + 0.7}] [expr {$y1 - 1.0}]
    reach $bnet [expr {$x1 + 0.7}] [expr {$y1 - 1.0}] metal4
  }
}
foreach r $resistors {
  lassign $r name a b
  lassign [extent $name] x0 y0 x1 y1
  lassign [put $name [expr {$at($name) + $shift}] [expr {$ytop - ($y1 - $y0)}]] x0 y0 x1 y1
  # ends: li heads at both outer pieces, brought up to metal4
  foreach ex [list [expr {$x0 + 0.175}] [expr {$x1 - 0.175}]] net [list $a $b] {
    set ey [expr {$y1 - 0.6}]
    padat mcon $ex $ey 0.17 0.17
    padat metal1 $ex $ey 0.26 0.32
    vias 1 $ex $ey
    padat metal2 $ex $ey 0.28 0.37
    vias 2 $ex $ey
    padat metal3 $ex $ey 0.5 0.5
    vias 3 $ex $ey
    reach $net $ex $ey metal4
  }
}

# --- CHANNEL -------------------------------------------------------------------------------------------
# One metal3 track a net; stubs on metal2 and drops on metal4 come from below. The groups of matched
# nets take the lowest tracks, each pair of equal length between substrate tracks; the timers' slow
# nodes run on low tracks of their own below the channel; the other nets are packed left to right
# above the matched ones.
set ych [expr {$top + 0.6}]
# ends: the right end of what each track holds so far
proc endat {k} {
  global ends
  if {$k < 0 || $k >= [llength $ends]} {return -1e9}
  return [lindex $ends $k]
}
proc reserve {k x} {
  global ends
  if {$k < 0} return
  while {$k >= [llength $ends]} {lappend ends -1e9}
  lset ends $k [expr {max([lindex $ends $k], $x)}]
}
proc track {net k a b} {
  global ych tpitch ends
  set x1 [expr {max($b + 0.2, ($a + $b) / 2. + 0.4)}]
  reserve $k $x1
  wire $net [expr {$ych + 0.35 + $tpitch * $k}] $a $b
}
# a net's metal3 track at height ty over a..b, with its stubs and drops
proc wire {net ty a b} {
  global track pins
  set track($net) $ty
  set x1 [expr {max($b + 0.2, ($a + $b) / 2. + 0.4)}]
  rect metal3 [expr {min($a - 0.2, ($a + $b) / 2. - 0.4)}] [expr {$ty - 0.17}] $x1 [expr {$ty + 0.17}]
  if {![info exists pins($net)]} return
  foreach p $pins($net) {
    lassign $p px py layer
    if {$layer eq "metal2"} {
      rect metal2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$ty + 0.185}]
      vias 2 $px $ty
    } else {
      rect metal4 [expr {$px - 0.2}] $py [expr {$px + 0.2}] [expr {$ty + 0.2}]
      vias 3 $px $ty
    }
  }
}
proc span {nets} {
  global pins
  set xs {}
  foreach net $nets {foreach p $pins($net) {lappend xs [lindex $p 0]}}
  return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set k 0
set ends {}
set shieldx [expr {[lindex [span [array names pins]] 0] - 0.8}]
set prev [list $shieldx $shieldx]
foreach g [concat $matched {{}}] {
  set s [expr {$g eq {} ? $prev : [span $g]}]
  track VSS $k $shieldx [expr {max([lindex $prev 1], [lindex $s 1])}]
  vias 2 $shieldx $track(VSS)
  incr k
  # a free track between the two nets of a pair: a differential swing doubles their coupling
  # (OP to ON 9 fF on adjacent tracks, 6 fF with a free one between)
  foreach net $g {
    if {$net ne [lindex $g 0]} {
      reserve $k [expr {[lindex $s 1] + 0.2}]
      incr k
    }
    track $net $k {*}$s
    incr k
  }
  set prev $s
}
rect metal2 [expr {$shieldx - 0.13}] 0 [expr {$shieldx + 0.13}] [expr {$track(VSS) + 0.185}]
vias 1 $shieldx 0
rect metal1 [expr {min($shieldx - 0.3, $at([lindex $bottom 0 1]) + $shift)}] -0.24 0 0.24
# the other nets may also take the low tracks right of the matched ones
set order {}
foreach net [array names pins] {
  if {$net eq "VSS" || [lsearch [concat {*}$matched {*}$lowpairs] $net] >= 0} continue
  lappend order [concat $net [span $net]]
}
# The timers' slow nodes (RC nodes, threshold inverters' outputs, the pulse stage's slow node) keep the
# tracks beside theirs free: a neighbour that swings the other way is a Miller capacitance on a node
# that a weak device drives.
# Low tracks: the timers' slow nodes and the latch's outputs run on metal3 just above their own pins,
# below the channel (no other metal3 is there; other nets cross on metal2 and metal4), with two
# pitches between low tracks: their stubs are short and no neighbour swings beside them. The two
# outputs share one span. (Other nets wired low too brought their stubs nearer the slow nodes: D1
# took 0.4 fF more. The latch's inner pair XP XN stays in the channel: low, one pitch pair apart,
# their stubs differed by a tenth of their load, and that imbalance alone overrode a -1 mV input.)
set low {}         ;# {y x0 x1} of the low tracks
proc lowat {nets a b n} {
  global low pins tpitch ych
  set x0 [expr {min($a - 0.2, ($a + $b) / 2. - 0.4)}]
  set x1 [expr {max($b + 0.2, ($a + $b) / 2. + 0.4)}]
  set y 0.6
  foreach net $nets {
    foreach p $pins($net) {
      lassign $p px py layer
      if {$layer eq "metal2"} {set y [expr {max($y, $py + 0.6)}]}
    }
  }
  set y [expr {round($y / 0.05) * 0.05}]
  while {1} {
    set clash 0
    foreach w $low {
      lassign $w wy w0 w1
      for {set i 0} {$i < $n} {incr i} {
        if {abs($wy - $y - 2 * $tpitch * $i) < 2 * $tpitch - 0.01 && $w1 > $x0 - 0.8 && $w0 < $x1 + 0.8} {set clash 1}
      }
    }
    if {!$clash} break
    set y [expr {$y + $tpitch}]
  }
  if {$y + 2 * $tpitch * ($n - 1) > $ych - 0.35} {return -1}
  for {set i 0} {$i < $n} {incr i} {lappend low [list [expr {$y + 2 * $tpitch * $i}] $x0 $x1]}
  return $y
}
foreach g $lowpairs {
  lassign [span $g] a b
  set y [lowat $g $a $b [llength $g]]
  if {$y < 0} {error "no room below the channel for $g"}
  foreach net $g {wire $net $y $a $b; set y [expr {$y + 2 * $tpitch}]}
}
set rest {}
foreach t [lsort -real -index 1 $order] {
  lassign $t net a b
  set y [expr {[lsearch $quiet $net] < 0 ? -1 : [lowat $net $a $b 1]}]
  if {$y < 0} {lappend rest $t} else {wire $net $y $a $b}
}
foreach t $rest {
  lassign $t net a b
  set q [expr {[lsearch $quiet $net] >= 0}]
  set k 0
  while {[endat $k] > $a - 0.8 || ($q && max([endat [expr {$k - 1}]], [endat [expr {$k + 1}]]) > $a - 0.8)} {incr k}
  track $net $k $a $b
  if {$q} {
    reserve [expr {$k - 1}] [lindex $ends $k]
    reserve [expr {$k + 1}] [lindex $ends $k]
  }
}

# --- LABELS AND PORTS ----------------------------------------------------------------------------------
set i 0
foreach net [concat $ports $labels] {
  if {$net eq "VSS"} {
    box 0.5um 0 0.5um 0
    label VSS c metal1
  } else {
    set px [lindex $pins($net) 0 0]
    box ${px}um [ongrid $track($net)]um ${px}um [ongrid $track($net)]um
    label $net c metal3
  }
  if {[lsearch $ports $net] >= 0} {port make [incr i]}
}
select clear
puts "cta_cmp: [format %.1f $xend] um row, [llength $ends] tracks"
gds write cta_cmp.gds
quit -noprompt
