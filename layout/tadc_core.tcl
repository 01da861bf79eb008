# tadc core layout
#
# Draws the cells of tadc_core with the kit's Magic device generators and
# writes the top cell's GDS, which holds them all, to build/layout. Run it
# from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tadc_core.tcl
# Magic writes rppd without EXTBlock; make adds it and splits each cell
# out of the top cell's GDS (scripts/extblock.py). A second gds write in one
# session loses the pSD over rppd bodies, so only the top cell is written.
# Coordinates are in um, on the 5 nm grid.


set out build/layout
file mkdir $out
random seed 12345
drc off
snap internal

# helpers
proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via array fills the overlap of a vertical and a horizontal wire, 0.1 um inside both.
proc via {type x1 y1 x2 y2} {
    rect $type [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    global pins
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc start_cell {name} {
    load $name
    box values 0 0 0 0
}

proc write_cell {name} {
    global out
    load $name
    select top cell
    gds write $out/$name.magic.gds
    puts "layout: wrote $out/$name.magic.gds"
}

# Wires are lists of net x1 y1 x2 y2. Two wires of different nets on one
# layer must keep the gap; returns the number that do not.
proc check_wires {wires gap} {
    set faults 0
    foreach p $wires {
        foreach q $wires {
            lassign $p net_p x1 y1 x2 y2
            lassign $q net_q u1 v1 u2 v2
            if {[string compare $net_p $net_q] < 0 && $x1 < $u2 + $gap && $u1 < $x2 + $gap
                && $y1 < $v2 + $gap && $v1 < $y2 + $gap} {
                puts stderr "layout: wires of $net_p and $net_q meet near x [um $x1] y [um $y1]"
                incr faults
            }
        }
    }
    return $faults
}

# substrate ring of p+ tap under Metal1, outer edges x1 y1 x2 y2,
# with contacts in a 0.4 um strip along the middle of each side
proc ring {x1 y1 x2 y2} {
    global ring_width
    set sides [list \
        $x1 $y1 $x2 [expr {$y1 + $ring_width}] \
        $x1 [expr {$y2 - $ring_width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $ring_width}] $y2 \
        [expr {$x2 - $ring_width}] $y1 $x2 $y2]
    set inset [expr {($ring_width - 0.4) / 2.0}]
    foreach {left bottom right top} $sides {
        rect psd $left $bottom $right $top
        rect m1 $left $bottom $right $top
    }
    foreach {left bottom right top} $sides {
        rect psc [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
    }
}

# cells, each drawn by its own script
source layout/tadc_r2r.tcl
source layout/tadc_dac_switch.tcl
source layout/tadc_header.tcl
source layout/tadc_dac.tcl
source layout/placement.tcl
source layout/tadc_preamp.tcl
source layout/tadc_latch.tcl
source layout/tadc_clkgate.tcl

#----------------------------------------------------------------
# tadc_core
#----------------------------------------------------------------

# The comparator stands to the right of the ladder: the preamplifier with
# its INN pad level with VDAC, so that VDAC leaves the ladder's OUT lane
# straight on Metal3; the latch above it, its input pads over the
# preamplifier's outputs; the clock gate at the latch's right, level with
# its LCLK spine. A strip of Metal4 bars above everything brings the
# header's supplies and PDA down Metal3 risers.
set comparator_gap 2.0
set core_bars {VSSA 2.0 VDDA 2.0 VDDX 1.0 PDA 0.6}

# Metal3 from a column's top up to a bar, with via3 on the bar
proc column_to_bar {net x1 x2 top} {
    global core_bar
    lassign $core_bar($net) y1 y2
    rect m3 $x1 $top $x2 $y2
    via_fill via3 $x1 $y1 $x2 $y2
    return [list $x1 $x2]
}

# place a comparator cell with its own origin at x y
proc place_origin {cell x y} {
    global cell_bbox
    lassign $cell_bbox($cell) left bottom
    place_cell $cell x$cell [expr {$x + $left}] [expr {$y + $bottom}]
}

# a comparator cell's port in the core: x y of a point, or x1 y1 x2 y2
proc port_at {cell name} {
    global comparator_extent origin
    lassign $origin($cell) ox oy
    set result {}
    foreach {x y} [dict get $comparator_extent($cell) $name] {
        lappend result [expr {$ox + $x}] [expr {$oy + $y}]
    }
    return $result
}

# via1 and via2 stacked at x y with their pads, from Metal1 to Metal3
proc stack_to_m3 {x y} {
    cut via1 $x $y
    cut via2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc draw_core {} {
    global dac_size dac_base dac_pins header_extent lane_y lane_width comparator_gap
    global comparator_extent cell_bbox origin core_bars core_bar core_ports
    place_cell tadc_dac xdac 0 0
    lassign $dac_size dac_width top

    # preamplifier, its INN pad level with VDAC
    set vdac [expr {$lane_y(OUT) + $lane_width(OUT) / 2.0}]
    lassign [dict get $comparator_extent(tadc_preamp) box] pl pb pr pt
    lassign [dict get $comparator_extent(tadc_preamp) INN] inn_x inn_y
    set px [expr {$dac_width + $comparator_gap - $pl}]
    set py [expr {$vdac - $inn_y}]
    set origin(tadc_preamp) [list $px $py]
    place_origin tadc_preamp $px $py

    # latch above it, its INN pad over the preamplifier's OUTN
    lassign [dict get $comparator_extent(tadc_latch) box] ll lb lr lt
    lassign [dict get $comparator_extent(tadc_latch) INN] a1 b1 a2 b2
    lassign [port_at tadc_preamp OUTN] outn_x outn_y
    set lx [expr {$outn_x - ($a1 + $a2) / 2.0}]
    set ly [expr {$py + $pt + 1.0 - $lb}]
    set origin(tadc_latch) [list $lx $ly]
    place_origin tadc_latch $lx $ly

    # clock gate at the latch's right, its LCLK riser across the spine
    lassign [port_at tadc_latch LCLK] l1 l2 l3 l4
    set y_lclk [expr {($l2 + $l4) / 2.0}]
    lassign [dict get $comparator_extent(tadc_clkgate) box] cl cb cr ct
    lassign [dict get $comparator_extent(tadc_clkgate) LCLK] c1 d1 c2 d2
    set cx [expr {$l3 + 1.0 - $cl}]
    set cy [expr {$y_lclk - $d1 - 0.35}]
    set origin(tadc_clkgate) [list $cx $cy]
    place_origin tadc_clkgate $cx $cy
    set top [expr {max($top, $ly + $lt, $cy + $ct)}]
    set width [expr {max($px + $pr, $cx + $cr) + 4.0}]

    # LCLK: the latch's spine on to the clock gate's riser
    rect m3 [expr {$l3 - 0.3}] [expr {$y_lclk - 0.15}] [expr {$cx + ($c1 + $c2) / 2.0 + 0.15}] [expr {$y_lclk + 0.15}]
    set lclk_name [list [expr {($l3 + $cx + ($c1 + $c2) / 2.0) / 2.0}] $y_lclk]
    # links: each preamplifier output up to its latch input, on Metal3 to
    # INN's pad over the latch's first stage and on Metal2 to INP's under
    # it, each turning over to its pad above the preamplifier
    set links {OUTP INP OUTN INN}
    foreach {out in} $links {
        lassign [port_at tadc_preamp $out] x1 y1
        lassign [port_at tadc_latch $in] a1 b1 a2 b2
        set x2 [expr {($a1 + $a2) / 2.0}]
        if {$in eq "INN"} {
            set layer m3
            set y_turn [expr {$py + $pt + 1.1}]
            cut via2 $x1 $y1
        } else {
            set layer m2
            set y_turn [expr {$py + $pt + 0.5}]
        }
        rect $layer [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y_turn + 0.15}]
        rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y_turn - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y_turn + 0.15}]
        rect $layer [expr {$x2 - 0.15}] [expr {$y_turn - 0.15}] [expr {$x2 + 0.15}] $b2
    }
    # VDAC: the OUT lane straight on to the INN pad
    lassign [port_at tadc_preamp INN] x y
    cut via2 $x $y
    set half [expr {$lane_width(OUT) / 2.0}]
    rect m3 [expr {$dac_width - 1.0}] [expr {$vdac - $half}] [expr {$x + 0.2}] [expr {$vdac + $half}]
    set vdac_pin [list VDAC m3 [expr {$x - 0.2}] [expr {$vdac - $half}] [expr {$x + 0.2}] [expr {$vdac + $half}]]
    # VIN and VBP on Metal3 over their pads
    set comparator_pins {}
    foreach {cell name port} {tadc_preamp INP VIN tadc_preamp VBP VBP} {
        lassign [port_at $cell $name] x y
        cut via2 $x $y
        lappend comparator_pins [list $port m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    }
    foreach {cell name} {tadc_latch CMP tadc_clkgate CLK} {
        lappend comparator_pins [list $name m3 {*}[port_at $cell $name]]
    }

    # bars above everything
    set y [expr {$top + 1.0}]
    foreach {net size} $core_bars {
        set core_bar($net) [list $y [expr {$y + $size}]]
        set y [expr {$y + $size + 0.6}]
    }
    set height [expr {$y - 0.6}]
    set joins {}
    foreach net {PDA VDDX VDDA VSSA} {
        lassign [dict get $header_extent $net] c1 b c2 t
        lappend joins $net {*}[column_to_bar $net $c1 $c2 [expr {$dac_base + $t}]]
    }
    # the latch's supply columns
    foreach net {VDDA VSSA} {
        lassign [port_at tadc_latch $net] x1 y1 x2 y2
        lappend joins $net {*}[column_to_bar $net $x1 $x2 $y2]
    }
    # risers at the preamplifier's right: PD from its pad under the tail
    # row, then its VDDA and VSSA rails
    set riser [expr {$px + $pr + 1.0}]
    lassign [port_at tadc_preamp PD] x y
    cut via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$riser + 0.2}] [expr {$y + 0.15}]
    lappend joins PDA {*}[column_to_bar PDA [expr {$riser - 0.2}] [expr {$riser + 0.2}] [expr {$y - 0.15}]]
    foreach net {VDDA VSSA} {
        set riser [expr {$riser + 1.0}]
        lassign [port_at tadc_preamp $net] x y
        rect m1 $x [expr {$y - 0.4}] [expr {$riser + 0.3}] [expr {$y + 0.4}]
        stack_to_m3 $riser $y
        lappend joins $net {*}[column_to_bar $net [expr {$riser - 0.2}] [expr {$riser + 0.2}] [expr {$y - 0.2}]]
    }
    # the clock gate: VDDX from its rail's left end, VSSA past its right
    # end, PD from its pad
    foreach {net bar} {VDDX VDDX VSSA VSSA} {
        lassign [port_at tadc_clkgate $net] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$net eq "VSSA"} {
            set x [expr {$cx + $cr + 0.6}]
            rect m1 $x1 $y1 [expr {$x + 0.3}] $y2
        } else {
            set x [expr {($x1 + $x2) / 2.0}]
        }
        stack_to_m3 $x $y
        lappend joins $bar {*}[column_to_bar $bar [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {$y - 0.2}]]
    }
    lassign [port_at tadc_clkgate PD] x1 y1 x2 y2
    lappend joins PDA {*}[column_to_bar PDA $x1 $x2 $y2]
    foreach {net x1 x2} $joins {lappend span($net) $x1 $x2}
    foreach {net size} $core_bars {
        lassign $core_bar($net) y1 y2
        rect m4 [tcl::mathfunc::min {*}$span($net)] $y1 [tcl::mathfunc::max {*}$span($net)] $y2
    }

    # Name the nets that the timing bench probes in this cell, so that the
    # flat extraction keeps the schematic's names for them.
    name_net TERM m3 [expr {$::ladder_origin + 0.5}] [expr {$lane_y(TERM) + $lane_width(TERM) / 2.0}]
    name_net LCLK m3 {*}$lclk_name
    lassign $core_bar(VDDX) y1 y2
    name_net VDDX m4 [expr {[tcl::mathfunc::min {*}$span(VDDX)] + 0.5}] [expr {($y1 + $y2) / 2.0}]

    # ports: the DAC's again in this cell, the comparator's, the supplies on their bars
    set pins_here [list $vdac_pin {*}$comparator_pins]
    foreach entry $dac_pins {
        lassign $entry name layer x1 y1 x2 y2
        if {$name ne "VDAC" && [lsearch $core_ports $name] >= 0} {lappend pins_here $entry}
    }
    foreach net {VDDA VSSA} {
        lassign $core_bar($net) y1 y2
        set x1 [tcl::mathfunc::min {*}$span($net)]
        lappend pins_here [list $net m4 $x1 $y1 [expr {$x1 + 2.0}] $y2]
    }
    foreach entry $pins_here {
        lassign $entry name layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        pin $name $layer $x1 $y1 $x2 $y2 [expr {[lsearch $core_ports $name] + 1}]
    }
    return [list $width $height]
}

# switch sizes from the core's netlist, defaults from the switch's own
proc spice_values {text} {
    set values {}
    foreach {match key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)u?} $text] {
        dict set values $key $value
    }
    return $values
}

proc switch_sizes {} {
    set file [open build/tadc_dac_switch.spice]
    set netlist [read $file]
    close $file
    regexp -line {^\.subckt tadc_dac_switch .*$} $netlist header
    set defaults [spice_values $header]
    set file [open spice/tadc_core.spice]
    set core [read $file]
    close $file
    set sizes {}
    foreach line [split $core \n] {
        if {[regexp {^xswitch(\S*) .* tadc_dac_switch(.*)$} $line match suffix rest]} {
            lappend sizes tadc_dac_switch$suffix [dict merge $defaults [spice_values $rest]]
        }
    }
    return $sizes
}

start_cell tadc_r2r
lassign [draw_r2r] width height
puts "layout: tadc_r2r is [um $width] x [um $height] um"
set r2r_size [list $width $height]

foreach {cell size} [switch_sizes] {
    puts "layout: $cell $size"
    start_cell $cell
    lassign [draw_switch $size] width height extent
    set switch_extent($cell) $extent
    set switch_size($cell) [list $width $height]
    puts "layout: $cell is [um $width] x [um $height] um"
}

start_cell tadc_header
lassign [draw_header] width height header_extent
set header_size [list $width $height]
puts "layout: tadc_header is [um $width] x [um $height] um"

foreach cell {tadc_preamp tadc_latch tadc_clkgate} {
    puts "layout: $cell"
    start_comparator $cell
    set comparator_extent($cell) [draw_[string range $cell 5 end]]
    select top cell
    set cell_bbox($cell) [box values]
    select clear
    lassign $cell_bbox($cell) left bottom right top
    puts "layout: $cell is [um [expr {$right - $left}]] x [um [expr {$top - $bottom}]] um"
}

set pins {}
start_cell tadc_dac
set dac_size [draw_dac]
set dac_pins $pins
puts "layout: tadc_dac is [um [lindex $dac_size 0]] x [um [lindex $dac_size 1]] um"

set file [open spice/tadc_core.spice]
regexp -line {^\.subckt tadc_core (.*)$} [read $file] match core_ports
close $file
start_cell tadc_core
lassign [draw_core] width height
puts "layout: tadc_core is [um $width] x [um $height] um"
write_cell tadc_core

quit -noprompt
