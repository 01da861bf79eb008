# tadc step path released for the clock tree

# Release the kept cells' clock pins
# The tree builder reconnects every register's CLK and stops on a kept
# instance; post_cts.tcl keeps the cells again before timing repair.
unset_dont_touch [get_cells -hierarchical {*direction_register *direction_buffer *select?}]

# Detach the core's clock port
# Whatever synthesis left between clk and the port (a buffer) goes, so the
# tree builder sees the registers alone; post_cts.tcl joins the port to
# the direction flip-flop's leaf.
set block [ord::get_db_block]
set port [$block findBTerm core_clock]
if { $port == "NULL" } {
  error "pre_cts: the top has no core_clock port"
}
set port_net [$port getNet]
$port disconnect
if { $port_net != "NULL" && [$port_net getName] != "clk" } {
  foreach iterm [$port_net getITerms] {
    set inst [$iterm getInst]
    set master [[$inst getMaster] getName]
    if { ![string match sg13g2_buf_* $master] } {
      error "pre_cts: core_clock driven by $master, not a buffer"
    }
    puts "pre_cts: removed $master [$inst getName] between clk and core_clock"
    odb::dbInst_destroy $inst
  }
  odb::dbNet_destroy $port_net
}
