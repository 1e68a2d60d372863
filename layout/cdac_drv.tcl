namespace eval ::cdac_drv {
  # --- ROWS, BOTTOM TO TOP -------------------------------------------------------------------
  # VSS rail; R1 nfets (gates up); channel C1; R2 pfets (gates down); channel C2; VDD rail;
  # R3 switches (gates down), with BP combed on metal3 at its top. Pins reach the channels'
  # metal3 tracks on metal2 stubs; a net's R2 strip carries it from C1 up to C2.
  variable maxw1 2.05       ;# finger height, R1
  variable maxw2 2.05       ;# finger height, R2
  variable r3h 5.35         ;# finger height, R3 (64 um / 12 fingers)
  variable pitch 0.44       ;# least distance of two stubs
  variable tpitch 0.7       ;# track pitch
  variable gap 0.3          ;# diffusion to diffusion
  # straps over R3, from its diffusion bottom: {net bottom top {via stacks' heights}}; VREFP has
  # one stack a strip, as the BP comb's metal3 sits just above it
  variable r3straps {{VREFN 0.3 1.8 {0.7 1.4}} {VIN 2.1 3.6 {2.5 3.2}} {VREFP 3.9 5.4 {4.3}}}
}

# --- GEOMETRY HELPERS ----------------------------------------------------------------------------
proc ::cdac_drv::g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc ::cdac_drv::R {layer x0 y0 x1 y1} {
  box [g [expr {min($x0, $x1)}]]um [g [expr {min($y0, $y1)}]]um [g [expr {max($x0, $x1)}]]um [g [expr {max($y0, $y1)}]]um
  paint $layer
}
proc ::cdac_drv::C {layer x y w h} {
  R $layer [expr {$x - $w / 2.}] [expr {$y - $h / 2.}] [expr {$x + $w / 2.}] [expr {$y + $h / 2.}]
}
# via1 with pads; dir v: pads long in y (on a strip), h: long in x (on a gate bar)
proc ::cdac_drv::v1 {x y {dir v}} {
  if {$dir eq "v"} {C metal1 $x $y 0.26 0.32} else {C metal1 $x $y 0.32 0.26}
  C metal2 $x $y 0.26 0.32
  C via1 $x $y 0.26 0.26
}
proc ::cdac_drv::v2 {x y} {
  C metal2 $x $y 0.28 0.37
  C via2 $x $y 0.28 0.28
  C metal3 $x $y 0.38 0.34
}
proc ::cdac_drv::v3 {x y} {
  C metal3 $x $y 0.38 0.34
  C via3 $x $y 0.32 0.32
  C metal4 $x $y 0.4 0.4
}
# metal1 to metal4; a lone metal3 pad this small is under its least area: 0.66 long, along dir
proc ::cdac_drv::stack {x y {dir v}} {
  v1 $x $y
  v2 $x $y
  v3 $x $y
  if {$dir eq "v"} {C metal3 $x $y 0.38 0.66} else {C metal3 $x $y 0.66 0.38}
}

# --- SIZES (bpdrv.spice) -------------------------------------------------------------------------
proc ::cdac_drv::sizes {k} {
  set m {{a b} {expr {max($a, $b)}}}
  return [dict create \
    wtn [apply $m 0.42 [expr {0.0625 * $k}]] wtp [apply $m 0.42 [expr {0.125 * $k}]] \
    wrp [apply $m 0.42 [expr {0.047 * $k}]]  wrn [apply $m 0.42 [expr {0.005 * $k}]] \
    w1n 0.42 w1p [apply $m 0.84 [expr {0.008 * $k}]] \
    w2n [apply $m 0.42 [expr {0.008 * $k}]] w2p 0.84 \
    wpu [apply $m 0.84 [expr {0.016 * $k}]] wpd [apply $m 0.42 [expr {0.004 * $k}]] \
    wnd [apply $m 0.42 [expr {0.003 * $k}]] wnu 1.05]
}
# fingers of at most maxw; per-finger width on the 5 nm grid
proc ::cdac_drv::fingers {w maxw} {
  set n [expr {int(ceil($w / $maxw - 1e-6))}]
  return [list $n [expr {round($w / $n * 200.0) / 200.0}]]
}

# --- DEVICES -------------------------------------------------------------------------------------
# A device: {name model w l nf strips gates}; strips left to right (nf + 1 nets), gates (nf nets).
# S|G|D with fingers: strips alternate S D S ..., the rail or the input on the outside.
proc ::cdac_drv::mos {name model w l maxw s gate d {split 0}} {
  lassign [fingers $w $maxw] n wf
  set out {}
  # l = 0.15 fingers alternate their gate contacts; in R1 and R2 they are single devices instead
  if {$split && $n > 1} {
    for {set i 0} {$i < $n} {incr i} {lappend out [list ${name}_$i $model $wf $l 1 [list $s $d] [list $gate]]}
    return $out
  }
  set strips {}
  set gates {}
  for {set i 0} {$i <= $n} {incr i} {lappend strips [expr {$i % 2 ? $d : $s}]}
  for {set i 0} {$i < $n} {incr i} {lappend gates $gate}
  return [list [list $name $model $wf $l $n $strips $gates]]
}

# a slice's devices by row; p: net prefix, dp: the driver's DP, dpin: the port (N side: inverter)
proc ::cdac_drv::slicedevs {i k p dp dpin bp} {
  variable maxw1
  variable maxw2
  variable r3h
  set z [sizes $k]
  dict with z {}
  set N sky130_fd_pr__nfet_01v8
  set P sky130_fd_pr__pfet_01v8
  set r1 {}
  set r2 {}
  if {$dp ne $dpin} {
    lappend r1 {*}[mos D${i}_INVN $N 0.42 0.15 $maxw1 VSS $dpin $dp]
  }
  lappend r1 {*}[mos D${i}_I1N $N $w1n 0.5 $maxw1 VSS TRK ${p}gtp]
  lappend r1 {*}[mos D${i}_I2N $N $w2n 0.15 $maxw1 VSS ${p}gtp ${p}gtn 1]
  # series pair in one diffusion: VSS |DP| np |gtp| gp
  lappend r1 [list D${i}_PD $N [lindex [fingers $wpd $maxw1] 1] 0.5 2 [list VSS ${p}np ${p}gp] [list $dp ${p}gtp]]
  lappend r1 {*}[mos D${i}_ND1 $N $wnd 0.15 $maxw1 VSS TRK ${p}gn]
  lappend r1 {*}[mos D${i}_ND2 $N $wnd 0.15 $maxw1 VSS ${p}gtn ${p}gn]
  lappend r1 {*}[mos D${i}_ND3 $N $wnd 0.15 $maxw1 VSS $dp ${p}gn]
  if {$dp ne $dpin} {
    lappend r2 {*}[mos D${i}_INVP $P 0.84 0.15 $maxw2 VDD $dpin $dp]
  }
  # this order of R2 left the fewest pins shifted off their devices (of the orders tried)
  lappend r2 {*}[mos D${i}_I2P $P $w2p 0.5 $maxw2 VDD ${p}gtp ${p}gtn]
  lappend r2 {*}[mos D${i}_I1P $P $w1p 0.15 $maxw2 VDD TRK ${p}gtp 1]
  lappend r2 {*}[mos D${i}_PU1 ${P}_lvt $wpu 0.35 $maxw2 VDD ${p}gtp ${p}gp]
  lappend r2 {*}[mos D${i}_PU2 $P $wpu 0.15 $maxw2 VDD $dp ${p}gp 1]
  # series stack in one diffusion: VDD |TRK| nu1 |gtn| nu2 |DP| gn
  lappend r2 [list D${i}_NU $P 1.05 0.35 3 [list VDD ${p}nu1 ${p}nu2 ${p}gn] [list TRK ${p}gtn $dp]]
  set ns {}
  lappend ns {*}[mos D${i}_MRN $N $wrn 0.15 $r3h VREFN ${p}gn $bp]
  lappend ns {*}[mos D${i}_TGN ${N}_lvt $wtn 0.15 $r3h VIN ${p}gtn $bp]
  set ps {}
  lappend ps {*}[mos D${i}_TGP ${P}_lvt $wtp 0.35 $r3h VIN ${p}gtp $bp]
  lappend ps {*}[mos D${i}_MRP ${P}_lvt $wrp 0.35 $r3h VREFP ${p}gp $bp]
  return [list $r1 $r2 $ns $ps]
}

# generate a device; its offsets (um, from its box's lower left) cached by parameters:
# {bw bh dx0 dy0 dx1 dy1 top bottom}, the last two the gate contacts' centre heights ("" for none)
proc ::cdac_drv::gen {dev topc} {
  variable geo
  variable cell
  lassign $dev name model w l nf
  variable ngen
  set key "$model $w $l $nf $topc"
  # drawn apart first: Magic refuses a cell on an exact copy of itself
  set tx [expr {20 * [incr ngen]}]
  box ${tx}um -200um ${tx}um -200um
  magic::gencell sky130::$model $name w $w l $l nf $nf m 1 guard 0 topc $topc botc [expr {!$topc}]
  if {![info exists geo($key)]} {
    select cell $name
    set child [cellname list self]
    select clear
    load $child
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    select area [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    lassign [select bbox] dx0 dy0 dx1 dy1
    select top cell
    select area polycont
    lassign [select bbox] px0 py0 px1 py1
    select clear
    load $cell
    set s 0.005
    set top ""
    set bot ""
    if {$py1 > $dy1} {set top [expr {($py1 - $by0) * $s - 0.085}]}
    if {$py0 < $dy0} {set bot [expr {($py0 - $by0) * $s + 0.085}]}
    set geo($key) [list [expr {($bx1 - $bx0) * $s}] [expr {($by1 - $by0) * $s}] \
      [expr {($dx0 - $bx0) * $s}] [expr {($dy0 - $by0) * $s}] [expr {($dx1 - $bx0) * $s}] \
      [expr {($dy1 - $by0) * $s}] $top $bot]
  }
  return $geo($key)
}

# --- COLUMNS -------------------------------------------------------------------------------------
# sides: C1b (R1 and the bottom edge), C1t (R2 from above), C2b (R2 tops), C2t (R3 gates)
proc ::cdac_drv::free {side x net {extra {}}} {
  variable cols
  variable pitch
  foreach c [concat $cols($side) $extra] {
    lassign $c cx cnet
    set d [expr {abs($cx - $x)}]
    if {$d < $pitch - 1e-6 && !($cnet eq $net && $d < 0.005)} {return 0}
  }
  return 1
}
proc ::cdac_drv::opposite {side} {
  return [dict get {C1b C1t C1t C1b C2b C2t C2t C2b} $side]
}
# a pin: reaches channel ch from side b (below) or t (above); y = base(anchor) + yoff
proc ::cdac_drv::pin {side x net anchor yoff kind} {
  variable cols
  variable pins
  lappend cols($side) [list $x $net]
  lappend pins([string range $side 0 1]) [list $x [string index $side 2] $net $anchor $yoff $kind]
}
proc ::cdac_drv::reserve {x net sides} {
  variable cols
  foreach s $sides {lappend cols($s) [list $x $net]}
}
proc ::cdac_drv::firstfree {side x net} {
  while {![free $side $x $net]} {set x [expr {$x + 0.01}]}
  return $x
}

# vertical constraints as pins are placed: where a pin from above and one from below of two nets
# share a column, the upper one's track must be higher; a pin that would close a cycle is refused
proc ::cdac_drv::newedges {side x net} {
  variable cols
  variable pitch
  set out {}
  foreach c $cols([opposite $side]) {
    lassign $c cx cnet
    if {$cnet ne $net && [string index $cnet 0] ne "#" && abs($cx - $x) < $pitch - 1e-6} {
      lappend out [expr {[string index $side 2] eq "t" ? [list $net $cnet] : [list $cnet $net]}]
    }
  }
  return $out
}
proc ::cdac_drv::reaches {ch a b tent} {
  variable vcg
  set seen {}
  set todo [list $a]
  while {$todo ne {}} {
    set n [lindex $todo end]
    set todo [lrange $todo 0 end-1]
    if {$n eq $b} {return 1}
    if {[dict exists $seen $n]} continue
    dict set seen $n 1
    if {[info exists vcg($ch,$n)]} {lappend todo {*}$vcg($ch,$n)}
    foreach e $tent {if {[lindex $e 0] eq $n} {lappend todo [lindex $e 1]}}
  }
  return 0
}
# same-side spacing and no cycle; adds the pin's constraints to tentname
proc ::cdac_drv::fits {side x net extra tentname} {
  upvar $tentname tent
  variable cols
  variable pitch
  if {![free $side $x $net $extra]} {return 0}
  # one net from both sides: one column or apart, as both stubs end on its track
  foreach c $cols([opposite $side]) {
    lassign $c cx cnet
    set d [expr {abs($cx - $x)}]
    if {$cnet eq $net && $d >= 0.005 && $d < $pitch - 1e-6} {return 0}
  }
  set ch [string range $side 0 1]
  set add {}
  foreach e [newedges $side $x $net] {
    lassign $e u v
    if {[reaches $ch $v $u [concat $tent $add]]} {return 0}
    lappend add [list $ch $u $v]
  }
  foreach e $add {lappend tent [lrange $e 1 2]}
  return 1
}
proc ::cdac_drv::commit {side tent} {
  variable vcg
  set ch [string range $side 0 1]
  foreach e $tent {lappend vcg($ch,[lindex $e 0]) [lindex $e 1]}
}

# --- PLACEMENT -----------------------------------------------------------------------------------
# strips and gate centres of a device at instance x
proc ::cdac_drv::fingerxs {g nf x} {
  lassign $g bw bh dx0 dy0 dx1
  set p [expr {($dx1 - $dx0 - 0.29) / $nf}]
  set s {}
  for {set j 0} {$j <= $nf} {incr j} {lappend s [expr {$x + $dx0 + 0.145 + $j * $p}]}
  return $s
}
# gate groups: runs of fingers on one net {net first last}
proc ::cdac_drv::groups {gates} {
  set out {}
  set j 0
  foreach n $gates {
    if {$out ne {} && [lindex $out end 0] eq $n} {lset out end 2 $j} else {lappend out [list $n $j $j]}
    incr j
  }
  return $out
}
# pad half width of a gate contact's metal1
proc ::cdac_drv::ph {l} {return [expr {max(0.145, ($l - 0.04) / 2.)}]}

# a gate pin's column on its bar: nearest the group's centre, free on its side (first without a
# column above or below it, then with)
proc ::cdac_drv::gatepin {side net lo hi c extra tentname} {
  upvar $tentname tent
  foreach strict {1 0} {
    for {set i 0} {$i < 400} {incr i} {
      foreach x [list [expr {$c + 0.005 * $i}] [expr {$c - 0.005 * $i}]] {
        if {$x < $lo - 1e-6 || $x > $hi + 1e-6} continue
        if {$strict && ![free [opposite $side] $x $net]} continue
        if {![fits $side $x $net $extra tent]} continue
        return $x
      }
    }
  }
  return ""
}

# place one R1 or R2 device from x on; returns its diffusion's right edge
proc ::cdac_drv::placelogic {row dev xmin tie upnets} {
  variable placed
  variable upped
  variable tied
  lassign $dev name model w l nf strips gates
  set g [gen $dev [expr {$row eq "R1"}]]
  lassign $g bw bh dx0 dy0 dx1 dy1 top bot
  set rail [expr {$row eq "R1" ? "VSS" : "VDD"}]
  set side [expr {$row eq "R1" ? "C1b" : "C1t"}]
  set x [expr {$xmin - $dx0}]
  while 1 {
    set x [g $x]
    set sx [fingerxs $g $nf $x]
    set new {}
    set up $upped
    set ok 1
    foreach s $sx net $strips {
      # the dummy's DP on its rail: through a rail strip of a stack, where its gate pins still fit
      if {$net eq $rail && $tie eq $rail && !$tied && [regexp {_(PD|NU)$} $name]} {
        lappend new [list $side $s $net strip]
      } elseif {$net ne $rail && ![regexp {\.(np|nu1|nu2)$} $net]} {
        lappend new [list $side $s $net strip]
        if {$row eq "R2" && [lsearch $upnets $net] >= 0 && [lsearch $up $net] < 0} {
          lappend new [list C2b $s $net strip]
          lappend up $net
        }
      }
    }
    set extra {}
    set tent(C1) {}
    set tent(C2) {}
    foreach p $new {
      lassign $p s px net
      set ch [string range $s 0 1]
      if {![fits $s $px $net [expr {$s eq $side ? $extra : {}}] tent($ch)]} {set ok 0; break}
      if {$s eq $side} {lappend extra [list $px $net]}
    }
    if {$ok} {
      set gp [groups $gates]
      set h [ph $l]
      set k 0
      foreach grp $gp {
        lassign $grp net a b
        set pa [expr {([lindex $sx $a] + [lindex $sx [expr {$a + 1}]]) / 2.}]
        set pb [expr {([lindex $sx $b] + [lindex $sx [expr {$b + 1}]]) / 2.}]
        set lo [expr {$x + $dx0 + 0.13}]
        set hi [expr {$x + $dx1 - 0.13}]
        if {$k > 0} {set lo [expr {max($lo, $pa - ([lindex $sx $a] - [lindex $sx [expr {$a - 1}]]) + $h + 0.3)}]}
        if {$k < [llength $gp] - 1} {set hi [expr {min($hi, $pb + ([lindex $sx [expr {$b + 2}]] - [lindex $sx $b]) / 2. - $h - 0.3)}]}
        set px [gatepin $side $net $lo $hi [expr {($pa + $pb) / 2.}] $extra tent(C1)]
        if {$px eq ""} {set ok 0; break}
        lappend new [list $side $px $net gate $pa $pb]
        lappend extra [list $px $net]
        incr k
      }
    }
    if {$ok} break
    set x [expr {$x + 0.01}]
    if {$x > $xmin + 20} {error "cdac_drv: no room for $name"}
  }
  # accept
  commit C1 $tent(C1)
  commit C2 $tent(C2)
  set wf $w
  foreach p $new {
    lassign $p s px net kind pa pb
    if {$kind eq "strip"} {
      if {$s eq "C2b"} {
        pin C2b $px $net R2 [expr {$wf - 0.16}] strip
        lappend upped $net
      } elseif {$row eq "R1"} {
        pin C1b $px $net R1 -0.16 strip
      } else {
        pin C1t $px $net R2 0.16 strip
      }
      if {$net eq $rail} {set tied 1}
    } else {
      if {$row eq "R1"} {
        pin C1b $px $net R1 [expr {$top - $dy1}] gate
      } else {
        pin C1t $px $net R2 [expr {$bot - $dy0}] gate
      }
      lappend placed(bars) [list $row $px $pa $pb [expr {$row eq "R1" ? $top - $dy1 : $bot - $dy0}]]
    }
  }
  lappend placed(devs) [list $row $dev $x $g $sx]
  return [expr {$x + $dx1}]
}

# place one R3 device; returns its diffusion's right edge
proc ::cdac_drv::placeswitch {dev xmin} {
  variable placed
  lassign $dev name model w l nf strips gates
  set g [gen $dev 0]
  lassign $g bw bh dx0 dy0 dx1 dy1 top bot
  set x [expr {$xmin - $dx0}]
  set net [lindex $gates 0]
  while 1 {
    set x [g $x]
    set sx [fingerxs $g $nf $x]
    set pads {}
    for {set j 0} {$j < $nf} {incr j} {
      # l = 0.15 fingers alternate: even ones contacted below
      if {$top eq "" || $j % 2 == 0} {
        lappend pads [expr {([lindex $sx $j] + [lindex $sx [expr {$j + 1}]]) / 2.}]
      }
    }
    set pa [lindex $pads 0]
    set pb [lindex $pads end]
    set tent {}
    set px [gatepin C2t $net [expr {$x + $dx0 + 0.13}] [expr {$x + $dx1 - 0.13}] [expr {($pa + $pb) / 2.}] {} tent]
    if {$px ne ""} break
    set x [expr {$x + 0.01}]
    if {$x > $xmin + 20} {error "cdac_drv: no room for $name"}
  }
  commit C2 $tent
  pin C2t $px $net R3 [expr {$bot - $dy0}] gate
  lappend placed(bars) [list R3 $px $pa $pb [expr {$bot - $dy0}]]
  lappend placed(devs) [list R3 $dev $x $g $sx]
  return [expr {$x + $dx1}]
}

# --- CHANNEL ROUTING -----------------------------------------------------------------------------
# left-edge track assignment under the vertical constraints: where a pin from above and one from
# below of two nets share a column, the net from above takes the higher track
proc ::cdac_drv::route {ch} {
  variable pins
  variable pitch
  variable track
  set nets {}
  foreach p $pins($ch) {
    lassign $p x side net
    if {![info exists lo($net)]} {
      lappend nets $net
      set lo($net) $x
      set hi($net) $x
      set below($net) {}
    }
    set lo($net) [expr {min($lo($net), $x)}]
    set hi($net) [expr {max($hi($net), $x)}]
  }
  foreach net $nets {
    set lo($net) [expr {$lo($net) - 0.19}]
    set hi($net) [expr {$hi($net) + 0.19}]
    if {$hi($net) - $lo($net) < 0.8} {
      set c [expr {($lo($net) + $hi($net)) / 2.}]
      set lo($net) [expr {$c - 0.4}]
      set hi($net) [expr {$c + 0.4}]
    }
  }
  foreach t $pins($ch) {
    lassign $t tx tside tnet
    if {$tside ne "t"} continue
    foreach b $pins($ch) {
      lassign $b bx bside bnet
      if {$bside eq "b" && $bnet ne $tnet && abs($bx - $tx) < $pitch - 1e-6} {
        if {[lsearch $below($tnet) $bnet] < 0} {lappend below($tnet) $bnet}
      }
    }
  }
  set left $nets
  set k 0
  while {$left ne {}} {
    set cands {}
    foreach net $left {
      set ready 1
      foreach b $below($net) {
        if {![info exists done($b)]} {set ready 0}
      }
      if {$ready} {lappend cands [list $net $lo($net)]}
    }
    set end -1e9
    set now {}
    foreach c [lsort -real -index 1 $cands] {
      set net [lindex $c 0]
      if {$lo($net) >= $end + 0.3} {
        set track($ch,$net) [list $k $lo($net) $hi($net)]
        lappend now $net
        set end $hi($net)
      }
    }
    if {$now eq {}} {error "cdac_drv: $ch: constraint cycle among $left"}
    foreach net $now {
      set done($net) 1
      set left [lsearch -all -inline -not -exact $left $net]
    }
    incr k
  }
  return $k
}

# --- THE ROW CELL --------------------------------------------------------------------------------
proc ::cdac_drv::draw {side} {
  variable cell
  variable cols
  variable pins
  variable placed
  variable upped
  variable tied
  variable track
  variable r3h
  variable r3straps
  variable tpitch
  variable gap
  if {$side ni {p n}} {error "cdac_drv: side is p or n"}
  set root [cellname list window]
  set drcwas [drc status]
  drc off
  set cell cdac_drv_$side
  load $cell
  box -1000um -1000um 1000um 1000um
  select area
  delete
  select clear
  array unset cols
  array unset pins
  array unset placed
  array unset track
  variable vcg
  array unset vcg
  variable ngen 0
  foreach s {C1b C1t C2b C2t} {set cols($s) {}}
  set pins(C1) {}
  set pins(C2) {}
  set placed(devs) {}
  set placed(bars) {}
  set taps {}
  set downs {}

  # SLICES, LEFT TO RIGHT
  # bits 9..0 and the dummy; odd slices mirrored in R3, so that pfets face pfets across a shared
  # n-well tap and nfets face nfets across a substrate tap, whose VSS comes up on a metal2 feed
  set bits {9 8 7 6 5 4 3 2 1 0 D}
  set jogs {}
  set tapx 0.5
  lappend taps [list ptap $tapx feed]
  reserve $tapx #feed {C1b C1t C2b C2t}
  lappend downs $tapx
  set x12 [expr {$tapx + 0.5}]
  set x3 $x12
  set slices {}
  set i 0
  foreach b $bits {
    set k [expr {$b eq "D" ? 1 : 1 << $b}]
    set bp BP$b
    set dpin [expr {$b ne "D" ? "DP$b" : ($side eq "p" ? "VSS" : "VDD")}]
    set dp [expr {$side eq "n" && $b ne "D" ? "d$i.DPi" : $dpin}]
    lassign [slicedevs $i $k d$i. $dp $dpin $bp] r1 r2 ns ps
    set S $x12
    # bottom-edge stubs: DP, and TRK in the dummy's slice, which has no DP of its own
    set en [expr {$b ne "D" ? "DP$b" : "TRK"}]
    set xe [firstfree C1b [expr {$S + 0.2}] $en]
    pin C1b $xe $en EDGE 0 edge
    lappend downs $xe
    set upped {}
    set tied 0
    set tie [expr {$b eq "D" ? $dp : ""}]
    set e12 0
    foreach row {R1 R2} devs [list $r1 $r2] {
      set xx $S
      set last ""
      foreach dev $devs {
        if {$last ne ""} {set xx [expr {$xx + $gap}]}
        set xx [placelogic $row $dev $xx $tie [list d$i.gtp d$i.gtn d$i.gp d$i.gn]]
        set last $dev
      }
      set e12 [expr {max($e12, $xx)}]
    }
    # R3: nfets | n-well tap | pfets, or mirrored
    set mir [expr {$i % 2}]
    set seq [expr {$mir ? [concat [lreverse $ps] ntap [lreverse $ns]] : [concat $ns ntap $ps]}]
    set S3 [expr {max($x3, $S)}]
    set xx $S3
    set last ""
    foreach dev $seq {
      if {$dev eq "ntap"} {
        # n-diffusion to n-well 0.34, n-well around its tap 0.18
        set t [expr {$xx + ($last eq "n" ? 0.77 : 0.5)}]
        lappend taps [list ntap $t]
        set ntapin $t
        set xx [expr {$t + 0.2}]
        set last t
        continue
      }
      set kind [expr {[string match *nfet* [lindex $dev 1]] ? "n" : "p"}]
      if {$last eq "t"} {
        set xx [expr {$xx + ($kind eq "n" ? 0.57 : 0.3)}]
      } elseif {$last ne ""} {
        set xx [expr {$xx + $gap}]
      }
      set xx [placeswitch $dev $xx]
      set last $kind
    }
    set e3 $xx
    lappend slices [list $i $b $S3 $e3 $mir $bp $ntapin]
    # R1 and R2 go on beside the previous slice; a feed only keeps their pins off its column
    set t [expr {$e3 + 0.5}]
    if {$mir} {
      while {![free C1b $t #feed] || ![free C1t $t #feed] || ![free C2b $t #feed] || ![free C2t $t #feed]} {
        set t [expr {$t + 0.01}]
      }
      set t [g $t]
      reserve $t #feed {C1b C1t C2b C2t}
      lappend downs $t
      lappend taps [list ptap $t feed]
      # the feed's column may lie well past this slice's nfets: a tap beside them too
      set tp [g [expr {$e3 + 0.5}]]
      if {$t - $tp > 0.9} {
        lappend taps [list ptap $tp]
        lappend jogs [list $tp $t]
      }
    } else {
      lappend taps [list ntap $t]
      set bnt($i) $t
      set bnt([expr {$i + 1}]) $t
    }
    set x3 [expr {$t + 0.5}]
    set x12 [expr {$e12 + $gap}]
    incr i
  }
  set W [g [expr {max($x3, $x12) + 0.2}]]

  # CHANNELS AND HEIGHTS
  set n1 [route C1]
  set n2 [route C2]
  set maxw(R1) 0
  set maxw(R2) 0
  set pad(R1) 0
  set pad(R2) 0
  set pad(R3) 0
  foreach d $placed(devs) {
    lassign $d row dev x geom
    lassign $geom bw bh dx0 dy0 dx1 dy1 top bot
    if {$row ne "R3"} {set maxw($row) [expr {max($maxw($row), $dy1 - $dy0)}]}
    set pad($row) [expr {max($pad($row), $row eq "R1" ? $top - $dy1 : $dy0 - $bot)}]
  }
  set yV 0.39
  set base(EDGE) 0
  set base(R1) [g [expr {0.95 + $maxw(R1)}]]
  set yC1 [g [expr {$base(R1) + $pad(R1) + 0.13 + 0.35}]]
  set base(R2) [g [expr {$yC1 + $tpitch * ($n1 - 1) + 0.35 + $pad(R2) + 0.13}]]
  set yC2 [g [expr {$base(R2) + $maxw(R2) + 0.45}]]
  set yVD [g [expr {$yC2 + $tpitch * ($n2 - 1) + 0.7}]]
  set base(R3) [g [expr {max($yVD + 0.8, $yVD + 0.24 + 0.14 + $pad(R3) + 0.13)}]]
  set yTop [g [expr {$base(R3) + $r3h + 0.6}]]
  set yc(C1) $yC1
  set yc(C2) $yC2

  # DEVICES
  foreach d $placed(devs) {
    lassign $d row dev x geom
    lassign $geom bw bh dx0 dy0 dx1 dy1
    set y [expr {$row eq "R1" ? $base(R1) - $dy1 : $base($row) - $dy0}]
    select cell [lindex $dev 0]
    move to [g $x]um [g $y]um
  }
  select clear

  # RAILS AND TAPS
  R metal1 0 [expr {$yV - 0.24}] $W [expr {$yV + 0.24}]
  R psubdiff 0.3 [expr {$yV - 0.2}] [expr {$W - 0.3}] [expr {$yV + 0.2}]
  R psc 0.5 [expr {$yV - 0.085}] [expr {$W - 0.5}] [expr {$yV + 0.085}]
  R locali 0.42 [expr {$yV - 0.085}] [expr {$W - 0.42}] [expr {$yV + 0.085}]
  R mcon 0.5 [expr {$yV - 0.085}] [expr {$W - 0.5}] [expr {$yV + 0.085}]
  R metal1 0 [expr {$yVD - 0.24}] $W [expr {$yVD + 0.24}]
  R nsubdiff 0.3 [expr {$yVD - 0.2}] [expr {$W - 0.3}] [expr {$yVD + 0.2}]
  R nsc 0.5 [expr {$yVD - 0.085}] [expr {$W - 0.5}] [expr {$yVD + 0.085}]
  R locali 0.42 [expr {$yVD - 0.085}] [expr {$W - 0.42}] [expr {$yVD + 0.085}]
  R mcon 0.5 [expr {$yVD - 0.085}] [expr {$W - 0.5}] [expr {$yVD + 0.085}]
  R nwell 0 [expr {$base(R2) - 0.8}] $W [expr {$yVD + 0.4}]
  set y0 $base(R3)
  set y1 [expr {$base(R3) + $r3h}]
  foreach t $taps {
    lassign $t kind tx feed
    if {$kind eq "ptap"} {
      R psubdiff [expr {$tx - 0.2}] $y0 [expr {$tx + 0.2}] $y1
      R psc [expr {$tx - 0.085}] [expr {$y0 + 0.15}] [expr {$tx + 0.085}] [expr {$y1 - 0.15}]
      R mcon [expr {$tx - 0.085}] [expr {$y0 + 0.15}] [expr {$tx + 0.085}] [expr {$y1 - 0.15}]
      R locali [expr {$tx - 0.085}] [expr {$y0 + 0.07}] [expr {$tx + 0.085}] [expr {$y1 - 0.07}]
      R metal1 [expr {$tx - 0.15}] [expr {$y0 + 0.05}] [expr {$tx + 0.15}] [expr {$y1 - 0.05}]
      if {$feed ne ""} {
        v1 $tx [expr {$y0 + 0.25}]
        R metal2 [expr {$tx - 0.13}] $yV [expr {$tx + 0.13}] [expr {$y0 + 0.25}]
        v1 $tx $yV
      }
    } else {
      R nsubdiff [expr {$tx - 0.2}] $y0 [expr {$tx + 0.2}] $y1
      R nsc [expr {$tx - 0.085}] [expr {$y0 + 0.15}] [expr {$tx + 0.085}] [expr {$y1 - 0.15}]
      R mcon [expr {$tx - 0.085}] [expr {$y0 + 0.15}] [expr {$tx + 0.085}] [expr {$y1 - 0.15}]
      R locali [expr {$tx - 0.085}] [expr {$y0 + 0.07}] [expr {$tx + 0.085}] [expr {$y1 - 0.07}]
      R metal1 [expr {$tx - 0.15}] $yVD [expr {$tx + 0.15}] [expr {$y1 - 0.05}]
    }
  }

  foreach j $jogs {
    lassign $j a b
    R metal1 $a [expr {$y0 + 0.05}] $b [expr {$y0 + 0.4}]
  }

  # R1 AND R2 RAIL STRIPS, GATE BARS
  foreach d $placed(devs) {
    lassign $d row dev x geom sx
    lassign $dev name model w l nf strips
    foreach s $sx net $strips {
      if {$row eq "R1" && $net eq "VSS"} {
        R metal1 [expr {$s - 0.115}] $yV [expr {$s + 0.115}] [expr {$base(R1) - $w + 0.1}]
      }
      if {$row eq "R2" && $net eq "VDD"} {
        R metal1 [expr {$s - 0.115}] [expr {$base(R2) + $w - 0.1}] [expr {$s + 0.115}] $yVD
      }
    }
  }
  foreach bar $placed(bars) {
    lassign $bar row px pa pb yoff
    set y [expr {$base($row) + $yoff}]
    R metal1 [expr {min($px, $pa)}] [expr {$y - 0.115}] [expr {max($px, $pb)}] [expr {$y + 0.115}]
  }

  # CHANNELS
  foreach ch {C1 C2} {
    foreach p $pins($ch) {
      lassign $p px pside net anchor yoff kind
      set px [g $px]
      set yp [expr {$base($anchor) + $yoff}]
      set yt [expr {$yc($ch) + $tpitch * [lindex $track($ch,$net) 0]}]
      R metal2 [expr {$px - 0.13}] $yp [expr {$px + 0.13}] $yt
      v2 $px $yt
      if {$kind eq "strip"} {v1 $px $yp v} elseif {$kind eq "gate"} {v1 $px $yp h}
      if {$kind eq "edge"} {set edge($net) $px}
    }
    foreach key [array names track $ch,*] {
      lassign $track($key) k lo hi
      set yt [expr {$yc($ch) + $tpitch * $k}]
      R metal3 $lo [expr {$yt - 0.17}] $hi [expr {$yt + 0.17}]
    }
  }

  # R3: STRAP STACKS, BP COMBS, GATE RINGS
  foreach st $r3straps {
    lassign $st net sb stt ys
    set stacks($net) $ys
  }
  set yc3 [expr {$y1 - 0.16}]
  foreach sl $slices {
    lassign $sl i b S E mir bp ntapin
    set bps {}
    foreach d $placed(devs) {
      lassign $d row dev x geom sx
      lassign $dev name model w l nf strips
      if {$row ne "R3" || ![string match D${i}_* $name]} continue
      lassign $geom bw bh dx0 dy0 dx1 dy1 top bot
      set ytop [expr {$y0 + $w}]
      foreach s $sx net $strips {
        if {$net eq $bp} {
          lappend bps $s
          v1 $s [expr {$ytop - 0.16}]
          R metal2 [expr {$s - 0.13}] [expr {$ytop - 0.16}] [expr {$s + 0.13}] $yc3
          v2 $s $yc3
          continue
        }
        set done {}
        foreach sy $stacks($net) {
          set yy [expr {$y0 + $sy}]
          if {$yy + 0.16 > $ytop + 1e-6} {
            if {$done ne {}} continue
            R metal1 [expr {$s - 0.13}] [expr {$ytop - 0.1}] [expr {$s + 0.13}] [expr {$yy + 0.16}]
          }
          stack $s $yy
          lappend done $yy
        }
        if {[llength $done] > 1} {R metal3 [expr {$s - 0.19}] [lindex $done 0] [expr {$s + 0.19}] [lindex $done end]}
      }
      if {$top ne ""} {
        # gates contacted at both ends (l = 0.15): bars joined beside the strip facing the n-well tap
        set lx [expr {$mir ? [lindex $sx 0] - 0.4 : [lindex $sx end] + 0.4}]
        set yb [expr {$y0 + $bot - $dy0}]
        set ya [expr {$y0 + $top - $dy0}]
        set odd {}
        for {set j 1} {$j < $nf} {incr j 2} {
          lappend odd [expr {([lindex $sx $j] + [lindex $sx [expr {$j + 1}]]) / 2.}]
        }
        set xs [concat $odd $lx]
        R metal1 [tcl::mathfunc::min {*}$xs] [expr {$ya - 0.115}] [tcl::mathfunc::max {*}$xs] [expr {$ya + 0.115}]
        set xs [list [expr {([lindex $sx 0] + [lindex $sx 1]) / 2.}] [expr {([lindex $sx end-1] + [lindex $sx end]) / 2.}] $lx]
        R metal1 [tcl::mathfunc::min {*}$xs] [expr {$yb - 0.115}] [tcl::mathfunc::max {*}$xs] [expr {$yb + 0.115}]
        R metal1 [expr {$lx - 0.115}] [expr {$yb - 0.115}] [expr {$lx + 0.115}] [expr {$ya + 0.115}]
      }
    }
    set lo [expr {[tcl::mathfunc::min {*}$bps] - 0.19}]
    set hi [expr {[tcl::mathfunc::max {*}$bps] + 0.19}]
    R metal3 $lo [expr {$yc3 - 0.2}] $hi [expr {$yc3 + 0.2}]
    set bx [g [expr {($lo + $hi) / 2.}]]
    R metal3 [expr {$bx - 0.3}] [expr {$yc3 - 0.2}] [expr {$bx + 0.3}] $yTop
    set bpx($bp) $bx
  }

  # R3 N-WELLS: each slice's pfets with the n-well taps on both sides of them
  foreach sl $slices {
    lassign $sl i b S E mir bp ntapin
    set xs [list $ntapin $bnt($i)]
    R nwell [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] $yVD [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y1 + 0.2}]
  }

  # STRAPS (metal4) AND THEIR STACKS ON THE RAILS
  set strap(VSS) {0.15 1.65}
  set strap(VDD) [list [expr {$yVD - 0.75}] [expr {$yVD + 0.75}]]
  foreach st $r3straps {
    lassign $st net sb stt
    set strap($net) [list [expr {$y0 + $sb}] [expr {$y0 + $stt}]]
  }
  foreach net {VIN VREFP VREFN VDD VSS} {
    R metal4 0 [lindex $strap($net) 0] $W [lindex $strap($net) 1]
  }
  for {set sx 1.0} {$sx < $W - 1.0} {set sx [expr {$sx + 2.0}]} {
    set ok 1
    foreach d $downs {if {abs($d - $sx) < 0.44} {set ok 0}}
    if {$ok} {stack $sx $yV h}
    if {[free C2t $sx VDD]} {stack $sx $yVD h}
  }

  # LABELS AND PORTS
  set n 0
  foreach b {9 8 7 6 5 4 3 2 1 0 D} {
    set bx $bpx(BP$b)
    box [g [expr {$bx - 0.3}]]um [g [expr {$yTop - 0.5}]]um [g [expr {$bx + 0.3}]]um [g $yTop]um
    label BP$b c metal3
    port make [incr n]
  }
  foreach net {TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0} {
    set ex $edge($net)
    box [g [expr {$ex - 0.13}]]um 0um [g [expr {$ex + 0.13}]]um 0.4um
    label $net c metal2
    port make [incr n]
  }
  foreach net {VIN VREFP VREFN VDD VSS} {
    box 0um [g [lindex $strap($net) 0]]um [g $W]um [g [lindex $strap($net) 1]]um
    label $net c metal4
    port make [incr n]
  }
  select clear
  puts "$cell: [format %.2f $W] x [format %.2f $yTop] um, C1 $n1 tracks, C2 $n2 tracks"
  if {$root ne "" && $root ne "(UNNAMED)"} {load $root}
  if {$drcwas} {drc on}
  return [list $W $yTop]
}

# in a Magic session with the kit's rc file: draws cdac_drv_p or cdac_drv_n in memory, saves nothing
# (a save would rewrite the kit's cells) and goes back to the cell that was open
proc cdac_drv {side} {
  return [::cdac_drv::draw $side]
}
