* tadc analog macro

* The core and its bias.
.subckt tadc_analog VDDA VSSA VREFP VREFN VIN CLK PD D7 D6 D5 D4 D3 D2 D1 D0 T CMP VDAC
xcore VDDA VSSA VREFP VREFN VIN CLK PD D7 D6 D5 D4 D3 D2 D1 D0 T VBP CMP VDAC tadc_core
xbias PD VBP VDDA VSSA tadc_bias

* bias line across to the core
xvbp_wire VBP VSSA cparasitic C=50f
.ends tadc_analog
