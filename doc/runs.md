# Runs of the schematic

tadc was run as schematics: the xschem leaf cells with estimated wire loads, tadc_core and tadc_analog in SPICE, the loop's step path (the direction flip-flop, whose Q drives T, and the eight multiplexers that drive D7 to D0) in the kit's standard cells from their SPICE netlists, and the rest of the counter in co-simulation through d_cosim. The core is drawn (make layout), and signoff/tadc_core.toml judges the ladder's DNL on its extraction (Core layout); every other row here simulates the schematic. The rows come from `signoff run signoff/tadc.toml`, which CI runs; a single bench at one corner runs with `signoff sim signoff/tadc.toml BENCH --corner CORNER`.

## Rows of the specification

From `signoff run signoff/tadc.toml` in CI's script on a clean clone (schematic, every corner the row names).

| Row | Limit | Result | Worst at |
|---|---|---|---|
| wake_tt | at most 400 ns | 215 ns | tt |
| wake | at most 400 ns | 215 to 220 ns | ss_cold, ss_hot |
| dc_error | at most 2 LSB | 0.2 to 0.8 LSB at every corner | tt and ff_hot, codes 16.3 to 112.3 |
| dnl_mc | at most 0.5 LSB | 0.446 LSB, mean plus three sigma of 40 samples | tt |
| pd_current | at most 2 uA | 1.47 uA | ff_hot |
| active_power | at most 0.8 mW | 0.534 mW | tt |
| bias_start | at most 100 ns | 8.9 to 31.2 ns | ss, -40 C |
| slew_bw (stretch) | at least 499.3 kHz | 499.31 kHz, one LSB a cycle | ss_cold and ss_hot |

The rows of the model, the logic bench, the reset test and the flow have no bench yet and are on the pending list.

## The project's own rows

| Row | Limit | Result | Worst at |
|---|---|---|---|
| wake_ends | at most 400 ns | 372.5 ns at 0.10 and 0.40 V | every corner |
| wake_near_ends | at most 400 ns | 365 to 370 ns at codes 3.3 and 252.7 | ss_hot, code 3.3 |
| wake_over_range | at most 400 ns | 372.5 ns at 0.41 V, CODE/2 saturated at 256 | every corner |
| wake_carry | at most 400 ns | 217.5 ns at code 193.3 from below | ss_cold and ss_hot |
| wake_logic_high, wake_logic_low | at most 400 ns | 215 to 225 ns | ss_cold, VDDD 1.08 V with VDDA 1.32 V |
| pd_logic_high, pd_logic_low | at most 2 uA | 1.26 and 1.53 uA at ff_hot, under 4 nA at ss_cold | ff_hot, VDDD 1.08 V with VDDA 1.32 V |
| dc_triangle | at most 1 LSB | 1 LSB at 27 of the 32 inputs; 2 LSB at codes 16.3 and 48.3 at ss_cold, 208.3 at ss_hot and 112.3 at tt and ff_hot, missed | ss_cold, ss_hot, tt, ff_hot |
| dc_triangle_on_level | at most 1 LSB | 1 LSB at ss_cold, ss_hot and ff_hot; 4 LSB at tt, missed | tt |
| dc_triangle_mismatch | at most 1 LSB | 1 LSB in each of eight samples | tt, code 144.3, 8 samples |
| dc_on_level | at most 2 LSB | 0.49 to 0.5 LSB at every corner | ss_cold, ss_hot, ff_hot |
| bias_before_hold | at most 45 ns | 31.2 ns | ss, -40 C |
| bias_ramp_start | at most 100 ns | 0 ns: the bias is within 5 % before VDDA ends its 1 us ramp, at -40 and 125 C | every corner |

## Loop timing

Loop timing, section Budget at each corner, gives each segment of the period at every corner from the design bench timing.

## Comparator offset under mismatch

`signoff sim benches/design.toml comparator_mismatch --corner tt -j 2 --samples 8` (schematic, with the clock gate at the core's 4 um pull-up) gives the input-referred offset of the preamplifier, latch and clock gate together for eight fixed-seed mismatch samples: -6.1, 3.4, -3.4, 3.4, -4.6, -7.1, -2.1 and -1.6 mV, a mean of -2.3 mV and a sample sigma of 4.0 mV. No limit binds it. It is several LSB, so it moves each sample's code; the whole loop still holds a one-LSB triangle in each of the eight samples (row dc_triangle_mismatch). The systematic offset without mismatch is -0.05 to +0.03 mV over the four corners (bench comparator_offset).

## Block benches

The leaf cells were sized on design benches, which CI does not run: `signoff sim benches/design.toml BENCH --corner CORNER`. The main figures, from the schematic:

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
| ladder | mid-scale carry residue at the corner's latch instant | 0.14 LSB | 0.31 LSB | 0.31 LSB | 0.20 LSB |

The latch, comparator_offset and comparator_mismatch benches instantiate the clock gate with the core's 4 um pull-up, so their latch edge is the loop's. The latch and comparator_offset rows come from `signoff sim benches/design.toml BENCH --corner CORNER -j 1 --samples 0` (schematic) at VIN 0.25 V. The latch bench steps VDAC 1.0 ns after the rising CLK edge at every corner, as the termination leg does at the slow corners; at ff_hot the latch fires before that step has passed the preamplifier, so the decision after a larger opposite input goes wrong there, while in the loop the termination leg moves 0.27 ns after the edge at ff_hot (Loop timing). A wrong decision is one that a cycle of the pattern decided like the cycle before it. A decision of 0.1 mV after a larger opposite input is wrong at every corner; Design failures, section Comparator with the core's clock gate, gives the causes. The preamp rows and the ladder's carry residue were not run again after the latch changes.
