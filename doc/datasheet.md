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

After PD falls, the logic synchronises the release with two flip-flops and holds the count at mid-scale (128) for 16 cycles while the bias settles. The count then moves by one LSB a cycle towards the input. The first step only sets the direction, and VALID rises at the second reversal. A steady input makes a triangle one LSB high, which toggles only the DAC's termination leg; a step that the range blocks (down at 0, up at 256) counts as a reversal, so the code saturates at 0 and 512. An input of 3/4 scale is converted in 215 ns; either end of the range takes 372.5 ns.

The comparator decides once a period, and its decision sets the direction of the count at the next rising edge, so the loop delay is exactly one period. The input may move by at most one LSB a clock period, f_clk/(pi (2^8 - 1)) = 499.3 kHz for a full-scale sine, before the count falls behind.

## Calibration

While CAL is high, the logic runs eight windows of 1024 clocks, one for each pilot, and PILOT tells your board which pilot to apply: VIN at 16.5 + 32 PILOT LSB above VREFN, half-way between two DAC levels. In each window the logic waits 256 clocks, then accumulates the maxima and the minima of the count at the reversals separately, and stores the pilot's error (the mean of the maxima and minima less the pilot) with four fractional bits in a correction register. CAL_DONE rises after the eighth window. CODE is never changed by the calibration: your controller corrects CODE/2 by linear interpolation of the stored errors between pilots, as Logic, section Calibration, gives it. PD clears the corrections, so read them before you power the converter down.

## Characteristics

{{CHARACTERISTICS}}

## Departures from the specification

The specification names a StrongARM latch with an SR output stage. tadc uses a double-tail latch with a NAND SR stage instead, because at 1.08 V and -40 C the PMOS-input StrongARM's four-high stack left its cross-coupled pair below threshold: it took 0.93 ns to decide 1 mV at ss_cold against 0.75 ns for the double-tail latch, whose second stage regenerates from the full supply (schematic, design bench latch, recorded in Design failures, section Comparator at the slow corners; that circuit is no longer in the project, so no committed command makes these two figures now).

## Plots

{{PLOTS}}
