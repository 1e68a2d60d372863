# Magic layout of cdac (sky130A). Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/cdac.tcl
# It writes cdac.gds there and saves no .mag: a save of every cell would rewrite the kit's cells.

drc off
source [file join [file dirname [file normalize [info script]]] cdac_drv.tcl]

# --- ARRAY PLAN (one side; the other is its mirror image) --------------------------------------------
# 32 columns of 32 units. Bits 9 to 6 own whole columns in pairs about the centre, interleaved so that
# every bit spreads over the array. Bits 5 to 0 and the dummy D share the two centre columns, the
# second the first turned end over end, so that each bit's centroid is the array's centre.
# Runs of a column, bottom to top: {bit units}.
set outer {9 8 9 7 9 8 9 6 9 8 9 7 9 8 9}
set centre {{{5 16} {4 8} {3 4} {2 2} {1 1} {0 1}} {{D 1} {1 1} {2 2} {3 4} {4 8} {5 16}}}
# the gap that each run's bit line takes (gap g lies left of column g): outer columns the gap on
# their outer side, the centre runs at most four a gap
set centregaps {{15 15 15 16 16 15} {17 16 16 17 17 17}}
set plan {}
set gaps {}
foreach b $outer {lappend plan [list [list $b 32]]; lappend gaps [llength $gaps]}
foreach runs $centre g $centregaps {lappend plan $runs; lappend gaps $g}
foreach b [lreverse $outer] {lappend plan [list [list $b 32]]; lappend gaps [expr {[llength $gaps] + 1}]}
set bits {9 8 7 6 5 4 3 2 1 0 D}
# the bit tracks below the array, top first, and their widths (um): the MSB's carry its 5 pF charge
array set trackw {9 1.0 8 0.8 7 0.5 6 0.4}

# --- GEOMETRY (um) -----------------------------------------------------------------------------------
set cu 2.0          ;# capm unit, the kit's least
set px 3.48         ;# column pitch: capm.11, an unrelated metal3 1.34 from a capm, plus 0.14 enclosure
set py 2.84         ;# unit pitch in a run: capm.2a (0.84), one metal3 bottom plate
set gb 1.80         ;# capm gap between runs: a run's tab below it (0.46) and capm.11
set tab 0.46        ;# metal3 tab below a run, for its via stack
set mcw 0.6         ;# top-plate contact and strap width
set slots {-0.42 -0.14 0.14 0.42}   ;# bit lines in a gap, at least 0.14 from the capm on each side
set fan {-1.0 -0.34 0.34 1.0}       ;# the same lines below the array, wide enough for their vias

# --- HELPERS -----------------------------------------------------------------------------------------
proc ongrid {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x0 y0 x1 y1} {
  box [ongrid $x0]um [ongrid $y0]um [ongrid $x1]um [ongrid $y1]um
  paint $layer
}
proc padat {layer x y w h} {rect $layer [expr {$x - $w/2.}] [expr {$y - $h/2.}] [expr {$x + $w/2.}] [expr {$y + $h/2.}]}
# a port's label on a patch of its metal, since a label must lie on a shape of the cell itself
proc labelat {net layer x y} {
  padat $layer $x $y 0.5 0.5
  box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
  label $net c $layer
}
proc via12 {x y} {
  padat metal1 $x $y 0.26 0.32
  padat via1 $x $y 0.26 0.26
  padat metal2 $x $y 0.26 0.32
}
proc via23 {x y} {
  padat metal2 $x $y 0.28 0.37
  padat via2 $x $y 0.28 0.28
  padat metal3 $x $y 0.38 0.34
}
proc via34 {x y} {
  padat metal3 $x $y 0.38 0.34
  padat via3 $x $y 0.32 0.32
  padat metal4 $x $y 0.4 0.4
}
# a unit: capm and its top-plate contact; the caller draws the plates' metal
proc unit {x y} {
  global cu mcw
  rect mimcap $x $y [expr {$x + $cu}] [expr {$y + $cu}]
  rect mimcc [expr {$x + ($cu - $mcw) / 2.}] [expr {$y + 0.4}] [expr {$x + ($cu + $mcw) / 2.}] [expr {$y + $cu - 0.4}]
}
# metal3 to metal1 under a run's tab. The via2 stays 0.14 from the capm and the metal2 too, since
# the KLayout deck codes capm.11 on metal2; the metal2 pad is wide, not tall, for that.
proc stack {x y} {
  padat metal2 $x $y 0.37 0.28
  padat via2 $x $y 0.28 0.28
  padat via1 $x $y 0.26 0.26
  padat metal1 $x $y 0.32 0.26
}

# --- ARRAY (one side) --------------------------------------------------------------------------------
# Cell cdac_array: the units, each run's metal3 bottom plate, a metal4 top-plate strap over each
# column joined by a bus above them, the ring of edge dummies, and the bit lines on metal1 down the
# gaps to the array's bottom edge. Returns {x0 y0 x1 y1 xp-exit-y lines}, lines {bit x} at the bottom.
proc cdac_array {} {
  global plan gaps cu px py gb tab mcw slots fan
  load cdac_array -force
  set ncol [llength $plan]

  # COLUMNS
  set lines {}
  set ytop 0.0
  for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$c * $px}]
    set y 0.0
    foreach run [lindex $plan $c] gap [lindex $gaps $c] {
      lassign $run bit n
      set yb $y
      for {set u 0} {$u < $n} {incr u} {
        unit $x $y
        set y [expr {$y + $py}]
      }
      set yt [expr {$y - $py + $cu}]
      rect metal3 [expr {$x - 0.14}] [expr {$yb - $tab}] [expr {$x + $cu + 0.14}] [expr {$yt + 0.14}]
      set side [expr {$gap == $c ? "r" : "l"}]
      set sx [expr {$side eq "r" ? $x + 0.3 : $x + $cu - 0.3}]
      set sy [expr {$yb - 0.28}]
      stack $sx $sy
      lappend lines [list $gap $sy $bit $side $sx]
      set y [expr {$yt + $gb}]
    }
    set ytop [expr {max($ytop, $yt)}]
  }

  # RING of edge dummies, both plates on VSS: the rows share one metal3 plate, the side columns
  # stop below the top-plate bus, which leaves through the inner side
  set yr0 [expr {-$tab - 1.34 - $cu}]
  set yrt [expr {$ytop + 2.0}]
  set xr0 [expr {-$px}]
  set xr1 [expr {$ncol * $px}]
  for {set c -1} {$c <= $ncol} {incr c} {
    unit [expr {$c * $px}] $yr0
    unit [expr {$c * $px}] $yrt
  }
  set nside 0
  while {$nside * $py + $cu - 0.4 <= $ytop + 0.3} {
    unit $xr0 [expr {$nside * $py}]
    unit $xr1 [expr {$nside * $py}]
    incr nside
  }
  set ysd [expr {($nside - 1) * $py + $cu - 0.4}]
  foreach yr [list $yr0 $yrt] {
    rect metal3 [expr {$xr0 - 0.14}] [expr {$yr - 0.14}] [expr {$xr1 + $cu + 0.14}] [expr {$yr + $cu + 0.14}]
    rect metal4 [expr {$xr0 + ($cu - $mcw) / 2.}] [expr {$yr + 0.4}] [expr {$xr1 + ($cu + $mcw) / 2.}] [expr {$yr + $cu - 0.4}]
    for {set c -1} {$c < $ncol} {incr c} {via34 [expr {$c * $px + ($px + $cu) / 2.}] [expr {$yr + $cu / 2.}]}
  }
  foreach xr [list $xr0 $xr1] {
    rect metal3 [expr {$xr - 0.14}] [expr {$yr0 - 0.14}] [expr {$xr + $cu + 0.14}] [expr {$yrt + $cu + 0.14}]
    rect metal4 [expr {$xr + ($cu - $mcw) / 2.}] [expr {$yr0 + 0.4}] [expr {$xr + ($cu + $mcw) / 2.}] $ysd
    for {set i 1} {$i < $nside} {incr i} {via34 [expr {$xr + $cu / 2.}] [expr {$i * $py - 0.42}]}
  }

  # TOP PLATES: a strap over each column from its first unit to the bus; the bus runs out through
  # the inner ring column, between its last unit and the top row
  set yb0 [expr {$ytop + 0.6}]
  set yb1 [expr {$ytop + 1.6}]
  for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$c * $px}]
    rect metal4 [expr {$x + ($cu - $mcw) / 2.}] 0.4 [expr {$x + ($cu + $mcw) / 2.}] $yb1
  }
  set xout [expr {$xr1 + $cu + 0.14}]
  rect metal4 [expr {($cu - $mcw) / 2.}] $yb0 $xout $yb1

  # VSS lines on metal4 between the straps, from the ring's bottom row to below the bus: a strap's
  # fringe reaches the next column's bottom plate, and the outer columns would miss one neighbour's
  for {set g 0} {$g <= $ncol} {incr g} {
    set gx [expr {$g * $px - ($px - $cu) / 2.}]
    rect metal4 [expr {$gx - 0.15}] [expr {$yr0 + 0.4}] [expr {$gx + 0.15}] [expr {$yb0 - 0.3}]
  }

  # BIT LINES: metal1 in the gaps. A gap's slots fill from each side, the lowest start nearest its
  # column, so no stub crosses a line; below the ring they fan out, two levels of jogs.
  set placed {}
  for {set g 0} {$g <= $ncol} {incr g} {
    set gx [expr {$g * $px - ($px - $cu) / 2.}]
    set left {}
    set right {}
    foreach l $lines {
      if {[lindex $l 0] != $g} continue
      if {[lindex $l 3] eq "l"} {lappend left $l} else {lappend right $l}
    }
    if {[llength $left] + [llength $right] > [llength $slots]} {error "gap $g holds more than [llength $slots] bit lines"}
    set k 0
    foreach l [lsort -real -index 1 $left] {lappend placed [concat $l $gx $k]; incr k}
    set k [expr {[llength $slots] - 1}]
    foreach l [lsort -real -index 1 $right] {lappend placed [concat $l $gx $k]; incr k -1}
  }
  set yj1 [expr {$yr0 - 0.14 - 0.35}]
  set yj2 [expr {$yj1 - 0.45}]
  set ybot [expr {$yr0 - 0.14 - 1.2}]
  set out {}
  foreach l $placed {
    lassign $l g sy bit side sx gx k
    set lx [expr {$gx + [lindex $slots $k]}]
    set fx [expr {$gx + [lindex $fan $k]}]
    set yj [expr {$k == 0 || $k == 3 ? $yj1 : $yj2}]
    rect metal1 [expr {min($sx, $lx) - 0.07}] [expr {$sy - 0.07}] [expr {max($sx, $lx) + 0.07}] [expr {$sy + 0.07}]
    rect metal1 [expr {$lx - 0.07}] [expr {$yj - 0.07}] [expr {$lx + 0.07}] [expr {$sy + 0.07}]
    rect metal1 [expr {min($lx, $fx) - 0.07}] [expr {$yj - 0.07}] [expr {max($lx, $fx) + 0.07}] [expr {$yj + 0.07}]
    rect metal1 [expr {$fx - 0.07}] $ybot [expr {$fx + 0.07}] [expr {$yj + 0.07}]
    lappend out [list $bit $fx]
    if {$sy > 0} {set shield($g) [expr {max([info exists shield($g)] ? $shield($g) : -1e9, $sy + 0.4)}]}
  }

  # SHIELDS: metal2 on VSS over the gaps whose lines run past units, tied to the ring's bottom row
  foreach g [array names shield] {
    set gx [expr {$g * $px - ($px - $cu) / 2.}]
    set hw [expr {($px - $cu) / 2. - 0.14}]
    rect metal2 [expr {$gx - $hw}] [expr {$yr0 + 0.3}] [expr {$gx + $hw}] $shield($g)
    via23 $gx [expr {$yr0 + 0.6}]
  }

  labelat XP metal4 [expr {$xout - 0.3}] [expr {($yb0 + $yb1) / 2.}]
  labelat VSS metal3 [expr {$xr0 + 0.3}] [expr {$yr0 + 0.3}]
  puts "cdac_array: [format %.2f [expr {$xout - $xr0 + 0.14}]] x [format %.2f [expr {$yrt + $cu + 0.14 - $ybot}]] um, columns up to [format %.2f $ytop] um"
  return [list [expr {$xr0 - 0.14}] $ybot $xout [expr {$yrt + $cu + 0.14}] [expr {($yb0 + $yb1) / 2.}] $out]
}

# Bit tracks: one metal2 track a bit below an array, each line dropping onto its track on metal1, and
# from each track a metal3 drop into the driver's BP pin. lines {bit x} end at y0; drops: bit -> x;
# each track is labelled with prefix and bit (BPP9 ...), the schematic's names.
# The first track keeps 1.2 um from the ring's bottom plate (capm.2b of the KLayout deck, coded on
# bottom-plate metal3). Returns the y of the drops' lower end.
proc channel {lines y0 drops prefix} {
  global bits trackw
  set ty [expr {$y0 - 0.4}]
  foreach bit $bits {
    set w [expr {[info exists trackw($bit)] ? $trackw($bit) : 0.3}]
    set yt($bit) [expr {$ty - $w / 2.}]
    set wt($bit) $w
    set ty [expr {$ty - $w - 0.4}]
  }
  set yend [expr {$ty - 0.2}]
  foreach l $lines {
    lassign $l bit x
    rect metal1 [expr {$x - 0.07}] $yt($bit) [expr {$x + 0.07}] $y0
    via12 $x $yt($bit)
    lappend xs($bit) $x
  }
  foreach bit $bits {
    set dx [dict get $drops $bit]
    lappend xs($bit) $dx
    set x0 [expr {[tcl::mathfunc::min {*}$xs($bit)] - 0.8}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs($bit)] + 0.3}]
    rect metal2 $x0 [expr {$yt($bit) - $wt($bit) / 2.}] $x1 [expr {$yt($bit) + $wt($bit) / 2.}]
    via23 $dx $yt($bit)
    rect metal3 [expr {$dx - 0.25}] [expr {$yend - 0.3}] [expr {$dx + 0.25}] [expr {$yt($bit) + 0.17}]
    box [ongrid [expr {$x0 + 0.2}]]um [ongrid $yt($bit)]um [ongrid [expr {$x0 + 0.2}]]um [ongrid $yt($bit)]um
    label $prefix$bit c metal2
  }
  return $yend
}

# --- ASSEMBLY ----------------------------------------------------------------------------------------
# Pins of a drawn cell in its own frame, um: net -> {x y}, and its extent {x0 y0 x1 y1}.
proc pins {cell nets} {
  load $cell
  select top cell
  set b {}
  foreach v [box values] {lappend b [magic::i2u $v]}
  set found {}
  foreach net $nets {
    findlabel $net
    lassign [box values] x0 y0 x1 y1
    dict set found $net [list [magic::i2u [expr {($x0 + $x1) / 2.}]] [magic::i2u [expr {($y0 + $y1) / 2.}]]]
  }
  return [list $b $found]
}

set rowpins {BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VIN VREFP VREFN VDD VSS}
lassign [cdac_array] ax0 ay0 ax1 ay1 xpy alines
cdac_drv p
cdac_drv n
lassign [pins cdac_drv_p $rowpins] pbox ppins
lassign [pins cdac_drv_n $rowpins] nbox npins

load cdac -force
# the centre line: XP's line against the P array's bus end, a VSS shield, XN's line
set xc [expr {$ax1 + 1.5}]
box 0 0 0 0
getcell cdac_array child 0 0
identify XARP
box 400um 0 400um 0
getcell cdac_array child 0 0
identify XARN
select cell XARN
sideways
move to [ongrid [expr {2 * $xc - $ax1}]]um [ongrid $ay0]um

# CHANNELS AND DRIVER ROWS: each row's left (P) or right (N) edge on the array's outer edge
foreach side {p n} {
  set box [set ${side}box]
  set pp [set ${side}pins]
  lassign $box cx0 cy0 cx1 cy1
  set dx [expr {$ax0 - $cx0}]
  set mirror [expr {$side eq "n"}]
  proc mapx {x} [list expr "$mirror ? 2 * $xc - (\$x + $dx) : \$x + $dx"]
  set drops {}
  foreach bit $bits {dict set drops $bit [mapx [lindex [dict get $pp BP$bit] 0]]}
  set lines {}
  foreach l $alines {
    lassign $l bit x
    lappend lines [list $bit [expr {$mirror ? 2 * $xc - $x : $x}]]
  }
  set yend [channel $lines $ay0 $drops BP[string toupper $side]]
  set dy [expr {$yend - $cy1}]
  box 0 0 0 0
  getcell cdac_drv_$side
  identify XDRV[string toupper $side]
  select cell XDRV[string toupper $side]
  if {$mirror} {sideways}
  move to [ongrid [expr {$mirror ? 2 * $xc - $cx1 - $dx : $cx0 + $dx}]]um [ongrid [expr {$cy0 + $dy}]]um
  set ybottom [expr {$cy0 + $dy}]
  # the ring to the row's VSS strap, down the outer edge on metal3
  set yv [expr {[lindex [dict get $pp VSS] 1] + $dy}]
  set xe [expr {$mirror ? 2 * $xc - $ax0 : $ax0}]
  set xv [expr {$mirror ? $xe + 0.6 : $xe - 0.6}]
  rect metal3 [expr {$xv - 0.25}] $yv [expr {$xv + 0.25}] [expr {$ay0 + 2.0}]
  rect metal3 [expr {min($xv, $xe) - 0.25}] [expr {$ay0 + 1.3}] [expr {max($xv, $xe) + 0.5}] [expr {$ay0 + 2.0}]
  rect metal4 [expr {min($xv, $xe) - 0.25}] [expr {$yv - 0.5}] [expr {max($xv, $xe) + 0.2}] [expr {$yv + 0.5}]
  via34 $xv $yv

  # ports, in pieces that the macro joins (each row is fed from its own side)
  foreach net [lrange $rowpins 11 end] {
    lassign [dict get $pp $net] px py
    set x [mapx $px]
    if {[string match DP* $net] || $net eq "TRK"} {
      # the logic's inputs: the row's stub carried on below its bottom edge
      rect metal2 [expr {$x - 0.15}] [expr {$ybottom - 0.8}] [expr {$x + 0.15}] [expr {$ybottom + 0.2}]
      box [ongrid $x]um [ongrid [expr {$ybottom - 0.5}]]um [ongrid $x]um [ongrid [expr {$ybottom - 0.5}]]um
      label $net c metal2
    } else {
      labelat [expr {$net eq "VIN" ? "VIN[string toupper $side]" : $net}] metal4 $x [expr {$py + $dy}]
    }
  }
}

# TOP PLATES to the bottom edge: XP and XN as mirror images either side of a VSS shield, which is tied
# to each array's ring by metal3 under the lines
set ytop [expr {$xpy + 0.5}]
set ybot [expr {$ybottom - 0.8}]
foreach {net x} [list XP [expr {$ax1}] XN [expr {2 * $xc - $ax1}]] {
  rect metal4 [expr {$x - 0.5}] $ybot [expr {$x + 0.5}] $ytop
  box [ongrid $x]um [ongrid [expr {$ybot + 0.5}]]um [ongrid $x]um [ongrid [expr {$ybot + 0.5}]]um
  label $net c metal4
}
rect metal4 [expr {$xc - 0.4}] $ybot [expr {$xc + 0.4}] $ytop
via34 $xc [expr {$ytop - 0.4}]
rect metal3 [expr {$ax1 - 0.5}] [expr {$ytop - 0.6}] [expr {2 * $xc - $ax1 + 0.5}] [expr {$ytop - 0.2}]
box [ongrid $xc]um [ongrid [expr {$ybot + 0.5}]]um [ongrid $xc]um [ongrid [expr {$ybot + 0.5}]]um
label VSS c metal4

select clear
puts "cdac: [format %.2f [expr {2 * ($xc - $ax0 + 0.85)}]] x [format %.2f [expr {$ay1 - $ybot}]] um"
gds write cdac.gds
quit -noprompt
