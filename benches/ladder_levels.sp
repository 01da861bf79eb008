* tadc ladder levels bench

* Steps tadc_core's VDAC through the count's 512 states (n, t) in one
* Gray-order dc sweep with the latch in reset, and writes states.txt for
* post.py, which takes the up path (t = 1 above code 0) and the down path
* (t = 0 below code 256) from it. One switch changes from one point to the
* next; each change costs the sweep's Newton iterations, so this takes
* about 0.6 of the time of two binary-order sweeps of the paths. The ladder
* bench adds a transient of the settling; this one is the static part
* alone, for the extracted core, whose transient is slow.
.include $ROOT/spice/tadc_core.spice
.include $ROOT/benches/ladder_gray_fixture.spice

.options method=gear reltol=1e-4

.control
echo "ladder: dc sweep of the count's 512 states in Gray order"
dc vindex 0 511 1
* reference currents, positive out of VREFP and into VREFN
let irefp = -i(vrefp_source)
let irefn = i(vrefn_source)
set wr_singlescale
set wr_vecnames
wrdata states.txt v(vdac) v(vrefp) v(vrefn) irefp irefn
* run time, for scripts/run_times.py
rusage
.endc
.end
