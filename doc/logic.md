# Logic

The logic of tadc is `tadc_digital`, which holds the tracking logic `tadc_logic` and the calibration machine `tadc_calibration`, both in SystemVerilog in rtl/. `tadc_logic` keeps the redundant count {n, t}, captures the comparator in the direction flip-flop, selects the next ladder code through the eight multiplexers of `tadc_step` (the kit's sg13g2_dfrbp_2 and sg13g2_mux2_2, kept as instances through synthesis), and captures the extremes of the count at every reversal. `tadc_calibration` is idle unless CAL is high. It never changes CODE.

Every register is reset by PD, which is the only reset, so raise PD after power-up before the first conversion.

The direction flip-flop's output reaches the counter last, a buffer after the step path's selects. The counter therefore forms each register's next value for both directions from registers alone, and the direction drives only the final 2:1 select into each register: the up and down states' next values from both state registers, the count from both, and the blocked test from the registers at_top and at_bottom. The two reversal codes, previous_count + count_min at a maximum and count_max + previous_count at a minimum, are split across two clocks, so that no clock holds a full 10-bit adder: the registers low_at_maximum and low_at_minimum take the low five bits and the carry of each sum a clock ahead, from the values that previous_count, count_max and count_min take at the same edge, and a reversal adds only the high four bits and that carry. This is the same function cycle by cycle as a counter that selects the state first and adds at the reversal.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | input | 1 | 400 MHz clock; every register takes its rising edge |
| pd | input | 1 | power-down, high active, asynchronous; resets every register, the correction registers too |
| cmp | input | 1 | comparator decision, high when VIN is above VDAC; captured at the rising edge |
| cal | input | 1 | high to run the calibration; synchronised by two flip-flops |
| select | input | 3 | correction register to show on corr at the next rising edge; a latch holds it from the falling edge, so it must settle before then |
| d | output | 8 | ladder code n, to the core's drivers |
| t | output | 1 | termination leg, the direction flip-flop's Q |
| code | output | 10 | sum of the last maximum and minimum of the count, so code/2 = (VIN - VREFN)/LSB |
| valid | output | 1 | high from the second reversal after the wake hold |
| pilot | output | 3 | pilot that the board must apply while cal is high: VIN at 16.5 + 32 pilot LSB above VREFN |
| corr | output | 13 | correction register that `select` named before the last rising edge, signed, in sixteenths of an LSB |
| cal_done | output | 1 | high once all eight corrections are stored, until cal falls |

`tadc_logic` also gives `count_max`, `count_min`, `max_taken` and `min_taken` to the calibration machine: the extremes as last captured, and a one-cycle flag after each capture (a blocked step sets both flags).

## Registers

| Register | Bits | Reset | Meaning |
|---|---|---|---|
| up_work, down_work | 9 each | {128, 0} | next state {n, t} for an up and for a down step, both precomputed; they feed the next states, the count and the low-half sums |
| up_state, down_state | 9 each | {128, 0} | copy of up_work and down_work in `tadc_state_copy`, driving only the step path's selects |
| direction | 1 | 0 | comparator captured at the edge (kit flip-flop, held reset while the count holds) |
| release_sync | 2 | 11 | synchroniser of PD's release |
| hold_count, running | 5, 1 | 0 | 16-cycle hold at mid-scale after the release |
| stepped, last_stepped, last_direction, previous_count | 1, 1, 1, 9 | 0, 0, 0, 128 | the last two steps and the count before the last edge |
| at_top, at_bottom | 1 each | 0 | previous_count is 256 or 0 |
| low_at_maximum, low_at_minimum | 6 each | 0 | low five bits and carry of previous_count + count_min and of count_max + previous_count |
| count_max, count_min | 9 each | 128 | last maximum and minimum |
| code, reversals, valid | 10, 2, 1 | 256, 0, 0 | code, reversals since the hold (to two), valid |
| max_taken, min_taken | 1 each | 0 | an extreme was captured at the last edge |
| cal_sync | 2 | 00 | synchroniser of CAL (free clock) |
| quiet_count | 2 | 0 | edges since the machine went idle, up to 3, when its clock gate shuts |
| phase, pilot, cal_done | 2, 3, 1 | idle, 0, 0 | calibration phase, window and completion (free clock, enabled with the gate) |
| cycle, target, window_end | 10, 3, 1 | 0 | clock within the window, and the window that just ended |
| extreme, add_max, add_min | 9, 1, 1 | 0 | the extreme taken at the last edge, and whether to add it to the maxima or the minima |
| work_max, work_min | 24 each | 0 | sum of the window's maxima or minima in bits 22 to 5, then the division's remainder and quotient, then the error |
| number_max, number_min | 10 each | 0 | numbers of the maxima and minima in the window, the divisors |
| carries, difference, borrow | 2, 6, 1 in each channel | 0 | the accumulator's two carries between its six-bit chunks, and the low half of the divider's trial subtraction |
| step, modes, store, missing | 6, 5, 1, 1 | 0 | step after the window's end and the registered mode of the work registers |
| serial carries | 4 | 1, 1, 1, 0 | the two roundings' carries, the sum's carry and the subtraction's borrow |
| corrections | 8 x 13 | 0 | stored error of each pilot |
| select_held | 3 | none | SELECT, through a latch that is open while CLK is high |
| corr | 13 | 0 | the register read on corr (free clock) |

Yosys's generic synthesis of `tadc_digital` (`yosys -p "read_liberty -lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_slang rtl/tadc_digital.sv rtl/tadc_logic.sv rtl/tadc_counter.sv rtl/tadc_step.sv rtl/tadc_calibration.sv --top tadc_digital; synth -top tadc_digital -flatten; stat"`) gives 337 flip-flops besides the kit's direction flip-flop, and three latches: 82 flip-flops in `tadc_logic` and 255 in `tadc_calibration`, 117 of them the correction registers and their read, and the latches of SELECT. 234 of the machine's flip-flops sit behind its clock gate. This generic run merges the selects' copy of the state registers with the work registers; the flow keeps it as a module of its own (SYNTH_KEEP_MODULES in flow/config.mk), 18 flip-flops more.

## Calibration

While CAL is high, the machine runs eight windows of 1024 clocks, one for each pilot, and PILOT tells the board which pilot to apply. The first window starts at the third rising edge after CAL rises (two for the synchroniser, one to start). In each window the machine waits 256 clocks for the loop to settle on the pilot, which is long enough for the 32-LSB move from the previous pilot and for the wake from mid-scale. During the other 768 clocks it adds up the maxima and the minima of the count at the reversals separately, and counts each.

At the end of a window the machine forms each mean, rounded to a sixteenth of an LSB, and the pilot's error, in a few narrow steps, one a clock, while the next window settles; the pilot's error is stored 48 rising edges after the window's last clock:

    error = round((round(16 sum_max / number_max) + round(16 sum_min / number_min)) / 2) - 16 (16.5 + 32 k)

in sixteenths of an LSB for pilot k, with halves rounded up. A centred triangle of one LSB at a pilot stores zero, and a comparator offset of +2 LSB stores +32. A window that saw no maximum or no minimum stores -4096, which no measured error reaches. CAL_DONE rises when the eighth error is stored and stays high until CAL falls. If CAL falls before that, the machine goes idle, and the next rise of CAL starts again from the first pilot. The corrections keep their values while CAL is low, and PD clears them, so read them before you power the converter down.

Every step of the machine is short enough for 400 MHz at the slow corner, because no register takes a sum wider than six bits, or an increment wider than nine, in one clock:

| Edges after the window's last clock | Step |
|---|---|
| 0 | the extreme of the last clock enters the extreme register |
| 1 | the last extreme is added; the steps start |
| 2 to 4 | the accumulators' carries flush through their chunks |
| 5 to 32 | restoring division of 32 sum by the number, in place in the work register, two edges for each of 14 quotient bits: the trial subtraction's low six bits, then its high five and the choice |
| 33 to 47 | both quotients a and b shift out from bit 0 through one serial adder, which forms ((a + 1) / 2 + (b + 1) / 2 + 1) / 2 less the pilot's ideal code, and shifts the error into the maxima's work register |
| 48 | the error, or -4096 for a window without a maximum or a minimum, enters the pilot's correction register |

The accumulators add each extreme into the low five bits and the next four of the sum, and the top nine bits only count the carry; each chunk's carry is registered into the next, and the extreme, its flags and each step's mode are registers of their own. floor((floor(32 sum / number) + 1) / 2) equals round(16 sum / number) with halves rounded up, so the division needs no rounding term. A blocked step loads both extremes with the same count, so one register holds the extreme for both sums. The correction registers are read through one more register: corr shows at each rising edge the register that select named before it.

The controller corrects CODE between the pilots by linear interpolation of the stored errors, and holds the end pilot's error below 16.5 and above 240.5 LSB:

    VIN/LSB = CODE/2 - (e_k + (CODE/2 - p_k) (e_k+1 - e_k) / 32)

where p_k is the pilot below CODE/2 and e_k its error in LSB. `correct(code, corrections)` in model/calibration.py is this correction, and `Calibration` in the same file is the machine cycle by cycle.

### Clock gate

The machine's clock passes through the kit's integrated clock gate, sg13g2_lgcp_1, whose latch holds the enable while CLK is low. The gate shuts three edges after the machine has gone idle (CAL low, phase idle, no step left), when every register behind it holds its idle value, and opens for the edge at which the synchronised CAL first stands high, so the first window starts at the third rising edge after CAL rises, as without the gate. CAL's synchroniser and CORR take the free clock, so you can read the corrections while the machine is idle. CORR's clock, like every other, comes as late as the gated clock, because the flow's tree builder balances the two, so SELECT enters through a latch that is open while CLK is high: its change after a rising edge reaches CORR only once the latch has opened at that edge, which keeps CORR's hold, and CORR still shows the register that SELECT named before the edge. The phase, PILOT and CAL_DONE take the free clock too, because they leave the block, and are enabled by the gate's own enable, so they change only at the edges that the gate passes. Only the extreme register, which the machine reads only while it accumulates, holds a value behind the gate that differs from an ungated machine's, and it is loaded again long before the first accumulation. PD resets the gate's count, so the gate stays open for the first three edges after a release.

## Verification

The logic bench (`python3 benches/logic_bench.py`, or `make logic`) runs each case of tests/cases/logic_cases.toml through the Python model of the loop (model/logic.py and model/calibration.py) with a comparator against the DAC level of the model's count, and then feeds the comparator's decisions to `tadc_digital` in Icarus with the kit's Verilog cell models. Each cycle, SELECT changes 0.4 ns after the rising edge, CAL at 0.7 ns, PD at 1.1 ns (a glitch is a 0.4 ns pulse there) and CMP at 2.05 ns, and the outputs are compared with the model at 2.35 ns. It also checks in the trace that the count n + t moves by one step at most at every edge outside a reset. The bench prints each mismatch by case, cycle and signal (the first 40 of a case, and the number of the rest), and `failures`. In the calibration cases it also checks each stored error, read on CORR in the cycle after SELECT named it, against the mean of the extremes that the model's count gave in that window, within 0.1 LSB.

| Cases | What they cover |
|---|---|
| steady_between_levels, steady_off_centre, steady_on_level, steady_on_level_noisy | a steady input between levels, off centre, on a level, and on a level with noise |
| ramp_up_slow, ramp_down_slow, ramp_up_fast, ramp_down_fast | ramps of 0.5 and 0.4 LSB a cycle, and of 2 and 1.5 LSB a cycle, above the slope limit |
| step_to_zero, step_to_top, step_beyond_both_ends, step_beyond_with_offset | steps to 0 and 256, beyond both ends and back, and into the bottom with an offset |
| wake_below_mid_scale, wake_above_mid_scale, wake_at_zero, wake_at_top | wakes from power-down |
| power_down_while_tracking, power_down_in_hold, glitches_at_release, glitch_while_tracking | PD while tracking and during the hold, and PD glitches |
| calibration_with_offset, calibration_asymmetric_triangle, calibration_with_noise, calibration_with_large_noise | the eight pilots with an offset, with a triangle skewed about the pilot, and with noise of 0.35 and 1.2 LSB rms |
| calibration_restarted, calibration_power_down | CAL dropped and raised again, and PD during the calibration |
| calibration_beyond_top, calibration_beyond_bottom | offsets of +20 and -20 LSB, which hold the count at 256 through the last window or at 0 through the first, a blocked step every clock: the largest sum and the largest numbers of extremes, and a sum of zero |

The reset test (`python3 benches/reset_bench.py`) starts `tadc_digital` with every register unknown and PD and CMP unknown, holds PD, releases it, runs a calibration with random decisions, powers down and releases again. It counts every output that holds an x or z bit in any cycle from the second edge after the first release, and prints `unknown_outputs`.

These figures come from the RTL with the kit's cell models in Icarus, compared with the Python model. They have no corner.

| Row | Limit | Result | Command | Wall time |
|---|---|---|---|---|
| logic_bench | 0 failures | 0 in 28 cases | `signoff sim signoff/tadc.toml logic --corner tt --samples 0 -j 1` | 9.2 s |
| logic_reset | 0 unknown outputs | 0 in 9389 cycles | `signoff sim signoff/tadc.toml reset --corner tt --samples 0 -j 1` | 2.1 s |

The planted fault tests/faults/blocked_step_max_only.patch makes a blocked step load only the maximum. With the patch applied to a copy of the project, `signoff sim signoff/tadc.toml logic --corner tt --samples 0 -j 1` reports 256 failures, all in step_beyond_both_ends, where the count leaves the top after blocked steps.
