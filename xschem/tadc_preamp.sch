v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_preamp: two-stage PMOS preamplifier} 0 -260 0 0 0.6 0.6 {}
T {INP is VIN and INN is VDAC. OUTP rises when INP is above INN.} 0 -200 0 0 0.3 0.3 {}
T {Both tails mirror VBP (unit: w=5u l=0.5u, 10 uA). PD high opens MPD and turns both tails off.} 0 -170 0 0 0.3 0.3 {}
T {power-down switch and tails} 0 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPD l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VDDA}
T {W keeps 10 mV at 120 uA at ss, stacked with the tails when off} 160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MTAIL1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=CS1}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=VDDA}
T {six VBP units, 60 uA} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=MTAIL2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 1120 100 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 1160 130 0 0 {name=l11 lab=CS2}
C {lab_pin.sym} 1160 100 0 0 {name=l12 lab=VDDA}
T {six VBP units, 60 uA} 1200 140 0 0 0.2 0.2 {}
T {first stage, gain 2.6} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l13 lab=CS1}
C {lab_pin.sym} 80 360 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 120 390 0 0 {name=l15 lab=O1N}
C {lab_pin.sym} 120 360 0 0 {name=l16 lab=CS1}
T {short L: lowest Vsg for its gate area; W: stage gain 2.6, 20 fF on INN} 160 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 360 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 330 0 0 {name=l17 lab=CS1}
C {lab_pin.sym} 600 360 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 640 390 0 0 {name=l19 lab=O1P}
C {lab_pin.sym} 640 360 0 0 {name=l20 lab=CS1}
T {matches M1; n-well on CS1 removes body effect} 680 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 360 0 0 {name=R1 w=0.5e-6 l=11.3e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 330 0 0 {name=l21 lab=O1N}
C {lab_pin.sym} 1140 390 0 0 {name=l22 lab=VSSA}
T {6 kohm: 0.18 V drop keeps M1 saturated at VIN 0.10 V, hot} 1200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 360 0 0 {name=R2 w=0.5e-6 l=11.3e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 330 0 0 {name=l23 lab=O1P}
C {lab_pin.sym} 1660 390 0 0 {name=l24 lab=VSSA}
T {matches R1; narrow for low parasitic capacitance} 1720 400 0 0 0.2 0.2 {}
T {second stage, gain 2.3, isolates the latch kickback} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 620 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l25 lab=CS2}
C {lab_pin.sym} 80 620 0 0 {name=l26 lab=O1P}
C {lab_pin.sym} 120 650 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 120 620 0 0 {name=l28 lab=CS2}
T {small W: little Miller load on stage 1 and little kickback path} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 620 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 590 0 0 {name=l29 lab=CS2}
C {lab_pin.sym} 600 620 0 0 {name=l30 lab=O1N}
C {lab_pin.sym} 640 650 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 640 620 0 0 {name=l32 lab=CS2}
T {matches M3} 680 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 620 0 0 {name=R3 w=0.5e-6 l=16e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 590 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 1140 650 0 0 {name=l34 lab=VSSA}
T {8.4 kohm: output common mode 0.23 V at tt} 1200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 620 0 0 {name=R4 w=0.5e-6 l=16e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 590 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 1660 650 0 0 {name=l36 lab=VSSA}
T {matches R3} 1720 660 0 0 0.2 0.2 {}
C {iopin.sym} 100 920 0 0 {name=p1 lab=INP}
C {iopin.sym} 260 920 0 0 {name=p2 lab=INN}
C {iopin.sym} 420 920 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 580 920 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 740 920 0 0 {name=p5 lab=VBP}
C {iopin.sym} 900 920 0 0 {name=p6 lab=PD}
C {iopin.sym} 1060 920 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 1220 920 0 0 {name=p8 lab=VSSA}
