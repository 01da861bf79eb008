# Simulator tolerance study

This section is for Runs, section Simulator settings. It tests whether the closed-loop decks can raise the truncation-error tolerance that ngspice cuts to 1 when a deck holds XSPICE devices. `set xtrtol=N` sets it to N. Every other setting stays the same: the 50 ps step, reltol=1e-3, gear and KLU.

## Method

Every run simulates the extracted core (`make pex`'s build/pex/tadc_core.spice), with the bias as a schematic and the step path in the kit's cells, as the rows of signoff/tadc.toml do. The scratch configuration build/speed.toml, which is not kept in the project, has the same `include`, `[spice]` and `[[cell]]` entries as signoff/tadc.toml. It also lists these benches:

| Bench | Deck |
|---|---|
| dc, wake, slew | benches/dc.sp, wake.sp, slew.sp as they are (trtol 1) |
| dc_xtrtol2, wake_xtrtol2, slew_xtrtol2 | a copy under build/speed/ with `set xtrtol=2` in the .control block just before `run` |
| dc_xtrtol3, wake_xtrtol3, slew_xtrtol3 | the same copy with `set xtrtol=3` |

Each bench uses its usual post (`python3 model/post.py dc|wake|slew`). Each case is one run, and no more than two runs shared the machine at a time:

    signoff sim build/speed.toml BENCH --corner CORNER [--at vin_code=CODE] --samples 0 -j 1 --out build/runs/NAME

Each run's log confirms the setting: "Reducing trtol to 1" for the present decks and "Override trtol to N" for the copies. The table gives ngspice's "Total elapsed time" and the number of time points ("No. of Data Rows"). The time points do not depend on the machine's load. For the cycle comparison, model/post.py's `cycle_stream` decodes each run's stream.txt, and the count is compared cycle by cycle with the same case's trtol-1 run.

## Results

The figures are error_lsb and triangle_lsb for dc, t_conv_ns for wake and f_max_khz for slew. They come from the extracted layout at the corner and code shown (wake at its default code 192).

| Case | trtol 1 | xtrtol=2 | Count, xtrtol=2 | xtrtol=3 | Count, xtrtol=3 |
|---|---|---|---|---|---|
| dc, tt, 112.3 | 0.2000, 1; 120 s, 12,628 points | 0.2000, 1; 101 s, 10,227 points | equal in all 83 cycles | 0.2000, 1; 108 s, 9,187 points | equal |
| dc, tt, 128.0 | 0.5000, 1; 96 s, 10,264 points | 0.5000, 1; 83 s, 8,382 points | equal in all 67 cycles | 0.5000, 1; 80 s, 7,560 points | equal |
| dc, tt, 240.3 | 0.7000, 2; 271 s, 26,457 points | 0.7000, 2; 210 s, 21,369 points | equal in all 180 cycles | **0.7417**, 2; 173 s, 19,183 points | **23 of 180 cycles differ** |
| dc, ss_cold, 176.3 | 0.7000, 2; 148 s, 15,985 points | 0.7000, 2; 149 s, 12,899 points | equal in all 116 cycles | 0.7000, 2; 107 s, 11,226 points | equal |
| dc, ss_cold, 208.3 | 1.1891, 1; 191 s, 20,513 points | 1.1891, 1; 139 s, 16,557 points | equal in all 148 cycles | 1.1891, 1; 142 s, 14,366 points | equal |
| dc, ss_cold, 240.3 | 0.7000, 2; 222 s, 24,541 points | 0.7000, 2; 175 s, 19,886 points | equal in all 180 cycles | **1.0429**, 2; 175 s, 17,328 points | **12 of 180 cycles differ** |
| dc, ss_hot, 176.3 | 0.7000, 2; 145 s, 14,816 points | 0.7000, 2; 108 s, 12,163 points | equal in all 116 cycles | 0.7000, 2; 108 s, 10,695 points | equal |
| dc, ff_hot, 16.3 | 0.2000, 1; 249 s, 26,402 points | 0.2000, 1; 201 s, 21,875 points | equal in all 179 cycles | 0.2000, 1; 211 s, 19,283 points | equal |
| wake, ss_cold | 215.00; 236 s, 22,756 points | 215.00; 182 s, 18,116 points | equal in all 161 cycles | 215.00; 162 s, 15,716 points | equal |
| slew, ss_cold | 487.17; 250 s, 23,842 points | **486.36**; 198 s, 19,041 points | equal in all 175 cycles | **469.17**; 153 s, 16,744 points | equal |
| All ten runs | 1929 s, 198,204 points | 1547 s (-20 %), 160,515 points (-19 %) | | 1418 s (-26 %), 141,288 points (-29 %) | |

CODE and VALID were compared in the same way. They differ only where the count differs.

### xtrtol=3 changes the loop's decisions at code 240.3

At tt and at ss_cold, the count at code 240.3 runs the 2-LSB triangle 240-242 under trtol 1 and under xtrtol=2. Under xtrtol=3, two cycles after VALID, the count turns at 241 on its way down instead of going on to 240, so the triangle runs one phase later. At tt this happens once. At ss_cold it happens again and again, so 241-242 one-LSB turns mix with the 2-LSB triangle, and CODE reads 483 where trtol 1 gives 482. The mean of CODE/2 moves from 241.000 to 241.343, and error_lsb from 0.7000 to 1.0429. This is a decision near a level moving with the simulator's step, which is the same effect that rejected trtol 7.

### The slew figure moves without any change in the count

In the slew runs, the count is equal in every cycle under all three settings, yet f_max_khz reads 487.17, 486.36 and 469.17. The cause is that model/post.py's slew finds the ramp as the first cycle where the sampled ideal track rises by more than zero. The recorded v(ideal) of a PWL source carries numerical residue of up to 1e-10 LSB before the ramp, and the residue differs from run to run. Under xtrtol=2 this residue rises at cycle 54 and under xtrtol=3 at cycle 37, where the true ramp starts at cycle 62. The fit then starts 8 or 25 cycles early, on the flat part of the input. If you find the ramp with any threshold well below one LSB (1e-6 LSB was used here), all three runs fit cycles 78 to 166 and give 0.9757 LSB a cycle, 487.17 kHz. Until that post-processing is fixed, the slew figure depends on the solver's residue and not only on the loop, whatever the setting.

## Conclusion

On the extracted core, `set xtrtol=2` kept every cycle of the count, CODE and VALID in all ten cases. Every dc and wake figure stayed the same. The ten runs took about 20 % less time (19 % fewer time points; 14 to 27 % a run, except dc at ss_cold, code 176.3, whose time did not change under the machine's load although its time points fell by 19 %). The slew figure changed from 487.17 to 486.36 kHz, but only through the ramp detection described above. `set xtrtol=3` changed the decisions at code 240.3 at tt and at ss_cold and is rejected.

xtrtol=2 can be adopted in the dc and wake decks on this evidence. The slew deck can adopt it once model/post.py's slew ignores sub-LSB residue in the ideal track. The margin is thin: one step further, to 3, changes the decisions at 240.3. These ten cases do not cover the mismatch samples of dc_triangle_mismatch, the power and pd decks, or the remaining codes and corners of the rows. A run of the rows under xtrtol=2 would confirm the setting before the trtol-1 figures in Runs are replaced.
