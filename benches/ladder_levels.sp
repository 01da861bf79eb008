* tadc ladder levels bench

* Steps tadc_core's VDAC through all 257 levels with the latch idle, once
* along the up path of the count (t = 1 above code 0) and once along the
* down path (t = 0 below code 256), and writes levels.txt for post.py. The
* ladder bench adds a transient of the settling; this one is the static
* part alone, for the extracted core, whose transient is slow.
.include $ROOT/spice/tadc_core.spice
.include $ROOT/benches/ladder_fixture.spice

.options method=gear reltol=1e-4

.include $ROOT/benches/ladder_levels.spice
.end
