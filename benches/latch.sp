Comparator at 400 MHz: clock gate, preamplifier and latch
* VIN is held and VDAC steps once a cycle, 1.0 ns after the rising CLK edge,
* as the termination leg does at the slow corners. The sign of VIN - VDAC
* alternates as in the loop's triangle, so CMP toggles in every cycle that
* decides right. Each input pattern runs for six cycles, and the last four
* are judged and timed. The symmetric patterns (2, 1, 0.35 and 0.1 mV) are
* followed by the steady triangle's own, a small input after 0.8 mV of the
* opposite sign (0.3 LSB after 0.7 LSB), in both signs. Times are from the
* falling CLK edge (half of VDDD) and from the latch edge (LCLK at half of
* VDDA) to CMP at half of VDDA. The clock gate has the core's 4 um pull-up.
.param vin=0.25
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* the latch and the clock gate have sources of their own for the current figures
vddlatch vddlatch 0 {vdd}
vddgate vddgate 0 {vdd}

* header stand-in: VDDX from VDDA through the header's on-resistance
rvddx vddgate vddx 10

* bias: tadc_bias running, with the wire across to the core
vpdlogic pdlogicsource 0 0
rpdlogic pdlogicsource pdlogic 50
xbias pdlogic vbp vdda 0 tadc_bias
xwirevbp vbp 0 cparasitic c=50f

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
+ 0.00n 10m 1.00n 10m 1.05n -10m 3.50n -10m 3.55n 10m 6.00n 10m 6.05n -10m
+ 8.50n -10m 8.55n 10m 11.00n 10m 11.05n -10m 13.50n -10m 13.55n 10m
+ 16.00n 10m 16.05n -2m 18.50n -2m 18.55n 2m 21.00n 2m 21.05n -2m 23.50n -2m
+ 23.55n 2m 26.00n 2m 26.05n -2m 28.50n -2m 28.55n 2m 31.00n 2m 31.05n -1m
+ 33.50n -1m 33.55n 1m 36.00n 1m 36.05n -1m 38.50n -1m 38.55n 1m 41.00n 1m
+ 41.05n -1m 43.50n -1m 43.55n 1m 46.00n 1m 46.05n -0.35m 48.50n -0.35m
+ 48.55n 0.35m 51.00n 0.35m 51.05n -0.35m 53.50n -0.35m 53.55n 0.35m
+ 56.00n 0.35m 56.05n -0.35m 58.50n -0.35m 58.55n 0.35m 61.00n 0.35m
+ 61.05n -0.1m 63.50n -0.1m 63.55n 0.1m 66.00n 0.1m 66.05n -0.1m 68.50n -0.1m
+ 68.55n 0.1m 71.00n 0.1m 71.05n -0.1m 73.50n -0.1m 73.55n 0.1m 76.00n 0.1m
+ 76.05n -0.8m 78.50n -0.8m 78.55n 0.35m 81.00n 0.35m 81.05n -0.8m
+ 83.50n -0.8m 83.55n 0.35m 86.00n 0.35m 86.05n -0.8m 88.50n -0.8m
+ 88.55n 0.35m 91.00n 0.35m 91.05n 0.8m 93.50n 0.8m 93.55n -0.35m
+ 96.00n -0.35m 96.05n 0.8m 98.50n 0.8m 98.55n -0.35m 101.00n -0.35m
+ 101.05n 0.8m 103.50n 0.8m 103.55n -0.35m 106.00n -0.35m 106.05n -0.8m
+ 108.50n -0.8m 108.55n 0.1m 111.00n 0.1m 111.05n -0.8m 113.50n -0.8m
+ 113.55n 0.1m 116.00n 0.1m 116.05n -0.8m 118.50n -0.8m 118.55n 0.1m
+ 121.00n 0.1m 121.05n 0.8m 123.50n 0.8m 123.55n -0.1m 126.00n -0.1m
+ 126.05n 0.8m 128.50n 0.8m 128.55n -0.1m 131.00n -0.1m 131.05n 0.8m
+ 133.50n 0.8m 133.55n -0.1m 136.00n -0.1m 136.05n -2m 138.50n -2m 138.55n 2m
+ 141.00n 2m 141.05n -2m 143.50n -2m 143.55n 2m 146.00n 2m 146.05n -2m
+ 148.50n -2m 148.55n 2m)
rdac dacsource vdac 1.5k

* comparator; the clock gate has the core's 4 um pull-up
xclkgate clk pda lclk vddx vdda 0 tadc_clkgate wp=4u
xpreamp vin vdac outp outn vbp pda vdda 0 tadc_preamp
xlatch outp outn lclk cmp cmpb vddlatch 0 tadc_latch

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
save clk lclk xlatch.lclkb cmp vdda vddd vddlatch#branch vddgate#branch
tran 2p 150.5n

* thresholds: half of VDDD for CLK, half of VDDA for LCLK, LCLKB and CMP
meas tran vhigh find v(vdda) at=1n
meas tran vlogic find v(vddd) at=1n
let half = vhigh/2
let halflogic = vlogic/2
let low = 0.1*vhigh
let high = 0.9*vhigh

compose seq values (10) (-10) (10) (-10) (10) (-10) (2) (-2) (2) (-2) (2) (-2)
+ (1) (-1) (1) (-1) (1) (-1) (0.35) (-0.35) (0.35) (-0.35) (0.35) (-0.35)
+ (0.1) (-0.1) (0.1) (-0.1) (0.1) (-0.1) (0.8) (-0.35) (0.8) (-0.35) (0.8)
+ (-0.35) (-0.8) (0.35) (-0.8) (0.35) (-0.8) (0.35) (0.8) (-0.1) (0.8) (-0.1)
+ (0.8) (-0.1) (-0.8) (0.1) (-0.8) (0.1) (-0.8) (0.1) (2) (-2) (2) (-2) (2)
+ (-2)
compose judged values 0 0 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 1 1
+ 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0 1 1 1 1
* timing class of each cycle: 2, 1, 0.35 and 0.1 mV after their own size,
* 0.35 and 0.1 mV after 0.8 mV, and the 0.8 mV cycles; 7 is not timed
compose class values 7 7 7 7 7 7 0 0 0 0 0 0 1 1 1 1 1 1 2 2 2 2 2 2 3 3
+ 3 3 3 3 6 4 6 4 6 4 6 4 6 4 6 4 6 5 6 5 6 5 6 5 6 5 6 5 0 0 0 0 0 0
let ncycle = length(seq)
let period = 2.5e-9
let errors = 0
let holdbad = 0
let worstedge = 0
let worstlclk = 0
let nclass = 7
let worsttable = vector(7)*0
let worstfromedge = vector(7)*0
let missed = vector(7)*0

* decide each cycle
let k = 2
while k < ncycle
  let tbeg = k*period + 1.0e-9
  let tend = (k+1)*period
  let tsample = (k+1)*period - 0.15e-9
  let tclkf = -1
  let tlclk = -1
  let tedge = -1
  let tcmp = -1
  meas tran tclkf when v(clk)=$&halflogic fall=1 from=$&tbeg to=$&tend
  meas tran tlclk when v(lclk)=$&half rise=1 from=$&tbeg to=$&tend
  meas tran tedge when v(xlatch.lclkb)=$&half fall=1 from=$&tbeg to=$&tend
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
  let errors = errors + tabled * wrong
  let fromclk = -1
  let fromedge = -1
  if (tcmp gt 0) * (wrong eq 0)
    let fromclk = (tcmp - tclkf)*1e9
    if tlclk gt 0
      let fromedge = (tcmp - tlclk)*1e9
    end
  end
  let edge = -1
  let lclkrise = -1
  if (tedge gt 0) * (tlclk gt 0)
    let edge = (tedge - tclkf)*1e9
    let lclkrise = (tlclk - tclkf)*1e9
  else
    let errors = errors + 1
  end
  if tabled * (edge gt worstedge)
    let worstedge = edge
    let worstlclk = lclkrise
  end

* hold: from the next LCLK fall to the next LCLK rise, CMP stays within 10 % of its rail
  let treset = -1
  let tnext = -1
  let tbeg2 = (k+1)*period
  let tend2 = (k+1)*period + 2.0e-9
  if (k lt ncycle - 1) * tabled * (wrong eq 0)
    meas tran treset when v(lclk)=$&half fall=1 from=$&tbeg2 to=$&tend2
    meas tran tnext when v(lclk)=$&half rise=1 from=$&tbeg2 to=$&tend2
    if (treset gt 0) * (tnext gt treset)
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
  end

* worst time of each class over both signs; a judged cycle that
* decides wrong, or only in an earlier cycle, counts as missed
  let c = class[k]
  if tabled * (c lt nclass)
    if fromclk lt 0
      let missed[c] = missed[c] + 1
    end
    if fromclk gt worsttable[c]
      let worsttable[c] = fromclk
    end
    if fromedge gt worstfromedge[c]
      let worstfromedge[c] = fromedge
    end
  end
  echo "cycle $&k input_mv $&d cmp $&got right $&want t_edge_ns $&edge t_clk_ns $&fromclk t_from_edge_ns $&fromedge"
  let k = k + 1
end

* figures; a class with a missed cycle reports a whole period
let j = 0
while j < nclass
  if missed[j] gt 0
    let worsttable[j] = period*1e9
    let worstfromedge[j] = period*1e9
  end
  let j = j + 1
end
let holdok = holdbad eq 0
meas tran ilatch avg i(vddlatch) from=5n to=150n
meas tran igate avg i(vddgate) from=5n to=150n
let ilatchua = -ilatch*1e6
let igateua = -igate*1e6
let table2 = worsttable[0]
let table1 = worsttable[1]
let table035 = worsttable[2]
let table01 = worsttable[3]
let table035after = worsttable[4]
let table01after = worsttable[5]
let table08 = worsttable[6]
let edge2 = worstfromedge[0]
let edge035 = worstfromedge[2]
let edge01 = worstfromedge[3]
let edge035after = worstfromedge[4]
let edge01after = worstfromedge[5]
let missed01 = missed[3] + missed[5]
echo "t_edge_ns = $&worstedge"
echo "t_lclk_ns = $&worstlclk"
echo "t_decide_2mv_ns = $&table2"
echo "t_decide_1mv_ns = $&table1"
echo "t_decide_0p35mv_ns = $&table035"
echo "t_decide_0p1mv_ns = $&table01"
echo "t_decide_0p8mv_ns = $&table08"
echo "t_decide_0p35mv_after_0p8mv_ns = $&table035after"
echo "t_decide_0p1mv_after_0p8mv_ns = $&table01after"
echo "t_edge_to_cmp_2mv_ns = $&edge2"
echo "t_edge_to_cmp_0p35mv_ns = $&edge035"
echo "t_edge_to_cmp_0p1mv_ns = $&edge01"
echo "t_edge_to_cmp_0p35mv_after_0p8mv_ns = $&edge035after"
echo "t_edge_to_cmp_0p1mv_after_0p8mv_ns = $&edge01after"
echo "cmp_errors = $&errors"
echo "cmp_errors_0p1mv = $&missed01"
echo "cmp_hold_ok = $&holdok"
echo "i_latch_ua = $&ilatchua"
echo "i_clkgate_ua = $&igateua"
.endc
.end
