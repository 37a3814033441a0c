# Worst setup and hold slack of the routed atslice_block at ss and tt, with
# the parasitics that the flow extracted, the setup of every TSDFF DP input,
# and the cells of the block by master.
# Run by atslice.block: openroad -exit -no_init -threads 1 sta.tcl, with the
# environment naming the block's files.

foreach name {ATSLICE_ODB ATSLICE_SDC ATSLICE_SPEF ATSLICE_LIBS_SS ATSLICE_LIBS_TT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "atslice: error: $name is not set"
    exit 1
  }
}

define_corners ss tt
foreach lib $::env(ATSLICE_LIBS_SS) { read_liberty -corner ss $lib }
foreach lib $::env(ATSLICE_LIBS_TT) { read_liberty -corner tt $lib }
read_db $::env(ATSLICE_ODB)
read_sdc $::env(ATSLICE_SDC)
read_spef -corner ss $::env(ATSLICE_SPEF)
read_spef -corner tt $::env(ATSLICE_SPEF)

puts "atslice: period [format %.4f [get_property [get_clocks clk] period]]"
foreach corner {ss tt} {
  puts "atslice: slack $corner setup [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "atslice: slack $corner hold [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# every TSDFF DP input, each edge with the Liberty setup of its check
foreach corner {ss tt} {
  foreach cell [get_cells -filter "ref_name == atslice_tsdff_1" *] {
    set pin [get_pins -of_objects $cell -filter "lib_pin_name == DP"]
    foreach edge {rise fall} {
      set ends [find_timing_paths -${edge}_to $pin -path_delay max -corner $corner]
      if { [llength $ends] != 1 || ![[lindex $ends 0] is_check] } {
        puts "atslice: error: no setup check at [get_full_name $pin] ($edge) at $corner"
        exit 1
      }
      set end [lindex $ends 0]
      set slack [format %.4f [sta::time_sta_ui [$end slack]]]
      set setup [format %.4f [sta::time_sta_ui [$end margin]]]
      puts "atslice: dp $corner [get_full_name $pin] $edge $slack $setup"
    }
  }
}

set block [ord::get_db_block]
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
foreach master [lsort [dict keys $counts]] {
  puts "atslice: cell $master [dict get $counts $master]"
}
set core [$block getCoreArea]
puts "atslice: core [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]"

foreach corner {ss tt} {
  puts "atslice: path $corner setup"
  report_checks -path_delay max -corner $corner -fields {slew cap input_pins} -digits 4 -format full_clock_expanded
}
