v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tadc_latch: PMOS-input double-tail latch with SR output} 0 -260 0 0 0.6 0.6 {}
T {Evaluates while LCLK is high. In reset (LCLK low) DN and DP sit at VSSA and OUTA and OUTB at VDDA; nothing draws current.} 0 -200 0 0 0.3 0.3 {}
T {The second stage regenerates from VDDA with the full supply on its inverters, which a four-high StrongARM stack lacks at 1.08 V and -40 C.} 0 -170 0 0 0.3 0.3 {}
T {The SR stage holds CMP through the reset phase, when SETB and RSTB are both high.} 0 -140 0 0 0.3 0.3 {}
T {clock driver: LCLKB is low while the latch evaluates} 0 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 130 0 0 {name=MCLKP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 100 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 130 0 0 {name=l2 lab=LCLK}
C {lab_pin.sym} 120 160 0 0 {name=l3 lab=LCLKB}
C {lab_pin.sym} 120 130 0 0 {name=l4 lab=VDDA}
T {resets DN and DP at the CLK rise; twice the first size for the wired LCLKB} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 130 0 0 {name=MCLKN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 0 {name=l5 lab=LCLKB}
C {lab_pin.sym} 600 130 0 0 {name=l6 lab=LCLK}
C {lab_pin.sym} 640 160 0 0 {name=l7 lab=VSSA}
C {lab_pin.sym} 640 130 0 0 {name=l8 lab=VSSA}
T {starts the first stage 55 ps after LCLK at ss} 680 170 0 0 0.2 0.2 {}
T {first stage: PMOS inputs integrate onto DN and DP, reset to VSSA} 0 390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 470 0 0 {name=MT1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 440 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 80 470 0 0 {name=l10 lab=LCLKB}
C {lab_pin.sym} 120 500 0 0 {name=l11 lab=TAIL1}
C {lab_pin.sym} 120 470 0 0 {name=l12 lab=VDDA}
T {integration current; 4u is 0.02 ns faster at ss_cold but moves the offset to -0.1 mV at ff_hot} 160 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 470 0 0 {name=MIN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 440 0 0 {name=l13 lab=TAIL1}
C {lab_pin.sym} 600 470 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 640 500 0 0 {name=l15 lab=DN}
C {lab_pin.sym} 640 470 0 0 {name=l16 lab=VDDA}
T {W for gain into DN; its offset is divided by the preamplifier gain} 680 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 470 0 0 {name=MIN2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 440 0 0 {name=l17 lab=TAIL1}
C {lab_pin.sym} 1120 470 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1160 500 0 0 {name=l19 lab=DP}
C {lab_pin.sym} 1160 470 0 0 {name=l20 lab=VDDA}
T {matches MIN1} 1200 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 470 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 440 0 0 {name=l21 lab=DN}
C {lab_pin.sym} 1640 470 0 0 {name=l22 lab=LCLKB}
C {lab_pin.sym} 1680 500 0 0 {name=l23 lab=VSSA}
C {lab_pin.sym} 1680 470 0 0 {name=l24 lab=VSSA}
T {clears DN each cycle, so no decision is remembered} 1720 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 730 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 700 0 0 {name=l25 lab=DP}
C {lab_pin.sym} 80 730 0 0 {name=l26 lab=LCLKB}
C {lab_pin.sym} 120 760 0 0 {name=l27 lab=VSSA}
C {lab_pin.sym} 120 730 0 0 {name=l28 lab=VSSA}
T {matches MR1} 160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 730 0 0 {name=MK1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 700 0 0 {name=l29 lab=LCLK}
C {lab_pin.sym} 600 730 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 640 760 0 0 {name=l31 lab=LCLK}
C {lab_pin.sym} 640 730 0 0 {name=l32 lab=VDDA}
T {gate capacitor on the rising LCLK: cancels the input pair's turn-on kick, offset within 0.025 mV} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 730 0 0 {name=MK2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 700 0 0 {name=l33 lab=LCLK}
C {lab_pin.sym} 1120 730 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 1160 760 0 0 {name=l35 lab=LCLK}
C {lab_pin.sym} 1160 730 0 0 {name=l36 lab=VDDA}
T {matches MK1} 1200 770 0 0 0.2 0.2 {}
T {second stage: cross-coupled inverters with an NMOS tail, held high by DN and DP} 0 990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1070 0 0 {name=MT2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1040 0 0 {name=l37 lab=TAIL2}
C {lab_pin.sym} 80 1070 0 0 {name=l38 lab=LCLK}
C {lab_pin.sym} 120 1100 0 0 {name=l39 lab=VSSA}
C {lab_pin.sym} 120 1070 0 0 {name=l40 lab=VSSA}
T {on with LCLK; MHA and MHB hold the outputs until DN and DP rise; the second stage is twice its first size, so 5 fF of wiring a net costs little} 160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1070 0 0 {name=MPA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1040 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 600 1070 0 0 {name=l42 lab=OUTB}
C {lab_pin.sym} 640 1100 0 0 {name=l43 lab=OUTA}
C {lab_pin.sym} 640 1070 0 0 {name=l44 lab=VDDA}
T {restores the winner; wider slows the fall} 680 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1070 0 0 {name=MNA l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1040 0 0 {name=l45 lab=OUTA}
C {lab_pin.sym} 1120 1070 0 0 {name=l46 lab=OUTB}
C {lab_pin.sym} 1160 1100 0 0 {name=l47 lab=TAIL2}
C {lab_pin.sym} 1160 1070 0 0 {name=l48 lab=VSSA}
T {L 0.3u: threshold 0.36 V at ss_cold, so it regenerates at 1.08 V, -40 C; 8u so that wiring is a small share of OUTA} 1200 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1070 0 0 {name=MPB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1040 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 1640 1070 0 0 {name=l50 lab=OUTA}
C {lab_pin.sym} 1680 1100 0 0 {name=l51 lab=OUTB}
C {lab_pin.sym} 1680 1070 0 0 {name=l52 lab=VDDA}
T {matches MPA} 1720 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1330 0 0 {name=MNB l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1300 0 0 {name=l53 lab=OUTB}
C {lab_pin.sym} 80 1330 0 0 {name=l54 lab=OUTA}
C {lab_pin.sym} 120 1360 0 0 {name=l55 lab=TAIL2}
C {lab_pin.sym} 120 1330 0 0 {name=l56 lab=VSSA}
T {matches MNA} 160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1330 0 0 {name=MHA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1300 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 600 1330 0 0 {name=l58 lab=DN}
C {lab_pin.sym} 640 1360 0 0 {name=l59 lab=OUTA}
C {lab_pin.sym} 640 1330 0 0 {name=l60 lab=VDDA}
T {8u: holds OUTA near VDDA until DN rises, so MNA and MNB start regenerating at a high common mode; half that lets the outputs sag} 680 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1330 0 0 {name=MHB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1300 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1120 1330 0 0 {name=l62 lab=DP}
C {lab_pin.sym} 1160 1360 0 0 {name=l63 lab=OUTB}
C {lab_pin.sym} 1160 1330 0 0 {name=l64 lab=VDDA}
T {matches MHA} 1200 1370 0 0 0.2 0.2 {}
T {buffers: SET and RST rise when OUTB and OUTA fall; INP above INN makes OUTB fall} 0 1590 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1670 0 0 {name=MI1P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1640 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 80 1670 0 0 {name=l66 lab=OUTB}
C {lab_pin.sym} 120 1700 0 0 {name=l67 lab=SET}
C {lab_pin.sym} 120 1670 0 0 {name=l68 lab=VDDA}
T {3u against 2u: a lower threshold, so the common-mode dip of the loser lifts SET only part way at ss_hot; 2u against 0.5u set both SET and RST and made CMP glitch} 160 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1670 0 0 {name=MI1N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1640 0 0 {name=l69 lab=SET}
C {lab_pin.sym} 600 1670 0 0 {name=l70 lab=OUTB}
C {lab_pin.sym} 640 1700 0 0 {name=l71 lab=VSSA}
C {lab_pin.sym} 640 1670 0 0 {name=l72 lab=VSSA}
T {2u: sets the threshold with MI1P} 680 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1670 0 0 {name=MI2P l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1640 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 1120 1670 0 0 {name=l74 lab=OUTA}
C {lab_pin.sym} 1160 1700 0 0 {name=l75 lab=RST}
C {lab_pin.sym} 1160 1670 0 0 {name=l76 lab=VDDA}
T {matches MI1P} 1200 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1670 0 0 {name=MI2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1640 0 0 {name=l77 lab=RST}
C {lab_pin.sym} 1640 1670 0 0 {name=l78 lab=OUTA}
C {lab_pin.sym} 1680 1700 0 0 {name=l79 lab=VSSA}
C {lab_pin.sym} 1680 1670 0 0 {name=l80 lab=VSSA}
T {matches MI1N} 1720 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1930 0 0 {name=MI3P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1900 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 80 1930 0 0 {name=l82 lab=SET}
C {lab_pin.sym} 120 1960 0 0 {name=l83 lab=SETB}
C {lab_pin.sym} 120 1930 0 0 {name=l84 lab=VDDA}
T {keeps the SR load off OUTB, whose load must not depend on CMP} 160 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1930 0 0 {name=MI3N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1900 0 0 {name=l85 lab=SETB}
C {lab_pin.sym} 600 1930 0 0 {name=l86 lab=SET}
C {lab_pin.sym} 640 1960 0 0 {name=l87 lab=VSSA}
C {lab_pin.sym} 640 1930 0 0 {name=l88 lab=VSSA}
T {drives the NAND input} 680 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1930 0 0 {name=MI4P l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1900 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 1120 1930 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 1160 1960 0 0 {name=l91 lab=RSTB}
C {lab_pin.sym} 1160 1930 0 0 {name=l92 lab=VDDA}
T {matches MI3P} 1200 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1930 0 0 {name=MI4N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1900 0 0 {name=l93 lab=RSTB}
C {lab_pin.sym} 1640 1930 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 1680 1960 0 0 {name=l95 lab=VSSA}
C {lab_pin.sym} 1680 1930 0 0 {name=l96 lab=VSSA}
T {matches MI3N} 1720 1970 0 0 0.2 0.2 {}
T {NAND SR latch: CMP is high when INP is above INN} 0 2190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2270 0 0 {name=MQ1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2240 0 0 {name=l97 lab=VDDA}
C {lab_pin.sym} 80 2270 0 0 {name=l98 lab=SETB}
C {lab_pin.sym} 120 2300 0 0 {name=l99 lab=CMP}
C {lab_pin.sym} 120 2270 0 0 {name=l100 lab=VDDA}
T {sets CMP one gate after SETB falls} 160 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2270 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2240 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 600 2270 0 0 {name=l102 lab=CMPB}
C {lab_pin.sym} 640 2300 0 0 {name=l103 lab=CMP}
C {lab_pin.sym} 640 2270 0 0 {name=l104 lab=VDDA}
T {narrow: holds CMP in reset, yields fast when CMPB rises} 680 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2270 0 0 {name=MQ3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2240 0 0 {name=l105 lab=CMP}
C {lab_pin.sym} 1120 2270 0 0 {name=l106 lab=SETB}
C {lab_pin.sym} 1160 2300 0 0 {name=l107 lab=NQ}
C {lab_pin.sym} 1160 2270 0 0 {name=l108 lab=VSSA}
T {stack for the CMP fall, twice its first size with the rest of the SR stage, so the wired CMP still falls in one gate} 1200 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2270 0 0 {name=MQ4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2240 0 0 {name=l109 lab=NQ}
C {lab_pin.sym} 1640 2270 0 0 {name=l110 lab=CMPB}
C {lab_pin.sym} 1680 2300 0 0 {name=l111 lab=VSSA}
C {lab_pin.sym} 1680 2270 0 0 {name=l112 lab=VSSA}
T {as MQ3} 1720 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2530 0 0 {name=MQB1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2500 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 80 2530 0 0 {name=l114 lab=RSTB}
C {lab_pin.sym} 120 2560 0 0 {name=l115 lab=CMPB}
C {lab_pin.sym} 120 2530 0 0 {name=l116 lab=VDDA}
T {matches MQ1} 160 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2530 0 0 {name=MQB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2500 0 0 {name=l117 lab=VDDA}
C {lab_pin.sym} 600 2530 0 0 {name=l118 lab=CMP}
C {lab_pin.sym} 640 2560 0 0 {name=l119 lab=CMPB}
C {lab_pin.sym} 640 2530 0 0 {name=l120 lab=VDDA}
T {matches MQ2} 680 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2530 0 0 {name=MQB3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2500 0 0 {name=l121 lab=CMPB}
C {lab_pin.sym} 1120 2530 0 0 {name=l122 lab=RSTB}
C {lab_pin.sym} 1160 2560 0 0 {name=l123 lab=NQB}
C {lab_pin.sym} 1160 2530 0 0 {name=l124 lab=VSSA}
T {matches MQ3} 1200 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2530 0 0 {name=MQB4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2500 0 0 {name=l125 lab=NQB}
C {lab_pin.sym} 1640 2530 0 0 {name=l126 lab=CMP}
C {lab_pin.sym} 1680 2560 0 0 {name=l127 lab=VSSA}
C {lab_pin.sym} 1680 2530 0 0 {name=l128 lab=VSSA}
T {matches MQ4} 1720 2570 0 0 0.2 0.2 {}
T {wire estimates: the drawn core's budget, 5 fF on each latch net and 10 fF on LCLKB} 0 3090 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 3210 0 0 {name=CWDN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 3180 0 0 {name=lw1 lab=DN}
C {lab_pin.sym} 100 3240 0 0 {name=lw2 lab=VSSA}
T {latch net} 80 3135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3210 0 0 {name=CWDP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 3180 0 0 {name=lw3 lab=DP}
C {lab_pin.sym} 500 3240 0 0 {name=lw4 lab=VSSA}
T {latch net} 480 3135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3210 0 0 {name=CWOUTA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3180 0 0 {name=lw5 lab=OUTA}
C {lab_pin.sym} 900 3240 0 0 {name=lw6 lab=VSSA}
T {latch net} 880 3135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3210 0 0 {name=CWOUTB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 3180 0 0 {name=lw7 lab=OUTB}
C {lab_pin.sym} 1300 3240 0 0 {name=lw8 lab=VSSA}
T {latch net} 1280 3135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 3430 0 0 {name=CWTAIL1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 3400 0 0 {name=lw9 lab=TAIL1}
C {lab_pin.sym} 100 3460 0 0 {name=lw10 lab=VSSA}
T {latch net} 80 3355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3430 0 0 {name=CWTAIL2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 3400 0 0 {name=lw11 lab=TAIL2}
C {lab_pin.sym} 500 3460 0 0 {name=lw12 lab=VSSA}
T {latch net} 480 3355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3430 0 0 {name=CWSET model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3400 0 0 {name=lw13 lab=SET}
C {lab_pin.sym} 900 3460 0 0 {name=lw14 lab=VSSA}
T {latch net} 880 3355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3430 0 0 {name=CWRST model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 3400 0 0 {name=lw15 lab=RST}
C {lab_pin.sym} 1300 3460 0 0 {name=lw16 lab=VSSA}
T {latch net} 1280 3355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 3650 0 0 {name=CWSETB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 3620 0 0 {name=lw17 lab=SETB}
C {lab_pin.sym} 100 3680 0 0 {name=lw18 lab=VSSA}
T {latch net} 80 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3650 0 0 {name=CWRSTB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 3620 0 0 {name=lw19 lab=RSTB}
C {lab_pin.sym} 500 3680 0 0 {name=lw20 lab=VSSA}
T {latch net} 480 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3650 0 0 {name=CWNQ model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3620 0 0 {name=lw21 lab=NQ}
C {lab_pin.sym} 900 3680 0 0 {name=lw22 lab=VSSA}
T {latch net} 880 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3650 0 0 {name=CWNQB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 3620 0 0 {name=lw23 lab=NQB}
C {lab_pin.sym} 1300 3680 0 0 {name=lw24 lab=VSSA}
T {latch net} 1280 3575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 3870 0 0 {name=CWCMP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 3840 0 0 {name=lw25 lab=CMP}
C {lab_pin.sym} 100 3900 0 0 {name=lw26 lab=VSSA}
T {latch net} 80 3795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3870 0 0 {name=CWCMPB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 3840 0 0 {name=lw27 lab=CMPB}
C {lab_pin.sym} 500 3900 0 0 {name=lw28 lab=VSSA}
T {latch net} 480 3795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3870 0 0 {name=CWLCLK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3840 0 0 {name=lw29 lab=LCLK}
C {lab_pin.sym} 900 3900 0 0 {name=lw30 lab=VSSA}
T {latch share of LCLK} 880 3795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3870 0 0 {name=CWLCLKB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 3840 0 0 {name=lw31 lab=LCLKB}
C {lab_pin.sym} 1300 3900 0 0 {name=lw32 lab=VSSA}
T {clock driver to both stages} 1280 3795 0 0 0.2 0.2 {}
C {iopin.sym} 100 2890 0 0 {name=p1 lab=INP}
C {iopin.sym} 260 2890 0 0 {name=p2 lab=INN}
C {iopin.sym} 420 2890 0 0 {name=p3 lab=LCLK}
C {iopin.sym} 580 2890 0 0 {name=p4 lab=CMP}
C {iopin.sym} 740 2890 0 0 {name=p5 lab=CMPB}
C {iopin.sym} 900 2890 0 0 {name=p6 lab=VDDA}
C {iopin.sym} 1060 2890 0 0 {name=p7 lab=VSSA}
