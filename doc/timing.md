# Loop timing

The loop must act within one clock period (2.5 ns): the count that the rising CLK edge sets reaches the ladder, VDAC and the preamplifier settle, the latch fires after the falling edge, and its decision must meet the setup of the direction flip-flop before the next rising edge. The direction flip-flop (sg13g2_dfrbp_2) and the eight sg13g2_mux2_2 cells that select the next ladder code and drive D7 to D0 are the kit's cells, simulated in transistors from the kit's SPICE netlists. The flip-flop's Q drives T itself: an up step always leaves t = 1 and a down step t = 0, and while the count holds at mid-scale (t = 0) the counter's running flag holds the flip-flop reset, at down. The rest of the counter runs in co-simulation.

## Budget at each corner

Every figure comes from the schematic, with the run `signoff sim benches/design.toml timing --corner CORNER`. The schematic carries the drawn core's wiring: cap_cpara on every net of the preamplifier, latch and clock gate at the drawn core's budget (5 fF on each latch net, 8 fF on OUTP, OUTN, O1N and O1P, 10 fF on LCLKB, 5 fF of LCLK in the latch and 5 fF in the clock gate), and on every net of the switches at the values of the drawn switches. The bench tracks a steady input at code 144.3, where the termination leg toggles every cycle, and prints the worse of two consecutive cycles. A lone direction flip-flop beside the loop gives its setup time at the same corner.

| Segment | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Rising CLK to T, the direction flip-flop's Q (ns) | 0.28 | 0.44 | 0.43 | 0.20 |
| T to the termination leg, through the switch cell (ns) | 0.24 | 0.44 | 0.54 | 0.18 |
| Leg to VDAC within 0.25 LSB (ns) | 0.43 | 0.57 | 0.60 | 0.35 |
| VDAC's residue when the latch fires (LSB) | 0.08 | 0.19 | 0.22 | 0.10 |
| Falling CLK to the latch edge, through the clock gate (ns) | 0.12 | 0.17 | 0.18 | 0.09 |
| Latch edge to CMP, decision and SR stage (ns) | 0.41 | 0.73 | 0.70 | 0.29 |
| CMP to the next rising CLK edge (ns) | 0.73 | 0.35 | 0.37 | 0.87 |
| Setup of the direction flip-flop (ns) | 0.08 | 0.14 | 0.14 | 0.08 |
| Period left (ns) | 0.65 | 0.21 | 0.23 | 0.79 |

The loop keeps at least 0.2 ns of the period at both slow corners with the wiring of the drawn core in the schematic. The switches' drawn wiring slows the termination leg most: its VREFP side turns on only once GATEP is near the supply. A carry's D lines still pass the multiplexers (about 0.74 ns from the rising edge at ss), so the clock gate's 4 um pull-up holds the latch edge until a carry's step has passed the preamplifier. With 8 um the count at code 208.3 ran a 2-LSB triangle at ss_hot, and with 3 um ss_hot kept too little of the period (both before the wire loads).

## The co-simulation bridges

The counter's up and down state registers leave the co-simulation a clock-to-output after the edge, the kit's sg13g2_dfrbp_1 into a select input at typical process and the logic supply: 0.26, 0.20 and 0.17 ns at 1.08, 1.20 and 1.32 V. The direction path stays the later of the two at every corner (0.65 against 0.56 ns at ss, 1.08 V, -40 C), so the bridge does not set the loop delay. Every other bridge has 1 ps of delay and 50 ps edges.
