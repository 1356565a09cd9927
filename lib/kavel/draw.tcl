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
        via1          0.19 \
        via1_encl     0.01 \
        via1_endcap   0.05 \
        metal2_width  0.20 \
        metal2_space  0.21 \
        metal2_encl   0.005 \
        metal2_area   0.144 \
        metal2_edge   0.43 \
    ]
    # Cnt.a, Cnt.b, Cnt.c, Cnt.f, Cnt.d, M1.c1 (one direction), Gat.c, Act.c, Act.b, M1.b,
    # Gat.b; node_pitch is a contacted source/drain between two gates: Cnt.f + Cnt.a + Cnt.f.
    # V1.a, V1.c, V1.c1 (two opposite sides, also M2's), M2.a, M2.b, M2.c, M2.d.
    # metal2_edge keeps a cell's own Metal2 off a power grid's Metal2 over the rails: half
    # the rail (0.22) and M2.b.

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
        Via1      via1 \
        Metal2    m2 \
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
        mask_hint PSD [join [list \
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

    # A LEF text without its OBS shapes on GatPoly.
    proc routing_obstructions {text} {
        set out {}
        set in_obs 0
        set skip 0
        foreach line [split $text \n] {
            set words [regexp -all -inline {[^\s;]+} $line]
            switch -- [lindex $words 0] {
                OBS   { set in_obs 1 }
                END   { set in_obs 0; set skip 0 }
                LAYER { set skip [expr {$in_obs && [lindex $words 1] eq "GatPoly"}] }
            }
            if {!$skip} {
                lappend out $line
            }
        }
        return [join $out \n]
    }

    # MASK HINTS
    # Hints set on the cell being drawn, layer -> values in um. Magic 8.3 saves a MASKHINTS_
    # property set from Tcl with no values, and a composite that reads the .mag back as a
    # subcell would lose the cell's pSD; save_hints writes them into the saved file.
    variable hints {}

    proc mask_hint {layer values} {
        variable hints
        dict set hints $layer $values
        property MASKHINTS_$layer $values
    }

    # The hints into the cell's saved .mag, in Magic's internal units, as Magic writes them.
    proc save_hints {file} {
        variable hints
        if {![dict size $hints]} {
            return
        }
        set per_um [expr {1.0 / [cif scale out]}]
        set f [open $file r]
        set lines [split [read $f] \n]
        close $f
        dict for {layer values} $hints {
            set at [lsearch -regexp $lines "^string MASKHINTS_$layer\\M"]
            if {$at < 0} {
                error "kavel::draw: $file holds no MASKHINTS_$layer line"
            }
            lset lines $at "string MASKHINTS_$layer [lmap v $values {expr {round($v * $per_um)}}]"
        }
        set f [open $file w]
        puts -nonewline $f [join $lines \n]
        close $f
    }

    # COMPOSITE CELLS
    # A composite places the library cells of its X lines as Magic subcells in one row and
    # wires them on Metal2. draw_cell.tcl hands over the loaded cell and the build folder;
    # the subcells' .mag come from Magic's search path and their pins from their LEF.
    variable cell {}
    variable build {}

    proc setup {loaded folder} {
        variable cell
        variable build
        variable hints
        set cell $loaded
        set build $folder
        set hints {}
    }

    # A LEF macro: its width, its height and the Metal1 rectangles of each pin.
    proc read_lef {file} {
        if {![file readable $file]} {
            error "kavel::draw: no LEF $file"
        }
        set f [open $file r]
        set text [read $f]
        close $f
        set size {}
        set pins {}
        set pin ""
        set layer ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {[^\s;]+} $line]
            switch -- [lindex $words 0] {
                SIZE  { set size [list [lindex $words 1] [lindex $words 3]] }
                PIN   { set pin [lindex $words 1]; dict set pins $pin {} }
                OBS   { set pin "" }
                LAYER { set layer [lindex $words 1] }
                END   { if {[lindex $words 1] eq $pin} { set pin "" } }
                RECT {
                    if {$pin eq "" || $layer ne "Metal1"} {
                        continue
                    }
                    set box [lrange $words 1 end]
                    if {[llength $box] != 4 || [llength [lsearch -all -not -regexp $box {^-?[0-9.]+$}]]} {
                        error "kavel::draw: $file: pin $pin has a RECT that is not four numbers: [string trim $line]"
                    }
                    dict lappend pins $pin $box
                }
            }
        }
        if {[llength $size] != 2} {
            error "kavel::draw: $file gives no SIZE"
        }
        return [dict create width [lindex $size 0] height [lindex $size 1] pins $pins]
    }

    # The cells of the X lines side by side from x = 0, in their order, each instance named
    # as its X line. Returns a dict: width, and instances, X line -> {cell x pins}, where pins
    # gives each pin's net and its Metal1 rectangles in the composite's coordinates.
    proc place_row {} {
        variable cell
        variable build
        set dir [file dirname [dict get $cell file]]
        set height [::kavel::tech::get site_height]
        set x 0.0
        set placed {}
        foreach instance [dict get $cell instances] {
            set inst [dict get $instance name]
            set sub [dict get $instance cell]
            set source [::kavel::cell::source_file $dir $sub]
            if {![file readable $source]} {
                error "kavel::draw: $inst is $sub, which is no cell or part of the library"
            }
            # Magic would place an empty cell for a .mag it cannot find
            set mag [file join $build mag $sub.mag]
            if {![file readable $mag]} {
                error "kavel::draw: no Magic view $mag"
            }
            set views [expr {[::kavel::cell::is_part $source] ? "parts" : "views"}]
            set lef [read_lef [file join $build $views lef $sub.lef]]
            if {abs([dict get $lef height] - $height) > 1e-6} {
                error "kavel::draw: $sub is [dict get $lef height] um high, not one row"
            }
            getcell $sub child 0 0 parent [um $x]um 0
            identify $inst
            set pins {}
            dict for {pin net} [dict get $instance pins] {
                if {![dict exists $lef pins $pin]} {
                    error "kavel::draw: the LEF of $sub has no pin $pin"
                }
                set rects {}
                foreach rect [dict get $lef pins $pin] {
                    lassign $rect x1 y1 x2 y2
                    lappend rects [list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]
                }
                dict set pins $pin [dict create net $net rects $rects]
            }
            dict set placed $inst [dict create cell $sub x [um $x] pins $pins]
            set x [expr {$x + [dict get $lef width]}]
        }
        return [dict create width [um $x] instances $placed]
    }

    # Where a Via1 can sit on a pin: for each Metal1 rectangle that holds one, the range of
    # its centre with V1.c all round and V1.c1 on two opposite sides, as {x1 x2 y1 y2 dir},
    # dir the direction of the longer enclosure.
    proc via_spots {rects} {
        set side [expr {[r via1] / 2.0 + [r via1_encl]}]
        set end [expr {[r via1] / 2.0 + [r via1_endcap]}]
        set spots {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            foreach {dir ex ey} [list x $end $side y $side $end] {
                if {$x2 - $x1 >= 2 * $ex - 1e-9 && $y2 - $y1 >= 2 * $ey - 1e-9} {
                    lappend spots [list [expr {$x1 + $ex}] [expr {$x2 - $ex}] \
                                       [expr {$y1 + $ey}] [expr {$y2 - $ey}] $dir]
                }
            }
        }
        return $spots
    }

    # A net's wiring with its track at y, from the via spots of each of its pins: a Via1 on
    # each pin as near the track as its spots allow, the Metal2 track from the first via to
    # the last, and a Metal2 jog to each via off the track. Returns {jogs vias metal2}: the
    # jogs' total length, the vias as {x y dir} and the Metal2 rectangles.
    proc net_wiring {pins y} {
        set half [expr {max([r metal2_width], [r via1] + 2 * [r metal2_encl]) / 2.0}]
        set end [expr {[r via1] / 2.0 + [r via1_endcap]}]
        set jogs 0.0
        set vias {}
        set metal2 {}
        foreach spots $pins {
            set best {}
            foreach spot $spots {
                lassign $spot x1 x2 y1 y2 dir
                set vy [expr {min(max($y, $y1), $y2)}]
                set jog [expr {abs($vy - $y)}]
                if {![llength $best] || $jog < [lindex $best 0] - 1e-9} {
                    set best [list $jog [um [expr {($x1 + $x2) / 2.0}]] [um $vy] $dir]
                }
            }
            lassign $best jog vx vy dir
            set jogs [expr {$jogs + $jog}]
            lappend vias [list $vx $vy $dir]
            if {$jog > 1e-9} {
                lappend metal2 [list [expr {$vx - $half}] [expr {min($vy - $end, $y - $half)}] \
                                    [expr {$vx + $half}] [expr {max($vy + $end, $y + $half)}]]
            }
        }
        # the track, long enough for M2.d on its own
        set xs [lmap via $vias {lindex $via 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $end}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $end}]
        set grid [::kavel::tech::get grid]
        set short [expr {[r metal2_area] / (2 * $half) - ($x2 - $x1)}]
        if {$short > 1e-9} {
            set step [expr {ceil($short / 2.0 / $grid - 1e-9) * $grid}]
            set x1 [expr {$x1 - $step}]
            set x2 [expr {$x2 + $step}]
        }
        lappend metal2 [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        return [list $jogs $vias $metal2]
    }

    # Two rectangles at least space apart in x or in y.
    proc apart {a b space} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        return [expr {max($bx1 - $ax2, $ax1 - $bx2) >= $space - 1e-9
                      || max($by1 - $ay2, $ay1 - $by2) >= $space - 1e-9}]
    }

    # Metal2 wiring of every net that joins the pins of two or more instances, supplies aside
    # (the rails join those). Each net runs on one track along the row. Every signal port
    # keeps a landing for a router's Via1 on the pin it sits on (port_on): a square of the
    # via's Metal2 pad that the wiring keeps M2.b from. The nets come in the order of the
    # lowest track that reaches all their pins with no jog, or in the first other order
    # that wires them all; each takes the track with the shortest jogs (the lowest of
    # equals) that keeps M2.b from all laid before it, stays half M2.b inside the sides
    # for the cells beside and metal2_edge inside the top and bottom. Returns the tracks,
    # net -> y, and the landings, port -> {x1 y1 x2 y2}.
    proc wire_nets {row} {
        variable cell
        set signals {}
        set supplies {}
        foreach port [dict get $cell ports] {
            lassign $port name - use
            if {$use in {power ground}} {
                lappend supplies $name
            } else {
                lappend signals $name
            }
        }
        set nets {}
        dict for {inst placed} [dict get $row instances] {
            dict for {pin info} [dict get $placed pins] {
                set net [dict get $info net]
                if {$net ni $supplies} {
                    dict lappend nets $net [list $inst $pin [dict get $info rects]]
                }
            }
        }
        set order {}
        set landings {}
        dict for {net pins} $nets {
            if {$net in $signals} {
                lassign [lindex $pins 0] inst pin rects
                set spots [landings [largest $rects]]
                if {![llength $spots]} {
                    error "kavel::draw: $inst $pin has no Metal1 shape that holds a Via1 for port $net"
                }
                dict set landings $net $spots
            }
            if {[llength $pins] < 2} {
                continue
            }
            set level 0.0
            set spots {}
            foreach item $pins {
                lassign $item inst pin rects
                set s [via_spots $rects]
                if {![llength $s]} {
                    error "kavel::draw: $inst $pin has no Metal1 shape that holds a Via1"
                }
                lappend spots $s
                set level [expr {max($level, [tcl::mathfunc::min {*}[lmap spot $s {lindex $spot 2}]])}]
            }
            lappend order [list $net $level $spots]
        }
        set side [expr {[r metal2_space] / 2.0}]
        set edge [r metal2_edge]
        set outline [list $side $edge [expr {[dict get $row width] - $side}] \
                         [expr {[::kavel::tech::get site_height] - $edge}]]
        # A net with no track inside the outline has none in any order.
        foreach item $order {
            lassign $item net - spots
            if {![llength [candidates $spots $outline]]} {
                error "kavel::draw: no Metal2 track for net $net stays inside the cell's Metal2 outline"
            }
        }
        # Each choice of landings, the first of each port's first, is tried with every order
        # of the nets; the first pair that wires every net is drawn.
        set first [lsort -real -index 1 $order]
        set missed ""
        foreach choice [choices [dict values $landings]] {
            set reserved [lmap spot $choice {landing_pad $spot}]
            foreach items [orders $first] {
                lassign [lay_tracks $items $outline $reserved] tracks wirings net
                if {$net eq ""} {
                    foreach wiring $wirings {
                        paint_wiring {*}$wiring
                    }
                    set chosen {}
                    foreach port [dict keys $landings] spot $choice {
                        dict set chosen $port [landing_pad $spot]
                    }
                    return [list $tracks $chosen]
                }
                if {$missed eq ""} {
                    set missed $net
                }
            }
        }
        error "kavel::draw: no Metal2 track for net $missed keeps M2.b from the wiring laid before it, from the ports' landings and from the cells around, in any order of the nets"
    }

    # Landing centres for a router's Via1 on a pin rectangle: the ends and the middle of
    # each range that via_spots gives, the highest first, as {x y}.
    proc landings {rect} {
        set points {}
        foreach spot [via_spots [list $rect]] {
            lassign $spot x1 x2 y1 y2
            set xm [um [expr {($x1 + $x2) / 2.0}]]
            set ym [um [expr {($y1 + $y2) / 2.0}]]
            foreach point [list [list $xm [um $y2]] [list $xm [um $y1]] [list [um $x1] $ym] \
                               [list [um $x2] $ym] [list $xm $ym]] {
                if {$point ni $points} {
                    lappend points $point
                }
            }
        }
        return [lsort -real -decreasing -index 1 $points]
    }

    # The square of a Via1's Metal2 pad at a landing, its longer side all round.
    proc landing_pad {point} {
        lassign $point x y
        set half [expr {[r via1] / 2.0 + [r via1_endcap]}]
        return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }

    # One landing of each port for every choice, in the order of the lists; at most 5 of
    # each port are tried.
    proc choices {lists} {
        if {![llength $lists]} {
            return [list {}]
        }
        set all {}
        foreach head [lrange [lindex $lists 0] 0 4] {
            foreach tail [choices [lrange $lists 1 end]] {
                lappend all [concat [list $head] $tail]
            }
        }
        return $all
    }

    # Tracks for items in their order, clear of the reserved rectangles: {tracks wirings ""},
    # or {{} {} net} for the first net left with no track. wirings are {vias metal2} of each
    # net, to paint.
    proc lay_tracks {items outline {reserved {}}} {
        set laid $reserved
        set tracks {}
        set wirings {}
        foreach item $items {
            lassign $item net - spots
            set best [track $spots $laid $outline]
            if {![llength $best]} {
                return [list {} {} $net]
            }
            lassign $best y wiring
            lassign $wiring - vias metal2
            dict set tracks $net $y
            lappend laid {*}$metal2
            lappend wirings [list $vias $metal2]
        }
        return [list $tracks $wirings ""]
    }

    # Every order of items, the given order first; at most 5040 orders.
    proc orders {items} {
        if {[llength $items] > 7} {
            error "kavel::draw: [llength $items] nets to order; at most 7 are tried in every order"
        }
        return [permutations $items]
    }

    proc permutations {items} {
        if {[llength $items] <= 1} {
            return [list $items]
        }
        set all {}
        for {set i 0} {$i < [llength $items]} {incr i} {
            set rest [lreplace $items $i $i]
            foreach tail [permutations $rest] {
                lappend all [concat [list [lindex $items $i]] $tail]
            }
        }
        return $all
    }

    # The track of a net on the grid inside the outline, with the shortest jogs (the lowest
    # of equals) whose wiring is clear of the laid rectangles: {y wiring}, or {} for none.
    proc track {spots laid outline} {
        foreach candidate [candidates $spots $outline] {
            lassign $candidate - y wiring
            if {[clear [lindex $wiring 2] $laid $outline]} {
                return [list $y $wiring]
            }
        }
        return {}
    }

    # Every track of a net on the grid whose wiring stays inside the outline, as
    # {jogs y wiring}, the shortest jogs first and the lowest of equals. Kept for the next
    # order of the nets, which asks again.
    variable candidate_cache {}
    proc candidates {spots outline} {
        variable candidate_cache
        set key [list $spots $outline]
        if {[dict exists $candidate_cache $key]} {
            return [dict get $candidate_cache $key]
        }
        set grid [::kavel::tech::get grid]
        set half [expr {[r metal2_width] / 2.0}]
        set found {}
        for {set k [expr {round(([lindex $outline 1] + $half) / $grid)}]} \
            {$k * $grid <= [lindex $outline 3] - $half + 1e-9} {incr k} {
            set y [um [expr {$k * $grid}]]
            set wiring [net_wiring $spots $y]
            if {[clear [lindex $wiring 2] {} $outline]} {
                lappend found [list [format %.6f [lindex $wiring 0]] $y $wiring]
            }
        }
        set found [lsort -real -index 0 $found]
        dict set candidate_cache $key $found
        return $found
    }

    # Rectangles inside the outline and at least M2.b from each laid one.
    proc clear {shapes laid outline} {
        lassign $outline ox1 oy1 ox2 oy2
        foreach shape $shapes {
            lassign $shape x1 y1 x2 y2
            if {$x1 < $ox1 - 1e-9 || $y1 < $oy1 - 1e-9 || $x2 > $ox2 + 1e-9 || $y2 > $oy2 + 1e-9} {
                return 0
            }
            foreach other $laid {
                if {![apart $shape $other [r metal2_space]]} {
                    return 0
                }
            }
        }
        return 1
    }

    # Each via's Metal1 cover (inside the pin's own Metal1), the Metal2, then the vias.
    proc paint_wiring {vias metal2} {
        set side [expr {[r via1] / 2.0 + [r via1_encl]}]
        set end [expr {[r via1] / 2.0 + [r via1_endcap]}]
        set cut [expr {[r via1] / 2.0 + [r metal2_encl]}]
        foreach via $vias {
            lassign $via x y dir
            if {$dir eq "x"} {
                metal1 [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
            } else {
                metal1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
            }
        }
        foreach m $metal2 {
            rect Metal2 {*}$m
        }
        # Magic's Via1 holds the cut and M2.c around it
        foreach via $vias {
            lassign $via x y
            rect Via1 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }

    # A port of the composite on a pin of its net, the first in the X lines' order: that
    # pin's largest Metal1 rectangle, labelled as pin does.
    proc port_on {row name index dir use} {
        dict for {inst placed} [dict get $row instances] {
            dict for {pin info} [dict get $placed pins] {
                if {[dict get $info net] ne $name} {
                    continue
                }
                set rect [largest [dict get $info rects]]
                if {![llength $rect]} {
                    error "kavel::draw: $inst $pin has no Metal1 shape for port $name"
                }
                pin $name $index $dir $use {*}$rect
                return
            }
        }
        error "kavel::draw: no pin of the X lines is on port $name"
    }

    # The rectangle of the greatest area, the first of equals; {} for none.
    proc largest {rects} {
        set best {}
        set area 0.0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {($x2 - $x1) * ($y2 - $y1) > $area + 1e-12} {
                set area [expr {($x2 - $x1) * ($y2 - $y1)}]
                set best $rect
            }
        }
        return $best
    }
}
