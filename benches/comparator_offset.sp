Comparator offset and hysteresis at 400 MHz
* VIN is held and VIN - VDAC ramps from -1 to +1 mV and back in 0.05 mV
* steps, one a cycle. The trip points of both ramps give the systematic
* offset (CMP is 1 above it) and the hysteresis. A negative hysteresis is a
* band in which the comparator favours the opposite of its last decision.
.param vin=0.25
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* header stand-in: VDDX from VDDA through the header's on-resistance
rvddx vdda vddx 10

* bias stand-in for tadc_bias: unit PMOS diode carrying an ideal 10 uA
xmbias vbp vbp vdda vdda sg13_lv_pmos w=5u l=0.5u ng=1 m=1
ibias vbp 0 10u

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
+ 0.00n 1m 0.50n 1m 0.55n 1m 3.00n 1m 3.05n 1m 5.50n 1m 5.55n 1m 8.00n 1m
+ 8.05n 1m 10.50n 1m 10.55n 1m 13.00n 1m 13.05n 0.95m 15.50n 0.95m 15.55n 0.9m
+ 18.00n 0.9m 18.05n 0.85m 20.50n 0.85m 20.55n 0.8m 23.00n 0.8m 23.05n 0.75m
+ 25.50n 0.75m 25.55n 0.7m 28.00n 0.7m 28.05n 0.65m 30.50n 0.65m 30.55n 0.6m
+ 33.00n 0.6m 33.05n 0.55m 35.50n 0.55m 35.55n 0.5m 38.00n 0.5m 38.05n 0.45m
+ 40.50n 0.45m 40.55n 0.4m 43.00n 0.4m 43.05n 0.35m 45.50n 0.35m 45.55n 0.3m
+ 48.00n 0.3m 48.05n 0.25m 50.50n 0.25m 50.55n 0.2m 53.00n 0.2m 53.05n 0.15m
+ 55.50n 0.15m 55.55n 0.1m 58.00n 0.1m 58.05n 0.05m 60.50n 0.05m 60.55n -0m
+ 63.00n -0m 63.05n -0.05m 65.50n -0.05m 65.55n -0.1m 68.00n -0.1m
+ 68.05n -0.15m 70.50n -0.15m 70.55n -0.2m 73.00n -0.2m 73.05n -0.25m
+ 75.50n -0.25m 75.55n -0.3m 78.00n -0.3m 78.05n -0.35m 80.50n -0.35m
+ 80.55n -0.4m 83.00n -0.4m 83.05n -0.45m 85.50n -0.45m 85.55n -0.5m
+ 88.00n -0.5m 88.05n -0.55m 90.50n -0.55m 90.55n -0.6m 93.00n -0.6m
+ 93.05n -0.65m 95.50n -0.65m 95.55n -0.7m 98.00n -0.7m 98.05n -0.75m
+ 100.50n -0.75m 100.55n -0.8m 103.00n -0.8m 103.05n -0.85m 105.50n -0.85m
+ 105.55n -0.9m 108.00n -0.9m 108.05n -0.95m 110.50n -0.95m 110.55n -1m
+ 113.00n -1m 113.05n -1m 115.50n -1m 115.55n -0.95m 118.00n -0.95m
+ 118.05n -0.9m 120.50n -0.9m 120.55n -0.85m 123.00n -0.85m 123.05n -0.8m
+ 125.50n -0.8m 125.55n -0.75m 128.00n -0.75m 128.05n -0.7m 130.50n -0.7m
+ 130.55n -0.65m 133.00n -0.65m 133.05n -0.6m 135.50n -0.6m 135.55n -0.55m
+ 138.00n -0.55m 138.05n -0.5m 140.50n -0.5m 140.55n -0.45m 143.00n -0.45m
+ 143.05n -0.4m 145.50n -0.4m 145.55n -0.35m 148.00n -0.35m 148.05n -0.3m
+ 150.50n -0.3m 150.55n -0.25m 153.00n -0.25m 153.05n -0.2m 155.50n -0.2m
+ 155.55n -0.15m 158.00n -0.15m 158.05n -0.1m 160.50n -0.1m 160.55n -0.05m
+ 163.00n -0.05m 163.05n -0m 165.50n -0m 165.55n 0.05m 168.00n 0.05m
+ 168.05n 0.1m 170.50n 0.1m 170.55n 0.15m 173.00n 0.15m 173.05n 0.2m
+ 175.50n 0.2m 175.55n 0.25m 178.00n 0.25m 178.05n 0.3m 180.50n 0.3m
+ 180.55n 0.35m 183.00n 0.35m 183.05n 0.4m 185.50n 0.4m 185.55n 0.45m
+ 188.00n 0.45m 188.05n 0.5m 190.50n 0.5m 190.55n 0.55m 193.00n 0.55m
+ 193.05n 0.6m 195.50n 0.6m 195.55n 0.65m 198.00n 0.65m 198.05n 0.7m
+ 200.50n 0.7m 200.55n 0.75m 203.00n 0.75m 203.05n 0.8m 205.50n 0.8m
+ 205.55n 0.85m 208.00n 0.85m 208.05n 0.9m 210.50n 0.9m 210.55n 0.95m
+ 213.00n 0.95m 213.05n 1m)
rdac dacsource vdac 1.5k

* comparator
xclkgate clk pda lclk vddx vdda 0 tadc_clkgate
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
tran 2p 215.5n
meas tran vhigh find v(vdda) at=1n
let half = vhigh/2

compose seq values (-1) (-1) (-1) (-1) (-1) (-0.95) (-0.9) (-0.85) (-0.8) (-0.75) (-0.7) (-0.65) (-0.6) (-0.55) (-0.5) (-0.45) (-0.4) (-0.35) (-0.3) (-0.25) (-0.2) (-0.15) (-0.1) (-0.05) (0) (0.05) (0.1) (0.15) (0.2) (0.25) (0.3) (0.35) (0.4) (0.45) (0.5) (0.55) (0.6) (0.65) (0.7) (0.75) (0.8) (0.85) (0.9) (0.95) (1) (1) (0.95) (0.9) (0.85) (0.8) (0.75) (0.7) (0.65) (0.6) (0.55) (0.5) (0.45) (0.4) (0.35) (0.3) (0.25) (0.2) (0.15) (0.1) (0.05) (0) (-0.05) (-0.1) (-0.15) (-0.2) (-0.25) (-0.3) (-0.35) (-0.4) (-0.45) (-0.5) (-0.55) (-0.6) (-0.65) (-0.7) (-0.75) (-0.8) (-0.85) (-0.9) (-0.95) (-1)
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
  if k lt 45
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
