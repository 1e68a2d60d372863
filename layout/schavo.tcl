# Magic layout of the macro schavo (sky130A): the drawn DAC and comparator core, the top-plate switches,
# the VCM divider, the SAR logic's routed block and the kit cells of the clock and decision buffers, in
# one top cell joined by explicit wires. Run from build/layout (make layout), after the blocks' GDS and
# their label tables (scripts/gds_pins.py: BLOCK.pins.tcl, each block's extent and labels):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/schavo.tcl
# It writes schavo.gds there and saves no .mag. The logic block is the stock OpenROAD flow's GDS, copied
# to sar_ctrl.gds by make.
#
# Floorplan, in the DAC's own coordinates (the cell's origin; every other block is placed by its own
# extent and labels from the tables):
#   top     the DAC: both arrays side by side, mirrored, the driver rows under them; XP and XN leave
#           the arrays down the centre line between the rows, either side of a VSS shield;
#   centre  topsw in the gap between the two driver rows, under XP and XN, which reach its tracks by
#           via3; its supplies from the left row's strap ends;
#   channel under the DAC, metal3 tracks from the left to the right driver row: the DAC code and TRK
#           to both rows, TOP and VCM to topsw, EN, CLK, OUT and OUTB to and from the core, and INN,
#           VREFP and VREFN to the right row. XP and XN cross it on metal5 over a metal4 VSS plate, so
#           no track runs beside them;
#   core    under the channel, placed so that XP lands on its INN track and XN on its INP track
#           straight below the arrays (DR-1: XN drives INP), with VSS shields down to the core;
#   left    vcm beside the core, and a riser of metal4 lines from the channel down to the lane;
#   lane    metal3 tracks between the core and the logic block, from the riser to the block's top pins,
#           and PD and WAKE to vcm's bottom edge;
#   bottom  the logic block, the macro's digital pins on its bottom edge; the kit cells (clock gate,
#           clock buffer, decision buffers) in a row at its left, the CLK and PD pins below them, PD
#           carried to the block's pin on metal3 along the bottom edge.
# Pins: INP, INN, VREFP and VREFN on the left edge (metal4); the digital pins on the bottom
# edge (metal2); VDD (metal4) and VSS (metal5) as straps down the right edge, full height.
# Supplies: the right row's straps, the core's rails and the logic block's metal5 straps run to the right
# edge straps; the left row takes them from the right row by metal5 bridges across the centre gap.

drc off
gds readonly true
gds noduplicates true
foreach block {cdac cta_cmp topsw vcm clklim sar_ctrl} {gds read $block.gds}
set pins [dict create]
foreach block {cdac cta_cmp topsw vcm clklim sar_ctrl} {source $block.pins.tcl}
load schavo -force

# --- HELPERS -----------------------------------------------------------------------------------------
proc ongrid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x0 y0 x1 y1} {
  box [ongrid [expr {min($x0, $x1)}]]um [ongrid [expr {min($y0, $y1)}]]um \
      [ongrid [expr {max($x0, $x1)}]]um [ongrid [expr {max($y0, $y1)}]]um
  paint $layer
}
proc padat {layer x y w h} {rect $layer [expr {$x - $w/2.}] [expr {$y - $h/2.}] [expr {$x + $w/2.}] [expr {$y + $h/2.}]}
# wires of half-width hw: vertical at x, horizontal at y
proc vw {layer x y0 y1 {hw 0.2}} {rect $layer [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1}
proc hw {layer y x0 x1 {hw 0.2}} {rect $layer $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]}
proc via12 {x y} {padat metal1 $x $y 0.26 0.32; padat via1 $x $y 0.26 0.26; padat metal2 $x $y 0.26 0.32}
proc via23 {x y} {padat metal2 $x $y 0.28 0.37; padat via2 $x $y 0.28 0.28; padat metal3 $x $y 0.38 0.34}
proc via34 {x y} {padat metal3 $x $y 0.38 0.34; padat via3 $x $y 0.32 0.32; padat metal4 $x $y 0.4 0.4}
proc via45 {x y} {padat metal4 $x $y 1.18 1.18; padat via4 $x $y 1.18 1.18; padat metal5 $x $y 1.6 1.6}
# a stack of vias from layer a up to layer b (1 = metal1 .. 5 = metal5); metal3 and metal4 between
# two vias get pads of their least area (0.24 um^2)
proc stack {x y a b} {
  for {set k $a} {$k < $b} {incr k} {via[set k][expr {$k + 1}] $x $y}
  for {set k [expr {$a + 1}]} {$k < $b} {incr k} {if {$k >= 3} {padat metal$k $x $y 0.5 0.5}}
}
proc label_at {net layer x y} {
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  label $net c $layer
}
# a block's instance with its origin at x y
proc place {cell x y} {
  box 0 0 0 0
  getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}
# a label of a block in the parent's coordinates: {layer x y} of its n-th piece
proc pin {cell net ox oy {n 0}} {
  global pins
  if {![dict exists $pins $cell $net]} {error "schavo: $cell has no label $net"}
  lassign [lindex [dict get $pins $cell $net] $n] layer x y
  return [list $layer [expr {$x + $ox}] [expr {$y + $oy}]]
}
proc pinx {args} {return [lindex [pin {*}$args] 1]}
proc piny {args} {return [lindex [pin {*}$args] 2]}
proc bbox {cell} {global pins; return [dict get $pins $cell bbox]}

# --- PLACEMENT (um, the DAC's frame) -----------------------------------------------------------------
# DAC at its own origin
set dac [bbox cdac]
lassign $dac dx0 dy0 dx1 dy1
place cdac 0 0
set xpx [pinx cdac XP 0 0]
set xnx [pinx cdac XN 0 0]
set xc  [expr {($xpx + $xnx) / 2.}]
# the driver rows' inner ends: the gap between them holds XP, XN, the VSS shield and topsw
set gapl 101.78
set gapr 119.23

# topsw in the gap, XP and XN over its XP and XN tracks; its right edge 0.6 clear of the right row, its
# top under the left array's bit lines, which come down the gap's upper part to their tracks (y > -7.5)
lassign [bbox topsw] tx0 ty0 tx1 ty1
set tox [expr {$gapr - 0.23 - $tx1}]
set toy [expr {-7.0 - $ty1}]
place topsw $tox $toy

# Core: XP straight down onto its INN track and XN onto its INP track (DR-1: XN to INP). Its top 0.8
# under the channel.
lassign [bbox cta_cmp] cx0 cy0 cx1 cy1
set cox [expr {$xpx - [pinx cta_cmp INN 0 0]}]
# the channel: tracks from ych0 down, at pitch 0.8 (0.4 wide) and 1.3 (0.8 wide, the analog ones)
set ych0 -38.8
set digital {TOP VCM TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 EN CLKI OUT OUTB}
set analog {INN VREFP VREFN}
set k 0
foreach net $digital {set ty($net) [expr {$ych0 - 0.8 * $k}]; incr k}
set yan [expr {$ych0 - 0.8 * ($k - 1) - 1.05}]
foreach net $analog {set ty($net) $yan; set yan [expr {$yan - 1.3}]}
set ychb [expr {$yan + 1.3 - 0.4}]            ;# the channel's bottom edge
set coy [expr {$ychb - 2.6 - $cy1}]
place cta_cmp $cox $coy

# vcm beside the core, its top under the core's VDD track, its VCM pin clear of the left row's stubs
lassign [bbox vcm] vx0 vy0 vx1 vy1
set vox 3.0
set voy [expr {$coy + $cy1 - 0.9 - $vy1 - 0.45}]
place vcm $vox $voy

# the riser: metal4 lines left of the core, from the channel down to the lane
set riser {TOP TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 EN CLKI OUT OUTB}
set rx0 [expr {$cox + $cx0 - 1.0 - 0.8 * ([llength $riser] - 1)}]
set k 0
foreach net $riser {set rx($net) [expr {$rx0 + 0.8 * $k}]; incr k}

# the lane under the core and vcm, and the logic block under it
set lanenets {TOP TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 EN CLKI CMPL OUT OUTB PD WAKE CLKG CLKL}
set ylane0 [expr {min($coy + $cy0, $voy + $vy0) - 1.0}]
set k 0
foreach net $lanenets {set ly($net) [expr {$ylane0 - 0.8 * $k}]; incr k}
lassign [bbox sar_ctrl] lx0 ly0 lx1 ly1
set lox 6.0
set loy [expr {$ylane0 - 0.8 * ($k - 1) - 1.0 - $ly1}]
place sar_ctrl $lox $loy

# the macro's edges
set XL [expr {$dx0 - 5.53}]
set YB [expr {$loy + $ly0 - 1.0}]
set YT $dy1
set vssx0 [expr {$cox + $cx1 + 1.0}]       ;# VSS strap (metal5), then VDD strap (metal4), right edge
set vssx1 [expr {$vssx0 + 3.5}]
set vddx0 [expr {$vssx1 + 0.6}]
set vddx1 [expr {$vddx0 + 4.0}]
set XR [expr {$vddx1 + 0.5}]

# --- XP AND XN: down the centre line into the core, across the channel on metal5 over a VSS plate ----
set xpv [expr {$xpx - 0.2}]          ;# the metal5 crossing: each line 0.2 out, so the two are 1.8 apart
set xnv [expr {$xnx + 0.2}]
set yvt -37.5                          ;# upper via4 (its metal5 1.6 under the VSS bridge)
set plt [expr {$yvt - 0.59 - 0.45}]    ;# the plate's top and bottom edges (0.4 from a wide metal4)
set plb [expr {$ychb - 0.3}]
set yvb [expr {$plb - 0.45 - 0.59}]    ;# lower via4
set ctop [expr {$coy + $cy1}]
set yinn [piny cta_cmp INN $cox $coy]
set ycinp [piny cta_cmp INP $cox $coy]
foreach {x xv} [list $xpx $xpv $xnx $xnv] {
  vw metal4 $x $yvt $dy0 0.5
  via45 $xv $yvt
  vw metal5 $xv $yvb $yvt 0.8
  via45 $xv $yvb
}
# into the core: XP onto INN, XN onto INP; XP runs on to INP's level too, so the two are of one length
vw metal4 $xpx [expr {$ycinp - 0.2}] $yvb 0.5
vw metal4 $xnx [expr {$ycinp - 0.2}] $yvb 0.5
via34 $xpx $yinn
via34 $xnx $ycinp
# and onto topsw's XP and XN tracks
via34 $xpx [piny topsw XP $tox $toy]
via34 $xnx [piny topsw XN $tox $toy]
# the VSS plate under the crossing, and shields either side of XP and XN and between them, down to the
# core's input tracks; the centre shield is the DAC's own, carried on
rect metal4 [expr {$gapl + 6.7}] $plt [expr {$gapr + 2.27}] $plb
vw metal4 $xc $plt $dy0 0.4
foreach x [list [expr {$xpx - 1.6}] $xc [expr {$xnx + 1.6}]] {
  vw metal4 $x [expr {$ycinp - 0.4}] $plb [expr {$x == $xc ? 0.4 : 0.3}]
}

# --- SUPPLY BRIDGES across the centre gap (metal5 over XP and XN): the left row's VSS and VDD from the
# right row's; the VSS bridge also ties the DAC's centre shield (its arrays' rings) ------------------
set yrvss -34.175
set yrvdd -21.72
foreach y [list $yrvss $yrvdd] {
  rect metal5 [expr {$gapl - 1.6}] [expr {$y - 0.8}] [expr {$gapr + 1.6}] [expr {$y + 0.8}]
  via45 [expr {$gapl - 0.8}] $y
  via45 [expr {$gapr + 0.8}] $y
}
via45 $xc $yrvss

# --- TOPSW: supplies from the left row's strap ends, TOP and VCM down to the channel -----------------
set tsvss [expr {$gapl + 6.1}]
set tsvdd [expr {$gapl + 7.1}]
rect metal4 $gapl [expr {$yrvss - 0.75}] [expr {$tsvss + 0.4}] [expr {$yrvss + 0.75}]
stack $tsvss $yrvss 2 4
vw metal2 $tsvss [expr {$toy + 0.3}] $yrvss 0.15
via12 $tsvss [expr {$toy + 0.3}]
rect metal1 [expr {$tsvss - 0.15}] $toy [expr {$tox + 0.6}] [expr {$toy + 0.6}]
rect metal4 $gapl [expr {$yrvdd - 0.75}] [expr {$tsvdd + 0.3}] [expr {$yrvdd + 0.75}]
stack $tsvdd $yrvdd 2 4
set ytvdd [piny topsw VDD $tox $toy]
vw metal2 $tsvdd $yrvdd $ytvdd 0.15
via12 $tsvdd $ytvdd
rect metal1 [expr {$tsvdd - 0.15}] [expr {$ytvdd - 0.25}] [expr {$tox + 0.6}] [expr {$ytvdd + 0.25}]
set xtop [pinx topsw TOP $tox $toy]
vw metal2 $xtop $ty(TOP) [expr {$toy + 0.5}] 0.15
via23 $xtop $ty(TOP)
set xtv [pinx topsw VCM $tox $toy]
via23 $xtv [expr {$toy + 0.25}]
vw metal2 $xtv $ty(VCM) [expr {$toy + 0.25}] 0.15
via23 $xtv $ty(VCM)

# --- CHANNEL -------------------------------------------------------------------------------------------
# the DAC code and TRK: a stub from each row's pin down to the net's track, the track from the riser to
# the right row's pin
foreach net {TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0} {
  set xs {}
  foreach n {0 1} {
    set x [pinx cdac $net 0 0 $n]
    lappend xs $x
    vw metal2 $x $ty($net) [expr {$dy0 + 0.1}] 0.15
    via23 $x $ty($net)
  }
  hw metal3 $ty($net) [expr {min($rx($net), [lindex $xs 0], [lindex $xs 1]) - 0.2}] \
    [expr {max($rx($net), [lindex $xs 0], [lindex $xs 1]) + 0.2}]
}
hw metal3 $ty(TOP) $rx(TOP) [expr {$xtop + 0.2}]
set xvv [pinx vcm VCM $vox $voy]
hw metal3 $ty(VCM) [expr {$xvv - 0.2}] [expr {$xtv + 0.2}]
via23 $xvv $ty(VCM)
vw metal2 $xvv [expr {$voy + $vy1 - 0.3}] $ty(VCM) 0.15
# the core's pins, reached from above on metal4 where they are labelled (OUTB 0.9 to the right, clear
# of OUT's line): CLK at its label, the end of its track that the core's own bench drives
set cpin(EN)   [list [pinx cta_cmp EN $cox $coy] [piny cta_cmp EN $cox $coy]]
set cpin(OUT)  [list [pinx cta_cmp OUT $cox $coy] [piny cta_cmp OUT $cox $coy]]
set cpin(OUTB) [list [expr {[pinx cta_cmp OUTB $cox $coy] + 0.9}] [piny cta_cmp OUTB $cox $coy]]
set cpin(CLKI) [list [pinx cta_cmp CLK $cox $coy] [piny cta_cmp CLK $cox $coy]]
foreach net {EN CLKI OUT OUTB} {
  lassign $cpin($net) x y
  via34 $x $y
  vw metal4 $x $y $ty($net)
  via34 $x $ty($net)
  hw metal3 $ty($net) $rx($net) [expr {$x + 0.2}]
}

# --- THE RISER AND THE LANE: each net down on metal4 left of the core, along the lane on metal3, down
# to the logic block's top pin on metal2 (the clock and the decision buffers' nets to the kit cells) --
set lpin(TOP) top; set lpin(TRK) trk; set lpin(EN) en; set lpin(CLKI) clk; set lpin(CMPL) cmp; set lpin(WAKE) wake
foreach k {9 8 7 6 5 4 3 2 1 0} {set lpin(DP$k) "dp\[$k\]"}
foreach net $riser {
  via34 $rx($net) $ty($net)
  vw metal4 $rx($net) $ly($net) $ty($net)
  via34 $rx($net) $ly($net)
}
set lytop [expr {$loy + $ly1}]
foreach net {TOP TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 EN CLKI CMPL WAKE} {
  set x [pinx sar_ctrl $lpin($net) $lox $loy]
  via23 $x $ly($net)
  vw metal2 $x [expr {$lytop - 0.05}] $ly($net) 0.14
  set lx($net) $x
}

# vcm's PD and WAKE: up from their lane tracks to its bottom edge
foreach net {PD WAKE} {
  set x [pinx vcm $net $vox $voy]
  via23 $x $ly($net)
  vw metal2 $x $ly($net) [expr {$voy + 0.4}] 0.14
  set vx($net) $x
}

# --- THE KIT CELLS: the clock gate, the clock buffer and the two decision buffers in a row left of the
# logic block -------------------------------------------------------------------------------------------
# rails under the logic block's metal5 straps (VDD at its middle strap, VSS at the lower one)
set yvddl [piny sar_ctrl VDD $lox $loy]
set yvssl [piny sar_ctrl VSS $lox $loy]
set ykr [expr {$yvddl - 2.72}]
set x [expr {$XL + 0.5}]
# (a fill beside the first tap keeps PD's line clear of the supply stack on that tap)
foreach {type name} {tapvpwrvgnd_1 XTAP1 fill_1 XFIL and2b_1 XCKG clkbuf_4 XCKB buf_1 XBOA buf_1 XBOB tapvpwrvgnd_1 XTAP2} {
  box [ongrid $x]um [ongrid $ykr]um [ongrid $x]um [ongrid $ykr]um
  getcell sky130_fd_sc_hd__$type
  identify $name
  set kx($name) $x
  set x [expr {$x + [dict get {tapvpwrvgnd_1 0.46 fill_1 0.46 and2b_1 2.76 clkbuf_4 2.76 buf_1 1.38} $type]}]
}
set kend $x
# access points {x y} in each cell (li pins through an mcon to a metal1 pad)
proc access {name ax ay} {
  global kx ykr
  set x [expr {$kx($name) + $ax}]
  set y [expr {$ykr + $ay}]
  padat mcon $x $y 0.17 0.17
  padat metal1 $x $y 0.26 0.32
  via12 $x $y
  return [list $x $y]
}
lassign [access XCKG 0.295 1.19] xpdg ypdg
lassign [access XCKG 1.83 1.80] xclk yclk
lassign [access XCKG 2.5 2.0] xckg yckg
lassign [access XCKB 0.6 1.04] xcka ycka
lassign [access XCKB 2.035 1.7] xcki ycki
lassign [access XBOA 0.23 1.19] xoa yoa
lassign [access XBOA 1.16 1.8] xcl ycl
lassign [access XBOB 0.23 1.19] xob yob
lassign [access XBOB 1.16 1.8] xcb ycb
# CLK from the bottom edge into the gate, the gate's output over to the buffer on metal2; PD from the
# bottom edge into the gate and on up to its lane track; CLKI, CMPL, OUT and OUTB up to their tracks
vw metal2 $xclk $YB $yclk 0.14
vw metal2 $xckg $yckg $ly(CLKG) 0.14
via23 $xckg $ly(CLKG)
vw metal2 $xcka $ycka $ly(CLKL) 0.14
via23 $xcka $ly(CLKL)
vw metal2 $xpdg $YB $ly(PD) 0.14
via23 $xpdg $ly(PD)
foreach {net x y} [list CLKI $xcki $ycki CMPL $xcl $ycl OUT $xoa $yoa OUTB $xob $yob] {
  vw metal2 $x $y $ly($net) 0.14
  via23 $x $ly($net)
}
# The clock limiter right of the logic block, its top level with the block's: CLKG from the gate and
# CLKL back to the buffer along the lane, down beside the limiter and under it to its pins on metal3
lassign [bbox clklim] mx0 my0 mx1 my1
set mox [expr {$lox + $lx1 + 3.0}]
set moy [expr {$loy + $ly1 - $my1}]
place clklim $mox $moy
set xla [pinx clklim A $mox $moy]
set xlx [pinx clklim X $mox $moy]
set xlr1 [expr {$mox + $mx1 + 1.0}]
set xlr2 [expr {$xlr1 + 0.8}]
set ylb1 [expr {$moy - 1.0}]
set ylb2 [expr {$moy - 1.8}]
foreach {net xr yb xp} [list CLKG $xlr1 $ylb1 $xla  CLKL $xlr2 $ylb2 $xlx] {
  via23 $xr $ly($net)
  vw metal2 $xr $yb $ly($net) 0.14
  via23 $xr $yb
  hw metal3 $yb [expr {min($xr, $xp) - 0.2}] [expr {max($xr, $xp) + 0.2}]
  via23 $xp $yb
  vw metal2 $xp $yb [expr {$moy + 0.4}] 0.14
}
# its straps out to the edge straps: VSS on metal5, VDD on metal4
set xms [expr {$xlr2 + 2.0}]
set ymv [piny clklim VSS $mox $moy]
set ymd [piny clklim VDD $mox $moy]
foreach {y top} [list $ymv 5 $ymd 4] {
  rect metal1 [expr {$mox + $mx1 - 0.5}] [expr {$y - 0.25}] [expr {$xms + 0.4}] [expr {$y + 0.25}]
  stack $xms $y 1 $top
}
rect metal5 [expr {$xms - 0.8}] [expr {$ymv - 0.8}] $vssx1 [expr {$ymv + 0.8}]
rect metal4 [expr {$xms - 0.59}] [expr {$ymd - 0.59}] $vddx1 [expr {$ymd + 0.59}]

# the lane tracks: each from its leftmost to its rightmost point
foreach net $lanenets {
  set xs {}
  if {[info exists rx($net)]} {lappend xs $rx($net)}
  if {[info exists lx($net)]} {lappend xs $lx($net)}
  if {[info exists vx($net)]} {lappend xs $vx($net)}
  foreach {n x} [list CLKI $xcki CMPL $xcl OUT $xoa OUTB $xob PD $xpdg CLKG $xckg CLKL $xcka CLKG $xlr1 CLKL $xlr2] {
    if {$n eq $net} {lappend xs $x}
  }
  hw metal3 $ly($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}
# the row's rails to the logic block's straps, carried left over the row on metal5 (see below for the
# clock limiter right of the logic block)
foreach {y yrail} [list $yvddl [expr {$ykr + 2.72}] $yvssl $ykr] {
  rect metal5 [expr {$XL + 0.5}] [expr {$y - 0.8}] [expr {$lox + 2.0}] [expr {$y + 0.8}]
}
rect metal1 [expr {$XL + 0.5}] [expr {$ykr - 0.24}] $kend [expr {$ykr + 0.24}]
rect metal1 [expr {$XL + 0.5}] [expr {$ykr + 2.48}] $kend [expr {$ykr + 2.96}]
set xr [expr {$XL + 1.0}]
stack $xr [expr {$ykr + 2.72}] 1 4
via45 $xr $yvddl
rect metal4 [expr {$xr - 0.59}] [expr {$ykr + 2.72}] [expr {$xr + 0.59}] $yvddl
stack $xr $ykr 1 3
vw metal3 $xr $yvssl $ykr 0.2
stack $xr $yvssl 3 5

# --- ANALOG INPUTS AND REFERENCES -----------------------------------------------------------------------
# Left edge: the left row's INP, VREFP and VREFN straps carried out to the edge as the pins; INN enters
# on its channel track. VREFP and VREFN drop to their tracks on metal2 at the left edge, and each analog
# track rises again right of the DAC to the right row's strap, carried out to meet it.
set yref(VREFP) [piny cdac VREFP 0 0]
set yref(VREFN) [piny cdac VREFN 0 0]
set yref(INN)   [piny cdac VINN 0 0]
set yvinp [piny cdac VINP 0 0]
set xstrap [expr {$dx0 + 0.85}]
foreach {net y} [list INP $yvinp VREFP $yref(VREFP) VREFN $yref(VREFN)] {
  rect metal4 $XL [expr {$y - 0.75}] $xstrap [expr {$y + 0.75}]
}
set xlr(VREFP) [expr {$XL + 3.0}]
set xlr(VREFN) [expr {$XL + 2.0}]
foreach net {VREFP VREFN} {
  stack $xlr($net) $yref($net) 2 4
  vw metal2 $xlr($net) $ty($net) $yref($net) 0.2
  via23 $xlr($net) $ty($net)
}
set xrs [expr {$dx1 - 1.1}]          ;# the right row's straps end here
set xrr(VREFP) [expr {$dx1 + 1.3}]
set xrr(INN)   [expr {$dx1 + 2.3}]
set xrr(VREFN) [expr {$dx1 + 3.3}]
foreach net {VREFP INN VREFN} {
  rect metal4 $xrs [expr {$yref($net) - 0.75}] [expr {$xrr($net) + 0.3}] [expr {$yref($net) + 0.75}]
  stack $xrr($net) $yref($net) 2 4
  vw metal2 $xrr($net) $ty($net) $yref($net) 0.2
  via23 $xrr($net) $ty($net)
  set x0 [expr {$net eq "INN" ? $XL + 0.5 : $xlr($net) - 0.3}]
  hw metal3 $ty($net) $x0 [expr {$xrr($net) + 0.3}] 0.4
}

# INN's pin: a metal4 stub at the edge onto its track
rect metal4 $XL [expr {$ty(INN) - 0.4}] [expr {$XL + 1.4}] [expr {$ty(INN) + 0.4}]
via34 [expr {$XL + 1.0}] $ty(INN)

# --- SUPPLIES: the right row's straps, the core's rails and the logic block's straps to the edge straps --
rect metal5 $vssx0 $YB $vssx1 $YT
rect metal4 $vddx0 $YB $vddx1 $YT
set xvssv [expr {($vssx0 + $vssx1) / 2.}]
set xvddv [expr {($vddx0 + $vddx1) / 2.}]
# right row: VSS under the VSS strap, VDD out to the VDD strap
rect metal4 [expr {$dx1 - 0.3}] [expr {$yrvss - 0.75}] [expr {$vssx1 - 0.2}] [expr {$yrvss + 0.75}]
via45 $xvssv $yrvss
rect metal4 $xrs [expr {$yrvdd - 0.75}] $vddx1 [expr {$yrvdd + 0.75}]
# core: VSS rail (metal1, its middle) and VDD track (metal3, its top) out to the right; both also left to vcm
set ycvss [piny cta_cmp VSS $cox $coy]
set ycvdd [piny cta_cmp VDD $cox $coy]
rect metal1 [expr {$cox + $cx1 - 0.5}] [expr {$ycvss - 0.24}] [expr {$xvssv + 0.3}] [expr {$ycvss + 0.24}]
stack $xvssv $ycvss 1 5
rect metal3 [expr {$cox + $cx1 - 3.2}] [expr {$ycvdd - 0.17}] [expr {$vddx0 + 1.0}] [expr {$ycvdd + 0.17}]
via34 [expr {$vddx0 + 0.6}] $ycvdd
# vcm: VSS from the core's rail to its capacitors' bus; VDD from the core's VDD track down to its strap
# (on metal3 over vcm's switch columns, whose strips and tap are metal1 and metal2; its wake nets'
# metal3 lie 3 um and more above and below)
set xvb [pinx vcm VSS $vox $voy 1]
set xvr [expr {$vox + $vx1 + 0.5}]
stack $xvb $ycvss 1 3
rect metal3 [expr {$xvb - 0.2}] [expr {$ycvss - 0.2}] [expr {$xvr + 0.2}] [expr {$ycvss + 0.2}]
stack $xvr $ycvss 1 3
rect metal1 [expr {$xvr - 0.2}] [expr {$ycvss - 0.24}] [expr {$cox + $cx0 + 0.5}] [expr {$ycvss + 0.24}]
puts "vcm: VSS link at [format %.2f [expr {$ycvss - $voy}]] um in its own frame"
set yvv [piny vcm VDD $vox $voy]
set xvd [expr {$vox + 20.0}]
rect metal3 [expr {$xvd - 0.2}] [expr {$ycvdd - 0.17}] [expr {$cox + $cx0 + 17.0}] [expr {$ycvdd + 0.17}]
vw metal3 $xvd $yvv $ycvdd 0.2
stack $xvd $yvv 1 3
# The core's supplies at its left end too (where its own benches feed it; the CTA pair is there): its VSS
# rail through vcm's bottom strap and its VDD track carried on, both down the left edge to the kit row's
# rails, which the logic block's metal5 straps feed. vcm takes its supplies from the same lines.
set xlv [expr {$kend + 0.6}]                 ;# VSS down beside the kit row, then VDD 1 um right of it
set xld [expr {$xlv + 1.0}]
rect metal1 $xlv $voy [expr {$vox + 1.0}] [expr {$voy + 0.6}]
via12 $xlv [expr {$voy + 0.3}]
vw metal2 $xlv $ykr [expr {$voy + 0.3}] 0.15
via12 $xlv $ykr
rect metal1 [expr {$kend - 0.1}] [expr {$ykr - 0.24}] [expr {$xlv + 0.2}] [expr {$ykr + 0.24}]
rect metal3 [expr {$xld - 0.2}] [expr {$ycvdd - 0.17}] [expr {$xvd + 0.2}] [expr {$ycvdd + 0.17}]
via23 $xld $ycvdd
vw metal2 $xld [expr {$ykr + 2.72}] $ycvdd 0.15
via12 $xld [expr {$ykr + 2.72}]
rect metal1 [expr {$kend - 0.1}] [expr {$ykr + 2.48}] [expr {$xld + 0.2}] [expr {$ykr + 2.96}]

# logic block: its metal5 straps out to the right, VSS straight on, VDD down to metal4 under the VSS strap
rect metal5 [expr {$lox + $lx1 - 2.0}] [expr {$yvssl - 0.8}] $vssx1 [expr {$yvssl + 0.8}]
rect metal5 [expr {$lox + $lx1 - 2.0}] [expr {$yvddl - 0.8}] [expr {$vssx0 - 2.0}] [expr {$yvddl + 0.8}]
via45 [expr {$vssx0 - 2.8}] $yvddl
rect metal4 [expr {$vssx0 - 3.4}] [expr {$yvddl - 0.59}] $vddx1 [expr {$yvddl + 0.59}]

# --- PINS ------------------------------------------------------------------------------------------------
# the logic block's bottom pins carried down to the macro's bottom edge
set bottom {}
foreach k {9 8 7 6 5 4 3 2 1 0} {lappend bottom TCODE$k "tcode\[$k\]" DOUT$k "dout\[$k\]"}
lappend bottom RST_N rst_n TEST test DONE done CMPO cmpo
foreach {net p} $bottom {
  set x [pinx sar_ctrl $p $lox $loy]
  vw metal2 $x $YB [expr {$loy + 0.4}] 0.14
  set bx($net) $x
}
set bx(CLK) $xclk
# PD: its pin under the clock gate, and on metal3 along the bottom edge to the logic block's pin
set bx(PD) $xpdg
set xlpd [pinx sar_ctrl pd $lox $loy]
set ypd [expr {$YB + 0.5}]
via23 $xpdg $ypd
hw metal3 $ypd [expr {$xpdg - 0.2}] [expr {$xlpd + 0.2}]
via23 $xlpd $ypd
vw metal2 $xlpd $ypd [expr {$loy + 0.4}] 0.14
set order {VDD VSS INP INN VREFP VREFN CLK RST_N PD TEST TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3
  TCODE2 TCODE1 TCODE0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO}
set at(VDD)   [list metal4 $xvddv [expr {$YT - 1.0}]]
set at(VSS)   [list metal5 $xvssv [expr {$YT - 1.0}]]
set at(INP)   [list metal4 [expr {$XL + 0.3}] $yvinp]
set at(VREFP) [list metal4 [expr {$XL + 0.3}] $yref(VREFP)]
set at(VREFN) [list metal4 [expr {$XL + 0.3}] $yref(VREFN)]
set at(INN)   [list metal4 [expr {$XL + 0.3}] $ty(INN)]
foreach net [lrange $order 6 end] {set at($net) [list metal2 $bx($net) [expr {$YB + 0.3}]]}
set i 0
foreach net $order {
  lassign $at($net) layer x y
  if {$net eq "VDD" || $net eq "VSS"} {
    # the supplies' labels span their straps, so that the abstract's pin is the whole strap
    set x0 [expr {$net eq "VDD" ? $vddx0 : $vssx0}]
    set x1 [expr {$net eq "VDD" ? $vddx1 : $vssx1}]
    box [ongrid $x0]um [ongrid $YB]um [ongrid $x1]um [ongrid $YT]um
    label $net c $layer
  } else {
    label_at $net $layer $x $y
  }
  port make [incr i]
}

select clear
box [ongrid $XL]um [ongrid $YB]um [ongrid $XR]um [ongrid $YT]um
property FIXED_BBOX "[expr {int(round($XL * 100))}] [expr {int(round($YB * 100))}] [expr {int(round($XR * 100))}] [expr {int(round($YT * 100))}]"
puts "schavo: [format %.2f [expr {$XR - $XL}]] x [format %.2f [expr {$YT - $YB}]] um"
gds write schavo.gds

# --- THE ABSTRACT: pins, every layer the cell draws hidden, and every routing layer blocked over both
# arrays and along XP and XN (MR-5) -------------------------------------------------------------------
# Nothing of a chip may run over a top plate or beside XP or XN: li to metal5 are blocked there, metal5
# included, which the macro draws over neither. The blockages are a cell of their own (an obstruction
# layer shares its metal's plane and would cut the metal under it), placed after the GDS is written, so
# that they reach the LEF alone. Magic locks the obstruction layers until they are unlocked.
set yarr [expr {[piny cdac VREFP 0 0] + 12.0}]   ;# under the arrays, above the driver rows' straps
set blocked {obsli obsm1 obsm2 obsm3 obsm4 obsm5}
foreach layer $blocked {tech unlock $layer}
load schavo_obs -force
foreach layer $blocked {
  rect $layer $dx0 $yarr $dx1 $dy1
  rect $layer $gapl [expr {$ycinp - 0.6}] $gapr $yarr
}
load schavo
place schavo_obs 0 0
select clear
lef write schavo -hide
quit -noprompt
