# tadc core extraction
#
# Extracts the drawn core flat, with capacitance only, and writes Magic's
# netlist of it to build/pex/tadc_core.magic.spice. scripts/merge_fingers.py
# then merges the fingers into build/pex/tadc_core.spice. Run it from the
# project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
# The top cell's ports keep the indices that layout/tadc_core.tcl gives
# them, which follow the schematic's port order.

set out build/pex
file mkdir $out

# read and flatten
puts "pex: reading build/layout/tadc_core.gds"
gds read build/layout/tadc_core.gds
cellname rename tadc_core tadc_core_drawn
load tadc_core_drawn
flatten tadc_core
load tadc_core

# GDS text becomes a port when read, so the nets that the core names for
# the benches' probes lose that status again.
foreach net {TERM LCLK VDDX} {
    select clear
    goto $net
    port remove
}
select top cell

# Capacitance to substrate and coupling, no resistance. "extract no all"
# also clears an option that "extract do" does not list, and the
# capacitances then come out up to 200 times too large, so only the
# resistance and length options are turned off.
extract path $out
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract no length
puts "pex: extracting tadc_core flat"
extract all

# flat netlist, every capacitance kept
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p $out -o $out/tadc_core.magic.spice
puts "pex: wrote $out/tadc_core.magic.spice"

quit -noprompt
