# Runs of the schematic

tadc was run as schematics: the xschem leaf cells with estimated wire loads, tadc_core and tadc_analog in SPICE, and the logic in co-simulation through d_cosim. No layout exists yet, so no figure here comes from an extracted layout. Every run was made with `signoff run signoff/tadc.toml`, which runs each bench at the corners its rows ask for, or with `signoff sim signoff/tadc.toml BENCH --corner CORNER` for a single bench.

## Rows of the specification

From `signoff run signoff/tadc.toml` (schematic, every corner the row names).

| Row | Limit | Result | Where |
|---|---|---|---|
| wake_tt | at most 400 ns | 235 ns | tt |
| wake | at most 400 ns | 235 ns at every corner | tt, ss_cold, ss_hot, ff_hot |
| dc_error | at most 2 LSB | 0.2 LSB at tt, worst 1.2 LSB | ss_cold, code 176.3 |
| dnl_mc | at most 0.5 LSB | 0.333 LSB, mean plus three sigma of 40 samples | tt |
| pd_current | at most 2 uA | 0.528 uA | ff_hot |
| active_power | at most 0.8 mW | 0.274 mW | tt |
| bias_start | at most 100 ns | 17.3 and 20.2 ns at tt, worst 31.2 ns | ss, -40 C |
| slew_bw (stretch) | at least 499.3 kHz | 490.1 kHz, missed | ss_cold |

The rows of the model, the logic bench, the reset test and the flow have no bench yet and are on the pending list.

## The project's own rows

| Row | Limit | Result | Where |
|---|---|---|---|
| wake_ends | at most 400 ns | 392.5 ns at 0.10 and 0.40 V, worst 395 ns | ss_cold, 0.10 V |
| wake_over_range | at most 400 ns | 392.5 ns at 0.41 V, CODE saturated at 512 | tt, ss_cold, ss_hot, ff_hot |
| dc_triangle | at most 1 LSB | 1 LSB at every input at tt; 2 to 3 LSB, missed | ss_cold, ss_hot |
| dc_on_level | at most 2 LSB | 0.5 LSB at tt, worst 1 LSB | ss_cold, ss_hot |
| bias_before_hold | at most 60 ns | worst 31.2 ns | ss, -40 C |

## Runs for the design review, at the typical corner

Each figure below is from the schematic at tt (1.2 V, 27 C), from `signoff run signoff/tadc.toml` unless a command is given.

### Ladder settling (finding 1)

The ladder bench steps tadc_core's count and reads VDAC 0.95 ns after D changes, the latch instant of the loop timing. Over the 40 mismatch samples at tt:

| Step | Residue at the latch instant |
|---|---|
| termination leg, up and down | 0.045 to 0.054 LSB |
| mid-scale carry, (127, 1) to (128, 1) and (128, 0) to (127, 0) | 0.99 to 1.06 LSB |

The carry residue is above the plan's 0.3 LSB, which is why the count is redundant: a steady input toggles only the termination leg. The same bench gives a worst DNL of 0.19 to 0.35 LSB and a worst absolute error of 0.51 to 0.56 LSB over both paths of the count.

### Power at a major carry and on a ramp (finding 3)

| Case | Power from VDDA, VREFP and VREFN |
|---|---|
| steady input at code 127.5 | 0.257 mW |
| quarter-range ramp, code 96 to 160 in 500 ns | 0.274 mW |

### Wake at the range ends (finding 5)

`signoff sim signoff/tadc.toml wake --corner tt --at vin_code=0,256,264.53`

| VIN | Conversion time | Final code |
|---|---|---|
| 0.10 V (code 0) | 392.5 ns | CODE/2 = 0.5, the count toggles between 0 and 1 |
| 0.40 V (code 256) | 392.5 ns | CODE/2 = 256 |
| 0.41 V (code 264.5) | 392.5 ns | CODE/2 = 256, saturated |

### Input exactly on level 128.0 (finding 6)

`signoff sim signoff/tadc.toml dc --corner tt --at vin_code=128.0` gives a mean error of 0.5 LSB and a triangle of 1 LSB, so the count never split.

### Bias start-up from power-down (finding 8)

`signoff sim signoff/tadc.toml bias --corner tt --at temp=-40,125`

| Temperature | t_start | IB |
|---|---|---|
| -40 C | 17.3 ns | 7.84 uA |
| 125 C | 20.2 ns | 13.33 uA |

### Preamplifier common mode (finding 11)

The dc bench averages (OUTP + OUTN)/2 over the last 100 ns. At tt it is 0.2256 V at code 16.3 and rises to 0.2261 V at code 240.3, through 0.2257, 0.2258, 0.2259 and 0.2260 V at the inputs between. The same run gives 0.147 V at ss_cold, below the plan's window of 0.18 to 0.42 V, and 0.341 V at ff_hot (code 128.0); the ss_cold figure is on the pending list.

## Block benches

The leaf cells were sized on their own benches, which `signoff sim` runs from a configuration of their own. The main figures at tt, from the schematic:

| Bench | Figure | Value |
|---|---|---|
| dac_path | switch delay, MSB rise and fall | 0.127 and 0.178 ns |
| dac_path | on-resistance of the MSB switch, VREFP and VREFN side | 25.9 and 31.0 ohm |
| preamp | gain at VIN 0.10, 0.25 and 0.40 V | 5.82, 5.93 and 5.95 |
| preamp | -3 dB frequency, worst | 1.10 GHz |
| latch | decision at 2 mV, from the LCLK edge | 0.385 ns |
| latch | decision at 10, 3, 1, 0.3 and 0.1 mV | 0.322, 0.369, 0.412, 0.455 and 0.483 ns |
| comparator_clkgate | falling CLK to rising LCLK, pull-up 1 um | 0.20 ns (0.31 ns at ss_cold) |
| comparator_offset | comparator offset | +0.025 mV |
