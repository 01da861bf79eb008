* tadc core

* Ladder, switches, drivers, level shifters, preamplifier, latch and clock
* gate: the part that is drawn as one layout. The bias stays beside it.
.subckt tadc_core VDDA VSSA VREFP VREFN VIN CLK PD D7 D6 D5 D4 D3 D2 D1 D0 T VBP CMP VDAC

* power-down control and switched supply
xheader PD PDA PDB VDDX VDDA VSSA tadc_header

* leg switches
* Binary widths in fingers of constant width (0.38 um VREFN side, 1.06 um
* VREFP side), so every leg keeps the same share of on-resistance down to
* bit 0 and T; 1.7 times the first sizes because the ladder's unit is 894 ohm.
* Drivers: wx the input stage, wdp the VREFP gate driver, wdn the VREFN gate
* driver. The MSB's input stage is the weakest of the upper bits, so its leg
* moves about 90 ps after the others: its contribution reaches VDAC directly
* while theirs diffuse through the ladder. Bits 6 to 1 have strong input
* stages, so their VREFP side opens quickly on a falling D.
xswitch7 D7 PDA VREFP VREFN LEG7 VDDX VDDA VSSA tadc_dac_switch wn=48.64u ngn=128 wp=135.68u ngp=128 wx=2.2u wdp=12u wdn=4u
xswitch6 D6 PDA VREFP VREFN LEG6 VDDX VDDA VSSA tadc_dac_switch wn=24.32u ngn=64 wp=67.84u ngp=64 wx=3.6u wdp=6u wdn=4u
xswitch5 D5 PDA VREFP VREFN LEG5 VDDX VDDA VSSA tadc_dac_switch wn=12.16u ngn=32 wp=33.92u ngp=32 wx=1.8u wdp=3u wdn=2u
xswitch4 D4 PDA VREFP VREFN LEG4 VDDX VDDA VSSA tadc_dac_switch wn=6.08u ngn=16 wp=16.96u ngp=16 wx=1.2u wdp=1.6u wdn=1.2u
xswitch3 D3 PDA VREFP VREFN LEG3 VDDX VDDA VSSA tadc_dac_switch wn=3.04u ngn=8 wp=8.48u ngp=8 wx=1.2u wdp=0.8u wdn=0.8u
xswitch2 D2 PDA VREFP VREFN LEG2 VDDX VDDA VSSA tadc_dac_switch wn=1.52u ngn=4 wp=4.24u ngp=4 wx=1.2u wdp=0.6u wdn=0.8u
xswitch1 D1 PDA VREFP VREFN LEG1 VDDX VDDA VSSA tadc_dac_switch wn=0.76u ngn=2 wp=2.12u ngp=2 wx=1.2u wdp=0.6u wdn=0.8u
xswitch0 D0 PDA VREFP VREFN LEG0 VDDX VDDA VSSA tadc_dac_switch wn=0.38u ngn=1 wp=1.06u ngp=1 wx=1.2u wdp=0.6u wdn=0.8u
* T toggles in every cycle of a steady triangle and sits on the loop's
* critical path, so its input stage and VREFP gate driver are the strongest
* of the small switches: the drawn GATEP carries about 20 fF, and the VREFP
* side conducts only once GATEP is near the supply.
xswitch_term T PDA VREFP VREFN TERM VDDX VDDA VSSA tadc_dac_switch wn=0.38u ngn=1 wp=1.06u ngp=1 wx=1.8u wdp=2.4u wdn=0.8u

* ladder
xladder LEG7 LEG6 LEG5 LEG4 LEG3 LEG2 LEG1 LEG0 TERM VDAC VSSA tadc_r2r

* comparator
xpreamp VIN VDAC OUTP OUTN VBP PDA VDDA VSSA tadc_preamp
xlatch OUTP OUTN LCLK CMP CMPB VDDA VSSA tadc_latch
* The NOR's 4 um pull-up holds the latch edge until a carry's step has
* passed the preamplifier at the slow corners; at 8 um the count at code
* 208.3 runs a 2-LSB triangle at ss, 125 C, and at 3 um the period leaves
* under 0.3 ns there.
xclkgate CLK PDA LCLK VDDX VDDA VSSA tadc_clkgate wp=4u

.ends tadc_core
