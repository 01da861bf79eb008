Comparator offset and hysteresis at 400 MHz
* VIN is held and VIN - VDAC ramps from -0.6 to +0.6 mV and back in
* 0.025 mV steps, one a cycle, set 1.0 ns after the rising CLK edge. The
* trip points of both ramps give the systematic offset (CMP is 1 above it)
* and the hysteresis. A negative hysteresis is a
* band in which the comparator favours the opposite of its last decision.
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
vdacstep dacsource dacbase pwl(
+ 0.00n 0.6m 1.00n 0.6m 1.05n 0.6m 3.50n 0.6m 3.55n 0.6m 6.00n 0.6m
+ 6.05n 0.6m 8.50n 0.6m 8.55n 0.6m 11.00n 0.6m 11.05n 0.6m 13.50n 0.6m
+ 13.55n 0.575m 16.00n 0.575m 16.05n 0.55m 18.50n 0.55m 18.55n 0.525m
+ 21.00n 0.525m 21.05n 0.5m 23.50n 0.5m 23.55n 0.475m 26.00n 0.475m
+ 26.05n 0.45m 28.50n 0.45m 28.55n 0.425m 31.00n 0.425m 31.05n 0.4m
+ 33.50n 0.4m 33.55n 0.375m 36.00n 0.375m 36.05n 0.35m 38.50n 0.35m
+ 38.55n 0.325m 41.00n 0.325m 41.05n 0.3m 43.50n 0.3m 43.55n 0.275m
+ 46.00n 0.275m 46.05n 0.25m 48.50n 0.25m 48.55n 0.225m 51.00n 0.225m
+ 51.05n 0.2m 53.50n 0.2m 53.55n 0.175m 56.00n 0.175m 56.05n 0.15m
+ 58.50n 0.15m 58.55n 0.125m 61.00n 0.125m 61.05n 0.1m 63.50n 0.1m
+ 63.55n 0.075m 66.00n 0.075m 66.05n 0.05m 68.50n 0.05m 68.55n 0.025m
+ 71.00n 0.025m 71.05n 0m 73.50n 0m 73.55n -0.025m 76.00n -0.025m
+ 76.05n -0.05m 78.50n -0.05m 78.55n -0.075m 81.00n -0.075m 81.05n -0.1m
+ 83.50n -0.1m 83.55n -0.125m 86.00n -0.125m 86.05n -0.15m 88.50n -0.15m
+ 88.55n -0.175m 91.00n -0.175m 91.05n -0.2m 93.50n -0.2m 93.55n -0.225m
+ 96.00n -0.225m 96.05n -0.25m 98.50n -0.25m 98.55n -0.275m 101.00n -0.275m
+ 101.05n -0.3m 103.50n -0.3m 103.55n -0.325m 106.00n -0.325m 106.05n -0.35m
+ 108.50n -0.35m 108.55n -0.375m 111.00n -0.375m 111.05n -0.4m 113.50n -0.4m
+ 113.55n -0.425m 116.00n -0.425m 116.05n -0.45m 118.50n -0.45m
+ 118.55n -0.475m 121.00n -0.475m 121.05n -0.5m 123.50n -0.5m
+ 123.55n -0.525m 126.00n -0.525m 126.05n -0.55m 128.50n -0.55m
+ 128.55n -0.575m 131.00n -0.575m 131.05n -0.6m 133.50n -0.6m 133.55n -0.6m
+ 136.00n -0.6m 136.05n -0.6m 138.50n -0.6m 138.55n -0.575m 141.00n -0.575m
+ 141.05n -0.55m 143.50n -0.55m 143.55n -0.525m 146.00n -0.525m
+ 146.05n -0.5m 148.50n -0.5m 148.55n -0.475m 151.00n -0.475m 151.05n -0.45m
+ 153.50n -0.45m 153.55n -0.425m 156.00n -0.425m 156.05n -0.4m 158.50n -0.4m
+ 158.55n -0.375m 161.00n -0.375m 161.05n -0.35m 163.50n -0.35m
+ 163.55n -0.325m 166.00n -0.325m 166.05n -0.3m 168.50n -0.3m
+ 168.55n -0.275m 171.00n -0.275m 171.05n -0.25m 173.50n -0.25m
+ 173.55n -0.225m 176.00n -0.225m 176.05n -0.2m 178.50n -0.2m
+ 178.55n -0.175m 181.00n -0.175m 181.05n -0.15m 183.50n -0.15m
+ 183.55n -0.125m 186.00n -0.125m 186.05n -0.1m 188.50n -0.1m
+ 188.55n -0.075m 191.00n -0.075m 191.05n -0.05m 193.50n -0.05m
+ 193.55n -0.025m 196.00n -0.025m 196.05n 0m 198.50n 0m 198.55n 0.025m
+ 201.00n 0.025m 201.05n 0.05m 203.50n 0.05m 203.55n 0.075m 206.00n 0.075m
+ 206.05n 0.1m 208.50n 0.1m 208.55n 0.125m 211.00n 0.125m 211.05n 0.15m
+ 213.50n 0.15m 213.55n 0.175m 216.00n 0.175m 216.05n 0.2m 218.50n 0.2m
+ 218.55n 0.225m 221.00n 0.225m 221.05n 0.25m 223.50n 0.25m 223.55n 0.275m
+ 226.00n 0.275m 226.05n 0.3m 228.50n 0.3m 228.55n 0.325m 231.00n 0.325m
+ 231.05n 0.35m 233.50n 0.35m 233.55n 0.375m 236.00n 0.375m 236.05n 0.4m
+ 238.50n 0.4m 238.55n 0.425m 241.00n 0.425m 241.05n 0.45m 243.50n 0.45m
+ 243.55n 0.475m 246.00n 0.475m 246.05n 0.5m 248.50n 0.5m 248.55n 0.525m
+ 251.00n 0.525m 251.05n 0.55m 253.50n 0.55m 253.55n 0.575m 256.00n 0.575m
+ 256.05n 0.6m)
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
tran 2p 258n
meas tran vhigh find v(vdda) at=1n
let half = vhigh/2

compose seq values (-0.6) (-0.6) (-0.6) (-0.6) (-0.6) (-0.575) (-0.55)
+ (-0.525) (-0.5) (-0.475) (-0.45) (-0.425) (-0.4) (-0.375) (-0.35) (-0.325)
+ (-0.3) (-0.275) (-0.25) (-0.225) (-0.2) (-0.175) (-0.15) (-0.125) (-0.1)
+ (-0.075) (-0.05) (-0.025) (0) (0.025) (0.05) (0.075) (0.1) (0.125) (0.15)
+ (0.175) (0.2) (0.225) (0.25) (0.275) (0.3) (0.325) (0.35) (0.375) (0.4)
+ (0.425) (0.45) (0.475) (0.5) (0.525) (0.55) (0.575) (0.6) (0.6) (0.6)
+ (0.575) (0.55) (0.525) (0.5) (0.475) (0.45) (0.425) (0.4) (0.375) (0.35)
+ (0.325) (0.3) (0.275) (0.25) (0.225) (0.2) (0.175) (0.15) (0.125) (0.1)
+ (0.075) (0.05) (0.025) (0) (-0.025) (-0.05) (-0.075) (-0.1) (-0.125)
+ (-0.15) (-0.175) (-0.2) (-0.225) (-0.25) (-0.275) (-0.3) (-0.325) (-0.35)
+ (-0.375) (-0.4) (-0.425) (-0.45) (-0.475) (-0.5) (-0.525) (-0.55) (-0.575)
+ (-0.6)
let ncycle = length(seq)
let period = 2.5e-9
let tripup = 99
let tripdown = 99
let previous = 0

* find the first change of decision on each ramp
let k = 4
while k < ncycle
  let tsample = (k+1)*period - 0.15e-9
  meas tran vsample find v(cmp) at=$&tsample
  let got = vsample gt half
  let d = seq[k]
  if k lt 54
    if (tripup eq 99) * got
      let tripup = (d + seq[k-1])/2
    end
  else
    if (tripdown eq 99) * (got eq 0)
      let tripdown = (d + seq[k-1])/2
    end
  end
  echo "cycle $&k input_mv $&d cmp $&got"
  let k = k + 1
end

* figures
let offset = (tripup + tripdown)/2
let hysteresis = tripup - tripdown
echo "comparator_trip_up_mv = $&tripup"
echo "comparator_trip_down_mv = $&tripdown"
echo "comparator_offset_mv = $&offset"
echo "comparator_hysteresis_mv = $&hysteresis"
.endc
.end
