# tadc_dac_switch layout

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
