* tadc ladder bench

* Steps tadc_core's VDAC through all 257 levels with the latch idle, once
* along the up path of the count (t = 1 above code 0) and once along the
* down path (t = 0 below code 256), and writes levels.txt for post.py.
* A transient then records the settling residue at the latch instant for
* termination-leg steps and mid-scale carries. The latch fires 0.70 ns after
* D changes at 1.08 V (ss), 0.90 ns at 1.2 V (tt) and 1.00 ns at 1.32 V (ff),
* the timing of the transistor critical path.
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

.include $ROOT/spice/tadc_core.spice
xcore vdda 0 vrefp vrefn vin clk pd d7 d6 d5 d4 d3 d2 d1 d0 t vbp cmp vdac tadc_core
xbias pd vbp vdda 0 tadc_bias
xvbp_wire vbp 0 cparasitic C=50f
xcmp_load cmp 0 cparasitic C=5f

.options method=gear reltol=1e-4

.control
* static levels along both paths
alter vpath dc=1
dc vcode 0 256 1
alter vpath dc=0
dc vcode 0 256 1
let up = dc1.v(vdac)
let down = dc2.v(vdac)
let refp = dc2.v(vrefp)
let refn = dc2.v(vrefn)
set wr_singlescale
set wr_vecnames
wrdata levels.txt up down refp refn

* settling at the latch instant
echo "ladder: transient, termination-leg steps and mid-scale carries"
tran 10p 70n
let lsb = 0.30 / 256
let half = v(vdda)[0] / 2
let supply = v(vdda)[0]
let latch = 1.00e-9
if supply < 1.26
  let latch = 0.90e-9
end
if supply < 1.14
  let latch = 0.70e-9
end
meas tran t_term_up when v(t)=$&half rise=1 td=9.5n
meas tran t_term_down when v(t)=$&half fall=1 td=19.5n
meas tran t_carry_up when v(d7)=$&half rise=1 td=39.5n
meas tran t_carry_down when v(d6)=$&half rise=1 td=59.5n
let at_term_up = t_term_up + latch
let at_term_down = t_term_down + latch
let at_carry_up = t_carry_up + latch
let at_carry_down = t_carry_down + latch
meas tran term_before find v(vdac) at=9.5n
meas tran term_up_early find v(vdac) at=$&at_term_up
meas tran term_up_final find v(vdac) at=19.5n
meas tran term_down_early find v(vdac) at=$&at_term_down
meas tran term_down_final find v(vdac) at=29.5n
meas tran carry_up_before find v(vdac) at=39.5n
meas tran carry_up_early find v(vdac) at=$&at_carry_up
meas tran carry_up_final find v(vdac) at=49.5n
meas tran carry_down_before find v(vdac) at=59.5n
meas tran carry_down_early find v(vdac) at=$&at_carry_down
meas tran carry_down_final find v(vdac) at=69.5n
let latch_delay_ns = latch * 1e9
let residue_term_up_lsb = (term_up_early - term_up_final) / lsb
let residue_term_down_lsb = (term_down_early - term_down_final) / lsb
let residue_carry_up_lsb = (carry_up_early - carry_up_final) / lsb
let residue_carry_down_lsb = (carry_down_early - carry_down_final) / lsb
let residue_term_lsb = max(abs(residue_term_up_lsb), abs(residue_term_down_lsb))
let residue_carry_lsb = max(abs(residue_carry_up_lsb), abs(residue_carry_down_lsb))
let step_term_lsb = (term_up_final - term_before) / lsb
let step_carry_up_lsb = (carry_up_final - carry_up_before) / lsb
let step_carry_down_lsb = (carry_down_before - carry_down_final) / lsb
print residue_term_lsb residue_carry_lsb step_term_lsb step_carry_up_lsb step_carry_down_lsb
print latch_delay_ns residue_term_up_lsb residue_term_down_lsb residue_carry_up_lsb residue_carry_down_lsb
.endc
.end
