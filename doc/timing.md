# Loop timing

The loop must act within one clock period (2.5 ns): the count that the rising CLK edge sets reaches the ladder, VDAC and the preamplifier settle, the latch fires after the falling edge, and its decision must meet the setup of the direction flip-flop before the next rising edge. The direction flip-flop (sg13g2_dfrbp_2) and the nine sg13g2_mux2_2 cells that select the next state and drive the core are the kit's cells, simulated in transistors from the kit's SPICE netlists. The rest of the counter runs in co-simulation.

## Budget at each corner

Every figure comes from the schematic, with the run `signoff sim benches/design.toml timing --corner CORNER -j 1`. The bench tracks a steady input at code 144.3, where the termination leg toggles every cycle, and prints the worse of two consecutive cycles. A lone direction flip-flop beside the loop gives its setup time at the same corner.

| Segment | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Rising CLK to T, through the flip-flop and multiplexer (ns) | 0.47 | 0.74 | 0.73 | 0.33 |
| T to the termination leg, through the switch cell (ns) | 0.12 | 0.22 | 0.27 | 0.09 |
| Leg to VDAC within 0.25 LSB (ns) | 0.35 | 0.46 | 0.47 | 0.33 |
| VDAC's residue when the latch fires (LSB) | 0.09 | 0.14 | 0.18 | 0.13 |
| Falling CLK to the latch edge, through the clock gate (ns) | 0.12 | 0.17 | 0.17 | 0.09 |
| Latch edge to CMP, decision and SR stage (ns) | 0.37 | 0.73 | 0.71 | 0.27 |
| CMP to the next rising CLK edge (ns) | 0.76 | 0.35 | 0.37 | 0.90 |
| Setup of the direction flip-flop (ns) | 0.08 | 0.14 | 0.14 | 0.08 |
| Period left (ns) | 0.68 | 0.21 | 0.23 | 0.82 |

The loop keeps 0.3 ns of the period for the drawn core's wiring. The slow corners leave 0.21 and 0.23 ns, so they miss that margin on the schematic, and this is on the pending list. The latch's larger hold devices and lower SET and RST threshold took 0.10 ns off the decision at ss_hot; at ss_cold it is unchanged. The latch edge is held by the clock gate's 2 um pull-up, because at the slow corners the termination step needs until about 1.3 ns after the rising edge to pass the preamplifier. A faster edge makes the comparator repeat its previous decision there.

## The co-simulation bridges

The counter's up and down state registers leave the co-simulation a clock-to-output after the edge, the kit's sg13g2_dfrbp_1 into a select input at typical process and the logic supply: 0.26, 0.20 and 0.17 ns at 1.08, 1.20 and 1.32 V. The direction path stays the later of the two at every corner (0.65 against 0.56 ns at ss, 1.08 V, -40 C), so the bridge does not set the loop delay. Every other bridge has 1 ps of delay and 50 ps edges.
