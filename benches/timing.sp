* tadc loop timing bench

* The loop tracks a steady input at vin_code, so the termination leg toggles
* and CMP reverses every cycle. Each segment of the loop's timing budget is
* measured on two consecutive cycles after the count has settled, and the
* worse of the two is printed. VDAC's final level in a cycle is taken just
* before the next rising edge, after the kick of the latch's evaluation has
* decayed and before its reset kicks again. A lone sg13g2_dfrbp_2 beside the loop gives
* the direction flip-flop's setup time at the same corner.
.param vin_code=144.3
.param t_release=20n
.param t_run=470n

vin_source vin_source 0 {0.10 + vin_code * 0.30 / 256}
videal ideal 0 {vin_code}

.include $ROOT/spice/tadc_core.spice
.include $ROOT/spice/tadc_analog.spice
.include $ROOT/spice/tadc_step.spice
.include $ROOT/benches/tadc_fixture.spice

* setup of a lone direction flip-flop
* D rises ahead of the rising CLK edges at 2.5 ns + 10 ns k (k = 0 to 15)
* by 300 ps less 20 ps k, and falls halfway to the next edge.
.param setup_first=300p
.param setup_step=20p
vsetup_d setup_source 0 pwl(0 0
+ {2.5n - setup_first} 0 {2.5n - setup_first + 30p} {vddd} 7.5n {vddd} 7.53n 0
+ {12.5n - setup_first + 1 * setup_step} 0 {12.5n - setup_first + 1 * setup_step + 30p} {vddd} 17.5n {vddd} 17.53n 0
+ {22.5n - setup_first + 2 * setup_step} 0 {22.5n - setup_first + 2 * setup_step + 30p} {vddd} 27.5n {vddd} 27.53n 0
+ {32.5n - setup_first + 3 * setup_step} 0 {32.5n - setup_first + 3 * setup_step + 30p} {vddd} 37.5n {vddd} 37.53n 0
+ {42.5n - setup_first + 4 * setup_step} 0 {42.5n - setup_first + 4 * setup_step + 30p} {vddd} 47.5n {vddd} 47.53n 0
+ {52.5n - setup_first + 5 * setup_step} 0 {52.5n - setup_first + 5 * setup_step + 30p} {vddd} 57.5n {vddd} 57.53n 0
+ {62.5n - setup_first + 6 * setup_step} 0 {62.5n - setup_first + 6 * setup_step + 30p} {vddd} 67.5n {vddd} 67.53n 0
+ {72.5n - setup_first + 7 * setup_step} 0 {72.5n - setup_first + 7 * setup_step + 30p} {vddd} 77.5n {vddd} 77.53n 0
+ {82.5n - setup_first + 8 * setup_step} 0 {82.5n - setup_first + 8 * setup_step + 30p} {vddd} 87.5n {vddd} 87.53n 0
+ {92.5n - setup_first + 9 * setup_step} 0 {92.5n - setup_first + 9 * setup_step + 30p} {vddd} 97.5n {vddd} 97.53n 0
+ {102.5n - setup_first + 10 * setup_step} 0 {102.5n - setup_first + 10 * setup_step + 30p} {vddd} 107.5n {vddd} 107.53n 0
+ {112.5n - setup_first + 11 * setup_step} 0 {112.5n - setup_first + 11 * setup_step + 30p} {vddd} 117.5n {vddd} 117.53n 0
+ {122.5n - setup_first + 12 * setup_step} 0 {122.5n - setup_first + 12 * setup_step + 30p} {vddd} 127.5n {vddd} 127.53n 0
+ {132.5n - setup_first + 13 * setup_step} 0 {132.5n - setup_first + 13 * setup_step + 30p} {vddd} 137.5n {vddd} 137.53n 0
+ {142.5n - setup_first + 14 * setup_step} 0 {142.5n - setup_first + 14 * setup_step + 30p} {vddd} 147.5n {vddd} 147.53n 0
+ {152.5n - setup_first + 15 * setup_step} 0 {152.5n - setup_first + 15 * setup_step + 30p} {vddd} 157.5n {vddd} 157.53n 0)
vsetup_clock setup_clock_source 0 pulse(0 {vddd} 2.475n 50p 50p 1.2n 10n)
rsetup_clock setup_clock_source setup_clock 50
xsetup_register setup_q setup_qn setup_clock setup_source level level 0 sg13g2_dfrbp_2
xsetup_load setup_qn 0 cparasitic C=40f

.options method=gear reltol=1e-3
.save v(clk) v(t) v(cmp) v(vdac) v(xdut.xcore.term) v(xdut.xcore.lclk) v(xdut.xcore.vddx)
+ v(setup_q) v(setup_source) v(setup_clock) v(level) v(vdda)
.tran 20p {t_run}

.control
run
* parameters are not vectors here, so take the levels from the supplies
let half = v(level)[1] / 2
let half_analog = v(vdda)[1] / 2
let lsb = 0.30 / 256
let setup_first = 300p
let setup_step = 20p

* two consecutive cycles, from the first rising edge after t_cycle
let worst_clock_to_t = 0
let worst_t_to_leg = 0
let worst_settle = 0
let worst_residue = 0
let worst_latch_edge = 0
let worst_decision = 0
let least_slack = 10
let cycle = 0
let steady = 1
let window = 440n
while cycle < 2
  meas tran edge when v(clk)=$&half rise=1 from=$&window
  meas tran t_switch when v(t)=$&half cross=1 from=$&edge
  meas tran leg_switch when v(xdut.xcore.term)=0.25 cross=1 from=$&edge
  meas tran clock_fall when v(clk)=$&half fall=1 from=$&edge
  let half_vddx = v(xdut.xcore.vddx)[length(v(xdut.xcore.vddx)) - 1] / 2
  meas tran latch_edge when v(xdut.xcore.lclk)=$&half_vddx rise=1 from=$&clock_fall
  meas tran decision when v(cmp)=$&half_analog cross=1 from=$&latch_edge
  let next_edge = edge + 2.5n
  let before_next = next_edge - 0.1n
  meas tran vdac_final find v(vdac) at=$&before_next
  meas tran vdac_latch find v(vdac) at=$&latch_edge
  let vdac_error = abs(v(vdac) - vdac_final) / lsb
  meas tran settled when vdac_error=0.25 cross=last from=$&edge to=$&latch_edge
  let clock_to_t = (t_switch - edge) * 1e9
  let t_to_leg = (leg_switch - t_switch) * 1e9
  let settle = (settled - leg_switch) * 1e9
  let residue = abs(vdac_latch - vdac_final) / lsb
  let latch_delay = (latch_edge - clock_fall) * 1e9
  let decision_delay = (decision - latch_edge) * 1e9
  let slack = (next_edge - decision) * 1e9
  echo "timing: cycle at $&edge s: clock to T $&clock_to_t, T to leg $&t_to_leg, settle $&settle, latch edge $&latch_delay, decision $&decision_delay, slack $&slack ns; residue $&residue LSB"
  * A cycle in which T or CMP did not switch is not a one-LSB triangle.
  if clock_to_t > 2.5 | t_to_leg < 0 | t_to_leg > 2.5 | decision_delay > 2.5
    let steady = 0
  end
  if clock_to_t > worst_clock_to_t
    let worst_clock_to_t = clock_to_t
  end
  if t_to_leg > worst_t_to_leg
    let worst_t_to_leg = t_to_leg
  end
  if settle > worst_settle
    let worst_settle = settle
  end
  if residue > worst_residue
    let worst_residue = residue
  end
  if latch_delay > worst_latch_edge
    let worst_latch_edge = latch_delay
  end
  if decision_delay > worst_decision
    let worst_decision = decision_delay
  end
  if slack < least_slack
    let least_slack = slack
  end
  let window = edge + 2.4n
  let cycle = cycle + 1
end

* setup: the least margin at which the lone flip-flop still captures D
let setup_ns = -1
let k = 0
while k < 16
  let margin = setup_first - k * setup_step
  let sample_at = 2.5n + k * 10n + 1.2n
  meas tran q_after find v(setup_q) at=$&sample_at
  if q_after > half
    let setup_ns = margin * 1e9
  end
  let k = k + 1
end

if steady = 0
  echo "timing: FAILED, T or CMP did not switch in every measured cycle, so the loop is not in a one-LSB triangle and no segment is printed"
else
  if setup_ns < 0
    echo "timing: FAILED, the lone flip-flop captured D at no margin up to 300 ps"
  else
    let clock_to_t_ns = worst_clock_to_t
    let t_to_leg_ns = worst_t_to_leg
    let settle_ns = worst_settle
    let residue_lsb = worst_residue
    let latch_edge_ns = worst_latch_edge
    let decision_ns = worst_decision
    let slack_ns = least_slack
    let margin_ns = least_slack - setup_ns
    print clock_to_t_ns t_to_leg_ns settle_ns residue_lsb latch_edge_ns decision_ns slack_ns setup_ns margin_ns
  end
end
.endc
.end
