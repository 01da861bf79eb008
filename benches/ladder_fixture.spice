* tadc ladder fixture

* tadc_core with the latch idle and the count set by vcode and vpath, shared
* by the ladder benches. The bench includes the core and bias netlists.
.param lsb={0.30 / 256}
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}

* supplies and references
vvdda vdda 0 {vdd}
vrefp_source refp_source 0 0.40
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.10
rrefn refn_source vrefn 5
vin_source vin_source 0 0.25
rvin vin_source vin 5k

* latch idle, converter on
vclk_source clk_source 0 0
rclk clk_source clk 50
vpd_source pd_source 0 0
rpd pd_source pd 50

* count under test: the code and the path that sets t
* Along the up path c = (c - 1) + 1 above zero; along the down path c = c + 0.
vcode code 0 dc 0 pwl(0 128 10n 128 10.05n 129 20n 129 20.05n 128 30n 128 30.05n 128
+ 40n 128 40.05n 129 50n 129 50.05n 128 60n 128 60.05n 127)
vpath path 0 dc 1 pwl(0 0 10n 0 10.05n 1 20n 1 20.05n 0 30n 0 30.05n 1
+ 40n 1 40.05n 1 50n 1 50.05n 0 60n 0 60.05n 0)
bcount n 0 v={v(path) > 0.5 ? max(floor(v(code) + 0.5) - 1, 0) : min(floor(v(code) + 0.5), 255)}
bterm term_source 0 v={v(select) > 0.5 ? vddd * v(wave_term) : (v(path) > 0.5 ? (v(code) > 0.5 ? vddd : 0) : (v(code) > 255.5 ? vddd : 0))}

* the same sequence as bit waveforms with 50 ps edges, for the transient:
* (128,0) 10n (128,1) 20n (128,0) 30n (127,1) 40n (128,1) 50n (128,0) 60n (127,0)
* vselect is 0 in the dc sweeps, which then follow vcode and vpath.
vselect select 0 dc 0 pwl(0 0 1p 1)
vwave7 wave7 0 dc 1 pwl(0 1 30n 1 30.05n 0 40n 0 40.05n 1 60n 1 60.05n 0)
vwave_low wave_low 0 dc 0 pwl(0 0 30n 0 30.05n 1 40n 1 40.05n 0 60n 0 60.05n 1)
vwave_term wave_term 0 dc 0 pwl(0 0 10n 0 10.05n 1 20n 1 20.05n 0 30n 0 30.05n 1 50n 1 50.05n 0)

* bit drivers, 50 ohm
bd7 d7_source 0 v={vddd * (v(select) > 0.5 ? v(wave7) : bit(v(n) + 0.5, 7))}
bd6 d6_source 0 v={vddd * (v(select) > 0.5 ? v(wave_low) : bit(v(n) + 0.5, 6))}
bd5 d5_source 0 v={vddd * (v(select) > 0.5 ? v(wave_low) : bit(v(n) + 0.5, 5))}
bd4 d4_source 0 v={vddd * (v(select) > 0.5 ? v(wave_low) : bit(v(n) + 0.5, 4))}
bd3 d3_source 0 v={vddd * (v(select) > 0.5 ? v(wave_low) : bit(v(n) + 0.5, 3))}
bd2 d2_source 0 v={vddd * (v(select) > 0.5 ? v(wave_low) : bit(v(n) + 0.5, 2))}
bd1 d1_source 0 v={vddd * (v(select) > 0.5 ? v(wave_low) : bit(v(n) + 0.5, 1))}
bd0 d0_source 0 v={vddd * (v(select) > 0.5 ? v(wave_low) : bit(v(n) + 0.5, 0))}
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

