* tadc dc bench

* Converts a steady VIN at vin_code from mid-scale. post.py reports the
* mean of CODE/2 over the reversals after VALID against vin_code, and the
* height of the steady triangle, which is one LSB when the loop acts
* within one period.
.param vin_code=128.3
.param t_release=20n
* The count leaves mid-scale 45 ns after the release and moves one LSB a
* cycle; the run ends 70 ns, 28 cycles, after it reaches the input. A
* triangle of h LSB turns every h cycles, so a 3-LSB triangle still leaves 8
* reversal codes after the first turns, which the mean needs; a higher one
* gives no figure and fails the run. The extracted core's triangles are 1
* and 2 LSB high (12 codes or more). A steady triangle's codes are all
* equal, so a longer tail adds nothing to the mean.
.param t_run={t_release + 45n + abs(vin_code - 128) * 2.5n + 70n}

vin_source vin_source 0 {0.10 + vin_code * 0.30 / 256}
videal ideal 0 {vin_code}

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
