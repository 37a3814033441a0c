# Power grid of atslice_block: the ihp-sg13g2 platform's grid, changed in two places.
# 1. Every VSUB pin (the quiet-substrate pin of atslice_tap_1) is joined to VSS, because
#    the kit cells in this block tie the substrate to VSS anyway.
# 2. A Metal2 VSS strap runs over each column of taps that tapcell.tcl placed, on the
#    taps' VSUB pins, with a Via1 at every VSS rail that it crosses.
####################################
# global connections
####################################
# standard cells
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
add_global_connection -net {VSS} -pin_pattern {^VSUB$} -ground
global_connect
####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
#####################################
# standard cell grid
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
# Metal2 straps over the tap columns, on the VSUB pin of atslice_tap_1
set block [ord::get_db_block]
set core [$block getCoreArea]
set tap_master [[ord::get_db] findMaster atslice_tap_1]
set vsub_box [lindex [[lindex [[$tap_master findMTerm VSUB] getMPins] 0] getGeometry] 0]
set vsub_left [$vsub_box xMin]
set vsub_width [expr {[$vsub_box xMax] - $vsub_left}]
set tap_columns {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "atslice_tap_1" } {
    lappend tap_columns [lindex [$inst getLocation] 0]
  }
}
foreach x [lsort -integer -unique $tap_columns] {
  set offset [expr {$x + $vsub_left - [$core xMin]}]
  add_pdn_stripe -grid {grid} -layer {Metal2} -nets {VSS} \
    -width [ord::dbu_to_microns $vsub_width] -offset [ord::dbu_to_microns $offset] \
    -pitch [ord::dbu_to_microns [expr {[$core dx]}]] -number_of_straps 1
}
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
####################################
