v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_dac_switch: ladder leg switch} 0 -260 0 0 0.6 0.6 {}
T {D high joins LEG to VREFP. GATEN is one stage ahead of GATEP, so the VREFN side opens before the VREFP side closes on a rising D. PD (PDA) and a dead VDDX both open the leg.} 0 -200 0 0 0.3 0.3 {}
T {wn, ngn, wp, ngp size the switches, wx the VREFP input stage, wdp and wdn the two gate drivers. Defaults fit bit 0 and the termination leg.} 0 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPGN1 l=0.13u w='wdn*3' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDDX}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=D}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=GATENSTACK}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDDX}
T {wdn*3, stacked: weak drive from a VDDD high below VDDX} 80 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=MPGN2 l=0.13u w='wdn*3' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l5 lab=GATENSTACK}
C {lab_pin.sym} 540 100 0 0 {name=l6 lab=D}
C {lab_pin.sym} 580 130 0 1 {name=l7 lab=GATEN}
C {lab_pin.sym} 580 100 0 1 {name=l8 lab=VDDX}
T {second of the stack, same size and reason} 540 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=MNGN l=0.13u w=wdn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l9 lab=GATEN}
C {lab_pin.sym} 1000 100 0 0 {name=l10 lab=D}
C {lab_pin.sym} 1040 130 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 1040 100 0 1 {name=l12 lab=VSSA}
T {wdn: GATEN falls one stage before GATEP rises} 1000 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=MPX1 l=0.13u w='wx*3' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l13 lab=VDDX}
C {lab_pin.sym} 1460 100 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1500 130 0 1 {name=l15 lab=DINVSTACK}
C {lab_pin.sym} 1500 100 0 1 {name=l16 lab=VDDX}
T {wx*3, stacked: weak drive from a VDDD high below VDDX} 1460 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=MPX2 l=0.13u w='wx*3' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l17 lab=DINVSTACK}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=D}
C {lab_pin.sym} 120 370 0 1 {name=l19 lab=DINV}
C {lab_pin.sym} 120 340 0 1 {name=l20 lab=VDDX}
T {second of the stack, same size and reason} 80 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=MNX l=0.13u w=wx ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 310 0 1 {name=l21 lab=DINV}
C {lab_pin.sym} 540 340 0 0 {name=l22 lab=D}
C {lab_pin.sym} 580 370 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 580 340 0 1 {name=l24 lab=VSSA}
T {wx: fan-out 6 into the VREFP gate driver} 540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 340 0 0 {name=MPGP l=0.13u w='wdp*2.5' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=l25 lab=VDDX}
C {lab_pin.sym} 1000 340 0 0 {name=l26 lab=DINV}
C {lab_pin.sym} 1040 370 0 1 {name=l27 lab=GATEP}
C {lab_pin.sym} 1040 340 0 1 {name=l28 lab=VDDX}
T {wdp*2.5: turn-on of the VREFP NMOS gate} 1000 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 340 0 0 {name=MNGP l=0.13u w=wdp ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 310 0 1 {name=l29 lab=GATEP}
C {lab_pin.sym} 1460 340 0 0 {name=l30 lab=DINV}
C {lab_pin.sym} 1500 370 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1500 340 0 1 {name=l32 lab=VSSA}
T {wdp: turn-off of the VREFP NMOS gate} 1460 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MNPDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l33 lab=GATEP}
C {lab_pin.sym} 80 580 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 120 610 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 120 580 0 1 {name=l36 lab=VSSA}
T {minimum: holds GATEP low while VDDX is off} 80 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 580 0 0 {name=MNPDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 550 0 1 {name=l37 lab=GATEN}
C {lab_pin.sym} 540 580 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 580 610 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 580 580 0 1 {name=l40 lab=VSSA}
T {minimum: holds GATEN low while VDDX is off} 540 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 580 0 0 {name=MPGPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1000 580 0 0 {name=l42 lab=GATEP}
C {lab_pin.sym} 1040 610 0 1 {name=l43 lab=GATEPB}
C {lab_pin.sym} 1040 580 0 1 {name=l44 lab=VDDA}
T {small: drives one minimum PMOS gate} 1000 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 580 0 0 {name=MNGPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 550 0 1 {name=l45 lab=GATEPB}
C {lab_pin.sym} 1460 580 0 0 {name=l46 lab=GATEP}
C {lab_pin.sym} 1500 610 0 1 {name=l47 lab=GATEPBSTACK}
C {lab_pin.sym} 1500 580 0 1 {name=l48 lab=VSSA}
T {stacked pair: VDDA leakage in power-down} 1460 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 820 0 0 {name=MNGPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 1 {name=l49 lab=GATEPBSTACK}
C {lab_pin.sym} 80 820 0 0 {name=l50 lab=GATEP}
C {lab_pin.sym} 120 850 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 120 820 0 1 {name=l52 lab=VSSA}
T {second of the stack, same size} 80 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 820 0 0 {name=MPGNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 790 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 540 820 0 0 {name=l54 lab=GATEN}
C {lab_pin.sym} 580 850 0 1 {name=l55 lab=GATENB}
C {lab_pin.sym} 580 820 0 1 {name=l56 lab=VDDA}
T {small: drives one minimum PMOS gate} 540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 820 0 0 {name=MNGNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 790 0 1 {name=l57 lab=GATENB}
C {lab_pin.sym} 1000 820 0 0 {name=l58 lab=GATEN}
C {lab_pin.sym} 1040 850 0 1 {name=l59 lab=GATENBSTACK}
C {lab_pin.sym} 1040 820 0 1 {name=l60 lab=VSSA}
T {stacked pair: VDDA leakage in power-down} 1000 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 820 0 0 {name=MNGNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 790 0 1 {name=l61 lab=GATENBSTACK}
C {lab_pin.sym} 1460 820 0 0 {name=l62 lab=GATEN}
C {lab_pin.sym} 1500 850 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1500 820 0 1 {name=l64 lab=VSSA}
T {second of the stack, same size} 1460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=MSWP l=0.25u w=wp ng=ngp m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l65 lab=LEG}
C {lab_pin.sym} 80 1060 0 0 {name=l66 lab=GATEP}
C {lab_pin.sym} 120 1090 0 1 {name=l67 lab=VREFP}
C {lab_pin.sym} 120 1060 0 1 {name=l68 lab=VSSA}
T {L 0.25: least on-resistance at ss_cold; wp = 2.78 wn balances the corners} 80 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1060 0 0 {name=MSWPP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 1 {name=l69 lab=VREFP}
C {lab_pin.sym} 540 1060 0 0 {name=l70 lab=GATEPB}
C {lab_pin.sym} 580 1090 0 1 {name=l71 lab=LEG}
C {lab_pin.sym} 580 1060 0 1 {name=l72 lab=VDDA}
T {minimum: under 0.1 V overdrive, kept for charge balance} 540 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1060 0 0 {name=MSWN l=0.13u w=wn ng=ngn m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1030 0 1 {name=l73 lab=LEG}
C {lab_pin.sym} 1000 1060 0 0 {name=l74 lab=GATEN}
C {lab_pin.sym} 1040 1090 0 1 {name=l75 lab=VREFN}
C {lab_pin.sym} 1040 1060 0 1 {name=l76 lab=VSSA}
T {wn in 0.45 um fingers: binary on-resistance, 31 ohm at the MSB} 1000 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1060 0 0 {name=MSWNP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1030 0 1 {name=l77 lab=VREFN}
C {lab_pin.sym} 1460 1060 0 0 {name=l78 lab=GATENB}
C {lab_pin.sym} 1500 1090 0 1 {name=l79 lab=LEG}
C {lab_pin.sym} 1500 1060 0 1 {name=l80 lab=VDDA}
T {minimum: off at these levels, kept for charge balance} 1460 985 0 0 0.2 0.2 {}
T {wire estimates: as drawn, the gate and leg nets growing with the switch's fingers} 0 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1410 0 0 {name=CWD model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 100 1380 0 0 {name=lw1 lab=D}
C {lab_pin.sym} 100 1440 0 0 {name=lw2 lab=VSSA}
T {D from its port} 80 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1410 0 0 {name=CWPD model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1380 0 0 {name=lw3 lab=PD}
C {lab_pin.sym} 500 1440 0 0 {name=lw4 lab=VSSA}
T {share of PDA} 480 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1410 0 0 {name=CWDINV model=cparasitic C='24e-15+0.11e-15*ngp' spiceprefix=X}
C {lab_pin.sym} 900 1380 0 0 {name=lw5 lab=DINV}
C {lab_pin.sym} 900 1440 0 0 {name=lw6 lab=VSSA}
T {as drawn} 880 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1410 0 0 {name=CWGATEP model=cparasitic C='19e-15+0.45e-15*ngp' spiceprefix=X}
C {lab_pin.sym} 1300 1380 0 0 {name=lw7 lab=GATEP}
C {lab_pin.sym} 1300 1440 0 0 {name=lw8 lab=VSSA}
T {poly of every VREFP finger} 1280 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1630 0 0 {name=CWGATEN model=cparasitic C='25e-15+0.4e-15*ngn' spiceprefix=X}
C {lab_pin.sym} 100 1600 0 0 {name=lw9 lab=GATEN}
C {lab_pin.sym} 100 1660 0 0 {name=lw10 lab=VSSA}
T {poly of every VREFN finger} 80 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1630 0 0 {name=CWGATEPB model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} 500 1600 0 0 {name=lw11 lab=GATEPB}
C {lab_pin.sym} 500 1660 0 0 {name=lw12 lab=VSSA}
T {as drawn} 480 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1630 0 0 {name=CWGATENB model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 900 1600 0 0 {name=lw13 lab=GATENB}
C {lab_pin.sym} 900 1660 0 0 {name=lw14 lab=VSSA}
T {as drawn} 880 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1630 0 0 {name=CWLEG model=cparasitic C='31e-15+0.67e-15*ngp' spiceprefix=X}
C {lab_pin.sym} 1300 1600 0 0 {name=lw15 lab=LEG}
C {lab_pin.sym} 1300 1660 0 0 {name=lw16 lab=VSSA}
T {leg wire to the ladder, less its 5 fF there} 1280 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1850 0 0 {name=CWGATENSTACK model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 1820 0 0 {name=lw17 lab=GATENSTACK}
C {lab_pin.sym} 100 1880 0 0 {name=lw18 lab=VSSA}
T {stack node} 80 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1850 0 0 {name=CWDINVSTACK model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1820 0 0 {name=lw19 lab=DINVSTACK}
C {lab_pin.sym} 500 1880 0 0 {name=lw20 lab=VSSA}
T {stack node} 480 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1850 0 0 {name=CWGATEPBSTACK model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1820 0 0 {name=lw21 lab=GATEPBSTACK}
C {lab_pin.sym} 900 1880 0 0 {name=lw22 lab=VSSA}
T {stack node} 880 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1850 0 0 {name=CWGATENBSTACK model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 1820 0 0 {name=lw23 lab=GATENBSTACK}
C {lab_pin.sym} 1300 1880 0 0 {name=lw24 lab=VSSA}
T {stack node} 1280 1775 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=D}
C {iopin.sym} -300 140 0 0 {name=p2 lab=PD}
C {iopin.sym} -300 180 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -300 220 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -300 260 0 0 {name=p5 lab=LEG}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VDDX}
C {iopin.sym} -300 340 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 380 0 0 {name=p8 lab=VSSA}
