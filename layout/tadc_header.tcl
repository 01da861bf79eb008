# tadc_header layout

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
