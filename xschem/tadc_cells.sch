v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc leaf cells} 0 -100 0 0 0.6 0.6 {}
T {One instance of each leaf symbol. make netlists this page, so that every .subckt carries its symbol's parameters.} 0 -50 0 0 0.3 0.3 {}
C {tadc_r2r.sym} 100 100 0 0 {name=xr2r}
C {tadc_dac_switch.sym} 500 100 0 0 {name=xswitch}
C {tadc_header.sym} 900 100 0 0 {name=xheader}
C {tadc_preamp.sym} 100 500 0 0 {name=xpreamp}
C {tadc_latch.sym} 500 500 0 0 {name=xlatch}
C {tadc_clkgate.sym} 900 500 0 0 {name=xclkgate}
C {tadc_bias.sym} 100 900 0 0 {name=xbias}
