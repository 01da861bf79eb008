# tadc datasheet

tadc is an 8-bit tracking analog-to-digital converter, a hard macro on IHP SG13G2 for the digital control loop of a buck converter. It converts 0.10 to 0.40 V with a 400 MHz clock, from an analog supply of 1.08 to 1.32 V over -40 to 125 C, and gives a valid code within 400 ns of the release of power-down, so that your controller can duty-cycle it between bursts.

An up/down counter drives a 257-level R-2R DAC as a triangular stair-step around the input. A preamplifier and a double-tail latch compare the DAC with the input once a clock period, and the counter turns at each reversal of the comparator. The sum of the last maximum and the last minimum of the count is the code, a double-data-rate code with no bit-bobble: CODE/2 = (VIN - VREFN)/LSB, with LSB = (VREFP - VREFN)/256 = 1.172 mV.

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
 PD ---> [tadc_header] -- to every block                     |  CMP
  |                                                          v
  +-------------------------------------------------> [tadc_digital] SystemVerilog
                          redundant count, reversal capture, wake hold, calibration
                                                             |
                D[7:0], T back to the drivers; CODE[9:0], VALID, PILOT, CORR, CAL_DONE out
```

The analog core (ladder, switches and their drivers, level shifters, header, preamplifier, latch and clock gate) is drawn as one layout, tadc_core, of 375.8 x 123.4 um. The bias sits beside it as a schematic block. The logic, tadc_digital, is placed and routed by the kit's stock OpenROAD flow.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply; it may differ from VDDA within both ranges |
| VREFP, VREFN | input | 0.40 V, 0.10 V | references from your board; the ladder spans them |
| VIN | input | 0.10 to 0.40 V | converted input |
| CLK | input | VDDD | 400 MHz clock; the count moves on its rising edge, and the latch fires after its falling edge |
| PD | input | VDDD | power-down, high active, asynchronous; it resets every register of the logic |
| CODE[9:0] | output | VDDD | sum of the last maximum and the last minimum of the count; CODE/2 = (VIN - VREFN)/LSB |
| VALID | output | VDDD | high from the second reversal after the wake hold |
| CAL | input | VDDD | high to run the eight-pilot calibration |
| SELECT[2:0] | input | VDDD | correction register shown on CORR |
| PILOT[2:0] | output | VDDD | pilot that your board must apply to VIN while CAL is high |
| CORR[12:0] | output | VDDD | stored error of pilot SELECT, signed, in sixteenths of an LSB |
| CAL_DONE | output | VDDD | high once all eight errors are stored, until CAL falls |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.08 | 1.20 | 1.32 | V |
| VDDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| VREFP | | 0.40 | | V |
| VREFN | | 0.10 | | V |
| VIN | 0.10 | | 0.40 | V |
| CLK frequency | | 400 | | MHz |
| Source resistance of VIN (as simulated) | | 5 | | kohm |
| Source resistance of each reference (as simulated) | | 5 | | ohm |

## Operation

After PD falls, the logic synchronises the release with two flip-flops and holds the count at mid-scale (128) for 16 cycles. The count then moves by one LSB a cycle towards the input. The first step only sets the direction, and VALID rises at the second reversal. A steady input makes a triangle one LSB high, which toggles only the DAC's termination leg; a step that the range blocks (down at 0, up at 256) counts as a reversal, so the code saturates at 0 and 512. An input of 3/4 scale is converted in 215 ns; either end of the range takes 372.5 ns.

The comparator decides once a period, and its decision sets the direction of the count at the next rising edge. The loop acts within one period on the termination leg's steps. At ss_cold and ss_hot a carry of the upper bits (127 to 128) has not settled when the latch fires. The decision after it can be wrong, so the count steps one LSB past the input before it turns. The pending list holds this under dc_triangle. The input may move by at most one LSB a clock period, f_clk/(pi (2^8 - 1)) = 499.3 kHz for a full-scale sine, before the count falls behind.

## Calibration

While CAL is high, the logic runs eight windows of 1024 clocks, one for each pilot, and PILOT tells your board which pilot to apply: VIN at 16.5 + 32 PILOT LSB above VREFN, half-way between two DAC levels. In each window the logic waits 256 clocks, then accumulates the maxima and the minima of the count at the reversals separately, and stores the pilot's error (the mean of the maxima and minima less the pilot) with four fractional bits in a correction register. CAL_DONE rises after the eighth window. CODE is never changed by the calibration: your controller corrects CODE/2 by linear interpolation of the stored errors between pilots, as Logic, section Calibration, gives it. PD clears the corrections, so read them before you power the converter down.

## Characteristics

The corners are those of the sign-off configuration: tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 125 C) and ff_hot (ff, 1.32 V, 125 C), with VDDD equal to VDDA and the kit's worst-case or best-case resistors, capacitors and HBTs with each process corner. The rows wake_logic_high, wake_logic_low, pd_logic_high and pd_logic_low set VDDD and VDDA to opposite ends of their range.

Every figure below but the three bias rows comes from one run of `signoff run signoff/tadc.toml` in CI's script (`bash .ci/run`) on a clean clone of commit 4d41061, whose circuits, logic and benches this revision keeps, the bias benches aside. That run ended in SIGNOFF OPEN: every row was met except dc_triangle and dc_triangle_mismatch, which the pending list holds with their causes. The bias rows come from `make netlists` and `signoff sim signoff/tadc.toml bias bias_ramp --corner tt,ss_cold,ss_hot,ff_hot` on this revision, whose bias benches load the bias with the preamplifier's two tails (24 VBP units) and 50 fF of wire. bias_before_hold and bias_ramp_start are missed there and are on the pending list as well. The table is made from these runs' records by `python3 scripts/datasheet_table.py build/signoff/tadc/spec`, and its bias rows by `python3 scripts/datasheet_table.py build/signoff/tadc.sim.bias+bias_ramp/spec`; each cell is the worst figure at that corner over the row's inputs or mismatch samples. "Extracted core" means the layout of tadc_core as `make pex` extracts it (capacitance only), with the bias as a schematic beside it, the step path in the kit's standard cells from their SPICE netlists and the rest of the logic in co-simulation; signoff's own records call these runs "schematic" because of the netlists beside the core. The logic rows have no process corner and the flow rows time the routed logic at its own Liberty corners, so their figure stands in the tt column.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Met |
|---|---|---|---|---|---|---|---|
| wake_tt | at most 400 ns | 215 |  |  |  | extracted core | yes |
| wake | at most 400 ns | 215 | 215 | 215 | 215 | extracted core | yes |
| dc_error | at most 2 LSB | 0.7 (worst of 8) | 1.179 (worst of 8) | 1.179 (worst of 8) | 1.179 (worst of 8) | extracted core | yes |
| dnl_mc | at most 0.5 LSB | 0.4344 (worst of 2) |  |  |  | extracted core | yes |
| pd_current | at most 2 uA |  |  |  | 1.625 | extracted core | yes |
| active_power | at most 0.8 mW | 0.5961 |  |  |  | extracted core | yes |
| counter_power | reported (stretch) | 7074 |  |  |  | routed logic, its own slow, fast and typical corners | reported |
| bias_start | at most 100 ns | 41.35 (worst of 2) | 57.82 (worst of 2) | 57.82 (worst of 2) | 32.18 (worst of 2) | schematic of the bias | yes |
| sndr | at least 40 dB | 45.46 | 45.63 | 44.78 | 44.89 | model, parameters from the extracted core | yes |
| sndr_stretch | at least 44 dB (stretch) | 45.46 | 45.63 | 44.78 | 44.89 | model, parameters from the extracted core | yes |
| sndr_mismatch | at least 40 dB | 45.33 (worst of 5) |  |  |  | model, parameters from the extracted core | yes |
| agreement | at most 1 LSB | 0.1759 | 0.3983 | 0.3734 | 0.2182 | extracted core against the model | yes |
| slew_bw | at least 499.3 kHz (stretch) |  | 495.7 | 495.7 |  | extracted core | no |
| logic_bench | at most 0 | 0 |  |  |  | RTL in Icarus | yes |
| logic_reset | at most 0 | 0 |  |  |  | RTL in Icarus | yes |
| flow_violations | at most 0 | 0 |  |  |  | routed logic, its own slow, fast and typical corners | yes |
| flow_setup | at least 0 ns | 0 |  |  |  | routed logic, its own slow, fast and typical corners | yes |
| flow_hold | at least 0 ns | 0.0864 |  |  |  | routed logic, its own slow, fast and typical corners | yes |
| wake_ends | at most 400 ns | 372.5 (worst of 2) | 372.5 (worst of 2) | 372.5 (worst of 2) | 372.5 (worst of 2) | extracted core | yes |
| wake_near_ends | at most 400 ns | 367.5 (worst of 2) | 365 (worst of 2) | 365 (worst of 2) | 367.5 (worst of 2) | extracted core | yes |
| wake_carry | at most 400 ns |  | 215 | 215 |  | extracted core | yes |
| wake_logic_high | at most 400 ns |  | 215 |  | 215 | extracted core | yes |
| wake_logic_low | at most 400 ns |  | 220 |  | 215 | extracted core | yes |
| pd_logic_high | at most 2 uA |  | 0.01102 |  | 1.388 | extracted core | yes |
| pd_logic_low | at most 2 uA |  | 0.001298 |  | 1.674 | extracted core | yes |
| wake_over_range | at most 400 ns | 372.5 | 372.5 | 372.5 | 372.5 | extracted core | yes |
| dc_triangle | at most 1 LSB | 2 (worst of 8) | 2 (worst of 8) | 2 (worst of 8) | 2 (worst of 8) | extracted core | no |
| dc_triangle_on_level | at most 1 LSB | 1 | 1 | 1 | 1 | extracted core | yes |
| dc_triangle_mismatch | at most 1 LSB | 2 (worst of 8) |  |  |  | extracted core | no |
| dc_on_level | at most 2 LSB | 0.5 | 0.5 | 0.5 | 0.5 | extracted core | yes |
| bias_before_hold | at most 45 ns | 41.35 (worst of 2) | 57.82 (worst of 2) | 57.82 (worst of 2) | 32.18 (worst of 2) | schematic of the bias | no |
| bias_ramp_start | at most 100 ns | 0 (worst of 2) | 104.8 (worst of 2) | 104.8 (worst of 2) | 0 (worst of 2) | schematic of the bias | no |
| reference_current | reported (stretch) | 259.3 | 220.4 | 210.4 | 281.2 | extracted core | reported |
| reference_error | reported (stretch) | 0.1424 | 0.1181 | 0.112 | 0.1544 | extracted core | reported |
| model_dc | at most 0.5 LSB | 0.5 (worst of 9) | 0.0208 (worst of 9) | 0.5 (worst of 9) | 0.5 (worst of 9) | model against the extracted core | yes |
| model_dc_triangle | at most 0 (stretch) | 1 (worst of 9) | 0 (worst of 9) | 1 (worst of 9) | 1 (worst of 9) | model against the extracted core | no |

Rows marked (stretch) gate nothing: slew_bw and model_dc_triangle are missed and listed on the pending list; counter_power, reference_current and reference_error are reported only.

bias_start and bias_before_hold count from the release of power-down with the supplies up. bias_ramp_start counts from the end of a 1 us VDDA ramp with PD held low, and 0 means that the bias was within 5 % before the ramp ended. At ss and -40 C it is 104.8 ns after the 1 us ramp, beyond the row's 100 ns (Design failures, section Bias, gives the cause).

### Conversion

| Figure | Value | Source and run |
|---|---|---|
| Code at a steady input | CODE/2 within 1.18 LSB of the input at the eight inputs 16.3 to 240.3 LSB, at every corner | extracted core, rows dc_error and dc_on_level |
| Steady triangle | one LSB at 25 of 32 inputs; two LSB at 7 (144.3 at ss_hot, 176.3 at ss_cold and ss_hot, 208.3 at ff_hot, 240.3 at tt, ss_cold and ss_hot) | extracted core, row dc_triangle |
| Wake to a valid code, 3/4 scale | 215 ns at every corner | extracted core, rows wake_tt and wake |
| Wake at 0.10 and 0.40 V | 372.5 ns | extracted core, row wake_ends |
| Slew-limited bandwidth, full-scale sine | 495.74 kHz at ss_cold and ss_hot (ideal loop: 499.3 kHz) | extracted core, row slew_bw |
| SNDR, 100 kHz at 90 % of full scale | 44.78 dB (ss_hot) to 45.63 dB (ss_cold); 45.33 to 45.49 dB over five mismatch samples at tt | model, rows sndr and sndr_mismatch |
| Worst DNL of the ladder, mean + 3 sigma of 40 samples | 0.434 LSB | extracted core, row dnl_mc |
| Worst INL of the ladder, up path | 0.65 (ss_hot) to 1.20 LSB (ff_hot) | extracted core, the model bench's static run |

The SNDR record is taken from the model: a 100 kHz sine at 90 % of full scale about mid-scale, 400 lead cycles and then 8 whole periods (32000 cycles), CODE/2 read at every rising clock edge after VALID, SNDR over DC to f_clk/2 with a four-term Blackman-Harris window. The model's parameters come from block runs of the extracted core at the same corner (Error model). On a quarter-range ramp in 500 ns the model and the extracted core's loop differ by 0.18 (tt) to 0.40 LSB rms (ss_cold), clock by clock after VALID (row agreement).

### Comparator offset and noise

| Figure | Value | How it was made |
|---|---|---|
| Offset of the clocked comparator, no mismatch | -0.34 (ss_cold) to -0.54 LSB (ff_hot), -0.40 to -0.63 mV | the model bench's clocked run of the extracted comparator: VIN stepped in staircases about the trip point, the latch's decisions read each cycle |
| Offset under mismatch, five samples at tt | -7.37, -0.99, -2.54, -2.29 and +2.24 LSB | the same run in each of sndr_mismatch's fixed-seed samples |
| Offset under mismatch, eight samples at tt | sigma 4.0 mV (3.4 LSB), mean -2.3 mV | design bench comparator_mismatch on the schematic, before the latch was resized and the wire loads added (Runs) |
| Input-referred noise of VIN's 5 kohm source, the ladder and the preamplifier | 0.40 (ss_cold) to 0.51 LSB rms (ss_hot) | .noise of the extracted core's preamplifier output, 10 kHz to 20 GHz, divided by its gain |
| Latch noise, estimate | 0.30 to 0.35 LSB rms | kT/C on each of the first stage's integrating nodes with their extracted wiring capacitance alone, referred through the preamplifier's gain; ngspice has no periodic noise analysis, and the estimate is high because it leaves out the devices' own capacitance |

The offset under mismatch is several LSB and moves each part's code by that much; the calibration measures and stores it (section Calibration). The model with the calibration's corrections brings the worst of five mismatch samples at ss_cold within 0.40 LSB of the input, from up to 8.02 LSB before (`make model-calibration`, Error model, section Calibration).

### References

The ladder draws at most 210 uA (ss_hot) to 281 uA (ff_hot) from a reference, 259 uA at tt, over its 257 levels. A source resistance in series with each reference drops VREFP and lifts VREFN by its current, so each ohm of it moves the level that moves most by 0.11 to 0.15 LSB (0.142 LSB at tt), and the code with it. The benches drive each reference through 5 ohm. Both figures come from the extracted ladder's static sweep (rows reference_current and reference_error).

### Power

| Figure | Value | Source |
|---|---|---|
| Active power from VDDA and the references, tt | 0.596 mW | extracted core, row active_power |
| Power-down current, ff_hot | 1.63 uA; 1.67 uA with VDDD at 1.08 V and VDDA at 1.32 V | extracted core, rows pd_current and pd_logic_low |
| Logic power at 400 MHz, typical Liberty corner | 7.07 mW tracking with the calibration idle; 16.43 mW calibrating | routed logic, OpenROAD's report_power, row counter_power (Loop timing, section Power) |

## Departures from the specification

The specification names a StrongARM latch with an SR output stage. tadc uses a double-tail latch with a NAND SR stage instead, because at 1.08 V and -40 C the PMOS-input StrongARM's four-high stack left its cross-coupled pair below threshold: it took 0.93 ns to decide 1 mV at ss_cold against 0.75 ns for the double-tail latch, whose second stage regenerates from the full supply (schematic, design bench latch, recorded in Design failures, section Comparator at the slow corners; that circuit is no longer in the project, so no committed command makes these two figures now).

## Plots

The plots are made by `python3 scripts/datasheet_plots.py build/signoff/tadc/spec doc` from the same run's records, the bias plot by `python3 scripts/datasheet_plots.py build/signoff/tadc.sim.bias+bias_ramp/spec doc bias` from the bias runs above, and the layout by `make picture`.

![Transfer curve, DNL and INL of the extracted ladder at tt over 40 mismatch samples](datasheet_ladder.png)

The extracted ladder's levels at tt over the 40 samples of row dnl_mc.

![Wake at 3/4 scale at ss_cold](datasheet_wake.png)

A wake at 3/4 scale at ss_cold, the corner that converts last (all four corners take 215 ns): the count holds at mid-scale through the synchroniser and the 16-cycle hold, climbs one LSB a cycle and turns at the input.

![Model spectrum at ss_hot](datasheet_spectrum.png)

The model's spectrum at ss_hot, the corner of the lowest SNDR, 44.8 dB.

![Bias start-up at -40 and 125 C](datasheet_bias.png)

The bias current after the release of power-down at -40 and 125 C, at the slow and fast process corners, with the preamplifier's two tails (24 VBP units) as its load (schematic of the bias, row bias_start). It is within 5 % of its final value 57.8 ns after the release at ss, -40 C and 32.2 ns at ff, 125 C.

![Layout of tadc_core](tadc_core_layout.png)

The drawn core, 375.8 x 123.4 um: the ladder and its switches, the header, the preamplifier, the latch and the clock gate.
