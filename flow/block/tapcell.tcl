# Taps for atslice_block.
# Our logic cells carry no substrate or well taps, so atslice_tap_1 goes into
# every row in columns at most ATSLICE_ROW_TAP_PITCH um apart (row_tap_pitch in
# rules/sg13g2.yaml). Every row gets the same columns, so the Metal2 strap that
# pdn.tcl lays over each column joins every tap's VSUB pin to VSS.

cut_rows

set tap_master_name atslice_tap_1
set pitch_um $::env(ATSLICE_ROW_TAP_PITCH)

set block [ord::get_db_block]
set master [[ord::get_db] findMaster $tap_master_name]
if { $master == "NULL" } {
  utl::error FLW 7001 "tap cell $tap_master_name is not in the loaded LEF"
}

set rows [$block getRows]
set first [lindex $rows 0]
set site_width [[$first getSite] getWidth]
set tap_sites [expr {[$master getWidth] / $site_width}]
set pitch_sites [expr {int(floor([ord::microns_to_dbu $pitch_um] / double($site_width)))}]
set site_count [$first getSiteCount]
set row_x [lindex [$first getOrigin] 0]

# Columns from the left end, one every pitch_sites, and one flush with the right end.
set columns {}
for {set s 0} {$s + $tap_sites <= $site_count} {incr s $pitch_sites} {
  lappend columns $s
}
set last [expr {$site_count - $tap_sites}]
if { [lindex $columns end] != $last } {
  lappend columns $last
}

# pdn.tcl's Metal2 straps run between the outermost VSS rails; a tap pin
# beyond them would be left off, so the top row must have VSS on its top edge.
set top_row [lindex $rows end]
foreach row $rows {
  if { [lindex [$row getOrigin] 1] > [lindex [$top_row getOrigin] 1] } { set top_row $row }
}
if { [$top_row getOrient] != "MX" } {
  utl::error FLW 7004 "the top row [$top_row getName] has VSS at its bottom; use an even number of rows"
}

set count 0
foreach row $rows {
  if { [$row getSiteCount] != $site_count || [lindex [$row getOrigin] 0] != $row_x } {
    utl::error FLW 7002 "row [$row getName] differs from the first row; tap columns would not line up"
  }
  set y [lindex [$row getOrigin] 1]
  foreach s $columns {
    set inst [odb::dbInst_create $block $master "TAP_${count}"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$row_x + $s * $site_width}] $y
    $inst setPlacementStatus FIRM
    incr count
  }
}
utl::info FLW 7003 "placed $count $tap_master_name in [llength $rows] rows, columns at sites $columns (pitch $pitch_sites sites)"
