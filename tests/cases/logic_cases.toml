# Logic bench cases
#
# Each case runs the loop in model/logic.py with a comparator against the
# DAC level of the model's count; benches/logic_bench.py then feeds the
# comparator's decisions to tadc_digital in Icarus and compares every cycle.
#   input    piecewise-linear input in LSB above VREFN: [cycle, level] points,
#            or "pilot" to follow the pilot that PILOT asks for
#   pd, cal  [cycle, level] points, each level held until the next point
#   glitches cycles with a 0.4 ns PD pulse while PD is low
#   offset, noise, hysteresis_up, hysteresis_down   comparator, in LSB
#   seed     noise and SELECT sequence

# steady inputs

[[case]]
name = "steady_between_levels"
cycles = 260
input = [[0, 100.5]]
pd = [[0, 1], [5, 0]]

[[case]]
name = "steady_off_centre"
cycles = 260
input = [[0, 37.3]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "steady_on_level"
cycles = 240
input = [[0, 128.0]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "steady_on_level_noisy"
cycles = 400
input = [[0, 64.0]]
pd = [[0, 1], [4, 0]]
noise = 0.4
seed = 11

# ramps below and above one LSB a cycle

[[case]]
name = "ramp_up_slow"
cycles = 560
input = [[0, 120.0], [100, 120.0], [500, 320.0]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "ramp_down_slow"
cycles = 620
input = [[0, 130.0], [80, 130.0], [580, -70.0]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "ramp_up_fast"
cycles = 480
input = [[0, 10.0], [160, 10.0], [280, 250.0]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "ramp_down_fast"
cycles = 480
input = [[0, 250.0], [200, 250.0], [360, 10.0]]
pd = [[0, 1], [4, 0]]

# steps into both ends of the range and beyond

[[case]]
name = "step_to_zero"
cycles = 700
input = [[0, 90.0], [150, 90.0], [151, 0.0], [450, 0.0], [451, 80.4]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "step_to_top"
cycles = 700
input = [[0, 170.0], [150, 170.0], [151, 256.0], [450, 256.0], [451, 170.6]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "step_beyond_both_ends"
cycles = 1000
input = [[0, 128.5], [100, 128.5], [101, 270.0], [400, 270.0], [401, -9.0], [800, -9.0], [801, 128.5]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "step_beyond_with_offset"
cycles = 900
input = [[0, 2.0], [400, 2.0], [401, 254.0]]
pd = [[0, 1], [4, 0]]
offset = -3.2

# wakes from power-down

[[case]]
name = "wake_below_mid_scale"
cycles = 240
input = [[0, 40.3]]
pd = [[0, 1], [9, 0]]

[[case]]
name = "wake_above_mid_scale"
cycles = 240
input = [[0, 203.7]]
pd = [[0, 1], [6, 0]]

[[case]]
name = "wake_at_zero"
cycles = 200
input = [[0, 0.0]]
pd = [[0, 1], [4, 0]]

[[case]]
name = "wake_at_top"
cycles = 200
input = [[0, 256.0]]
pd = [[0, 1], [4, 0]]

# power-down while tracking, and PD glitches

[[case]]
name = "power_down_while_tracking"
cycles = 700
input = [[0, 60.0], [100, 60.0], [600, 220.0]]
pd = [[0, 1], [4, 0], [250, 1], [270, 0], [400, 1], [401, 0]]

[[case]]
name = "power_down_in_hold"
cycles = 300
input = [[0, 180.2]]
pd = [[0, 1], [4, 0], [14, 1], [16, 0], [25, 1], [26, 0]]

[[case]]
name = "glitches_at_release"
cycles = 300
input = [[0, 150.5]]
pd = [[0, 1], [4, 0]]
glitches = [5, 6, 12, 21, 22, 40]

[[case]]
name = "glitch_while_tracking"
cycles = 400
input = [[0, 90.0], [50, 90.0], [350, 40.0]]
pd = [[0, 1], [4, 0]]
glitches = [120, 200, 201]

# calibration at the eight pilots

[[case]]
name = "calibration_with_offset"
cycles = 8400
input = "pilot"
pd = [[0, 1], [4, 0]]
cal = [[0, 0], [30, 1]]
offset = 2.3
seed = 3

[[case]]
name = "calibration_asymmetric_triangle"
cycles = 8400
input = "pilot"
pd = [[0, 1], [4, 0]]
cal = [[0, 0], [2, 1]]
offset = -1.7
hysteresis_up = 1.2
seed = 4

[[case]]
name = "calibration_with_noise"
cycles = 8400
input = "pilot"
pd = [[0, 1], [4, 0]]
cal = [[0, 0], [10, 1]]
offset = 0.8
noise = 0.35
hysteresis_down = 0.6
seed = 5

[[case]]
name = "calibration_with_large_noise"
cycles = 8400
input = "pilot"
pd = [[0, 1], [4, 0]]
cal = [[0, 0], [7, 1]]
offset = -0.3
noise = 1.2
hysteresis_up = 0.4
seed = 8

[[case]]
name = "calibration_restarted"
cycles = 11400
input = "pilot"
pd = [[0, 1], [4, 0]]
cal = [[0, 0], [10, 1], [3000, 0], [3050, 1], [11350, 0]]
offset = -4.1
seed = 6

[[case]]
name = "calibration_power_down"
cycles = 3000
input = "pilot"
pd = [[0, 1], [4, 0], [2500, 1], [2510, 0]]
cal = [[0, 0], [10, 1]]
offset = 1.1
seed = 7

# offsets that hold the count at either end of the range for a whole
# window, so every clock is a blocked step: the largest and the smallest
# sums, and the largest number of extremes

[[case]]
name = "calibration_beyond_top"
cycles = 8400
input = "pilot"
pd = [[0, 1], [4, 0]]
cal = [[0, 0], [12, 1]]
offset = 20.0
seed = 9

[[case]]
name = "calibration_beyond_bottom"
cycles = 8400
input = "pilot"
pd = [[0, 1], [4, 0]]
cal = [[0, 0], [5, 1]]
offset = -20.0
seed = 10
