# tadc clock gate layout
#
# Draws tadc_clkgate, a NOR of CLK and PD, by placement about the axis
# x = 0. The PMOS row is one diffusion that mirrors about the axis:
# MCLKP's fingers share LCLK in the middle, MPD's stand at both ends and
# share STACK with them. Under it MCLKN and MPDN share LCLK. Bottom to
# top: VSSA rail, NMOS row (gates up), channel, PMOS row (gates down),
# VDDX rail. LCLK leaves on Metal3 from the axis, CLK and PD arrive on
# Metal3 at its sides.
# Sourced by layout/tadc_core.tcl, whose helpers it uses.

set clkgate_ports {CLK PD LCLK VDDX VDDA VSSA}
set clkgate_channel 2.2

proc draw_clkgate {} {
    global devices fets partner clkgate_ports clkgate_channel rail_clearance diffusion_gap
    set partner {}

    # PMOS row: MPD split in two halves about MCLKP, when it can be
    set ng_pd [lindex [dict get $devices MPD] 4]
    set clkp [list MCLKP MCLKP [run MCLKP STACK LCLK]]
    if {$ng_pd % 2 == 0} {
        set half [lreverse [alternate STACK VDDX [expr {$ng_pd / 2}]]]
        set p_units [list [list MPD_0 MPD $half] $clkp [list MPD_1 MPD [lreverse $half]]]
    } else {
        set p_units [list [list MPD MPD [lreverse [run MPD STACK VDDX]]] $clkp]
    }
    set n_units [list [list MCLKN MCLKN [run MCLKN VSSA LCLK]] [list MPDN MPDN [run MPDN LCLK VSSA]]]
    set n_top [tcl::mathfunc::max [finger_width MCLKN] [finger_width MPDN]]
    set p_bottom [expr {$n_top + $clkgate_channel}]
    # each row centred on its LCLK contact nearest the axis
    foreach {units edge side} [list $p_units $p_bottom down $n_units $n_top up] {
        set width [packed_width $units]
        pack $units [expr {-$width / 2.0}] $edge $side
    }
    set p_instances {}
    foreach unit $p_units {lappend p_instances [lindex $unit 0]}
    set shift [expr {-[lindex [contacts_of LCLK MCLKP] 0]}]
    if {abs($shift) > 1e-6} {
        puts stderr "layout: tadc_clkgate: MCLKP's LCLK is off the axis by $shift"
    }
    lassign [row_span $p_instances] p_low p_high
    lassign [row_span {MCLKN MPDN}] n_low n_high

    # LCLK: straps over both rows, joined on Metal3 up the axis
    set lclk_x [lindex [contacts_of LCLK MPDN] 0]
    set y_n [expr {$n_top - [inner_lane {MCLKN MPDN}]}]
    set y_p [expr {$p_bottom + [inner_lane $p_instances]}]
    strap LCLK $y_n {MCLKN MPDN}
    strap LCLK $y_p MCLKP $lclk_x
    foreach y [list $y_n $y_p] {cut via2 $lclk_x $y}
    wire LCLK m3 [expr {$lclk_x - 0.15}] [expr {$y_n - 0.15}] [expr {$lclk_x + 0.15}] [expr {$y_p + 0.15}]
    # STACK: MPD's halves share it with MCLKP, joined by a strap deeper
    # in the row than LCLK's
    set y_stack [expr {$y_p + 0.7}]
    strap STACK $y_stack $p_instances
    name_net STACK m2 [lindex [contacts_of STACK $p_instances] 0] $y_stack

    # CLK: MCLKP's gates join MCLKN's; the input lands left of the join
    set clk_x [gate_middle MCLKN]
    join_gates MCLKN MCLKP $clk_x
    set y_clk [expr {$n_top + 0.95}]
    set clk_in [land CLK $clk_x $y_clk -0.3 0.5]
    cut via2 $clk_in $y_clk
    # PD: MPD's gates on a Metal2 strap along the PMOS gates, on to MPDN's
    set pd_xs {}
    foreach instance $p_instances {
        if {[dict get $fets $instance gate] eq "PD"} {
            set x [gate_middle $instance]
            set y_pd [gate_via $instance $x]
            lappend pd_xs $x
        }
    }
    set pd_right [tcl::mathfunc::max {*}$pd_xs]
    join_gates MPDN [lindex $p_instances end] $pd_right
    set pd_in [expr {$pd_right + 0.6}]
    wire PD m2 [expr {[tcl::mathfunc::min {*}$pd_xs] - 0.2}] [expr {$y_pd - 0.15}] [expr {$pd_in + 0.15}] [expr {$y_pd + 0.15}]
    cut via2 $pd_in $y_pd

    # rails and well
    set x_low 1e9
    set x_high -1e9
    dict for {instance fet} $fets {
        set x_low [expr {min($x_low, [dict get $fet x])}]
        set x_high [expr {max($x_high, [dict get $fet right])}]
    }
    set x_low [expr {min($x_low - 0.6, $clk_in - 0.6)}]
    set x_high [expr {max($x_high + 0.6, $pd_in + 0.6)}]
    set rail_low [expr {$n_low - $rail_clearance - 0.8}]
    set rail_high [expr {$p_high + $rail_clearance}]
    rail VSSA $x_low $x_high $rail_low
    rail VDDX $x_low $x_high $rail_high
    to_rail VSSA [expr {$rail_low + 0.4}] {MCLKN MPDN}
    to_rail VDDX [expr {$rail_high + 0.4}] $p_instances
    rect nwell [expr {$x_low - 0.3}] [expr {$p_low - 0.5}] [expr {$x_high + 0.3}] [expr {$rail_high + 1.1}]
    finish_comparator tadc_clkgate

    # ports: supplies at the rails' left ends, CLK and PD as Metal3 pads
    set extent {}
    foreach {net layer x1 y1 x2 y2} [list \
        CLK m3 [expr {$clk_in - 0.15}] [expr {$y_clk - 0.25}] [expr {$clk_in + 0.15}] [expr {$y_clk + 0.25}] \
        PD m3 [expr {$pd_in - 0.15}] [expr {$y_pd - 0.25}] [expr {$pd_in + 0.15}] [expr {$y_pd + 0.25}] \
        LCLK m3 [expr {$lclk_x - 0.15}] [expr {$y_n - 0.15}] [expr {$lclk_x + 0.15}] [expr {$y_p + 0.15}] \
        VSSA m1 $x_low $rail_low [expr {$x_low + 0.8}] [expr {$rail_low + 0.8}] \
        VDDX m1 $x_low $rail_high [expr {$x_low + 0.8}] [expr {$rail_high + 0.8}]] {
        if {$layer eq "m3"} {wire $net m3 $x1 $y1 $x2 $y2}
        pin $net $layer $x1 $y1 $x2 $y2 [expr {[lsearch $clkgate_ports $net] + 1}]
        dict set extent $net [list $x1 $y1 $x2 $y2]
    }
    dict set extent box [list [expr {$x_low - 0.3}] $rail_low [expr {$x_high + 0.3}] [expr {$rail_high + 1.1}]]
    return $extent
}
