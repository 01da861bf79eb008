* tadc ladder levels

* Included by a ladder bench ahead of its own control block: sweeps the count along the up
* and down paths and writes levels.txt for model/post.py.
.control
* static levels along both paths
echo "ladder: dc sweeps, up and down paths"
alter vpath dc=1
dc vcode 0 256 1
alter vpath dc=0
dc vcode 0 256 1
let up = dc1.v(vdac)
let down = dc2.v(vdac)
let refp = dc2.v(vrefp)
let refn = dc2.v(vrefn)
* reference currents, positive out of VREFP and into VREFN
let irefp = -dc2.i(vrefp_source)
let irefn = dc2.i(vrefn_source)
set wr_singlescale
set wr_vecnames
wrdata levels.txt up down refp refn irefp irefn
* run time, for scripts/run_times.py
rusage
.endc
