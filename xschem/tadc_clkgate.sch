v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_clkgate: latch clock gate} 0 -260 0 0 0.6 0.6 {}
T {LCLK rises at the falling edge of CLK and stays low while PD is high.} 0 -200 0 0 0.3 0.3 {}
T {A plain CMOS NOR, so its delay follows the corner as the logic's does; the latch edge is not set by a weak device. VDDA is not used.} 0 -170 0 0 0.3 0.3 {}
T {LCLK = NOR(CLK, PD) from VDDX} 0 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPD l=0.13u w=wp ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDX}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=STACK}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDX}
T {wp=8u: LCLK 70 ps after the CLK fall at ss; stacked with MCLKP} 160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MCLKP l=0.13u w=wp ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=STACK}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=LCLK}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=VDDX}
T {wp=8u: drives the latch's 12 um clock inverter and the 4 um tail; stacked, so a VDDD high leaks little} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MCLKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l9 lab=LCLK}
C {lab_pin.sym} 1120 100 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 1160 130 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} 1160 100 0 0 {name=l12 lab=VSSA}
T {ends the evaluation 40 ps after the CLK rise at tt} 1200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=MPDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=l13 lab=LCLK}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1680 130 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 1680 100 0 0 {name=l16 lab=VSSA}
T {holds LCLK low in power-down, also with VDDX clamped} 1720 140 0 0 0.2 0.2 {}
T {wire estimates: LCLK at its share of the drawn core's 10 fF budget, the other nets as drawn} 0 600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 720 0 0 {name=CWLCLK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 690 0 0 {name=lw1 lab=LCLK}
C {lab_pin.sym} 100 750 0 0 {name=lw2 lab=VSSA}
T {clock gate share of LCLK} 80 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 720 0 0 {name=CWSTACK model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 690 0 0 {name=lw3 lab=STACK}
C {lab_pin.sym} 500 750 0 0 {name=lw4 lab=VSSA}
T {as drawn} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 720 0 0 {name=CWCLK model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 900 690 0 0 {name=lw5 lab=CLK}
C {lab_pin.sym} 900 750 0 0 {name=lw6 lab=VSSA}
T {CLK from its port, as drawn} 880 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 720 0 0 {name=CWPD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=lw7 lab=PD}
C {lab_pin.sym} 1300 750 0 0 {name=lw8 lab=VSSA}
T {share of PDA} 1280 645 0 0 0.2 0.2 {}
C {iopin.sym} 100 400 0 0 {name=p1 lab=CLK}
C {iopin.sym} 260 400 0 0 {name=p2 lab=PD}
C {iopin.sym} 420 400 0 0 {name=p3 lab=LCLK}
C {iopin.sym} 580 400 0 0 {name=p4 lab=VDDX}
C {iopin.sym} 740 400 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 900 400 0 0 {name=p6 lab=VSSA}
