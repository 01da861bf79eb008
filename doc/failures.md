# Design failures

Each failure met while designing tadc, with its cause and its fix. Every figure comes from the schematic, at tt unless another corner is named, on the bench that each section names.

## Ladder and switches

Figures from the benches dac_path, dac_switch and dac_length.

**Two stack nodes shared one name.** Two internal nodes of the switch cell were both labelled STACKN, which joined a driver's PMOS stack to another inverter's NMOS stack. The path drew 564 uA from VDDA and moved the levels. Every stack node now has its own name.

**Long driver chains were slow.** Drivers of four and five stages with a NOR break-before-make took 0.35 ns from D to the leg at tt, beyond the 0.25 ns budget at ss. The drivers are now one and two stages straight from D. The VREFN side closes about 0.1 ns before the VREFP side opens on a falling MSB, which draws a short 2.2 mA pulse from VREFP; a break-before-make stage removed the overlap but slowed the termination leg's fall to 185 ps, so it was dropped.

**Narrow single fingers did not scale over corners.** Switches of one narrow finger scaled differently from wide ones, and bit 1 was 21 % off its binary weight at ss_cold. Bits 1 to 7 now use fingers of constant width.

**The smallest legs switched less linearly than their small-signal resistance.** Bit 0 and the termination leg, at about 4 kohm of switch, gave weights of 1.075 and 1.13 at tt. Their widths were trimmed to 0.8 times the binary value (bit 1 to 0.93, bit 2 to 0.98) from a fit to the simulated levels.

**A 2 % rule on the on-resistance difference was too loose.** With binary-scaled switches the ladder moves about 0.045 LSB for each ohm of difference between the MSB's VREFP and VREFN sides, so 2 % of R (30 ohm) would cost more than 1 LSB. The MSB difference is held to about 6 ohm at every corner, with the sign balanced across corners.

**The bench's reference resistors cost a third of an LSB.** The 5 ohm in series with each reference carries a current that changes with code by up to 110 uA, which bends the transfer curve by about 0.35 LSB of INL at tt, more than the plan's 0.2 LSB for the reference drop. The resistors stay in the benches, because a board has them; the figure is carried in the dc error budget.

## Ladder settling at the latch instant

Figures from the benches ladder (`signoff sim signoff/tadc.toml ladder --corner CORNER --samples 0`) and dac_path. The latch fires 0.70 ns after D at ss_cold and ss_hot, 0.90 ns at tt and 1.00 ns at ff_hot.

**A mid-scale carry had not settled when the latch fired.** With 1516 ohm units the carry (127,1) to (128,1) read 2.6 LSB off 0.95 ns after D at ss_cold, and about 10 LSB at 0.70 ns. The rppd body capacitance is fixed by the matching area (229 um2 in the MSB sections), so only the resistance could fall. The unit is now 894 ohm (8.2 x 27.95 um, lower sections 5.8 x 19.69 um) and the switches are 1.7 times wider, so the on-resistance ratio holds. Bench ladder, ss_cold.

**Falling legs lagged rising ones.** A falling D reaches the gates through the stacked PMOS of the input stages, and the VREFN side closed before the VREFP side opened, so at ss_cold bits 6 to 4 fell 60 to 80 ps after the MSB rose, and VDAC read high at the carry. The upper bits' input stages (wx) are now stronger, and the MSB's is the weakest of them, which moves its leg about 90 ps after the others in both directions: the MSB reaches VDAC through one 2R, the lower bits diffuse through the ladder. Bench ladder, ss_cold and ss_hot.

**A 758 ohm unit raised the DNL to 0.44 LSB.** The ladder's reference current doubles when the unit halves, and the 5 ohm in series with each reference moves VREFN by 0.5 mV as soon as the termination leg switches at code 0. The unit went back up to 894 ohm, the highest that still settles the carry within 0.5 LSB at ss_hot. Bench ladder, tt.

**Narrow single fingers made the lowest bits heavy.** At 758 ohm, bits 0 and T kept the old trim (0.3 um single fingers on the VREFN side) and read 1.42 times their binary weight, bit 1 1.30 and bit 2 1.17, from the ladder bench's levels at tt. Every bit now uses fingers of one width (0.38 um VREFN side, 1.06 um VREFP side) in binary counts, and no trim remains. Bench ladder, tt.

**VDDX droops at a carry.** The wider switches draw more gate charge from the header's supply: VDDX droops by 87 mV at tt and 61 mV at ss_cold at a mid-scale carry (44 mV before), and recovers in about 1 ns. The VREFP side, with about 0.1 V of overdrive at ss, follows it, which leaves a slow tail of about 0.15 LSB in the carry residue at tt and ff_hot. It is within the target; more decoupling on VDDX would remove it, and the header is not part of this work. Bench dac_path, tt and ss_cold.

**The schematic's wire loads on the leg nets were far below the drawn ones.** The ladder schematic estimates 5 fF on each LEG net and 4 fF on each ladder node. A Magic extraction of the drawn DAC (header, switches and ladder, capacitance only) found several times that on every leg net, most on LEG7 and LEG6 from finger coupling to VREFP and VREFN, and on the small switches from long leg wires. The ladder bench on the extracted DAC then left a mid-scale carry several times further from settled at the latch instant at ss_cold than the schematic does; the static levels were unchanged. These runs used a configuration outside the project, so no committed command makes their figures yet. The schematic's estimates must rise to the drawn values, and the small switches and the leg wires be sized again.

## Comparator

Figures from the benches preamp, latch and comparator_offset, with the bias and the header replaced by the stand-ins those benches describe.

**A single-stage preamplifier had a -0.95 mV offset.** The latch kicks the preamplifier outputs in common mode, the kick reaches both inputs through Cgd, and the unequal source impedances (5 kohm on VIN, 1.5 kohm on VDAC) turn it into a differential error. A second gain stage isolates the inputs, and the offset fell to about 0.03 mV at tt. The two stages draw 111 uA, above the 0.12 mW allocation.

**Clear transistors on CMP made a memory effect.** NMOS devices gated by the StrongARM outputs pulled CMP and CMPB low to speed the falling edge. Their gate load depended on the stored state and gave a band of +-0.35 mV in which the comparator favoured the opposite of its last decision. They were removed and the NAND stack widened.

**The PMOS StrongARM regenerates slowly at ss, -40 C.** At 1.08 V and -40 C the cross-coupled NMOS sit near threshold at the output common mode. Lengthening them to 0.35 um helped a little; other sizes made no difference. The 2 mV decision takes 0.64 to 0.65 ns at both slow corners against the 0.55 ns budget. This stays open for the corner work.

**A three-stage clock gate was too slow.** NOR plus two inverters took 0.16 ns at ss. A single NOR driving the latch's own clock inverter takes about 0.06 ns.

## Comparator at the slow corners

Figures from the benches latch, preamp, comparator_clkgate and comparator_offset as they now stand: the real tadc_bias, VDAC stepping 1.0 ns after the rising CLK edge, and decision times from the falling CLK edge.

**The preamplifier's common mode followed the PTAT bias.** The bias current runs 5.4 uA a unit at ss_cold and 15.6 uA at ff_hot, so resistive loads to VSSA gave 0.147 to 0.341 V (preamp, which the ideal 10 uA stand-in had hidden at 0.228 V). The second stage's loads now also reach up to the supply (4 kohm down, 52 kohm up), which adds a nearly constant share of VDDA: 0.207 V at ss_cold to 0.398 V at ff_hot.

**The pull-ups drew 43 uA in power-down.** Tied to VDDA, the new pull-ups kept a path to VSSA with PD high (preamp, i_preamp_pd_ua at tt). They now hang from TAIL, behind MPD, and the power-down current is 0.94 uA at ff_hot.

**The preamplifier settled too slowly for a step at 1.0 ns.** Two 1 GHz poles left about a third of the last cycle's opposite input when the latch fired 0.4 ns after the step, and the first 2 mV cycle after a 10 mV one decided wrong (latch, ss_cold). Twenty-four tail units with loads of 3.3 and 3.7 kohm raise the poles to 2.4 and 2.6 GHz at ss.

**The StrongARM stalled in mid-supply at 1.08 V and -40 C.** Its winner took 0.34 ns from 0.3 to 0.8 V, because the four-high stack leaves the cross-coupled pair below threshold (latch alone, ss_cold); wider or longer cross-coupled devices only slowed the common-mode rise. A double-tail latch, whose second stage starts from VDDA with 0.3 um NMOS (threshold 0.34 V at ss_cold against 0.45 V at 0.13 um), decides 1 mV at the latch input in 0.75 ns against 0.93 ns.

**Kickback through unequal source impedances gave +0.09 mV.** With 1.5 kohm on VIN in place of 5 kohm the offset fell to 0.01 mV (comparator_offset, ss_cold), so the input pair's turn-on charge, not the cells' asymmetry, was the cause. Two 0.75 um PMOS gate capacitors from each latch input to the rising LCLK cancel it to within 0.025 mV at every corner; the capacitor on the falling LCLKB made it worse.

**The clock gate's 1 um pull-up set the latch edge.** It put LCLK 0.31 ns after the falling CLK edge at ss_cold and made the latch edge depend on one weak device. The pull-up is back at 8 um: the latch's LCLKB falls 0.13 ns after the CLK edge at ss_cold (comparator_clkgate).

## Comparator with the core's clock gate

Figures from the benches latch and comparator_offset with the clock gate at the core's 2 um pull-up (`signoff sim benches/design.toml BENCH --corner CORNER -j 1 --samples 0`). The latch bench now also times a small input after 0.8 mV of the opposite sign, as the steady triangle has it, and times CMP from the latch edge as well as from the falling CLK edge.

**The SR stage glitched when both outputs dipped.** Both second-stage outputs fall to the cross-coupled pair's common mode (about 0.46 V at ss_hot) before they part. The 2u/0.5u inverters behind them switch at about 0.6 VDDA, so both SET and RST rose, SETB and RSTB fell together and drove CMP and CMPB high; CMP could fall only once the loser had recovered to about 1.0 V. A negative decision at 0.35 mV after 0.8 mV took 0.83 ns from the latch edge at ss_hot, 0.3 ns more than the positive one (latch, ss_hot). The inverters are now 1.5u/1u: the dip lifts SET and RST only part way, and the negative decision takes 0.73 ns.

**The second stage started regenerating at the bottom of its dip.** DN and DP rise from 0 to VDDA in about 0.15 ns, the 2u hold devices let go at once, and the outputs reached the common mode with 2 to 5 mV between them, where the cross-coupled pair regenerates with a time constant of about 80 ps at ss_cold. The hold devices are now 4u, which holds the outputs higher while the difference builds. A weaker first-stage tail (MT1 4u) gained another 0.02 ns at ss_cold but moved the offset from 0 to -0.1 mV at ff_hot (comparator_offset, ff_hot), so MT1 stays at 8u. Shorter cross-coupled NMOS (0.2 um) helped only at ss_hot (0.69 against 0.83 ns) and slowed ss_cold.

**Two faster SR stages were tried and not kept.** PMOS pull-ups on CMP and CMPB driven straight from OUTB and OUTA (one gate to CMP) decided 0.35 mV after 0.8 mV in 0.65 ns at ss_cold, but their gate load follows the stored state: comparator_offset gave a hysteresis of -0.3 to -0.8 mV at tt, ss_cold and ss_hot, a band in which the comparator favours the opposite of its last decision. NMOS set and reset devices driven by SET and RST, with weak keepers (one gate less on the falling path, no NAND stack), gave 0.67 and 0.57 ns at ss_cold and ss_hot against 0.75 and 0.88 ns for the NAND stage at the same sizes: 0.08 ns at ss_cold is below the 0.1 ns that a change of topology must buy at both slow corners, so the NAND stage stays.

**The 8 um clock gate hid an offset at ss_hot.** With the core's 2 um pull-up, LCLK rises about 0.1 ns before LCLKB falls, the rising-LCLK gate capacitors MK1 and MK2 no longer cancel the input pair's turn-on kick, and comparator_offset gives -0.11 mV at ss_hot before and after this work (within 0.025 mV with 8 um). MK1 and MK2 from 0.25 to 1.5 um move it by 0.06 mV at most. It stays open.

**A small input after a larger opposite one decides wrong.** 0.1 mV after 0.8 mV of the opposite sign decides like the previous cycle at every corner, tt included (latch). The VDAC step moves the input pair's common source, VIN follows it through the gate and n-well capacitance of M1 (0.21 mV for a 0.9 mV step, 23 %), and returns through the 5 kohm source in about 0.3 ns; at the latch edge the preamplifier output still carries about a fifth of the previous cycle's input. With 1 kohm on VIN it still failed, so the preamplifier's own lag matters as well. It stays open: it needs a faster preamplifier or a later latch edge.

## Bias

Figures from the benches bias and bias_cycle.

**The start-up overshot.** With 32/0.5 um NMOS, a 1/0.13 um start-up device and a 0.5 um sense device, the bias current overshot by 86 % at ff, 125 C and took 39 ns at ss, -40 C, because the start-up was strong and switched off slowly. Halving the NMOS to 16 um and widening the sense device to 1 um removed the overshoot.

**The start-up leaked or was slow.** A start-up device of 1/0.13 um leaked 13 nA once running at ff, 125 C; at 1/0.5 um its kick fell to 11 uA and ss, -40 C slowed to 42 ns. The device is now 4/0.5 um: 4.6 nA and 31 ns, with the ten-unit load that the bench then had.

**The eight M2 units would leak 5 uA in power-down.** An off-current sweep at ff, 125 C gave about 40 nA/um for these NMOS. A switch in series with their drains, off in power-down, keeps the bias within its 0.2 uA allocation.

**The bias benches loaded fewer than half of the preamplifier's tail units.** The bias and bias_ramp benches loaded VBP with ten unit PMOS, while the preamplifier's two tails hold 24. With both tails as drawn (60/0.5 um in 12 fingers each), the bias settles 41.4 ns after the release at tt and 57.8 ns at ss, -40 C, against 20.2 and 31.2 ns with ten units, so the 16-cycle hold ends before the bias has settled at ss (row bias_before_hold, 45 ns). After a 1 us VDDA ramp with PD low it settles 104.8 ns after the ramp ends at ss, -40 C, where it had settled before the end (row bias_ramp_start, 100 ns). With PD low nothing discharges START_GATE, which MQ charges along with VDDA, so the start-up device gets almost no gate drive and the loop grows mostly from its own leakage. The benches now load both tails (`signoff sim signoff/tadc.toml bias bias_ramp --corner tt,ss_cold,ss_hot,ff_hot`). The circuit is unchanged, because the wake rows meet their limit with the bias as it is, and both rows are on the pending list.

## Loop

Figures from the benches dc and comparator_clkgate.

**The co-simulated logic acted two periods late.** d_cosim delays its outputs by 1 ns unless told otherwise, and with the 0.40 ns clock-to-output buffers behind it the count moved 1.4 ns after the rising edge, in the middle of the latch's evaluation. Each decision then acted one period late and the steady triangle grew to 3 LSB (79 to 82 for an input at code 80.3, run dc at tt), while the mean code stayed within 0.3 LSB of ideal. The project's row dc_triangle caught it. d_cosim now carries the 0.40 ns itself, and no other delay sits between the logic and the core.

**The count overshot on arrival and then cycled through a carry.** With the latch edge 0.04 ns after the falling clock edge, the ladder had not settled from the carries of a descending count when the latch fired, so at an input of code 48.3 or 80.3 the count arrived from above, stepped one code too far, and then cycled 79, 80, 81, 80 with a five-bit carry every second step, whose own residue kept the wrong decision alive (triangle 2 LSB, runs dc at tt). A steady input far from such a carry toggled only the termination leg and was unaffected. The clock gate's pull-up was narrowed from 8 um to 1 um, which moves the latch edge from 0.04 to 0.20 ns after the falling clock edge at tt (0.06 to 0.31 ns at ss, -40 C, bench comparator_clkgate), within the 0.3 ns later edge that the loop timing allows; every dc input at tt then gives a one-LSB triangle.

**The co-simulated state registers made a select glitch at the fast corner.** The counter's up and down states first left the co-simulation 0.33 ns after the clock edge at every corner, the slowest clock-to-output of the kit's sg13g2_dfrbp_1 (ss, 1.08 V, -40 C). At ff_hot the direction flip-flop, in transistors, switches its selects after about 0.15 ns, so for about 0.2 ns the multiplexers passed the other old state to the core. The loop then acted one period late at code 128.3 (count 127, 128, 129, 128, run dc at ff_hot) and at 144.3 (bench timing at ff_hot). The bridge delay now follows the logic supply at typical process (0.26, 0.20 and 0.17 ns at 1.08, 1.20 and 1.32 V), which keeps the real order of the two paths, and the loop tracks in a one-LSB triangle at ff_hot.

**The latch fired before the termination step had passed the preamplifier.** With the comparator's 8 um clock-gate pull-up, the latch fired 0.06 ns after the falling CLK edge, 1.31 ns into the period. At the slow corners the termination leg switches about 0.9 ns after the rising edge (0.74 ns through the step path's cells, 0.15 to 0.22 ns through the switch), and VDAC is within 0.25 LSB only about 0.45 ns later, so the preamplifier still carried part of the previous cycle's larger, opposite input. The comparator then repeated its last decision at 0.3 to 0.5 LSB, and the count ran 143, 144, 145, 144 at code 144.3 (runs dc at ss_cold and ss_hot). A 2 um pull-up holds the latch edge to 0.17 ns after the falling edge at ss_cold, and code 144.3 then holds a one-LSB triangle at both slow corners (3 um still fails at ss_cold). The period left at ss_cold falls to 0.21 ns (bench timing), below the 0.3 ns kept for the drawn core's wiring, and inputs whose comparator input falls under about 0.35 mV after the ladder's static error still miss (code 240.3 at 2 LSB, code 128.0 at 4 LSB, at both slow corners). These stay on the pending list.

## Measurement

**A bump on a driven D line read as a whole code.** The cycle record summed the D lines as voltages weighted by their bits. Once the multiplexers of the step path drove the core in transistors, a 10 mV bump on D7 at the release of power-down read as 0.8 LSB, and post.py refused the record (run dc at tt, code 144.3). The record now decodes each line at half the logic level, as the logic does.

## Loop at the slow corners

Figures from the benches timing and dc.

**The termination bit passed a multiplexer.** T took 0.74 ns from the rising CLK edge at both slow corners: the direction flip-flop's Q_N into nine selects, then the select path of sg13g2_mux2_2 (bench timing). A steady input toggles only T, so this was the loop's critical path, and the latch edge had to wait for it. An up step always leaves t = 1 and a down step t = 0, and the hold state has t = 0, so T is now the flip-flop's Q, with the flip-flop held reset by the counter's running flag while the count holds. Clock to T fell to 0.41 and 0.39 ns at ss_cold and ss_hot, and the period left grew from 0.21 and 0.13 ns to 0.33 and 0.28 ns with the latch edge held by a 3 um pull-up (0.31 ns at ss_hot with the 4 um pull-up that the core now has). A first try, T from a NOR of Q_N and the up state's t, gained only 0.13 ns, because the NOR's stacked pull-up made a slow rising edge.

**Steady inputs next to a level still run a 2-LSB triangle.** With the faster T, codes 112.3 and 240.3 hold one LSB at ss_cold, 240.3 and 208.3 at ss_hot, but code 16.3 runs 15, 16, 17, 16 at both slow corners and 112.3 runs 111 to 113 at tt (runs dc). The ladder bench gives the same level for both forms of each code, (n, 1) and (n + 1, 0), within 0.04 LSB, so the redundant count is not the cause. At ss_hot the level of code 16 sits 0.02 LSB below the input once the references' 5 ohm drop is counted, and the VIN node, behind its 5 kohm, moves by 0.1 to 0.4 LSB at the latch instant with the count's last step, so the comparator decides a state-dependent input near zero and repeats its last decision. This stays open with the comparator's work.

**A filter capacitor on VIN made the triangle wander.** About 1 pF (cap_cmim, 26 x 26 um) from VIN to VSSA inside the core was meant to hold the coupled steps and the latch's kick on VIN to a few hundredths of an LSB. The kick then averaged into a slow shift of VIN through the 5 kohm (time constant 5 ns), and the count wandered: code 16.3 ran a 3-LSB triangle at ss_cold and code 112.3 a 2-LSB triangle with a mean error of 0.58 LSB at tt (runs dc). The capacitor was removed.

**Wider switches for the lowest bits broke the ladder's binary balance.** Bits 0 and 1 and the termination leg at four fingers, instead of one, two and one, raised the ladder's worst DNL at tt from 0.39 to 0.93 LSB, at the carries of the three lowest bits (bench ladder, tt and ss_hot, no mismatch). The switch widths stay binary.

**The resized latch and the 4 um latch edge leave four dc inputs and code 128.0 at tt.** With the latch's hold devices at 4 um and its SR inverters at 1.5/1 um, the period left is 0.38 and 0.42 ns at ss_cold and ss_hot (bench timing). The dc runs then hold one LSB at 27 of the 32 inputs of tt, ss_cold and ss_hot; codes 16.3 and 48.3 at ss_cold, 208.3 at ss_hot and 112.3 at tt run 2 LSB, and code 128.0 runs 4 LSB at tt while it holds one LSB at both slow corners. The remaining cause is the comparator's memory: VIN follows a VDAC step through the input pair's gate and n-well capacitance by about 23 %, and a decision of 0.1 mV after 0.8 mV of the other sign goes wrong at every corner (bench latch).

## Comparator with the drawn core's wire loads

Figures from the design bench timing (`signoff sim benches/design.toml timing --corner CORNER`), schematic.

**The comparator's sizes did not survive the drawn core's wiring.** The preamplifier, latch, clock gate and switch schematics carried no wire estimate, so the period left at the slow corners (0.38 ns at ss_cold) was measured with 0 fF on every regenerating, SR and preamplifier output net, where the drawn latch carries several times its devices' capacitance. Each of these cells now carries cap_cpara on every net: the comparator at the drawn core's budget (5 fF on each latch net, 8 fF on OUTP, OUTN, O1N and O1P, 10 fF on LCLKB and on LCLK, split between the latch and the clock gate), the switches at the values of the drawn switches (13 to 25 fF on the gate nets plus 0.4 to 0.45 fF for each switch finger, 31 fF plus 0.67 fF a finger on the leg). Attempt 1: the latch's second stage, SR stage and internal clock driver twice as wide. The period left was 0.197 ns at ss_cold, and at ss_hot the termination leg took 0.60 ns from T and VDAC was still 0.25 LSB off when the latch fired. GATEP, now 20 fF, rose through the 3 um driver, and the VREFP-side switch conducts only once GATEP is near the supply. Attempt 2: the termination switch's input stage at 1.8 um (was 1.2 um) and its VREFP gate driver at 2.4 um (was 1.2 um). T to the leg took 0.44 and 0.54 ns, and the period left is 0.207 and 0.232 ns at ss_cold and ss_hot, within the 0.2 ns kept for the slow corners.

## Loop on the extracted core

Figures from `signoff sim signoff/tadc.toml BENCH --corner CORNER` with signoff/tadc.toml simulating the extracted core, and from the design bench timing on the schematic.

**The mid-scale carry loses a step on the slew ramp.** On the extracted core the slew bench at ss_cold and ss_hot loses one step at the carry from 127 to 128: the count returns from 129 to 128 with the input at 132, the slope falls to 0.976 LSB a cycle and the bandwidth to 487.17 kHz against the 499.3 kHz bound (a stretch row; it was 499.31 kHz on the schematic). The drawn leg nets settle more slowly than the schematic's estimates, and the latch fires before the carry's residue has passed the preamplifier. A 3 um clock-gate pull-up (was 4 um) moved the latch edge 0.05 ns later: the slew bench reached 499.31 kHz at ss_cold but still lost the step at ss_hot, eight of the 32 dc inputs ran a 2-LSB triangle in place of five, and the schematic's timing bench kept only 0.13 and 0.16 ns of the period at ss_cold and ss_hot. The pull-up went back to 4 um, and the slew row stays on the pending list.

**The step path's buffer and the flow's delays moved the 2-LSB inputs.** In CI's run after the step path took its direction buffer and the benches the flow's state delays and T's load, the slew figure rose to 495.74 kHz at ss_cold and ss_hot (the count climbs 86 LSB in 88 cycles of the ramp), while dc_triangle held one LSB at 25 of the 32 inputs in place of 27: code 144.3 at ss_hot and 208.3 at ff_hot now run two LSB, and the model gives one LSB at these and at 240.3 at tt. No attempt was spent on them: dc_triangle has its three recorded attempts and waits, with the comparator's memory, until the whole specification is built.

**A carry of the upper bits has not settled when the latch fires at ss.** The period's budget (Loop timing) is measured on the termination leg's step at code 144.3, where no carry happens. At ss_cold and ss_hot a carry's D lines leave the selects late in the period, and the ladder still rings through the carry's glitch when the latch fires, so the decision after a carry from 127 to 128, or back, can be wrong and the count steps one LSB past the input before it turns. It was seen in a whole-loop run of the extracted core with the input ramped slowly across the carry, which is not one of the project's benches. The documents had said that the loop always acts within one period, and that the ladder settles a carry within 0.31 LSB, a figure from the schematic before the legs' drawn wiring; both statements are withdrawn. No attempt was spent, because dc_triangle has its three recorded attempts and waits until the whole specification is built.

## Error model and its benches

Figures from the model, with parameters from block runs of the extracted core (`signoff sim signoff/tadc.toml model --corner CORNER`), and from the dc and slew benches on the extracted core.

**The clocked run's staircase missed a mismatch sample's trip point.** The clocked run first stepped VIN from -2.5 to +2.5 LSB about the preamplifier's static trip point. The latch's own offset under mismatch moves the clocked trip point by several LSB from the static one, so at ss_cold mismatch sample 1 (a clocked offset of -7.5 LSB) the up staircase never changed its decision, and the model bench exited without a figure. The staircases now reach 8 LSB; samples 1 and 2 at ss_cold give 45.53 and 45.51 dB.

**The dc command ran the deck's default input.** The first dc command bench put the row's vin_code ahead of the deck's own `.param vin_code=128.3`, and ngspice keeps the last definition of a parameter, so the run at code 144.3 converted 128.3 and compared the model with it there. The case's parameters now go just ahead of `.end`, as signoff places them in its own decks.

**The slew figure moved with the solver's residue.** post.py found the start of the slew ramp where the recorded input first rose by more than zero. A PWL source's record carries up to 1e-10 LSB of solver residue before its ramp, so a run at trtol 2 found the ramp 8 cycles early and fitted part of the flat input: 486.36 kHz where the count was the same in every cycle as the run that gave 487.17 kHz. The ramp is now found above 1e-3 LSB a cycle.

## Logic through the stock flow

Figures from the routed logic (`make flow`), timed with the kit's Liberty at its slow, fast and typical corners.

**The first calibration machine did not fit a 2.5 ns period.** Its accumulators were whole-width adders and its divider a combinational one, and the flow closed at -2.23 ns at the slow corner, with routing congested around the divider. The accumulators now add in narrow chunks with registered carries, the divider works in place at two clocks a bit, and CORR is registered (Logic, section Calibration machine).

**The tracking logic missed setup beside the calibration machine.** With the machine in the same block the clock tree grew two buffers deeper, and the last direction through the code's adder into CODE missed by 0.26 ns at the slow corner. Moving CODE's ports, aiming ABC at 1.0 ns and a lower placement density each left it between -0.22 and -0.43 ns. The counter now forms both directions' next values and both reversal codes' low halves from registers a clock ahead, so the direction drives only a last select (Logic).

**The calibration machine's clock took most of the logic's power.** Clocked freely, its flip-flops took most of 13.3 mW at the typical corner while CAL was low. Its clock now passes the kit's clock gate, shut while the machine is idle, and SELECT passes a latch (Loop timing, section Power).

**The state registers reached the selects after the direction.** Each of the counter's state registers fed the step path's selects and also the next-state and low-half sums for both directions, and reached the selects 0.54 ns after the clock point at the slow corner, later than the direction (0.42 ns), while the benches carried 0.34 ns. A copy of the two state registers now drives the selects alone (0.31 ns), at 18 flip-flops and 1.7 mW more at the typical corner (Loop timing, section The logic through the stock flow).

## Core layout

Figures from `signoff run signoff/tadc_core.toml` and from Magic's extraction of the drawn core.

**A resistor chain came out 4 % short.** R5 and R6 (100 um) are drawn as eight segments, and Tcl divided the integer length by the integer count, so each segment was 12 um in place of 12.5 um. LVS found 96 um against 100 um. Sizes read from a netlist are now always real numbers.

**The generator's pads on narrow resistors were too small.** On the 0.5 um preamplifier resistors the Metal2 pad over each end's contacts is below M2.d's 0.144 um2. Each end gets a 0.5 x 0.4 um Metal2 patch.

**The preamplifier's input row was too long for one tie.** With twelve units of M1 and M2 the far PMOS lay more than 20 um from the n-well tie (LU.a). The CS1 well has a tie at each end.

**Leg fingers coupled to the references.** In the switches each LEG stub crossed a 1.5 um reference track to reach its own, so every LEG finger ran about 2 um beside its VREFN or VREFP neighbours; LEG7 carried 185 fF, 118 fF of it to the references. The LEG tracks now lie nearest the rows, 0.6 um wide, and LEG7 carries 122 fF (Core layout, section Leg nets).


**The drawn latch decided on its wiring, not its input.** Tracks and columns were laid in the order the nets were listed, so OUTB ran beside SET in every channel and in its column (17.9 fF) while OUTA had no such neighbour, DN beside LCLKB (6.6 fF) and DP beside OUTA. A StrongARM turns a load mismatch of a few per cent into millivolts of offset: on Magic's extraction the comparator in the core held CMP high 20 LSB below its trip point at tt, and the dc run at code 144.3 settled into a 4-LSB triangle near code 184. The comparator's tracks and columns now mirror about the centre (each matched net has its partner's neighbours), an empty track separates each output from its inverter's output, and the two tracks of a matched pair span the same length. DN and DP then differ by 0.7 fF in 33 fF, OUTA and OUTB by 0.06 fF, and the extracted comparator trips 0.625 LSB above the level of code 144 at tt with no hysteresis at quarter-LSB steps (`signoff sim benches/core.toml core_comparator --corner tt`).

**The drawn comparator decides a period late.** Every net of the comparator's cells runs as a track across its stack to a column at the cell's right edge, so in the extraction view OUTA and OUTB carry about 37 fF each, SETB and RSTB about 43 fF and CMP about 39 fF, where the schematic then carried no wire estimate on those nets. The regeneration and the SR stage then take so long that CMP reaches the direction flip-flop after the next rising edge, and the loop runs a 3-LSB triangle at code 144.3 at tt and a 4-LSB triangle at ss_cold (`signoff sim benches/core.toml dc --corner CORNER --at vin_code=144.3`). An SR stage about three times as wide left both triangles as they were and was reverted. The fix is the comparator redrawn by placement (below), and signoff/tadc.toml now simulates that extraction.

**The comparator redrawn by placement.** The preamplifier, latch and clock gate are now drawn as rows of devices about gate channels, each net joined where its devices meet (Core layout, section Comparator). On the extraction view every latch net carries 1.7 to 5.0 fF of wiring, and the dc run at code 144.3 settles into a 1-LSB triangle at tt and at ss_cold (`signoff sim benches/core.toml dc --corner CORNER --at vin_code=144.3 --samples 0 -j 1`). The notes below are the attempts on the way that failed.

**Resistor segments stood too close for EXTBlock.** The preamplifier's resistor chains first stood 0.6 um apart. SalBlock reaches 0.2 um past each body, so the EXTBlock that scripts/extblock.py adds left gaps of 0.2 to 0.3 um (EXTB.b, 0.31 um). The segments now stand 0.8 um apart.

**Vias on narrow fingers lost their endcap.** A strap 0.3 um into a 0.5 um finger put its via1 within 0.035 um of the contact strip's end (V1.c1). Each strap now lies where its vias land on all the contact strips it joins.

**The latch's contact strips carried most of its wiring.** With the resized latch, two fingers on each device of the second and SR stages, OUTA and OUTB came to 6.9 fF, DN to 5.5 fF and TAIL1 to 6.8 fF, most of it Metal1 over full-width contact columns coupling across each gate. The widest fingers now have centred contact columns of 40 to 60 % of their width. Columns of 35 % on MHA and MPB left no height where one strap reaches both, and were not kept.

**Two levels of cross-coupling made the gate channel tall.** OUTA and OUTB crossing on two Metal2 levels needed a 2.9 um channel, and its joins and output wires kept them at 5.4 fF. They now cross at one level, OUTA on Metal2 and OUTB on Metal3, in a 2.1 um channel. OUTB's vias first landed beside the join at that level, where their Metal2 pad met OUTA's strap; they land on MPA's gate bar. CMP and CMPB cross the same way. OUTA and OUTB then carry 4.99 fF each.

**The first stage's drains ran beside their source.** O1N and O1P had straps over the input pair's 2 um fingers, each beside CS1's along the pair's 12.5 um, and rose 12 um to the output pair at the top of its resistors: 11.2 fF and 9.1 fF against 8 fF. O1N now leaves each drain upwards to a strap over the INN bar and O1P downwards to one under the INP bar, the pair's contact columns cover 72 % of its fingers, and the output pair stands at the foot of its resistors, so that OUTP and OUTN rise instead: O1N 7.95 fF, O1P 7.68 fF, OUTP 4.71 fF.

## CI's run time

Figures from CI's script on clean clones, with the run times that `python3 scripts/run_times.py signoff/tadc.toml` gives (Runs, section CI's run on the extracted core).

**CI ran 25 s over its 45 minutes.** On commit 195b645 CI took 45 min 25 s, with 330.9 min of simulation in the spec group. Three benches ran longer than their figures need. The ladder bench swept the count's two paths in binary order, where a carry changes up to nine switches at once and each point costs about 36 Newton iterations; in Gray order one switch changes a point and the 512 states cost 26 each (ngspice's `rusage everything` on copies of the ladder deck that `signoff sim signoff/tadc_core.toml ladder --corner tt` wrote, one sweep in each order; not a run that the project keeps). The wake runs simulated 425 ns at every input, though an input at 3/4 scale converts at 215 ns. The dc runs counted the release and hold as 70 ns, where the count leaves mid-scale 45 ns after the release, so each tail ran 15 ns longer than it was sized. The ladder levels now come from one Gray-order sweep, the wake run stops once CODE has been valid for 60 ns, and the dc run's length counts the measured hold. On commit 4d41061 CI took 42 min 23 s, with 309.2 min of simulation.
