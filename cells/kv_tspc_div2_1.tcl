namespace eval ::cell::kv_tspc_div2_1 {
    variable name kv_tspc_div2_1

    # Widths and length in um: the only place a size is typed.
    variable sizes {
        wn_clk  0.70   wp_clk  1.00
        wn_read 0.525  wp_read 0.75
        wn_hold 0.35   wp_hold 1.00
        wn_out  0.70   wp_out  1.20
        l       0.13
    }

    # Ports in the subcircuit's order: name direction use.
    variable ports {
        {CLK input  signal}
        {Q   output signal}
        {Q_N output signal}
        {VDD inout  power}
        {VSS inout  ground}
    }

    # What Liberty and the Verilog model state. No reset: start gives the power-up state as
    # pairs of a subcircuit node and its level (1 = vdd), here s high, so IQ starts at 0.
    variable function {
        kind        ff
        clocked_on  CLK
        next_state  IQN
        outputs     {Q IQ Q_N IQN}
        start       {s 1}
    }

    # The hand-written subcircuit; ${key} is replaced from sizes. Stage 1 reads the storage
    # node s, which holds the complement of the state, so that the output inverters and
    # their load stay out of the toggle loop.
    variable spice {
.subckt kv_tspc_div2_1 CLK Q Q_N VDD VSS
* stage 1: x = !s while CLK is low
XMP1 a1 s VDD VDD sg13_lv_pmos w=${wp_read}u l=${l}u
XMP2 x CLK a1 VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN1 x s VSS VSS sg13_lv_nmos w=${wn_read}u l=${l}u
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

# The layout, 11 sites wide at l = 0.13 um. Columns left to right, p row over n row:
#   p: [VDD] s (a1) CLK [x]            [y] CLK [VDD] y [s]   [Q] s [VDD] Q [Q_N]
#   n: [x] s [VSS] CLK (b1) x [y]      [VSS] CLK (c1) y [s]  [Q] s [VSS] Q [Q_N]
# [ ] contacted, ( ) uncontacted. Each pair of CLK gates is one column; a GatPoly link in
# the channel joins the two, and a riser in the gap of the p row takes CLK to its pin. s
# returns to stage 1 on a GatPoly track above the p row, from the output inverter's gate to
# stage 1's gate, because GatPoly can pass under the VDD straps and no Metal1 track can.
proc ::cell::kv_tspc_div2_1::draw {sizes} {
    namespace path ::kavel::draw
    dict with sizes {}
    set_gate_length $l
    set t ::kavel::tech::get
    set ynt 1.18   ;# top of the n devices: NW.d from the NWell at 1.75, room for the channel
    set ypb 2.06   ;# bottom of the p devices: NW.c inside the NWell
    set poly_activ 0.07      ;# Gat.d
    set pad [expr {[r cont] / 2.0 + [r poly_encl]}]

    # the s track: Gat.d below the NWell tie
    set track_top [expr {[$t tie_vdd_bottom] - $poly_activ}]
    set track_bottom [expr {$track_top - $l}]

    # n devices stay clear of the substrate tie (pSD.j), p devices of the NWell tie (pSD.i)
    foreach {key v} [list wn_clk $wn_clk wn_read $wn_read wn_hold $wn_hold wn_out $wn_out] {
        if {$v > $ynt - 0.48 + 1e-9} { error "kv_tspc_div2_1: $key = $v um does not fit the n row" }
    }
    foreach {key v} [list wp_clk $wp_clk wp_read $wp_read wp_hold $wp_hold wp_out $wp_out] {
        if {$v > 3.30 - $ypb + 1e-9} { error "kv_tspc_div2_1: $key = $v um does not fit the p row" }
    }
    # under the s track, other gates keep Gat.b with their end caps, diffusion keeps Gat.d
    foreach {key v} [list wp_clk $wp_clk wp_hold $wp_hold] {
        if {$ypb + $v + [r poly_endcap] + [r poly_space] > $track_bottom + 1e-9} {
            error "kv_tspc_div2_1: $key = $v um brings its gate within Gat.b of the s track"
        }
    }
    foreach {key v} [list wp_read $wp_read wp_out $wp_out] {
        if {$ypb + $v + $poly_activ > $track_bottom + 1e-9} {
            error "kv_tspc_div2_1: $key = $v um brings its diffusion within Gat.d of the s track"
        }
    }
    set rail_hi [expr {[$t site_height] - [$t rail_width] / 2.0}]

    # channel heights: the highest n strap and the lowest p strap that Cnt.c allows
    set n_strap_top [expr {$ynt - [r activ_encl] + [r metal1_encl]}]
    set p_strap_bottom [expr {$ypb + [r activ_encl] - [r metal1_encl]}]
    set xlo [expr {$n_strap_top + [r metal1_space]}]   ;# x track
    set xhi [expr {$xlo + [r cont]}]
    set yx [expr {$ynt + $poly_activ + $pad}]          ;# x gate contact, Cnt.e above the n row
    set ylink [expr {$yx + $pad + [r poly_space]}]     ;# CLK link
    set yc [expr {($n_strap_top + $p_strap_bottom) / 2.0}]   ;# y track, y, s and Q contacts
    set ylo [expr {$yc - [r cont] / 2.0}]
    set yhi [expr {$yc + [r cont] / 2.0}]
    if {$ylink + $l > $ypb - $poly_activ + 1e-9} {
        error "kv_tspc_div2_1: l = $l um leaves no room for the CLK link in the channel"
    }

    set x0 0.20
    set p1 [run p $x0 $ypb [list {c VDD} [list g s $wp_read] {u a1} [list g CLK $wp_clk] {c x}]]
    set n1 [run n $x0 $ynt [list {c x} [list g s $wn_read] {c VSS} [list g CLK $wn_clk] {u b1} \
                                  [list g x $wn_read] {c y}]]
    set x2 [expr {max([dict get $p1 xend], [dict get $n1 xend]) + [r activ_space]}]
    set p2 [run p $x2 $ypb [list {c y} [list g CLK $wp_clk] {c VDD} [list g y $wp_hold] {c s}]]
    set n2 [run n $x2 $ynt [list {c VSS} [list g CLK $wn_clk] {u c1} [list g y $wn_hold] {c s}]]
    set x3 [expr {max([dict get $p2 xend], [dict get $n2 xend]) + [r activ_space]}]
    set n3 [run n $x3 $ynt [list {c Q} [list g s $wn_out] {c VSS} [list g Q $wn_out] {c Q_N}]]
    set p3 [run p $x3 $ypb [list {c Q} [list g s $wp_out] {c VDD} [list g Q $wp_out] {c Q_N}]]
    # as few sites as hold the devices with half of Act.b at the right edge: 11 at l = 0.13 um
    set sites [expr {int(ceil(([dict get $n3 xend] + [r activ_space] / 2.0) / [$t site_width] - 1e-9))}]
    set w [expr {$sites * [$t site_width]}]
    rails $w
    # shared gates: one GatPoly column from the n device to the p device
    column [dict get $n1 gate s] [dict get $p1 gate s]
    column [dict get $n1 gate CLK] [dict get $p1 gate CLK]
    column [dict get $n2 gate CLK] [dict get $p2 gate CLK]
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

    # x: n drain up, p drain down, one track to the contact on the end cap of stage 2's gate,
    # Gat.b right of the CLK column
    set gck1 [dict get $n1 gate CLK]
    set mx [polycont [expr {[lindex $gck1 1] + [r poly_space] + $pad}] $yx]
    strap [dict get $n1 node x] "" $xhi
    strap [dict get $p1 node x] $xlo ""
    metal1 [dict get $n1 node x cx1] $xlo [lindex $mx 2] $xhi

    # CLK: link between the two columns, above the x contact, and a riser in the gap of the
    # p row to the pin. The pin is no wider than 0.3 um, so that M1.e does not apply.
    set gck2 [dict get $n2 gate CLK]
    gatpoly [lindex $gck1 0] $ylink [lindex $gck2 1] [expr {$ylink + $l}]
    set xk [expr {([dict get $p1 xend] + $x2) / 2.0}]
    set pin_bottom [expr {$yhi + [r metal1_space]}]
    set yk [expr {$pin_bottom + [r metal1_encl] + [r cont] / 2.0}]
    gatpoly [expr {$xk - $l / 2.0}] $ylink [expr {$xk + $l / 2.0}] $yk
    polycont $xk $yk
    pin CLK 0 input signal [expr {$xk - 0.15}] $pin_bottom [expr {$xk + 0.15}] \
        [expr {$rail_hi - [r metal1_space]}]

    # y: n drain, p drain and the contact left of stage 3's gate, Gat.b right of the CLK column
    set my [polycont [expr {[lindex $gck2 1] + [r poly_space] + $pad}] $yc]
    strap [dict get $n1 node y] "" $yhi
    strap [dict get $p2 node y] $ylo ""
    metal1 [dict get $n1 node y cx1] $ylo [lindex $my 2] $yhi

    # s: n and p drains joined in one strap, and the gate of the first output inverter
    # reached by GatPoly under the Q strap
    set sn [dict get $n2 node s]
    set sp [dict get $p2 node s]
    metal1 [dict get $sn cx1] [expr {[dict get $sn cy1] - [r metal1_encl]}] \
        [dict get $sn cx2] [expr {[dict get $sp cy2] + [r metal1_encl]}]
    set g5 [dict get $n2 gate y]
    set g6 [dict get $n3 gate s]
    set xs [expr {[lindex $g5 1] + [r poly_space] + $pad}]
    polycont $xs $yc
    gatpoly $xs [expr {$yc - $l / 2.0}] [lindex $g6 1] [expr {$yc + $l / 2.0}]

    # s back to stage 1: both s gates of the p row rise to the track
    set gs1 [dict get $p1 gate s]
    set gs3 [dict get $p3 gate s]
    gatpoly [lindex $gs1 0] [lindex $gs1 3] [lindex $gs1 1] $track_top
    gatpoly [lindex $gs3 0] [lindex $gs3 3] [lindex $gs3 1] $track_top
    gatpoly [lindex $gs1 0] $track_bottom [lindex $gs3 1] $track_top

    # Q, and the link to the Q_N inverter's gate
    set m7 [output_q $n3 $p3 $yc 1]

    # Q_N: the strap, and above the Q contact a pin that reaches left over the Q column to
    # cover a Metal2 track. It keeps 0.22 um from the VDD strap beside it (M1.e).
    set on [dict get $n3 node Q_N]
    set op [dict get $p3 node Q_N]
    set vdd3 [dict get $p3 node VDD]
    set qn_top [expr {[dict get $op cy2] + [r metal1_encl]}]
    metal1 [dict get $on cx1] [expr {[dict get $on cy1] - [r metal1_encl]}] [dict get $on cx2] $qn_top
    pin Q_N 2 output signal [expr {[dict get $vdd3 cx2] + 0.22}] [expr {[lindex $m7 3] + [r metal1_space]}] \
        [dict get $on cx2] $qn_top

    supply_pins $w 3
    finish $w
}
