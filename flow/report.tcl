# tadc routed logic at one corner

# Read the routed design at this corner alone
# One corner a session, because a clock that leaves the block at a leaf
# would otherwise mix the slow and the fast latency.
read_liberty $::env(TADC_LIB)
read_db $::env(TADC_ODB)
set ::clock_tree_built 1
source $::env(TADC_SDC)
read_spef $::env(TADC_SPEF)
set corner $::env(TADC_CORNER)

proc figure { name value } {
  if { ![string is double -strict $value] } {
    error "report: $name has no value ($value)"
  }
  puts [format "report: %s_%s = %.4f" $name $::corner $value]
}

# Read the rising clock's arrival at a pin, its latest or its earliest
proc clock_arrival { pin { kind late } } {
  # The body runs in another scope, so it carries the pin's name itself
  sta::with_output_to_variable report [list report_arrival -digits 4 [get_full_name $pin]]
  if { ![regexp {\((?:clk|core_clock) \^\) r ([-0-9.]+):([-0-9.]+)} $report -> early late] } {
    error "report: no rising clock arrival at $pin"
  }
  return [set $kind]
}

# Check that every path is constrained
# The core's clock port is the clock itself, and its arrival is reported
# below against the direction flip-flop's.
sta::with_output_to_variable text { check_setup -verbose -unconstrained_endpoints }
foreach line [split $text "\n"] {
  set name [string trim $line]
  if { $name == "" || [string match "Warning: There * unconstrained endpoint*" $name] } {
    continue
  }
  if { $name != "core_clock" } {
    puts $text
    error "report: unconstrained endpoint $name at $corner"
  }
}

# Slack, setup and hold
figure setup_slack_ns [worst_slack -max]
figure hold_slack_ns [worst_slack -min]

# Find the clock point
set register [get_cells -hierarchical *direction_register]
set register_clock [get_pins -of_objects $register -filter "is_register_clock"]

# Insertion delay to the clock point
# The latest arrival at the slow corner and the earliest at the fast one,
# each with its 5 % derate.
set clock_kind [expr { $corner == "fast" ? "early" : "late" }]
set point [clock_arrival $register_clock $clock_kind]
figure insertion_direction_ns $point
figure insertion_core_ns [clock_arrival [get_ports core_clock] $clock_kind]

# Read a path's arrival at a pin from its report
# Returns the arrival after the launching edge and the launching register's
# clock latency, from the worst path of this kind from a register.
proc arrival_through { pin kind } {
  set name [get_full_name $pin]
  sta::with_output_to_variable report [list report_checks -path_delay $kind \
    -from $::register_clocks -through $pin -fields input_pin -digits 4]
  set edge ""
  set latency ""
  set arrival ""
  foreach line [split $report "\n"] {
    if { $edge == "" && [regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+clock clk \(rise edge\)} \
           $line -> delay time] } {
      set edge $time
    } elseif { $latency == "" && [regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+clock network delay} \
           $line -> delay time] } {
      set latency $delay
    } elseif { $arrival == "" && [regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+[\^v]\s+(\S+)} \
           $line -> delay time pin_name] && $pin_name == $name } {
      set arrival $time
    }
  }
  if { $edge == "" || $latency == "" || $arrival == "" } {
    puts $report
    error "report: no $kind path from a register through $name"
  }
  return [list [expr { $arrival - $edge }] $latency]
}

proc worst { kind values } {
  if { $kind == "max" } {
    return [tcl::mathfunc::max {*}$values]
  }
  return [tcl::mathfunc::min {*}$values]
}

# State registers into the selects
# Clock-to-output of each up and down state register at its select input,
# and the same arrival counted from the direction flip-flop's clock.
set delay_kind [expr { $corner == "fast" ? "min" : "max" }]
set register_clocks [all_registers -clock_pins]
set clock_to_select {}
set from_point {}
foreach select [get_cells -hierarchical *select?] {
  foreach pin_name {A0 A1} {
    set pin [get_pins -of_objects $select -filter "name == $pin_name"]
    lassign [arrival_through $pin $delay_kind] arrival latency
    lappend clock_to_select [expr { $arrival - $latency }]
    lappend from_point [expr { $arrival - $point }]
  }
}
figure state_clock_to_select_ns [worst $delay_kind $clock_to_select]
figure state_after_point_ns [worst $delay_kind $from_point]

# Direction into the selects, from the clock point
set select_pin [get_pins -of_objects [get_cells -hierarchical *select1] -filter "name == S"]
lassign [arrival_through $select_pin $delay_kind] arrival latency
figure direction_after_point_ns [expr { $arrival - $point }]

# Step at the core's inputs, from the clock point
set step_arrivals {}
foreach port [get_ports {d[*] t}] {
  lassign [arrival_through $port $delay_kind] arrival latency
  lappend step_arrivals [expr { $arrival - $point }]
}
figure step_after_point_ns [worst $delay_kind $step_arrivals]

# Loads on T and D7 to D0, within the block
proc net_load { net_name } {
  sta::with_output_to_variable report [list report_net -digits 5 $net_name]
  if { ![regexp {Pin capacitance: ([0-9.]+)} $report -> pins]
       || ![regexp {Wire capacitance: ([0-9.]+)} $report -> wire] } {
    error "report: no capacitance on $net_name"
  }
  # Leave out the port's own load, the SDC's estimate of the route beyond
  if { ![regexp {output port pin ([0-9.]+)} $report -> port] } {
    error "report: $net_name reaches no output port"
  }
  return [list [expr { ($pins - $port) * 1000 }] [expr { $wire * 1000 }]]
}
foreach net_name {t d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]} {
  lassign [net_load $net_name] pins wire
  set label [string map {[ "" ] ""} $net_name]
  figure load_${label}_pins_ff $pins
  figure load_${label}_wire_ff $wire
}
sta::with_output_to_variable report { report_net -digits 5 t }
puts "report: T's loads at $corner"
puts $report

# Logic power at 400 MHz
# CMP turns every cycle, as in a steady one-LSB triangle; PD stays low and
# SELECT toggles once in ten cycles. OpenSTA propagates the rest. The
# calibration machine's clock gate is held shut with CAL low for the
# tracking figure, and open with CAL high for the calibrating one.
proc total_power {} {
  sta::with_output_to_variable report { report_power -digits 4 }
  puts $report
  if { ![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total] } {
    error "report: no total power"
  }
  return [expr { $total * 1e6 }]
}
if { $corner == "typical" } {
  set gate [get_cells -hierarchical *clock_gate]
  if { [llength $gate] != 1 } {
    error "report: no single clock gate in the calibration machine"
  }
  set gate_enable [get_pins -of_objects $gate -filter "name == GATE"]
  set_power_activity -input -activity 0.1
  set_power_activity -input_ports cmp -activity 1.0
  set_power_activity -input_ports pd -activity 0.0 -duty 0.0

  puts "report: power with CAL low and the calibration's clock gate shut"
  set_power_activity -input_ports cal -activity 0.0 -duty 0.0
  set_power_activity -pins $gate_enable -activity 0.0 -duty 0.0
  figure power_uw [total_power]

  puts "report: power with CAL high and the calibration's clock gate open"
  set_power_activity -input_ports cal -activity 0.0 -duty 1.0
  set_power_activity -pins $gate_enable -activity 0.0 -duty 1.0
  figure power_calibrating_uw [total_power]
}
