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

# unit resistors
set msb_w 8.2
set msb_l 27.95
set lsb_w 5.8
set lsb_l 19.69

# The rppd generator adds a 0.43 um contact head at each end of the body;
# the Metal2 pad over its contacts ends 0.375 um from the head's outer edge.
set head_length 0.43
set pad_reach 0.375

# ladder rules
set unit_gap 1.0
set ring_width 1.0
set ring_gap 2.0
set stub_width 1.5
set lane_gap 0.6
set row_gap 0.8
set wide_lane 2.0
set narrow_lane 1.2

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

#----------------------------------------------------------------
# tadc_r2r
#----------------------------------------------------------------
puts "layout: tadc_r2r"

# rows, bottom to top, each left to right: instance, net at the bottom end,
# net at the top end. Each row is mirrored about its centre, so the two
# units of a leg share one centroid; the series units sit at the centre,
# the most significant nearest. A dummy closes each end of a row.
set row_kind(msb) msb
set row(msb) {
    DUMMY_MSB_LEFT  - -
    RLEG7A    MID7  LEG7
    RLEG6A    LEG6  MID6
    RSERIES7  NODE6 OUT
    RSERIES6  NODE6 NODE5
    RLEG6B    NODE6 MID6
    RLEG7B    MID7  OUT
    DUMMY_MSB_RIGHT - -
}
set row_kind(middle_bits) lsb
set row(middle_bits) {
    DUMMY_BIT5_LEFT - -
    RLEG3A    LEG3  MID3
    RLEG4A    MID4  LEG4
    RSERIES4  NODE3 NODE4
    RLEG5A    LEG5  MID5
    RSERIES5  NODE5 NODE4
    RLEG5B    NODE5 MID5
    RSERIES3  NODE3 NODE2
    RLEG4B    MID4  NODE4
    RLEG3B    NODE3 MID3
    DUMMY_BIT5_RIGHT - -
}
set row_kind(low_bits) lsb
set row(low_bits) {
    DUMMY_BIT2_LEFT - -
    RTERMA    TERM  MIDTERM
    RLEG0A    LEG0  MID0
    RLEG1A    MID1  LEG1
    RLEG2A    LEG2  MID2
    RSERIES2  NODE2 NODE1
    RSERIES1  NODE0 NODE1
    RLEG2B    NODE2 MID2
    RLEG1B    MID1  NODE1
    RLEG0B    NODE0 MID0
    RTERMB    NODE0 MIDTERM
    DUMMY_BIT2_RIGHT - -
}

# channels of Metal3 lanes between the rows, bottom to top: width, nets
# Nets that share a lane do not overlap along it. Where a wire rising from
# the row below and a wire falling from the row above meet at one x, the
# rising one's lane lies lower; the check below enforces both.
set channels {bottom middle upper top}
set lanes(bottom) [list \
    $wide_lane {MID7} \
    $wide_lane {LEG6 NODE6}]
set lanes(middle) [list \
    $wide_lane {OUT} \
    $wide_lane {LEG7 MID6} \
    $narrow_lane {LEG3 NODE3} \
    $wide_lane {LEG5 NODE5} \
    $narrow_lane {MID4}]
set lanes(upper) [list \
    $narrow_lane {MID3} \
    $narrow_lane {LEG4 NODE4} \
    $narrow_lane {MID5} \
    $narrow_lane {TERM MID1} \
    $narrow_lane {LEG0 NODE2} \
    $narrow_lane {LEG2 NODE0}]
set lanes(top) [list \
    $narrow_lane {LEG1 MID2} \
    $narrow_lane {MIDTERM} \
    $narrow_lane {MID0} \
    $narrow_lane {NODE1}]

set ports {LEG7 LEG6 LEG5 LEG4 LEG3 LEG2 LEG1 LEG0 TERM OUT VSSA}

# lay the lanes of a channel from y upwards; returns the channel's top
proc lay_lanes {channel y} {
    global lanes lane_gap lane_y lane_width
    foreach {width nets} $lanes($channel) {
        foreach net $nets {
            set lane_y($net) $y
            set lane_width($net) $width
        }
        set y [expr {$y + $width + $lane_gap}]
    }
    return [expr {$y - $lane_gap}]
}

# place a row of units; collects each net's stubs and the dummies
proc place_row {name x0 y0} {
    global row row_kind msb_w msb_l lsb_w lsb_l unit_gap head_length pad_reach
    global stubs dummies
    if {$row_kind($name) eq "msb"} {set w $msb_w; set l $msb_l} else {set w $lsb_w; set l $lsb_l}
    set height [expr {$l + 2 * $head_length}]
    set x $x0
    set slot 0
    foreach {unit bottom top} $row($name) {
        box values [um $x] [um $y0] [um $x] [um $y0]
        magic::gencell sg13g2::rppd $unit w $w l $l bar 0 guard 0
        set centre [expr {$x + $w / 2.0}]
        if {$bottom eq "-"} {
            set side [expr {$slot == 0 ? "left" : "right"}]
            lappend dummies [list $x $y0 $w $height $side]
        } else {
            lappend stubs($bottom) [list $centre [expr {$y0 + $pad_reach}] down]
            lappend stubs($top) [list $centre [expr {$y0 + $height - $pad_reach}] up]
        }
        set x [expr {$x + $w + $unit_gap}]
        incr slot
    }
    return [expr {$x - $unit_gap}]
}

# draw the ladder into the open cell; returns its width and height
proc draw_r2r {} {
    global msb_l lsb_l head_length ring_width ring_gap row_gap stub_width
    global lanes channels ports lane_y lane_width stubs dummies
    set x0 [expr {$ring_width + $ring_gap}]
    set msb_height [expr {$msb_l + 2 * $head_length}]
    set lsb_height [expr {$lsb_l + 2 * $head_length}]

    # stack: ring, bottom channel, MSB row, middle channel, bits 5 to 3,
    # upper channel, bits 2 to 0 and TERM, top channel, ring
    puts "layout: placing rppd units"
    set y [expr {$ring_width + $row_gap}]
    set y [lay_lanes bottom $y]
    set row_end [place_row msb $x0 [expr {$y + $row_gap}]]
    set y [lay_lanes middle [expr {$y + 2 * $row_gap + $msb_height}]]
    set row_end [expr {max($row_end, [place_row middle_bits $x0 [expr {$y + $row_gap}]])}]
    set y [lay_lanes upper [expr {$y + 2 * $row_gap + $lsb_height}]]
    set row_end [expr {max($row_end, [place_row low_bits $x0 [expr {$y + $row_gap}]])}]
    set y [lay_lanes top [expr {$y + 2 * $row_gap + $lsb_height}]]
    set height [expr {$y + $row_gap + $ring_width}]
    set width [expr {$row_end + $ring_gap + $ring_width}]

    # wires: each stub is a Metal2 rectangle from its unit's contact to its lane
    set wires {}
    foreach net [array names stubs] {
        if {![info exists lane_y($net)]} {
            puts stderr "layout: net $net has no lane"
            exit 1
        }
        set y1 $lane_y($net)
        set y2 [expr {$y1 + $lane_width($net)}]
        set left 1e9
        set right -1e9
        foreach stub $stubs($net) {
            lassign $stub centre end direction
            set a [expr {$centre - $stub_width / 2.0}]
            set b [expr {$centre + $stub_width / 2.0}]
            if {$direction eq "up"} {
                lappend wires [list $net $a $end $b $y2]
            } else {
                lappend wires [list $net $a $y1 $b $end]
            }
            set left [expr {min($left, $a)}]
            set right [expr {max($right, $b)}]
        }
        # ports run to the left edge, OUT also to the right one for the comparator
        if {[lsearch $ports $net] >= 0} {set left 0}
        if {$net eq "OUT"} {set right $width}
        set track($net) [list $left $right]
    }

    # check the lane table against the placement
    set faults 0
    foreach channel $channels {
        foreach {size nets} $lanes($channel) {
            foreach a $nets {
                foreach b $nets {
                    if {$a ne $b && [lindex $track($a) 0] <= [lindex $track($b) 0]
                        && [lindex $track($a) 1] + 1.0 > [lindex $track($b) 0]} {
                        puts stderr "layout: lane of $a and $b: the two overlap"
                        incr faults
                    }
                }
            }
        }
    }
    incr faults [check_wires $wires 0.3]
    if {$faults > 0} {
        puts stderr "layout: tadc_r2r: $faults faults in the lane table"
        exit 1
    }

    # draw the wires, vias and tracks
    foreach wire $wires {
        lassign $wire net x1 y1 x2 y2
        rect m2 $x1 $y1 $x2 $y2
        via via2 $x1 $lane_y($net) $x2 [expr {$lane_y($net) + $lane_width($net)}]
    }
    foreach net [array names track] {
        lassign $track($net) left right
        rect m3 $left $lane_y($net) $right [expr {$lane_y($net) + $lane_width($net)}]
    }

    # substrate ring; dummies shorted to it by Metal1
    ring 0 0 $width $height
    foreach dummy $dummies {
        lassign $dummy x y w h side
        set centre [expr {$x + $w / 2.0}]
        rect m1 [expr {$centre - 0.5}] [expr {$y + $head_length / 2.0}] \
            [expr {$centre + 0.5}] [expr {$y + $h - $head_length / 2.0}]
        set middle [expr {$y + $h / 2.0}]
        if {$side eq "left"} {
            rect m1 0 [expr {$middle - 0.5}] $centre [expr {$middle + 0.5}]
        } else {
            rect m1 $centre [expr {$middle - 0.5}] $width [expr {$middle + 0.5}]
        }
    }

    # ports on the left edge
    set index 1
    foreach net $ports {
        if {$net eq "VSSA"} {
            pin VSSA m1 0 [expr {$height / 2.0 - 0.5}] $ring_width [expr {$height / 2.0 + 0.5}] $index
        } else {
            pin $net m3 0 $lane_y($net) 1.0 [expr {$lane_y($net) + $lane_width($net)}] $index
        }
        incr index
    }
    return [list $width $height]
}

#----------------------------------------------------------------
# tadc_dac_switch
#----------------------------------------------------------------

# The generator draws no vias here: on fingers of 0.3 um or less its via1
# pads break M1.d, M1.b and V1.b. Each terminal gets a Metal1 stub as wide
# as its contact's pad instead, running to a Metal2 track with one via1.
# Tracks lie in channels between the rows and reach Metal3 columns: ports
# and supplies at the left, at the same x in every switch so that stacked
# switches join them, internal nets and LEG at the right.

# switch rules
set track_width 0.3
set track_gap 0.25
set device_row_gap 0.35
set rail_height 0.8
set device_gap 0.5
set resistor_gap 1.0
set well_gap 1.6
set well_margin 0.4
set finger_max 3.6
set row_fingers 32
set stub_half 0.13
set column_gap 0.4

set left_columns {D 0.3 PD 0.3 VDDX 1.0 VDDA 1.0 VSSA 1.0 VREFN 2.0 VREFP 2.0}
# Nets that move against each other are kept apart: DINV, GATEN and GATEPB
# fall as D rises, GATEP and GATENB rise with it. SPACE is an empty column
# or track between the two groups.
set right_columns {DINV 0.3 GATEN 0.3 GATEPB 0.3 SPACE 0.3 GATEP 0.3 GATENB 0.3 LEG 1.0}
set switch_ports {D PD VREFP VREFN LEG VDDX VDDA VSSA}

# the fewest fingers of at most finger_max, each a multiple of 10 nm
proc finger_count {w} {
    global finger_max
    set n [expr {max(1, int(ceil($w / $finger_max - 1e-6)))}]
    while {abs(round($w * 100.0 / $n) - $w * 100.0 / $n) > 1e-6} {incr n}
    return $n
}

# contact nets of nf fingers alternating between two nets
proc alternate {first second nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

# a device of total width w folded into fingers: name type w l contacts gate
proc folded {name type w l first second gate} {
    set nf [finger_count $w]
    return [list $name $type [um [expr {double($w) / $nf}]] $l $nf [alternate $first $second $nf] $gate]
}

# A series pair of two devices of width w each, first to middle to last.
# Up to finger_max it is one device of two fingers with an uncontacted
# middle; wider, each device folds into fingers and the middle is wired.
proc stacked {name type w l first middle last gate} {
    global finger_max
    if {$w <= $finger_max + 1e-6} {
        return [list $name $type [um $w] $l 2 [list $first - $last] $gate]
    }
    set folds [finger_count $w]
    set contacts {}
    for {set k 0} {$k <= 2 * $folds} {incr k} {
        if {$k % 2} {
            lappend contacts $middle
        } else {
            lappend contacts [expr {$k % 4 ? $last : $first}]
        }
    }
    return [list $name $type [um [expr {double($w) / $folds}]] $l [expr {2 * $folds}] $contacts $gate]
}

# stub from a terminal to the far edge of its track, with a via1 on the track
proc draw_stub {stub} {
    global stub_half
    lassign $stub net x y_start y_end y_via
    rect m1 [expr {$x - $stub_half}] [expr {min($y_start, $y_end)}] \
        [expr {$x + $stub_half}] [expr {max($y_start, $y_end)}]
    if {$y_via ne ""} {
        rect via1 [expr {$x - 0.1}] [expr {$y_via - 0.1}] [expr {$x + 0.1}] [expr {$y_via + 0.1}]
    }
}

# p+ or n+ tap of 0.8 um with its contact at x y
proc tap_cell {type x y} {
    set diffusion [expr {$type eq "ntap" ? "nsd" : "psd"}]
    set contact [expr {$type eq "ntap" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect $contact [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc terminal {instance label} {
    goto $instance/$label
    lassign [box values] x y
    return [list $x $y]
}

# Place a row of devices from x with outlines resting on y. Source and
# drain stubs point sd (up or down), gate stubs the other way. An item
# "well NET" starts an n-well group. Collects terminals and wells; returns
# the row's right end and top.
proc place_devices {row devices x y sd} {
    global device_gap resistor_gap well_gap terminals wells stub_half
    set joints {}
    set gap $device_gap
    set gate_side [expr {$sd eq "up" ? "down" : "up"}]
    set top $y
    set group ""
    foreach device $devices {
        lassign $device name type w l nf contacts gate
        if {$name eq "well"} {
            if {$group ne ""} {set x [expr {$x + $well_gap - $device_gap}]}
            set group $type
            lappend wells [list $group $x $y $x $y]
            continue
        }
        set gap $device_gap
        if {$type eq "rppd"} {
            # ends: R2 at the bottom, R1 at the top; a net that starts with
            # = joins two neighbours' ends by Metal1
            box values [um $x] [um $y] [um $x] [um $y]
            magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
            select cell $name
            lassign [box values] left bottom right device_top
            select clear
            foreach label {R2 R1} net $contacts direction {down up} {
                lassign [terminal $name $label] end_x end_y
                # The generator's Metal2 pad on a narrow resistor is below M2.d's area.
                rect m2 [expr {$end_x - 0.25}] [expr {$end_y - 0.2}] [expr {$end_x + 0.25}] [expr {$end_y + 0.2}]
                if {[string index $net 0] eq "="} {
                    dict lappend joints $net [list $end_x $end_y]
                } else {
                    lappend terminals [list $row $net $end_x $end_y $direction]
                }
            }
            set gap $resistor_gap
        } elseif {$type eq "ptap" || $type eq "ntap"} {
            set centre_x [expr {$x + 0.4}]
            set centre_y [expr {$y + 0.4}]
            tap_cell $type $centre_x $centre_y
            lappend terminals [list $row [lindex $contacts 0] $centre_x $centre_y $sd]
            set right [expr {$x + 0.8}]
            set device_top [expr {$y + 0.8}]
        } else {
            box values [um $x] [um $y] [um $x] [um $y]
            magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
                topc [expr {$gate_side eq "up"}] botc [expr {$gate_side eq "down"}] \
                viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates [expr {$nf > 1}]
            select cell $name
            lassign [box values] left bottom right device_top
            select clear
            # gates lie halfway between contacts
            if {$nf == 1} {
                lassign [terminal $name D] first y_contact
                lassign [terminal $name S] second
            } else {
                lassign [terminal $name D0] first y_contact
                lassign [terminal $name S1] second
            }
            lassign [terminal $name G] label_x y_gate
            set pitch [expr {$second - $first}]
            set x_gate [expr {$first + $pitch / 2.0}]
            set k 0
            foreach net $contacts {
                lappend terminals [list $row $net [expr {$first + $k * $pitch}] $y_contact $sd]
                incr k
            }
            for {set k 0} {$k < $nf} {incr k} {
                lappend terminals [list $row $gate [expr {$x_gate + $k * $pitch}] $y_gate $gate_side]
            }
        }
        if {$group ne ""} {
            lset wells end [list $group {*}[lrange [lindex $wells end] 1 2] $right [expr {max($device_top, [lindex $wells end 4])}]]
        }
        set top [expr {max($top, $device_top)}]
        set x [expr {$right + $gap}]
    }
    dict for {net ends} $joints {
        lassign $ends a b
        rect m1 [expr {[lindex $a 0] - $stub_half}] [expr {[lindex $a 1] - $stub_half}] \
            [expr {[lindex $b 0] + $stub_half}] [expr {[lindex $b 1] + $stub_half}]
    }
    return [list [expr {$x - $gap}] $top]
}

# devices of one switch: rows of the stack, bottom to top
proc switch_stack {size} {
    global row_fingers track_width track_gap finger_max
    dict with size {}
    set pairs [expr {int(ceil(max($ngn, $ngp) / double($row_fingers)))}]
    if {$ngn % $pairs || $ngp % $pairs} {
        puts stderr "layout: switch fingers $ngn and $ngp do not split into $pairs rows"
        exit 1
    }
    set stack_tracks {}
    foreach {width middle} [list $wx DINVSTACK $wdn GATENSTACK] {
        if {3 * $width > $finger_max + 1e-6} {lappend stack_tracks $middle below $track_width}
    }
    set n_fingers [expr {$ngn / $pairs}]
    set p_fingers [expr {$ngp / $pairs}]
    set n_width [um [expr {double($wn) / $ngn}]]
    set p_width [um [expr {double($wp) / $ngp}]]
    set wide [um [expr {min(1.5, max(0.3, 0.05 * max($n_fingers, $p_fingers)))}]]
    set leg_track [um [expr {min(0.6, $wide)}]]

    # NMOS switches in pairs of rows: VREFN side below, VREFP side above
    set stack [list {rail VSSA}]
    lappend stack [list channel [list GATEN above $track_width]]
    for {set k 1} {$k <= $pairs} {incr k} {
        lappend stack [list row A$k up [list \
            [list MSWN_$k nmos $n_width 0.13 $n_fingers [alternate LEG VREFN $n_fingers] GATEN]]]
        # LEG tracks lie nearest the rows and narrow, so each LEG stub runs
        # only a short way beside its neighbours to VREFN and VREFP.
        lappend stack [list channel [list LEG below $leg_track SPACE below $track_gap VREFN below $wide \
            VREFP above $wide SPACE above $track_gap LEG above $leg_track]]
        lappend stack [list row B$k down [list \
            [list MSWP_$k nmos $p_width 0.25 $p_fingers [alternate LEG VREFP $p_fingers] GATEP]]]
        # A tap rail between pairs keeps every n+ within LU.b's 20 um of a tie.
        if {$k < $pairs} {
            lappend stack [list channel [list GATEP below $track_width]]
            lappend stack {rail VSSA}
            lappend stack [list channel [list GATEN above $track_width]]
        }
    }
    lappend stack [list channel [list GATEP below $track_width]]
    lappend stack {rail VSSA}

    # drivers
    lappend stack [list channel [list GATEN above $track_width DINV above $track_width GATEPB above $track_width \
        SPACE above $track_width GATEP above $track_width GATENB above $track_width]]
    lappend stack [list row N down [list \
        [folded MNX nmos $wx 0.13 DINV VSSA D] \
        [folded MNGN nmos $wdn 0.13 GATEN VSSA D] \
        [folded MNGP nmos $wdp 0.13 GATEP VSSA DINV] \
        {MNPDP nmos 0.15 0.13 1 {GATEP VSSA} PD} \
        {MNPDN nmos 0.15 0.13 1 {GATEN VSSA} PD} \
        {MNGPB nmos 0.3 0.13 2 {GATEPB - VSSA} GATEP} \
        {MNGNB nmos 0.3 0.13 2 {GATENB - VSSA} GATEN}]]
    lappend stack [list channel [list D below $track_width GATEP below $track_width PD below $track_width \
        DINV below $track_width GATEN below $track_width DINV above $track_width GATEN above $track_width \
        GATEPB above $track_width SPACE above $track_width D above $track_width GATEP above $track_width \
        GATENB above $track_width]]
    lappend stack [list row P up [list \
        {well VDDX} \
        {TAPX ntap 0 0 0 VDDX -} \
        [stacked MPX pmos [expr {3 * $wx}] 0.13 VDDX DINVSTACK DINV D] \
        [stacked MPGN pmos [expr {3 * $wdn}] 0.13 VDDX GATENSTACK GATEN D] \
        [folded MPGP pmos [expr {2.5 * $wdp}] 0.13 GATEP VDDX DINV] \
        {well VDDA} \
        {TAPA ntap 0 0 0 VDDA -} \
        {MPGPB pmos 0.3 0.13 1 {GATEPB VDDA} GATEP} \
        {MPGNB pmos 0.3 0.13 1 {GATENB VDDA} GATEN} \
        {MSWPP pmos 0.15 0.13 1 {LEG VREFP} GATEPB} \
        {MSWNP pmos 0.15 0.13 1 {LEG VREFN} GATENB}]]
    lappend stack [list channel [list VDDX below $track_width GATEN below $track_width DINV below $track_width \
        GATEPB below $track_width VDDA below $track_width GATEP below $track_width GATENB below $track_width \
        VREFP below $track_width LEG below $track_width VREFN below $track_width {*}$stack_tracks]]
    return $stack
}

# Draw a stack of rails, channels and rows into the open cell, from y =
# base up, between columns at its left and right. Ports run the full
# height but those in partial. Returns width, height and the columns.
proc draw_stack {stack left_columns right_columns ports partial {base 0}} {
    global track_gap device_row_gap rail_height well_margin column_gap stub_half
    global terminals wells
    set terminals {}
    set wells {}

    # left columns
    set x 0
    foreach {net width} $left_columns {
        dict set column $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $column_gap}]
    }
    set x0 [expr {$x + 0.2}]

    # stack, bottom to top
    set y $base
    set index 0
    set row_end $x0
    foreach item $stack {
        set kind [lindex $item 0]
        if {$kind eq "rail"} {
            dict set rails $index [list [lindex $item 1] $y [expr {$y + $rail_height}]]
            set y [expr {$y + $rail_height + 0.3}]
        } elseif {$kind eq "channel"} {
            foreach {net side width} [lindex $item 1] {
                dict set tracks $index $net,$side [list $y [expr {$y + $width}]]
                set y [expr {$y + $width + $track_gap}]
            }
            set y [expr {$y - $track_gap + $device_row_gap}]
        } else {
            lassign $item kind row sd devices
            dict set rows $row $index
            lassign [place_devices $row $devices $x0 $y $sd] end top
            set row_end [expr {max($row_end, $end)}]
            set y [expr {$top + $device_row_gap}]
        }
        incr index
    }
    set height [expr {$y - $device_row_gap + 1.0}]

    # right columns
    set x [expr {$row_end + 0.6}]
    foreach {net width} $right_columns {
        dict set column $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $column_gap}]
    }
    set width [expr {$x - $column_gap + 0.3}]

    # stubs: each terminal runs to the first track or rail of its net
    set stubs {}
    set reach {}
    foreach terminal $terminals {
        lassign $terminal row net x y direction
        if {$net eq "-"} {
            set end [expr {$direction eq "up" ? $y + 0.35 : $y - 0.35}]
            lappend stubs [list - $x $y $end ""]
            continue
        }
        set step [expr {$direction eq "up" ? 1 : -1}]
        set side [expr {$direction eq "up" ? "below" : "above"}]
        set found 0
        for {set i [expr {[dict get $rows $row] + $step}]} {$i >= 0 && $i < [llength $stack]} {incr i $step} {
            if {[dict exists $rails $i] && [lindex [dict get $rails $i] 0] eq $net} {
                lassign [dict get $rails $i] rail_net y1 y2
                lappend stubs [list $net $x $y [expr {($y1 + $y2) / 2.0}] ""]
                set found 1
                break
            }
            if {[dict exists $tracks $i $net,$side]} {
                lassign [dict get $tracks $i $net,$side] y1 y2
                set far [expr {$direction eq "up" ? $y2 : $y1}]
                lappend stubs [list $net $x $y $far [expr {($y1 + $y2) / 2.0}]]
                dict lappend reach $i,$net,$side $x
                set found 1
            }
            if {$found || [lindex [lindex $stack $i] 0] eq "row"} break
        }
        if {!$found} {
            puts stderr "layout: $net of row $row finds no track"
            exit 1
        }
    }

    # check the stubs against each other
    set wires {}
    # The part of a stub within 0.08 um of its terminal lies on the
    # terminal's own pad, which the generator spaces already.
    foreach stub $stubs {
        lassign $stub net x y_start y_end
        set y_start [expr {$y_start + ($y_end > $y_start ? 0.08 : -0.08)}]
        lappend wires [list $net [expr {$x - $stub_half}] [expr {min($y_start, $y_end)}] \
            [expr {$x + $stub_half}] [expr {max($y_start, $y_end)}]]
    }
    if {[check_wires $wires 0.18] > 0} {
        puts stderr "layout: switch stubs meet"
        exit 1
    }
    foreach stub $stubs {draw_stub $stub}

    # tracks of Metal2, joined to their column by via2
    set ends {}
    dict for {key xs} $reach {
        lassign [split $key ,] i net side
        lassign [dict get $tracks $i $net,$side] y1 y2
        set left [expr {[tcl::mathfunc::min {*}$xs] - $stub_half - 0.1}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $stub_half + 0.1}]
        if {[dict exists $column $net]} {
            lassign [dict get $column $net] c1 c2
            set left [expr {min($left, $c1)}]
            set right [expr {max($right, $c2)}]
            rect via2 [expr {$c1 + 0.05}] [expr {$y1 + 0.05}] [expr {$c2 - 0.05}] [expr {$y2 - 0.05}]
            dict lappend spans $net $y1 $y2
        }
        dict set ends $key [list $left $right]
    }
    dict for {key span} $ends {
        lassign [split $key ,] i net side
        lassign $span left right
        lassign [dict get $tracks $i $net,$side] y1 y2
        rect m2 $left $y1 $right $y2
    }

    # rails of p+ tap under Metal1, tied to their column
    dict for {i rail} $rails {
        lassign $rail net y1 y2
        rect psd 0 $y1 $width $y2
        rect m1 0 $y1 $width $y2
        rect psc 0.3 [expr {$y1 + 0.25}] [expr {$width - 0.3}] [expr {$y2 - 0.25}]
        lassign [dict get $column $net] c1 c2
        rect m2 $c1 $y1 $c2 $y2
        rect via1 [expr {$c1 + 0.05}] [expr {$y1 + 0.1}] [expr {$c1 + 0.35}] [expr {$y2 - 0.1}]
        rect via2 [expr {$c2 - 0.35}] [expr {$y1 + 0.1}] [expr {$c2 - 0.05}] [expr {$y2 - 0.1}]
        dict lappend spans $net $y1 $y2
    }

    # n-wells
    foreach well $wells {
        lassign $well net x1 y1 x2 y2
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }

    # columns of Metal3; ports but D and LEG run the full height
    dict for {net span} $column {
        lassign $span c1 c2
        set index [expr {[lsearch $ports $net] + 1}]
        if {$index == 0 && ![dict exists $spans $net]} continue
        if {$index > 0 && [lsearch $partial $net] < 0} {
            set bottom 0
            set top $height
        } else {
            set bottom [tcl::mathfunc::min {*}[dict get $spans $net]]
            set top [tcl::mathfunc::max {*}[dict get $spans $net]]
        }
        rect m3 $c1 $bottom $c2 $top
        if {$index > 0} {
            pin $net m3 $c1 [expr {$top - 0.3}] $c2 $top $index
        }
        dict set extent $net [list $c1 $bottom $c2 $top]
    }
    return [list $width $height $extent]
}

proc draw_switch {size} {
    global left_columns right_columns switch_ports
    return [draw_stack [switch_stack $size] $left_columns $right_columns $switch_ports {D LEG}]
}

#----------------------------------------------------------------
# tadc_header
#----------------------------------------------------------------

# The header's first five columns sit where a switch has D, PD, VDDX, VDDA
# and VSSA, so that the header stacked on the switches feeds PDA to their
# PD and joins their supplies.
set header_left {PD 0.3 PDA 0.3 VDDX 1.0 VDDA 1.0 VSSA 1.0}
set header_right {PDINV 0.3 PDBUF 0.3 PDB 0.3}
set header_ports {PD PDA PDB VDDX VDDA VSSA}
set cap_side 60.0
set supply_track 1.0

proc header_stack {} {
    global track_width supply_track
    set t $track_width
    set stack [list {rail VSSA}]
    lappend stack [list channel [list PDINV above $t PDBUF above $t PDB above $t PDA above $t \
        VDDX above $supply_track]]
    lappend stack [list row N down [list \
        {MNIN nmos 0.3 0.13 1 {PDINV VSSA} PD} \
        {MNB nmos 0.3 0.13 1 {PDBUF VSSA} PDINV} \
        {MNPDB nmos 1.0 0.13 1 {PDB VSSA} PDBUF} \
        [folded MNPDA nmos 2.0 0.13 PDA VSSA PDB] \
        {MNCLAMP nmos 1.0 0.13 1 {VDDX VSSA} PDA}]]
    lappend stack [list channel [list PD below $t PDINV below $t PDBUF below $t PDB below $t \
        PDA below $t PD above $t PDINV above $t PDBUF above $t PDB above $t PDA above $t]]
    lappend stack [list row P up [list \
        {well VDDA} \
        {TAPA ntap 0 0 0 VDDA -} \
        {MPIN pmos 0.3 1.0 2 {VDDA - PDINV} PD} \
        {MPB pmos 0.6 0.13 1 {PDBUF VDDA} PDINV} \
        {MPPDB pmos 2.0 0.3 1 {PDB VDDA} PDBUF} \
        [folded MPPDA pmos 4.0 0.13 PDA VDDA PDB] \
        [list MPHEAD pmos 5.0 0.3 8 [alternate VDDX VDDA 8] PDA]]]
    lappend stack [list channel [list VDDA below $supply_track PDINV below $t PDBUF below $t \
        PDB below $t PDA below $t VDDX below $supply_track]]
    return $stack
}

# draw the header: the decoupling capacitor below, the devices above it
proc draw_header {} {
    global header_left header_right header_ports cap_side
    # cap_cmim from VDDX (top plate) to VSSA (bottom plate, Metal5). The
    # generator stops at 30 um unless its limits are raised; the deck
    # allows 5625 um2 (MIM.g).
    set cap_x 6.0
    set cap_y 1.0
    box values $cap_x $cap_y $cap_x $cap_y
    magic::gencell sg13g2::cap_cmim CDECAP w $cap_side l $cap_side wmax 75 lmax 75
    select cell CDECAP
    lassign [box values] cap_left cap_bottom cap_right cap_top
    select clear
    set base [expr {$cap_top + 1.0}]
    lassign [draw_stack [header_stack] $header_left $header_right $header_ports {PD PDB} $base] \
        width height extent

    # bottom plate to the VSSA column: Metal5 to Metal4 to Metal3
    lassign [dict get $extent VSSA] c1 bottom c2
    set y1 [expr {$cap_bottom + 10.0}]
    set y2 [expr {$y1 + 10.0}]
    rect m5 $c1 $y1 [expr {$cap_left + 1.0}] $y2
    rect m4 $c1 $y1 $c2 $y2
    rect via3 [expr {$c1 + 0.05}] [expr {$y1 + 0.1}] [expr {$c1 + 0.35}] [expr {$y2 - 0.1}]
    rect via4 [expr {$c2 - 0.35}] [expr {$y1 + 0.1}] [expr {$c2 - 0.05}] [expr {$y2 - 0.1}]

    # top plate to the VDDX column: TopMetal1 to Metal5, then as above
    lassign [dict get $extent VDDX] c1 bottom c2
    set y1 [expr {$cap_bottom + 30.0}]
    set y2 [expr {$y1 + 10.0}]
    rect m6 0.3 $y1 [expr {$cap_left + 3.0}] $y2
    rect m5 [expr {$c1 - 0.5}] $y1 [expr {$c2 + 0.5}] $y2
    rect via5 [expr {$c1 - 0.4}] [expr {$y1 + 4.0}] [expr {$c2 + 0.4}] [expr {$y2 - 0.3}]
    rect m4 $c1 $y1 $c2 [expr {$y1 + 3.5}]
    rect via3 [expr {$c1 + 0.05}] [expr {$y1 + 0.1}] [expr {$c1 + 0.35}] [expr {$y1 + 3.4}]
    rect via4 [expr {$c2 - 0.35}] [expr {$y1 + 0.1}] [expr {$c2 - 0.05}] [expr {$y1 + 3.4}]
    return [list [expr {max($width, $cap_right + 0.5)}] $height $extent]
}

#----------------------------------------------------------------
# tadc_dac
#----------------------------------------------------------------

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

#----------------------------------------------------------------
# comparator: sizes and placement
#----------------------------------------------------------------

# Devices come from the built netlists, with the parameters that
# spice/tadc_core.spice gives the instance, so a new size flows through.

# longest drawn rppd segment; a longer resistor becomes a chain of segments
set resistor_max 13.0

# a size in um from a netlist value: 2u, 1e-6 or an expression of parameters
proc size_um {text parameters} {
    set text [string trim $text ']
    regsub -all {([0-9.]+)[eE]-6\M} $text {(\1)} text
    regsub -all {([0-9.]+)u\M} $text {(\1)} text
    dict for {key value} $parameters {
        regsub -all "\\m$key\\M" $text "([size_um $value {}])" text
    }
    return [expr double($text)]
}

# Devices of a cell: name -> {type nets w l ng}, w and l in um. Other
# elements, such as the schematic's wire loads, are skipped.
proc cell_devices {cell} {
    set file [open build/$cell.spice]
    set netlist [read $file]
    close $file
    set file [open spice/tadc_core.spice]
    set core [read $file]
    close $file
    regexp -line "^\\.subckt $cell .*$" $netlist header
    set parameters [spice_values $header]
    if {[regexp -line "^x\\S+ .* ${cell}( .*)?$" $core line rest]} {
        set parameters [dict merge $parameters [spice_values $rest]]
    }
    set devices {}
    foreach line [split $netlist \n] {
        if {![regexp {^X(\S+) (.*)$} $line match name rest]} continue
        set words [split [regsub -all { +} [string trim $rest] " "] " "]
        set model [lsearch -inline -regexp $words {^(sg13_lv_[np]mos|rppd)$}]
        # wire estimates (cparasitic) are not drawn
        if {$model eq ""} continue
        set nets [lrange $words 0 [lsearch $words $model]-1]
        set values {ng 1}
        foreach word $words {
            if {[regexp {^(w|l|ng)=(.*)$} $word match key value]} {dict set values $key $value}
        }
        set type [dict get {sg13_lv_nmos nmos sg13_lv_pmos pmos rppd rppd} $model]
        dict set devices $name [list $type $nets \
            [size_um [dict get $values w] $parameters] [size_um [dict get $values l] $parameters] \
            [expr {int([size_um [dict get $values ng] $parameters])}]]
    }
    return $devices
}

# The comparator's cells are drawn by placement. Each device is the kit's
# generator with its gates contacted on one side and no vias. Devices of
# a row stand side by side, and share their facing contact where it is
# one net and their fingers are as wide. A net is joined where its
# devices meet: a Metal1 bar over its gate contacts, Metal1 between the
# bars of facing rows, a Metal2 strap over a row with a via1 on each of
# its contacts, and short Metal3 hops where it must cross a row. Every
# wire is recorded with its net and checked for spacing before the cell
# is written.

# generator geometry, from the kit's rules
set contact_edge [expr {[dict get $sg13g2::ruleset diff_surround] + [dict get $sg13g2::ruleset contact_size] / 2.0}]
set contact_reach [dict get $sg13g2::ruleset gate_to_diffcont]
set gate_reach [dict get $sg13g2::ruleset gate_to_polycont]
set head_reach [expr {$gate_reach + [dict get $sg13g2::ruleset contact_size] / 2.0 \
    + [dict get $sg13g2::ruleset poly_surround]}]
set poly_reach [dict get $sg13g2::ruleset gate_extension]
set well_reach [dict get $sg13g2::ruleset sub_surround]

# wire rules
array set wire_space {m1 0.18 m2 0.21 m3 0.21}
set strap_width 0.3
set diffusion_gap 0.25
# A gate bar covers the contacts 0.08 um on the diffusion's side and 0.26
# um on the other, which gives a via1 its enclosure and the bar its area.
set bar_inner 0.08
set bar_outer 0.26

proc finger_width {device} {
    global devices
    lassign [dict get $devices $device] type nets w l ng
    return [um [expr {$w / $ng}]]
}

proc finger_pitch {device} {
    global devices contact_reach
    lassign [dict get $devices $device] type nets w l ng
    return [expr {$l + 2 * $contact_reach}]
}

# width of a unit's diffusion: {instance device contacts ?side?}
proc unit_width {unit} {
    global contact_edge
    lassign $unit instance device contacts
    return [expr {2 * $contact_edge + ([llength $contacts] - 1) * [finger_pitch $device]}]
}

# a wire of a net on a layer, recorded for the spacing check
proc wire {net layer x1 y1 x2 y2} {
    global shapes
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    lappend shapes [list $layer $net {*}$box]
    rect $layer {*}$box
}

# a via of the given type centred at x y; its metals cover 0.2 um
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a label that names a net in the extraction
proc name_net {net layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
}

# Place fingers of a netlist device: the generator's instance, the
# device, the diffusion's lower-left corner, the side of its gate contacts
# (up or down) and the nets of its contacts from left to right. Draws the
# gate bar and records the contacts; returns the diffusion's right end.
proc fet {instance device x y side contacts} {
    global devices fets fingers contact_edge gate_reach head_reach poly_reach well_reach bar_inner bar_outer
    global coverage
    lassign [dict get $devices $device] type nets w l ng
    set cover [expr {[dict exists $coverage $device] ? [dict get $coverage $device] : 100}]
    set gate [lindex $nets 1]
    set width [finger_width $device]
    set pitch [finger_pitch $device]
    set nf [expr {[llength $contacts] - 1}]
    set dx [expr {$type eq "pmos" ? $well_reach : 0.0}]
    if {$side eq "up"} {
        set dy [expr {$type eq "pmos" ? max($poly_reach, $well_reach) : $poly_reach}]
        set yc [expr {$y + $width + $gate_reach}]
        set bar [list [expr {$yc - $bar_inner}] [expr {$yc + $bar_outer}]]
    } else {
        set dy $head_reach
        set yc [expr {$y - $gate_reach}]
        set bar [list [expr {$yc - $bar_outer}] [expr {$yc + $bar_inner}]]
    }
    box values [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    magic::gencell sg13g2::sg13_lv_$type $instance w $width l $l nf $nf \
        topc [expr {$side eq "up"}] botc [expr {$side eq "down"}] \
        viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 0 diffcov $cover
    select cell $instance
    lassign [box values] left bottom
    select clear
    if {abs($left - ($x - $dx)) > 0.003 || abs($bottom - ($y - $dy)) > 0.003} {
        puts stderr "layout: $instance lies at $left $bottom, not [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]"
        exit 1
    }
    # the contacts' Metal1 strips, centred on the fingers
    set half [expr {($width - 0.14) * $cover / 200.0}]
    set strip [list [expr {$y + $width / 2.0 - $half}] [expr {$y + $width / 2.0 + $half}]]
    set xs {}
    foreach net $contacts {
        set cx [expr {$x + $contact_edge + [llength $xs] * $pitch}]
        lappend xs $cx
        wire $net m1 [expr {$cx - 0.13}] [lindex $strip 0] [expr {$cx + 0.13}] [lindex $strip 1]
    }
    set first [expr {$x + $contact_edge + $pitch / 2.0}]
    set last [expr {$first + ($nf - 1) * $pitch}]
    wire $gate m1 [expr {$first - 0.13}] [lindex $bar 0] [expr {$last + 0.13}] [lindex $bar 1]
    dict set fets $instance [dict create type $type device $device x $x y $y width $width side $side \
        right [expr {$x + 2 * $contact_edge + $nf * $pitch}] contacts $contacts xs $xs gate $gate \
        gates [list $first $last] yc $yc bar $bar strip $strip]
    dict incr fingers $device $nf
    return [dict get $fets $instance right]
}

# Place units left to right from x, each {instance device contacts ?side?}.
# A unit shares its first contact with the unit before when the nets and
# finger widths agree. Diffusions align at edge: their tops in a row whose
# gates face up, their bottoms otherwise. Returns the right end.
proc pack {units x edge side} {
    global devices fets contact_edge diffusion_gap
    set previous ""
    foreach unit $units {
        lassign $unit instance device contacts own_side
        if {$own_side eq ""} {set own_side $side}
        set width [finger_width $device]
        if {$previous ne ""} {
            set before [dict get $fets $previous]
            if {[lindex [dict get $before contacts] end] eq [lindex $contacts 0]
                && [dict get $before width] == $width
                && [dict get $before type] eq [lindex [dict get $devices $device] 0]} {
                set x [expr {[dict get $before right] - 2 * $contact_edge}]
            } else {
                set x [expr {[dict get $before right] + $diffusion_gap}]
            }
        }
        set y [expr {$side eq "up" ? $edge - $width : $edge}]
        fet $instance $device $x $y $own_side $contacts
        set previous $instance
    }
    return [dict get $fets $previous right]
}

# width of packed units
proc packed_width {units} {
    global contact_edge diffusion_gap
    set total 0.0
    set before ""
    foreach unit $units {
        lassign $unit instance device contacts
        if {$before ne ""} {
            lassign $before b_instance b_device b_contacts
            if {[lindex $b_contacts end] eq [lindex $contacts 0]
                && [finger_width $b_device] == [finger_width $device]} {
                set total [expr {$total - 2 * $contact_edge}]
            } else {
                set total [expr {$total + $diffusion_gap}]
            }
        }
        set total [expr {$total + [unit_width $unit]}]
        set before $unit
    }
    return $total
}

# The left half of a row from its right half: units in reverse order,
# contacts reversed, names of the two sides exchanged.
proc mirror_units {units} {
    global partner
    set result {}
    foreach unit [lreverse $units] {
        lassign $unit instance device contacts side
        set swapped {}
        foreach net [lreverse $contacts] {lappend swapped [partner_of $net]}
        lappend result [list [partner_of $instance] [partner_of $device] $swapped $side]
    }
    return $result
}

proc partner_of {name} {
    global partner
    if {[regexp {^(.*?)(_[0-9]+)?$} $name match base suffix] && [dict exists $partner $base]} {
        return [dict get $partner $base]$suffix
    }
    return $name
}

# contact x positions of a net in the given instances
proc contacts_of {net instances} {
    global fets
    set result {}
    foreach instance $instances {
        foreach x [dict get $fets $instance xs] c [dict get $fets $instance contacts] {
            if {$c eq $net} {lappend result $x}
        }
    }
    return $result
}

# A Metal2 strap of a net at height y over the given instances, with a
# via1 on each of the net's contacts there; it reaches the x in extra too.
# Returns its left and right ends.
proc strap {net y instances {extra {}}} {
    global strap_width
    set xs [contacts_of $net $instances]
    foreach x $xs {cut via1 $x $y}
    set all [concat $xs $extra]
    if {[llength $all] == 0} {
        puts stderr "layout: strap $net finds no contact"
        exit 1
    }
    set left [expr {[tcl::mathfunc::min {*}$all] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
    # a short strap grows taller, to Metal2's area
    set half [expr {max($strap_width / 2.0, 0.145 / ($right - $left) / 2.0)}]
    wire $net m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    return [list $left $right]
}

# Metal1 from each contact of a net in the given instances to height y
proc to_rail {net y instances} {
    global fets
    foreach instance $instances {
        lassign [dict get $fets $instance strip] bottom top
        foreach x [contacts_of $net [list $instance]] {
            if {$y > $top} {
                wire $net m1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] $y
            } else {
                wire $net m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $bottom
            }
        }
    }
}

# a via1 on an instance's gate bar at x, with a Metal2 pad; returns the
# via's height
proc gate_via {instance x} {
    global fets
    set fet [dict get $fets $instance]
    set yc [dict get $fet yc]
    set y [expr {[dict get $fet side] eq "up" ? $yc + 0.09 : $yc - 0.09}]
    set net [dict get $fet gate]
    # the bar under a via is widened to keep its endcap
    lassign [dict get $fet bar] b1 b2
    wire $net m1 [expr {$x - 0.15}] $b1 [expr {$x + 0.15}] $b2
    cut via1 $x $y
    # the pad reaches into the channel for Metal2's area
    set reach [expr {[dict get $fet side] eq "up" ? 0.25 : -0.25}]
    wire $net m2 [expr {$x - 0.2}] [expr {$y - 0.15 * ($reach > 0 ? 1 : -1)}] [expr {$x + 0.2}] [expr {$y + $reach}]
    return $y
}

# Metal1 between the gate bars of two instances at x; a bar that does
# not reach x is drawn on to it
proc join_gates {a b x} {
    global fets
    set net [dict get $fets $a gate]
    set y1 1e9
    set y2 -1e9
    foreach instance [list $a $b] {
        lassign [dict get $fets $instance bar] b1 b2
        lassign [dict get $fets $instance gates] first last
        if {$x < $first - 1e-6 || $x > $last + 1e-6} {
            wire $net m1 [expr {min($x, $first) - 0.13}] $b1 [expr {max($x, $last) + 0.13}] $b2
        }
        set y1 [expr {min($y1, $b1)}]
        set y2 [expr {max($y2, $b2)}]
    }
    wire $net m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# A via1 on a net's Metal1 join at x_join, height y, with a Metal2 pad
# of the given height: the via sits on a stub off the join by land
# (negative to the left), so that the pad keeps clear of a wire at the
# join's side. Returns its x.
proc land {net x_join y {land 0} {pad 0.3}} {
    set x_via [expr {$x_join + $land}]
    wire $net m1 [expr {min($x_join, $x_via) - 0.15}] [expr {$y - 0.15}] [expr {max($x_join, $x_via) + 0.15}] [expr {$y + 0.15}]
    cut via1 $x_via $y
    wire $net m2 [expr {$x_via - 0.15}] [expr {$y - $pad / 2.0}] [expr {$x_via + 0.15}] [expr {$y + $pad / 2.0}]
    return $x_via
}

# the middle of an instance's gates
proc gate_middle {instance} {
    global fets
    lassign [dict get $fets $instance gates] first last
    return [expr {($first + $last) / 2.0}]
}

# A Metal3 hop of a net through the points given, each x y; a via2 with a
# Metal2 pad at both ends
proc hop {net points} {
    global strap_width
    set half [expr {$strap_width / 2.0}]
    lassign [lindex $points 0] x0 y0
    foreach point [lrange $points 1 end] {
        lassign $point x y
        wire $net m3 [expr {min($x0, $x) - $half}] [expr {min($y0, $y) - $half}] \
            [expr {max($x0, $x) + $half}] [expr {max($y0, $y) + $half}]
        set x0 $x
        set y0 $y
    }
    foreach point [list [lindex $points 0] [lindex $points end]] {
        lassign $point x y
        cut via2 $x $y
        wire $net m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Rail of tap under Metal1 from x1 to x2, bottom y: p+ for VSSA, n+ in
# the n-well for VDDA
proc rail {net x1 x2 y {height 0.8}} {
    set y2 [expr {$y + $height}]
    if {$net eq "VSSA"} {
        rect psd $x1 $y $x2 $y2
        rect psc [expr {$x1 + 0.2}] [expr {$y + 0.25}] [expr {$x2 - 0.2}] [expr {$y2 - 0.25}]
    } else {
        rect nsd $x1 $y $x2 $y2
        rect nsc [expr {$x1 + 0.2}] [expr {$y + 0.25}] [expr {$x2 - 0.2}] [expr {$y2 - 0.25}]
    }
    wire $net m1 $x1 $y $x2 $y2
}

# Spacing check of the recorded wires: two wires of different nets on one
# layer must keep the layer's space. Reports and counts the faults.
proc check_shapes {cell} {
    global shapes wire_space
    set faults 0
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net x1 y1 x2 y2
        set gap $wire_space($layer)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] layer_b net_b u1 v1 u2 v2
            if {$layer_b ne $layer || $net_b eq $net} continue
            if {$x1 < $u2 + $gap - 1e-6 && $u1 < $x2 + $gap - 1e-6
                && $y1 < $v2 + $gap - 1e-6 && $v1 < $y2 + $gap - 1e-6} {
                puts stderr "layout: $cell: $layer of $net and $net_b meet near [um $x1] [um $y1]"
                incr faults
            }
        }
    }
    return $faults
}

# contacts of a device as one unit: nets alternating from first
proc run {device first second} {
    global devices
    lassign [dict get $devices $device] type nets w l ng
    return [alternate $first $second $ng]
}

# A matched pair in units of one finger, ABBA, sharing every contact;
# the gates of A and of B face the given sides. With A's down and B's
# up, each side's gates join on one bar.
proc abba_pair {a b {side_a down} {side_b up}} {
    global devices
    lassign [dict get $devices $a] type nets w l ng
    set drain_a [lindex $nets 0]
    set source [lindex $nets 2]
    set drain_b [lindex [dict get $devices $b] 1 0]
    set units {}
    for {set k 0} {$k < 2 * $ng} {incr k} {
        set name [expr {$k % 4 == 0 || $k % 4 == 3 ? $a : $b}]
        set drain [expr {$name eq $a ? $drain_a : $drain_b}]
        set side [expr {$name eq $a ? $side_a : $side_b}]
        set contacts [expr {$k % 2 ? [list $source $drain] : [list $drain $source]}]
        lappend units [list ${name}_$k $name $contacts $side]
    }
    return $units
}

# A resistor of the netlist as a chain of count equal rppd segments,
# placed from x towards direction (1 right, -1 left) with their bottoms
# at y, gap apart, joined by Metal1 at alternate ends. The first net's
# end is the top of the first segment. Returns the chain's far edge and
# the two ends, each {x y}.
proc resistor_chain {name first last x y count direction gap} {
    global devices head_length
    lassign [dict get $devices $name] type nets w l ng
    set length [um [expr {$l / $count}]]
    set height [expr {$length + 2 * $head_length}]
    set ends {}
    for {set k 1} {$k <= $count} {incr k} {
        set left [expr {$direction > 0 ? $x : $x - $w}]
        box values [um $left] [um $y] [um $left] [um $y]
        magic::gencell sg13g2::rppd ${name}_$k w $w l $length bar 0 guard 0
        set centre [expr {$left + $w / 2.0}]
        set top [expr {$y + $height - 0.19}]
        set bottom [expr {$y + 0.19}]
        lappend ends [list $centre $top] [list $centre $bottom]
        set x [expr {$x + $direction * ($w + $gap)}]
    }
    # joints: bottoms of segments 1 and 2, tops of 2 and 3, and so on;
    # Metal2 over every end, to Metal2's area
    for {set k 1} {$k < $count} {incr k} {
        lassign [lindex $ends [expr {2 * ($k - 1) + ($k % 2)}]] x1 y1
        lassign [lindex $ends [expr {2 * $k + ($k % 2)}]] x2
        wire ${name}_joint$k m1 [expr {min($x1, $x2) - $w / 2.0 + 0.02}] [expr {$y1 - 0.145}] \
            [expr {max($x1, $x2) + $w / 2.0 - 0.02}] [expr {$y1 + 0.145}]
        foreach ex [list $x1 $x2] {
            wire ${name}_joint$k m2 [expr {$ex - 0.25}] [expr {$y1 - 0.2}] [expr {$ex + 0.25}] [expr {$y1 + 0.2}]
        }
    }
    set first_end [lindex $ends 0]
    set last_end [lindex $ends [expr {2 * ($count - 1) + ($count % 2 ? 1 : 0)}]]
    foreach end [list $first_end $last_end] net [list $first $last] {
        lassign $end ex ey
        wire $net m2 [expr {$ex - 0.25}] [expr {$ey - 0.2}] [expr {$ex + 0.25}] [expr {$ey + 0.2}]
    }
    return [list [expr {$x - $direction * $gap}] $first_end $last_end]
}

# Units packed outward from x, each with its gates over or under its
# partner's in the other row where the packing allows (partner "-" for
# none); returns {unit x} pairs.
proc follow {units partners x} {
    global diffusion_gap
    set placed {}
    set right [expr {$x - $diffusion_gap}]
    foreach unit $units partner $partners {
        set at [expr {$right + $diffusion_gap}]
        if {$partner ne "-"} {
            set at [expr {max($at, [gate_middle $partner] - [unit_width $unit] / 2.0)}]
        }
        lappend placed [list $unit $at]
        set right [expr {$at + [unit_width $unit]}]
    }
    return $placed
}

# the other side's {unit x} pairs, mirrored about x = 0
proc mirror_placed {placed} {
    set result {}
    foreach item [lreverse $placed] {
        lassign $item unit x
        lappend result [list [lindex [mirror_units [list $unit]] 0] [expr {-$x - [unit_width $unit]}]]
    }
    return $result
}

# draw {unit x} pairs, diffusions aligned at edge for the row's gate side
proc draw_placed {placed edge side} {
    foreach item $placed {
        lassign $item unit x
        lassign $unit instance device contacts own_side
        if {$own_side eq ""} {set own_side $side}
        set y [expr {$side eq "up" ? $edge - [finger_width $device] : $edge}]
        fet $instance $device $x $y $own_side $contacts
    }
}

# A strap near a row's channel side lies 0.3 um into the diffusion, or
# in the middle of the narrowest, so that each via keeps its endcap.
proc inner_lane {instances} {
    global fets
    set narrowest 1e9
    foreach instance $instances {
        set narrowest [expr {min($narrowest, [dict get $fets $instance width])}]
    }
    return [expr {min(0.3, $narrowest / 2.0)}]
}

# Heights where a strap's via1 lands on the contact strips of all the
# given instances, keeping its endcap; y is moved into that range.
proc lane_near {instances y} {
    global fets
    set low -1e9
    set high 1e9
    foreach instance $instances {
        lassign [dict get $fets $instance strip] s1 s2
        set low [expr {max($low, $s1 + 0.145)}]
        set high [expr {min($high, $s2 - 0.145)}]
    }
    if {$low > $high + 1e-6} {
        puts stderr "layout: no strap height fits $instances"
        exit 1
    }
    return [expr {min(max($y, $low), $high)}]
}

# lowest and highest diffusion edges of instances
proc row_span {instances} {
    global fets
    set low 1e9
    set high -1e9
    foreach instance $instances {
        set low [expr {min($low, [dict get $fets $instance y])}]
        set high [expr {max($high, [dict get $fets $instance y] + [dict get $fets $instance width])}]
    }
    return [list $low $high]
}

# A coupling from a net's wire at x_from (Metal2 there) to the Metal1 join
# of the gates it drives at x_join: a strap at height y on Metal2, or on
# Metal3 where it crosses its partner's, onto a via that lands off the
# join by land (negative to the left).
proc cross {net x_from x_join y {land 0} {layer m2}} {
    set x_via [land $net $x_join $y $land]
    wire $net $layer [expr {min($x_from, $x_via) - 0.15}] [expr {$y - 0.15}] [expr {max($x_from, $x_via) + 0.15}] [expr {$y + 0.15}]
    if {$layer eq "m3"} {
        cut via2 $x_via $y
        cut via2 $x_from $y
    }
}

# a stage's output: straps over its NMOS and PMOS contacts, joined by
# Metal2 across the channel at x
proc output {net x y_n y_p n_instances p_instances} {
    strap $net $y_n $n_instances $x
    strap $net $y_p $p_instances $x
    wire $net m2 [expr {$x - 0.15}] [expr {min($y_n, $y_p)}] [expr {$x + 0.15}] [expr {max($y_n, $y_p)}]
}

# via1 and via2 on a rail at x, under a supply column
proc rail_to_column {x y} {
    cut via1 $x $y
    cut via2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# x of a net's contact nearest the middle of an instance
proc middle_contact {net instance} {
    global fets
    set middle [expr {([dict get $fets $instance x] + [dict get $fets $instance right]) / 2.0}]
    set best ""
    foreach x [contacts_of $net [list $instance]] {
        if {$best eq "" || abs($x - $middle) < abs($best - $middle)} {set best $x}
    }
    return $best
}

# An instance's gate nearest the axis x = 0 (inner) or farthest from it
# (outer), with the direction from the instance's middle towards it
proc gate_toward {instance side} {
    global fets
    lassign [dict get $fets $instance gates] first last
    set middle [expr {([dict get $fets $instance x] + [dict get $fets $instance right]) / 2.0}]
    set inner [expr {abs($first) < abs($last) ? $first : $last}]
    set outer [expr {abs($first) < abs($last) ? $last : $first}]
    set x [expr {$side eq "inner" ? $inner : $outer}]
    set dir [expr {$x < $middle ? -1 : 1}]
    return [list $x $dir]
}

# every device of the cell drawn with its netlist's finger count
proc check_fingers {cell} {
    global devices fingers
    set faults 0
    dict for {name device} $devices {
        lassign $device type nets w l ng
        if {$type eq "rppd"} continue
        set drawn [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 0}]
        if {$drawn != $ng} {
            puts stderr "layout: $cell: $name drawn with $drawn fingers, netlist $ng"
            incr faults
        }
    }
    return $faults
}

# start a comparator cell: its devices and empty records
proc start_comparator {cell} {
    global devices fets fingers shapes coverage
    set coverage {}
    set devices [cell_devices $cell]
    set fets {}
    set fingers {}
    set shapes {}
    start_cell $cell
}

# finish it: the spacing and finger checks stop the run on a fault
proc finish_comparator {cell} {
    set faults [check_shapes $cell]
    incr faults [check_fingers $cell]
    if {$faults > 0} {
        puts stderr "layout: $cell: $faults faults"
        exit 1
    }
}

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
