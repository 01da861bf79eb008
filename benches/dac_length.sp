DAC switch length: VREFP-side NMOS threshold and on-resistance against length

* VREFP-side NMOS in 1.25 um fingers, source at VREFP, body at VSSA
.param length=0.13u
vs source 0 0.4
vd drain 0 0.405
vg gate 0 {vdd}
xm drain gate source 0 sg13_lv_nmos w=10u l={length} ng=8 m=1

* VREFN-side NMOS as used, for the width ratio: 0.45 um fingers at 0.13 um
vsn sourcen 0 0.1
vdn drainn 0 0.105
xmn drainn gate sourcen 0 sg13_lv_nmos w=3.6u l=0.13u ng=8 m=1

.control
save i(vs) i(vsn)
echo "dac_length: on-resistance and threshold against length"
op
let ron_vrefn_ohm_um = 0.005/abs(i(vsn))*3.6
echo "ron_vrefn_ohm_um = $&ron_vrefn_ohm_um"
foreach nm 130 180 250 350 500 750 1000
  alterparam length = $nm*1e-9
  reset
  op
  let ron = 0.005/abs(i(vs))*10
  echo "ron_vrefp_l{$nm}_ohm_um = $&ron"

* threshold at a drain current of 100 nA per square, 5 mV across
  let icrit = 100e-9*10/($nm*1e-3)
  set icrit_value = "$&icrit"
  dc vg 0.2 1.2 2m
  meas dc vgs_at when i(vs)=$icrit_value
  let vth = vgs_at - 0.4
  echo "vth_l{$nm}_v = $&vth"
end
.endc
.end
