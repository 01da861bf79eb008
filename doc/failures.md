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

## Comparator

Figures from the benches preamp, latch and comparator_offset, with the bias and the header replaced by the stand-ins those benches describe.

**A single-stage preamplifier had a -0.95 mV offset.** The latch kicks the preamplifier outputs in common mode, the kick reaches both inputs through Cgd, and the unequal source impedances (5 kohm on VIN, 1.5 kohm on VDAC) turn it into a differential error. A second gain stage isolates the inputs, and the offset fell to about 0.03 mV at tt. The two stages draw 111 uA, above the 0.12 mW allocation.

**Clear transistors on CMP made a memory effect.** NMOS devices gated by the StrongARM outputs pulled CMP and CMPB low to speed the falling edge. Their gate load depended on the stored state and gave a band of +-0.35 mV in which the comparator favoured the opposite of its last decision. They were removed and the NAND stack widened.

**The PMOS StrongARM regenerates slowly at ss, -40 C.** At 1.08 V and -40 C the cross-coupled NMOS sit near threshold at the output common mode. Lengthening them to 0.35 um helped a little; other sizes made no difference. The 2 mV decision takes 0.64 to 0.65 ns at both slow corners against the 0.55 ns budget. This stays open for the corner work.

**A three-stage clock gate was too slow.** NOR plus two inverters took 0.16 ns at ss. A single NOR driving the latch's own clock inverter takes about 0.06 ns.

## Bias

Figures from the benches bias and bias_cycle.

**The start-up overshot.** With 32/0.5 um NMOS, a 1/0.13 um start-up device and a 0.5 um sense device, the bias current overshot by 86 % at ff, 125 C and took 39 ns at ss, -40 C, because the start-up was strong and switched off slowly. Halving the NMOS to 16 um and widening the sense device to 1 um removed the overshoot.

**The start-up leaked or was slow.** A start-up device of 1/0.13 um leaked 13 nA once running at ff, 125 C; at 1/0.5 um its kick fell to 11 uA and ss, -40 C slowed to 42 ns. The device is now 4/0.5 um: 4.6 nA and 31 ns.

**The eight M2 units would leak 5 uA in power-down.** An off-current sweep at ff, 125 C gave about 40 nA/um for these NMOS. A switch in series with their drains, off in power-down, keeps the bias within its 0.2 uA allocation.

## Loop

Figures from the benches dc and comparator_clkgate.

**The co-simulated logic acted two periods late.** d_cosim delays its outputs by 1 ns unless told otherwise, and with the 0.40 ns clock-to-output buffers behind it the count moved 1.4 ns after the rising edge, in the middle of the latch's evaluation. Each decision then acted one period late and the steady triangle grew to 3 LSB (79 to 82 for an input at code 80.3, run dc at tt), while the mean code stayed within 0.3 LSB of ideal. The project's row dc_triangle caught it. d_cosim now carries the 0.40 ns itself, and no other delay sits between the logic and the core.

**The count overshot on arrival and then cycled through a carry.** With the latch edge 0.04 ns after the falling clock edge, the ladder had not settled from the carries of a descending count when the latch fired, so at an input of code 48.3 or 80.3 the count arrived from above, stepped one code too far, and then cycled 79, 80, 81, 80 with a five-bit carry every second step, whose own residue kept the wrong decision alive (triangle 2 LSB, runs dc at tt). A steady input far from such a carry toggled only the termination leg and was unaffected. The clock gate's pull-up was narrowed from 8 um to 1 um, which moves the latch edge from 0.04 to 0.20 ns after the falling clock edge at tt (0.06 to 0.31 ns at ss, -40 C, bench comparator_clkgate), within the 0.3 ns later edge that the loop timing allows; every dc input at tt then gives a one-LSB triangle.

**The co-simulated state registers made a select glitch at the fast corner.** The counter's up and down states first left the co-simulation 0.33 ns after the clock edge at every corner, the slowest clock-to-output of the kit's sg13g2_dfrbp_1 (ss, 1.08 V, -40 C). At ff_hot the direction flip-flop, in transistors, switches its selects after about 0.15 ns, so for about 0.2 ns the multiplexers passed the other old state to the core. The loop then acted one period late at code 128.3 (count 127, 128, 129, 128, run dc at ff_hot) and at 144.3 (bench timing at ff_hot). The bridge delay now follows the logic supply at typical process (0.26, 0.20 and 0.17 ns at 1.08, 1.20 and 1.32 V), which keeps the real order of the two paths, and the loop tracks in a one-LSB triangle at ff_hot.

## Measurement

**A bump on a driven D line read as a whole code.** The cycle record summed the D lines as voltages weighted by their bits. Once the multiplexers of the step path drove the core in transistors, a 10 mV bump on D7 at the release of power-down read as 0.8 LSB, and post.py refused the record (run dc at tt, code 144.3). The record now decodes each line at half the logic level, as the logic does.
