# Loop timing

The loop must act within one clock period (2.5 ns): the count that the rising CLK edge sets reaches the ladder, VDAC and the preamplifier settle, the latch fires after the falling edge, and its decision must meet the setup of the direction flip-flop before the next rising edge. The direction flip-flop (sg13g2_dfrbp_2) and the eight sg13g2_mux2_2 cells that select the next ladder code and drive D7 to D0 are the kit's cells, simulated in transistors from the kit's SPICE netlists. The flip-flop's Q drives T itself: an up step always leaves t = 1 and a down step t = 0, and while the count holds at mid-scale (t = 0) the counter's running flag holds the flip-flop reset, at down. The rest of the counter runs in co-simulation.

## Budget at each corner

Every figure comes from the schematic, with the run `signoff sim benches/design.toml timing --corner CORNER`. The bench tracks a steady input at code 144.3, where the termination leg toggles every cycle, and prints the worse of two consecutive cycles. A lone direction flip-flop beside the loop gives its setup time at the same corner.

| Segment | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Rising CLK to T, the direction flip-flop's Q (ns) | 0.26 | 0.41 | 0.40 | 0.18 |
| T to the termination leg, through the switch cell (ns) | 0.12 | 0.22 | 0.26 | 0.09 |
| Leg to VDAC within 0.25 LSB (ns) | 0.33 | 0.42 | 0.44 | 0.30 |
| VDAC's residue when the latch fires (LSB) | 0.05 | 0.05 | 0.03 | 0.03 |
| Falling CLK to the latch edge, through the clock gate (ns) | 0.07 | 0.10 | 0.10 | 0.05 |
| Latch edge to CMP, decision and SR stage (ns) | 0.34 | 0.63 | 0.60 | 0.25 |
| CMP to the next rising CLK edge (ns) | 0.84 | 0.52 | 0.56 | 0.95 |
| Setup of the direction flip-flop (ns) | 0.08 | 0.14 | 0.14 | 0.08 |
| Period left (ns) | 0.76 | 0.38 | 0.42 | 0.87 |

The loop keeps at least 0.3 ns of the period for the drawn core's wiring at every corner. A carry's D lines still pass the multiplexers (about 0.74 ns from the rising edge at ss), so the clock gate's 4 um pull-up holds the latch edge until a carry's step has passed the preamplifier. With 8 um the latch fires 0.06 ns after the falling edge and the period left grows to 0.43 and 0.37 ns at ss_cold and ss_hot, but the count at code 208.3 runs a 2-LSB triangle at ss_hot; with 3 um ss_hot keeps only 0.28 ns.

## The co-simulation bridges

The counter's up and down state registers leave the co-simulation a clock-to-output after the edge, the kit's sg13g2_dfrbp_1 into a select input at typical process and the logic supply: 0.26, 0.20 and 0.17 ns at 1.08, 1.20 and 1.32 V. The direction path stays the later of the two at every corner (0.65 against 0.56 ns at ss, 1.08 V, -40 C), so the bridge does not set the loop delay. Every other bridge has 1 ps of delay and 50 ps edges.
