Comparator at 400 MHz: clock gate, preamplifier and latch
* VIN is held and VDAC steps by the sequence below, once a cycle, 0.5 ns after
* the rising CLK edge. CMP toggles every cycle, so each cycle gives one
* decision time.
.param vin=0.25
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* header stand-in: VDDX from VDDA through the header's on-resistance
rvddx vdda vddx 10

* bias stand-in for tadc_bias: unit PMOS diode carrying 10 uA
xmbias vbp vbp vdda vdda sg13_lv_pmos w=5u l=0.5u ng=1 m=1
ibias vbp 0 10u

* clock and power-down, VDDD level through 50 ohm
vclk clksrc 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clksrc clk 50
vpd pdsrc 0 0
rpd pdsrc pda 50

* input through 5 kohm, VDAC through the ladder's 1.5 kohm
vin vinsrc 0 {vin}
rin vinsrc vin 5k
vdacbase dacbase 0 {vin}
vdacstep dacsrc dacbase pwl(0.000n -10m 0.500n -10m 0.550n -10m 3.000n -10m 3.050n 10m 5.500n 10m 5.550n -10m 8.000n -10m 8.050n 10m 10.500n 10m 10.550n -10m 13.000n -10m 13.050n 10m 15.500n 10m 15.550n -3m 18.000n -3m 18.050n 3m 20.500n 3m 20.550n -1m 23.000n -1m 23.050n 1m 25.500n 1m 25.550n -0.3m 28.000n -0.3m 28.050n 0.3m 30.500n 0.3m 30.550n -0.1m 33.000n -0.1m 33.050n 0.1m 35.500n 0.1m 35.550n -2m 38.000n -2m 38.050n 2m 40.500n 2m 40.550n -2m 43.000n -2m 43.050n 2m 45.500n 2m 45.550n -2m 48.000n -2m 48.050n 2m 50.500n 2m 50.550n -2m 53.000n -2m 53.050n 2m)
rdac dacsrc vdac 1.5k

* comparator
xclkgate clk pda lclk vddx vdda 0 tadc_clkgate
xpreamp vin vdac outp outn vbp pda vdda 0 tadc_preamp
xlatch outp outn lclk cmp cmpb vdda 0 tadc_latch

* estimated wire loads
xwoutp outp 0 cparasitic c=3f
xwoutn outn 0 cparasitic c=3f
xwlclk lclk 0 cparasitic c=5f
xwvdac vdac 0 cparasitic c=10f

* logic input stand-in: 5 fF of wire and a small VDDD inverter
xwcmp cmp 0 cparasitic c=5f
xmfp cmpin cmp vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmfn cmpin cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xwcmpb cmpb 0 cparasitic c=1f

.control
save clk lclk cmp
tran 2p 55n
let half = 0.5*v(vdda)[0]
let halfd = 0.5*v(vddd)[0]
let half = 0.6
let halfd = 0.6

* input sequence in mV, one a cycle; the first four cycles settle the loop
let seq = vector(22)
compose seq values 10 -10 10 -10 10 -10 3 -3 1 -1 0.3 -0.3 0.1 -0.1 2 -2 2 -2 2 -2 2 -2
let ncycle = 22
let period = 2.5e-9
let errors = 0
let holdbad = 0
let tworst2 = 0
let tworst2c = 0
let k = 4
while k < ncycle
  let tbeg = k*period + 1.0e-9
  let tend = (k+1)*period
  let tsample = (k+1)*period - 0.15e-9
  let tclkf = -1
  let tlclk = -1
  let tcmp = -1
  meas tran tclkf when v(clk)=0.6 fall=1 from=$&tbeg to=$&tend
  meas tran tlclk when v(lclk)=0.6 rise=1 from=$&tbeg to=$&tend
  meas tran tcmp when v(cmp)=0.6 cross=1 from=$&tbeg to=$&tend
  meas tran vs find v(cmp) at=$&tsample
  let d = seq[k]
  let want = d > 0
  let got = vs > 0.6
  if want ne got
    let errors = errors + 1
  end
  let tdl = (tcmp - tlclk)*1e9
  let tdc = (tcmp - tclkf)*1e9
  if tcmp < 0
    let tdl = 99
    let tdc = 99
  end
  echo "cycle $&k input_mv $&d t_lclk_ns $&tdl t_clk_ns $&tdc cmp $&got"
  let k = k + 1
end
echo "cmp_errors = $&errors"
.endc
.end
