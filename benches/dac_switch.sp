DAC leg switch: stage delays and input load of the MSB and LSB switches

* supplies and references
vdda vdda 0 {vdd}
vlevel level 0 {vddd}
vrefp vrefp 0 0.4
vrefn vrefn 0 0.1
vpd pd 0 0
xheader pd pda pdb vddx vdda 0 tadc_header

* D from the logic: 50 ohm, 50 ps edges, plus a small AC term for the input capacitance
vdmsb dmsb_src 0 dc 0 ac 1 pwl(0 0 5n 0 5.05n {vddd} 10n {vddd} 10.05n 0)
rdmsb dmsb_src dmsb 50
vdlsb dlsb_src 0 dc 0 ac 1 pwl(0 0 5n 0 5.05n {vddd} 10n {vddd} 10.05n 0)
rdlsb dlsb_src dlsb 50

* switches, each into a 2R load at mid-scale with its ladder-side node capacitance
vmid mid 0 0.25
xmsb dmsb pda vrefp vrefn legmsb vddx vdda 0 tadc_dac_switch wn=48.64u ngn=128 wp=135.68u ngp=128 wx=2.2u wdp=12u wdn=4u
rmsb legmsb mid 1.8k
xcmsb legmsb 0 cparasitic C=50f
xlsb dlsb pda vrefp vrefn leglsb vddx vdda 0 tadc_dac_switch wn=0.38u ngn=1 wp=1.06u ngp=1 wx=0.6u wdp=0.6u wdn=0.4u
rlsb leglsb mid 1.8k
xclsb leglsb 0 cparasitic C=25f

.options method=gear reltol=1e-4

.control
save v(dmsb) v(level) v(vddx) v(xmsb.gatep) v(xmsb.gaten) v(legmsb) v(xlsb.gatep) v(xlsb.gaten) v(leglsb) i(vdmsb) i(vdlsb) i(vrefp)
echo "dac_switch: transient"
tran 2p 15n
let half = v(level)[0]/2
let gate = v(vddx)[length(v(vddx)) - 1]/2
meas tran t_d_rise when v(dmsb)=$&half rise=1
meas tran t_d_fall when v(dmsb)=$&half fall=1

* stage delays from D at half level, to the gates at half VDDX and LEG at mid-reference
foreach leg msb lsb
  meas tran t_gn_fall when v(x{$leg}.gaten)=$&gate fall=1 td=4n
  meas tran t_gp_rise when v(x{$leg}.gatep)=$&gate rise=1 td=4n
  meas tran t_leg_rise when v(leg{$leg})=0.25 rise=1 td=4n
  meas tran t_gp_fall when v(x{$leg}.gatep)=$&gate fall=1 td=9n
  meas tran t_gn_rise when v(x{$leg}.gaten)=$&gate rise=1 td=9n
  meas tran t_leg_fall when v(leg{$leg})=0.25 fall=1 td=9n
  let gn_off_ps = (t_gn_fall - t_d_rise)*1e12
  let gp_on_ps = (t_gp_rise - t_d_rise)*1e12
  let leg_rise_ps = (t_leg_rise - t_d_rise)*1e12
  let gp_off_ps = (t_gp_fall - t_d_fall)*1e12
  let gn_on_ps = (t_gn_rise - t_d_fall)*1e12
  let leg_fall_ps = (t_leg_fall - t_d_fall)*1e12
  echo "{$leg}_gn_off_ps = $&gn_off_ps"
  echo "{$leg}_gp_on_ps = $&gp_on_ps"
  echo "{$leg}_leg_rise_ps = $&leg_rise_ps"
  echo "{$leg}_gp_off_ps = $&gp_off_ps"
  echo "{$leg}_gn_on_ps = $&gn_on_ps"
  echo "{$leg}_leg_fall_ps = $&leg_fall_ps"
end

* overlap current from VREFP into VREFN while both sides conduct, against the static leg current
meas tran i_vrefp_static avg i(vrefp) from=9n to=9.9n
meas tran i_vrefp_peak min i(vrefp) from=9.9n to=10.6n
let overlap_current_ma = (i_vrefp_static - i_vrefp_peak)*1e3
echo "overlap_current_ma = $&overlap_current_ma"

* input capacitance of each switch, D low and D high
echo "dac_switch: input capacitance"
let logic = v(level)[0]
set logic_high = "$&logic"
foreach state 0 1
  if $state = 1
    alter vdmsb dc = $logic_high
    alter vdlsb dc = $logic_high
  end
  ac lin 1 100meg 100meg
  let c_msb = abs(imag(i(vdmsb)))/(2*pi*1e8)*1e15
  let c_lsb = abs(imag(i(vdlsb)))/(2*pi*1e8)*1e15
  echo "c_d{$state}_msb_ff = $&c_msb"
  echo "c_d{$state}_lsb_ff = $&c_lsb"
end
.endc
.end
