v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_r2r: R-2R ladder} 0 -260 0 0 0.6 0.6 {}
T {Leg k is 2R from LEGk to node k, series R joins node k to node k+1, OUT is node 7.} 0 -200 0 0 0.3 0.3 {}
T {TERM is a switched 2R into node 0 of the same weight as leg 0, for 257 levels.} 0 -170 0 0 0.3 0.3 {}
T {rppd parasitic capacitance is in the model; cap_cpara are wire estimates.} 0 -140 0 0 0.3 0.3 {}
T {Units of 894 ohm, 1/1.7 of the first 1516 ohm: a mid-scale carry settles within 0.5 LSB 0.70 ns after D at ss, and the 5 ohm reference resistance still leaves the DNL below 0.5 LSB.} 0 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RLEG7A w=8.2e-6 l=27.95e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=LEG7}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=MID7}
T {leg 7 2R, first unit: 8.2 x 27.95 um, 894 ohm, 229 um2 for MSB matching} 80 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RLEG7B w=8.2e-6 l=27.95e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l3 lab=MID7}
C {lab_pin.sym} 500 130 0 0 {name=l4 lab=OUT}
T {leg 7 2R, second unit: 8.2 x 27.95 um, 894 ohm, 229 um2 for MSB matching} 480 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RLEG6A w=8.2e-6 l=27.95e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 0 {name=l5 lab=LEG6}
C {lab_pin.sym} 900 130 0 0 {name=l6 lab=MID6}
T {leg 6 2R, first unit: 8.2 x 27.95 um, 894 ohm, 229 um2 for MSB matching} 880 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RLEG6B w=8.2e-6 l=27.95e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l7 lab=MID6}
C {lab_pin.sym} 1300 130 0 0 {name=l8 lab=NODE6}
T {leg 6 2R, second unit: 8.2 x 27.95 um, 894 ohm, 229 um2 for MSB matching} 1280 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=RLEG5A w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 70 0 0 {name=l9 lab=LEG5}
C {lab_pin.sym} 1700 130 0 0 {name=l10 lab=MID5}
T {leg 5 2R, first unit: 5.8 x 19.69 um, same 894 ohm at half area} 1680 25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RLEG5B w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 290 0 0 {name=l11 lab=MID5}
C {lab_pin.sym} 100 350 0 0 {name=l12 lab=NODE5}
T {leg 5 2R, second unit: 5.8 x 19.69 um, same 894 ohm at half area} 80 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 320 0 0 {name=RLEG4A w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 290 0 0 {name=l13 lab=LEG4}
C {lab_pin.sym} 500 350 0 0 {name=l14 lab=MID4}
T {leg 4 2R, first unit: 5.8 x 19.69 um, same 894 ohm at half area} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 320 0 0 {name=RLEG4B w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 290 0 0 {name=l15 lab=MID4}
C {lab_pin.sym} 900 350 0 0 {name=l16 lab=NODE4}
T {leg 4 2R, second unit: 5.8 x 19.69 um, same 894 ohm at half area} 880 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 320 0 0 {name=RLEG3A w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 290 0 0 {name=l17 lab=LEG3}
C {lab_pin.sym} 1300 350 0 0 {name=l18 lab=MID3}
T {leg 3 2R, first unit: 5.8 x 19.69 um, same 894 ohm at half area} 1280 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 320 0 0 {name=RLEG3B w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 290 0 0 {name=l19 lab=MID3}
C {lab_pin.sym} 1700 350 0 0 {name=l20 lab=NODE3}
T {leg 3 2R, second unit: 5.8 x 19.69 um, same 894 ohm at half area} 1680 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 540 0 0 {name=RLEG2A w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 510 0 0 {name=l21 lab=LEG2}
C {lab_pin.sym} 100 570 0 0 {name=l22 lab=MID2}
T {leg 2 2R, first unit: 5.8 x 19.69 um, same 894 ohm at half area} 80 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 540 0 0 {name=RLEG2B w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 510 0 0 {name=l23 lab=MID2}
C {lab_pin.sym} 500 570 0 0 {name=l24 lab=NODE2}
T {leg 2 2R, second unit: 5.8 x 19.69 um, same 894 ohm at half area} 480 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 540 0 0 {name=RLEG1A w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 510 0 0 {name=l25 lab=LEG1}
C {lab_pin.sym} 900 570 0 0 {name=l26 lab=MID1}
T {leg 1 2R, first unit: 5.8 x 19.69 um, same 894 ohm at half area} 880 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 540 0 0 {name=RLEG1B w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 510 0 0 {name=l27 lab=MID1}
C {lab_pin.sym} 1300 570 0 0 {name=l28 lab=NODE1}
T {leg 1 2R, second unit: 5.8 x 19.69 um, same 894 ohm at half area} 1280 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 540 0 0 {name=RLEG0A w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 510 0 0 {name=l29 lab=LEG0}
C {lab_pin.sym} 1700 570 0 0 {name=l30 lab=MID0}
T {leg 0 2R, first unit: 5.8 x 19.69 um, same 894 ohm at half area} 1680 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 760 0 0 {name=RLEG0B w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 730 0 0 {name=l31 lab=MID0}
C {lab_pin.sym} 100 790 0 0 {name=l32 lab=NODE0}
T {leg 0 2R, second unit: 5.8 x 19.69 um, same 894 ohm at half area} 80 685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 760 0 0 {name=RTERMA w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 730 0 0 {name=l33 lab=TERM}
C {lab_pin.sym} 500 790 0 0 {name=l34 lab=MIDTERM}
T {termination 2R, first unit: 5.8 x 19.69 um, same 894 ohm at half area} 480 685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 760 0 0 {name=RTERMB w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 730 0 0 {name=l35 lab=MIDTERM}
C {lab_pin.sym} 900 790 0 0 {name=l36 lab=NODE0}
T {termination 2R, second unit: 5.8 x 19.69 um, same 894 ohm at half area} 880 685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 760 0 0 {name=RSERIES1 w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 730 0 0 {name=l37 lab=NODE0}
C {lab_pin.sym} 1300 790 0 0 {name=l38 lab=NODE1}
T {series R, node 0 to 1: 5.8 x 19.69 um, same 894 ohm at half area} 1280 685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 760 0 0 {name=RSERIES2 w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 730 0 0 {name=l39 lab=NODE1}
C {lab_pin.sym} 1700 790 0 0 {name=l40 lab=NODE2}
T {series R, node 1 to 2: 5.8 x 19.69 um, same 894 ohm at half area} 1680 685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 980 0 0 {name=RSERIES3 w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 950 0 0 {name=l41 lab=NODE2}
C {lab_pin.sym} 100 1010 0 0 {name=l42 lab=NODE3}
T {series R, node 2 to 3: 5.8 x 19.69 um, same 894 ohm at half area} 80 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 980 0 0 {name=RSERIES4 w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 950 0 0 {name=l43 lab=NODE3}
C {lab_pin.sym} 500 1010 0 0 {name=l44 lab=NODE4}
T {series R, node 3 to 4: 5.8 x 19.69 um, same 894 ohm at half area} 480 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 980 0 0 {name=RSERIES5 w=5.8e-6 l=19.69e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 950 0 0 {name=l45 lab=NODE4}
C {lab_pin.sym} 900 1010 0 0 {name=l46 lab=NODE5}
T {series R, node 4 to 5: 5.8 x 19.69 um, same 894 ohm at half area} 880 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 980 0 0 {name=RSERIES6 w=8.2e-6 l=27.95e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 950 0 0 {name=l47 lab=NODE5}
C {lab_pin.sym} 1300 1010 0 0 {name=l48 lab=NODE6}
T {series R, node 5 to 6: 8.2 x 27.95 um, 894 ohm, 229 um2 for MSB matching} 1280 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 980 0 0 {name=RSERIES7 w=8.2e-6 l=27.95e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 950 0 0 {name=l49 lab=NODE6}
C {lab_pin.sym} 1700 1010 0 0 {name=l50 lab=OUT}
T {series R, node 6 to 7: 8.2 x 27.95 um, 894 ohm, 229 um2 for MSB matching} 1680 905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=CWOUT model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 100 1230 0 0 {name=l52 lab=VSSA}
T {wire estimate, OUT to preamplifier and port} 80 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=CWNODE0 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l53 lab=NODE0}
C {lab_pin.sym} 500 1230 0 0 {name=l54 lab=VSSA}
T {wire estimate, 20 um ladder node} 480 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CWNODE1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l55 lab=NODE1}
C {lab_pin.sym} 900 1230 0 0 {name=l56 lab=VSSA}
T {wire estimate, 20 um ladder node} 880 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=CWNODE2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l57 lab=NODE2}
C {lab_pin.sym} 1300 1230 0 0 {name=l58 lab=VSSA}
T {wire estimate, 20 um ladder node} 1280 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1200 0 0 {name=CWNODE3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l59 lab=NODE3}
C {lab_pin.sym} 1700 1230 0 0 {name=l60 lab=VSSA}
T {wire estimate, 20 um ladder node} 1680 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1420 0 0 {name=CWNODE4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 100 1390 0 0 {name=l61 lab=NODE4}
C {lab_pin.sym} 100 1450 0 0 {name=l62 lab=VSSA}
T {wire estimate, 20 um ladder node} 80 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1420 0 0 {name=CWNODE5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 1390 0 0 {name=l63 lab=NODE5}
C {lab_pin.sym} 500 1450 0 0 {name=l64 lab=VSSA}
T {wire estimate, 20 um ladder node} 480 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1420 0 0 {name=CWNODE6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1390 0 0 {name=l65 lab=NODE6}
C {lab_pin.sym} 900 1450 0 0 {name=l66 lab=VSSA}
T {wire estimate, 20 um ladder node} 880 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1420 0 0 {name=CWLEG7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1390 0 0 {name=l67 lab=LEG7}
C {lab_pin.sym} 1300 1450 0 0 {name=l68 lab=VSSA}
T {wire estimate, switch to ladder} 1280 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1420 0 0 {name=CWLEG6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 0 {name=l69 lab=LEG6}
C {lab_pin.sym} 1700 1450 0 0 {name=l70 lab=VSSA}
T {wire estimate, switch to ladder} 1680 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1640 0 0 {name=CWLEG5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1610 0 0 {name=l71 lab=LEG5}
C {lab_pin.sym} 100 1670 0 0 {name=l72 lab=VSSA}
T {wire estimate, switch to ladder} 80 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1640 0 0 {name=CWLEG4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1610 0 0 {name=l73 lab=LEG4}
C {lab_pin.sym} 500 1670 0 0 {name=l74 lab=VSSA}
T {wire estimate, switch to ladder} 480 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1640 0 0 {name=CWLEG3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1610 0 0 {name=l75 lab=LEG3}
C {lab_pin.sym} 900 1670 0 0 {name=l76 lab=VSSA}
T {wire estimate, switch to ladder} 880 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1640 0 0 {name=CWLEG2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1610 0 0 {name=l77 lab=LEG2}
C {lab_pin.sym} 1300 1670 0 0 {name=l78 lab=VSSA}
T {wire estimate, switch to ladder} 1280 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1640 0 0 {name=CWLEG1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 1610 0 0 {name=l79 lab=LEG1}
C {lab_pin.sym} 1700 1670 0 0 {name=l80 lab=VSSA}
T {wire estimate, switch to ladder} 1680 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1860 0 0 {name=CWLEG0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1830 0 0 {name=l81 lab=LEG0}
C {lab_pin.sym} 100 1890 0 0 {name=l82 lab=VSSA}
T {wire estimate, switch to ladder} 80 1785 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1860 0 0 {name=CWTERM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1830 0 0 {name=l83 lab=TERM}
C {lab_pin.sym} 500 1890 0 0 {name=l84 lab=VSSA}
T {wire estimate, switch to ladder} 480 1785 0 0 0.2 0.2 {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=LEG7}
C {iopin.sym} -300 140 0 0 {name=p2 lab=LEG6}
C {iopin.sym} -300 180 0 0 {name=p3 lab=LEG5}
C {iopin.sym} -300 220 0 0 {name=p4 lab=LEG4}
C {iopin.sym} -300 260 0 0 {name=p5 lab=LEG3}
C {iopin.sym} -300 300 0 0 {name=p6 lab=LEG2}
C {iopin.sym} -300 340 0 0 {name=p7 lab=LEG1}
C {iopin.sym} -300 380 0 0 {name=p8 lab=LEG0}
C {iopin.sym} -300 420 0 0 {name=p9 lab=TERM}
C {iopin.sym} -300 460 0 0 {name=p10 lab=OUT}
C {iopin.sym} -300 500 0 0 {name=p11 lab=VSSA}
