# tadc preamplifier layout
#
# Draws tadc_preamp by placement about the axis x = 0, the INN and OUTN
# side at the left. Bottom to top:
#   tail row in the VDDA well: one diffusion, MPD's halves at its ends and
#     MTAIL1 and MTAIL2 sharing TAIL between them; VDDA rail over it
#   first stage: M1 and M2 interdigitated in the CS1 well, R1 and R2 at
#     its sides; VSSA rail over it
#   output stage: M3 and M4 in common centroid in the CS2 well at the foot
#     of a band of resistors hanging from the top edge: R3 and R4 at its
#     sides and the chains of R5 and R6 beyond
# OUTP and OUTN rise to their resistors' top ends along the top edge, where
# the latch above takes them.
# Sourced by layout/tadc_core.tcl, whose helpers it uses.

set preamp_ports {INP INN OUTP OUTN VBP PD VDDA VSSA}
# Contact coverage of the input pair's fingers: shorter contact columns
# couple less, and still leave room for a via above and below CS1's strap.
set preamp_coverage {M1 72 M2 72}
# gaps between rppd segments, and between resistors and wells
set segment_gap 0.8
set resistor_clearance 1.0

# n+ taps of a transistor's own well, at y beside its diffusion from x1
# to x2, tied to net by Metal1 and a via1 to the net's strap at y
proc well_taps {net x1 x2 y} {
    foreach x [list [expr {$x1 - 0.9}] [expr {$x2 + 0.9}]] {
        tap_cell ntap $x $y
        wire $net m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        cut via1 $x $y
    }
}

proc draw_preamp {} {
    global devices fets partner preamp_ports diffusion_gap contact_edge rail_clearance
    global segment_gap resistor_clearance head_length resistor_max coverage preamp_coverage
    set coverage $preamp_coverage
    set partner {}

    #------------------------------------------------------------
    # tail row, gates down
    #------------------------------------------------------------
    set ng_pd [lindex [dict get $devices MPD] 4]
    set half [alternate TAIL VDDA [expr {$ng_pd / 2}]]
    set tail_units [list [list MPD_0 MPD [lreverse $half]] [list MTAIL1 MTAIL1 [run MTAIL1 TAIL CS1]] \
        [list MTAIL2 MTAIL2 [run MTAIL2 TAIL CS2]] [list MPD_1 MPD $half]]
    if {$ng_pd % 2} {
        set tail_units [list [list MPD MPD [lreverse [run MPD TAIL VDDA]]] [lindex $tail_units 1] [lindex $tail_units 2]]
    }
    set tail_bottom 0.0
    pack $tail_units [expr {-[packed_width $tail_units] / 2.0}] $tail_bottom down
    set tail_instances {}
    foreach unit $tail_units {lappend tail_instances [lindex $unit 0]}
    lassign [row_span $tail_instances] t_low t_high
    set t_width [expr {$t_high - $t_low}]
    # straps: TAIL low, CS1 and CS2 high; TAIL leaves at the row's ends
    set y_tail [expr {$tail_bottom + $t_width / 3.0}]
    set y_cs [expr {$tail_bottom + 2.0 * $t_width / 3.0}]
    lassign [strap TAIL $y_tail $tail_instances] tail_left tail_right
    strap CS1 $y_cs MTAIL1
    strap CS2 $y_cs MTAIL2
    name_net TAIL m2 [lindex [contacts_of TAIL MTAIL1] end] $y_tail
    # VBP on MTAIL1's and MTAIL2's gates, PD on MPD's
    set vbp_x [gate_middle MTAIL1]
    set vbp_y [gate_via MTAIL1 $vbp_x]
    set pd_xs {}
    foreach instance $tail_instances {
        if {[dict get $fets $instance gate] eq "PD"} {
            lappend pd_xs [gate_middle $instance]
            set pd_y [gate_via $instance [gate_middle $instance]]
        }
    }
    # the bars of MTAIL1 and MTAIL2 join
    lassign [dict get $fets MTAIL1 bar] b1 b2
    wire VBP m1 [lindex [dict get $fets MTAIL1 gates] 0] $b1 [lindex [dict get $fets MTAIL2 gates] 1] $b2
    set pd_left [tcl::mathfunc::min {*}$pd_xs]
    set pd_right [tcl::mathfunc::max {*}$pd_xs]
    set y_pd [expr {$pd_y - 0.6}]
    foreach x $pd_xs {wire PD m2 [expr {$x - 0.2}] $y_pd [expr {$x + 0.2}] $pd_y}
    wire PD m2 [expr {$pd_left - 0.2}] [expr {$y_pd - 0.3}] [expr {$pd_right + 0.2}] $y_pd

    # VDDA rail over the row
    set rail_vdda [expr {$t_high + $rail_clearance}]

    #------------------------------------------------------------
    # first stage: M1 and M2, INP gates down, INN gates up
    #------------------------------------------------------------
    set pair [abba_pair M1 M2]
    set pair_instances {}
    foreach unit $pair {lappend pair_instances [lindex $unit 0]}
    # R1 and R2 beside the pair, in segments of at most 7 um, set the
    # stage's height
    set r_count [expr {int(ceil([lindex [dict get $devices R1] 3] / 7.0 - 1e-6))}]
    set r_height [expr {[um [expr {[lindex [dict get $devices R1] 3] / $r_count}]] + 2 * $head_length}]
    set in_bottom [expr {$rail_vdda + 0.8 + $resistor_clearance + $r_height - [finger_width M1] - 0.5}]
    set in_bottom [expr {max($in_bottom, $rail_vdda + 0.8 + 2.6)}]
    set pair_left [expr {-[packed_width $pair] / 2.0}]
    set pair_right [pack $pair $pair_left $in_bottom down]
    set in_width [finger_width M1]
    set in_top [expr {$in_bottom + $in_width}]
    # CS1's strap along the middle of the pair; O1N leaves each drain
    # upwards to a strap over the INN bar, O1P downwards to one under the
    # INP bar, so that neither drain's strap runs beside another's
    set y_cs1 [expr {$in_bottom + $in_width / 2.0}]
    set y_o1n [lane_near $pair_instances [expr {$y_cs1 + 0.51}]]
    set y_o1p [lane_near $pair_instances [expr {$y_cs1 - 0.51}]]
    set tap_left [expr {$pair_left - 0.9}]
    strap CS1 $y_cs1 $pair_instances [list $tap_left [expr {$pair_right + 0.9}]]
    well_taps CS1 $pair_left $pair_right $y_cs1
    name_net CS1 m2 0 $y_cs1
    set y_o1n_strap [expr {$in_top + 1.3}]
    set y_o1p_strap [expr {$in_bottom - 1.3}]
    foreach {net y_via y_strap} [list O1N $y_o1n $y_o1n_strap O1P $y_o1p $y_o1p_strap] {
        set xs [contacts_of $net $pair_instances]
        foreach x $xs {
            cut via1 $x $y_via
            wire $net m2 [expr {$x - 0.15}] [expr {min($y_via, $y_strap) - 0.15}] [expr {$x + 0.15}] [expr {max($y_via, $y_strap) + 0.15}]
        }
        wire $net m2 [expr {[lindex $xs 0] - 0.15}] [expr {$y_strap - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y_strap + 0.15}]
        name_net $net m2 [lindex $xs 0] $y_strap
    }
    # CS1 down to MTAIL1 at the left tap, clear of O1P's strap
    strap CS1 $y_cs MTAIL1 $tap_left
    wire CS1 m2 [expr {$tap_left - 0.15}] [expr {$y_cs - 0.15}] [expr {$tap_left + 0.15}] [expr {$y_cs1 + 0.15}]
    # gate bars
    foreach {net side_unit} {INP M1_0 INN M2_1} {
        lassign [dict get $fets $side_unit bar] b1 b2
        set first 1e9
        set last -1e9
        foreach instance $pair_instances {
            if {[dict get $fets $instance gate] eq $net} {
                set first [expr {min($first, [lindex [dict get $fets $instance gates] 0])}]
                set last [expr {max($last, [lindex [dict get $fets $instance gates] 1])}]
            }
        }
        wire $net m1 [expr {$first - 0.13}] $b1 [expr {$last + 0.13}] $b2
        set bar_of($net) [list $first $last]
    }
    # INP lands under the pair's right half, INN over its left end
    set inp_x [lindex [dict get $fets M1_[expr {[llength $pair] - 1}] gates] 0]
    set inp_y [gate_via M1_[expr {[llength $pair] - 1}] $inp_x]
    set inn_x [lindex [dict get $fets M2_1 gates] 0]
    set inn_y [gate_via M2_1 $inn_x]

    # R1 and R2: O1N and O1P at the top of the inner segment
    set r_bottom [expr {$in_top + 0.5 - $r_height}]
    lassign [resistor_chain R1 O1N VSSA [expr {$pair_left - 0.9 - 0.4 - $resistor_clearance}] $r_bottom $r_count -1 $segment_gap] \
        r1_far r1_o1n r1_vssa
    lassign [resistor_chain R2 O1P VSSA [expr {$pair_right + 0.9 + 0.4 + $resistor_clearance}] $r_bottom $r_count 1 $segment_gap] \
        r2_far r2_o1p r2_vssa

    # O1N leaves at the pair's left end, O1P at its right end
    set o1n_x [lindex [contacts_of O1N $pair_instances] 0]
    # O1P rises past the pair's right end, outside its tap
    # They rise past the INN pad to a level above it, where they turn in
    # towards the output stage.
    set y_heads [lindex $r1_o1n 1]
    set o1p_x [expr {$pair_right + 1.5}]
    set y_turn [expr {$y_o1n_strap + 1.2}]
    # R1's O1N end up to O1N's strap, which reaches over it
    lassign $r1_o1n r1_x r1_y
    wire O1N m2 [expr {$r1_x - 0.15}] [expr {$r1_y - 0.15}] [expr {$r1_x + 0.15}] [expr {$y_o1n_strap + 0.15}]
    wire O1N m2 [expr {$r1_x - 0.15}] [expr {$y_o1n_strap - 0.15}] [expr {$o1n_x + 0.15}] [expr {$y_o1n_strap + 0.15}]
    wire O1P m2 [lindex [contacts_of O1P $pair_instances] end] [expr {$y_o1p_strap - 0.15}] [expr {$o1p_x + 0.15}] [expr {$y_o1p_strap + 0.15}]
    wire O1P m2 [expr {$o1p_x - 0.15}] [expr {$y_o1p_strap - 0.15}] [expr {$o1p_x + 0.15}] [expr {$y_turn + 0.15}]
    wire O1P m2 [expr {$o1p_x - 0.15}] [expr {$y_heads - 0.15}] [lindex $r2_o1p 0] [expr {$y_heads + 0.15}]

    #------------------------------------------------------------
    # output stage: M4 at the ends, M3 in the middle, gates down
    #------------------------------------------------------------
    set rail_vssa [expr {$y_turn + 0.6}]
    set out [abba_pair M4 M3 down down]
    set out_instances {}
    foreach unit $out {lappend out_instances [lindex $unit 0]}
    set out_width [finger_width M3]
    # the resistors hang from the top edge over the band above the rail
    set tallest 0.0
    foreach {name odd} {R3 0 R4 0 R5 1 R6 1} {
        set length [lindex [dict get $devices $name] 3]
        set count [expr {int(ceil($length / $resistor_max - 1e-6))}]
        if {$odd && $count % 2 == 0} {incr count}
        set segments($name) $count
        set tallest [expr {max($tallest, [um [expr {$length / $count}]] + 2 * $head_length)}]
    }
    set top_edge [expr {$rail_vssa + 0.8 + $resistor_clearance + $tallest}]
    # The output pair stands at the band's foot, near the first stage, so
    # that O1N and O1P stay short; OUTP and OUTN rise to the resistors'
    # heads along the top edge, where the latch takes them.
    set out_bottom [expr {$rail_vssa + 0.8 + $rail_clearance + 1.4}]
    set out_left [expr {-[packed_width $out] / 2.0}]
    set out_right [pack $out $out_left $out_bottom down]
    set out_top [expr {$out_bottom + $out_width}]
    set y_cs2 [expr {$out_bottom + 0.3}]
    set y_outp [expr {$out_bottom + $out_width / 2.0}]
    set y_outn [expr {$out_top - 0.3}]
    strap CS2 $y_cs2 $out_instances [list [expr {$out_left - 0.9}] [expr {$out_right + 0.9}]]
    well_taps CS2 $out_left $out_right $y_cs2
    name_net CS2 m2 0 $y_cs2
    lassign [strap OUTP $y_outp $out_instances] outp_left outp_right
    strap OUTN $y_outn $out_instances

    # gates: O1P on a Metal1 bar over the middle units; O1N on a Metal2
    # strap joining the end units, clear of O1P's landing under it
    set o1n_units {}
    set o1p_units {}
    foreach instance $out_instances {
        if {[dict get $fets $instance gate] eq "O1N"} {lappend o1n_units $instance} else {lappend o1p_units $instance}
    }
    set o1p_first [lindex [dict get $fets [lindex $o1p_units 0] gates] 0]
    set o1p_last [lindex [dict get $fets [lindex $o1p_units end] gates] 1]
    lassign [dict get $fets [lindex $o1p_units 0] bar] b1 b2
    wire O1P m1 [expr {$o1p_first - 0.13}] $b1 [expr {$o1p_last + 0.13}] $b2
    set o1n_xs {}
    foreach instance $o1n_units {
        set x [gate_middle $instance]
        set y_gate [gate_via $instance $x]
        lappend o1n_xs $x
    }
    wire O1N m2 [expr {[tcl::mathfunc::min {*}$o1n_xs] - 0.2}] [expr {$y_gate - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$o1n_xs] + 0.2}] [expr {$y_gate + 0.15}]
    set y_o1p_land [expr {$y_gate - 0.8}]
    wire O1P m1 [expr {$o1p_last - 0.13}] $y_o1p_land [expr {$o1p_last + 0.13}] $b2
    land O1P $o1p_last $y_o1p_land 0 0.5
    # O1N and O1P come up from the first stage
    set o1n_rise [expr {[tcl::mathfunc::min {*}$o1n_xs] - 0.8}]
    wire O1N m2 [expr {$o1n_rise - 0.15}] [expr {$y_o1n_strap - 0.15}] [expr {$o1n_rise + 0.15}] [expr {$y_gate + 0.15}]
    wire O1N m2 [expr {$o1n_rise - 0.15}] [expr {$y_gate - 0.15}] [tcl::mathfunc::min {*}$o1n_xs] [expr {$y_gate + 0.15}]
    set o1p_rise [expr {[tcl::mathfunc::max {*}$o1n_xs] + 0.8}]
    wire O1P m2 [expr {$o1p_rise - 0.15}] [expr {$y_turn - 0.15}] [expr {$o1p_rise + 0.15}] [expr {$y_o1p_land + 0.15}]
    wire O1P m2 $o1p_last [expr {$y_o1p_land - 0.15}] [expr {$o1p_rise + 0.15}] [expr {$y_o1p_land + 0.15}]
    wire O1P m2 [expr {$o1p_rise - 0.15}] [expr {$y_turn - 0.15}] [expr {$o1p_x + 0.15}] [expr {$y_turn + 0.15}]

    # R3 and R4 beside the output pair, the chains of R5 and R6 beyond,
    # their output ends at the top, level with the output pair's top
    set y_out_heads [expr {$top_edge - 0.19}]
    # an odd count puts TAIL at the bottom of R5's and R6's chains
    foreach {name first side x0} [list \
        R3 OUTN -1 [expr {$out_left - 0.9 - 0.4 - $resistor_clearance}] \
        R4 OUTP 1 [expr {$out_right + 0.9 + 0.4 + $resistor_clearance}] \
        R5 OUTN -1 {} R6 OUTP 1 {}] {
        if {$x0 eq ""} {set x0 $next([expr {$name eq "R5" ? "R3" : "R4"}])}
        set length [lindex [dict get $devices $name] 3]
        set height [expr {[um [expr {$length / $segments($name)}]] + 2 * $head_length}]
        set last [lindex [dict get $devices $name] 1 [expr {[lindex [dict get $devices $name] 1 0] eq $first ? 1 : 0}]]
        lassign [resistor_chain $name $first $last $x0 [expr {$top_edge - $height}] $segments($name) $side $segment_gap] \
            far first_end last_end
        set next($name) [expr {$far + $side * $segment_gap}]
        set far_of($name) $far
        set ends($name) [list $first_end $last_end]
    }
    set end_OUTN [lindex $ends(R5) 0]
    set end_OUTP [lindex $ends(R6) 0]
    set tail_R5 [lindex $ends(R5) 1]
    set tail_R6 [lindex $ends(R6) 1]
    # OUTN up from the middle and left along the heads; OUTP up from the
    # right end and right along them
    set outn_x [lindex [contacts_of OUTN $out_instances] 0]
    wire OUTN m2 [expr {$outn_x - 0.15}] $y_outn [expr {$outn_x + 0.15}] [expr {$y_out_heads + 0.15}]
    wire OUTN m2 [lindex $end_OUTN 0] [expr {$y_out_heads - 0.15}] [expr {$outn_x + 0.15}] [expr {$y_out_heads + 0.15}]
    set outp_x [lindex [contacts_of OUTP $out_instances] end]
    wire OUTP m2 [expr {$outp_x - 0.15}] $y_outp [expr {$outp_x + 0.15}] [expr {$y_out_heads + 0.15}]
    wire OUTP m2 [expr {$outp_x - 0.15}] [expr {$y_out_heads - 0.15}] [lindex $end_OUTP 0] [expr {$y_out_heads + 0.15}]
    # R3's and R5's OUTN ends are joined by the strap above; so are R4's and R6's

    # CS2 down to MTAIL2 on Metal3
    set cs2_x [lindex [contacts_of CS2 MTAIL2] 0]
    hop CS2 [list [list $cs2_x $y_cs2] [list $cs2_x $y_cs]]

    # TAIL from the chains' bottoms down the sides to the tail row's ends
    foreach {name end_x} [list R5 $tail_left R6 $tail_right] {
        lassign [set tail_$name] x y
        set edge [expr {$x + ($name eq "R5" ? -0.8 : 0.8)}]
        wire TAIL m2 [expr {min($x, $edge) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $edge) + 0.15}] [expr {$y + 0.15}]
        wire TAIL m2 [expr {$edge - 0.15}] [expr {$y_tail - 0.15}] [expr {$edge + 0.15}] [expr {$y + 0.15}]
        wire TAIL m2 [expr {min($edge, $end_x)}] [expr {$y_tail - 0.15}] [expr {max($edge, $end_x)}] [expr {$y_tail + 0.15}]
    }

    #------------------------------------------------------------
    # rails and wells
    #------------------------------------------------------------
    set x_low [expr {min($far_of(R5), $tail_left, [dict get $fets [lindex $tail_instances 0] x]) - 1.6}]
    set x_high [expr {max($far_of(R6), $tail_right, [dict get $fets [lindex $tail_instances end] right]) + 1.6}]
    rail VDDA [expr {[dict get $fets [lindex $tail_instances 0] x] - 0.3}] \
        [expr {[dict get $fets [lindex $tail_instances end] right] + 0.3}] $rail_vdda
    to_rail VDDA [expr {$rail_vdda + 0.4}] $tail_instances
    rail VSSA $x_low $x_high $rail_vssa
    # resistors' VSSA ends to the rail
    foreach end [list $r1_vssa $r2_vssa [lindex $ends(R3) 1] [lindex $ends(R4) 1]] {
        lassign $end x y
        wire VSSA m1 [expr {$x - 0.2}] [expr {min($y, $rail_vssa + 0.4)}] [expr {$x + 0.2}] [expr {max($y, $rail_vssa + 0.4)}]
    }
    rect nwell [expr {[dict get $fets [lindex $tail_instances 0] x] - 0.6}] [expr {$t_low - 0.5}] \
        [expr {[dict get $fets [lindex $tail_instances end] right] + 0.6}] [expr {$rail_vdda + 1.1}]
    rect nwell [expr {$pair_left - 1.6}] [expr {$in_bottom - 0.5}] [expr {$pair_right + 1.6}] [expr {$in_top + 0.5}]
    rect nwell [expr {$out_left - 1.6}] [expr {$out_bottom - 0.5}] [expr {$out_right + 1.6}] [expr {$out_top + 0.5}]
    finish_comparator tadc_preamp

    # ports
    set extent {}
    foreach {net layer x y} [list INP m2 $inp_x $inp_y INN m2 $inn_x $inn_y \
            VBP m2 $vbp_x $vbp_y PD m2 [expr {($pd_left + $pd_right) / 2.0}] [expr {$y_pd - 0.15}] \
            OUTP m2 $outp_x $y_out_heads OUTN m2 $outn_x $y_out_heads \
            VDDA m1 [expr {[dict get $fets [lindex $tail_instances 0] x]}] [expr {$rail_vdda + 0.4}] \
            VSSA m1 [expr {$x_low + 0.4}] [expr {$rail_vssa + 0.4}]] {
        pin $net $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] \
            [expr {[lsearch $preamp_ports $net] + 1}]
        dict set extent $net [list $x $y]
    }
    dict set extent box [list $x_low [expr {$y_pd - 0.6}] $x_high $top_edge]
    return $extent
}
