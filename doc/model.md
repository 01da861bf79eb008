# Error model

The error model runs the converter by its equations, one clock cycle a step, with parameters that block simulations of the extracted core measure at the corner and mismatch sample that signoff gives. It serves the records that are too long for transistors: SNDR on a sine, full linearity, a long spectrum and SNDR against input frequency.

## The loop by its equations

model/loop.py holds the loop. Inputs and levels are in LSB above VREFN, with LSB = (VREFP - VREFN) / 256 of the bench's reference sources (0.40 and 0.10 V), so the references' 5 ohm drop and the ladder's error stay in the measured levels. In cycle k, with the ladder code n and termination bit t that the last edge left:

| Step | Equation |
|---|---|
| DAC level | V_k = levels_up[n + 1] if t, else levels_down[n] |
| Comparator input | x_k = VIN_k - V_k |
| At the latch instant | u_k = x_k + m (x_(k-1) - x_k) - offset + noise_k |
| Decision | CMP = 1 if u_k > 0, made only if t_d(abs(u_k)) <= deadline; otherwise CMP keeps its last value |
| Decision time | t_d(u) = max(t_floor, t_0 - tau ln(u)), u in LSB |
| Deadline | period - (rising CLK edge to latch edge) - setup of the direction flip-flop |
| Count and code | Logic.clock(CMP, PD) of model/logic.py, the registers of tadc_logic |

noise_k is Gaussian, with the rms of the parameter noise_lsb, from NumPy's generator seeded by the caller; `simulate(..., noise=False)` turns it off for runs that are compared with transistors, whose devices are silent in transient. A loop delay of more than one period (parameter loop_delay) holds CMP back by whole periods.

You call it as

    parameters = loop.Parameters.load("parameters.json")
    result = loop.simulate(parameters, vin_lsb, release_cycle=0, noise=True, seed=1)

with one input value per clock cycle; result holds NumPy arrays count, code and valid after each edge. `Parameters.load` fails on a missing, garbled or incomplete file.

## Parameters and how they are measured

model/parameters.py simulates the extracted core (`$SIGNOFF_NETLIST`, with the bias beside it) under `$SIGNOFF_HEADER`, so a mismatch sample's own draw is in every figure: the header loads the kit's mismatch sections and `.option seed` of the sample, and every deck places the core first so that its devices draw alike in both runs. Two ngspice runs give all the parameters.

The static run holds CLK high, so the latch rests in reset and no operating point sits on its metastable balance.

| Parameter | Measured as |
|---|---|
| levels_down, levels_up | one dc sweep of VDAC over all 512 states (n, t) of the count, which hold both paths (t = 0 and t = 1) of all 257 codes, through the switches, with VIN through 5 kohm and the references through 5 ohm (benches/ladder_gray_fixture.spice). The sweep visits the states in Gray order, so that one switch changes from one point to the next; each switch that changes costs the sweep Newton iterations, which are most of the static run's time. Both paths are swept because a leg's weight moves with the code: the switches' on-resistance differs between their VREFP and VREFN sides. |
| notes.static_trip_lsb | the VIN at which the preamplifier's outputs balance, from a dc sweep of +-12 LSB about the code in 0.5-LSB steps, interpolated (the preamplifier is linear over a step: 0.1-LSB steps move the balance by under 1e-4 LSB); the clocked run centres its staircases on it |
| noise_front_lsb | .noise of the preamplifier's differential output from VIN's source, 10 kHz to 20 GHz, divided by the gain at 1 MHz: VIN's 5 kohm source, the ladder and the preamplifier (every device and rppd of the extracted core contributes) |
| noise_latch_lsb | an estimate, below |

The clocked run is one short transient of the extracted core with the loop's step path (spice/tadc_step.spice) in the kit's cells at the corner. A pattern in place of CMP feeds the direction flip-flop, so T, and with it VDAC, steps at the step path's own clock-to-T of that corner; CMP drives a flip-flop of the same cell. VIN steps through its 5 kohm source at about the same instant. The cycles are 2 to settle (the run starts from its operating point), a staircase of VIN up and one down (from -8 to +8 LSB about the static trip point, 0.3 LSB apart near it, because the latch's own offset under mismatch moves the clocked trip point by several LSB), 3 cycles at +0.3 LSB, 8 cycles in which T toggles (+0.3 and -0.7 LSB in turn, the steady triangle's input), and 4 cycles of a 4-LSB input. A lone flip-flop beside the core gives the setup time.

| Parameter | Measured as |
|---|---|
| offset_lsb | mean of the two staircases' trip points, each placed between the last cycles on either side of it by their decision times |
| hysteresis_lsb | the up staircase's trip point less the down staircase's |
| decision_ns, decision_tau_ns | a fit of t_d = t_0 - tau ln(abs(u)) on the staircase cycles; t_d runs from the latch edge (LCLK at half VDDX) to the latch's outputs OUTA and OUTB apart by half VDDA, plus the SR stage's delay to CMP, taken where CMP moved |
| decision_floor_ns | the shortest decision at the 4-LSB input |
| memory | the share m of the previous cycle's input left at the latch instant: in each toggling cycle, the decision time gives the input the latch saw, and m = (u_seen - (x_k - offset)) / (x_(k-1) - x_k); the median over the cycles |
| latch_edge_ns, setup_ns, deadline_ns | the latest latch edge after the rising CLK edge, the least margin at which the lone flip-flop still captured D (15 ps steps), and the period less both |
| clock_to_t_ns | the rising CLK edge to T, for the record |

`measure_near(code)` is the light subset for one input code: the levels of both paths within a few codes of it (the ideal line elsewhere), the static trip point and a shorter clocked run at that code (2 settling cycles, 10-step staircases, 6 toggling cycles, no 4-LSB input). It measures no noise, since the dc comparison runs the model without it.

## Run time of the block runs

The static run sweeps the ladder's 512 states in one Gray-order dc sweep and the trip point in 0.5-LSB steps, and the clocked runs settle for 2 cycles in place of 4. The levels, the trip point and the noise are unchanged to the last printed digit, and so are the offset, hysteresis, memory, deadline and noise at ss_cold. The decision time at 0.1 LSB moves by -1.5 ps at tt and by +11 ps in ss_cold sample 1, because the SR stage's delay is the median over the cycles in which CMP moved, and the settling cycles left out are among them. From `signoff sim signoff/tadc.toml model --corner CORNER --samples 2 -j 1 --out build/runs/NAME` (model, parameters from the extracted core), before the change and after it:

| Run | sndr_db before, after | offset (LSB) before, after | decision at 0.1 LSB (ns) before, after | static run (s) before, after |
|---|---|---|---|---|
| tt | 45.458, 45.458 | -0.4298, -0.4298 | 0.2600, 0.2585 | 36.8, 37.3 |
| tt sample 1 | 45.353, 45.356 | -7.3676, -7.3677 | 0.2596, 0.2596 | 34.3, 25.9 |
| tt sample 2 | 45.487, 45.487 | -0.9923, -0.9923 | 0.2501, 0.2501 | 38.6, 35.2 |
| ss_cold | 45.629, 45.630 | -0.3403, -0.3403 | 0.4501, 0.4501 | 61.8, 58.5 |
| ss_cold sample 1 | 45.536, 45.533 | -7.5350, -7.5341 | 0.4387, 0.4497 | 70.5, 44.9 |
| ss_cold sample 2 | 45.512, 45.512 | -3.2240, -3.2240 | 0.4480, 0.4480 | 61.0, 51.7 |

The times are ngspice's own, on a machine that other work shared, and the runs after the change met more of that load: the same static deck took 25.3 and 43.3 s at tt and ss_cold in a quieter hour. Counted in Newton iterations, which set the time because the devices' evaluation takes most of it (nine tenths of the clocked run, three quarters of the static run), the Gray order cuts the ladder's sweeps at tt from 17448 to 14531, and the two settling cycles cut the clocked run's time points from 9095 to 8768.

Three other savings were measured and left out. Staircases of 15 steps, 0.6 LSB apart near the trip point, with 6 toggling cycles (45 cycles in place of 57) cut the clocked run by a quarter, and kept sndr_db within 0.06 dB, but moved the hysteresis at ss_cold from -0.070 to -0.225 LSB and the memory from 0.115 to 0.185. A 50-ps internal step in the clocked run (`.tran 20p T 0 50p`) cut its time points by a third but moved the memory at tt from 0.018 to 0.098 and the offset by 0.05 LSB. KLU in the static run did not converge in the ladder's sweep and fell back to source stepping. A staircase centred from the static run's trip point alone does not serve: the clocked trip point of tt sample 1 lies 4.2 LSB below its static one.

## The latch's noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the latch's own noise is an estimate, and parameters.json says so in notes.noise_latch. The estimate is kT/C on each of the first stage's integrating nodes DP and DN, with C their extracted wiring capacitance alone, taken as noise at the latch's inputs and divided by the preamplifier's gain. The devices' own capacitance on those nodes is left out, so the estimate is high. The model adds it to the .noise figure as an independent source (noise_lsb is their root sum of squares).

## The model bench

`model` is a command bench of signoff/tadc.toml (`python3 model/model_bench.py`). At each corner and sample it measures the parameters, writes parameters.json in the run's folder, reads it back, and runs the model on a 100 kHz sine at 90 % of full scale about mid-scale: 400 lead cycles, then 8 whole periods (32000 cycles), with CODE/2 read at every clock edge after VALID. SNDR is computed over DC to f_clk/2 with model/measure.py (a four-term Blackman-Harris window). It prints sndr_db (the rows sndr, sndr_stretch and sndr_mismatch), the SNDR without noise, the main parameters, the ladder's worst DNL and INL along the up path, and the wall time of the block runs and of the model.

Run it at one corner with

    signoff sim signoff/tadc.toml model --corner ss_cold --samples 0 -j 1 --out build/runs/model_ss_cold

and over mismatch samples with `--samples 5`.

## Results

Every figure below comes from the model, with parameters from block runs of the extracted core (the bias and the step path's kit cells from their netlists; signoff names such runs "schematic" because of them), in one run of `signoff run signoff/tadc.toml` in CI's script on a clean clone, with eight runs at a time. A single corner runs with the command in section The model bench.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db (rows sndr, at least 40 dB, and sndr_stretch, 44 dB) | 45.46 | 45.63 | 44.78 | 44.89 |
| SNDR without noise (dB) | 49.63 | 50.37 | 50.70 | 49.51 |
| offset (LSB) | -0.430 | -0.340 | -0.366 | -0.539 |
| hysteresis (LSB) | -0.010 | -0.070 | -0.080 | -0.009 |
| noise from .noise (LSB rms) | 0.437 | 0.405 | 0.511 | 0.494 |
| latch noise, estimate (LSB rms) | 0.296 | 0.308 | 0.349 | 0.306 |
| memory m | 0.018 | 0.115 | 0.130 | 0.022 |
| decision time at 0.1 LSB, latch edge to CMP (ns) | 0.324 | 0.609 | 0.562 | 0.234 |
| decision tau (ns) | 0.028 | 0.065 | 0.054 | 0.021 |
| deadline after the latch edge (ns) | 1.033 | 0.923 | 0.918 | 1.104 |
| clock to T (ns) | 0.267 | 0.421 | 0.411 | 0.190 |
| ladder's worst DNL, up path (LSB) | 0.395 | 0.327 | 0.264 | 0.416 |
| ladder's worst INL, up path (LSB) | 1.083 | 0.750 | 0.654 | 1.202 |
| whole bench, wall time (s) | 83 | 102 | 79 | 85 |

sndr and sndr_stretch are met at all four corners; the worst is ss_hot, 44.78 dB. The model itself takes under half a second; the block runs take the rest.

The offset is the clocked comparator's: the static trip point of the preamplifier is within 0.001 LSB of the level, and the clocked trip point sits 0.34 to 0.54 LSB below it, with VIN through its 5 kohm source and VDAC held by the ladder. No decision comes near its deadline at these corners.

sndr_mismatch runs the same bench in five fixed-seed mismatch samples at tt, where the ladder's levels and the comparator's offset are the sample's own:

| Sample | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| sndr_db | 45.36 | 45.49 | 45.33 | 45.36 | 45.45 |
| offset (LSB) | -7.37 | -0.99 | -2.54 | -2.29 | 2.24 |
| memory m | -0.193 | 0.034 | 0.036 | 0.047 | 0.068 |

SNDR ignores an offset, so the samples' SNDR stays within 0.2 dB of the corner's. Sample 1's memory comes out negative, with a hysteresis of +0.32 LSB beside its -7.4 LSB offset; this run did not look into why.

## Agreement with the transistors

Two benches compare the model with the extracted core's loop. Both run the model without noise, because the transistors' devices are silent in transient, and both measure the model's parameters at the corner in the same run, never from the loop they are compared with.

The agreement bench (`agree`, model/agree_bench.py with benches/agree.sp) runs the extracted loop on the quarter-range ramp, code 127.5 to 191.5 in 500 ns, and the model on the same input, with the parameters measured at code 160. The decision that edge k takes was made at the latch instant of the cycle before, so the model takes the record's input one cycle earlier. CODE/2 is compared clock by clock from the later VALID on, over 208 to 210 cycles. Row agreement (at most 1 LSB rms): 0.176 LSB at tt, 0.398 at ss_cold, 0.373 at ss_hot and 0.218 at ff_hot; at every corner the largest difference in a cycle is 1.0 LSB.

The dc bench (model/dc_bench.py) converts each steady input on the extracted loop and then runs the model on the same cycles with parameters measured near that input (`measure_near`, section Parameters and how they are measured). Row model_dc compares the mean codes at the eight dc inputs and level 128.0 at every corner: 0 LSB at 30 of the 36 inputs, 0.021 LSB at three, and 0.5 LSB at tt 240.3, ss_hot 144.3 and ff_hot 208.3, the limit. The stretch row model_dc_triangle counts the inputs whose triangle differs: the same three, where the extracted loop runs two LSB and the model one. The other four 2-LSB inputs of dc_triangle (ss_cold 176.3 and 240.3, ss_hot 176.3 and 240.3) the model gives as two. The three that differ stay on the pending list as a listed miss.

## Longer records

The make targets take their parameters from the model bench at MODEL_CORNER (default ss_cold), which they run first through signoff, and then run model/records.py on its parameters.json:

| Target | Record |
|---|---|
| `make model-linearity` | mean CODE/2 of the loop without noise at dc inputs 0.05 LSB apart from 0.5 to 255.5 LSB, 64 cycles each; the transitions, DNL and INL of the loop |
| `make model-spectrum` | 64 periods of the 100 kHz sine, 256000 codes: SNDR, ENOB and SFDR |
| `make model-bandwidth` | SNDR against input frequency, 25 kHz to 625 kHz, across the slew bound of one LSB a cycle at 90 % of full scale (552.6 kHz) |

From `python3 model/records.py RECORD build/runs/model_ss_cold/spec/model/ss_cold/parameters.json` on the parameters of the ss_cold run above, which is the file that the make targets read (model, parameters from the extracted core at ss_cold, without mismatch):

| Record | Result | Wall time |
|---|---|---|
| linearity | worst DNL 0.299 LSB (transition 31), worst INL 0.569 LSB (transition 216), offset -0.395 LSB | 4.2 s |
| spectrum | SNDR 45.62 dB, ENOB 7.44 bits, SFDR 64.3 dB | 1.3 s |
| bandwidth | SNDR 45.93, 45.79, 45.62, 44.35, 43.43, 37.12, 27.34 and 5.47 dB at 25, 50, 100, 200, 250, 400, 500 and 625 kHz | 1.8 s |

SNDR falls well before the slew bound: from 200 kHz on, the count climbs or falls for many cycles near the sine's zero crossings without a reversal, and CODE, which changes only at reversals, lags the input there. At 400 kHz (a slope of 0.72 LSB a cycle) the model misses the 40 dB of the 100 kHz row, and at 500 kHz it misses by far. The record is kept as it is.

## Calibration

`make model-calibration` runs the model bench at MODEL_CORNER (default ss_cold) over five fixed-seed mismatch samples (`signoff sim signoff/tadc.toml model --corner ss_cold --samples 5`), and then model/calibration_gain.py on each sample's parameters.json. For each sample, the model runs the eight pilot windows as the calibration machine does (a wake, the 256-clock wait, then the maxima and minima of the count over 768 clocks, with noise), and stores each pilot's error as model/calibration.py does. It then takes the mean CODE/2 at 32 steady inputs (4.3 to 252.3 LSB, 8 LSB apart) with noise, before and after the correction that a controller applies to CODE (linear interpolation between the pilots), and the SNDR of the 100 kHz sine before and after it. INL is the largest deviation from the best straight line. An input whose mean code lies within one LSB of either end of the range is left out of both figures, because the sample's offset has pushed it past the end, where the code saturates and no correction can recover it; the table gives the number of inputs kept.

From `make model-calibration` (model, parameters from block runs of the extracted core at ss_cold, mismatch samples 1 to 5):

| Sample | Offset (LSB) | Inputs kept of 32 | Mean-code error before (LSB) | INL before (LSB) | Mean-code error after (LSB) | INL after (LSB) | SNDR before (dB) | SNDR after (dB) |
|---|---|---|---|---|---|---|---|---|
| 1 | -7.54 | 31 | 8.02 | 0.44 | 0.32 | 0.19 | 45.4 | 45.5 |
| 2 | -3.22 | 31 | 3.83 | 0.40 | 0.25 | 0.22 | 45.6 | 45.7 |
| 3 | -3.59 | 31 | 4.16 | 0.21 | 0.23 | 0.17 | 45.6 | 45.7 |
| 4 | -0.41 | 32 | 0.82 | 0.44 | 0.40 | 0.30 | 45.3 | 45.3 |
| 5 | +4.20 | 31 | 4.70 | 0.19 | 0.29 | 0.16 | 45.5 | 45.6 |

The stored errors of sample 1 run from 7.0 to 8.0 LSB over the eight pilots, and those of sample 5 from -4.75 to -3.75 LSB.

Most of each sample's error is the comparator's offset under mismatch, which the eight errors carry almost equally; the correction removes it, and the worst sample's mean-code error falls within 1 LSB. SNDR ignores an offset, so it barely moves.

## Tests

tests/test_model.py checks the model: an ideal converter gives the SNDR of an ideal tracking code written from its definition (within 0.5 dB); a doubled comparator noise lowers SNDR by 3.01 dB where the noise dominates, since the count is then a random walk pulled back by 2 phi(0)/sigma a cycle and its variance grows as sigma (8 and 16 LSB, four seeds); a loop delay of d periods gives a steady triangle of 2d - 1 LSB (1, 3 and 5 LSB for 1, 2 and 3 periods, as the extracted core showed when its loop acted a period late: Design review of the tadc plan, finding 18); the offset moves the code the right way; a late decision keeps the last CMP; and a missing, garbled or incomplete parameter file fails.

## Planted fault

tests/faults/half_ladder_unit.patch draws one unit of leg 6 (RLEG6A) at half its width in the schematic and in the layout script, so the leg carries 3R. Its [[fault]] in signoff/tadc.toml rebuilds the extraction (`make pex`) and must fail the row sndr. On a copy of the project with the patch applied, `make pex` and `signoff sim signoff/tadc.toml model --corner tt --samples 0 -j 1` gave sndr_db = 21.64 dB (the ladder's worst DNL 24.1 LSB), against 45.45 dB without the fault, so the row sndr fails. That check ran before the model swept both paths of the ladder in full (the up path was then the down path plus the termination leg's weight, interpolated), and only at tt.
