* tadc core

* Ladder, switches, drivers, level shifters, preamplifier, latch and clock
* gate: the part that is drawn as one layout. The bias stays beside it.
.subckt tadc_core VDDA VSSA VREFP VREFN VIN CLK PD D7 D6 D5 D4 D3 D2 D1 D0 T VBP CMP VDAC

* power-down control and switched supply
xheader PD PDA PDB VDDX VDDA VSSA tadc_header

* leg switches
* Switch widths halve with each bit down, so every leg keeps the same share
* of on-resistance; bits 0 and T take the cell's defaults.
xswitch7 D7 PDA VREFP VREFN LEG7 VDDX VDDA VSSA tadc_dac_switch wn=28.8u ngn=64 wp=80u ngp=64 wx=1.2u wdp=6u wdn=1u
xswitch6 D6 PDA VREFP VREFN LEG6 VDDX VDDA VSSA tadc_dac_switch wn=14.4u ngn=32 wp=40u ngp=32 wx=0.6u wdp=3u wdn=0.5u
xswitch5 D5 PDA VREFP VREFN LEG5 VDDX VDDA VSSA tadc_dac_switch wn=7.2u ngn=16 wp=20u ngp=16 wx=0.3u wdp=1.5u wdn=0.3u
xswitch4 D4 PDA VREFP VREFN LEG4 VDDX VDDA VSSA tadc_dac_switch wn=3.6u ngn=8 wp=10u ngp=8 wx=0.3u wdp=0.8u wdn=0.2u
xswitch3 D3 PDA VREFP VREFN LEG3 VDDX VDDA VSSA tadc_dac_switch wn=1.8u ngn=4 wp=5u ngp=4 wx=0.3u wdp=0.4u wdn=0.2u
xswitch2 D2 PDA VREFP VREFN LEG2 VDDX VDDA VSSA tadc_dac_switch wn=0.88u ngn=2 wp=2.45u ngp=2
xswitch1 D1 PDA VREFP VREFN LEG1 VDDX VDDA VSSA tadc_dac_switch wn=0.42u ngn=1 wp=1.16u ngp=1
xswitch0 D0 PDA VREFP VREFN LEG0 VDDX VDDA VSSA tadc_dac_switch
xswitch_term T PDA VREFP VREFN TERM VDDX VDDA VSSA tadc_dac_switch

* ladder
xladder LEG7 LEG6 LEG5 LEG4 LEG3 LEG2 LEG1 LEG0 TERM VDAC VSSA tadc_r2r

* comparator
xpreamp VIN VDAC OUTP OUTN VBP PDA VDDA VSSA tadc_preamp
xlatch OUTP OUTN LCLK CMP CMPB VDDA VSSA tadc_latch
xclkgate CLK PDA LCLK VDDX VDDA VSSA tadc_clkgate wp=8u

.ends tadc_core
