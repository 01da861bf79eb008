* tadc ladder fixture, Gray-order sweep

* tadc_core with the latch in reset and the count set by vindex, for the
* model's static run. vindex runs through the 512 states (n, t) of the
* count in Gray order, so that one switch changes from one point of the dc
* sweep to the next: each change of a switch costs the sweep's Newton
* iterations, which dominate the run. Bit 8 of the Gray index is t, bits 7
* to 0 are the ladder code n. The bench includes the core and bias netlists.
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}
.func gray(value, k) {abs(bit(value, k) - bit(value, k + 1))}

* supplies and references
vvdda vdda 0 {vdd}
vrefp_source refp_source 0 0.40
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.10
rrefn refn_source vrefn 5
vin_source vin_source 0 0.25
rvin vin_source vin 5k

* latch in reset with CLK high, converter on
vclk_source clk_source 0 {vddd}
rclk clk_source clk 50
vpd_source pd_source 0 0
rpd pd_source pd 50

* count under test
vindex index 0 0
bterm term_source 0 v={vddd * bit(v(index) + 0.5, 8)}
bd7 d7_source 0 v={vddd * gray(v(index) + 0.5, 7)}
bd6 d6_source 0 v={vddd * gray(v(index) + 0.5, 6)}
bd5 d5_source 0 v={vddd * gray(v(index) + 0.5, 5)}
bd4 d4_source 0 v={vddd * gray(v(index) + 0.5, 4)}
bd3 d3_source 0 v={vddd * gray(v(index) + 0.5, 3)}
bd2 d2_source 0 v={vddd * gray(v(index) + 0.5, 2)}
bd1 d1_source 0 v={vddd * gray(v(index) + 0.5, 1)}
bd0 d0_source 0 v={vddd * gray(v(index) + 0.5, 0)}
rd7 d7_source d7 50
rd6 d6_source d6 50
rd5 d5_source d5 50
rd4 d4_source d4 50
rd3 d3_source d3 50
rd2 d2_source d2 50
rd1 d1_source d1 50
rd0 d0_source d0 50
rt term_source t 50

xcore vdda 0 vrefp vrefn vin clk pd d7 d6 d5 d4 d3 d2 d1 d0 t vbp cmp vdac tadc_core
xbias pd vbp vdda 0 tadc_bias
xvbp_wire vbp 0 cparasitic C=50f
xcmp_load cmp 0 cparasitic C=5f
