namespace eval ::cell::kv_tspc_dff_1 {
    variable name kv_tspc_dff_1

    # Widths and length in um: the only place a size is typed.
    variable sizes {
        wn_clk  0.70   wp_clk  1.00
        wn_read 0.525  wp_read 0.75
        wn_hold 0.525  wp_hold 0.75
        wn_out  0.70   wp_out  1.20
        l       0.13
    }

    # Ports in the subcircuit's order: name direction use. Q_N gives the 4/5 its
    # complements, so that no inverter sits in its loop.
    variable ports {
        {CLK input  signal}
        {D   input  signal}
        {Q   output signal}
        {Q_N output signal}
        {VDD inout  power}
        {VSS inout  ground}
    }

    # What Liberty and the Verilog model state. No reset: at power-up s (and so Q) is unknown.
    variable function {
        kind        ff
        clocked_on  CLK
        next_state  D
        outputs     {Q IQ Q_N IQN}
    }

    # The hand-written subcircuit; ${key} is replaced from sizes.
    variable spice {
.subckt kv_tspc_dff_1 CLK D Q Q_N VDD VSS
* stage 1: x = !D while CLK is low
XMP1 a1 D VDD VDD sg13_lv_pmos w=${wp_read}u l=${l}u
XMP2 x CLK a1 VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN1 x D VSS VSS sg13_lv_nmos w=${wn_read}u l=${l}u
* stage 2: y precharged while CLK is low, y = !x after the rising edge
XMP3 y CLK VDD VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN2 y x b1 VSS sg13_lv_nmos w=${wn_read}u l=${l}u
XMN3 b1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* stage 3: s = !y while CLK is high; s holds the state while CLK is low
XMP4 s y VDD VDD sg13_lv_pmos w=${wp_hold}u l=${l}u
XMN4 s y c1 VSS sg13_lv_nmos w=${wn_hold}u l=${l}u
XMN5 c1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* outputs
XMP5 Q s VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN6 Q s VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
XMP6 Q_N Q VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN7 Q_N Q VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
.ends
}
}

# The layout, 12 sites wide. Columns left to right, p row over n row:
#   p: [VDD] D (a1) CLK [x]        [y] CLK [VDD] y [s]   [Q] s [VDD] Q [Q_N]
#   n: [VSS] D [x]  [y] x (b1) CLK [VSS] CLK (c1) y [s]   [Q] s [VSS] Q [Q_N]
# [ ] contacted, ( ) uncontacted. CLK joins the p-only gate to the shared column by a
# GatPoly bus along the top of the p row, and the n-only gate by a link in the channel.
# x reaches its gate in the gap of the p row, so that it never crosses y in the channel.
proc ::cell::kv_tspc_dff_1::draw {sizes} {
    namespace path ::kavel::draw
    dict with sizes {}
    set_gate_length $l
    set t ::kavel::tech::get
    set w [expr {12 * [$t site_width]}]
    set ynt 1.18   ;# top of the n devices: NW.d from the NWell at 1.75, room for the channel
    set ypb 2.06   ;# bottom of the p devices: NW.c inside the NWell
    # n devices stay clear of the substrate tie (pSD.j), p devices of the NWell tie (pSD.i)
    foreach {key v} [list wn_clk $wn_clk wn_read $wn_read wn_hold $wn_hold wn_out $wn_out] {
        if {$v > $ynt - 0.48 + 1e-9} { error "kv_tspc_dff_1: $key = $v um does not fit the n row" }
    }
    foreach {key v} [list wp_clk $wp_clk wp_read $wp_read wp_hold $wp_hold wp_out $wp_out] {
        if {$v > 3.30 - $ypb + 1e-9} { error "kv_tspc_dff_1: $key = $v um does not fit the p row" }
    }
    # The channel's Metal1 tracks are placed for 0.13 um gates: longer ones break M1.b there.
    if {abs($l - 0.13) > 1e-9} {
        error "kv_tspc_dff_1: l = $l um; the channel's Metal1 tracks are placed for 0.13 um gates"
    }
    # Below 0.665 um the CLK bus above the p row comes within Gat.b of the x contact's pad.
    if {$wp_clk < 0.665 - 1e-9} {
        error "kv_tspc_dff_1: wp_clk = $wp_clk um puts the CLK bus within Gat.b of the x contact"
    }
    # the CLK contact above the p row stays clear of the VDD rail
    set clock_top [expr {$ypb + $wp_clk + 0.07 + $l / 2.0 + [r cont] / 2.0 + [r metal1_encl]}]
    set rail_bottom [expr {[$t site_height] - [$t rail_width] / 2.0}]
    if {$clock_top > $rail_bottom - [r metal1_space] + 1e-9} {
        error "kv_tspc_dff_1: wp_clk = $wp_clk um puts the CLK contact within M1.b of the VDD rail"
    }
    rails $w
    set x0 0.20
    set p1 [run p $x0 $ypb [list {c VDD} [list g D $wp_read] {u a1} [list g CLK $wp_clk] {c x}]]
    set n1 [run n $x0 $ynt [list {c VSS} [list g D $wn_read] {c x}]]
    set s2 1.56
    set n2 [run n $s2 $ynt [list {c y} [list g x $wn_read] {u b1} [list g CLK $wn_clk] {c VSS} \
                                  [list g CLK $wn_clk] {u c1} [list g y $wn_hold] {c s}]]
    set g4 [dict get $n2 gate CLK/2]
    set p2 [run p [expr {[lindex $g4 0] - [end_node]}] $ypb \
                [list {c y} [list g CLK $wp_clk] {c VDD} [list g y $wp_hold] {c s}]]
    set x3 [expr {[dict get $n2 xend] + [r activ_space]}]
    set n3 [run n $x3 $ynt [list {c Q} [list g s $wn_out] {c VSS} [list g Q $wn_out] {c Q_N}]]
    set p3 [run p $x3 $ypb [list {c Q} [list g s $wp_out] {c VDD} [list g Q $wp_out] {c Q_N}]]
    # shared gates: one GatPoly column from the n device to the p device
    column [dict get $n1 gate D] [dict get $p1 gate D]
    column [dict get $n2 gate y] [dict get $p2 gate y]
    column [dict get $n3 gate s] [dict get $p3 gate s]
    column [dict get $n3 gate Q] [dict get $p3 gate Q]
    set rail_hi [expr {[$t site_height] - [$t rail_width] / 2.0}]

    # supplies
    foreach node [list [dict get $n1 node VSS] [dict get $n2 node VSS] [dict get $n3 node VSS]] {
        strap $node 0 ""
    }
    foreach node [list [dict get $p1 node VDD] [dict get $p2 node VDD] [dict get $p3 node VDD]] {
        strap $node "" $rail_hi
    }

    # CLK: top bus from the p-only gate to the shared column, the link in the channel from the
    # n-only gate, and the pin over the gap in the p row.
    set g2 [dict get $p1 gate CLK]
    set g3c [dict get $n2 gate CLK]
    set ybus [expr {$ypb + $wp_clk + 0.07}]
    gatpoly [lindex $g2 0] $ybus [lindex $g4 1] [expr {$ybus + $l}]
    gatpoly [lindex $g4 0] [lindex $g4 2] [lindex $g4 1] [expr {$ybus + $l}]
    set ylink [expr {$ynt + 0.07}]
    gatpoly [lindex $g3c 0] $ylink [lindex $g4 1] [expr {$ylink + $l}]
    set xpin1 [expr {[dict get $p1 node x cx2] + [r metal1_space]}]
    set xpin2 [expr {[dict get $p2 node y cx1] - [r metal1_space]}]
    set cx [expr {($xpin1 + $xpin2) / 2.0}]
    polycont $cx [expr {$ybus + $l / 2.0}]
    pin CLK 0 input signal $xpin1 2.66 $xpin2 [expr {$rail_hi - [r metal1_space]}]

    # D: shared column, contact to the left in the channel, pin over it and clear of the
    # VDD contacts above, which come lower as the read pmos widens
    set g1 [dict get $n1 gate D]
    polycont [expr {[lindex $g1 1] - 0.15}] 1.77
    set dtop [expr {min(1.98, [dict get $p1 node VDD cy1] - [r metal1_encl] - [r metal1_space])}]
    pin D 1 input signal 0.15 1.56 [expr {[dict get $n1 node x cx1] - [r metal1_space]}] $dtop

    # x: n drain up into the channel, across to the p drain, on through the gap of the p row
    # to the gate of the n-only device
    set xn [strap [dict get $n1 node x] "" 1.36]
    set xp [strap [dict get $p1 node x]]
    metal1 [lindex $xn 0] 1.20 [lindex $xp 2] 1.36
    metal1 [lindex $xp 0] 1.20 [lindex $xp 2] [lindex $xp 1]
    set g3 [dict get $n2 gate x]
    set gx [expr {([lindex $g3 0] + [lindex $g3 1]) / 2.0}]
    gatpoly [lindex $g3 0] [lindex $g3 3] [lindex $g3 1] 2.30
    set m [polycont $gx 2.38 x]
    metal1 [lindex $xp 0] 2.30 [lindex $m 2] 2.46

    # y: n drain, p drain and the shared gate of stage 3, along one channel track
    set yc 1.71
    set g5 [dict get $n2 gate y]
    set m5 [polycont [expr {[lindex $g5 1] - 0.15}] $yc]
    set yn [strap [dict get $n2 node y] "" [expr {$yc + 0.08}]]
    set yp [strap [dict get $p2 node y] [expr {$yc - 0.08}] ""]
    metal1 [lindex $yn 0] [expr {$yc - 0.08}] [lindex $m5 2] [expr {$yc + 0.08}]

    # s, the storage node: n and p drains joined in one strap, and the gate of the first
    # output inverter reached by GatPoly under the Q strap
    set sn [dict get $n2 node s]
    set sp [dict get $p2 node s]
    metal1 [dict get $sn cx1] [expr {[dict get $sn cy1] - 0.05}] [dict get $sn cx2] [expr {[dict get $sp cy2] + 0.05}]
    set g6 [dict get $n3 gate s]
    set xs [expr {[lindex $g5 1] + [r poly_space] + 0.15}]
    polycont $xs $yc
    gatpoly $xs [expr {$yc - 0.065}] [lindex $g6 1] [expr {$yc + 0.065}]

    # outputs and supplies
    output_q $n3 $p3 $yc 2
    output_qn $n3 $p3 3
    supply_pins $w 4
    finish $w
}
