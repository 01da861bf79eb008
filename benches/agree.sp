* tadc agreement run

* The transistor loop on the quarter-range ramp that the model is compared
* on: VIN holds at code 127.5 through the wake, then ramps by 64 LSB in
* 500 ns. model/agree_bench.py runs this deck on the extracted core and
* the model on the same input, and compares CODE/2 clock by clock.
.param t_release=20n
.param code_start=127.5
.param ramp_lsb=64
.param t_ramp=90n
.param t_run=600n

vin_source vin_source 0 pwl(0 {0.10 + code_start * 0.30 / 256} {t_ramp} {0.10 + code_start * 0.30 / 256}
+ {t_ramp + 500n} {0.10 + (code_start + ramp_lsb) * 0.30 / 256})
videal ideal 0 pwl(0 {code_start} {t_ramp} {code_start} {t_ramp + 500n} {code_start + ramp_lsb})

.include $ROOT/spice/tadc_core.spice
.include $ROOT/spice/tadc_analog.spice
.include $ROOT/spice/tadc_step.spice
.include $ROOT/benches/tadc_fixture.spice

* KLU factors the same matrix faster than the default solver.
.options method=gear reltol=1e-3 klu
.save v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(t) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(ideal) v(level)
* The step also caps the internal step, as in the dc bench.
.tran 50p {t_run}

.control
* trtol 2, as in the dc bench
set xtrtol=2
run
source $ROOT/benches/tadc_record.spice
.endc
.end
