# Core layout

tadc_core is drawn as one cell by `make layout`, which runs layout/tadc_core.tcl in Magic with the kit's device generators and writes build/layout/tadc_core.gds (and each subcell's GDS beside it). The script reads every device size from the netlists that `make netlists` writes from xschem, and the switch and clock-gate parameters from spice/tadc_core.spice, so a new size needs no edit of the script. The bias stays a schematic block beside the core.

![tadc_core](tadc_core_layout.png)

`make picture` draws this picture from the GDS with scripts/layout_png.py.

## Floor plan

From left to right: the header with its 60 x 60 um MIM capacitor, four stacks of leg switches (bits 1, 0 and T; bits 4 to 2; bits 6 and 5; bit 7 alone, nearest the ladder), the Metal5 lanes of the leg wires, the common-centroid ladder, and the comparator: preamplifier, latch and clock gate. A strip of Metal4 bars along the top edge brings VSSA, VDDA, VDDX and PDA from the header to the comparator.

| Cell | Width x height (um) | Drawn as |
|---|---|---|
| tadc_core | 443.2 x 123.4 | the cells below, bars and links |
| tadc_dac | 333.7 x 115.0 | header, nine switches and ladder, as before |
| tadc_preamp | 53.6 x 38.5 | resistor row, input row (M1/M2 and M3/M4 in ABBA order, each pair in its own n-well on its common source), tail row |
| tadc_latch | 38.6 x 50.4 | input stage and clock driver (MIN1/MIN2 interdigitated), then the regenerating stage, buffers and SR latch |
| tadc_clkgate | 11.3 x 12.1 | one NMOS row and one PMOS row |

Each comparator cell is a stack of device rows and channels of Metal2 tracks, with its ports in Metal3 columns at its left and the nets that join its rows in columns at its right, as in the switches. Facing columns of neighbouring cells meet on Metal4 (OUTP, OUTN and LCLK), and VDAC leaves the ladder's OUT lane on Metal3 straight into the preamplifier's INN column. A matched pair is split into units of one or two fingers placed ABBA, which is common centroid when each device has an even number of units (M1/M2, M3/M4) and interdigitated otherwise (MIN1/MIN2, three fingers each). A resistor longer than 13 um is drawn as a chain of equal segments joined by Metal1 at alternate ends (R5 and R6, 100 um, as eight segments); LVS merges the chain.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA, VSSA | Metal4 | bars along the top edge, at the left end |
| VREFP, VREFN | Metal3 | bottom edge, under the bit-7 switch |
| D7 to D0, T | Metal3 | top of each switch's D column |
| PD | Metal3 | top of the header's PD column |
| VIN, VBP | Metal3 | top of the preamplifier's INP and VBP columns |
| CLK | Metal3 | top of the clock gate's CLK column |
| CMP | Metal3 | top of the latch's CMP column |
| VDAC | Metal3 | where the OUT lane meets the preamplifier's INN column |

## Sign-off

signoff/tadc_core.toml judges the drawn core: DRC in the kit's KLayout deck, LVS against build/lvs/tadc_core.spice, and the row dnl_mc with the ladder bench on the extraction view that `make pex` writes (below). `make netlists` writes build/lvs/tadc_core.spice from the leaf netlists without their cap_cpara wire loads, followed by spice/tadc_core.spice; the xschem cells keep their estimates for the schematic runs. The bias, which the ladder bench needs for VBP, is included as a netlist rather than listed as a cell, since it is never drawn with the core.

The results below come from `signoff run signoff/tadc_core.toml`, as CI's script ran it on a clean clone with the mirrored comparator.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no error |
| LVS | match, 266 devices and 19 ports; the extraction view matches too |
| pex | 3535 fF of wiring in the extraction view |
| dnl_mc, at most 0.5 LSB | 0.433 LSB, mean plus three sigma of 40 fixed-seed samples on the extraction view at tt |
| Fault short_ladder_unit (an MSB unit drawn 27.59 um long in place of 27.95 um) | caught: dnl_mc 1.28 LSB, mean plus three sigma of 40 samples |

## Extraction view

`make pex` writes build/pex/tadc_core.spice, the netlist that sign-off simulates for the core. layout/extract.tcl reads build/layout/tadc_core.gds into Magic, flattens it and extracts it with capacitance only (to substrate and coupling, no threshold, no resistance), keeping the schematic's port order and the names of Magic's labels. scripts/merge_fingers.py then makes each multi-finger MOS one instance again: fingers with the same model, gate, bulk, l and source and drain nets become one device whose w is the total width and ng the finger count, with Magic's diffusion areas and perimeters summed. That is the kit's convention, and it gives each device one mismatch draw of the right size, where m would share one draw among copies and overstate the mismatch. Every capacitor and resistor is kept; the 51 resistor-body nets, which carry only capacitance, are tied to ground through 1e15 ohm, since ngspice cannot find an operating point with them floating.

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

The comparator's tracks and columns mirror about the centre: each matched net (INP, O1N, OUTP, DN, OUTA, RST, RSTB, CMPB against its partner) has its partner's neighbours, an empty track parts each latch output from its inverter's output, and the two tracks of a matched pair in a channel span the same length. The drawn nets are still long, since every net runs to a column at its cell's right edge, and the latch decides a period late on the extraction (Design failures, section Core layout).

| Figure, extraction view at tt | Result | Command |
|---|---|---|
| Trip point with code 144 held, VIN stepped in quarter LSB | 0.625 LSB above the level, no hysteresis | `signoff sim benches/core.toml core_comparator --corner tt` |
| dc run at code 144.3: mean error, triangle | 0.8 LSB, 3 LSB | `signoff sim benches/core.toml dc --corner tt --at vin_code=144.3 --samples 0` |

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

The lower legs are still dominated by their Metal4 wires across the switch stacks to the lanes. VDAC carries 33.5 fF of wiring.
