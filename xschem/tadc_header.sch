v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_header: power-down control} 0 -260 0 0 0.6 0.6 {}
T {PD from the logic (VDDD level) becomes PDA (high in power-down) and PDB at the VDDA level.} 0 -200 0 0 0.3 0.3 {}
T {The PMOS header feeds VDDX, which the clamp holds at VSSA in power-down.} 0 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPIN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=PDSTACK}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDDA}
T {long stacked PMOS: leaks little at VDDD 1.08, VDDA 1.32} 80 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=MPIN2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l5 lab=PDSTACK}
C {lab_pin.sym} 540 100 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 580 130 0 1 {name=l7 lab=PDINV}
C {lab_pin.sym} 580 100 0 1 {name=l8 lab=VDDA}
T {second of the stack, same size} 540 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=MNIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l9 lab=PDINV}
C {lab_pin.sym} 1000 100 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 1040 130 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 1040 100 0 1 {name=l12 lab=VSSA}
T {small input load for the logic} 1000 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1460 100 0 0 {name=l14 lab=PDINV}
C {lab_pin.sym} 1500 130 0 1 {name=l15 lab=PDBUF}
C {lab_pin.sym} 1500 100 0 1 {name=l16 lab=VDDA}
T {small: the slow input node drives only this} 1460 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l17 lab=PDBUF}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=PDINV}
C {lab_pin.sym} 120 370 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 120 340 0 1 {name=l20 lab=VSSA}
T {small: the slow input node drives only this} 80 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 340 0 0 {name=MPPDB l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 310 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 540 340 0 0 {name=l22 lab=PDBUF}
C {lab_pin.sym} 580 370 0 1 {name=l23 lab=PDB}
C {lab_pin.sym} 580 340 0 1 {name=l24 lab=VDDA}
T {L 0.3: least off-current per drive at ff_hot} 540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 340 0 0 {name=MNPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=l25 lab=PDB}
C {lab_pin.sym} 1000 340 0 0 {name=l26 lab=PDBUF}
C {lab_pin.sym} 1040 370 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1040 340 0 1 {name=l28 lab=VSSA}
T {12 gate loads plus the PDA driver} 1000 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 340 0 0 {name=MPPDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 310 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 1460 340 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} 1500 370 0 1 {name=l31 lab=PDA}
C {lab_pin.sym} 1500 340 0 1 {name=l32 lab=VDDA}
T {header gate and 12 loads, on in power-down} 1460 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MNPDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l33 lab=PDA}
C {lab_pin.sym} 80 580 0 0 {name=l34 lab=PDB}
C {lab_pin.sym} 120 610 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 120 580 0 1 {name=l36 lab=VSSA}
T {L 0.13: NMOS leaks least at minimum length} 80 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 580 0 0 {name=MPHEAD l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 550 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 540 580 0 0 {name=l38 lab=PDA}
C {lab_pin.sym} 580 610 0 1 {name=l39 lab=VDDX}
C {lab_pin.sym} 580 580 0 1 {name=l40 lab=VDDA}
T {W 40, L 0.3: least off-current per on-resistance, 0.1 uA off at ff_hot} 540 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 580 0 0 {name=MNCLAMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l41 lab=VDDX}
C {lab_pin.sym} 1000 580 0 0 {name=l42 lab=PDA}
C {lab_pin.sym} 1040 610 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 1040 580 0 1 {name=l44 lab=VSSA}
T {holds VDDX at VSSA against header leakage} 1000 505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 580 0 0 {name=CDECAP model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 550 0 0 {name=l45 lab=VDDX}
C {lab_pin.sym} 1480 610 0 0 {name=l46 lab=VSSA}
T {5.4 pF: 45 mV droop at a full carry, tt} 1460 505 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=PD}
C {iopin.sym} -300 140 0 0 {name=p2 lab=PDA}
C {iopin.sym} -300 180 0 0 {name=p3 lab=PDB}
C {iopin.sym} -300 220 0 0 {name=p4 lab=VDDX}
C {iopin.sym} -300 260 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VSSA}
