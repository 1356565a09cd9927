namespace eval ::cell::kv_tspc_dffand2_1 {
    variable name kv_tspc_dffand2_1

    # Widths and length in um: the only place a size is typed.
    variable sizes {
        wn_clk  0.70   wp_clk  1.00
        wn_and  0.60   wp_read 0.90
        wn_read 0.525
        wn_hold 0.525  wp_hold 0.75
        wn_out  0.70   wp_out  1.20
        l       0.13
    }

    # Ports in the subcircuit's order: name direction use. Q_N gives the 4/5 its
    # complements, so that no inverter sits in its loop.
    variable ports {
        {CLK input  signal}
        {D1  input  signal}
        {D2  input  signal}
        {Q   output signal}
        {Q_N output signal}
        {VDD inout  power}
        {VSS inout  ground}
    }

    # What Liberty and the Verilog model state. No reset: at power-up s (and so Q) is unknown.
    variable function {
        kind        ff
        clocked_on  CLK
        next_state  "D1&D2"
        outputs     {Q IQ Q_N IQN}
    }

    # The hand-written subcircuit; ${key} is replaced from sizes.
    variable spice {
.subckt kv_tspc_dffand2_1 CLK D1 D2 Q Q_N VDD VSS
* stage 1: x = !(D1 & D2) while CLK is low
XMP1 a1 D1 VDD VDD sg13_lv_pmos w=${wp_read}u l=${l}u
XMP2 a1 D2 VDD VDD sg13_lv_pmos w=${wp_read}u l=${l}u
XMP3 x CLK a1 VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN1 x D1 e1 VSS sg13_lv_nmos w=${wn_and}u l=${l}u
XMN2 e1 D2 VSS VSS sg13_lv_nmos w=${wn_and}u l=${l}u
* stage 2: y precharged while CLK is low, y = !x after the rising edge
XMP4 y CLK VDD VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN3 y x b1 VSS sg13_lv_nmos w=${wn_read}u l=${l}u
XMN4 b1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* stage 3: s = !y while CLK is high; s holds the state while CLK is low
XMP5 s y VDD VDD sg13_lv_pmos w=${wp_hold}u l=${l}u
XMN5 s y c1 VSS sg13_lv_nmos w=${wn_hold}u l=${l}u
XMN6 c1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* outputs
XMP6 Q s VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN7 Q s VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
XMP7 Q_N Q VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN8 Q_N Q VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
.ends
}
}

# The layout, 13 sites wide. Columns left to right, p row over n row:
#   p: [a1] D2 [VDD] D1 [a1] CLK [x]     [y] CLK [VDD] y [s]   [Q] s [VDD] Q [Q_N]
#   n: [VSS] D2 (e1) D1 [x]  [y] x (b1) CLK [VSS] CLK (c1) y [s]   [Q] s [VSS] Q [Q_N]
# [ ] contacted, ( ) uncontacted. Stages 2, 3 and the outputs are drawn as in kv_tspc_dff_1.
# The two a1 nodes are joined in the channel, under the VDD contacts. The D1 pin lies over
# e1, the D2 pin over the left a1 contacts, and x runs from its n drain to its p drain at the
# height of the n row.
proc ::cell::kv_tspc_dffand2_1::draw {sizes} {
    namespace path ::kavel::draw
    dict with sizes {}
    set_gate_length $l
    set t ::kavel::tech::get
    set w [expr {13 * [$t site_width]}]
    set ynt 1.18   ;# top of the n devices: NW.d from the NWell at 1.75, room for the channel
    set ypb 2.06   ;# bottom of the p devices: NW.c inside the NWell
    # n devices stay clear of the substrate tie (pSD.j), p devices of the NWell tie (pSD.i)
    foreach {key v} [list wn_clk $wn_clk wn_and $wn_and wn_read $wn_read wn_hold $wn_hold \
                         wn_out $wn_out] {
        if {$v > $ynt - 0.48 + 1e-9} { error "kv_tspc_dffand2_1: $key = $v um does not fit the n row" }
    }
    foreach {key v} [list wp_clk $wp_clk wp_read $wp_read wp_hold $wp_hold wp_out $wp_out] {
        if {$v > 3.30 - $ypb + 1e-9} { error "kv_tspc_dffand2_1: $key = $v um does not fit the p row" }
    }
    set rail_lo [expr {[$t rail_width] / 2.0}]
    set rail_hi [expr {[$t site_height] - [$t rail_width] / 2.0}]
    # the CLK contact above the p row stays clear of the VDD rail
    set clock_top [expr {$ypb + $wp_clk + 0.07 + $l / 2.0 + [r cont] / 2.0 + [r metal1_encl]}]
    if {$clock_top > $rail_hi - [r metal1_space] + 1e-9} {
        error "kv_tspc_dffand2_1: wp_clk = $wp_clk um puts the CLK contact within M1.b of the VDD rail"
    }
    # the CLK contact on its bus stays clear of the x contact in the gap of the p row
    set yx 2.38
    set clock_pad [expr {$ypb + $wp_clk + 0.07 + $l / 2.0 - [r cont] / 2.0 - [r poly_encl]}]
    if {$clock_pad < $yx + [r cont] / 2.0 + [r poly_encl] + [r poly_space] - 1e-9} {
        error "kv_tspc_dffand2_1: wp_clk = $wp_clk um brings the CLK contact within Gat.b of the x contact"
    }
    set track 0.16          ;# M1.a
    set polycont_activ 0.14 ;# Cnt.e
    rails $w
    set x0 0.20
    set p1 [run p $x0 $ypb [list {c a1} [list g D2 $wp_read] {c VDD} [list g D1 $wp_read] \
                                  {c a1} [list g CLK $wp_clk] {c x}]]
    # the D2 contact above the read pmos and the left a1 contacts stays clear of the VDD rail
    set pad [expr {[r cont] / 2.0 + [r metal1_encl]}]   ;# half the Metal1 pad of a GatPoly contact
    set yd2 [expr {max($ypb + $wp_read + $polycont_activ + [r cont] / 2.0,
                       [dict get $p1 node a1 cy2] + [r metal1_encl] + [r metal1_space] + $pad)}]
    if {$yd2 + $pad > $rail_hi - [r metal1_space] + 1e-9} {
        error "kv_tspc_dffand2_1: wp_read = $wp_read um puts the D2 contact within M1.b of the VDD rail"
    }
    set n1 [run n $x0 $ynt [list {c VSS} [list g D2 $wn_and] {u e1} [list g D1 $wn_and] {c x}]]
    # stage 2 starts where its y contacts clear the x strap of stage 1
    set s2 [expr {[dict get $p1 node x cx2] + [r metal1_space] - [r activ_encl]}]
    set n2 [run n $s2 $ynt [list {c y} [list g x $wn_read] {u b1} [list g CLK $wn_clk] {c VSS} \
                                  [list g CLK $wn_clk] {u c1} [list g y $wn_hold] {c s}]]
    set g4 [dict get $n2 gate CLK/2]
    set p2 [run p [expr {[lindex $g4 0] - [end_node]}] $ypb \
                [list {c y} [list g CLK $wp_clk] {c VDD} [list g y $wp_hold] {c s}]]
    set x3 [expr {[dict get $n2 xend] + [r activ_space]}]
    set n3 [run n $x3 $ynt [list {c Q} [list g s $wn_out] {c VSS} [list g Q $wn_out] {c Q_N}]]
    set p3 [run p $x3 $ypb [list {c Q} [list g s $wp_out] {c VDD} [list g Q $wp_out] {c Q_N}]]
    # the rows end as far from the right side as they start from the left
    if {[dict get $n3 xend] > $w - $x0 + 1e-9} {
        error "kv_tspc_dffand2_1: l = $l um makes the rows longer than 13 sites"
    }
    # shared gates: one GatPoly column from the n device to the p device
    column [dict get $n1 gate D2] [dict get $p1 gate D2]
    column [dict get $n1 gate D1] [dict get $p1 gate D1]
    column [dict get $n2 gate y] [dict get $p2 gate y]
    column [dict get $n3 gate s] [dict get $p3 gate s]
    column [dict get $n3 gate Q] [dict get $p3 gate Q]

    # supplies
    foreach node [list [dict get $n1 node VSS] [dict get $n2 node VSS] [dict get $n3 node VSS]] {
        strap $node 0 ""
    }
    foreach node [list [dict get $p1 node VDD] [dict get $p2 node VDD] [dict get $p3 node VDD]] {
        strap $node "" $rail_hi
    }

    # D1: contact left of its column in the channel, the pin over e1
    set gd1 [dict get $n1 gate D1]
    set yd1 [expr {$ynt + $polycont_activ + [r cont] / 2.0}]
    set d1 [polycont [expr {[lindex $gd1 1] - 0.15}] $yd1]
    set vss1 [dict get $n1 node VSS]
    set x_n [dict get $n1 node x]
    pin D1 1 input signal [expr {[dict get $vss1 cx2] + [r metal1_space]}] \
        [expr {$rail_lo + [r metal1_space]}] [expr {[dict get $x_n cx1] - [r metal1_space]}] \
        [lindex $d1 3]

    # D2: contact left of its column above the p row, the pin over the left a1 contacts
    set gd2 [dict get $p1 gate D2]
    polycont [expr {[lindex $gd2 1] - 0.15}] $yd2
    set a1_node [dict get $p1 node a1]
    pin D2 2 input signal 0.15 [expr {[dict get $a1_node cy2] + [r metal1_encl] + [r metal1_space]}] \
        [expr {[dict get $p1 node VDD cx1] - [r metal1_space]}] [expr {$rail_hi - [r metal1_space]}]

    # a1: both drains of the read pmos down to one track in the channel, over the D1 pin
    set join_bottom [expr {[lindex $d1 3] + [r metal1_space]}]
    set join_top [expr {$join_bottom + $track}]
    set a1_left [strap $a1_node $join_bottom ""]
    set a1_right [strap [dict get $p1 node a1/2] $join_bottom ""]
    metal1 [lindex $a1_left 0] $join_bottom [lindex $a1_right 2] $join_top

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

    # x: n drain across to the p drain at the top of the n strap, on through the gap of the
    # p row to the gate of the n-only device
    set xn [strap $x_n]
    set xp [strap [dict get $p1 node x] [expr {[lindex $xn 3] - $track}] ""]
    metal1 [lindex $xn 0] [expr {[lindex $xn 3] - $track}] [lindex $xp 2] [lindex $xn 3]
    set g3 [dict get $n2 gate x]
    set gx [expr {([lindex $g3 0] + [lindex $g3 1]) / 2.0}]
    gatpoly [lindex $g3 0] [lindex $g3 3] [lindex $g3 1] $yx
    set m [polycont $gx $yx x]
    metal1 [lindex $xp 0] [lindex $m 1] [lindex $m 2] [lindex $m 3]

    # y: n drain, p drain and the shared gate of stage 3, along one channel track
    set yc 1.71
    set g5 [dict get $n2 gate y]
    set m5 [polycont [expr {[lindex $g5 1] - 0.15}] $yc]
    set yn [strap [dict get $n2 node y] "" [expr {$yc + 0.08}]]
    strap [dict get $p2 node y] [expr {$yc - 0.08}] ""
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
    output_q $n3 $p3 $yc 3
    output_qn $n3 $p3 4
    supply_pins $w 5
    finish $w
}
