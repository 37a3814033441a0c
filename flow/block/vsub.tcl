# VSUB to VSS in every atslice_tap_1, after pdngen.
# A Via1 on the tap's VSS rail and a Metal2 wire up to its VSUB pin, inside the
# tap's own outline, so no other cell's metal is covered. ATSLICE_VSUB_JOIN holds
# the shapes in the tap's frame as "layer left bottom right top" in nm (Via1,
# Metal1 and Metal2, from atslice.taps.vss_join). The wire is a special wire of
# VSS, so the power grid analysis sees the VSUB pin on the grid.

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set vss [$block findNet VSS]
set scale [expr {[$block getDbUnitsPerMicron] / 1000.0}]

set shapes [dict create]
foreach {layer left bottom right top} $::env(ATSLICE_VSUB_JOIN) {
  dict set shapes $layer [lmap value [list $left $bottom $right $top] { expr {round($value * $scale)} }]
}
foreach layer {Via1 Metal1 Metal2} {
  if { ![dict exists $shapes $layer] } {
    utl::error FLW 7010 "ATSLICE_VSUB_JOIN has no $layer shape"
  }
}

# the via, centred on its cut
lassign [dict get $shapes Via1] left bottom right top
set via_x [expr {($left + $right) / 2}]
set via_y [expr {($bottom + $top) / 2}]
set via [odb::dbVia_create $block atslice_vsub_via1]
foreach layer {Metal1 Via1} {
  lassign [dict get $shapes $layer] left bottom right top
  odb::dbBox_create $via [$tech findLayer $layer] \
    [expr {$left - $via_x}] [expr {$bottom - $via_y}] [expr {$right - $via_x}] [expr {$top - $via_y}]
}
# its Metal2 is the wire's foot, as far above the cut's centre as below
lassign [dict get $shapes Metal2] left bottom right top
set cap [expr {$via_y - $bottom}]
odb::dbBox_create $via [$tech findLayer Metal2] [expr {$left - $via_x}] [expr {-$cap}] [expr {$right - $via_x}] $cap

# a box of the tap's frame, placed with the instance
proc placed_box { inst box } {
  lassign $box left bottom right top
  set outline [$inst getBBox]
  set x [$outline xMin]
  set y [$outline yMin]
  set width [$outline getDX]
  set height [$outline getDY]
  switch [$inst getOrient] {
    R0 { return [list [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]] }
    MX { return [list [expr {$x + $left}] [expr {$y + $height - $top}] [expr {$x + $right}] [expr {$y + $height - $bottom}]] }
    MY { return [list [expr {$x + $width - $right}] [expr {$y + $bottom}] [expr {$x + $width - $left}] [expr {$y + $top}]] }
    R180 { return [list [expr {$x + $width - $right}] [expr {$y + $height - $top}] [expr {$x + $width - $left}] [expr {$y + $height - $bottom}]] }
  }
  utl::error FLW 7011 "[$inst getName] has orientation [$inst getOrient]"
}

set swire [odb::dbSWire_create $vss ROUTED]
set metal2 [$tech findLayer Metal2]
set count 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] != "atslice_tap_1" } { continue }
  lassign [placed_box $inst [list $via_x $via_y $via_x $via_y]] x y
  odb::dbSBox_create $swire $via $x $y STRIPE
  lassign [placed_box $inst [dict get $shapes Metal2]] x1 y1 x2 y2
  odb::dbSBox_create $swire $metal2 $x1 $y1 $x2 $y2 STRIPE
  incr count
}
if { $count == 0 } {
  utl::error FLW 7012 "no atslice_tap_1 to join to VSS"
}
utl::info FLW 7013 "joined VSUB to VSS in $count atslice_tap_1"
