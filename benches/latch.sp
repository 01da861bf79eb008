Comparator at 400 MHz: clock gate, preamplifier and latch
* VIN is held and VDAC steps once a cycle, 0.5 ns after the rising CLK edge.
* The sign of VIN - VDAC alternates, so CMP toggles in every cycle that
* decides right. Each input is repeated with alternating sign for four
* cycles, and the last two of them are judged and timed.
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

* clock and power-down at the VDDD level through 50 ohm; PDA stands in for the header's output
vclk clksource 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clksource clk 50
vpd pdsource 0 0
rpd pdsource pda 50

* input through 5 kohm, VDAC through the ladder's 1.5 kohm
vin vinsource 0 {vin}
rin vinsource vin 5k
vdacbase dacbase 0 {vin}
vdacstep dacsource dacbase pwl(
+ 0.00n -10m 0.50n -10m 0.55n -10m 3.00n -10m 3.05n 10m 5.50n 10m 5.55n -10m
+ 8.00n -10m 8.05n 10m 10.50n 10m 10.55n -10m 13.00n -10m 13.05n 10m
+ 15.50n 10m 15.55n -10m 18.00n -10m 18.05n 10m 20.50n 10m 20.55n -3m
+ 23.00n -3m 23.05n 3m 25.50n 3m 25.55n -3m 28.00n -3m 28.05n 3m 30.50n 3m
+ 30.55n -1m 33.00n -1m 33.05n 1m 35.50n 1m 35.55n -1m 38.00n -1m 38.05n 1m
+ 40.50n 1m 40.55n -0.3m 43.00n -0.3m 43.05n 0.3m 45.50n 0.3m 45.55n -0.3m
+ 48.00n -0.3m 48.05n 0.3m 50.50n 0.3m 50.55n -0.1m 53.00n -0.1m 53.05n 0.1m
+ 55.50n 0.1m 55.55n -0.1m 58.00n -0.1m 58.05n 0.1m 60.50n 0.1m 60.55n -2m
+ 63.00n -2m 63.05n 2m 65.50n 2m 65.55n -2m 68.00n -2m 68.05n 2m 70.50n 2m
+ 70.55n -2m 73.00n -2m 73.05n 2m 75.50n 2m 75.55n -2m 78.00n -2m 78.05n 2m
+ 80.50n 2m 80.55n -2m 83.00n -2m 83.05n 2m 85.50n 2m 85.55n -2m 88.00n -2m
+ 88.05n 2m)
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
save clk lclk cmp vdda vddd
tran 2p 90.5n

* thresholds: half of VDDD for CLK, half of VDDA for LCLK and CMP
meas tran vhigh find v(vdda) at=1n
meas tran vlogic find v(vddd) at=1n
let half = vhigh/2
let halflogic = vlogic/2
let low = 0.1*vhigh
let high = 0.9*vhigh

compose seq values (10) (-10) (10) (-10) (10) (-10) (10) (-10) (3) (-3) (3) (-3) (1) (-1) (1) (-1) (0.3) (-0.3) (0.3) (-0.3) (0.1) (-0.1) (0.1) (-0.1) (2) (-2) (2) (-2) (2) (-2) (2) (-2) (2) (-2) (2) (-2)
compose judged values 0 0 0 0 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 1 1 1 1 1 1 1 1
let ncycle = length(seq)
let period = 2.5e-9
let errors = 0
let holdbad = 0
let found = 0
let worst2 = 0
let worst2clk = 0
let mags = vector(5)
compose mags values 10 3 1 0.3 0.1
let worsttable = vector(5)*0 - 1

* decide each cycle
let k = 4
while k < ncycle
  let tbeg = k*period + 1.0e-9
  let tend = (k+1)*period
  let tsample = (k+1)*period - 0.15e-9
  let tclkf = -1
  let tlclk = -1
  let tcmp = -1
  meas tran tclkf when v(clk)=$&halflogic fall=1 from=$&tbeg to=$&tend
  meas tran tlclk when v(lclk)=$&half rise=1 from=$&tbeg to=$&tend
  meas tran vstart find v(cmp) at=$&tbeg
  let before = vstart gt half
  let inside = (time ge tbeg) * (time le tend)
  let toggled = vecmax(inside * ((v(cmp) gt half) ne before))
  if toggled
    meas tran tcmp when v(cmp)=$&half cross=1 from=$&tbeg to=$&tend
  end
  meas tran vsample find v(cmp) at=$&tsample
  let d = seq[k]
  let want = d gt 0
  let got = vsample gt half
  let wrong = want ne got
  let tabled = judged[k]
  if abs(d) ge 1
    let errors = errors + tabled * wrong
  end
  let fromlclk = -1
  let fromclk = -1
  if tcmp gt 0
    let fromlclk = (tcmp - tlclk)*1e9
    let fromclk = (tcmp - tclkf)*1e9
  end
  if tlclk lt 0
    let errors = errors + 1
  end

* hold: from the next LCLK fall to the next LCLK rise, CMP stays within 10 % of its rail
  let treset = -1
  let tnext = -1
  let tbeg2 = (k+1)*period
  let tend2 = (k+1)*period + 2.0e-9
  if (k lt ncycle - 1) * tabled * (abs(d) ge 1)
    meas tran treset when v(lclk)=$&half fall=1 from=$&tbeg2 to=$&tend2
    meas tran tnext when v(lclk)=$&half rise=1 from=$&tbeg2 to=$&tend2
    if treset gt 0
      if tnext gt treset
        meas tran cmpmin min v(cmp) from=$&treset to=$&tnext
        meas tran cmpmax max v(cmp) from=$&treset to=$&tnext
        if got
          let holdbad = holdbad + (cmpmin lt high)
        else
          let holdbad = holdbad + (cmpmax gt low)
        end
      else
        let holdbad = holdbad + 1
      end
    else
      let holdbad = holdbad + 1
    end
  end

* table and 2 mV figures, worst of both polarities
  if tabled * (abs(d) eq 2)
    if fromlclk lt 0
      let errors = errors + 1
    end
    if fromlclk gt worst2
      let worst2 = fromlclk
      let worst2clk = fromclk
    end
  end
  let j = 0
  while j < 5
    if abs(d) eq mags[j]
      if tabled * (fromlclk gt worsttable[j])
        let worsttable[j] = fromlclk
      end
    end
    let j = j + 1
  end
  echo "cycle $&k input_mv $&d cmp $&got right $&want t_lclk_ns $&fromlclk t_clk_ns $&fromclk"
  let k = k + 1
end

* figures
let holdok = holdbad eq 0
echo "t_decide_ns = $&worst2"
echo "t_decide_clk_ns = $&worst2clk"
echo "cmp_errors = $&errors"
echo "cmp_hold_ok = $&holdok"
let table10 = worsttable[0]
let table3 = worsttable[1]
let table1 = worsttable[2]
let table03 = worsttable[3]
let table01 = worsttable[4]
echo "t_decide_10mv_ns = $&table10"
echo "t_decide_3mv_ns = $&table3"
echo "t_decide_1mv_ns = $&table1"
echo "t_decide_0p3mv_ns = $&table03"
echo "t_decide_0p1mv_ns = $&table01"
.endc
.end
