# tadc

tadc is an 8-bit tracking ADC hard macro for IHP SG13G2, made for the digital control loop of a buck converter. It converts an input of 0.10 to 0.40 V from an analog supply of 1.08 to 1.32 V over -40 to 125 C, clocked at 400 MHz, and gives a valid code within 400 ns of the release of power-down, so that the loop can duty-cycle it between bursts.

An up/down counter drives an R-2R DAC as a triangular stair-step around the input, and a preamplifier and a double-tail latch decide each period whether the DAC is above or below the input. The sum of the last maximum and the last minimum of the count at the comparator's reversals is the code, a double-data-rate code with no bit-bobble (see "A novel Approach for Extending the Bandwidth Limitation of Tracking-ADCs", Bachmann and Hofmann, section II.A, for the tracking loop and its slope limit).

## Block diagram

```
               VREFP VREFN                               VDDA
                 |     |                                   |
 D[7:0], T --> [level shifters, drivers, TG switches]   [tadc_bias] -- VBP --+
 (logic)         |     |       behind [tadc_header]     beta multiplier     |
                 [ R-2R ladder, rppd, 257 levels ] -- VDAC --+              |
                                                             |              |
 VIN ----------------------------------------------> [tadc_preamp] <--------+
                                                    PMOS input, rppd loads
                                                             |  OUTP, OUTN
 CLK --> [tadc_clkgate] -- LCLK ------------------> [tadc_latch] double-tail, SR
 PD ---> [tadc_header] -- PDA to every block                 |  CMP
  |                                                          v
  +-------------------------------------------------> [tadc_digital] SystemVerilog
                          redundant count, reversal capture, wake hold, calibration
                                                             |
                D[7:0], T back to the drivers; CODE[9:0], VALID, PILOT, CORR, CAL_DONE out
```

The specification names a StrongARM latch with an SR output stage. tadc departs from it and uses a double-tail latch with a NAND SR stage, because at 1.08 V and -40 C the PMOS-input StrongARM's four-high stack left its cross-coupled pair below threshold: it took 0.93 ns to decide 1 mV at the latch input at ss_cold, against 0.75 ns for the double-tail latch, whose second stage regenerates from the full supply (schematic, design bench latch, recorded in Design failures, section Comparator at the slow corners, when the StrongARM was replaced; that circuit is no longer in the project, so no committed command makes these two figures now).

The DAC has 257 levels: the termination leg is switched like the other legs and has the weight of bit 0, so VDAC = VREFN + (n + t) LSB with LSB = (VREFP - VREFN) / 256 = 1.172 mV. The count is kept in this redundant form, so a steady input toggles only the termination leg.

## Results

The transistor rows below come from the extracted layout of tadc_core (ladder, switches, header, preamplifier, latch and clock gate, extracted by `make pex` with capacitance only), with the bias as a schematic beside it, the loop's step path in the kit's standard cells (the direction flip-flop, whose Q drives T, and the eight multiplexers of D7 to D0), and the rest of the logic in co-simulation. The run is `signoff run signoff/tadc.toml`, which holds each row at the corners it names; the typical corner is tt, VDDA = VDDD = 1.2 V, 27 C. `signoff run signoff/tadc_core.toml` judges the drawn core alone: DRC (clean), LVS (a match) and the ladder's DNL on the extraction, with a planted layout fault that the DNL row catches (Core layout). `make pex` prints the wiring of each comparator net against its budget (all 20 within). signoff's records of these runs (spec/values.csv) name their netlist "schematic", since the bias and the step path's kit cells are simulated from their netlists; each run's cells.spice holds tadc_core as "extracted by the project", and signoff/tadc_core.toml, which simulates the core alone, names the same extraction "layout". Runs lists every row and the run time of each, and Loop timing gives the period's budget at each corner.

| Row | Limit | At tt | Worst corner | Met |
|---|---|---|---|---|
| Wake at 3/4 scale (wake_tt, wake) | at most 400 ns | 215 ns | 215 ns, every corner | yes |
| Wake at 0.10 and 0.40 V (wake_ends) | at most 400 ns | 372.5 ns | 372.5 ns, every corner | yes |
| Wake a few LSB inside the ends (wake_near_ends) | at most 400 ns | 367.5 ns | 367.5 ns, tt and ff_hot | yes |
| Wake above the range, 0.41 V (wake_over_range) | at most 400 ns | 372.5 ns | 372.5 ns, every corner | yes |
| Wake through the carry at 192 (wake_carry) | at most 400 ns | | 215 ns, ss_cold and ss_hot | yes |
| Wake with VDDD and VDDA apart (wake_logic_high, wake_logic_low) | at most 400 ns | | 220 ns, ss_cold | yes |
| Mean code of eight DC inputs (dc_error) | at most 2 LSB | 0.7 LSB | 1.18 LSB, ss_cold, ss_hot and ff_hot | yes |
| Mean code on level 128.0 (dc_on_level) | at most 2 LSB | 0.5 LSB | 0.5 LSB, every corner | yes |
| Worst DNL, mean + 3 sigma of 40 samples (dnl_mc) | at most 0.5 LSB | 0.434 LSB | | yes |
| Power-down current (pd_current) | at most 2 uA | | 1.63 uA, ff_hot | yes |
| Power-down current, VDDD and VDDA apart (pd_logic_high, pd_logic_low) | at most 2 uA | | 1.67 uA, ff_hot | yes |
| Active power (active_power) | at most 0.8 mW | 0.596 mW | | yes |
| Bias start-up at -40 and 125 C (bias_start, schematic) | at most 100 ns | 41.4 ns | 57.8 ns, ss at -40 C | yes |
| Bias settled before the wake hold ends (bias_before_hold, schematic) | at most 45 ns | 41.4 ns | 57.8 ns, ss at -40 C | no |
| Bias start-up after a 1 us VDDA ramp with PD low (bias_ramp_start, schematic) | at most 100 ns | 0 ns | 104.8 ns after the 1 us ramp, ss at -40 C | no |
| SNDR, 100 kHz at 90 % of full scale (sndr, model) | at least 40 dB | 45.46 dB | 44.78 dB, ss_hot | yes |
| SNDR, stretch (sndr_stretch, model) | at least 44 dB | 45.46 dB | 44.78 dB, ss_hot | yes |
| SNDR, five mismatch samples (sndr_mismatch, model) | at least 40 dB | 45.33 dB | | yes |
| Model against the extracted loop on a ramp (agreement) | at most 1 LSB rms | 0.18 LSB | 0.40 LSB, ss_cold | yes |
| Model's mean code against the extracted loop's (model_dc) | at most 0.5 LSB | 0.5 LSB | 0.5 LSB, tt, ss_hot and ff_hot | yes |
| Logic against the model (logic_bench) | 0 failures | 0 in 28 cases | | yes |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | yes |
| Routed logic: violations, setup, hold (flow_violations, flow_setup, flow_hold) | 0, at least 0 ns, at least 0 ns | 0, 0.000 ns, 0.086 ns | | yes |
| Slew-limited bandwidth (slew_bw, stretch) | at least 499.3 kHz | | 495.74 kHz, ss_cold and ss_hot | no |
| Steady triangle (dc_triangle) | at most 1 LSB | 2 LSB at code 240.3 | 2 LSB at 7 of the 32 inputs | no |
| Steady triangle on level 128.0 (dc_triangle_on_level) | at most 1 LSB | 1 LSB | 1 LSB, every corner | yes |
| Steady triangle, 8 mismatch samples (dc_triangle_mismatch) | at most 1 LSB | 2 LSB in 2 of the 8 samples | | no |
| Triangle height, model against the extracted loop (model_dc_triangle, stretch) | 0 inputs differ | 1 | 3 of 36 inputs | no |

These figures come from one run of `signoff run signoff/tadc.toml` in CI's script on a clean clone of commit 4d41061, whose circuits, logic and benches this revision keeps, the bias benches aside, which ended in SIGNOFF OPEN with dc_triangle and dc_triangle_mismatch open; `signoff run signoff/tadc_core.toml` ended in SIGNOFF PASS. The bias rows are the exception: they come from `make netlists` and `signoff sim signoff/tadc.toml bias bias_ramp --corner tt,ss_cold,ss_hot,ff_hot` on this revision, whose bias benches load the bias with the preamplifier's two tails (24 VBP units) and 50 fF of wire. The datasheet (doc/datasheet.md) gives every row at each corner with its source, the comparator's offset and noise, and the plots. The bias rows simulate the bias cell alone, which stays a schematic. bias_before_hold and bias_ramp_start are missed at ss and are on the pending list with their causes. The wake rows, which run the bias beside the extracted core, meet their limit with it. The logic rows come from the RTL with the kit's cell models in Icarus, and Logic describes them with the calibration machine. The flow rows come from the routed logic (`make flow`, tadc_digital through the kit's stock OpenROAD flow, timed on its extracted parasitics at the slow and fast corners with a 5 % derate); the worst setup slack, 0.000 ns, is the SELECT latch's, which lends time to CORR, and the logic takes 7.07 mW at the typical corner while the calibration machine is idle behind its clock gate (Loop timing, section The logic through the stock flow). The SNDR rows come from the error model, whose parameters come from block runs of the extracted core at each corner (Error model).

The ladder draws up to 259 uA from a reference at tt (210 to 281 uA over the corners), so each ohm of source resistance in series with each reference moves the code by up to 0.142 LSB at tt (0.11 to 0.15 LSB over the corners; rows reference_current and reference_error, extracted core).

The rows not met, and every part not built yet, are on the pending list (signoff/pending), which CI prints.

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VREFP, VREFN | input | 0.40 V, 0.10 V | references from the board; the ladder spans them |
| VIN | input | 0.10 to 0.40 V | converted input |
| CLK | input | VDDD | 400 MHz clock; the count updates on its rising edge, the latch fires on its falling edge |
| PD | input | VDDD | power-down, high to power down; the count holds at mid-scale |
| CODE[9:0] | output | VDDD | sum of the last maximum and minimum of the count, so CODE/2 = (VIN - VREFN)/LSB |
| VALID | output | VDDD | high from the second reversal after the wake hold |
| CAL | input | VDDD | high to run the eight-pilot calibration |
| SELECT[2:0] | input | VDDD | correction register shown on CORR |
| PILOT[2:0] | output | VDDD | pilot to apply to VIN while CAL is high |
| CORR[12:0] | output | VDDD | stored error of pilot SELECT, signed, in sixteenths of an LSB |
| CAL_DONE | output | VDDD | high once all eight errors are stored |

After PD falls, the logic synchronises the release with two flip-flops, holds the count at mid-scale for 16 cycles, and then tracks at one LSB a cycle. The first step sets the direction; VALID rises at the second reversal. A step that the range blocks (down at 0, up at 256) counts as a reversal and loads both extremes, so the code saturates at 0 and 512.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), ngspice 45 with d_cosim, xschem, Verilator, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD and the stock OpenROAD flow scripts under $FLOW_HOME (default /opt/orfs/flow), Python 3 with NumPy, pytest and the klayout module (set PYTHON_EXE to a Python that has it), and `signoff`, the project's sign-off command. The datasheet's plots also need matplotlib. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, build everything and run the main job, the wake bench at the typical corner, which prints the code as it converges:

    make wake

Run the tests. This is what CI runs: `bash .ci/run` installs the packages it needs, builds everything and then runs this command.

    make test

`make test` runs pytest on the measurement code and `signoff run` on every configuration in signoff/.

Other targets run one part:

| Target | What it runs |
|---|---|
| `make logic` | the logic bench against the model and the reset test, in Icarus |
| `make flow` | the logic through the stock OpenROAD flow, in build/flow |
| `make model-linearity`, `model-spectrum`, `model-bandwidth` | the error model's long records at MODEL_CORNER (default ss_cold) |
| `make model-calibration` | what calibration gains at MODEL_CORNER over five mismatch samples |
| `make picture` | the core's layout picture for the documents |

`python3 scripts/datasheet_plots.py build/signoff/tadc/spec doc` draws the datasheet's plots (name ladder, wake, bias or spectrum after it to draw only those), and `python3 scripts/datasheet_table.py build/signoff/tadc/spec` prints its table of characteristics, from a whole run of `signoff run signoff/tadc.toml`.

The leaf cells were sized on design benches, which CI does not run. Run one with `signoff sim benches/design.toml BENCH --corner CORNER` (for example `timing`, which measures each segment of the loop's timing at one corner).

## Layout of the project

| Folder | What it holds |
|---|---|
| xschem/ | leaf cells and their symbols, netlisted by make into build/ |
| spice/ | the upper levels tadc_core and tadc_analog, and the step path in the kit's cells |
| layout/ | the Magic script that draws the core, built by `make layout` into build/layout |
| rtl/ | the logic: the counter, the step path of kit cells, the calibration machine, the digital top and the co-simulation top |
| flow/ | the script, configuration, constraints and hooks that take the logic through the kit's stock OpenROAD flow (`make flow`) |
| benches/ | ngspice benches, one for each transistor row, and the design benches of the leaf cells (benches/design.toml) |
| model/ | the measurement code that the benches call, the logic cycle by cycle, and the error model with its block runs and records |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, its cases and the planted faults |
| doc/ | the datasheet, the design review table, the runs, loop timing, the logic, the error model, the core layout and the design failures |
