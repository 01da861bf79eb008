* tadc power-down bench

* PD stays high for the whole run with the clock running. The current from
* VDDA, VREFP and VREFN is averaged after everything has settled, each
* source counted by its magnitude.
.param vin_code=192
.param t_release=1u
.param t_run=200n

vin_source vin_source 0 {0.10 + vin_code * 0.30 / 256}
videal ideal 0 {vin_code}

.include $ROOT/spice/tadc_core.spice
.include $ROOT/spice/tadc_analog.spice
.include $ROOT/spice/tadc_step.spice
.include $ROOT/benches/tadc_fixture.spice

* KLU factors the same matrix faster than the default solver.
.options method=gear reltol=1e-3 klu
.save i(vvdda) i(vrefp_source) i(vrefn_source)
* The step also caps the internal step; 100 ps changed the loop's decisions
* at inputs within a tenth of an LSB of a level.
.tran 50p {t_run}

.control
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices. Keep
* it: at 7 the loop decides differently at inputs within a tenth of an
* LSB of a level (code 112.3 and level 128.0 at tt).
run
meas tran i_vdda avg i(vvdda) from=100n to=200n
meas tran i_vrefp avg i(vrefp_source) from=100n to=200n
meas tran i_vrefn avg i(vrefn_source) from=100n to=200n
let i_vdda_ua = abs(i_vdda) * 1e6
let i_vrefp_ua = abs(i_vrefp) * 1e6
let i_vrefn_ua = abs(i_vrefn) * 1e6
let i_pd_ua = i_vdda_ua + i_vrefp_ua + i_vrefn_ua
print i_vdda_ua i_vrefp_ua i_vrefn_ua i_pd_ua
* run time, for scripts/run_times.py
rusage
.endc
.end
