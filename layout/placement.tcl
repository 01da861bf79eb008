# comparator placement helpers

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
