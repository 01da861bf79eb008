Design review findings
======================

The plan of tadc was reviewed before any design work, a second review of the
plan added six cases, a review of the first schematic runs added nine, a review of the drawn core added six, and one later finding follows them. Each finding below is the failing case, its
severity, the fix that the design carries, and the test or run that covers
it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss with 2.2 kohm units, a 1 LSB step of bit 0 needs 0.7 to 1.2 ns to reach 0.1 LSB, and a mid-scale carry still reads several LSB high when the latch fires.
     - high
     - The count is kept as n + t with a switched termination leg, so a steady input toggles only that leg; units of about 0.9 kohm; at most 120 fF on VDAC.
     - The ladder bench prints the residue of the termination-leg step and of the mid-scale carry at each corner's latch instant. The project's row wake_carry runs the wake bench at code 193.3, reached from below through the carry at 192, at ss_cold and ss_hot.
   * - 2
     - At ss_cold the VREFP-side NMOS switch sits at its threshold and the PMOS half never conducts.
     - high
     - The VREFP-side NMOS length comes from a threshold-against-length sweep at ss_cold; PMOS halves are minimum size.
     - The VREFP-side length came from the dac_length bench at ss_cold; the dc row at ss_cold runs in every ``signoff run``.
   * - 3
     - With every bit toggling at code 127.5, driver power exceeds the power limit.
     - high
     - The redundant count of finding 1.
     - The power bench takes the worst of a steady input at code 127.5 and the quarter-range ramp.
   * - 4
     - On-resistance differences of 33 to 70 ohm at ss_cold cost more than the 2 LSB allow.
     - medium
     - The difference stays within 2 % of R, with the width ratio set between the typical and ss_cold ratios.
     - The dc row at every corner; the ladder bench prints the worst absolute error.
   * - 5
     - A saturated counter never reverses, so VALID never rises at the range ends, and the ends wake late.
     - high
     - 257 levels reach VREFP; a blocked step counts as a reversal and loads both extremes; the hold is 16 cycles.
     - The project's rows wake_ends (0.10 and 0.40 V) and wake_over_range (0.41 V); the logic bench's cases stepping to both ends and beyond (row logic_bench).
   * - 6
     - A late latch decision lets the count flip-flops disagree and land on any code.
     - high
     - The comparator is captured in one flip-flop, which selects between registered up and down states after the clock edge.
     - The project's row dc_on_level (exactly on level 128.0); the logic bench, which checks every cycle that the count moves one step at most (row logic_bench).
   * - 7
     - VDDD logic levels drive VDDA gates and leak in power-down when VDDD is below VDDA.
     - high
     - D7 to D0, T and CLK enter the core through inverters with stacked PMOS on VDDX, the supply that the header switches off in power-down, and PD enters the header through a stacked inverter on VDDA. None is a full level shifter: with VDDD below VDDA the stacks limit the current while the converter runs, and in power-down VDDX is off.
     - The project's rows pd_logic_low and wake_logic_low (VDDD = 1.08 V, VDDA = 1.32 V) and pd_logic_high and wake_logic_high (VDDD = 1.32 V, VDDA = 1.08 V), at ss_cold and ff_hot.
   * - 8
     - Power-down pulls VBP to the zero-current state that the start-up detects, so the two fight.
     - high
     - Power-down disables the start-up and pulls VBP to VDDA and VBN to VSSA.
     - The bias_start row from the power-down state at -40 and 125 C; the pd row.
   * - 9
     - Driver leakage at ff, 125 C reaches 1 to 3.5 uA, and longer channels leak more here.
     - high
     - Level shifters, drivers and the clock gate sit behind a header that power-down turns off and clamps.
     - The pd_current row (0.53 uA at ff_hot); the header's size came from an off-current look at ff, 125 C on the DAC path benches.
   * - 10
     - At VIN = 0.40 V, ss_cold, the preamplifier pair has no headroom.
     - high
     - The pair's n-well sits on its common source, so body effect does not raise its threshold, and the tail takes 0.1 V. The pair is 24/0.13 um, not the plan's long channel: at 0.5 um its gate load on VDAC and its poles would have cost the settling that the slow corners need.
     - The dc row at code 240.3 and the wake_ends row at 0.40 V at ss_cold; the comparator's latch bench decides at VIN = 0.40 V at ss_cold.
   * - 11
     - A strong-inversion bias drives the preamplifier output common mode out of range at ff, 125 C.
     - medium
     - The bias core runs in weak inversion, so the load drop is PTAT.
     - The dc bench prints the preamplifier output common mode at each input and corner.
   * - 12
     - The noise allocation was below what the front end gives.
     - medium
     - The allocation is 0.4 LSB rms and the SNDR sum was redone.
     - The model bench takes the noise of VIN's source, the ladder and the preamplifier from .noise on the extracted core, with the latch's own noise as a stated estimate (Error model); rows sndr and sndr_mismatch.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - CMP steers every count flip-flop, so a late decision can capture bit 7 up and bits 6 to 0 down, a jump of about half the range.
     - high
     - The same single-flip-flop capture as finding 6; the multiplexer after the clock edge is part of the clock-to-output budget.
     - As finding 6.
   * - 2
     - If the direction resets to up, an input below mid-scale counts the first down step as a reversal and VALID rises with a code 32 LSB wrong.
     - high
     - The first step after the hold only sets the direction.
     - The wake_ends row at 0.10 V checks the first code with VALID high below mid-scale, the wake rows above it.
   * - 3
     - A NAND SR stage after a PMOS-input StrongARM, whose outputs reset low, loses the decision in every reset phase.
     - high
     - Inverters between the StrongARM and the NAND SR stage hold both SR inputs high through reset.
     - The latch bench checks that CMP holds through every reset phase.
   * - 4
     - A loop that acts two periods late gives the same code and passes every row.
     - high
     - CMP is captured by the kit's sg13g2_dfrbp_2 in transistors, so a decision that misses its real setup acts one period late; the flow will constrain the arrival of cmp.
     - The project's rows dc_triangle and dc_triangle_on_level hold the steady triangle to one LSB at every corner; flow/tadc.sdc constrains cmp's arrival from the slow corner's latch timing, rows flow_setup and flow_hold.
   * - 5
     - A blocked step that stores only a maximum leaves CODE at a stale value at the range ends.
     - high
     - A blocked step loads both extremes with the present count.
     - The rows wake_ends and wake_over_range; the measurement tests on blocked steps.
   * - 6
     - A bias that settles late, near the 100 ns that its row allows, makes a full-range wake exceed 400 ns.
     - high
     - The bias settles within 57.8 ns at worst, inside its 100 ns row, and the full-range wake stays within 400 ns with it, although the 16-cycle hold ends first at ss.
     - The wake_ends row at every corner; the project's row bias_before_hold (45 ns, at -40 and 125 C), missed at ss and on the pending list.

Cases of the review of the first schematic runs
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss_cold and ss_hot the loop acts one period late: code 144.3 runs 144, 145, 146, 145, a two-LSB triangle of period four.
     - high
     - The step path runs in the kit's cells; T is the direction flip-flop's Q, so it skips the multiplexers; the comparator is a faster double-tail design with a resized latch; a 4 um clock-gate pull-up delays the latch edge to give a carry's step more time.
     - The project's rows dc_triangle and dc_triangle_on_level at every corner, and the timing bench, which now leaves 0.38 and 0.42 ns of the period at ss_cold and ss_hot. Codes 16.3 and 48.3 at ss_cold, 208.3 at ss_hot and 112.3 at tt still run a 2-LSB triangle, and code 128.0 a 4-LSB triangle at tt; they are on the pending list.
   * - 2
     - The counter's 0.40 ns in the benches was a typical figure; the slow corners' clock-to-D is about twice that.
     - high
     - The direction flip-flop and the eight multiplexers that drive D7 to D0 are the kit's cells in transistors in every loop bench, and the flip-flop's Q drives T; the co-simulated state registers follow the logic supply's clock-to-output.
     - The timing bench gives clock to T at each corner (0.41 ns at ss_cold, 0.74 ns through a multiplexer before).
   * - 3
     - The latch edge came from a 1 um pull-up, 0.31 ns after the falling edge at ss_cold, so it depended on one weak device.
     - medium
     - The edge has to wait for a carry's step at the slow corners, so a 4 um pull-up sets it to 0.10 ns after the falling edge at ss_cold and ss_hot; 8 um made a 2-LSB triangle at code 208.3 at ss_hot, and 3 um left under 0.3 ns of the period there.
     - The timing bench's latch edge at each corner; the dc row at ss_cold.
   * - 4
     - The mean code error grows to 1.2 LSB at the top of the range at the slow corners.
     - medium
     - The ladder's static error there is -0.31 to -0.51 LSB (reference resistors and the VREFP side's weaker switch); the rest was loop timing.
     - The dc_error row at every corner; the ladder bench's absolute error.
   * - 5
     - The preamplifier's output common mode was 0.147 V at ss_cold, and the latch took 0.65 ns for 2 mV at ss.
     - medium
     - Pull-ups from the tail give the second stage a share of the supply (0.207 to 0.398 V over the corners), and a double-tail latch replaces the StrongARM.
     - The dc bench prints the common mode at each input and corner; the latch bench.
   * - 6
     - The review table claimed a long-channel preamplifier pair and a level shifter on every VDDD signal.
     - low
     - Findings 7 and 10 now say what the circuit holds.
     - The crossing rows of finding 7.
   * - 7
     - The block benches' figures had no committed command.
     - low
     - The design benches have their own configuration, outside sign-off.
     - ``signoff sim benches/design.toml BENCH --corner CORNER``.
   * - 8
     - Wake was shown only at 3/4 scale and at the exact range ends, where a blocked step helps the count turn.
     - high
     - The wake hold is 16 cycles, 20 ns shorter.
     - The project's row wake_near_ends at codes 3.3 and 252.7, every corner.
   * - 9
     - The bias was only shown starting from a power-down release.
     - medium
     - None yet: the bias settles 104.8 ns after a 1 us ramp at ss, -40 C (Design failures, section Bias).
     - The project's row bias_ramp_start, a 1 us VDDA ramp with PD low, at -40 and 125 C at every corner, missed at ss and on the pending list.

Findings of the review of the drawn core
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - The drawn comparator ran every net as a track across its cell to a column at the edge: 33 to 52 fF of wiring on each latch net, and the loop decided a period late on the extraction (3-LSB triangle at code 144.3, tt).
     - high
     - The preamplifier's output stage, the latch and the clock gate are drawn by placement, each in its own script: mirrored halves, devices of a stage abutted, nets joined where their devices meet, cross-couplings as crossing straps. Budget on the extraction: 5 fF on each latch net, 8 fF on OUTP, OUTN, O1N and O1P, 10 fF on LCLK and LCLKB.
     - ``make pex`` prints each comparator net's wiring against its budget (all 20 within); the wake, dc and every other loop row of signoff/tadc.toml run on the extracted core at every corner.
   * - 19
     - The schematic carried no wiring on the preamplifier, latch, clock gate and switches, so its 0.38 ns left at ss_cold did not survive realistic loads.
     - high
     - cap_cpara on every net of those cells, at the budget of finding 18 for the comparator and at the drawn values for the switches; the latch's second stage, SR stage and clock driver twice as wide, and stronger drivers in the termination switch.
     - The design bench timing at ss_cold and ss_hot with those loads: 0.207 and 0.232 ns of the period left (Loop timing; Design failures, section Comparator with the drawn core's wire loads). The latch's decision time on the extraction against the schematic's is in Runs.
   * - 20
     - The flow's clock tree would move the count 0.3 to 0.45 ns later than the latch edge at the slow corner.
     - high
     - The latch edge and the count take their clock at one point, and the loop benches carry the flow's insertion delay and T's real load.
     - The flow puts the core's clock on the direction flip-flop's leaf of the tree and prints both insertion delays at the slow and the fast corner; the step path's direction buffer gives T the core and one buffer input as its load, in the benches too (Loop timing, section The logic through the stock flow; rows flow_setup, flow_hold, and the loop rows).
   * - 21
     - With the rows on the extraction, CI would take 90 to 113 minutes.
     - high
     - dc tails sized to the triangle that they read from the measured hold, wake runs that stop after 60 ns of valid code, shorter slew, power and pd runs, the ladder's levels in one Gray-order sweep, KLU, and xtrtol=2 in the dc, wake, slew and agreement decks, which kept every cycle of ten cases closest to a level; xtrtol=3 and a 100 ps step changed decisions and were rejected.
     - scripts/run_times.py gives each row's wall time from a run; Runs, section Run time, holds the table of CI's run on a clean clone, 42 min 23 s on 8 cores.
   * - 22
     - A model without the comparator's memory cannot show the 2-LSB and 4-LSB triangles, and its agreement row would not notice.
     - high
     - The model carries a memory coefficient from the latch with VDAC stepped at each corner's own T instant.
     - The project's row model_dc compares the model's mean code with the extracted core's at the eight dc inputs and on level 128.0 at every corner, and model_dc_triangle counts the inputs whose triangle differs; the agreement row runs the model without noise.
   * - 23
     - The calibration's split of up and down steps measures nothing, and pilots on DAC levels are the on-level case.
     - medium
     - Pilots half-way between levels; maxima and minima accumulated separately.
     - The logic bench against the model at each pilot, with an offset, a triangle skewed about the pilot and noise (row logic_bench). ``make model-calibration`` shows the gain at ss_cold over five mismatch samples (Error model, section Calibration).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - At ss an upper-bit carry has not settled when the latch fires; the bias benches loaded 10 of 24 tail units.
     - medium
     - No circuit change; the bias benches load all 24.
     - dc_triangle, bias_before_hold and bias_ramp_start, on the pending list.
