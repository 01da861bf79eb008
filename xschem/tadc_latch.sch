v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_latch: PMOS StrongARM latch with SR output} 0 -260 0 0 0.6 0.6 {}
T {Evaluates while LCLK is high and resets OUTP, OUTN, XP and XN to VSSA while it is low.} 0 -200 0 0 0.3 0.3 {}
T {The SR stage holds CMP through the reset phase, when SETB and RSTB are both high.} 0 -170 0 0 0.3 0.3 {}
T {clock driver: LCLKB is low while the latch evaluates} 0 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MCLKP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=LCLK}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=LCLKB}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDA}
T {drives the 12 um tail gate in 50 ps at ss} 160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MCLKN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=LCLKB}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=LCLK}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=VSSA}
T {drives the four reset gates} 680 140 0 0 0.2 0.2 {}
T {StrongARM with PMOS inputs} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MTAIL l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 80 360 0 0 {name=l10 lab=LCLKB}
C {lab_pin.sym} 120 390 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 120 360 0 0 {name=l12 lab=VDDA}
T {W sets the integration current; more gains nothing at ss_cold} 160 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 360 0 0 {name=MIN1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 330 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 600 360 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 640 390 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 640 360 0 0 {name=l16 lab=VDDA}
T {W for speed; its offset is divided by the preamplifier gain} 680 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 360 0 0 {name=MIN2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 330 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1120 360 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1160 390 0 0 {name=l19 lab=XP}
C {lab_pin.sym} 1160 360 0 0 {name=l20 lab=VDDA}
T {matches MIN1} 1200 400 0 0 0.2 0.2 {}
T {cross-coupled pairs} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=MCP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 80 620 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 120 650 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 120 620 0 0 {name=l24 lab=VDDA}
T {W balances regeneration against output load} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 620 0 0 {name=MCP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 590 0 0 {name=l25 lab=XP}
C {lab_pin.sym} 600 620 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 640 650 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 640 620 0 0 {name=l28 lab=VDDA}
T {matches MCP1} 680 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 620 0 0 {name=MCN1 l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 590 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1120 620 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 1160 650 0 0 {name=l31 lab=VSSA}
C {lab_pin.sym} 1160 620 0 0 {name=l32 lab=VSSA}
T {L 0.35u: lower threshold, 25x the current at 0.45 V gate, ss_cold} 1200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 620 0 0 {name=MCN2 l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 590 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 1640 620 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 1680 650 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 1680 620 0 0 {name=l36 lab=VSSA}
T {matches MCN1} 1720 660 0 0 0.2 0.2 {}
T {reset to VSSA while LCLK is low} 0 800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MRST1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 80 880 0 0 {name=l38 lab=LCLKB}
C {lab_pin.sym} 120 910 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 120 880 0 0 {name=l40 lab=VSSA}
T {resets in 1 ns with little output load} 160 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 880 0 0 {name=MRST2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 600 880 0 0 {name=l42 lab=LCLKB}
C {lab_pin.sym} 640 910 0 0 {name=l43 lab=VSSA}
C {lab_pin.sym} 640 880 0 0 {name=l44 lab=VSSA}
T {matches MRST1} 680 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=MRST3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 850 0 0 {name=l45 lab=XP}
C {lab_pin.sym} 1120 880 0 0 {name=l46 lab=LCLKB}
C {lab_pin.sym} 1160 910 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 1160 880 0 0 {name=l48 lab=VSSA}
T {clears XP, so no decision is remembered} 1200 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 880 0 0 {name=MRST4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 850 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 1640 880 0 0 {name=l50 lab=LCLKB}
C {lab_pin.sym} 1680 910 0 0 {name=l51 lab=VSSA}
C {lab_pin.sym} 1680 880 0 0 {name=l52 lab=VSSA}
T {matches MRST3} 1720 920 0 0 0.2 0.2 {}
T {output inverters: SR inputs are high in reset} 0 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1140 0 0 {name=MSETP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1110 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 80 1140 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 120 1170 0 0 {name=l55 lab=SETB}
C {lab_pin.sym} 120 1140 0 0 {name=l56 lab=VDDA}
T {holds SETB high through the common-mode rise} 160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1140 0 0 {name=MSETN l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1110 0 0 {name=l57 lab=SETB}
C {lab_pin.sym} 600 1140 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} 640 1170 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 640 1140 0 0 {name=l60 lab=VSSA}
T {L 0.35u switches early on the rising winner at ss_cold; its load does not depend on CMP} 680 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1140 0 0 {name=MRSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1110 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1120 1140 0 0 {name=l62 lab=OUTN}
C {lab_pin.sym} 1160 1170 0 0 {name=l63 lab=RSTB}
C {lab_pin.sym} 1160 1140 0 0 {name=l64 lab=VDDA}
T {matches MSETP} 1200 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1140 0 0 {name=MRSTN l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1110 0 0 {name=l65 lab=RSTB}
C {lab_pin.sym} 1640 1140 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 1680 1170 0 0 {name=l67 lab=VSSA}
C {lab_pin.sym} 1680 1140 0 0 {name=l68 lab=VSSA}
T {matches MSETN} 1720 1180 0 0 0.2 0.2 {}
T {NAND SR latch: CMP is high when INP is above INN} 0 1320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 80 1400 0 0 {name=l70 lab=SETB}
C {lab_pin.sym} 120 1430 0 0 {name=l71 lab=CMP}
C {lab_pin.sym} 120 1400 0 0 {name=l72 lab=VDDA}
T {sets CMP one gate after SETB falls} 160 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1400 0 0 {name=MQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 600 1400 0 0 {name=l74 lab=CMPB}
C {lab_pin.sym} 640 1430 0 0 {name=l75 lab=CMP}
C {lab_pin.sym} 640 1400 0 0 {name=l76 lab=VDDA}
T {narrow: holds CMP in reset, yields fast when CMPB rises} 680 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1400 0 0 {name=MQ3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1370 0 0 {name=l77 lab=CMP}
C {lab_pin.sym} 1120 1400 0 0 {name=l78 lab=SETB}
C {lab_pin.sym} 1160 1430 0 0 {name=l79 lab=NQ}
C {lab_pin.sym} 1160 1400 0 0 {name=l80 lab=VSSA}
T {wide stack speeds the slower CMP fall} 1200 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1400 0 0 {name=MQ4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 0 {name=l81 lab=NQ}
C {lab_pin.sym} 1640 1400 0 0 {name=l82 lab=CMPB}
C {lab_pin.sym} 1680 1430 0 0 {name=l83 lab=VSSA}
C {lab_pin.sym} 1680 1400 0 0 {name=l84 lab=VSSA}
T {wide stack, as MQ3} 1720 1440 0 0 0.2 0.2 {}
T {} 0 1580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1660 0 0 {name=MQB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1630 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 80 1660 0 0 {name=l86 lab=RSTB}
C {lab_pin.sym} 120 1690 0 0 {name=l87 lab=CMPB}
C {lab_pin.sym} 120 1660 0 0 {name=l88 lab=VDDA}
T {matches MQ1} 160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1660 0 0 {name=MQB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1630 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 600 1660 0 0 {name=l90 lab=CMP}
C {lab_pin.sym} 640 1690 0 0 {name=l91 lab=CMPB}
C {lab_pin.sym} 640 1660 0 0 {name=l92 lab=VDDA}
T {matches MQ2} 680 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1660 0 0 {name=MQB3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1630 0 0 {name=l93 lab=CMPB}
C {lab_pin.sym} 1120 1660 0 0 {name=l94 lab=RSTB}
C {lab_pin.sym} 1160 1690 0 0 {name=l95 lab=NQB}
C {lab_pin.sym} 1160 1660 0 0 {name=l96 lab=VSSA}
T {matches MQ3} 1200 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1660 0 0 {name=MQB4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1630 0 0 {name=l97 lab=NQB}
C {lab_pin.sym} 1640 1660 0 0 {name=l98 lab=CMP}
C {lab_pin.sym} 1680 1690 0 0 {name=l99 lab=VSSA}
C {lab_pin.sym} 1680 1660 0 0 {name=l100 lab=VSSA}
T {matches MQ4} 1720 1700 0 0 0.2 0.2 {}
C {iopin.sym} 100 1960 0 0 {name=p1 lab=INP}
C {iopin.sym} 260 1960 0 0 {name=p2 lab=INN}
C {iopin.sym} 420 1960 0 0 {name=p3 lab=LCLK}
C {iopin.sym} 580 1960 0 0 {name=p4 lab=CMP}
C {iopin.sym} 740 1960 0 0 {name=p5 lab=CMPB}
C {iopin.sym} 900 1960 0 0 {name=p6 lab=VDDA}
C {iopin.sym} 1060 1960 0 0 {name=p7 lab=VSSA}
