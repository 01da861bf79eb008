Comparator offset under mismatch
* VIN is held and VIN - VDAC rises from -30 to +30 mV in 0.25 mV steps, one a
* cycle, each set 1.0 ns after the rising CLK edge with a 50 ps edge. The
* trip point, where CMP first reads 1, is the input-referred offset of the
* preamplifier, latch and clock gate together for the sample's mismatch
* draw. The systematic bench (comparator_offset) gives the hysteresis.
.param vin=0.25
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* header stand-in: VDDX from VDDA through the header's on-resistance
rvddx vdda vddx 10

* bias: tadc_bias running, with the wire across to the core
vpdlogic pdlogicsource 0 0
rpdlogic pdlogicsource pdlogic 50
xbias pdlogic vbp vdda 0 tadc_bias
xwirevbp vbp 0 cparasitic c=50f

* clock and power-down at the VDDD level through 50 ohm
vclk clksource 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clksource clk 50
vpd pdsource 0 0
rpd pdsource pda 50

* input through 5 kohm, VDAC through the ladder's 1.5 kohm
vin vinsource 0 {vin}
rin vinsource vin 5k
vdacbase dacbase 0 {vin}
* staircase: step k starts at 1.0 ns + 2.5 ns k
bdacstep dacsource dacbase v=30m - 0.25m * (floor(max(time - 1n, 0) / 2.5n)
+ + min(1, (max(time - 1n, 0) / 2.5n - floor(max(time - 1n, 0) / 2.5n)) * 50))
rdac dacsource vdac 1.5k

* comparator; the clock gate has the core's 4 um pull-up
xclkgate clk pda lclk vddx vdda 0 tadc_clkgate wp=4u
xpreamp vin vdac outp outn vbp pda vdda 0 tadc_preamp
xlatch outp outn lclk cmp cmpb vdda 0 tadc_latch

* estimated wire loads
xwireoutp outp 0 cparasitic c=3f
xwireoutn outn 0 cparasitic c=3f
xwirelclk lclk 0 cparasitic c=5f
xwirevdac vdac 0 cparasitic c=10f
xwirecmpb cmpb 0 cparasitic c=1f

* logic input stand-in: 5 fF of wire and a small VDDD inverter
xwirecmp cmp 0 cparasitic c=5f
xmloadp cmpload cmp vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmloadn cmpload cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
save cmp vdda
tran 5p 603n
meas tran vhigh find v(vdda) at=1n
let half = vhigh / 2
let step_mv = 0.25

* first cycle whose decision reads 1
let trip = 99
let k = 1
while k < 240
  let tsample = (k + 1) * 2.5n - 0.15n
  meas tran vsample find v(cmp) at=$&tsample
  if (trip eq 99) * (vsample gt half)
    let trip = -30 + (k - 0.5) * step_mv
  end
  let k = k + 1
end
if trip eq 99
  echo "comparator_mismatch: FAILED, CMP never read 1 over the ramp"
else
  echo "comparator_offset_mv = $&trip"
end
.endc
.end
