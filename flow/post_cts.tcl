# tadc clock point and timing repair after the clock tree

set ::clock_tree_built 1
set block [ord::get_db_block]

# Find the direction flip-flop's leaf
set register [get_cells -hierarchical *direction_register]
if { [llength $register] != 1 } {
  error "post_cts: no single direction flip-flop"
}
set register_inst [$block findInst [get_full_name $register]]
set leaf [[$register_inst findITerm CLK] getNet]

# Join the core's clock to that leaf
# The core's CLK and the direction flip-flop then take their edge from one
# net, so the latch edge and the count share a clock point.
set port [$block findBTerm core_clock]
if { [$port getNet] != "NULL" } {
  error "post_cts: core_clock is still connected to [[$port getNet] getName]"
}
$port connect $leaf
puts "post_cts: core_clock joined to [$leaf getName], the direction flip-flop's leaf"

# Keep the step path again, and repair with the clock point
source $::env(TADC_KEEP)
source $::env(TADC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
