* tadc ladder bench

* Steps tadc_core's VDAC through all 257 levels with the latch idle, once
* along the up path of the count (t = 1 above code 0) and once along the
* down path (t = 0 below code 256), and writes levels.txt for post.py.
* A transient then records the settling residue at the latch instant for
* termination-leg steps and mid-scale carries. The latch fires 0.70 ns after
* D changes at 1.08 V (ss), 0.90 ns at 1.2 V (tt) and 1.00 ns at 1.32 V (ff),
* the timing of the transistor critical path.
.include $ROOT/spice/tadc_core.spice
.include $ROOT/benches/ladder_fixture.spice

.options method=gear reltol=1e-4

.include $ROOT/benches/ladder_levels.spice

.control
* settling at the latch instant
echo "ladder: transient, termination-leg steps and mid-scale carries"
tran 10p 70n
let lsb = 0.30 / 256
let half = v(vdda)[0] / 2
let supply = v(vdda)[0]
let latch = 1.00e-9
if supply < 1.26
  let latch = 0.90e-9
end
if supply < 1.14
  let latch = 0.70e-9
end
meas tran t_term_up when v(t)=$&half rise=1 td=9.5n
meas tran t_term_down when v(t)=$&half fall=1 td=19.5n
meas tran t_carry_up when v(d7)=$&half rise=1 td=39.5n
meas tran t_carry_down when v(d6)=$&half rise=1 td=59.5n
let at_term_up = t_term_up + latch
let at_term_down = t_term_down + latch
let at_carry_up = t_carry_up + latch
let at_carry_down = t_carry_down + latch
meas tran term_before find v(vdac) at=9.5n
meas tran term_up_early find v(vdac) at=$&at_term_up
meas tran term_up_final find v(vdac) at=19.5n
meas tran term_down_early find v(vdac) at=$&at_term_down
meas tran term_down_final find v(vdac) at=29.5n
meas tran carry_up_before find v(vdac) at=39.5n
meas tran carry_up_early find v(vdac) at=$&at_carry_up
meas tran carry_up_final find v(vdac) at=49.5n
meas tran carry_down_before find v(vdac) at=59.5n
meas tran carry_down_early find v(vdac) at=$&at_carry_down
meas tran carry_down_final find v(vdac) at=69.5n
let latch_delay_ns = latch * 1e9
let residue_term_up_lsb = (term_up_early - term_up_final) / lsb
let residue_term_down_lsb = (term_down_early - term_down_final) / lsb
let residue_carry_up_lsb = (carry_up_early - carry_up_final) / lsb
let residue_carry_down_lsb = (carry_down_early - carry_down_final) / lsb
let residue_term_lsb = max(abs(residue_term_up_lsb), abs(residue_term_down_lsb))
let residue_carry_lsb = max(abs(residue_carry_up_lsb), abs(residue_carry_down_lsb))
let step_term_lsb = (term_up_final - term_before) / lsb
let step_carry_up_lsb = (carry_up_final - carry_up_before) / lsb
let step_carry_down_lsb = (carry_down_before - carry_down_final) / lsb
print residue_term_lsb residue_carry_lsb step_term_lsb step_carry_up_lsb step_carry_down_lsb
print latch_delay_ns residue_term_up_lsb residue_term_down_lsb residue_carry_up_lsb residue_carry_down_lsb
.endc
.end
