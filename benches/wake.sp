* tadc wake bench

* Power-down is released at t_release with VIN held at vin_code; post.py
* reports the time after the release from which VALID is high and CODE/2
* stays within 1 LSB of vin_code, clamped to the range, to the end of the run.
* The run ends once CODE/2 has been within 1 LSB with VALID high for 60 ns,
* 24 cycles, and at most 405 ns after the release: about 275 ns after it
* at 3/4 scale. A full run has its last cycle sample 402.5 ns after the
* release, so one that has not converged reads above the 400 ns limit, and
* the ends of the range, which convert at 372.5 ns, are checked for 12
* cycles.
.param vin_code=192
.param t_release=20n
.param t_run={t_release + 405n}

vin_source vin_source 0 {0.10 + vin_code * 0.30 / 256}
videal ideal 0 {min(max(vin_code, 0), 256)}

.include $ROOT/spice/tadc_core.spice
.include $ROOT/spice/tadc_analog.spice
.include $ROOT/spice/tadc_step.spice
.include $ROOT/benches/tadc_fixture.spice

* Time held in band: 1 pF charged at 1 uA while VALID is high and CODE/2
* lies within 1 LSB of the input, read at half the logic level as the
* record reads them, and emptied through 1 kohm while not. It reads only the
* logic's outputs and loads no node of the converter.
.func high(node) {node > v(level) / 2}
bband_timer 0 band_timer i={high(v(valid)) * (abs((high(v(code9)) * 512 + high(v(code8)) * 256
+ + high(v(code7)) * 128 + high(v(code6)) * 64 + high(v(code5)) * 32 + high(v(code4)) * 16
+ + high(v(code3)) * 8 + high(v(code2)) * 4 + high(v(code1)) * 2 + high(v(code0))) / 2 - v(ideal)) <= 1)
+ ? 1u : -1m * v(band_timer)}
cband_timer band_timer 0 1p

* KLU factors the same matrix faster than the default solver.
.options method=gear reltol=1e-3 klu
.save v(clk) v(pd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(t) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(ideal) v(level) v(band_timer)
* The step also caps the internal step; 100 ps changed the loop's decisions
* at inputs within a tenth of an LSB of a level.
.tran 50p {t_run}

.control
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices. Set it
* to 2, which kept every cycle of the count in the marginal cases of Runs,
* section Simulator settings; at 3 the loop decides differently at code
* 240.3, and at 7 at inputs within a tenth of an LSB of a level.
set xtrtol=2
* end of the run: 60 ns in band
stop when v(band_timer) > 0.06
run
* linearize would pad a run that the stop ended with zeros to the .tran's end
set record_as_simulated
source $ROOT/benches/tadc_record.spice
.endc
.end
