v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_bias: beta multiplier bias} 0 -360 0 0 0.6 0.6 {}
T {Weak-inversion beta multiplier, K = 8: IB = n UT ln(8) / R, about 10 uA at tt 27 C. VBP is the gate of the diode unit MB.} 0 -300 0 0 0.3 0.3 {}
T {PD at the VDDD level: the stacked input inverter makes PDB and PDA. Power-down opens M2, pulls VBP to VDDA and VBN to VSSA, and arms the start-up.} 0 -270 0 0 0.3 0.3 {}
T {The start-up feeds VBN while START_GATE is low; MQ charges START_GATE once VBP carries current, and it then draws nothing.} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=PD}
C {iopin.sym} -300 -110 0 0 {name=p2 lab=VBP}
C {iopin.sym} -300 -70 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=VSSA}
T {Input level: PD (VDDD level) to PDB and PDA (VDDA level)} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=MP1A l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 80 90 0 1 {name=l3 lab=STACK}
C {lab_pin.sym} 80 60 0 1 {name=l4 lab=VDDA}
T {stack of two, long: little leak at VDDD 1.08 V under VDDA 1.32 V} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 60 0 0 {name=MP1B l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=STACK}
C {lab_pin.sym} 500 60 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 540 90 0 1 {name=l7 lab=PDB}
C {lab_pin.sym} 540 60 0 1 {name=l8 lab=VDDA}
T {second of the stack} 500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l9 lab=PDB}
C {lab_pin.sym} 960 60 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 1000 90 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 1000 60 0 1 {name=l12 lab=VSSA}
T {minimum: small load on PD} 960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 60 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1420 60 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 1460 90 0 1 {name=l15 lab=PDA}
C {lab_pin.sym} 1460 60 0 1 {name=l16 lab=VDDA}
T {drives three small gates} 1420 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l17 lab=PDA}
C {lab_pin.sym} 1880 60 0 0 {name=l18 lab=PDB}
C {lab_pin.sym} 1920 90 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1920 60 0 1 {name=l20 lab=VSSA}
T {minimum: 1 nA off at ff 125 C} 1880 110 0 0 0.2 0.2 {}
T {Beta multiplier core} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 360 0 0 {name=MB l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 40 360 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 80 390 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 80 360 0 1 {name=l24 lab=VDDA}
T {interface unit: diode on VBP carries IB} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MA l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 500 360 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 540 390 0 1 {name=l27 lab=VBN}
C {lab_pin.sym} 540 360 0 1 {name=l28 lab=VDDA}
T {unit copy of MB: IB into M1} 500 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 360 0 0 {name=M1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 960 360 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1000 390 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1000 360 0 1 {name=l32 lab=VSSA}
T {gm/Id 23 /V at 10 uA: weak inversion} 960 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 360 0 0 {name=M2A l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l33 lab=DRAIN2}
C {lab_pin.sym} 1420 360 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 1460 390 0 1 {name=l35 lab=SOURCE2}
C {lab_pin.sym} 1460 360 0 1 {name=l36 lab=VSSA}
T {one of eight units of M1: K = 8} 1420 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 360 0 0 {name=M2B l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 1 {name=l37 lab=DRAIN2}
C {lab_pin.sym} 1880 360 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1920 390 0 1 {name=l39 lab=SOURCE2}
C {lab_pin.sym} 1920 360 0 1 {name=l40 lab=VSSA}
T {unit of M2, K = 8} 1880 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 660 0 0 {name=M2C l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 630 0 1 {name=l41 lab=DRAIN2}
C {lab_pin.sym} 40 660 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 80 690 0 1 {name=l43 lab=SOURCE2}
C {lab_pin.sym} 80 660 0 1 {name=l44 lab=VSSA}
T {unit of M2, K = 8} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M2D l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l45 lab=DRAIN2}
C {lab_pin.sym} 500 660 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 540 690 0 1 {name=l47 lab=SOURCE2}
C {lab_pin.sym} 540 660 0 1 {name=l48 lab=VSSA}
T {unit of M2, K = 8} 500 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 660 0 0 {name=M2E l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 630 0 1 {name=l49 lab=DRAIN2}
C {lab_pin.sym} 960 660 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 1000 690 0 1 {name=l51 lab=SOURCE2}
C {lab_pin.sym} 1000 660 0 1 {name=l52 lab=VSSA}
T {unit of M2, K = 8} 960 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 660 0 0 {name=M2F l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l53 lab=DRAIN2}
C {lab_pin.sym} 1420 660 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1460 690 0 1 {name=l55 lab=SOURCE2}
C {lab_pin.sym} 1460 660 0 1 {name=l56 lab=VSSA}
T {unit of M2, K = 8} 1420 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 660 0 0 {name=M2G l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l57 lab=DRAIN2}
C {lab_pin.sym} 1880 660 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1920 690 0 1 {name=l59 lab=SOURCE2}
C {lab_pin.sym} 1920 660 0 1 {name=l60 lab=VSSA}
T {unit of M2, K = 8} 1880 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 960 0 0 {name=M2H l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 930 0 1 {name=l61 lab=DRAIN2}
C {lab_pin.sym} 40 960 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 80 990 0 1 {name=l63 lab=SOURCE2}
C {lab_pin.sym} 80 960 0 1 {name=l64 lab=VSSA}
T {unit of M2, K = 8} 40 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 960 0 0 {name=R1 w=1e-6 l=31e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 930 0 1 {name=l65 lab=SOURCE2}
C {lab_pin.sym} 520 990 0 1 {name=l66 lab=VSSA}
T {8.1 kohm: IB 10 uA at tt 27 C} 500 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 960 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 930 0 1 {name=l67 lab=VBP}
C {lab_pin.sym} 960 960 0 0 {name=l68 lab=PDB}
C {lab_pin.sym} 1000 990 0 1 {name=l69 lab=DRAIN2}
C {lab_pin.sym} 1000 960 0 1 {name=l70 lab=VSSA}
T {opens M2 in power-down (5 uA leak at ff 125 C); 0.1 V drop at ss_cold} 960 1010 0 0 0.2 0.2 {}
T {Power-down clamps} 0 1120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1260 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1230 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 40 1260 0 0 {name=l72 lab=PDB}
C {lab_pin.sym} 80 1290 0 1 {name=l73 lab=VBP}
C {lab_pin.sym} 80 1260 0 1 {name=l74 lab=VDDA}
T {pulls the 0.4 pF of VBP up in a few ns} 40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l75 lab=VBN}
C {lab_pin.sym} 500 1260 0 0 {name=l76 lab=PDA}
C {lab_pin.sym} 540 1290 0 1 {name=l77 lab=VSSA}
C {lab_pin.sym} 540 1260 0 1 {name=l78 lab=VSSA}
T {holds VBN at VSSA against MA leak} 500 1310 0 0 0.2 0.2 {}
T {Start-up: armed by power-down, off once VBP carries current} 0 1420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1560 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1530 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 40 1560 0 0 {name=l80 lab=PDA}
C {lab_pin.sym} 80 1590 0 1 {name=l81 lab=START_FEED}
C {lab_pin.sym} 80 1560 0 1 {name=l82 lab=VDDA}
T {off in power-down: never fights the clamps} 40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1560 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l83 lab=START_FEED}
C {lab_pin.sym} 500 1560 0 0 {name=l84 lab=START_GATE}
C {lab_pin.sym} 540 1590 0 1 {name=l85 lab=VBN}
C {lab_pin.sym} 540 1560 0 1 {name=l86 lab=VDDA}
T {kicks VBN with about 20 uA; long: 5 nA off at ff 125 C} 500 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1560 0 0 {name=MQ l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1530 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 960 1560 0 0 {name=l88 lab=VBP}
C {lab_pin.sym} 1000 1590 0 1 {name=l89 lab=START_GATE}
C {lab_pin.sym} 1000 1560 0 1 {name=l90 lab=VDDA}
T {1/5 copy of MB: turns MS2 off in a few ns} 960 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1560 0 0 {name=MY l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l91 lab=START_GATE}
C {lab_pin.sym} 1420 1560 0 0 {name=l92 lab=PDA}
C {lab_pin.sym} 1460 1590 0 1 {name=l93 lab=VSSA}
C {lab_pin.sym} 1460 1560 0 1 {name=l94 lab=VSSA}
T {minimum: arms the start-up in power-down} 1420 1610 0 0 0.2 0.2 {}
