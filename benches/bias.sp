Bias start-up from power-down
* tadc_bias starts in power-down with the supplies up; PD falls at 200 ns.
* IB is the current of a mirror copy of the diode unit, with its drain at
* VDDA/2, near the diode's own source-drain voltage. t_start_ns is the time
* after the release from which that current, and the current of one of the
* two tails, stay within 5 % of their final values (the later of the two).
* i_pd_ua is the cell's own current from VDDA in power-down; the tails take
* their supply from a separate source, so their leakage is not in it.

.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vload vload 0 {vdd}

* power-down from the logic: VDDD level, 50 ohm, 50 ps edge
vpd pdsource 0 pwl(0 {vddd} 200n {vddd} 200.05n 0)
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

.save i(vcopy) i(vtail1) i(vdda) v(vdda) v(xbias.source2) @n.xbias.xms2.nsg13_lv_pmos[ids]

.control
echo "bias: transient, release at 200 ns, run to 1200 ns"
tran 20p 1200n 0 100p
let ib = i(vcopy)
let itail = i(vtail1)

* record of the start-up, for the datasheet's plot
let ib_record = ib
set wr_singlescale
set wr_vecnames
wrdata startup.txt ib_record

* final values: last 100 ns, and drift against the 100 ns before
meas tran ifinal avg ib from=1100n to=1200n
meas tran iearlier avg ib from=1000n to=1100n
meas tran itailfinal avg itail from=1100n to=1200n
let ib_ua = ifinal*1e6
let i_tail_ua = itailfinal*1e6
let drift_pct = abs(iearlier/ifinal - 1)*100
echo "ib_ua = $&ib_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "drift_pct = $&drift_pct"

* power-down current of the cell, before the release
meas tran ipd avg i(vdda) from=100n to=200n
let i_pd_ua = -ipd*1e6
echo "i_pd_ua = $&i_pd_ua"

* settling; a failed measure keeps its old value, so start from a sentinel
if ifinal < 1e-6 | itailfinal < 1e-6
  echo "bias: FAILED, no current after the release (start-up did not start the loop)"
else
  let errcopy = abs(ib/ifinal - 1)
  let errtail = abs(itail/itailfinal - 1)
  let tcopy = -1
  let ttail = -1
  meas tran tcopy when errcopy=0.05 cross=last from=200n
  meas tran ttail when errtail=0.05 cross=last from=200n
  if tcopy < 0 | ttail < 0
    echo "bias: FAILED, a 5 % settling measure found no crossing"
  else
    let t_copy_ns = (tcopy - 200n)*1e9
    let t_tail_ns = (ttail - 200n)*1e9
    let t_start_ns = t_copy_ns
    if t_tail_ns > t_copy_ns
      let t_start_ns = t_tail_ns
    end
    echo "t_start_copy_ns = $&t_copy_ns"
    echo "t_start_tail_ns = $&t_tail_ns"
    echo "t_start_ns = $&t_start_ns"
  end
  meas tran ibmax max ib from=200n to=1200n
  let overshoot_pct = (ibmax/ifinal - 1)*100
  echo "overshoot_pct = $&overshoot_pct"
end

* running: cell current, start-up branch, PTAT voltage across R
meas tran iactive avg i(vdda) from=1100n to=1200n
meas tran istart avg @n.xbias.xms2.nsg13_lv_pmos[ids] from=1100n to=1200n
meas tran istartpeak max @n.xbias.xms2.nsg13_lv_pmos[ids] from=200n to=1200n
meas tran vr avg v(xbias.source2) from=1100n to=1200n
let i_active_ua = -iactive*1e6
let p_active_uw = -iactive*1e6*v(vdda)[0]
let i_start_na = abs(istart)*1e9
let i_start_peak_ua = abs(istartpeak)*1e6
let v_r_mv = vr*1e3
echo "i_active_ua = $&i_active_ua"
echo "p_active_uw = $&p_active_uw"
echo "i_start_na = $&i_start_na"
echo "i_start_peak_ua = $&i_start_peak_ua"
echo "v_r_mv = $&v_r_mv"
* run time, for scripts/run_times.py
rusage
.endc
.end
