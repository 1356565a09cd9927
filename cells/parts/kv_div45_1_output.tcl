namespace eval ::cell::kv_div45_1_output {
    variable name kv_div45_1_output

    # Widths of each finger and length in um. Three fingers of each device drive the block's
    # clock pins, so that the 4/5's loop carries this input and never that load.
    variable sizes {
        wn 0.70   wp 1.20
        l  0.13
    }

    variable ports {
        {A   input  signal}
        {Y   output signal}
        {VDD inout  power}
        {VSS inout  ground}
    }

    variable function {
        kind    gate
        outputs {Y !A}
    }

    variable spice {
.subckt kv_div45_1_output A Y VDD VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=${wp}u l=${l}u
XMP2 Y A VDD VDD sg13_lv_pmos w=${wp}u l=${l}u
XMP3 Y A VDD VDD sg13_lv_pmos w=${wp}u l=${l}u
XMN1 Y A VSS VSS sg13_lv_nmos w=${wn}u l=${l}u
XMN2 Y A VSS VSS sg13_lv_nmos w=${wn}u l=${l}u
XMN3 Y A VSS VSS sg13_lv_nmos w=${wn}u l=${l}u
.ends
}
}

# The layout, 5 sites wide. Columns left to right, p row over n row:
#   p: [VDD] A [Y] A [VDD] A [Y]
#   n: [VSS] A [Y] A [VSS] A [Y]
# The three gates are joined by a GatPoly bar across the channel, and A's contact sits on
# that bar left of the first gate, under the pin. A Metal1 bar in the channel joins the
# two Y columns over the GatPoly bar.
proc ::cell::kv_div45_1_output::draw {sizes} {
    namespace path ::kavel::draw
    dict with sizes {}
    set_gate_length $l
    set t ::kavel::tech::get
    set ynt 1.18   ;# top of the n devices, as in the flops
    set ypb 2.06   ;# bottom of the p devices, as in the flops
    if {$wn > $ynt - 0.48 + 1e-9} { error "kv_div45_1_output: wn = $wn um does not fit the n row" }
    if {$wp > 3.30 - $ypb + 1e-9} { error "kv_div45_1_output: wp = $wp um does not fit the p row" }

    set x0 0.20
    set n1 [run n $x0 $ynt [list {c VSS} [list g A $wn] {c Y} [list g A $wn] {c VSS} [list g A $wn] {c Y}]]
    set p1 [run p $x0 $ypb [list {c VDD} [list g A $wp] {c Y} [list g A $wp] {c VDD} [list g A $wp] {c Y}]]
    set sites [expr {int(ceil(([dict get $n1 xend] + [r activ_space] / 2.0) / [$t site_width] - 1e-9))}]
    set w [expr {$sites * [$t site_width]}]
    rails $w
    set rail_hi [expr {[$t site_height] - [$t rail_width] / 2.0}]

    # gates: columns, and the bar across the channel
    foreach gate {A A/2 A/3} {
        column [dict get $n1 gate $gate] [dict get $p1 gate $gate]
    }
    set g1 [dict get $n1 gate A]
    set g3 [dict get $n1 gate A/3]
    set yc [expr {($ynt + $ypb) / 2.0}]
    set pad [expr {[r cont] / 2.0 + [r poly_encl]}]
    gatpoly [expr {[lindex $g1 0] - 2 * $pad}] [expr {$yc - $l / 2.0}] [lindex $g3 1] [expr {$yc + $l / 2.0}]

    # supplies
    foreach node [list [dict get $n1 node VSS] [dict get $n1 node VSS/2]] {
        strap $node 0 ""
    }
    foreach node [list [dict get $p1 node VDD] [dict get $p1 node VDD/2]] {
        strap $node "" $rail_hi
    }

    # A: contact on the bar, pin between the supply straps and clear of Y's strap
    polycont [expr {[lindex $g1 0] - $pad}] $yc
    set yn [dict get $n1 node Y]
    set yp [dict get $p1 node Y]
    set n_strap_top [expr {[dict get $n1 node VSS cy2] + [r metal1_encl]}]
    set p_strap_bottom [expr {[dict get $p1 node VDD cy1] - [r metal1_encl]}]
    pin A 0 input signal 0.15 [expr {$n_strap_top + [r metal1_space]}] \
        [expr {[dict get $yn cx1] - [r metal1_space]}] [expr {$p_strap_bottom - [r metal1_space]}]

    # Y: n and p drains in one strap a column, the first widened to the right for a Via1,
    # and the bar between the two
    pin Y 1 output signal [dict get $yn cx1] [expr {[dict get $yn cy1] - [r metal1_encl]}] \
        [expr {[dict get $yn cx2] + 0.10}] [expr {[dict get $yp cy2] + [r metal1_encl]}]
    set yn2 [dict get $n1 node Y/2]
    set yp2 [dict get $p1 node Y/2]
    metal1 [dict get $yn2 cx1] [expr {[dict get $yn2 cy1] - [r metal1_encl]}] \
        [dict get $yn2 cx2] [expr {[dict get $yp2 cy2] + [r metal1_encl]}]
    set half [expr {[r cont] / 2.0}]
    metal1 [dict get $yn cx1] [expr {$yc - $half}] [dict get $yn2 cx2] [expr {$yc + $half}]

    supply_pins $w 2
    finish $w
}
