* comparator wiring case: every budget net labelled, 1 fF to ground each,
* OUTA and OUTB 2.5 fF apart in coupling, LCLKB 12 fF over its 10 fF budget
.subckt tadc_core VDDA VSSA CMP
C0 xtadc_latch.DN 0 1f
C1 xtadc_latch.DP 0 1f
C2 xtadc_latch.OUTA 0 1f
C3 xtadc_latch.OUTB 0 1f
C4 xtadc_latch.TAIL1 0 1f
C5 xtadc_latch.TAIL2 0 1f
C6 xtadc_latch.SET 0 1f
C7 xtadc_latch.RST 0 1f
C8 xtadc_latch.SETB 0 1f
C9 xtadc_latch.RSTB 0 1f
C10 xtadc_latch.NQ 0 1f
C11 xtadc_latch.NQB 0 1f
C12 xtadc_latch.CMPB 0 1f
C13 CMP 0 1f
C14 xtadc_latch.INP 0 1f
C15 xtadc_preamp.OUTN 0 1f
C16 xtadc_preamp.O1N 0 1f
C17 xtadc_preamp.O1P 0 1f
C18 xtadc_clkgate.LCLK 0 1f
C19 xtadc_latch.LCLKB 0 1f
C20 xtadc_latch.OUTA xtadc_latch.OUTB 2.5f
C21 xtadc_latch.LCLKB VSSA 11000a
C22 a_100_200# 0 0.5f
X0 xtadc_latch.OUTA xtadc_latch.OUTB xtadc_latch.TAIL2 VSSA sg13_lv_nmos w=8u l=0.3u ng=2
.ends
