Bias start-up from a supply ramp
* VDDA ramps from 0 to its corner value in 1 us with PD held low, so the
* start-up alone must bring the loop up. t_start_ns is the time after the
* ramp ends from which IB, the current of a mirror copy of the diode unit,
* and the current of one tail unit stay within 5 % of their final values
* (the later of the two).

.options method=gear reltol=1e-4
.param t_ramp=1u

* supplies ramp together
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vload vload 0 pwl(0 0 {t_ramp} {vdd})

* power-down held low by the logic through 50 ohm
vpd pdsource 0 0
rpd pdsource pd 50

xbias pd vbp vdda 0 tadc_bias

* load: the preamplifier tail, ten separate unit PMOS, drains 0.1 V below VDDA
xtail0 unit vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
eunit unit_source 0 vload 0 1
vunit unit_source unit 0.1
xtail1 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail2 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail3 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail4 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail5 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail6 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail7 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail8 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
xtail9 tail vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
etail tail_source 0 vload 0 1
vtail tail_source tail 0.1
* wire from the bias to the core
xwire vbp 0 cparasitic C=50f

* mirror copy that measures IB, drain at half of VDDA
xcopy copy vbp vload vload sg13_lv_pmos w=5u l=0.5u ng=1 m=1
ecopy copy_source 0 vload 0 0.5
vcopy copy_source copy 0

.save i(vcopy) i(vunit) v(vdda)

.control
echo "bias_ramp: transient, VDDA ramps for 1 us, run to 2 us"
tran 50p 2u 0 200p
let ib = -i(vcopy)
let iunit = -i(vunit)

* final values: last 100 ns, and drift against the 100 ns before
meas tran ifinal avg ib from=1.9u to=2u
meas tran iearlier avg ib from=1.8u to=1.9u
meas tran iunitfinal avg iunit from=1.9u to=2u
let ib_ua = ifinal * 1e6
let i_unit_ua = iunitfinal * 1e6
let drift_pct = abs(iearlier / ifinal - 1) * 100
echo "ib_ua = $&ib_ua"
echo "i_unit_ua = $&i_unit_ua"
echo "drift_pct = $&drift_pct"

* settling after the ramp
if abs(ifinal) < 1e-6 | abs(iunitfinal) < 1e-6
  echo "bias_ramp: FAILED, no current after the ramp (the start-up did not start the loop)"
else
  let errcopy = abs(ib / ifinal - 1)
  let errunit = abs(iunit / iunitfinal - 1)
  let tcopy = -1
  let tunit = -1
  meas tran tcopy when errcopy=0.05 cross=last from=0
  meas tran tunit when errunit=0.05 cross=last from=0
  if tcopy < 0 | tunit < 0
    echo "bias_ramp: FAILED, a 5 % settling measure found no crossing"
  else
    let t_copy_ns = (tcopy - 1u) * 1e9
    let t_unit_ns = (tunit - 1u) * 1e9
    let t_start_ns = t_copy_ns
    if t_unit_ns > t_copy_ns
      let t_start_ns = t_unit_ns
    end
    if t_start_ns < 0
      let t_start_ns = 0
    end
    echo "t_start_copy_ns = $&t_copy_ns"
    echo "t_start_unit_ns = $&t_unit_ns"
    echo "t_start_ns = $&t_start_ns"
  end
end
* run time, for scripts/run_times.py
rusage
.endc
.end
