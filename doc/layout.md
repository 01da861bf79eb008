# Core layout

tadc_core is drawn as one cell by `make layout`, which runs layout/tadc_core.tcl in Magic with the kit's device generators and writes build/layout/tadc_core.gds (and each subcell's GDS beside it). That script holds the shared helpers and assembles the core; it sources one script for each cell (layout/tadc_r2r.tcl, tadc_dac_switch.tcl, tadc_header.tcl, tadc_dac.tcl, tadc_preamp.tcl, tadc_latch.tcl and tadc_clkgate.tcl) and layout/placement.tcl, the helpers that the comparator's cells share. The scripts read every device size from the netlists that `make netlists` writes from xschem, and the switch and clock-gate parameters from spice/tadc_core.spice, so a new size needs no edit of the script. The bias stays a schematic block beside the core.

![tadc_core](tadc_core_layout.png)

`make picture` draws this picture from the GDS with scripts/layout_png.py.

## Floor plan

From left to right: the header with its 60 x 60 um MIM capacitor, four stacks of leg switches (bits 1, 0 and T; bits 4 to 2; bits 6 and 5; bit 7 alone, nearest the ladder), the Metal5 lanes of the leg wires, the common-centroid ladder, and the comparator. The comparator is one column: the preamplifier at the bottom, its INN landing level with the ladder's OUT lane, the latch above it with its input pads over the preamplifier's outputs, and the clock gate at the latch's right, level with the latch's LCLK spine. A strip of Metal4 bars along the top edge brings VSSA, VDDA, VDDX and PDA from the header down Metal3 risers to the comparator.

| Cell | Width x height (um) | Drawn as |
|---|---|---|
| tadc_core | 375.8 x 123.4 | the cells below, bars and links |
| tadc_dac | 335.3 x 115.0 | header, nine switches and ladder, as before |
| tadc_preamp | 34.5 x 32.1 | tail row, first stage with R1 and R2, output stage at the foot of the band of R3 to R6 (layout/tadc_preamp.tcl) |
| tadc_latch | 16.0 x 29.9 | first stage, second stage with the first inverters, SR stage with the second inverters, each an NMOS and a PMOS row about a gate channel (layout/tadc_latch.tcl) |
| tadc_clkgate | 4.3 x 9.1 | one NMOS row and one PMOS row about a gate channel (layout/tadc_clkgate.tcl) |

You see these sizes in build/layout/magic.log after `make layout`.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA, VSSA | Metal4 | bars along the top edge, at the left end |
| VREFP, VREFN | Metal3 | bottom edge, under the bit-7 switch |
| D7 to D0, T | Metal3 | top of each switch's D column |
| PD | Metal3 | top of the header's PD column |
| VIN, VBP | Metal3 | pads over the preamplifier's INP and VBP landings |
| CLK | Metal3 | pad at the clock gate's CLK landing |
| CMP | Metal3 | top edge of the latch, over its SR stage |
| VDAC | Metal3 | where the ladder's OUT lane meets the preamplifier's INN landing |

## Sign-off

signoff/tadc_core.toml judges the drawn core: DRC in the kit's KLayout deck, LVS against build/lvs/tadc_core.spice, and the row dnl_mc with the ladder bench on the extraction view that `make pex` writes (below). `make netlists` writes build/lvs/tadc_core.spice from the leaf netlists without their cap_cpara wire loads, followed by spice/tadc_core.spice; the xschem cells keep their estimates for the schematic runs. The bias, which the ladder bench needs for VBP, is included as a netlist rather than listed as a cell, since it is never drawn with the core.

The DRC, LVS and pex rows below come from `signoff run signoff/tadc_core.toml --only drc,lvs,pex` on the comparator drawn by placement. The dnl_mc and fault rows come from `signoff run signoff/tadc_core.toml`, as CI's script ran it on a clean clone with the comparator drawn by tracks; the ladder is drawn as it was then.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no error |
| LVS | match, 276 devices and 145 nets; the extraction view matches too |
| pex | 3081 fF of wiring in the extraction view |
| dnl_mc, at most 0.5 LSB | 0.433 LSB, mean plus three sigma of 40 fixed-seed samples on the extraction view at tt |
| Fault short_ladder_unit (an MSB unit drawn 27.59 um long in place of 27.95 um) | caught: dnl_mc 1.28 LSB, mean plus three sigma of 40 samples |

## Extraction view

`make pex` writes build/pex/tadc_core.spice, the netlist that sign-off simulates for the core. layout/extract.tcl reads build/layout/tadc_core.gds into Magic, flattens it and extracts it with capacitance only (to substrate and coupling, no threshold, no resistance), keeping the schematic's port order and the names of Magic's labels. scripts/merge_fingers.py then makes each multi-finger MOS one instance again: fingers with the same model, gate, bulk, l and source and drain nets become one device whose w is the total width and ng the finger count, with Magic's diffusion areas and perimeters summed. That is the kit's convention, and it gives each device one mismatch draw of the right size, where m would share one draw among copies and overstate the mismatch. Every capacitor and resistor is kept; the resistor-body nets (55 with the comparator drawn by placement), which carry only capacitance, are tied to ground through 1e15 ohm, since ngspice cannot find an operating point with them floating.

Magic writes every finger as its own device, and each PSP instance costs evaluation time and internal nodes, so the merge is what makes the extracted core fast enough for the closed-loop rows. You see the figures below at 4 cores, with the machine shared, on the layout before the comparator's tracks were mirrored.

| Figure | Magic's extraction | Extraction view | Command |
|---|---|---|---|
| MOS instances | 851 | 234 | `make pex` |
| Wiring capacitance | 3523 fF | 3523 fF | `signoff run signoff/tadc_core.toml --only lvs,pex` |
| dnl_mc, 40 samples | 0.434 LSB | 0.442 LSB | `signoff run signoff/tadc_core.toml -j 4` |
| spec group | 865 s | 282 s | the same |
| faults group | 771 s | 299 s | the same |
| whole run | 27 min 16 s | 9 min 42 s | the same |
| closed-loop dc run at tt, vin_code 144.3 | 411 s, an earlier run (schematic 147 s) | 209 s | `signoff sim benches/core.toml dc --corner tt --at vin_code=144.3 --samples 0 -j 1` |

The column for Magic's extraction ran the same configuration without `extracted`, so that signoff extracts the core itself. benches/core.toml lists tadc_core with this extraction in place of the leaf cells drawn in it; CI does not run it.

## Comparator

The preamplifier, latch and clock gate are drawn by placement, each by its own script (layout/tadc_preamp.tcl, layout/tadc_latch.tcl, layout/tadc_clkgate.tcl), which layout/tadc_core.tcl sources. Every device is the kit's generator with its gates contacted on one side; its sizes and finger counts come from the netlists, as for the switches. Each stage is an NMOS row and a PMOS row facing each other across a gate channel, mirrored about the cell's axis: the latch's A side (DN, OUTA, RST, RSTB, CMPB) at the left mirrors its B side at the right. A net is joined where its devices meet:

- its gates by a Metal1 bar over their contacts, and the bars of facing rows by a Metal1 join across the channel;
- its contacts by a Metal2 strap over its row, with a via1 on each contact;
- an output by a Metal2 wire across the channel between its devices' fingers, since every device with two fingers has its drain between them;
- an input by a strap in the channel onto a via beside the gates' join, set off the join so that it clears the output wire at the join's side;
- with a short Metal3 hop where a net must cross a row or a rail: DN and DP to MHA's and MHB's gates, RST and SET to the second inverters, LCLK from the clock gate along the first channel and up to MT2, CS2 down to MTAIL2, and OUTN up to the latch.

Devices of one net share a contact where their fingers are as wide: the input pair, the preamplifier's tail row (MPD's halves, MTAIL1 and MTAIL2), the clock gate's PMOS row (MPD's halves about MCLKP) and MQB4 with MQ4 on the axis. The SR stage stands above the second stage, each NAND's devices above its inverters, so that CMP and CMPB cross at the axis.

| Pair | Drawn as |
|---|---|
| MIN1, MIN2 | one diffusion of six fingers, ABBAAB, sharing every contact; MIN1's gates face down onto the INP bar, MIN2's up onto the INN bar |
| M1, M2 | one diffusion of 24 fingers in the same way; O1N leaves each drain upwards to a strap over the INN bar, O1P downwards to one under the INP bar |
| M3, M4 | one diffusion of four fingers, ABBA, common centroid |
| OUTA, OUTB | crossing at one level of the channel, OUTA on Metal2 onto MNB's gates, OUTB on Metal3 onto MPA's |
| CMP, CMPB | crossing the same way, CMPB on Metal2 onto MQ4's gates, CMP on Metal3 onto MQB4's |

The widest fingers have contact columns of part of their width (the generator's diffcov), centred on the finger, which couple less to their neighbours: 50 % on MIN1, MIN2, MT1, MCLKP, MNA and MNB, 60 % on MPA and MPB, 40 % on MHA and MHB, 72 % on M1 and M2. Each strap lies where its vias land on all the contact columns it joins. Every internal net of the three cells carries a label with its schematic name, so the extraction names it (xtadc_latch.OUTA).

The wiring of each comparator net in Magic's extraction, its ground and coupling capacitance summed, as `make pex` prints it (scripts/wiring.py, the extracted layout):

| Net | Wiring (fF) | Budget (fF) |
|---|---|---|
| DN, DP | 3.82, 3.78 | 5 |
| OUTA, OUTB | 4.99, 4.99 | 5 |
| TAIL1, TAIL2 | 4.25, 3.63 | 5 |
| RST, SET | 2.82, 2.77 | 5 |
| RSTB, SETB | 2.13, 2.11 | 5 |
| CMPB, CMP | 2.78, 3.20 | 5 |
| NQB, NQ | 1.65, 1.67 | 5 |
| OUTP, OUTN | 4.71, 4.62 | 8 |
| O1N, O1P | 7.95, 7.68 | 8 |
| LCLK, LCLKB | 7.37, 5.09 | 10 |

OUTA, OUTB and O1N are within 0.05 fF of their budgets. The track-drawn comparator carried 33 to 52 fF on the latch's nets. VDAC carries 22.7 fF, where it carried 33.5 fF.

The comparator on the extraction view, from the extracted layout:

| Figure | Result | Command |
|---|---|---|
| Trip point with code 144 held, VIN stepped in quarter LSB, tt | 0.375 LSB below the level, no hysteresis | `signoff sim benches/core.toml core_comparator --corner tt -j 1` |
| dc run at code 144.3, tt: mean error, triangle | 0.2 LSB, 1 LSB | `signoff sim benches/core.toml dc --corner tt --at vin_code=144.3 --samples 0 -j 1` |
| dc run at code 144.3, ss_cold: mean error, triangle | 0.2 LSB, 1 LSB | `signoff sim benches/core.toml dc --corner ss_cold --at vin_code=144.3 --samples 0 -j 1` |

The drawing follows the netlist's finger counts, but it was checked only with the sizes of the resized latch (two fingers on every device of its second and SR stages but MQ2 and MQB2); a device of one finger where the drawing expects two puts an output at the edge of its device, and the script's spacing check stops it.

## Leg nets

The switches' LEG tracks now lie nearest the device rows and are at most 0.6 um wide, with an empty track's gap before the VREFN and VREFP tracks, so each LEG stub runs only a short way beside its neighbours to the references. Total capacitance of each leg net in Magic's extraction, before this drawing of the switches and after:

| Net | Before (fF) | After (fF) |
|---|---|---|
| LEG7 | 184.9 | 121.8 |
| LEG6 | 109.0 | 78.2 |
| LEG5 | 67.6 | 51.5 |
| LEG4 | 48.1 | 44.8 |
| LEG3 | 39.0 | 38.5 |
| LEG2 | 35.2 | 35.5 |
| LEG1 | 42.7 | 43.0 |
| LEG0 | 38.4 | 38.2 |
| TERM | 35.3 | 36.3 |

The lower legs are still dominated by their Metal4 wires across the switch stacks to the lanes. VDAC carried 33.5 fF of wiring with the comparator drawn by tracks, and carries 22.7 fF with it drawn by placement.
