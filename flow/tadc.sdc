# tadc logic constraints

# Clock at 400 MHz
# The flow reads clk_period from this line for synthesis.
set clk_period 2.5
create_clock -name clk -period $clk_period [get_ports clk]

# Derate of 5 %, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers, loads and fan-out
# Every output sees 10 fF, the benches' estimate of the route between the
# logic and the core.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Find the core's clock point
# Once the tree is built, the core's CLK shares the direction flip-flop's
# leaf net, and the core's ports are timed from the clock at that pin.
set core_outputs [get_ports {d[*] t}]
set clock_point {}
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
  set direction_register [get_cells -hierarchical *direction_register]
  set clock_point [list -reference_pin \
    [get_pins -of_objects $direction_register -filter "is_register_clock"]]

  # The clock leaves for the core from the clock point itself
  create_generated_clock -name core_clock -source [get_ports clk] -divide_by 1 \
    [get_ports core_clock]
}

# Comparator decision
# CMP settles 0.90 ns after the falling edge at the clock point at ss_cold,
# the slowest corner: 0.17 ns through the clock gate to the latch edge and
# 0.73 ns from the latch edge to CMP (Loop timing, section Budget at each
# corner, schematic with the drawn core's wire loads, from
# signoff sim benches/design.toml timing --corner ss_cold). At ff_hot the
# same two segments take 0.09 and 0.29 ns.
set_input_delay -clock clk -clock_fall {*}$clock_point -max 0.90 [get_ports cmp]
set_input_delay -clock clk -clock_fall {*}$clock_point -min 0.38 [get_ports cmp]

# Step into the core
# The loop's budget gives the step path 0.90 ns from the rising edge to the
# core's inputs: the latch fires 0.25 ns after the falling edge, and level
# shifter, driver, switch and the ladder's settling take the 0.60 ns before
# it. D7 to D0 and T may move once the latch of the cycle before has fired.
set_output_delay -clock clk -clock_fall {*}$clock_point -max 0.35 $core_outputs
set_output_delay -clock clk -clock_fall {*}$clock_point -min -0.25 $core_outputs

# User's ports
# CODE and VALID leave 1.0 ns of the period to the user's register.
set_output_delay -clock clk -max 1.0 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid}]

# Power-down release
# PD is asynchronous. Every register that it resets holds its reset value
# until the two-flip-flop synchroniser releases the count, so its release
# keeps a bound of one period and no removal check.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Calibration ports
# CAL is asynchronous and enters through a two-flip-flop synchroniser, so
# it has the same bound as PD. SELECT comes from the user's register, and
# PILOT, CORR and CAL_DONE leave 1.0 ns of the period to the user's.
set_input_delay -clock clk 0.0 [get_ports cal]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports cal]
set_false_path -hold -from [get_ports cal]
set_input_delay -clock clk -max 1.0 [get_ports {select[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {select[*]}]
set_output_delay -clock clk -max 1.0 [get_ports {pilot[*] corr[*] cal_done}]
set_output_delay -clock clk -min 0.0 [get_ports {pilot[*] corr[*] cal_done}]
