Clock gate driving the latch clock
* Delay from CLK to LCLK and to the latch's LCLKB (the start of its
* evaluation), and LCLK in power-down.
* PD is high from 20 to 30 ns with VDDX still up, and from 40 to 50 ns with
* VDDX clamped to VSSA, as the header does it.
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* header stand-in: VDDX follows VDDA through 10 ohm and falls to 0 V from 40 to 50 ns
vheader header 0 pwl(0 {vdd} 40n {vdd} 40.5n 0 50n 0 50.5n {vdd})
rvddx header vddx 10

* clock at the VDDD level through 50 ohm; PDA stands in for the header's output
vclk clksource 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clksource clk 50
vpd pdsource 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0)
rpd pdsource pda 50

* clock gate and its load, the latch with a fixed input
xclkgate clk pda lclk vddx vdda 0 tadc_clkgate wp=8u
vinp inp 0 0.235
vinn inn 0 0.225
xlatch inp inn lclk cmp cmpb vdda 0 tadc_latch
xwirelclk lclk 0 cparasitic c=5f
xwirecmp cmp 0 cparasitic c=5f

.control
save clk lclk xlatch.lclkb vdda vddd
tran 2p 56n
meas tran vhigh find v(vdda) at=1n
meas tran vlogic find v(vddd) at=1n
let half = vhigh/2
let halflogic = vlogic/2

* delays in the cycle from 12.5 to 15 ns
meas tran tclkrise when v(clk)=$&halflogic rise=1 from=12.4n to=15n
meas tran tclkfall when v(clk)=$&halflogic fall=1 from=12.4n to=15n
meas tran tlclkfall when v(lclk)=$&half fall=1 from=12.4n to=15n
meas tran tlclkrise when v(lclk)=$&half rise=1 from=12.4n to=15n
meas tran tedge when v(xlatch.lclkb)=$&half fall=1 from=12.4n to=15n
let rise = (tlclkrise - tclkfall)*1e9
let fall = (tlclkfall - tclkrise)*1e9
let edge = (tedge - tclkfall)*1e9

* LCLK in both power-down windows, after the entry edge
meas tran pdup max v(lclk) from=21n to=30n
meas tran pdoff max v(lclk) from=41n to=50n
let worst = pdup
if pdoff gt worst
  let worst = pdoff
end
echo "t_clkgate_ns = $&rise"
echo "t_clkgate_fall_ns = $&fall"
echo "t_latch_edge_ns = $&edge"
echo "lclk_pd_max_v = $&worst"
.endc
.end
