* tadc bench fixture

* The converter, its supplies and its logic, shared by the top-level benches.
* A bench sets t_release, the VIN source (node vin_source) and the ideal
* code (node ideal) before it includes this file.

* supplies and references
vvdda vdda 0 {vdd}
vlevel level 0 {vddd}
vrefp_source refp_source 0 0.40
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.10
rrefn refn_source vrefn 5

* input through the source impedance
rvin vin_source vin 5k

* clock and power-down, 50 ohm and 50 ps edges at the logic level
vclk_source clk_source 0 pulse(0 {vddd} 1.25n 50p 50p 1.2n 2.5n)
rclk clk_source clk 50
vpd_source pd_source 0 pwl(0 {vddd} {t_release} {vddd} {t_release + 50p} 0)
rpd pd_source pd 50

* converter
xdut vdda 0 vrefp vrefn vin clk pd d7 d6 d5 d4 d3 d2 d1 d0 t cmp vdac tadc_analog

* logic's load on CMP: flip-flop input and route
xcmp_load cmp 0 cparasitic C=5f

* logic in co-simulation
* CMP reaches the logic 0.15 ns late, its setup time, so a decision that
* misses the setup acts one period late as it would in the routed counter.
* The outputs follow the clock edge by 0.40 ns, the counter's clock-to-output;
* d_cosim's own default of 1 ns would make the loop two periods long.
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.15n fall_delay=0.15n
.model logic_clock adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p
.model logic_core d_cosim simulation="$ROOT/build/cosim/tadc_cosim.so" delay=0.40n
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

acmp_in [cmp] [digital_cmp] logic_in
aclock_in [clk pd] [digital_clk digital_pd] logic_clock
alogic [digital_cmp digital_pd digital_clk]
+ [e_valid e_code9 e_code8 e_code7 e_code6 e_code5 e_code4 e_code3 e_code2 e_code1 e_code0
+  e_t e_d7 e_d6 e_d5 e_d4 e_d3 e_d2 e_d1 e_d0] logic_core

alogic_out [e_d7 e_d6 e_d5 e_d4 e_d3 e_d2 e_d1 e_d0 e_t e_valid
+ e_code9 e_code8 e_code7 e_code6 e_code5 e_code4 e_code3 e_code2 e_code1 e_code0]
+ [d7 d6 d5 d4 d3 d2 d1 d0 t valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_out
