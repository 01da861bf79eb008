* tadc core

* Ladder, switches, drivers, level shifters, preamplifier, latch and clock
* gate: the part that is drawn as one layout. The bias stays beside it.
.subckt tadc_core VDDA VSSA VREFP VREFN VIN CLK PD D7 D6 D5 D4 D3 D2 D1 D0 T VBP CMP VDAC

* power-down control and switched supply
xheader PD PDA PDB VDDX VDDA VSSA tadc_header

* leg switches, widest at the top
xswitch7 D7 PDA VREFP VREFN LEG7 VDDX VDDA VSSA tadc_dac_switch
xswitch6 D6 PDA VREFP VREFN LEG6 VDDX VDDA VSSA tadc_dac_switch
xswitch5 D5 PDA VREFP VREFN LEG5 VDDX VDDA VSSA tadc_dac_switch
xswitch4 D4 PDA VREFP VREFN LEG4 VDDX VDDA VSSA tadc_dac_switch
xswitch3 D3 PDA VREFP VREFN LEG3 VDDX VDDA VSSA tadc_dac_switch
xswitch2 D2 PDA VREFP VREFN LEG2 VDDX VDDA VSSA tadc_dac_switch
xswitch1 D1 PDA VREFP VREFN LEG1 VDDX VDDA VSSA tadc_dac_switch
xswitch0 D0 PDA VREFP VREFN LEG0 VDDX VDDA VSSA tadc_dac_switch
xswitch_term T PDA VREFP VREFN TERM VDDX VDDA VSSA tadc_dac_switch

* ladder
xladder LEG7 LEG6 LEG5 LEG4 LEG3 LEG2 LEG1 LEG0 TERM VDAC VSSA tadc_r2r

* comparator
xpreamp VIN VDAC OUTP OUTN VBP PDA VDDA VSSA tadc_preamp
xlatch OUTP OUTN LCLK CMP CMPB VDDA VSSA tadc_latch
xclkgate CLK PDA LCLK VDDX VDDA VSSA tadc_clkgate

.ends tadc_core
