namespace eval ::kavel::draw {
    # The kit's layout rules that the helpers build on (um).
    variable rule [dict create \
        cont          0.16 \
        cont_space    0.18 \
        activ_encl    0.07 \
        gate_to_cont  0.11 \
        poly_encl     0.07 \
        metal1_encl   0.05 \
        poly_endcap   0.18 \
        node_pitch    0.38 \
        activ_overhang 0.23 \
        activ_space   0.21 \
        metal1_space  0.18 \
        poly_space    0.18 \
    ]
    # Cnt.a, Cnt.b, Cnt.c, Cnt.f, Cnt.d, M1.c1 (one direction), Gat.c, Act.c, Act.b, M1.b,
    # Gat.b; node_pitch is a contacted source/drain between two gates: Cnt.f + Cnt.a + Cnt.f.

    # Kit layer (with the row for Activ and Cont) -> the Magic type painted.
    variable types [dict create \
        Activ.n   ndiff \
        Activ.p   pdiff \
        Tie.n     nsd \
        Tie.p     psd \
        Cont.n    ndc \
        Cont.p    pdc \
        Cont.tien nsc \
        Cont.tiep psc \
        Cont.poly pc \
        GatPoly   poly \
        Metal1    m1 \
        NWell     nwell \
    ]

    # Gate length comes from the cell's sizes (set_gate_length); the rest from the rules.
    variable gate_len 0.13
    proc set_gate_length {l} { variable gate_len; set gate_len $l }

    # A contacted source/drain at the end of a run: Cnt.c + Cnt.a + Cnt.f.
    proc end_node {} {
        return [expr {[r activ_encl] + [r cont] + [r gate_to_cont]}]
    }

    proc r {key} {
        variable rule
        variable gate_len
        if {$key eq "gate_len"} { return $gate_len }
        return [dict get $rule $key]
    }

    proc um {v} {
        # Snap to the kit's 5 nm grid so that sums of figures never land between grid points.
        return [format %.3f [expr {round($v / 0.005) * 0.005}]]
    }

    proc rect {layer x1 y1 x2 y2} {
        variable types
        if {![dict exists $types $layer]} {
            error "kavel::draw: no layer '$layer'"
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "kavel::draw: empty $layer rectangle $x1 $y1 $x2 $y2"
        }
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        paint [dict get $types $layer]
    }

    # One 0.16 um contact square with its Metal1 cover (M1.c1 in the y direction).
    proc cont {kind x y} {
        set c [r cont]
        rect Cont.$kind $x $y [expr {$x + $c}] [expr {$y + $c}]
    }

    # Rails, ties, NWell and the pSD hints of a row cell of width w (architecture, section 5).
    proc rails {w} {
        set t ::kavel::tech::get
        set rw [$t rail_width]
        set h [$t site_height]
        rect NWell [expr {-[$t nwell_overhang]}] [$t nwell_bottom] \
            [expr {$w + [$t nwell_overhang]}] [$t nwell_top]
        rect Tie.p 0 [$t tie_vss_bottom] $w [$t tie_vss_top]
        rect Tie.n 0 [$t tie_vdd_bottom] $w [$t tie_vdd_top]
        set c [$t tie_cont_size]
        for {set x [$t tie_cont_x0]} {$x + $c <= $w} {set x [expr {$x + [$t tie_cont_pitch]}]} {
            rect Cont.tiep $x [$t tie_cont_vss_bottom] [expr {$x + $c}] [expr {[$t tie_cont_vss_bottom] + $c}]
            rect Cont.tien $x [$t tie_cont_vdd_bottom] [expr {$x + $c}] [expr {[$t tie_cont_vdd_bottom] + $c}]
        }
        rect Metal1 0 [expr {-$rw / 2.0}] $w [expr {$rw / 2.0}]
        rect Metal1 0 [expr {$h - $rw / 2.0}] $w [expr {$h + $rw / 2.0}]
        # The kit's pSD rectangles, full width, so that abutting cells share one pSD (pSD.b).
        set o [$t psd_overhang]
        property MASKHINTS_PSD [join [list \
            [um [expr {-$o}]] [um [$t psd_tie_bottom]] [um [expr {$w + $o}]] [um [$t psd_tie_top]] \
            [um [expr {-$o}]] [um [$t psd_dev_bottom]] [um [expr {$w + $o}]] [um [$t psd_dev_top]]]]
    }

    # A run of devices sharing one Activ. row is n (devices hang down from yedge, their top
    # edge) or p (devices stand on yedge, their bottom edge). items alternate nodes and gates:
    #   {c NET}     a contacted source/drain
    #   {u NET}     an uncontacted one between two gates (same pitch as a contacted one)
    #   {g NET W}   a gate of width W
    # Each gate's Activ reaches to the middle of its nodes, so a width step falls there.
    # Returns a dict: gate NET/k -> {x1 x2 y1 y2}; node NET/k -> a dict of x1 x2 y1 y2, and
    # for a contacted node the contact column's box cx1 cy1 cx2 cy2; xend, the Activ's right edge.
    proc run {row x0 yedge items} {
        set end [end_node]
        set pitch [r node_pitch]
        if {[llength $items] % 2 == 0} {
            error "kavel::draw::run: a run starts and ends with a node"
        }
        # x extent of every item
        set x $x0
        set spans {}
        set n [llength $items]
        for {set i 0} {$i < $n} {incr i} {
            set item [lindex $items $i]
            if {$i % 2 == 1} {
                if {[lindex $item 0] ne "g"} { error "kavel::draw::run: item $i is not a gate: $item" }
                set len [r gate_len]
            } elseif {$i == 0 || $i == $n - 1} {
                set len $end
            } else {
                set len $pitch
            }
            lappend spans [list $x [expr {$x + $len}]]
            set x [expr {$x + $len}]
        }
        set result [dict create xend $x]
        # Activ and gates. Next to a narrower gate, a gate's Activ reaches Act.c past its edge;
        # next to one as wide or wider, and at the run's ends, across the whole node.
        set overhang [r activ_overhang]
        for {set i 1} {$i < $n} {incr i 2} {
            lassign [lindex $items $i] - net w
            lassign [lindex $spans $i] gx1 gx2
            set ax1 [lindex [lindex $spans [expr {$i - 1}]] 0]
            set ax2 [lindex [lindex $spans [expr {$i + 1}]] 1]
            if {$i > 1 && [lindex [lindex $items [expr {$i - 2}]] 2] < $w} {
                set ax1 [expr {$gx1 - $overhang}]
            }
            if {$i < $n - 2 && [lindex [lindex $items [expr {$i + 2}]] 2] < $w} {
                set ax2 [expr {$gx2 + $overhang}]
            }
            lassign [band $row $yedge $w] y1 y2
            rect Activ.$row $ax1 $y1 $ax2 $y2
            set ext [r poly_endcap]
            rect GatPoly $gx1 [expr {$y1 - $ext}] $gx2 [expr {$y2 + $ext}]
            dict set result gate [key $result gate $net] [list $gx1 $gx2 $y1 $y2]
        }
        # Nodes and their contact columns
        for {set i 0} {$i < $n} {incr i 2} {
            lassign [lindex $items $i] kind net
            lassign [lindex $spans $i] nx1 nx2
            set ws {}
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $n} { lappend ws [lindex [lindex $items $j] 2] }
            }
            set w [tcl::mathfunc::min {*}$ws]
            lassign [band $row $yedge $w] y1 y2
            set info [dict create x1 $nx1 x2 $nx2 y1 $y1 y2 $y2]
            if {$kind eq "c"} {
                set cx [expr {$i == 0 ? $nx1 + [r activ_encl] : $nx1 + [r gate_to_cont]}]
                lassign [contacts $row $cx $y1 $y2] cy1 cy2
                dict set info cx1 $cx
                dict set info cx2 [expr {$cx + [r cont]}]
                dict set info cy1 $cy1
                dict set info cy2 $cy2
            } elseif {$kind ne "u"} {
                error "kavel::draw::run: node kind '$kind' is not c or u"
            }
            dict set result node [key $result node $net] $info
        }
        return $result
    }

    proc band {row yedge w} {
        if {$row eq "n"} {
            return [list [expr {$yedge - $w}] $yedge]
        }
        return [list $yedge [expr {$yedge + $w}]]
    }

    # NET, NET/2, NET/3 ... for the second and later items of one net.
    proc key {result kind net} {
        if {![dict exists $result $kind $net]} { return $net }
        set k 2
        while {[dict exists $result $kind $net/$k]} { incr k }
        return $net/$k
    }

    # As many contacts as fit in the column between y1 and y2 (Cnt.c inside the Activ),
    # centred; returns the span of the contacts.
    proc contacts {row x y1 y2} {
        set c [r cont]
        set s [r cont_space]
        set room [expr {$y2 - $y1 - 2 * [r activ_encl]}]
        set count [expr {int(floor(($room - $c) / ($c + $s) + 1e-9)) + 1}]
        if {$count < 1} {
            error "kavel::draw: no room for a contact between $y1 and $y2"
        }
        set used [expr {$count * $c + ($count - 1) * $s}]
        set yc [um [expr {($y1 + $y2 - $used) / 2.0}]]
        for {set k 0} {$k < $count} {incr k} {
            cont $row $x [expr {$yc + $k * ($c + $s)}]
        }
        return [list $yc [expr {$yc + $used}]]
    }

    # Metal1 over a node's contact column (M1.c1 at its ends), stretched down to ylo and up to
    # yhi where given; returns the Metal1 box.
    proc strap {node {ylo ""} {yhi ""}} {
        if {![dict exists $node cx1]} { error "kavel::draw::strap: the node has no contacts" }
        set e [r metal1_encl]
        set bot [expr {[dict get $node cy1] - $e}]
        set top [expr {[dict get $node cy2] + $e}]
        if {$ylo ne "" && $ylo < $bot} { set bot $ylo }
        if {$yhi ne "" && $yhi > $top} { set top $yhi }
        set m [list [dict get $node cx1] $bot [dict get $node cx2] $top]
        rect Metal1 {*}$m
        return $m
    }

    # A GatPoly contact centred at (cx, cy), with its GatPoly pad (Cnt.d) and a Metal1 pad
    # (M1.c1 along dir: x or y). Returns the Metal1 box.
    proc polycont {cx cy {dir y}} {
        set c [r cont]
        set h [expr {$c / 2.0}]
        set p [expr {$h + [r poly_encl]}]
        rect GatPoly [expr {$cx - $p}] [expr {$cy - $p}] [expr {$cx + $p}] [expr {$cy + $p}]
        rect Cont.poly [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
        set e [r metal1_encl]
        if {$dir eq "x"} {
            set m [list [expr {$cx - $h - $e}] [expr {$cy - $h}] [expr {$cx + $h + $e}] [expr {$cy + $h}]]
        } else {
            set m [list [expr {$cx - $h}] [expr {$cy - $h - $e}] [expr {$cx + $h}] [expr {$cy + $h + $e}]]
        }
        rect Metal1 {*}$m
        return $m
    }

    # GatPoly across the channel joining an n gate to the p gate above it (one input).
    proc column {gn gp} {
        lassign $gn nx1 nx2 ny1 ny2
        lassign $gp px1 px2 py1 py2
        if {abs($nx1 - $px1) > 1e-6 || abs($nx2 - $px2) > 1e-6} {
            error "kavel::draw::column: the gates are not one above the other ($gn / $gp)"
        }
        rect GatPoly $nx1 $ny2 $nx2 $py1
    }

    proc metal1 {x1 y1 x2 y2} { rect Metal1 $x1 $y1 $x2 $y2 }
    proc gatpoly {x1 y1 x2 y2} { rect GatPoly $x1 $y1 $x2 $y2 }

    # A pin: Metal1 shape, its label, and the port's class and use (LEF DIRECTION and USE).
    proc pin {name index dir use x1 y1 x2 y2} {
        rect Metal1 $x1 $y1 $x2 $y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        label $name FreeSans 0.1um 0 0 0 c m1
        port make $index
        port $name class $dir
        port $name use $use
    }

    # The output inverter pair of the TSPC cells, n3 and p3 from run, Q first: Q's drains
    # joined in its pin strap, widened to the right for a Via1, and on along the track at yc
    # to the gate of the Q_N inverter, whose contact sits left of its column. Returns the
    # Metal1 box of that contact.
    proc output_q {n3 p3 yc index} {
        set qn [dict get $n3 node Q]
        set qp [dict get $p3 node Q]
        set qx2 [expr {[dict get $qn cx2] + 0.10}]
        pin Q $index output signal [dict get $qn cx1] [expr {[dict get $qn cy1] - [r metal1_encl]}] \
            $qx2 [expr {[dict get $qp cy2] + [r metal1_encl]}]
        set g [dict get $n3 gate Q]
        set m [polycont [expr {[lindex $g 1] - 0.15}] $yc]
        metal1 $qx2 [expr {$yc - [r cont] / 2.0}] [lindex $m 2] [expr {$yc + [r cont] / 2.0}]
        return $m
    }

    # Q_N's drains joined in its pin strap, widened to the right like Q's.
    proc output_qn {n3 p3 index} {
        set on [dict get $n3 node Q_N]
        set op [dict get $p3 node Q_N]
        pin Q_N $index output signal [dict get $on cx1] [expr {[dict get $on cy1] - [r metal1_encl]}] \
            [expr {[dict get $on cx2] + 0.10}] [expr {[dict get $op cy2] + [r metal1_encl]}]
    }

    # VDD and VSS pins on the rails of a cell of width w, VDD with index, VSS the next.
    proc supply_pins {w index} {
        set t ::kavel::tech::get
        set rail_lo [expr {[$t rail_width] / 2.0}]
        set rail_hi [expr {[$t site_height] - [$t rail_width] / 2.0}]
        pin VDD $index inout power 0 $rail_hi $w [expr {$rail_hi + [$t rail_width]}]
        pin VSS [expr {$index + 1}] inout ground 0 [expr {-$rail_lo}] $w $rail_lo
    }

    # Outline and the LEF properties of a row cell of width w.
    proc finish {w} {
        box values 0um 0um [um $w]um [um [::kavel::tech::get site_height]]um
        property FIXED_BBOX [box values]
        property LEFclass CORE
        property LEFsite CoreSite
        property LEFsymmetry "X Y"
    }
}
