# PRE_FINAL_REPORT_TCL: every signal pin of the block drawn in metal as well.
# The flow's GDS writer puts a DEF pin on the pin purpose only (met2.pin 69/16, met3.pin 70/16), and
# the router's wire stops at its access point inside the pin: in a 100 x 100 um trial 25 of 39 labels
# (at the pins' centres) lay off the drawn metal, and the metal between a wire's end and the block's
# edge would not be made. Each pin shape becomes a special wire of its own net on its own layer
# (met2.drawing or met3.drawing), as the LEF abstract promises and as Magic reads the pin. A net with a
# special wire must be marked special for write_def to write it; OpenRCX still extracts it. Supply pins
# are the power grid's straps already.
set block [ord::get_db_block]
set drawn 0
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      $net setSpecial
      set swire [odb::dbSWire_create $net ROUTED]
      odb::dbSBox_create $swire [$box getTechLayer] [$box xMin] [$box yMin] [$box xMax] [$box yMax] STRIPE
      incr drawn
    }
  }
}
puts "pin_metal: $drawn pin shapes drawn in metal"
