* tadc wake bench

* Power-down is released at t_release with VIN held at vin_code; post.py
* reports the time after the release from which VALID is high and CODE/2
* stays within 1 LSB of vin_code, clamped to the range, to the end of the run.
* The last cycle sample falls 402.5 ns after the release, so a run that has
* not converged reads above the 400 ns limit; the ends of the range, which
* convert at 372.5 ns, are still checked for 12 cycles.
.param vin_code=192
.param t_release=20n
.param t_run=425n

vin_source vin_source 0 {0.10 + vin_code * 0.30 / 256}
videal ideal 0 {min(max(vin_code, 0), 256)}

.include $ROOT/spice/tadc_core.spice
.include $ROOT/spice/tadc_analog.spice
.include $ROOT/spice/tadc_step.spice
.include $ROOT/benches/tadc_fixture.spice

* KLU factors the same matrix faster than the default solver.
.options method=gear reltol=1e-3 klu
.save v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(t) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(ideal) v(level)
* The step also caps the internal step; 100 ps changed the loop's decisions
* at inputs within a tenth of an LSB of a level.
.tran 50p {t_run}

.control
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices. Set it
* to 2, which kept every cycle of the count in the marginal cases of Runs,
* section Simulator settings; at 3 the loop decides differently at code
* 240.3, and at 7 at inputs within a tenth of an LSB of a level.
set xtrtol=2
run
source $ROOT/benches/tadc_record.spice
.endc
.end
