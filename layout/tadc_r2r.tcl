# tadc_r2r layout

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
