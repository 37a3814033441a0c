# Our cells stay as drawn: the flow's repair steps would otherwise remove
# atslice_tsdly_1, whose Liberty function is a buffer. global_connect skips an
# instance that is not to be touched, so its supply pins are joined first, as
# pdn.tcl joins every other cell's.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSUB$} -ground
global_connect

set count 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "atslice_*" [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr count
  }
}
utl::info FLW 7020 "kept $count instances of our cells as drawn"
