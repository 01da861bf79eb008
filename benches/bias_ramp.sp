Bias start-up from a supply ramp
* VDDA ramps from 0 to its corner value in 1 us with PD held low, so the
* start-up alone must bring the loop up. t_start_ns is the time after the
* ramp ends from which IB, the current of a mirror copy of the diode unit,
* and the current of one of the two tails stay within 5 % of their final
* values (the later of the two).

.options method=gear reltol=1e-4
.param t_ramp=1u

* supplies ramp together
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vload vload 0 pwl(0 0 {t_ramp} {vdd})

* power-down held low by the logic through 50 ohm
vpd pdsource 0 0
rpd pdsource pd 50

xbias pd vbp vdda 0 tadc_bias

* load: the preamplifier's two tails as drawn, twelve VBP units each, drains 0.1 V below VDDA
xtail1 tail1 vbp vload vload sg13_lv_pmos w=60u l=0.5u ng=12 m=1
etail1 tail1_source 0 vload 0 1
vtail1 tail1_source tail1 0.1
xtail2 tail2 vbp vload vload sg13_lv_pmos w=60u l=0.5u ng=12 m=1
etail2 tail2_source 0 vload 0 1
vtail2 tail2_source tail2 0.1
* wire from the bias to the core
xwire vbp 0 cparasitic C=50f

* mirror copy that measures IB, drain at half of VDDA
xcopy copy vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
ecopy copy_source 0 vload 0 0.5
vcopy copy_source copy 0

.save i(vcopy) i(vtail1) v(vdda)

.control
echo "bias_ramp: transient, VDDA ramps for 1 us, run to 2 us"
tran 50p 2u 0 200p
let ib = -i(vcopy)
let itail = -i(vtail1)

* final values: last 100 ns, and drift against the 100 ns before
meas tran ifinal avg ib from=1.9u to=2u
meas tran iearlier avg ib from=1.8u to=1.9u
meas tran itailfinal avg itail from=1.9u to=2u
let ib_ua = ifinal * 1e6
let i_tail_ua = itailfinal * 1e6
let drift_pct = abs(iearlier / ifinal - 1) * 100
echo "ib_ua = $&ib_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "drift_pct = $&drift_pct"

* settling after the ramp
if abs(ifinal) < 1e-6 | abs(itailfinal) < 1e-6
  echo "bias_ramp: FAILED, no current after the ramp (the start-up did not start the loop)"
else
  let errcopy = abs(ib / ifinal - 1)
  let errtail = abs(itail / itailfinal - 1)
  let tcopy = -1
  let ttail = -1
  meas tran tcopy when errcopy=0.05 cross=last from=0
  meas tran ttail when errtail=0.05 cross=last from=0
  if tcopy < 0 | ttail < 0
    echo "bias_ramp: FAILED, a 5 % settling measure found no crossing"
  else
    let t_copy_ns = (tcopy - 1u) * 1e9
    let t_tail_ns = (ttail - 1u) * 1e9
    let t_start_ns = t_copy_ns
    if t_tail_ns > t_copy_ns
      let t_start_ns = t_tail_ns
    end
    if t_start_ns < 0
      let t_start_ns = 0
    end
    echo "t_start_copy_ns = $&t_copy_ns"
    echo "t_start_tail_ns = $&t_tail_ns"
    echo "t_start_ns = $&t_start_ns"
  end
end
* run time, for scripts/run_times.py
rusage
.endc
.end
