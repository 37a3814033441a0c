# Taps for atslice_block.
# Our logic cells carry no taps, so atslice_tap_1 goes into every row. The first
# and last rows have a rail with no neighbouring row and take a tap every
# ATSLICE_END_TAP_PITCH sites. The rows between take one every ATSLICE_TAP_PITCH
# sites, every other row offset by half of it, so the taps of two rows that share
# a rail alternate along it. atslice.block derives both pitches from tap_reach
# (atslice.taps.plan, which places columns by the same rule) and measures the
# reach again on the routed DEF.

cut_rows

set tap_master_name atslice_tap_1
set interior $::env(ATSLICE_TAP_PITCH)
set end $::env(ATSLICE_END_TAP_PITCH)

set block [ord::get_db_block]
set master [[ord::get_db] findMaster $tap_master_name]
if { $master == "NULL" } {
  utl::error FLW 7001 "tap cell $tap_master_name is not in the loaded LEF"
}

# rows from the bottom up
set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lmap entry [lsort -integer -index 0 $rows] { lindex $entry 1 }]
set first [lindex $rows 0]
set site_width [[$first getSite] getWidth]
set tap_sites [expr {[$master getWidth] / $site_width}]
set site_count [$first getSiteCount]
set row_x [lindex [$first getOrigin] 0]
set row_count [llength $rows]

# the top row must have VSS on its top edge, as atslice.taps.columns assumes
if { $row_count % 2 } {
  utl::error FLW 7004 "$row_count rows: the tap columns need an even row count"
}

set columns {}
set index 0
foreach row $rows {
  if { [$row getSiteCount] != $site_count || [lindex [$row getOrigin] 0] != $row_x } {
    utl::error FLW 7002 "row [$row getName] differs from the first row; tap columns would not line up"
  }
  if { $index == 0 || $index == $row_count - 1 } {
    set pitch $end
    set start 0
  } else {
    set pitch $interior
    set start [expr {($index % 2) * ($interior / 2)}]
  }
  set row_columns {}
  for {set s $start} {$s + $tap_sites <= $site_count} {incr s $pitch} {
    lappend row_columns $s
  }
  lappend columns $row_columns
  incr index
}

# A tap flush with the right end, unless the row across the VSS rail has one
# there already: the two taps' VSUB vias would face each other on that rail
# closer than V1.b allows. Even rows first, as in atslice.taps.columns.
set last [expr {$site_count - $tap_sites}]
foreach parity {0 1} {
  for {set index $parity} {$index < $row_count} {incr index 2} {
    set across [expr {$index % 2 == 0 ? $index - 1 : $index + 1}]
    if { [lsearch -exact -integer [lindex $columns $index] $last] >= 0 } { continue }
    if { $across >= 0 && $across < $row_count
         && [lsearch -exact -integer [lindex $columns $across] $last] >= 0 } { continue }
    lset columns $index [concat [lindex $columns $index] $last]
  }
}

set count 0
foreach row $rows row_columns $columns {
  set y [lindex [$row getOrigin] 1]
  foreach s $row_columns {
    set inst [odb::dbInst_create $block $master "TAP_${count}"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$row_x + $s * $site_width}] $y
    $inst setPlacementStatus FIRM
    incr count
  }
}
utl::info FLW 7003 "placed $count $tap_master_name in $row_count rows, every $interior sites (every $end in the end rows)"
