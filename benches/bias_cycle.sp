Bias power-down cycle
* tadc_bias wakes at 200 ns, enters power-down again at 700 ns and wakes a
* second time at 1200 ns, so that the start-up must re-arm in power-down.
* t_off_ns: time after PD rises until the current of one tail falls
* below 1 % of its running value. i_pd2_ua: the cell's current from VDDA
* in the second power-down. t_start2_ns: 5 % settling of IB after the
* second release.
* Load and measures as in bias.sp.

.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vload vload 0 {vdd}

* power-down from the logic: VDDD level, 50 ohm, 50 ps edges
vpd pdsource 0 pwl(0 {vddd} 200n {vddd} 200.05n 0 700n 0 700.05n {vddd} 1200n {vddd} 1200.05n 0)
rpd pdsource pd 50

xbias pd vbp vdda 0 tadc_bias

* load: the preamplifier's two tails as drawn, twelve VBP units each, drains at VDDA - 0.1 V
xtail1 tail1 vbp vload vload sg13_lv_pmos w=60u l=0.5u ng=12 m=1
vtail1 tail1 0 {vdd-0.1}
xtail2 tail2 vbp vload vload sg13_lv_pmos w=60u l=0.5u ng=12 m=1
vtail2 tail2 0 {vdd-0.1}
* wire from the bias to the core
xwire vbp 0 cparasitic C=50f

* mirror copy that measures IB
xcopy copy vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
vcopy copy 0 {vdd/2}

.save i(vcopy) i(vtail1) i(vdda)

.control
echo "bias_cycle: transient, wake at 200 ns, sleep at 700 ns, wake at 1200 ns, run to 1700 ns"
tran 20p 1700n 0 100p
let ib = i(vcopy)
let itail = i(vtail1)

* first wake: final values before the second power-down
meas tran ifirst avg ib from=600n to=700n
meas tran itailfirst avg itail from=600n to=700n
let ib_ua = ifirst*1e6
echo "ib_ua = $&ib_ua"

* second wake: final values at the end
meas tran ifinal avg ib from=1600n to=1700n
let ib2_ua = ifinal*1e6
echo "ib2_ua = $&ib2_ua"

if ifirst < 1e-6 | ifinal < 1e-6
  echo "bias_cycle: FAILED, no current after a release"
else
  * power-down entry; a failed measure keeps its old value, so start from a sentinel
  let ioff = itailfirst*0.01
  let toff = -1
  meas tran toff when itail=$&ioff fall=last from=700n to=1200n
  if toff < 0
    echo "bias_cycle: FAILED, the tail current never fell below 1 % of its running value"
  else
    let t_off_ns = (toff - 700n)*1e9
    echo "t_off_ns = $&t_off_ns"
  end
  * second start
  let err = abs(ib/ifinal - 1)
  let tstart = -1
  meas tran tstart when err=0.05 cross=last from=1200n
  if tstart < 0
    echo "bias_cycle: FAILED, the second 5 % settling measure found no crossing"
  else
    let t_start2_ns = (tstart - 1200n)*1e9
    echo "t_start2_ns = $&t_start2_ns"
  end
end

* second power-down current, after entry has settled
meas tran ipd avg i(vdda) from=1100n to=1200n
let i_pd2_ua = -ipd*1e6
echo "i_pd2_ua = $&i_pd2_ua"
.endc
.end
