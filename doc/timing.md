# Loop timing

The loop must act within one clock period (2.5 ns): the count that the rising CLK edge sets reaches the ladder, VDAC and the preamplifier settle, the latch fires after the falling edge, and its decision must meet the setup of the direction flip-flop before the next rising edge. The direction flip-flop (sg13g2_dfrbp_2) and the eight sg13g2_mux2_2 cells that select the next ladder code and drive D7 to D0 are the kit's cells, simulated in transistors from the kit's SPICE netlists. The flip-flop's Q drives T itself: an up step always leaves t = 1 and a down step t = 0, and while the count holds at mid-scale (t = 0) the counter's running flag holds the flip-flop reset, at down. The rest of the counter runs in co-simulation.

## Budget at each corner

Every figure comes from the schematic, with the run `signoff sim benches/design.toml timing --corner CORNER`. The schematic carries the drawn core's wiring: cap_cpara on every net of the preamplifier, latch and clock gate at the drawn core's budget (5 fF on each latch net, 8 fF on OUTP, OUTN, O1N and O1P, 10 fF on LCLKB, 5 fF of LCLK in the latch and 5 fF in the clock gate), and on every net of the switches at the values of the drawn switches. The bench tracks a steady input at code 144.3, where the termination leg toggles every cycle, and prints the worse of two consecutive cycles. The slow corners' columns come from runs with the step path's direction buffer and the flow's state delays (section The co-simulation bridges); the tt and ff_hot columns from runs before them. A lone direction flip-flop beside the loop gives its setup time at the same corner.

| Segment | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Rising CLK to T, the direction flip-flop's Q (ns) | 0.28 | 0.44 | 0.43 | 0.20 |
| T to the termination leg, through the switch cell (ns) | 0.24 | 0.45 | 0.55 | 0.18 |
| Leg to VDAC within 0.25 LSB (ns) | 0.43 | 0.58 | 0.60 | 0.35 |
| VDAC's residue when the latch fires (LSB) | 0.08 | 0.19 | 0.23 | 0.10 |
| Falling CLK to the latch edge, through the clock gate (ns) | 0.12 | 0.17 | 0.18 | 0.09 |
| Latch edge to CMP, decision and SR stage (ns) | 0.41 | 0.73 | 0.70 | 0.29 |
| CMP to the next rising CLK edge (ns) | 0.73 | 0.34 | 0.37 | 0.87 |
| Setup of the direction flip-flop (ns) | 0.08 | 0.14 | 0.14 | 0.08 |
| Period left (ns) | 0.65 | 0.20 | 0.23 | 0.79 |

This budget is the termination leg's step. A carry of the upper bits is not in it, and at the slow corners such a carry has not settled when the latch fires.

On the termination leg's step the loop keeps at least 0.2 ns of the period at both slow corners with the wiring of the drawn core in the schematic. The switches' drawn wiring slows the termination leg most: its VREFP side turns on only once GATEP is near the supply. A carry's D lines still pass the multiplexers (about 0.74 ns from the rising edge at ss), so the clock gate's 4 um pull-up delays the latch edge to give a carry's step more time. With 8 um the count at code 208.3 ran a 2-LSB triangle at ss_hot, and with 3 um ss_hot kept too little of the period (both before the wire loads).

## On the extraction

The same bench runs on the extracted core with `signoff sim benches/core.toml timing --corner CORNER`, where the core names TERM, LCLK and VDDX for its probes. With the step path's direction buffer (section The logic through the stock flow) and the flow's state delays:

| Segment | ss_cold | ss_hot |
|---|---|---|
| Rising CLK to T (ns) | 0.42 | 0.41 |
| T to the termination leg (ns) | 0.34 | 0.41 |
| Leg to VDAC within 0.25 LSB (ns) | 0.54 | 0.56 |
| VDAC's residue when the latch fires (LSB) | 0.12 | 0.15 |
| Falling CLK to the latch edge (ns) | 0.13 | 0.14 |
| Latch edge to CMP (ns) | 0.65 | 0.66 |
| CMP to the next rising CLK edge (ns) | 0.47 | 0.45 |
| Setup of the direction flip-flop (ns) | 0.14 | 0.14 |
| Period left (ns) | 0.33 | 0.31 |

## The co-simulation bridges

The counter's up and down state registers leave the co-simulation when they reach the selects in the routed logic: the benches take 0.34, 0.21 and 0.11 ns after the clock point by the logic supply (1.08, 1.20 and 1.32 V), the flow's figures at its slow, typical and fast corners before the selects took a copy of the state registers of their own. The present flow times them at 0.31, 0.19 and 0.08 ns (Results below), so the benches carry a little more delay there than the routed logic has. The direction path, in transistors, stays the later of the two at every corner (0.65 ns at ss, 1.08 V, -40 C), so the bridge does not set the loop delay. Every other bridge has 1 ps of delay and 50 ps edges.

The benches clock the core's clock gate and the step path from one node, which stands for the leaf of the logic's clock tree that both take in the flow; the flow's two insertion delays differ by 2 ps at either corner. T carries the core's input, the direction buffer (spice/tadc_step.spice) and 10 fF of route, as in the routed logic.

## The logic through the stock flow

`make flow` (or `python3 flow/run.py`) synthesises the logic (tadc_digital, the tracking logic and the calibration machine, the top named by FLOW_TOP in flow/config.mk), places and routes it with the kit's stock OpenROAD flow at 400 MHz, and times the routed design at the slow (1.08 V, 125 C), fast (1.32 V, -40 C) and typical (1.2 V, 25 C) Liberty corners, each in its own session, with the extracted parasitics of the route and a 5 % derate, early and late. It works in build/flow (in the run's folder under signoff) and took 5 min 16 s on 2 cores, 4 min 21 s of it in routing (`make flow` in this checkout). The core's ports, CODE and VALID leave the block on its right edge, the clock, PD and the calibration's ports on its left (flow/pins.tcl), so that the counter sits compact between the core's ports and CODE's. The flow keeps the step path's cells (the direction flip-flop, its buffer into the counter and the eight selects) and the nets from them to the ports as instantiated, and keeps the selects' copy of the state registers (`tadc_state_copy`) as a module of its own, which synthesis would otherwise merge with the counter's work registers.

### Clock point

The core's CLK is a leaf of the logic's clock tree. The logic has an output, core_clock, that the flow joins after clock tree synthesis to the net that clocks the direction flip-flop, so the latch edge and the count take their clock at one point. The calibration machine's clock passes through the kit's clock gate (sg13g2_lgcp_1, section Clock gate in Logic), which the tree builder treats as a sink of its own: it builds one tree for the 123 registers on the free clock and one behind the gate for the machine's 234, and balances the two by adding delay buffers to the free tree, so every register, the direction flip-flop too, takes its clock about 0.97 ns after CLK at the slow corner. The trees have a fan-out of at most 8 (CTS_CLUSTER_SIZE) and a buffer at least every 200 um from the root (CTS_BUF_DISTANCE). The step's ports and CMP are timed from the clock's arrival at the direction flip-flop (SDC -reference_pin), so the insertion delay drops out of the loop's own budget and only moves the whole loop against the input clock. The 5 % derate does not: the latest and the earliest arrival at the clock point differ by a tenth of the insertion delay, which the path from CMP to the direction flip-flop pays.

### Constraints

| Port | Constraint | Reason |
|---|---|---|
| clk | 2.5 ns | 400 MHz |
| cmp | 0.90 ns (max) and 0.38 ns (min) after the falling edge at the clock point | clock gate and latch decision at ss_cold (0.17 + 0.73 ns) and at ff_hot (0.09 + 0.29 ns), section Budget at each corner (schematic) |
| d[7:0], t | by 0.90 ns after the rising edge at the clock point, and not before the previous latch instant | the loop's budget leaves 0.60 ns before the latch fires 0.25 ns after the falling edge |
| code[9:0], valid | 1.0 ns output delay, 0 ns hold | the user's register gets 40 % of the period |
| pd | one period, no hold check | asynchronous; every register that it resets holds its reset value until the synchroniser releases the count |

Every output carries 10 fF, the benches' estimate of the route to the core, and every input is driven by sg13g2_buf_4.

### Results

From `signoff sim signoff/tadc.toml flow --corner tt --samples 0 -j 1`, which runs `make flow`'s script, on the routed tadc_digital with its extracted parasitics (layout). Each timing figure is taken with the 5 % derate: the latest arrival at the slow and typical corners and the earliest at the fast one.

| Figure | Slow | Fast | Typical |
|---|---|---|---|
| Routing violations | 0 | | |
| Worst setup slack (ns) | 0.000 | 0.000 | 0.000 |
| Worst setup slack at a flip-flop or port (ns) | 0.001 | 0.24 | 0.18 |
| Worst hold slack (ns) | 0.198 | 0.086 | 0.122 |
| Insertion delay to the direction flip-flop (ns) | 0.966 | 0.425 | 0.647 |
| Insertion delay to the core's clock port (ns) | 0.966 | 0.425 | 0.648 |
| D7 to D0 and T at the ports, after the clock point (ns) | 0.794 | 0.154 | 0.507 |
| Direction into the selects, after the clock point (ns) | 0.407 | 0.164 | 0.263 |
| State register's clock-to-output at its select (ns) | 0.326 | 0.106 | 0.207 |
| State register at its select, after the clock point (ns) | 0.308 | 0.083 | 0.190 |
| Pin load on T besides the core (fF) | 3.30 | 3.87 | 3.55 |

Setup is met at every corner. The worst setup slack, 0.000 ns, is that of the SELECT latch: SELECT arrives while the latch is open, so the latch lends the difference to the path on into CORR. Of the flip-flops and ports, the tightest at the slow corner are the counter's work register down_work[7] (0.001 ns), the selects' copy of the down state (0.009 to 0.07 ns) and CMP into the direction flip-flop (0.08 ns, mostly the derate's share of the insertion delay); at the fast and typical corners it is CMP into the direction flip-flop. The tracking logic's paths from the last direction through the code's adder, -0.26 ns in an earlier flow, hold no adder: the counter forms both next states and both reversal codes' low halves from registers, and the direction drives only the last select (Logic). The tightest hold is the calibration's add_min flag at every corner. SELECT passes a latch that is open while CLK is high, because CORR's clock comes about 1 ns after CLK and SELECT may change as early as the edge (Logic, section Clock gate).

The step reaches the core's inputs 0.11 ns inside its 0.90 ns budget at the slow corner; no Liberty covers 1.08 V at -40 C, so ss_cold stays with the transistor benches. The direction arrives at the selects last at every corner. Before the copy, each state register also fed the counter's next-state and low-half sums for both directions, and reached the selects 0.54 ns after the clock point at the slow corner, later than the direction (0.42 ns); the copy drives the selects alone and brings that to 0.31 ns (Design failures).

T is the direction flip-flop's Q and carries the core's input and one sg13g2_buf_4 (3.3 fF at the slow corner), through which the counter takes the direction, and 3.8 fF of wire within the block. The benches carry the same buffer (spice/tadc_step.spice). The D lines carry only their wire within the block: 5.8, 2.1, 3.8, 3.3, 2.7, 5.2, 6.3 and 7.0 fF for D7 to D0. The benches' 10 fF on each line stands for these and the route to the core.

### Power

The logic's power at the typical Liberty corner (1.2 V, 25 C) and 400 MHz, from OpenROAD's report_power on the routed design, is 7.07 mW while it tracks with the calibration machine idle, and 16.43 mW while the machine calibrates. Both figures assume CMP toggling every cycle (a steady one-LSB triangle), PD low, SELECT at OpenSTA's default of one transition in ten cycles, and OpenSTA's propagation of these through the logic. The idle figure holds CAL low and the clock gate's enable low, so no clock passes the gate; the calibrating one holds CAL high and the enable high. Before the gate the logic took 13.3 mW at the same corner, with CAL too at one transition in ten cycles, most of it the clock into the machine's flip-flops, which then ran while CAL was low. Of the idle 7.07 mW, 2.91 mW is in the sequential cells and 3.26 mW in the clock tree, its balancing delay buffers included. The selects' copy of the state registers raised the idle figure from 5.38 mW: 0.43 mW in its 18 flip-flops, 1.12 mW in a clock tree that the tree builder rebuilt with them and 0.15 mW in the logic.
