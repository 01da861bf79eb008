* tadc power-down bench

* PD stays high for the whole run with the clock running. The current from
* VDDA, VREFP and VREFN is averaged after everything has settled, each
* source counted by its magnitude.
.param vin_code=192
.param t_release=1u
.param t_run=400n

vin_source vin_source 0 {0.10 + vin_code * 0.30 / 256}
videal ideal 0 {vin_code}

.include $ROOT/spice/tadc_core.spice
.include $ROOT/spice/tadc_analog.spice
.include $ROOT/spice/tadc_step.spice
.include $ROOT/benches/tadc_fixture.spice

.options method=gear reltol=1e-3
.save i(vvdda) i(vrefp_source) i(vrefn_source)
.tran 50p {t_run}

.control
run
meas tran i_vdda avg i(vvdda) from=200n to=400n
meas tran i_vrefp avg i(vrefp_source) from=200n to=400n
meas tran i_vrefn avg i(vrefn_source) from=200n to=400n
let i_vdda_ua = abs(i_vdda) * 1e6
let i_vrefp_ua = abs(i_vrefp) * 1e6
let i_vrefn_ua = abs(i_vrefn) * 1e6
let i_pd_ua = i_vdda_ua + i_vrefp_ua + i_vrefn_ua
print i_vdda_ua i_vrefp_ua i_vrefn_ua i_pd_ua
.endc
.end
