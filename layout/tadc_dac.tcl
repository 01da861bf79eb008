# tadc_dac layout

# The header stands at the left, then four stacks of switches, the LEG
# lanes and the ladder, all as tall as the ladder. Switches in a stack
# abut, so their columns join; a strip of bars under the stacks joins the
# stacks' supply, PD and reference columns. The MSB switch stands alone
# nearest the ladder, with the reference pins under its columns. Each LEG
# leaves its switch on Metal4, crossing the stacks to its right, runs down
# or up a Metal5 lane between the stacks and the ladder, and enters its
# ladder port on Metal4.

# stacks left to right, each bottom to top
set dac_stacks {
    {tadc_dac_switch1 tadc_dac_switch0 tadc_dac_switch_term}
    {tadc_dac_switch4 tadc_dac_switch3 tadc_dac_switch2}
    {tadc_dac_switch6 tadc_dac_switch5}
    {tadc_dac_switch7}
}
# switch, its leg, its data input, and where along its LEG column the
# wire leaves when it turns: bottom, top, or a height above the bottom
set dac_legs {
    tadc_dac_switch7 LEG7 D7 top
    tadc_dac_switch6 LEG6 D6 bottom
    tadc_dac_switch5 LEG5 D5 26.5
    tadc_dac_switch4 LEG4 D4 top
    tadc_dac_switch3 LEG3 D3 bottom
    tadc_dac_switch2 LEG2 D2 bottom
    tadc_dac_switch1 LEG1 D1 20.7
    tadc_dac_switch0 LEG0 D0 top
    tadc_dac_switch_term TERM T bottom
}
# Metal5 lanes left to right
set lane_order {LEG1 LEG0 TERM LEG2 LEG4 LEG3 LEG5 LEG6 LEG7}
# LEG wire widths: a leg's wire resistance shifts its weight by about
# 2^k / (4 x 894 ohm) LSB per ohm, so the upper legs get wide wires.
array set leg_width {LEG7 2.6 LEG6 3.0 LEG5 2.0 LEG4 1.5 LEG3 1.0 LEG2 1.0 LEG1 1.0 LEG0 1.0 TERM 1.0}
set leg_gap 0.6
set stack_gap 1.0
# bars of the strip, bottom to top: net and width, each of Metal2 and Metal4
set bars {VSSA 1.0 VDDA 1.0 VDDX 1.0 PDA 0.6 VREFN 3.0 VREFP 3.0}
set bar_gap 0.6
# the switch column that each bar joins
array set bar_column {VSSA VSSA VDDA VDDA VDDX VDDX PDA PD VREFN VREFN VREFP VREFP}
set dac_ports {D7 D6 D5 D4 D3 D2 D1 D0 T PD VREFP VREFN VDAC VDDA VSSA VDDX PDA}

proc place_cell {cell instance x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
    select clear
}

# a via array over the overlap, inside it by 0.1 um, or 0.05 um on a narrow column
proc via_fill {type x1 y1 x2 y2} {
    set inset_x [expr {$x2 - $x1 < 0.5 ? 0.05 : 0.1}]
    set inset_y [expr {$y2 - $y1 < 0.5 ? 0.05 : 0.1}]
    rect $type [expr {$x1 + $inset_x}] [expr {$y1 + $inset_y}] [expr {$x2 - $inset_x}] [expr {$y2 - $inset_y}]
}

# pieces of y1 to y2 left between the given intervals, each at least 1 um
proc pieces {y1 y2 cuts} {
    set result {}
    set y $y1
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut a b
        if {$a - $y >= 1.0} {lappend result [list $y [expr {min($a, $y2)}]]}
        set y [expr {max($y, $b)}]
    }
    if {$y2 - $y >= 1.0} {lappend result [list $y $y2]}
    return $result
}

proc draw_dac {} {
    global dac_stacks dac_legs lane_order leg_width leg_gap dac_ports stack_gap bars bar_gap bar_column
    global switch_extent switch_size header_size header_extent r2r_size lane_y lane_width dac_base

    # strip of bars
    set y 0
    foreach {net width} $bars {
        set bar($net) [list $y [expr {$y + $width}]]
        set y [expr {$y + $width + $bar_gap}]
    }
    set base $y
    set dac_base $base

    # header; its columns join the bars
    place_cell tadc_header xheader 0 $base
    set top [expr {$base + [lindex $header_size 1]}]
    set joins {}
    foreach net {PDA VDDX VDDA VSSA} {
        lassign [dict get $header_extent $net] c1 b c2 t
        lappend joins [list $net $c1 $c2]
    }

    # stacks of switches
    set x [expr {[lindex $header_size 0] + $stack_gap}]
    set stack_index 0
    foreach stack $dac_stacks {
        set y $base
        set widest 0
        foreach cell $stack {
            place_cell $cell x$cell $x $y
            set origin($cell) [list $x $y]
            lassign $switch_size($cell) width height
            set widest [expr {max($widest, $width)}]
            set y [expr {$y + $height}]
        }
        set first [lindex $stack 0]
        foreach {net width} $bars {
            lassign [dict get $switch_extent($first) $bar_column($net)] c1 b c2 t
            lappend joins [list $net [expr {$x + $c1}] [expr {$x + $c2}]]
        }
        lappend stack_spans [list $x $first $y]
        set top [expr {max($top, $y)}]
        set x [expr {$x + $widest + $stack_gap}]
        incr stack_index
    }
    set msb_x [lindex $stack_spans end 0]
    set msb_right [expr {$msb_x + [lindex $switch_size(tadc_dac_switch7) 0]}]

    # bars and the columns down to them
    foreach join $joins {
        lassign $join net c1 c2
        lassign $bar($net) y1 y2
        rect m3 $c1 $y1 $c2 $base
        via_fill via2 $c1 $y1 $c2 $y2
        via_fill via3 $c1 $y1 $c2 $y2
        lappend bar_x($net) $c1 $c2
    }
    foreach {net width} $bars {
        lassign $bar($net) y1 y2
        set left [tcl::mathfunc::min {*}$bar_x($net)]
        set right [tcl::mathfunc::max {*}$bar_x($net)]
        rect m2 $left $y1 $right $y2
        rect m4 $left $y1 $right $y2
    }

    # lanes and ladder
    set lane_x [expr {$x - $stack_gap + 1.0}]
    foreach net $lane_order {
        set lane($net) $lane_x
        set lane_x [expr {$lane_x + $leg_width($net) + $leg_gap}]
    }
    set ladder_x [expr {$lane_x + 0.4}]
    set ::ladder_origin $ladder_x
    place_cell tadc_r2r xladder $ladder_x 0

    # LEG wires: where the port lies along the switch's LEG column the
    # wire runs straight, otherwise it turns on a lane
    set m4 {}
    set m5 {}
    foreach {cell leg data turn} $dac_legs {
        set width $leg_width($leg)
        set half [expr {$width / 2.0}]
        lassign $origin($cell) ox oy
        lassign [dict get $switch_extent($cell) LEG] c1 b c2 t
        set c1 [expr {$c1 + $ox}]
        set c2 [expr {$c2 + $ox}]
        set b [expr {$b + $oy}]
        set t [expr {$t + $oy}]
        set port [expr {$lane_y($leg) + $lane_width($leg) / 2.0}]
        set end [expr {$ladder_x + 1.0}]
        puts "layout: $leg column [um $b] to [um $t], port at [um $port]"
        if {$port - $half >= $b && $port + $half <= $t} {
            lappend m4 [list $leg $c1 [expr {$port - $half}] $end [expr {$port + $half}]]
            set joints [list $c1 $c2 [expr {$port - $half}] [expr {$port + $half}]]
        } else {
            if {$turn eq "bottom"} {
                set start [expr {$b + $half}]
            } elseif {$turn eq "top"} {
                set start [expr {$t - $half}]
            } else {
                set start [expr {$b + $turn}]
            }
            set x $lane($leg)
            lappend m4 [list $leg $c1 [expr {$start - $half}] [expr {$x + $width}] [expr {$start + $half}]]
            lappend m4 [list $leg $x [expr {$port - $half}] $end [expr {$port + $half}]]
            lappend m5 [list $leg $x [expr {min($start, $port) - $half}] [expr {$x + $width}] \
                [expr {max($start, $port) + $half}]]
            foreach y_joint [list $start $port] {
                via_fill via4 $x [expr {$y_joint - $half}] [expr {$x + $width}] [expr {$y_joint + $half}]
            }
            set joints [list $c1 $c2 [expr {$start - $half}] [expr {$start + $half}]]
        }
        lassign $joints x1 x2 y1 y2
        via_fill via3 $x1 $y1 $x2 $y2
        via_fill via3 $ladder_x [expr {$port - $half}] $end [expr {$port + $half}]
    }
    if {[check_wires $m4 0.3] + [check_wires $m5 0.3] > 0} {
        puts stderr "layout: tadc_dac: LEG wires meet"
        exit 1
    }
    foreach wire $m4 {rect m4 {*}[lrange $wire 1 end]}
    foreach wire $m5 {rect m5 {*}[lrange $wire 1 end]}

    # reference straps: Metal5 over each stack's reference columns, from
    # its bar to the stack's top, tied to the column by Metal4 pieces
    # between the LEG wires that cross
    foreach span $stack_spans {
        lassign $span x first stack_top
        foreach net {VREFP VREFN} {
            lassign [dict get $switch_extent($first) $net] c1 b c2 t
            set c1 [expr {$c1 + $x}]
            set c2 [expr {$c2 + $x}]
            set middle [expr {($c1 + $c2) / 2.0}]
            lassign $bar($net) y1 y2
            rect m5 $c1 $y1 $c2 $stack_top
            via_fill via4 $c1 $y1 $c2 $y2
            set cuts {}
            foreach wire $m4 {
                lassign $wire leg u1 v1 u2 v2
                if {$u1 < $c2 + 0.3 && $u2 > $c1 - 0.3} {
                    lappend cuts [list [expr {$v1 - 0.4}] [expr {$v2 + 0.4}]]
                }
            }
            foreach piece [pieces $base $stack_top $cuts] {
                lassign $piece p1 p2
                rect m4 $c1 $p1 $c2 $p2
                via_fill via3 $c1 $p1 [expr {$middle - 0.05}] $p2
                via_fill via4 [expr {$middle + 0.05}] $p1 $c2 $p2
            }
        }
    }

    # substrate: the MSB switch's lowest rail meets the ladder's ring
    rect m1 $msb_right $base [expr {$ladder_x + 0.5}] [expr {$base + 0.8}]

    # ports
    foreach {cell leg data turn} $dac_legs {
        lassign $origin($cell) ox oy
        lassign [dict get $switch_extent($cell) D] c1 b c2 t
        set y [expr {$oy + $t}]
        pin $data m3 [expr {$ox + $c1}] [expr {$y - 0.3}] [expr {$ox + $c2}] $y [expr {[lsearch $dac_ports $data] + 1}]
    }
    set header_pins {PD PD VDDA VDDA VSSA VSSA VDDX VDDX PDA PDA}
    foreach {net name} $header_pins {
        lassign [dict get $header_extent $net] c1 b c2 t
        set y [expr {$base + $t}]
        pin $name m3 $c1 [expr {$y - 0.3}] $c2 $y [expr {[lsearch $dac_ports $name] + 1}]
    }
    foreach net {VREFP VREFN} {
        lassign [dict get $switch_extent(tadc_dac_switch7) $net] c1 b c2 t
        set c1 [expr {$c1 + $msb_x}]
        set c2 [expr {$c2 + $msb_x}]
        rect m3 $c1 0 $c2 $base
        pin $net m3 $c1 0 $c2 0.3 [expr {[lsearch $dac_ports $net] + 1}]
    }
    set out [expr {$lane_y(OUT) + $lane_width(OUT) / 2.0}]
    rect m3 $ladder_x [expr {$out - 0.5}] [expr {$ladder_x + 1.0}] [expr {$out + 0.5}]
    pin VDAC m3 $ladder_x [expr {$out - 0.5}] [expr {$ladder_x + 1.0}] [expr {$out + 0.5}] \
        [expr {[lsearch $dac_ports VDAC] + 1}]
    return [list [expr {$ladder_x + [lindex $r2r_size 0]}] [expr {max($top, [lindex $r2r_size 1])}]]
}
