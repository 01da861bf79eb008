# tadc latch layout
#
# Draws tadc_latch by placement about the axis x = 0: the A side (DN,
# OUTA, RST, RSTB, CMPB) at the left mirrors the B side at the right.
# Bottom to top:
#   VDDA rail
#   first stage: PMOS row (tail, input pair, kickback devices, clock
#     driver), gate channel, NMOS row (reset devices, clock driver)
#   VSSA rail
#   second stage and first inverters: NMOS row, gate channel, PMOS row
#   VDDA rail
#   SR stage and second inverters: PMOS row, gate channel, NMOS row
#   VSSA rail
# The supplies' columns stand at the left edge, LCLK enters at the right.
# Sourced by layout/tadc_core.tcl, whose helpers it uses.

# the two sides' names
set latch_sides {
    MR1 MR2 MHA MHB MNA MNB MPA MPB MI2N MI1N MI2P MI1P MI4N MI3N MI4P MI3P
    MQB1 MQ1 MQB2 MQ2 MQB3 MQ3 MQB4 MQ4 MIN1 MIN2 MK1 MK2
    DN DP OUTA OUTB RST SET RSTB SETB CMPB CMP NQB NQ INP INN
}
set latch_ports {INP INN LCLK CMP CMPB VDDA VSSA}
# Contact coverage of the widest fingers: the generator centres shorter
# contact columns on them, which couple less to their neighbours.
set latch_coverage {MIN1 50 MIN2 50 MT1 50 MCLKP 50 MNA 50 MNB 50 MPA 60 MPB 60 MHA 40 MHB 40}

# distances between facing rows' diffusions, and from rows to rails
set first_channel 2.0
set second_channel 2.1
set rail_clearance 0.5
# level of the cross-couplings above a channel's lower row; each pair
# crosses there, one strap on Metal2 and the other on Metal3
set cross_level 0.95











# The other strap of a cross-coupling, on Metal3 at height y from the
# net's Metal2 wire at x_from, rising to land on the gate bar of instance
# beside its gate at gate_x, off it by land: the other strap's Metal2
# runs at y, so the Metal2 pad of this one's vias sits on the bar.
proc cross_over {net x_from instance gate_x land y} {
    global fets
    lassign [dict get $fets $instance bar] b1 b2
    set x_via [expr {$gate_x + $land}]
    set y_via [expr {($b1 + $b2) / 2.0}]
    wire $net m1 [expr {min($gate_x, $x_via) - 0.15}] $b1 [expr {max($gate_x, $x_via) + 0.15}] $b2
    cut via1 $x_via $y_via
    cut via2 $x_via $y_via
    wire $net m2 [expr {$x_via - 0.2}] [expr {$y_via - 0.2}] [expr {$x_via + 0.2}] [expr {$y_via + 0.2}]
    cut via2 $x_from $y
    wire $net m3 [expr {min($x_from, $x_via) - 0.15}] [expr {$y - 0.15}] [expr {max($x_from, $x_via) + 0.15}] [expr {$y + 0.15}]
    wire $net m3 [expr {$x_via - 0.15}] [expr {min($y, $y_via) - 0.15}] [expr {$x_via + 0.15}] [expr {max($y, $y_via) + 0.15}]
}

proc draw_latch {} {
    global devices fets partner latch_sides latch_ports first_channel second_channel rail_clearance
    global diffusion_gap contact_edge cross_level coverage latch_coverage
    set coverage $latch_coverage
    set partner {}
    foreach {a b} $latch_sides {
        dict set partner $a $b
        dict set partner $b $a
    }

    #------------------------------------------------------------
    # first stage
    #------------------------------------------------------------
    # PMOS row, gates up: MT1, the input pair about the axis, MK2 over MK1
    # in one column (MK1's gates down on the INP bar), MCLKP
    set pair [abba_pair MIN1 MIN2]
    set pair_units {}
    foreach unit $pair {lappend pair_units [lindex $unit 0]}
    set top 0.0
    set pair_left [expr {-[packed_width $pair] / 2.0}]
    set pair_right [pack $pair $pair_left $top up]
    set pair_bottom [expr {$top - [finger_width MIN1]}]
    set mt1 [list MT1 MT1 [run MT1 VDDA TAIL1]]
    pack [list $mt1] [expr {$pair_left - $diffusion_gap - [unit_width $mt1]}] $top up
    set mk_x [expr {$pair_right + $diffusion_gap}]
    fet MK2 MK2 $mk_x [expr {$top - [finger_width MK2]}] up [run MK2 LCLK LCLK]
    fet MK1 MK1 $mk_x $pair_bottom down [run MK1 LCLK LCLK]
    set mk_right [expr {max([dict get $fets MK2 right], [dict get $fets MK1 right])}]
    # LCLK rises from MK2 between the column and MCLKP
    set lclk_rise [expr {$mk_right + 0.3}]
    set mclkp [list MCLKP MCLKP [run MCLKP VDDA LCLKB]]
    pack [list $mclkp] [expr {$lclk_rise + 0.15 + 0.21 + 0.1}] $top up
    set p1 [concat MT1 $pair_units MK2 MK1 MCLKP]
    lassign [row_span $p1] p1_low p1_high

    # the pair's drain contacts at its ends
    set dn_x [lindex [dict get $fets [lindex $pair_units 0] xs] 0]
    set dp_x [lindex [dict get $fets [lindex $pair_units end] xs] end]

    # NMOS row, gates down: MR1 under the pair's DN end, MR2 under its DP
    # end, MCLKN under MCLKP
    set bottom [expr {$p1_high + $first_channel}]
    set mr1 [list MR1 MR1 [run MR1 DN VSSA]]
    set mr2 [list MR2 MR2 [run MR2 VSSA DP]]
    set mclkn [list MCLKN MCLKN [run MCLKN VSSA LCLKB]]
    pack [list $mr1] [expr {$dn_x - $contact_edge}] $bottom down
    pack [list $mr2] [expr {$dp_x + $contact_edge - [unit_width $mr2]}] $bottom down
    set middle [expr {([dict get $fets MCLKP x] + [dict get $fets MCLKP right]) / 2.0}]
    pack [list $mclkn] [expr {$middle - [unit_width $mclkn] / 2.0}] $bottom down
    lassign [row_span {MR1 MR2 MCLKN}] n1_low n1_high

    # straps over the pair: DN low, TAIL1 in the middle, DP high, so that
    # each drain has TAIL1 on one side; DN and DP leave upwards at the
    # pair's ends, TAIL1 downwards past the DN strap's end to MT1
    set y_dn [lane_near $pair_units -1e9]
    set y_dp [lane_near $pair_units 1e9]
    set y_tail [expr {($y_dn + $y_dp) / 2.0}]
    set y_n1 [lane_near {MR1 MR2 MCLKN} [expr {$bottom + 0.3}]]
    output DN $dn_x $y_dn $y_n1 $pair_units MR1
    output DP $dp_x $y_dp $y_n1 $pair_units MR2
    name_net DN m2 $dn_x $y_dn
    name_net DP m2 $dp_x $y_dp
    strap TAIL1 $y_tail $pair_units
    set tail_x [lindex [contacts_of TAIL1 $pair_units] end]
    set y_under [expr {$pair_bottom - 0.75}]
    set mt1_tail [contacts_of TAIL1 MT1]
    set y_mt1 [lane_near MT1 $top]
    strap TAIL1 $y_mt1 MT1
    wire TAIL1 m2 [expr {$tail_x - 0.15}] [expr {$y_under - 0.15}] [expr {$tail_x + 0.15}] $y_tail
    wire TAIL1 m2 [expr {[lindex $mt1_tail 0] - 0.15}] [expr {$y_under - 0.15}] [expr {$tail_x + 0.15}] [expr {$y_under + 0.15}]
    foreach x $mt1_tail {
        wire TAIL1 m2 [expr {$x - 0.15}] [expr {$y_under - 0.15}] [expr {$x + 0.15}] $y_mt1
    }
    name_net TAIL1 m2 $tail_x $y_tail

    # MK2 and MK1 share LCLK by Metal1 up the column
    set mk2_y [dict get $fets MK2 y]
    set mk1_top [expr {[dict get $fets MK1 y] + [finger_width MK1]}]
    foreach x [contacts_of LCLK MK2] {
        wire LCLK m1 [expr {$x - 0.13}] [expr {$mk1_top - 0.07}] [expr {$x + 0.13}] [expr {$mk2_y + 0.07}]
    }
    set y_mk [lane_near MK2 $top]
    strap LCLK $y_mk MK2 $lclk_rise

    # LCLKB: the clock driver's output down the channel at its middle
    # contact, and a Metal1 line along the channel from MT1's gates to the
    # reset devices' gates and to that contact
    set clkb_x [lindex [contacts_of LCLKB MCLKP] 0]
    set y_clkp [lane_near MCLKP $top]
    output LCLKB $clkb_x $y_clkp $y_n1 MCLKP MCLKN
    name_net LCLKB m2 $clkb_x $y_clkp
    set y_clkb [expr {($p1_high + $bottom) / 2.0}]
    set mt1_gate [gate_middle MT1]
    wire LCLKB m1 [expr {$mt1_gate - 0.13}] [expr {$y_clkb - 0.13}] [expr {$clkb_x + 0.15}] [expr {$y_clkb + 0.13}]
    wire LCLKB m1 [expr {$mt1_gate - 0.13}] [lindex [dict get $fets MT1 bar] 0] [expr {$mt1_gate + 0.13}] $y_clkb
    foreach instance {MR1 MR2} {
        set x [gate_middle $instance]
        wire LCLKB m1 [expr {$x - 0.13}] $y_clkb [expr {$x + 0.13}] [lindex [dict get $fets $instance bar] 1]
    }
    cut via1 $clkb_x $y_clkb

    # INP bar under the pair on to MK1, INN bar over it on to MK2
    foreach {net first last} {INP MIN1_0 MK1 INN MIN2_1 MK2} {
        lassign [dict get $fets $first bar] b1 b2
        set x1 [lindex [dict get $fets $first gates] 0]
        set x2 [lindex [dict get $fets $last gates] end]
        wire $net m1 [expr {$x1 - 0.13}] $b1 [expr {$x2 + 0.13}] $b2
    }
    set inp_x [gate_middle MK1]
    set inp_y [gate_via MK1 $inp_x]
    set inn_x [gate_middle MK2]
    set inn_y [gate_via MK2 $inn_x]
    cut via2 $inn_x $inn_y
    wire INN m3 [expr {$inn_x - 0.15}] [expr {$inn_y - 0.35}] [expr {$inn_x + 0.15}] [expr {$inn_y + 0.15}]

    # LCLK: the clock driver's gates join right of its output
    set lclk_x [expr {[lindex [dict get $fets MCLKP gates] 1] + 0.4}]
    join_gates MCLKP MCLKN $lclk_x

    #------------------------------------------------------------
    # second stage
    #------------------------------------------------------------
    set n2_width [tcl::mathfunc::max [finger_width MT2] [finger_width MNB] [finger_width MI1N]]
    set n2_top [expr {$n1_high + 2 * $rail_clearance + 0.8 + $n2_width}]
    set p2_bottom [expr {$n2_top + $second_channel}]

    # PMOS row, gates down: MPB, MHB, MI1P outward from the axis; the
    # NMOS row under it: MT2 on the axis, MNB under MPB, MI1N under MI1P,
    # each with its output between its fingers. Where an NMOS cannot
    # reach its partner, the PMOS row moves out.
    set mt2 [list MT2 MT2 [run MT2 VSSA TAIL2]]
    set mnb [list MNB MNB [run MNB TAIL2 OUTB]]
    set mi1n [list MI1N MI1N [run MI1N VSSA SET]]
    set p2_right [list [list MPB MPB [run MPB VDDA OUTB]] [list MHB MHB [run MHB VDDA OUTB]] \
        [list MI1P MI1P [run MI1P VDDA SET]]]
    set start [expr {$diffusion_gap / 2.0}]
    set mpb_half [expr {[unit_width [lindex $p2_right 0]] / 2.0}]
    set mnb_x [expr {max($start + $mpb_half - [unit_width $mnb] / 2.0, [unit_width $mt2] / 2.0 + $diffusion_gap)}]
    set start [expr {$mnb_x + [unit_width $mnb] / 2.0 - $mpb_half}]
    set placed [follow $p2_right {- - -} $start]
    draw_placed [concat [mirror_placed $placed] $placed] $p2_bottom down
    set mi1n_x [expr {max($mnb_x + [unit_width $mnb] + $diffusion_gap, [gate_middle MI1P] - [unit_width $mi1n] / 2.0)}]
    set placed [list [list $mnb $mnb_x] [list $mi1n $mi1n_x]]
    draw_placed [concat [mirror_placed $placed] [list [list $mt2 [expr {-[unit_width $mt2] / 2.0}]]] $placed] $n2_top up
    lassign [row_span {MT2 MNA MNB MI1N MI2N}] n2_low n2_high
    lassign [row_span {MPA MPB MHA MHB MI1P MI2P}] p2_low p2_high

    # outputs near the channel; TAIL2 deeper, under them
    set y_n2 [lane_near MNB $n2_top]
    set y_tail2 [lane_near {MNA MT2 MNB} [expr {$y_n2 - 0.61}]]
    set y_p2 [lane_near {MPB MHB} $p2_bottom]
    set y_in_n [lane_near MI1N $n2_top]
    set y_in_p [lane_near MI1P $p2_bottom]
    strap TAIL2 $y_tail2 {MNA MT2 MNB}
    name_net TAIL2 m2 [lindex [contacts_of TAIL2 MT2] 0] $y_tail2
    foreach {out in mn mp mh mi_n mi_p} {
        OUTA RST MNA MPA MHA MI2N MI2P
        OUTB SET MNB MPB MHB MI1N MI1P
    } {
        # each output crosses the channel between its NMOS's fingers, each
        # inverter's output between the inverter's
        set out_x [middle_contact $out $mn]
        output $out $out_x $y_n2 $y_p2 $mn [list $mp $mh]
        name_net $out m2 $out_x $y_n2
        set in_x [middle_contact $in $mi_n]
        output $in $in_x $y_in_n $y_in_p $mi_n $mi_p
        name_net $in m2 $in_x $y_in_n
        set out_of($out) $out_x
        set in_of($in) $in_x
        # gates join where their input lands
        join_gates $mn $mp [lindex [gate_toward $mn inner] 0]
        join_gates $mi_n $mi_p [lindex [gate_toward $mi_n inner] 0]
        # each output on to its inverter's gates
        lassign [gate_toward $mi_n inner] x dir
        cross $out $out_x $x [expr {$n2_top + $cross_level}] [expr {$dir * 0.3}]
    }
    # the cross-coupling: OUTA on Metal2 to MNB's gates, OUTB on Metal3
    # over it to MPA's
    lassign [gate_toward MNB inner] x dir
    cross OUTA $out_of(OUTA) $x [expr {$n2_top + $cross_level}] [expr {$dir * 0.3}]
    lassign [gate_toward MPA inner] x dir
    cross_over OUTB $out_of(OUTB) MPA $x [expr {$dir * 0.32}] [expr {$n2_top + $cross_level}]

    #------------------------------------------------------------
    # SR stage
    #------------------------------------------------------------
    set rail2 [expr {$p2_high + $rail_clearance}]
    set p3_width [tcl::mathfunc::max [finger_width MQ1] [finger_width MQ2] [finger_width MI3P]]
    set p3_top [expr {$rail2 + 0.8 + $rail_clearance + $p3_width}]
    set n3_bottom [expr {$p3_top + $second_channel}]
    # NMOS row, gates down: MQ4 on the axis side, sharing VSSA with MQB4,
    # then MQ3 with CMP between its fingers, then MI3N; the PMOS row,
    # gates up, each under its NMOS partner
    set n3_right [list [list MQ4 MQ4 [run MQ4 VSSA NQ]] [list MQ3 MQ3 [run MQ3 NQ CMP]] \
        [list MI3N MI3N [run MI3N VSSA SETB]]]
    set n3 [concat [mirror_units $n3_right] $n3_right]
    pack $n3 [expr {-[packed_width $n3] / 2.0}] $n3_bottom down
    set p3_right [list [list MQ2 MQ2 [run MQ2 VDDA CMP]] [list MQ1 MQ1 [run MQ1 VDDA CMP]] \
        [list MI3P MI3P [run MI3P VDDA SETB]]]
    set placed [follow $p3_right {MQ4 MQ3 MI3N} [expr {$diffusion_gap / 2.0}]]
    draw_placed [concat [mirror_placed $placed] $placed] $p3_top up
    lassign [row_span {MQ1 MQ2 MQB1 MQB2 MI3P MI4P}] p3_low p3_high
    lassign [row_span {MQ3 MQ4 MQB3 MQB4 MI3N MI4N}] n3_low n3_high

    set y_p3 [expr {$p3_top - [inner_lane {MQ1 MQ2 MI3P}]}]
    set y_n3 [expr {$n3_bottom + [inner_lane {MQ3 MQ4 MI3N}]}]
    set y_node [expr {$y_n3 + 0.65}]
    foreach {q b node m1 m2 m3 m4 mi_n mi_p} {
        CMPB RSTB NQB MQB1 MQB2 MQB3 MQB4 MI4N MI4P
        CMP SETB NQ MQ1 MQ2 MQ3 MQ4 MI3N MI3P
    } {
        # the output crosses the channel between the upper NMOS's fingers
        set q_x [middle_contact $q $m3]
        output $q $q_x $y_n3 $y_p3 $m3 [list $m1 $m2]
        if {$q ne "CMPB"} {name_net $q m2 $q_x $y_p3}
        # the series node
        strap $node $y_node [list $m4 $m3]
        name_net $node m2 [middle_contact $node $m4] $y_node
        set b_x [middle_contact $b $mi_n]
        output $b $b_x $y_n3 $y_p3 $mi_n $mi_p
        name_net $b m2 $b_x $y_p3
        set q_of($q) $q_x
        set b_of($b) $b_x
        # gates join at their outer ends, where the inputs land
        foreach {n p} [list $m4 $m2 $m3 $m1 $mi_n $mi_p] {join_gates $n $p [lindex [gate_toward $n outer] 0]}
        # the inverter's output on to the NAND's gates
        lassign [gate_toward $m3 outer] x dir
        cross $b $b_x $x [expr {$p3_top + $cross_level}] [expr {$dir * 0.3}]
    }
    lassign [gate_toward MQ4 outer] x dir
    cross CMPB $q_of(CMPB) $x [expr {$p3_top + $cross_level}] [expr {$dir * 0.3}]
    lassign [gate_toward MQB4 outer] x dir
    cross_over CMP $q_of(CMP) MQB4 $x [expr {$dir * 0.3}] [expr {$p3_top + $cross_level}]

    #------------------------------------------------------------
    # rails, columns and wells
    #------------------------------------------------------------
    set x_low 1e9
    set x_high -1e9
    dict for {instance fet} $fets {
        set x_low [expr {min($x_low, [dict get $fet x])}]
        set x_high [expr {max($x_high, [dict get $fet right])}]
    }
    set x_low [expr {$x_low - 0.6}]
    set x_high [expr {$x_high + 0.6}]
    set rail0 [expr {$p1_low - 2.0}]
    set rail1 [expr {$n1_high + $rail_clearance}]
    set rail3 [expr {$n3_high + $rail_clearance}]
    set cell_top [expr {$rail3 + 0.8}]
    # columns at the left edge: VSSA outermost
    set vssa_column [list [expr {$x_low - 2.2}] [expr {$x_low - 1.6}]]
    set vdda_column [list [expr {$x_low - 1.2}] [expr {$x_low - 0.6}]]
    foreach {net y column} [list VDDA $rail0 $vdda_column VSSA $rail1 $vssa_column \
            VDDA $rail2 $vdda_column VSSA $rail3 $vssa_column] {
        rail $net $x_low $x_high $y
        lassign $column c1 c2
        wire $net m1 $c1 $y $x_low [expr {$y + 0.8}]
        rail_to_column [expr {($c1 + $c2) / 2.0}] [expr {$y + 0.4}]
    }
    lassign $vssa_column c1 c2
    wire VSSA m3 $c1 [expr {$rail1 + 0.1}] $c2 $cell_top
    lassign $vdda_column c1 c2
    wire VDDA m3 $c1 [expr {$rail0 + 0.1}] $c2 $cell_top
    to_rail VDDA [expr {$rail0 + 0.4}] {MT1 MCLKP}
    to_rail VSSA [expr {$rail1 + 0.4}] {MR1 MR2 MCLKN MT2 MI1N MI2N}
    to_rail VDDA [expr {$rail2 + 0.4}] {MPA MPB MHA MHB MI1P MI2P MQ1 MQ2 MQB1 MQB2 MI3P MI4P}
    to_rail VSSA [expr {$rail3 + 0.4}] {MQ3 MQ4 MQB3 MQB4 MI3N MI4N}
    rect nwell [expr {$x_low - 0.3}] [expr {$rail0 - 0.3}] [expr {$x_high + 0.3}] [expr {$p1_high + 0.5}]
    rect nwell [expr {$x_low - 0.3}] [expr {$p2_low - 0.5}] [expr {$x_high + 0.3}] [expr {$p3_high + 0.5}]

    #------------------------------------------------------------
    # hops between the stages
    #------------------------------------------------------------
    # DN and DP up to MHA's and MHB's gates
    foreach {net x mh} [list DN $dn_x MHA DP $dp_x MHB] {
        set gate_x [lindex [gate_toward $mh outer] 0]
        set gate_y [gate_via $mh $gate_x]
        hop $net [list [list $x $y_n1] [list $gate_x $y_n1] [list $gate_x $gate_y]]
    }
    # RST and SET up to MI4's and MI3's gates, landing outside them
    set y_land [expr {$p3_top + $cross_level}]
    foreach {net mi} {RST MI4N SET MI3N} {
        lassign [gate_toward $mi outer] x dir
        set x [land $net $x $y_land [expr {$dir * 0.3}] 0.5]
        hop $net [list [list $in_of($net) $y_in_p] [list $in_of($net) $y_land] [list $x $y_land]]
    }
    # LCLK: a Metal3 spine along the first channel, from the right edge
    # to the axis and up to MT2's gates, with drops to MK2's strap and to
    # the clock driver's gates
    set mt2_y [gate_via MT2 0]
    set lclk_end [expr {$x_high + 0.5}]
    wire LCLK m3 -0.15 [expr {$y_clkb - 0.15}] $lclk_end [expr {$y_clkb + 0.15}]
    wire LCLK m3 -0.15 [expr {$y_clkb - 0.15}] 0.15 [expr {$mt2_y + 0.15}]
    cut via2 0 $mt2_y
    wire LCLK m2 $lclk_rise [expr {$y_mk - 0.15}] [expr {$lclk_rise + 0.3}] [expr {$y_clkb + 0.15}]
    cut via2 [expr {$lclk_rise + 0.15}] $y_clkb
    set x [land LCLK $lclk_x $y_clkb 0 0.5]
    cut via2 $x $y_clkb
    # CMP up to the top edge
    set q $q_of(CMP)
    cut via2 $q $y_n3
    wire CMP m3 [expr {$q - 0.15}] [expr {$y_n3 - 0.15}] [expr {$q + 0.15}] $cell_top

    finish_comparator tadc_latch

    # ports
    set extent {}
    foreach {net layer x1 y1 x2 y2} [list \
        INP m2 [expr {$inp_x - 0.15}] [expr {$inp_y - 0.15}] [expr {$inp_x + 0.15}] [expr {$inp_y + 0.15}] \
        INN m2 [expr {$inn_x - 0.15}] [expr {$inn_y - 0.15}] [expr {$inn_x + 0.15}] [expr {$inn_y + 0.15}] \
        LCLK m3 [expr {$lclk_end - 0.3}] [expr {$y_clkb - 0.15}] $lclk_end [expr {$y_clkb + 0.15}] \
        CMP m3 [expr {$q - 0.15}] [expr {$cell_top - 0.3}] [expr {$q + 0.15}] $cell_top \
        CMPB m2 [expr {$q_of(CMPB) - 0.15}] [expr {$y_p3 - 0.15}] [expr {$q_of(CMPB) + 0.15}] [expr {$y_p3 + 0.15}] \
        VDDA m3 [lindex $vdda_column 0] [expr {$cell_top - 0.3}] [lindex $vdda_column 1] $cell_top \
        VSSA m3 [lindex $vssa_column 0] [expr {$cell_top - 0.3}] [lindex $vssa_column 1] $cell_top] {
        pin $net $layer $x1 $y1 $x2 $y2 [expr {[lsearch $latch_ports $net] + 1}]
        dict set extent $net [list $x1 $y1 $x2 $y2]
    }
    dict set extent box [list [lindex $vssa_column 0] [expr {$rail0 - 0.3}] $lclk_end $cell_top]
    return $extent
}
