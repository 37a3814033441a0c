# Our cells stay as drawn: the flow's repair steps would otherwise remove
# atslice_tsdly_1, whose Liberty function is a buffer. global_connect skips an
# instance that is not to be touched, so its supply pins are joined first, as
# pdn.tcl joins every other cell's.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSUB$} -ground
global_connect

# TSDFF is not kept: clock tree synthesis must move its CK pin onto a clock
# buffer, which it refuses on a dont-touch instance. The resizer has no other
# cell of TSDFF's function to put in its place.
set clocked {atslice_tsdff_1}

set count 0
foreach inst [[ord::get_db_block] getInsts] {
  set name [[$inst getMaster] getName]
  if { [string match "atslice_*" $name] && [lsearch -exact $clocked $name] < 0 } {
    $inst setDoNotTouch 1
    incr count
  }
}
utl::info FLW 7020 "kept $count instances of our cells as drawn"
