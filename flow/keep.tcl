# tadc step path kept as instantiated

# Find the step path's cells
# The direction flip-flop, its buffer into the counter and the eight
# selects are the kit's cells that the loop benches simulate in transistors.
set step_cells [get_cells -hierarchical {*direction_register *direction_buffer *select?}]
if { [llength $step_cells] != 10 } {
  error "keep: found [llength $step_cells] of the step path's 10 cells"
}
set_dont_touch $step_cells

# Keep the nets into the core and the selects
# T and D7 to D0 run from their cells to the ports alone, and Q_N to the
# eight selects, so no buffer or resize changes the loads the benches carry.
set register [get_cells -hierarchical *direction_register]
set kept_nets [get_nets -of_objects [get_pins -of_objects $register -filter "direction == output"]]
foreach select [get_cells -hierarchical {*select?}] {
  lappend kept_nets [get_nets -of_objects [get_pins -of_objects $select -filter "direction == output"]]
}
set_dont_touch $kept_nets
puts "keep: [llength $step_cells] cells and [llength $kept_nets] nets kept"
