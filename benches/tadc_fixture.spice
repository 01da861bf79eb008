* tadc bench fixture

* The converter, its supplies and its logic, shared by the top-level benches.
* The logic's step path runs in transistors (spice/tadc_step.spice) and the
* rest of the counter in co-simulation.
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

* routes between the logic and the core
xcmp_wire cmp 0 cparasitic C=5f
xd7_wire d7 0 cparasitic C=10f
xd6_wire d6 0 cparasitic C=10f
xd5_wire d5 0 cparasitic C=10f
xd4_wire d4 0 cparasitic C=10f
xd3_wire d3 0 cparasitic C=10f
xd2_wire d2 0 cparasitic C=10f
xd1_wire d1 0 cparasitic C=10f
xd0_wire d0 0 cparasitic C=10f
xt_wire t 0 cparasitic C=10f

* step path in transistors
* The direction flip-flop's Q is T, and the counter takes it through one
* buffer as the direction.
xstep clk running cmp up8 up7 up6 up5 up4 up3 up2 up1
+ down8 down7 down6 down5 down4 down3 down2 down1
+ d7 d6 d5 d4 d3 d2 d1 d0 t direction level 0 tadc_step

* counter in co-simulation
* The up and down state registers reach the selects a clock-to-output and
* a wire after the clock point, as the flow times them on the routed logic
* (Loop timing, section The logic through the stock flow): 0.34, 0.21 and
* 0.11 ns at its slow, typical and fast corners, taken here by the logic
* supply. The direction path, in transistors, stays the later one into the
* selects at every corner (0.65 ns at ss, 1.08 V, -40 C), so the bridge
* neither sets the loop delay nor adds a select glitch of its own.
* Every other bridge has 1 ps of delay and 50 ps edges; d_cosim's own
* defaults of 1 ns would make the loop two periods long.
.param state_delay={vddd < 1.14 ? 0.34n : (vddd < 1.26 ? 0.21n : 0.11n)}
.model logic_in adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p
.model logic_core d_cosim simulation="$ROOT/build/cosim/tadc_cosim.so" delay={state_delay}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

alogic_in [clk pd direction] [digital_clk digital_pd digital_direction] logic_in
alogic [digital_direction digital_pd digital_clk]
+ [e_running e_valid e_code9 e_code8 e_code7 e_code6 e_code5 e_code4 e_code3 e_code2 e_code1 e_code0
+  e_up8 e_up7 e_up6 e_up5 e_up4 e_up3 e_up2 e_up1 e_up0
+  e_down8 e_down7 e_down6 e_down5 e_down4 e_down3 e_down2 e_down1 e_down0] logic_core

alogic_out [e_running e_valid e_code9 e_code8 e_code7 e_code6 e_code5 e_code4 e_code3 e_code2 e_code1 e_code0
+ e_up8 e_up7 e_up6 e_up5 e_up4 e_up3 e_up2 e_up1 e_up0
+ e_down8 e_down7 e_down6 e_down5 e_down4 e_down3 e_down2 e_down1 e_down0]
+ [running valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0] logic_out
