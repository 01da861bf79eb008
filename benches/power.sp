* tadc power bench

* Active power from VDDA, VREFP and VREFN at their pins, as the worst of
* two runs: a steady input at code 127.5, where only the termination leg
* toggles, and a quarter-range ramp from code 96 to 160 in 500 ns.
.param t_release=20n
.param code_start=127.5
.param ramp_lsb=0
.param t_ramp=200n
.param t_run=700n

vin_source vin_source 0 pwl(0 {0.10 + code_start * 0.30 / 256} {t_ramp} {0.10 + code_start * 0.30 / 256}
+ {t_ramp + 500n} {0.10 + (code_start + ramp_lsb) * 0.30 / 256})
videal ideal 0 {code_start}

.include $ROOT/spice/tadc_core.spice
.include $ROOT/spice/tadc_analog.spice
.include $ROOT/spice/tadc_step.spice
.include $ROOT/benches/tadc_fixture.spice

* KLU factors the same matrix faster than the default solver.
.options method=gear reltol=1e-3 klu
.save v(vdda) i(vvdda) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source) v(d0) v(t)
.tran 50p {t_run}

.control
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices. The
* supply current's spikes need it: at 7 and a 100 ps step limit the
* average power read 0.5 % low.
* steady input at a major carry
* It tracks from about 90 ns after the release; from 150 ns on its
* two-cycle pattern repeats, so 100 ns, twenty periods, make the steady
* mean. Only the ramp needs the whole run, which ends with its average.
tran 50p 250n
let power = -(v(vdda) * i(vvdda) + v(vrefp) * i(vrefp_source) + v(vrefn) * i(vrefn_source))
meas tran p_steady_w avg power from=150n to=250n
* quarter-range ramp
alterparam code_start=96
alterparam ramp_lsb=64
reset
run
let power = -(v(vdda) * i(vvdda) + v(vrefp) * i(vrefp_source) + v(vrefn) * i(vrefn_source))
meas tran p_ramp_w avg power from=200n to=700n
let p_steady_mw = tran1.p_steady_w * 1000
let p_ramp_mw = p_ramp_w * 1000
let p_active_mw = 0.5 * (p_steady_mw + p_ramp_mw + abs(p_steady_mw - p_ramp_mw))
print p_steady_mw p_ramp_mw p_active_mw
* run time, for scripts/run_times.py
rusage
.endc
.end
