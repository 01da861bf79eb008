* tadc slew bench

* VIN settles at code 96, then ramps by one LSB per clock period to code
* 200. post.py fits the count's slope over the ramp and reports it as
* f_clk s / (pi 255). The fit starts 16 cycles into the ramp, at code 112,
* and crosses the slowest carries, the mid-scale carry at 128 and the
* seven-bit carry at 192; a lost step costs more slope on this shorter fit.
* The ramp starts 32 ns after the count reaches code 96.
.param t_release=20n
.param t_ramp=180n
.param code_start=96
.param code_stop=200
.param t_run={t_ramp + (code_stop - code_start) * 2.5n + 20n}

vin_source vin_source 0 pwl(0 {0.10 + code_start * 0.30 / 256} {t_ramp} {0.10 + code_start * 0.30 / 256}
+ {t_ramp + (code_stop - code_start) * 2.5n} {0.10 + code_stop * 0.30 / 256})
videal ideal 0 pwl(0 {code_start} {t_ramp} {code_start} {t_ramp + (code_stop - code_start) * 2.5n} {code_stop})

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
