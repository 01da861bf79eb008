v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_preamp: two-stage PMOS preamplifier} 0 -260 0 0 0.6 0.6 {}
T {INP is VIN and INN is VDAC. OUTP rises when INP is above INN.} 0 -200 0 0 0.3 0.3 {}
T {Both tails mirror VBP (unit: w=5u l=0.5u, PTAT, about 9 uA at tt). PD high opens MPD and turns both tails and the pull-ups off.} 0 -170 0 0 0.3 0.3 {}
T {The output loads divide VDDA as well as carry the tail current, so the common mode holds 0.21 to 0.40 V over corners.} 0 -140 0 0 0.3 0.3 {}
T {power-down switch and tails} 0 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 130 0 0 {name=MPD l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 100 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 130 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 120 160 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 130 0 0 {name=l4 lab=VDDA}
T {10 mV at 420 uA, ff_hot; off in power-down, it also cuts the pull-ups} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 130 0 0 {name=MTAIL1 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 600 130 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 640 160 0 0 {name=l7 lab=CS1}
C {lab_pin.sym} 640 130 0 0 {name=l8 lab=VDDA}
T {twelve VBP units, 110 uA at tt} 680 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 130 0 0 {name=MTAIL2 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 100 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 1120 130 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 1160 160 0 0 {name=l11 lab=CS2}
C {lab_pin.sym} 1160 130 0 0 {name=l12 lab=VDDA}
T {twelve VBP units: the load poles set the speed} 1200 170 0 0 0.2 0.2 {}
T {first stage, gain 2.4 to 2.8, pole 2.4 GHz at ss} 0 390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 470 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 440 0 0 {name=l13 lab=CS1}
C {lab_pin.sym} 80 470 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 120 500 0 0 {name=l15 lab=O1N}
C {lab_pin.sym} 120 470 0 0 {name=l16 lab=CS1}
T {weak inversion: low Vsg keeps the tail saturated at VIN 0.40 V, ss_cold; 30 fF on INN} 160 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 470 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 440 0 0 {name=l17 lab=CS1}
C {lab_pin.sym} 600 470 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 640 500 0 0 {name=l19 lab=O1P}
C {lab_pin.sym} 640 470 0 0 {name=l20 lab=CS1}
T {matches M1; n-well on CS1 removes body effect} 680 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 470 0 0 {name=R1 w=1e-6 l=12.6e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 440 0 0 {name=l21 lab=O1N}
C {lab_pin.sym} 1140 500 0 0 {name=l22 lab=VSSA}
T {3.3 kohm: keeps stage 2 saturated at ss_cold; wide for matching} 1200 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 470 0 0 {name=R2 w=1e-6 l=12.6e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 440 0 0 {name=l23 lab=O1P}
C {lab_pin.sym} 1660 500 0 0 {name=l24 lab=VSSA}
T {matches R1} 1720 510 0 0 0.2 0.2 {}
T {second stage, gain 1.5 to 1.7, isolates the latch kickback} 0 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 810 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 780 0 0 {name=l25 lab=CS2}
C {lab_pin.sym} 80 810 0 0 {name=l26 lab=O1P}
C {lab_pin.sym} 120 840 0 0 {name=l27 lab=OUTN}
C {lab_pin.sym} 120 810 0 0 {name=l28 lab=CS2}
T {small W: little Cgd path for the kick back to stage 1} 160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 810 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 780 0 0 {name=l29 lab=CS2}
C {lab_pin.sym} 600 810 0 0 {name=l30 lab=O1N}
C {lab_pin.sym} 640 840 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} 640 810 0 0 {name=l32 lab=CS2}
T {matches M3} 680 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 810 0 0 {name=R3 w=0.5e-6 l=7.65e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 780 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 1140 840 0 0 {name=l34 lab=VSSA}
T {4 kohm to VSSA with R5: 3.7 kohm of load} 1200 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 810 0 0 {name=R4 w=0.5e-6 l=7.65e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 780 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 1660 840 0 0 {name=l36 lab=VSSA}
T {matches R3} 1720 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1070 0 0 {name=R5 w=0.5e-6 l=100e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1040 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 100 1100 0 0 {name=l38 lab=OUTN}
T {52 kohm pull-up: a supply share of 0.07 flattens the PTAT common mode; from TAIL, so MPD cuts it in power-down} 160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1070 0 0 {name=R6 w=0.5e-6 l=100e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1040 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 620 1100 0 0 {name=l40 lab=OUTP}
T {matches R5} 680 1110 0 0 0.2 0.2 {}
T {wire estimates: OUTP, OUTN, O1N and O1P at the drawn core's budget of 8 fF, the other nets as drawn} 0 1630 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1750 0 0 {name=CWOUTP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 100 1720 0 0 {name=lw1 lab=OUTP}
C {lab_pin.sym} 100 1780 0 0 {name=lw2 lab=VSSA}
T {output to the latch} 80 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1750 0 0 {name=CWOUTN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 1720 0 0 {name=lw3 lab=OUTN}
C {lab_pin.sym} 500 1780 0 0 {name=lw4 lab=VSSA}
T {output to the latch} 480 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1750 0 0 {name=CWO1N model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 900 1720 0 0 {name=lw5 lab=O1N}
C {lab_pin.sym} 900 1780 0 0 {name=lw6 lab=VSSA}
T {first stage to second} 880 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1750 0 0 {name=CWO1P model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1300 1720 0 0 {name=lw7 lab=O1P}
C {lab_pin.sym} 1300 1780 0 0 {name=lw8 lab=VSSA}
T {first stage to second} 1280 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1970 0 0 {name=CWINP model=cparasitic C=21f spiceprefix=X}
C {lab_pin.sym} 100 1940 0 0 {name=lw9 lab=INP}
C {lab_pin.sym} 100 2000 0 0 {name=lw10 lab=VSSA}
T {VIN from its port, as drawn} 80 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1970 0 0 {name=CWTAIL model=cparasitic C=63f spiceprefix=X}
C {lab_pin.sym} 500 1940 0 0 {name=lw11 lab=TAIL}
C {lab_pin.sym} 500 2000 0 0 {name=lw12 lab=VSSA}
T {as drawn} 480 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1970 0 0 {name=CWCS1 model=cparasitic C=58f spiceprefix=X}
C {lab_pin.sym} 900 1940 0 0 {name=lw13 lab=CS1}
C {lab_pin.sym} 900 2000 0 0 {name=lw14 lab=VSSA}
T {as drawn} 880 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1970 0 0 {name=CWCS2 model=cparasitic C=21f spiceprefix=X}
C {lab_pin.sym} 1300 1940 0 0 {name=lw15 lab=CS2}
C {lab_pin.sym} 1300 2000 0 0 {name=lw16 lab=VSSA}
T {as drawn} 1280 1895 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 2190 0 0 {name=CWPD model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 2160 0 0 {name=lw17 lab=PD}
C {lab_pin.sym} 100 2220 0 0 {name=lw18 lab=VSSA}
T {share of PDA} 80 2115 0 0 0.2 0.2 {}
C {iopin.sym} 100 1430 0 0 {name=p1 lab=INP}
C {iopin.sym} 260 1430 0 0 {name=p2 lab=INN}
C {iopin.sym} 420 1430 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 580 1430 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 740 1430 0 0 {name=p5 lab=VBP}
C {iopin.sym} 900 1430 0 0 {name=p6 lab=PD}
C {iopin.sym} 1060 1430 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 1220 1430 0 0 {name=p8 lab=VSSA}
