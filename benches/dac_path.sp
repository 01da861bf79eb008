DAC path: header, nine leg switches and R-2R ladder

* supplies and references
vdda vdda 0 {vdd}
vlevel level 0 {vddd}
vrefp_src refp_src 0 0.4
rrefp refp_src vrefp 5
vrefn_src refn_src 0 0.1
rrefn refn_src vrefn 5

* power-down: high until 20 ns
vpd pd_src 0 dc 0 pwl(0 {vddd} 20n {vddd} 20.05n 0)
rpd pd_src pd 50

* code sequence, 2.5 ns clock, each step held 10 ns:
* (128,0) -> 40 (127,1) -> 50 (128,1) -> 60 (128,0) -> 70 (127,0) -> 80 (127,1) -> 90 (128,0),
* then the termination leg toggles at 200 MHz from 100 ns to 140 ns
vd7 d7_src 0 dc 0 pwl(0 {vddd} 40n {vddd} 40.05n 0 50n 0 50.05n {vddd} 70n {vddd} 70.05n 0 90n 0 90.05n {vddd})
vd6 d6_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0 70n 0 70.05n {vddd} 90n {vddd} 90.05n 0)
vd5 d5_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0 70n 0 70.05n {vddd} 90n {vddd} 90.05n 0)
vd4 d4_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0 70n 0 70.05n {vddd} 90n {vddd} 90.05n 0)
vd3 d3_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0 70n 0 70.05n {vddd} 90n {vddd} 90.05n 0)
vd2 d2_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0 70n 0 70.05n {vddd} 90n {vddd} 90.05n 0)
vd1 d1_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0 70n 0 70.05n {vddd} 90n {vddd} 90.05n 0)
vd0 d0_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 50n {vddd} 50.05n 0 70n 0 70.05n {vddd} 90n {vddd} 90.05n 0)
vt t_src 0 dc 0 pwl(0 0 40n 0 40.05n {vddd} 60n {vddd} 60.05n 0 80n 0 80.05n {vddd} 90n {vddd} 90.05n 0
+ 100n 0 100.05n {vddd} 102.5n {vddd} 102.55n 0 105n 0 105.05n {vddd} 107.5n {vddd} 107.55n 0
+ 110n 0 110.05n {vddd} 112.5n {vddd} 112.55n 0 115n 0 115.05n {vddd} 117.5n {vddd} 117.55n 0
+ 120n 0 120.05n {vddd} 122.5n {vddd} 122.55n 0 125n 0 125.05n {vddd} 127.5n {vddd} 127.55n 0
+ 130n 0 130.05n {vddd} 132.5n {vddd} 132.55n 0 135n 0 135.05n {vddd} 137.5n {vddd} 137.55n 0)

* static codes for the dc sweep: vcode carries n, vtstatic the termination bit
vcode code 0 dc 0
bd7 d7_code d7_src v = {vddd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bd6 d6_code d6_src v = {vddd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bd5 d5_code d5_src v = {vddd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bd4 d4_code d4_src v = {vddd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd3 d3_code d3_src v = {vddd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd2 d2_code d2_src v = {vddd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd1 d1_code d1_src v = {vddd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd0 d0_code d0_src v = {vddd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
vtstatic t_code t_src dc 0
rd7 d7_code d7 50
rd6 d6_code d6 50
rd5 d5_code d5 50
rd4 d4_code d4 50
rd3 d3_code d3 50
rd2 d2_code d2 50
rd1 d1_code d1 50
rd0 d0_code d0 50
rt t_code t 50

* device under test
xheader pd pda pdb vddx vdda 0 tadc_header
xsw7 d7 pda vrefp vrefn leg7 vddx vdda 0 tadc_dac_switch wn=48.64u ngn=128 wp=135.68u ngp=128 wx=2.2u wdp=12u wdn=4u
xsw6 d6 pda vrefp vrefn leg6 vddx vdda 0 tadc_dac_switch wn=24.32u ngn=64 wp=67.84u ngp=64 wx=3.6u wdp=6u wdn=4u
xsw5 d5 pda vrefp vrefn leg5 vddx vdda 0 tadc_dac_switch wn=12.16u ngn=32 wp=33.92u ngp=32 wx=1.8u wdp=3u wdn=2u
xsw4 d4 pda vrefp vrefn leg4 vddx vdda 0 tadc_dac_switch wn=6.08u ngn=16 wp=16.96u ngp=16 wx=1.2u wdp=1.6u wdn=1.2u
xsw3 d3 pda vrefp vrefn leg3 vddx vdda 0 tadc_dac_switch wn=3.04u ngn=8 wp=8.48u ngp=8 wx=1.2u wdp=0.8u wdn=0.8u
xsw2 d2 pda vrefp vrefn leg2 vddx vdda 0 tadc_dac_switch wn=1.52u ngn=4 wp=4.24u ngp=4 wx=1.2u wdp=0.6u wdn=0.8u
xsw1 d1 pda vrefp vrefn leg1 vddx vdda 0 tadc_dac_switch wn=0.76u ngn=2 wp=2.12u ngp=2 wx=1.2u wdp=0.6u wdn=0.8u
xsw0 d0 pda vrefp vrefn leg0 vddx vdda 0 tadc_dac_switch wn=0.38u ngn=1 wp=1.06u ngp=1 wx=1.2u wdp=0.6u wdn=0.8u
xswt t pda vrefp vrefn term vddx vdda 0 tadc_dac_switch wn=0.38u ngn=1 wp=1.06u ngp=1 wx=0.6u wdp=0.6u wdn=0.4u
xladder leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 term vdac 0 tadc_r2r

* preamplifier INN gate, stand-in at its 120 fF budget
xload vdac 0 cparasitic C=120f

* on-resistance probes: the largest and smallest switch into a 2R-like load, on their own references
vdprobe dprobe_src 0 dc 0 pwl(0 0)
rdprobe dprobe_src dprobe 50
vmid mid 0 0.25
vprobep probep 0 0.4
vproben proben 0 0.1
xprobe7 dprobe pda probep proben probe7 vddx vdda 0 tadc_dac_switch wn=48.64u ngn=128 wp=135.68u ngp=128 wx=2.2u wdp=12u wdn=4u
vsense7 probe7 probe7r 0
rprobe7 probe7r mid 1.8k
xprobe0 dprobe pda probep proben probe0 vddx vdda 0 tadc_dac_switch wn=0.38u ngn=1 wp=1.06u ngp=1 wx=1.2u wdp=0.6u wdn=0.8u
vsense0 probe0 probe0r 0
rprobe0 probe0r mid 1.8k

.options method=gear reltol=1e-4

.control
echo "dac_path: transient, power-down, wake, code steps and tracking"
save v(vdac) v(pd) v(d7) v(t) v(leg7) v(term) v(level) v(vddx) i(vdda) i(vrefp_src) i(vrefn_src) v(probe7) v(probe0) i(vsense7) i(vsense0)
tran 10p 145n
let lsb = 0.3/256
let half = v(level)[0]/2

* power-down current after settling
meas tran i_vdda_pd avg i(vdda) from=12n to=19n
meas tran i_vrefp_pd avg i(vrefp_src) from=12n to=19n
meas tran i_vrefn_pd avg i(vrefn_src) from=12n to=19n
let i_pd_ua = (abs(i_vdda_pd) + abs(i_vrefp_pd) + abs(i_vrefn_pd))*1e6
let i_pd_vdda_na = -i_vdda_pd*1e9
let i_pd_vrefp_na = -i_vrefp_pd*1e9
let i_pd_vrefn_na = -i_vrefn_pd*1e9
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_vdda_na = $&i_pd_vdda_na"
echo "i_pd_vrefp_na = $&i_pd_vrefp_na"
echo "i_pd_vrefn_na = $&i_pd_vrefn_na"

* residues at the latch instant against the settled level: 0.70 ns after D
* changes at 1.08 V (ss), 0.90 ns at 1.2 V (tt), 1.00 ns at 1.32 V (ff)
let latch = 1.00e-9
if v(level)[0] < 1.26
  let latch = 0.90e-9
end
if v(level)[0] < 1.14
  let latch = 0.70e-9
end
let latch_delay_ns = latch*1e9
echo "latch_delay_ns = $&latch_delay_ns"
foreach step 40 50 60 70 80 90
  let tlatch = $step*1e-9 + 0.025e-9 + latch
  let tfinal = $step*1e-9 + 9.9e-9
  meas tran vlatch find v(vdac) at=$&tlatch
  meas tran vfinal find v(vdac) at=$&tfinal
  let residue = (vlatch - vfinal)/lsb
  echo "residue_at_{$step}ns_lsb = $&residue"
  if $step = 40
    let residue_carry_reverse_lsb = residue
  end
  if $step = 50
    let residue_carry_up_lsb = residue
  end
  if $step = 60
    let residue_term_down_lsb = residue
  end
  if $step = 70
    let residue_carry_down_lsb = residue
  end
  if $step = 80
    let residue_term_lsb = residue
  end
  if $step = 90
    let residue_carry_lsb = residue
  end
end
echo "residue_term_lsb = $&residue_term_lsb"
echo "residue_term_down_lsb = $&residue_term_down_lsb"
echo "residue_carry_lsb = $&residue_carry_lsb"
echo "residue_carry_reverse_lsb = $&residue_carry_reverse_lsb"
echo "residue_carry_up_lsb = $&residue_carry_up_lsb"
echo "residue_carry_down_lsb = $&residue_carry_down_lsb"

* switch delay, D at half the logic level to LEG at mid-reference and within 2 % of its step
meas tran leg7_low find v(leg7) at=49.9n
meas tran leg7_high find v(leg7) at=59.9n
meas tran term_low find v(term) at=79.9n
meas tran term_high find v(term) at=89.9n
let leg7_mid = (leg7_low + leg7_high)/2
let leg7_rise_settled = leg7_high - 0.02*(leg7_high - leg7_low)
let leg7_fall_settled = leg7_low + 0.02*(leg7_high - leg7_low)
let term_mid = (term_low + term_high)/2
let term_rise_settled = term_high - 0.02*(term_high - term_low)
let term_fall_settled = term_low + 0.02*(term_high - term_low)
meas tran t_d7_rise when v(d7)=$&half rise=1 td=49n
meas tran t_d7_fall when v(d7)=$&half fall=1 td=69n
meas tran t_t_rise when v(t)=$&half rise=1 td=79n
meas tran t_t_fall when v(t)=$&half fall=1 td=89n
meas tran t_leg7_rise when v(leg7)=$&leg7_mid rise=1 td=49n
meas tran t_leg7_fall when v(leg7)=$&leg7_mid fall=1 td=69n
meas tran t_term_rise when v(term)=$&term_mid rise=1 td=79n
meas tran t_term_fall when v(term)=$&term_mid fall=1 td=89n
meas tran s_leg7_rise when v(leg7)=$&leg7_rise_settled rise=1 td=49n
meas tran s_leg7_fall when v(leg7)=$&leg7_fall_settled fall=1 td=69n
meas tran s_term_rise when v(term)=$&term_rise_settled rise=1 td=79n
meas tran s_term_fall when v(term)=$&term_fall_settled fall=1 td=89n
let switch_delay_msb_rise_ns = (t_leg7_rise - t_d7_rise)*1e9
let switch_delay_msb_fall_ns = (t_leg7_fall - t_d7_fall)*1e9
let switch_delay_term_rise_ns = (t_term_rise - t_t_rise)*1e9
let switch_delay_term_fall_ns = (t_term_fall - t_t_fall)*1e9
let switch_settle_msb_rise_ns = (s_leg7_rise - t_d7_rise)*1e9
let switch_settle_msb_fall_ns = (s_leg7_fall - t_d7_fall)*1e9
let switch_settle_term_rise_ns = (s_term_rise - t_t_rise)*1e9
let switch_settle_term_fall_ns = (s_term_fall - t_t_fall)*1e9
echo "switch_delay_msb_rise_ns = $&switch_delay_msb_rise_ns"
echo "switch_delay_msb_fall_ns = $&switch_delay_msb_fall_ns"
echo "switch_delay_term_rise_ns = $&switch_delay_term_rise_ns"
echo "switch_delay_term_fall_ns = $&switch_delay_term_fall_ns"
echo "switch_settle_msb_rise_ns = $&switch_settle_msb_rise_ns"
echo "switch_settle_msb_fall_ns = $&switch_settle_msb_fall_ns"
echo "switch_settle_term_rise_ns = $&switch_settle_term_rise_ns"
echo "switch_settle_term_fall_ns = $&switch_settle_term_fall_ns"

* wake of the switched supply: PD at half level to VDDX within 5 % of VDDA
let vddx_ready = 0.95*v(level)[0]
meas tran t_pd_fall when v(pd)=$&half fall=1 td=19n
meas tran t_vddx_ready when v(vddx)=$&vddx_ready rise=1 td=19n
let t_wake_vddx_ns = (t_vddx_ready - t_pd_fall)*1e9
echo "t_wake_vddx_ns = $&t_wake_vddx_ns"
meas tran vddx_pd_mv find v(vddx) at=19n
let vddx_pd_mv = vddx_pd_mv*1e3
echo "vddx_pd_mv = $&vddx_pd_mv"

* supply droop at the carry
meas tran vddx_min min v(vddx) from=49n to=52n
meas tran vddx_before find v(vddx) at=49.9n
let vddx_droop_carry_mv = (vddx_before - vddx_min)*1e3
echo "vddx_droop_carry_mv = $&vddx_droop_carry_mv"

* tracking: T toggling at 200 MHz, against the same code held still
meas tran i_vdda_toggle avg i(vdda) from=110n to=130n
meas tran i_vrefp_toggle avg i(vrefp_src) from=110n to=130n
meas tran i_vrefn_toggle avg i(vrefn_src) from=110n to=130n
meas tran i_vdda_static avg i(vdda) from=141n to=145n
meas tran i_vrefp_static avg i(vrefp_src) from=141n to=145n
meas tran i_vrefn_static avg i(vrefn_src) from=141n to=145n
let i_vdda_toggle_ua = -i_vdda_toggle*1e6
let i_vrefp_toggle_ua = -i_vrefp_toggle*1e6
let i_vrefn_toggle_ua = -i_vrefn_toggle*1e6
let i_vdda_static_ua = -i_vdda_static*1e6
let p_driver_toggle_uw = (i_vdda_static - i_vdda_toggle)*v(level)[0]*1e6
let p_reference_uw = (-i_vrefp_toggle*0.4 - i_vrefn_toggle*0.1)*1e6
echo "i_vdda_toggle_ua = $&i_vdda_toggle_ua"
echo "i_vrefp_toggle_ua = $&i_vrefp_toggle_ua"
echo "i_vrefn_toggle_ua = $&i_vrefn_toggle_ua"
echo "i_vdda_static_ua = $&i_vdda_static_ua"
echo "p_driver_toggle_uw = $&p_driver_toggle_uw"
echo "p_reference_uw = $&p_reference_uw"

* static levels, both redundant forms: c = n (t = 0) and c = n + 1 (t = 1)
alter vpd dc = 0
let high = v(level)[0]
set logic_high = "$&high"
echo "dac_path: static levels of 512 codes"
dc vcode 0 255 1 vtstatic 0 $logic_high $logic_high
let levels = v(vdac)
let lsb = 0.3/256

* sweep index i: c = i for t = 0 (i < 256), c = i - 255 for t = 1
let index = vector(512)
let c = index - 255*floor(index/256)
let error = (levels - 0.1 - c*lsb)/lsb
let abs_error_max_lsb = vecmax(abs(error))
let step = (levels[511] - levels[0])/256
let inl = (levels - levels[0] - c*step)/step
let inl_max_lsb = vecmax(abs(inl))
let dnl0 = (levels[1,255] - levels[0,254])/step - 1
let dnl1 = (levels[257,511] - levels[256,510])/step - 1
let dnl0_top = (levels[511] - levels[255])/step - 1
let dnl1_bottom = (levels[256] - levels[0])/step - 1
let dnl_max_lsb = max(max(vecmax(abs(dnl0)), vecmax(abs(dnl1))), max(abs(dnl0_top), abs(dnl1_bottom)))
let redundancy_max_lsb = vecmax(abs(levels[256,510] - levels[1,255]))/step
let gain_error_lsb = (levels[511] - levels[0])/lsb - 256
let offset_lsb = (levels[0] - 0.1)/lsb
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "abs_error_max_lsb = $&abs_error_max_lsb"
echo "redundancy_max_lsb = $&redundancy_max_lsb"
echo "gain_error_lsb = $&gain_error_lsb"
echo "offset_lsb = $&offset_lsb"
foreach code 16 48 80 112 144 176 208 240
  let e = error[$code]
  echo "error_at_{$code}_lsb = $&e"
end

* the same with the 5 ohm reference resistance shorted, to separate the ladder's own error
alter rrefp = 1m
alter rrefn = 1m
echo "dac_path: static levels with stiff references"
dc vcode 0 255 1 vtstatic 0 $logic_high $logic_high
let levels = v(vdac)
let lsb = 0.3/256
let index = vector(512)
let c = index - 255*floor(index/256)
let step = (levels[511] - levels[0])/256
let inl = (levels - levels[0] - c*step)/step
let inl_stiff_lsb = vecmax(abs(inl))
let dnl0 = (levels[1,255] - levels[0,254])/step - 1
let dnl1 = (levels[257,511] - levels[256,510])/step - 1
let dnl0_top = (levels[511] - levels[255])/step - 1
let dnl1_bottom = (levels[256] - levels[0])/step - 1
let dnl_stiff_lsb = max(max(vecmax(abs(dnl0)), vecmax(abs(dnl1))), max(abs(dnl0_top), abs(dnl1_bottom)))
echo "dnl_stiff_lsb = $&dnl_stiff_lsb"
echo "inl_stiff_lsb = $&inl_stiff_lsb"

* on-resistance of the largest and smallest switch, both sides
alter vdprobe dc = $logic_high
op
let ron_p_msb_ohm = (0.4 - v(probe7))/abs(i(vsense7))
let ron_p_lsb_ohm = (0.4 - v(probe0))/abs(i(vsense0))
echo "ron_p_msb_ohm = $&ron_p_msb_ohm"
echo "ron_p_lsb_ohm = $&ron_p_lsb_ohm"
alter vdprobe dc = 0
op
let ron_n_msb_ohm = (v(probe7) - 0.1)/abs(i(vsense7))
let ron_n_lsb_ohm = (v(probe0) - 0.1)/abs(i(vsense0))
echo "ron_n_msb_ohm = $&ron_n_msb_ohm"
echo "ron_n_lsb_ohm = $&ron_n_lsb_ohm"
.endc
.end
