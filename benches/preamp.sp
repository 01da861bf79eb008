Preamplifier with its latch as load
* Small-signal gain, bandwidth and INN capacitance at VIN 0.10, 0.25 and
* 0.40 V with the latch resting in reset, as it does while VDAC settles.
* Supply current from a transient, active and in power-down.
.param vin=0.25
.options method=gear reltol=1e-4

* supplies; the preamplifier has its own source for the current figures
vdda vdda 0 {vdd}
vddpreamp vddpreamp 0 {vdd}

* bias: tadc_bias running, with the wire across to the core; its PTAT
* current sets the output common mode at each corner
vpdlogic pdlogicsource 0 0
rpdlogic pdlogicsource pdlogic 50
xbias pdlogic vbp vdda 0 tadc_bias
xwirevbp vbp 0 cparasitic c=50f

* power-down at the VDDA level through 50 ohm, high from 20 ns
vpd pdsource 0 pwl(0 0 20n 0 20.05n {vdd})
rpd pdsource pda 50

* input through 5 kohm, VDAC through the ladder's 1.5 kohm with the ac drive;
* the meter sees the INN pin alone
vin vinsource 0 {vin}
rin vinsource vin 5k
vdac dacsource 0 {vin} ac 1
rdac dacsource vdac 1.5k
vdacmeter vdac inn 0

* preamplifier and its load: the latch in reset
xpreamp vin inn outp outn vbp pda vddpreamp 0 tadc_preamp
vlclk lclk 0 0
xlatch outp outn lclk cmp cmpb vdda 0 tadc_latch

* estimated wire loads
xwireoutp outp 0 cparasitic c=3f
xwireoutn outn 0 cparasitic c=3f
xwirevdac vdac 0 cparasitic c=10f

.control
let gainmin = 1e3
let gainmax = 0
let fmin = 1e3
let cinmax = 0
let cmmin = 10
let cmmax = 0

* sweep the input level
save outp outn vin inn vdacmeter#branch
foreach level 0.10 0.25 0.40
  alterparam vin=$level
  reset
  op
  let cm = (v(outp) + v(outn))/2
  set cmvalue = "$&cm"
  ac dec 40 1e6 1e11
  let gain = mag(v(outp, outn)/v(vin, inn))
  meas ac gainlow find gain at=1e6
  let corner = gainlow/sqrt(2)
  meas ac f3db when gain=corner fall=1
  let cin = imag(i(vdacmeter))/(2*pi*frequency*mag(v(inn)))
  meas ac cinlow find cin at=1e7
  let cm = $cmvalue
  let fghz = f3db/1e9
  let cinff = cinlow*1e15
  if $level eq 0.10
    set tag = vin0p10
  end
  if $level eq 0.25
    set tag = vin0p25
  end
  if $level eq 0.40
    set tag = vin0p40
  end
  echo "preamp_gain_$tag = $&gainlow"
  echo "preamp_f3db_ghz_$tag = $&fghz"
  echo "vcm_out_v_$tag = $&cm"
  echo "cin_inn_ff_$tag = $&cinff"
  if gainlow lt gainmin
    let gainmin = gainlow
  end
  if fghz lt fmin
    let fmin = fghz
  end
  if cinff gt cinmax
    let cinmax = cinff
  end
  if cm lt cmmin
    let cmmin = cm
  end
  if cm gt cmmax
    let cmmax = cm
  end
end

* supply current after settling, active and in power-down
alterparam vin=0.25
reset
save vddpreamp#branch
tran 10p 40n
meas tran iactive avg i(vddpreamp) from=15n to=20n
meas tran ipd avg i(vddpreamp) from=35n to=40n
let iactiveua = -iactive*1e6
let ipdua = -ipd*1e6

* figures
echo "preamp_gain = $&gainmin"
echo "preamp_f3db_ghz = $&fmin"
echo "vcm_out_min_v = $&cmmin"
echo "vcm_out_max_v = $&cmmax"
echo "cin_inn_ff = $&cinmax"
echo "i_preamp_ua = $&iactiveua"
echo "i_preamp_pd_ua = $&ipdua"
.endc
.end
