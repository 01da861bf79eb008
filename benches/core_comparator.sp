Comparator of the drawn core at 400 MHz
* The core holds code 144 while VIN steps about the DAC level from -2 to
* +2 LSB and back in quarter-LSB steps, four cycles each. The first step
* of each staircase at which the decision changes gives the trip points,
* in LSB of VIN - VDAC: the offset is their mean, the hysteresis their
* difference. Run it with benches/core.toml, which simulates the core's
* extraction.
.param lsb={0.30 / 256}
.param level=144
.options method=gear reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vrefp_source refp_source 0 0.40
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.10
rrefn refn_source vrefn 5

* clock and power-down at the VDDD level through 50 ohm
vclk_source clk_source 0 pulse(0 {vddd} 0 50p 50p 1.2n 2.5n)
rclk clk_source clk 50
vpd pd 0 0

* code 144 held: D7 and D4 high, T low
vhigh high 0 {vddd}

* VIN through 5 kohm: the level of code 144 as the ladder makes it, read
* from an operating point below, plus the staircase in mV
vlevel vlevel 0 {0.10 + level * lsb}
vstep vin_source vlevel pwl(
+ 0 {-2.0 * lsb} 69.00n {-2.0 * lsb} 69.05n {-1.75 * lsb} 79.00n {-1.75 * lsb} 79.05n {-1.5 * lsb} 89.00n {-1.5 * lsb}
+ 89.05n {-1.25 * lsb} 99.00n {-1.25 * lsb} 99.05n {-1.0 * lsb} 109.00n {-1.0 * lsb} 109.05n {-0.75 * lsb}
+ 119.00n {-0.75 * lsb} 119.05n {-0.5 * lsb} 129.00n {-0.5 * lsb} 129.05n {-0.25 * lsb} 139.00n {-0.25 * lsb}
+ 139.05n {0.0 * lsb} 149.00n {0.0 * lsb} 149.05n {0.25 * lsb} 159.00n {0.25 * lsb} 159.05n {0.5 * lsb} 169.00n
+ {0.5 * lsb} 169.05n {0.75 * lsb} 179.00n {0.75 * lsb} 179.05n {1.0 * lsb} 189.00n {1.0 * lsb} 189.05n {1.25 * lsb}
+ 199.00n {1.25 * lsb} 199.05n {1.5 * lsb} 209.00n {1.5 * lsb} 209.05n {1.75 * lsb} 219.00n {1.75 * lsb} 219.05n
+ {2.0 * lsb} 229.00n {2.0 * lsb} 229.05n {2.0 * lsb} 239.00n {2.0 * lsb} 239.05n {1.75 * lsb} 249.00n {1.75 * lsb}
+ 249.05n {1.5 * lsb} 259.00n {1.5 * lsb} 259.05n {1.25 * lsb} 269.00n {1.25 * lsb} 269.05n {1.0 * lsb} 279.00n
+ {1.0 * lsb} 279.05n {0.75 * lsb} 289.00n {0.75 * lsb} 289.05n {0.5 * lsb} 299.00n {0.5 * lsb} 299.05n {0.25 * lsb}
+ 309.00n {0.25 * lsb} 309.05n {0.0 * lsb} 319.00n {0.0 * lsb} 319.05n {-0.25 * lsb} 329.00n {-0.25 * lsb}
+ 329.05n {-0.5 * lsb} 339.00n {-0.5 * lsb} 339.05n {-0.75 * lsb} 349.00n {-0.75 * lsb} 349.05n {-1.0 * lsb}
+ 359.00n {-1.0 * lsb} 359.05n {-1.25 * lsb} 369.00n {-1.25 * lsb} 369.05n {-1.5 * lsb} 379.00n {-1.5 * lsb}
+ 379.05n {-1.75 * lsb} 389.00n {-1.75 * lsb} 389.05n {-2.0 * lsb})
rin vin_source vin 5k

xcore vdda 0 vrefp vrefn vin clk pd high 0 0 high 0 0 0 0 0 vbp cmp vdac tadc_core
xbias pd vbp vdda 0 tadc_bias
xwire_vbp vbp 0 cparasitic c=50f
xwire_cmp cmp 0 cparasitic c=5f

.control
save cmp vdac vin high
* VIN on the DAC level that the ladder makes
op
let level_v = v(vdac)
alter vlevel dc = $&level_v
tran 20p 400.0n
meas tran high_v find v(high) at=1n
let half = high_v / 2
compose seq values (-2.0) (-1.75) (-1.5) (-1.25) (-1.0) (-0.75) (-0.5) (-0.25) (0.0) (0.25) (0.5) (0.75) (1.0) (1.25) (1.5) (1.75) (2.0) (2.0) (1.75) (1.5) (1.25) (1.0) (0.75) (0.5) (0.25) (0.0) (-0.25) (-0.5) (-0.75) (-1.0) (-1.25) (-1.5) (-1.75) (-2.0)
let count = length(seq)
let trip_up = 99
let trip_down = 99
let k = 1
while k < count
  let tsample = 60n + (k + 1) * 4 * 2.5n - 0.15n
  meas tran vsample find v(cmp) at=$&tsample
  let high = vsample gt half
  if k lt 17
    if (trip_up eq 99) * high
      let trip_up = (seq[k] + seq[k-1]) / 2
    end
  else
    if (trip_down eq 99) * (high eq 0)
      let trip_down = (seq[k] + seq[k-1]) / 2
    end
  end
  let k = k + 1
end
let trip_up_lsb = trip_up
let trip_down_lsb = trip_down
let offset_lsb = (trip_up_lsb + trip_down_lsb) / 2
let hysteresis_lsb = trip_up_lsb - trip_down_lsb
echo "comparator_trip_up_lsb = $&trip_up_lsb"
echo "comparator_trip_down_lsb = $&trip_down_lsb"
echo "comparator_offset_lsb = $&offset_lsb"
echo "comparator_hysteresis_lsb = $&hysteresis_lsb"
.endc
.end
