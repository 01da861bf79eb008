# Runs

The rows of signoff/tadc.toml simulate the extracted layout of tadc_core: the ladder, switches, header, preamplifier, latch and clock gate as `make pex` extracts them (capacitance only, each multi-finger MOS one instance), with the bias as a schematic beside it, the loop's step path (the direction flip-flop, whose Q drives T, and the eight multiplexers that drive D7 to D0) in the kit's standard cells from their SPICE netlists, and the rest of the counter in co-simulation through d_cosim. The rows come from `signoff run signoff/tadc.toml`, which CI runs; a single bench at one corner runs with `signoff sim signoff/tadc.toml BENCH --corner CORNER`. signoff's records of these runs (spec/values.csv) name their netlist "schematic", since the bias and the step path's kit cells are simulated from their netlists; each run's cells.spice holds tadc_core as "extracted by the project", and signoff/tadc_core.toml, which simulates the core alone, names the same extraction "layout". The schematic, which the design benches still simulate, carries cap_cpara wire estimates on every net of the preamplifier, latch, clock gate and switches: the comparator at the drawn core's wiring budget (5 fF on each latch net, 8 fF on OUTP, OUTN, O1N and O1P, 10 fF on LCLK and LCLKB) and the switches at the values of the drawn switches.

## Rows of the specification

From `signoff run signoff/tadc.toml` (extracted core, every corner the row names), in CI's script on a clean clone (Run time, section CI's run on the extracted core). The bias rows, here and in the next table, come instead from `make netlists` and `signoff sim signoff/tadc.toml bias bias_ramp --corner tt,ss_cold,ss_hot,ff_hot` on this revision, whose bias benches load the bias with the preamplifier's two tails (24 VBP units) and 50 fF of wire. The datasheet gives each row at each corner.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| wake_tt | at most 400 ns | 215 ns | tt |
| wake | at most 400 ns | 215 ns | every corner |
| dc_error | at most 2 LSB | 0.2 to 1.18 LSB | ss_cold and ss_hot at code 208.3, ff_hot at code 240.3 |
| dnl_mc | at most 0.5 LSB | 0.434 LSB, mean plus three sigma of 40 samples | tt |
| pd_current | at most 2 uA | 1.63 uA | ff_hot |
| active_power | at most 0.8 mW | 0.596 mW | tt |
| bias_start (schematic of the bias) | at most 100 ns | 30.8 to 57.8 ns | ss, -40 C |
| sndr (model) | at least 40 dB | 44.78 to 45.63 dB | ss_hot |
| sndr_stretch (model, stretch) | at least 44 dB | 44.78 dB | ss_hot |
| sndr_mismatch (model, five samples) | at least 40 dB | 45.33 to 45.49 dB | tt, sample 3 |
| agreement (extracted loop against the model) | at most 1 LSB | 0.18 to 0.40 LSB rms | ss_cold |
| slew_bw (stretch) | at least 499.3 kHz | 495.74 kHz, missed: the count climbs 86 LSB in 88 cycles of the ramp | ss_cold and ss_hot |
| counter_power (stretch, reported) | none | 7074 uW at the typical Liberty corner, calibration machine idle behind its clock gate | |

The logic rows come from the RTL with the kit's cell models in Icarus, and the flow's rows from the routed logic at its own slow, fast and typical corners; signoff runs them in the same run, under the corner tt.

| Row | Limit | Result |
|---|---|---|
| logic_bench (against the model) | 0 failures | 0 in 28 cases |
| logic_reset | 0 unknown outputs | 0 |
| flow_violations | 0 | 0 |
| flow_setup | at least 0 ns | 0.000 ns at the SELECT latch, which lends time to CORR; 0.001 ns at the slowest flip-flop, slow corner |
| flow_hold | at least 0 ns | 0.086 ns, fast corner |

## The project's own rows

| Row | Limit | Result | Worst at |
|---|---|---|---|
| wake_ends | at most 400 ns | 372.5 ns at 0.10 and 0.40 V | every corner |
| wake_near_ends | at most 400 ns | 365 to 367.5 ns at codes 3.3 and 252.7 | tt and ff_hot, code 252.7 |
| wake_over_range | at most 400 ns | 372.5 ns at 0.41 V, CODE/2 saturated at 256 | every corner |
| wake_carry | at most 400 ns | 215 ns at code 193.3 from below | ss_cold and ss_hot |
| wake_logic_high, wake_logic_low | at most 400 ns | 215 to 220 ns | ss_cold, VDDD 1.08 V with VDDA 1.32 V |
| pd_logic_high, pd_logic_low | at most 2 uA | 1.39 and 1.67 uA at ff_hot | ff_hot, VDDD 1.08 V with VDDA 1.32 V |
| dc_triangle | at most 1 LSB | 1 LSB at 25 of the 32 inputs; 2 LSB at code 144.3 at ss_hot, 176.3 at ss_cold and ss_hot, 208.3 at ff_hot and 240.3 at tt, ss_cold and ss_hot, missed | every corner |
| dc_triangle_on_level | at most 1 LSB | 1 LSB | every corner |
| dc_triangle_mismatch | at most 1 LSB | 1 LSB in 6 of 8 samples, 2 LSB in samples 6 and 7, missed | tt, code 144.3, 8 samples |
| dc_on_level | at most 2 LSB | 0.5 LSB | every corner |
| bias_before_hold (schematic of the bias) | at most 45 ns | 30.8 to 57.8 ns, missed at ss_cold and ss_hot | ss, -40 C |
| bias_ramp_start (schematic of the bias) | at most 100 ns | 104.8 ns after the end of a 1 us VDDA ramp at ss, -40 C, missed; elsewhere 0 ns, within 5 % before the ramp ends | ss, -40 C |
| model_dc (model against the extracted loop) | at most 0.5 LSB | 0 to 0.5 LSB at the eight dc inputs and level 128.0 | tt 240.3, ss_hot 144.3, ff_hot 208.3 |
| model_dc_triangle (stretch) | 0 inputs differ | 3 of 36 inputs: the model gives one LSB where the extracted loop gives two, missed | tt 240.3, ss_hot 144.3, ff_hot 208.3 |
| reference_current (stretch, reported) | none | 210.4 to 281.2 uA, 259.3 uA at tt | ff_hot |
| reference_error (stretch, reported) | none | 0.112 to 0.154 LSB for each ohm in series with each reference, 0.142 at tt | ff_hot |

## Loop timing

Loop timing, section Budget at each corner, gives each segment of the period at every corner from the design bench timing on the schematic with its wire loads. The same bench runs on the extraction with `signoff sim benches/core.toml timing --corner CORNER`, where the core names TERM, LCLK and VDDX for its probes. The latch's decision time, from the latch edge to CMP at the steady triangle's input, is shorter on the extraction than on the schematic, whose wire loads are the drawn core's budget rather than its drawn values:

| Figure (ns) | ss_cold, schematic | ss_cold, extracted | ss_hot, schematic | ss_hot, extracted |
|---|---|---|---|---|
| Latch edge to CMP | 0.731 | 0.642 | 0.701 | 0.632 |
| Difference from the schematic | | -12 % | | -10 % |
| Period left after the flip-flop's setup | 0.207 | 0.337 | 0.232 | 0.343 |

## Comparator offset under mismatch

`signoff sim benches/design.toml comparator_mismatch --corner tt -j 2 --samples 8` (schematic, with the clock gate at the core's 4 um pull-up) gives, on the schematic before the latch was resized and the wire loads added, the input-referred offset of the preamplifier, latch and clock gate together for eight fixed-seed mismatch samples: -6.1, 3.4, -3.4, 3.4, -4.6, -7.1, -2.1 and -1.6 mV, a mean of -2.3 mV and a sample sigma of 4.0 mV. No limit binds it. It is several LSB, so it moves each sample's code; on the extracted core the whole loop holds a one-LSB triangle in six of the eight samples (row dc_triangle_mismatch). The systematic offset without mismatch is -0.05 to +0.03 mV over the four corners (bench comparator_offset).

## Block benches

The leaf cells were sized on design benches, which CI does not run: `signoff sim benches/design.toml BENCH --corner CORNER`. The main figures below come from the schematic before the latch's second stage, SR stage and clock driver were doubled and before the cells carried wire loads; only the timing bench was run again after those changes (Loop timing).

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| latch | latch edge to CMP at 0.35 mV after 0.8 mV of the opposite sign (the steady triangle) | 0.506 ns | 0.749 ns | 0.750 ns | wrong decision |
| latch | the same from the falling CLK edge | 0.583 ns | 0.861 ns | 0.864 ns | wrong decision |
| latch | latch edge to CMP at 0.35 mV after 0.35 mV | 0.418 ns | 0.716 ns | 0.663 ns | 0.354 ns |
| latch | latch edge to CMP at 0.1 mV after 0.1 mV | 0.503 ns | 0.796 ns | 0.877 ns | 0.528 ns |
| latch | 0.1 mV after 0.8 mV of the opposite sign | wrong decision | wrong decision | wrong decision | wrong decision |
| latch | supply current of the latch and of the clock gate | 94.8, 22.1 uA | 73.8, 19.4 uA | 82.1, 19.5 uA | 129.2, 25.1 uA |
| comparator_offset | systematic offset and hysteresis | -0.013, 0 mV | 0.025, 0.025 mV | -0.050, 0.025 mV | -0.038, 0 mV |
| preamp | gain and -3 dB frequency | 4.09, 1.45 GHz | 3.45, 1.32 GHz | 4.01, 1.31 GHz | 4.00, 1.63 GHz |
| preamp | output common mode | 0.286 V | 0.207 V | 0.305 V | 0.398 V |

The latch, comparator_offset and comparator_mismatch benches instantiate the clock gate with the core's 4 um pull-up, so their latch edge is the loop's. The latch and comparator_offset rows come from `signoff sim benches/design.toml BENCH --corner CORNER -j 1 --samples 0` (schematic) at VIN 0.25 V. The latch bench steps VDAC 1.0 ns after the rising CLK edge at every corner, as the termination leg does at the slow corners; at ff_hot the latch fires before that step has passed the preamplifier, so the decision after a larger opposite input goes wrong there, while in the loop the termination leg moves 0.27 ns after the edge at ff_hot (Loop timing). A wrong decision is one that a cycle of the pattern decided like the cycle before it. A decision of 0.1 mV after a larger opposite input is wrong at every corner; Design failures, section Comparator with the core's clock gate, gives the causes. The preamp rows were not run again after the latch changes.

## Run time

CI runs `signoff run` on every configuration in signoff/, and the loop benches (dc, wake, slew, power and pd, each the whole converter with its step path in transistors) take nearly all of it. The rows of signoff/tadc.toml run 44 dc runs, 30 wake runs, 5 pd runs, 2 slew runs and one power run of the loop, 4 agreement runs, 9 model benches of block runs, 44 ladder sweeps, the bias runs, the logic benches and the flow. Every transistor run simulates the extraction, which costs about 1.3 times the schematic at tt and up to twice at ss_cold.

### Run lengths

| Bench | Run | What its figure needs |
|---|---|---|
| dc | release at 20 ns; the count leaves mid-scale 45 ns later and moves 2.5 ns for each LSB to the input; then a 70 ns tail (was 190 ns, then 100 ns, then 85 ns) | The mean of CODE/2 over at least 8 reversal codes after VALID (was 16) and the triangle over the same cycles. A steady triangle of h LSB turns every h cycles and gives the same code at every reversal, so 8 codes make a sound mean; the 70 ns tail, 28 cycles, leaves 8 of them for a 3-LSB triangle after its first turns, and the extracted core's triangles are 1 and 2 LSB high (23 to 25 codes and 12 codes). A higher triangle gives no figure and fails the run. The 85 ns tail before it came from a hold counted as 70 ns; cut to 70 ns on the records of CI's run of commit 195b645, every triangle and every model triangle of the 44 runs is unchanged, and a mean code moves by at most 0.004 LSB, where a one-LSB triangle's first reversal code lies half an LSB below the others; CI's run of commit 4d41061 gave the same. |
| wake | until CODE/2 has been within 1 LSB of the input with VALID high for 60 ns, at most 425 ns (was 425 ns for every input, before that 440 ns): about 295 ns at 3/4 scale, 425 ns at the ends and near them | A stop in the deck watches a 1 pF timer that charges while CODE is valid and empties while not, and ends the run after 24 valid cycles. A run that never converges goes the whole 425 ns, whose last cycle sample falls 402.5 ns after the release, so it reads above the 400 ns limit (the fault on the latch inputs relies on it), and the ends of the range, which convert at 372.5 ns, are still held for 12 cycles. At tt (`signoff sim signoff/tadc.toml wake --corner tt --samples 0 -j 1`) the run at 3/4 scale stopped after 102.8 s with the same 215 ns, where the whole 425 ns at code 0 took 157.8 s and gave the same 372.5 ns. |
| slew | 460 ns: code 96 until 180 ns, then a ramp of one LSB a cycle to code 200 (was 40 to 216, 780 ns) | A fit over a ramp that crosses the slowest carries, the mid-scale carry at 128 and the seven-bit carry at 192, with the count already tracking. The fit starts 16 cycles into the ramp, at code 112. |
| power | 250 ns steady run, averaged from 150 ns (was 400 ns, from 150 ns), and the 700 ns ramp run (was 720 ns) | The steady input repeats a two-cycle pattern, so twenty periods give its mean; the ramp's average window, 200 to 700 ns, is the specification's quarter-range ramp and is unchanged. |
| pd | 200 ns, averaged over the last 100 ns (was 400 ns, averaged over the last 200 ns) | Leakage with PD held high from the operating point on; nothing in the circuit moves after the first cycles. |
| agree | 600 ns: the release, the hold at mid-scale, then the quarter-range ramp from code 127.5 to 191.5 in 500 ns from 90 ns | The specification's quarter-range ramp in 500 ns, compared clock by clock after VALID. |
| model | the ladder's 512 states in one Gray-order dc sweep, and one clocked run of 2 settling cycles, two staircases, 3 cycles at +0.3 LSB, 8 toggling cycles and 4 cycles of a 4-LSB input | The parameters of the error model (Error model). |
| ladder | the count's 512 states in one Gray-order dc sweep (was two sweeps of the 257 codes, one along each path) | Both paths' static levels and the references' currents. One switch changes from one point to the next, and each change costs the sweep's Newton iterations: 19.9 s against 26.9 s at tt (ngspice's elapsed time in `signoff sim signoff/tadc_core.toml ladder --corner tt --samples 0 -j 1`, one run after the other), with every level within 1e-10 V of the two sweeps' and the same DNL in mismatch samples 1 and 2 (0.4021 and 0.4074 LSB). |
| bias, bias_ramp | unchanged | The bias cell alone, a few seconds a run; neither is a loop. |

### Simulator settings

Every loop bench now uses KLU (`.options klu`), which solves the same equations as ngspice's default solver, faster on this circuit.

ngspice cuts trtol from 7 to 1 whenever a deck holds an XSPICE device (the bridges and d_cosim). Two faster settings were rejected because they change the loop's decisions at inputs within a tenth of an LSB of a level, where the comparator's memory decides the triangle: `set xtrtol=7`, and an internal step of up to 100 ps. On the schematic, with both, code 112.3 at tt gave a one-LSB triangle where the benches gave two and level 128.0 at tt one LSB where they gave four; the 100 ps step alone still changed both.

The dc, wake, slew and agreement decks now run at `set xtrtol=2`, with the 50 ps step, reltol=1e-3, gear and KLU unchanged; the power and pd decks keep trtol 1. The setting was tested on the extracted core in the cases where the loop decides closest to a level, each run twice, once with the present deck and once with the setting, from a scratch configuration with the same cells as signoff/tadc.toml (`signoff sim CONFIG BENCH --corner CORNER [--at vin_code=CODE] --samples 0 -j 1`), two runs at a time, comparing the count, CODE and VALID cycle by cycle:

| Case | trtol 1 | xtrtol=2 | xtrtol=3 |
|---|---|---|---|
| dc, tt, 112.3 | 0.2000 LSB, 1 LSB; 120 s | the same, every cycle; 101 s | the same; 108 s |
| dc, tt, 128.0 | 0.5000, 1; 96 s | the same; 83 s | the same; 80 s |
| dc, tt, 240.3 | 0.7000, 2; 271 s | the same; 210 s | 0.7417, 2; 23 of 180 cycles differ |
| dc, ss_cold, 176.3 | 0.7000, 2; 148 s | the same; 149 s | the same; 107 s |
| dc, ss_cold, 208.3 | 1.1891, 1; 191 s | the same; 139 s | the same; 142 s |
| dc, ss_cold, 240.3 | 0.7000, 2; 222 s | the same; 175 s | 1.0429, 2; 12 of 180 cycles differ |
| dc, ss_hot, 176.3 | 0.7000, 2; 145 s | the same; 108 s | the same; 108 s |
| dc, ff_hot, 16.3 | 0.2000, 1; 249 s | the same; 201 s | the same; 211 s |
| wake, ss_cold | 215.00 ns; 236 s | the same; 182 s | the same; 162 s |
| slew, ss_cold | 487.17 kHz; 250 s | every cycle the same; 198 s | every cycle the same; 153 s |
| all ten runs | 1929 s, 198,204 time points | 1547 s, 160,515 points | 1418 s, 141,288 points |

xtrtol=2 kept every cycle in all ten cases and saved about a fifth of the time points; xtrtol=3 changed the decisions at code 240.3 and is rejected. The cases do not cover the mismatch samples of dc_triangle_mismatch or the power and pd decks, which keep trtol 1. The slew runs kept every cycle, but their figure read 486.36 kHz under xtrtol=2 and 469.17 kHz under xtrtol=3, because post.py found the start of the ramp where the recorded input rose by more than zero, and a PWL source's record carries solver residue of up to 1e-10 LSB before its ramp. post.py now finds the ramp above 1e-3 LSB a cycle (a test with such residue covers it), and with that all three runs give 487.17 kHz.

The clock period that post.py samples with is now the mean over the whole record instead of the median of single periods: with longer internal steps a single clock edge can sit a few picoseconds off, which moved the slew figure from 499.31 to 499.21 kHz on one run.

### Measured times

Each run below is one ngspice run of the deck at one case, `signoff sim CONFIG BENCH --corner CORNER [--at vin_code=CODE] --samples 0 -j 1`, with three runs at a time on an 8-core machine that other work shared. CONFIG was a copy of signoff/tadc.toml (schematic) or benches/core.toml (extraction) that listed only the bench, so that one case ran; "before" is the deck of commit 9c102af, "after" the deck of this branch. Wall times are ngspice's own, or the log's time stamps for the decks that did not print them yet.

| Bench, case | View | Before | After | Figures before | Figures after |
|---|---|---|---|---|---|
| dc, tt, code 112.3 | schematic | 174 s | 114 s | 0.2302 LSB, 2 LSB | 0.2783 LSB, 2 LSB |
| dc, tt, level 128.0 | schematic | 145 s | 94 s | 0.4932 LSB, 4 LSB | 0.4865 LSB, 4 LSB |
| wake, ss_cold, code 192 | schematic | 327 s | 188 s | 220 ns | 220 ns |
| slew, ss_cold | schematic | 491 s | 193 s | 499.31 kHz | 499.31 kHz |
| power, tt | schematic | 626 s | 436 s | 0.53385 mW (steady 0.50244) | 0.53385 mW (steady 0.5025) |
| pd, ff_hot | schematic | 83 s | 41 s | 1.4733 uA | 1.4733 uA |
| dc, tt, code 144.3, 190 ns tail | extraction | 187 s | 140 s (KLU alone) | 0.8 LSB, 3 LSB | 0.8 LSB, 3 LSB |
| dc, ss_cold, code 144.3, 190 ns tail | extraction | 403 s | not run | 0.3 LSB, 4 LSB | |

The dc figures at code 112.3 move with the tail, not with the settings. At tt that input runs a steady 2-LSB triangle (CODE/2 = 112.0, an error of 0.30 LSB) broken by short runs of a one-LSB triangle (112.5); the 190 ns tail happened to end just after one of them and read 0.23 LSB, and a 390 ns tail read 0.26 LSB. The 4-LSB triangle at level 128.0 is the count's single overshoot as it reaches the input, just after VALID; from there the loop holds one LSB. Both are what the rows read, whatever the tail.

### CI's run on the extracted core

CI's script ran on a clean clone of commit 4d41061 with an empty HOME and CI=true, on 8 cores: 2543 s (42 min 23 s) from start to end, exit 0, within the 45 minutes that the plan allows and above the specification's aim of 30. signoff/tadc.toml ended in SIGNOFF OPEN (spec group 39.0 min, faults 3.0 min), and signoff/tadc_core.toml, which ran beside it, in SIGNOFF PASS (spec 304 s, faults 306 s). The time tables of this section come from `python3 scripts/run_times.py signoff/tadc.toml` in each run's clone, from ngspice's own elapsed time in each run's log and the wall_s that each command bench prints; the row table sums its table of runs. A run that several rows share counts in each of them, and dnl_mc's two figures each count the 40 ladder samples. The runs at tt started while signoff/tadc_core.toml's ladder samples and faults shared the cores, so a dc run at tt took up to 510 s where its like at ss_hot took 106 to 196 s.

The spec group's runs take 309.2 min of simulation, so on 8 cores they need at least 38.7 min; the run took 39.0. The dc runs take 44 % of it, the wake runs 29 % and the agreement runs 8 %.

The run before, on commit 195b645 with the same circuits, logic and rows, took 2725 s (45 min 25 s), with 330.9 min of simulation in the spec group. Three bench changes made the difference, each checked against that run's figures (Run lengths): the ladder's levels in one Gray-order sweep (the ladder's 44 runs from 1148 to 924 s, and signoff/tadc_core.toml's spec and faults from 370 and 392 s to 304 and 306 s), wake runs that stop after 60 ns of valid code (the 30 wake runs from 6090 to 5302 s), and dc tails counted from the measured 45 ns hold (the 44 dc runs from 8988 to 8127 s). Every figure of this run equals that run's, except dc_error at ss_cold, ss_hot and ff_hot (1.179 LSB against 1.183: the shorter tail reads fewer codes of a one-LSB triangle whose first reversal code lies half an LSB below the others), model_dc there (0.021 against 0.017 LSB, the same cause), active_power (0.5961 against 0.5968 mW) and pd_logic_high and pd_logic_low at ss_cold (0.01102 and 0.0013 uA against 0.0112 and 0.0017 uA). The power and pd decks did not change between the two commits, and the cause of their small differences was not looked into.

CI's script then ran on a clean clone of commit 38b31c4, which changes only the bias benches' load among the decks, with an empty HOME and CI=true, on 8 cores: 3164 s (52 min 45 s), exit 0, over the 45 minutes. signoff/tadc.toml ended in SIGNOFF OPEN (spec 47.9 min, faults 4.2 min) with bias_before_hold and bias_ramp_start open as well, and signoff/tadc_core.toml in SIGNOFF PASS (spec 378 s, faults 360 s). Every figure equals that of commit 4d41061 but the bias rows and pd_logic_high and pd_logic_low at ss_cold (0.01176 and 0.00176 uA). Every bench took longer with the same decks, so the machine ran slower than in the run before: the spec group's runs needed 380.5 min of simulation against 309.2 (`python3 scripts/run_times.py signoff/tadc.toml` in that clone).

| Bench | Wall time on 4d41061 (s) | Wall time on 38b31c4 (s) |
|---|---|---|
| agree | 1565 | 1818 |
| dc | 8127 | 10728 |
| flow | 430 | 453 |
| ladder | 924 | 1240 |
| model | 956 | 1135 |
| pd | 220 | 284 |
| power | 575 | 686 |
| slew | 397 | 492 |
| wake | 5302 | 5928 |
| all | 18552 | 22828 |

The tables below are those of the run on commit 38b31c4. Each row:

| Row | Bench | Runs | Wall time (s) | Longest (s) |
|---|---|---|---|---|
| wake_tt | wake | 1 | 371 | 371 |
| wake | wake | 4 | 1420 | 371 |
| dc_error | dc | 32 | 9619 | 617 |
| dnl_mc | ladder | 2 | 2277 | 1138 |
| pd_current | pd | 1 | 66 | 66 |
| active_power | power | 1 | 686 | 686 |
| counter_power | flow | 1 | 453 | 453 |
| bias_start | bias | 8 | 30 | 5 |
| sndr | model | 4 | 514 | 148 |
| sndr_stretch | model | 4 | 514 | 148 |
| sndr_mismatch | model | 5 | 621 | 130 |
| agreement | agree | 4 | 1818 | 481 |
| slew_bw | slew | 2 | 492 | 252 |
| logic_bench | logic | 1 | 6 | 6 |
| logic_reset | reset | 1 | 1 | 1 |
| flow_violations | flow | 1 | 453 | 453 |
| flow_setup | flow | 1 | 453 | 453 |
| flow_hold | flow | 1 | 453 | 453 |
| wake_ends | wake | 8 | 1438 | 203 |
| wake_near_ends | wake | 8 | 1412 | 183 |
| wake_carry | wake | 2 | 240 | 125 |
| wake_logic_high | wake | 2 | 263 | 132 |
| wake_logic_low | wake | 2 | 310 | 159 |
| pd_logic_high | pd | 2 | 105 | 53 |
| pd_logic_low | pd | 2 | 113 | 57 |
| wake_over_range | wake | 4 | 845 | 236 |
| dc_triangle | dc | 32 | 9619 | 617 |
| dc_triangle_on_level | dc | 4 | 490 | 133 |
| dc_triangle_mismatch | dc | 8 | 620 | 82 |
| dc_on_level | dc | 4 | 490 | 133 |
| bias_before_hold | bias | 8 | 30 | 5 |
| bias_ramp_start | bias_ramp | 8 | 26 | 5 |
| reference_current | ladder | 4 | 102 | 40 |
| reference_error | ladder | 4 | 102 | 40 |
| model_dc | dc | 36 | 10108 | 617 |
| model_dc_triangle | dc | 36 | 10108 | 617 |

Each bench:

| Bench | Runs | Wall time (s) | Longest run (s) |
|---|---|---|---|
| agree | 4 | 1818 | 481.0 |
| bias | 8 | 30 | 4.7 |
| bias_ramp | 8 | 26 | 5.0 |
| dc | 44 | 10728 | 616.6 |
| flow | 1 | 453 | 453.0 |
| ladder | 44 | 1240 | 41.2 |
| logic | 1 | 6 | 6.4 |
| model | 9 | 1135 | 147.5 |
| pd | 5 | 284 | 66.2 |
| power | 1 | 686 | 685.6 |
| reset | 1 | 1 | 1.0 |
| slew | 2 | 492 | 251.7 |
| wake | 30 | 5928 | 371.0 |
| all | 158 | 22828 | 685.6 |

Each check group of signoff/tadc.toml:

| Group | Wall time (min) |
|---|---|
| lock | 0.0 |
| logic | 0.0 |
| liberty | 0.0 |
| arcs | 0.0 |
| reference | 0.0 |
| spec | 47.9 |
| rebuilt | 0.0 |
| goals | 0.0 |
| faults | 4.2 |
| all | 52.2 |
