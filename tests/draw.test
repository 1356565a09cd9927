package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::draw {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel

    close [file tempfile tmp kavel_draw]
    file delete $tmp
    file mkdir $tmp

    # VIEWS OF THE DIVIDER'S CELLS
    # The flops and the output stage are drawn once; each case draws kv_div45_1 on copies of
    # their views, where edits to a LEF (cell {old new ...}) stand for a cell drawn otherwise.
    variable flops [file join $tmp flops]
    foreach flop {kv_tspc_dff_1 kv_tspc_dffand2_1 kv_div45_1_output} {
        catch {exec env CELL=$flop BUILD=$flops magic -dnull -noconsole \
                   -rcfile [::kavel::kit::magicrc] [file join $root tools magic draw_cell.tcl] 2>@1}
    }
    variable count 0

    # Start drawing kv_div45_1 in build with the views edited and with the views named in
    # missing taken away; returns the channel of Magic's output.
    proc start_divider {build {edits {}} {missing {}}} {
        variable root
        variable flops
        foreach dir {mag views/lef parts/lef} {
            set files [glob -directory [file join $flops $dir] *]
            file mkdir [file join $build $dir]
            file copy {*}$files [file join $build $dir]
        }
        foreach {cell map} $edits {
            set file [file join $build views lef $cell.lef]
            if {![file exists $file]} {
                set file [file join $build parts lef $cell.lef]
            }
            set f [open $file r]
            set text [read $f]
            close $f
            set edited [string map $map $text]
            if {$edited eq $text} {
                error "divider: the edit does not change the LEF of $cell"
            }
            set f [open $file w]
            puts -nonewline $f $edited
            close $f
        }
        foreach view $missing {
            file delete [file join $build $view]
        }
        return [open |[list env CELL=kv_div45_1 BUILD=$build magic -dnull -noconsole \
                           -rcfile [::kavel::kit::magicrc] \
                           [file join $root tools magic draw_cell.tcl] 2>@1] r]
    }

    # The line that draw_cell.tcl printed first, once Magic has ended.
    proc drawn {channel} {
        set out [read $channel]
        catch {close $channel}
        return [lindex [regexp -all -line -inline {^draw_cell\.tcl: .*$} $out] 0]
    }

    # start_divider in a folder of its own, waiting for Magic
    proc divider {{edits {}} {missing {}}} {
        variable tmp
        variable count
        drawn [start_divider [file join $tmp divider[incr count]] $edits $missing]
    }


    # Draw a cell (kv_tspc_dff_1 unless named) with other sizes in Magic; returns the line
    # that draw_cell.tcl printed last about the cell.
    proc draw {sizes {cell kv_tspc_dff_1}} {
        variable root
        variable tmp
        set build [file join $tmp $cell [string map {" " _} $sizes]]
        catch {exec env CELL=$cell BUILD=$build SIZES=$sizes \
                   magic -dnull -noconsole -rcfile [::kavel::kit::magicrc] \
                   [file join $root tools magic draw_cell.tcl] 2>@1} out
        set lines [regexp -all -line -inline {^draw_cell\.tcl: .*$} $out]
        return [lindex $lines 0]
    }

    # DRAWING LIMITS OF THE FLOP
    test draw-1 {an output pmos of 1.20 um draws clean} {
        draw {wn_out 0.70 wp_out 1.20}
    } {draw_cell.tcl: kv_tspc_dff_1 drawn; Magic's own rule check counts 0}
    test draw-2 {an output pmos of 1.25 um is refused: pSD.i + pSD.d1 to the NWell tie} {
        draw {wn_out 0.70 wp_out 1.25}
    } {draw_cell.tcl: kv_tspc_dff_1: wp_out = 1.25 um does not fit the p row}
    test draw-3 {a clock pmos of 1.05 um draws clean} {
        draw {wp_clk 1.05}
    } {draw_cell.tcl: kv_tspc_dff_1 drawn; Magic's own rule check counts 0}
    test draw-4 {a clock pmos of 1.10 um is refused: its contact comes near the VDD rail} {
        draw {wp_clk 1.10}
    } {draw_cell.tcl: kv_tspc_dff_1: wp_clk = 1.10 um puts the CLK contact within M1.b of the VDD rail}
    test draw-5 {a read pmos of 1.0 um draws clean: the D pin stays clear of VDD} {
        draw {wn_read 0.70 wp_read 1.00}
    } {draw_cell.tcl: kv_tspc_dff_1 drawn; Magic's own rule check counts 0}
    test draw-6 {read devices too narrow for a contact are refused} {
        draw {wn_read 0.175 wp_read 0.25}
    } {draw_cell.tcl: kavel::draw: no room for a contact between 2.06 and 2.31}

    # DRAWING LIMITS OF THE TOGGLE
    test draw-6b {a clock pmos of 0.665 um draws clean, and one of 0.66 um is refused (Gat.b)} {
        list [draw {wp_clk 0.665}] [draw {wp_clk 0.66}]
    } {{draw_cell.tcl: kv_tspc_dff_1 drawn; Magic's own rule check counts 0} {draw_cell.tcl: kv_tspc_dff_1: wp_clk = 0.66 um puts the CLK bus within Gat.b of the x contact}}
    test draw-6c {a gate length past 0.13 um is refused (M1.b in the channel)} {
        draw {l 0.135}
    } {draw_cell.tcl: kv_tspc_dff_1: l = 0.135 um; the channel's Metal1 tracks are placed for 0.13 um gates}

    test draw-7 {toggle: an output nmos of 0.70 um draws clean} {
        draw {wn_out 0.70} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1 drawn; Magic's own rule check counts 0}
    test draw-8 {toggle: an output nmos of 0.705 um is refused: pSD.j to the substrate tie} {
        draw {wn_out 0.705} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1: wn_out = 0.705 um does not fit the n row}
    test draw-9 {toggle: an output pmos of 1.24 um draws clean} {
        draw {wp_out 1.24} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1 drawn; Magic's own rule check counts 0}
    test draw-10 {toggle: an output pmos of 1.245 um is refused: pSD.i + pSD.d1 to the NWell tie} {
        draw {wp_out 1.245} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1: wp_out = 1.245 um does not fit the p row}
    test draw-11 {toggle: a hold pmos of 1.01 um draws clean under the s track} {
        draw {wp_hold 1.01} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1 drawn; Magic's own rule check counts 0}
    test draw-12 {toggle: a hold pmos of 1.015 um is refused: its end cap comes within Gat.b of the s track} {
        draw {wp_hold 1.015} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1: wp_hold = 1.015 um brings its gate within Gat.b of the s track}
    test draw-13 {toggle: a clock pmos of 1.015 um is refused the same way} {
        draw {wp_clk 1.015} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1: wp_clk = 1.015 um brings its gate within Gat.b of the s track}
    test draw-14 {toggle: at l = 0.26 um an output pmos of 1.17 um draws clean under the lower s track} {
        draw {l 0.26 wp_clk 0.80 wp_hold 0.80 wp_read 1.17 wp_out 1.17} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1 drawn; Magic's own rule check counts 0}
    test draw-15 {toggle: at l = 0.26 um an output pmos of 1.175 um is refused: Gat.d to the s track} {
        draw {l 0.26 wp_clk 0.80 wp_hold 0.80 wp_read 1.17 wp_out 1.175} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1: wp_out = 1.175 um brings its diffusion within Gat.d of the s track}
    test draw-16 {toggle: a length of 0.265 um is refused: no room for the CLK link in the channel} {
        draw {l 0.265 wp_clk 0.80 wp_hold 0.80 wp_out 1.00} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1: l = 0.265 um leaves no room for the CLK link in the channel}
    test draw-17 {toggle: a hold nmos of 0.30 um draws clean} {
        draw {wn_hold 0.30} kv_tspc_div2_1
    } {draw_cell.tcl: kv_tspc_div2_1 drawn; Magic's own rule check counts 0}
    test draw-18 {toggle: a hold nmos too narrow for a contact is refused} {
        draw {wn_hold 0.295} kv_tspc_div2_1
    } {draw_cell.tcl: kavel::draw: no room for a contact between 0.885 and 1.18}

    # DRAWING LIMITS OF THE MERGED-AND FLOP
    test draw-19 {merged AND: series nmos of 0.70 um draw clean} {
        draw {wn_and 0.70} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1 drawn; Magic's own rule check counts 0}
    test draw-20 {merged AND: series nmos of 0.705 um are refused: pSD.j to the substrate tie} {
        draw {wn_and 0.705} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1: wn_and = 0.705 um does not fit the n row}
    test draw-21 {merged AND: series nmos of 0.30 um draw clean} {
        draw {wn_and 0.30} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1 drawn; Magic's own rule check counts 0}
    test draw-22 {merged AND: series nmos too narrow for a contact are refused} {
        draw {wn_and 0.295} kv_tspc_dffand2_1
    } {draw_cell.tcl: kavel::draw: no room for a contact between 0.885 and 1.18}
    test draw-23 {merged AND: read pmos of 0.97 um draw clean under the D2 contact} {
        draw {wp_read 0.97} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1 drawn; Magic's own rule check counts 0}
    test draw-24 {merged AND: read pmos of 0.975 um are refused: the D2 contact comes near the VDD rail} {
        draw {wp_read 0.975} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1: wp_read = 0.975 um puts the D2 contact within M1.b of the VDD rail}
    test draw-25 {merged AND: a clock pmos of 1.055 um draws clean} {
        draw {wp_clk 1.055} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1 drawn; Magic's own rule check counts 0}
    test draw-26 {merged AND: a clock pmos of 1.06 um is refused: its contact comes near the VDD rail} {
        draw {wp_clk 1.06} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1: wp_clk = 1.06 um puts the CLK contact within M1.b of the VDD rail}
    test draw-27 {merged AND: a clock pmos of 0.665 um draws clean over the x contact} {
        draw {wp_clk 0.665} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1 drawn; Magic's own rule check counts 0}
    test draw-28 {merged AND: a clock pmos of 0.66 um is refused: Gat.b to the x contact} {
        draw {wp_clk 0.66} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1: wp_clk = 0.66 um brings the CLK contact within Gat.b of the x contact}
    test draw-29 {merged AND: an output pmos of 1.24 um draws clean} {
        draw {wp_out 1.24} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1 drawn; Magic's own rule check counts 0}
    test draw-30 {merged AND: an output pmos of 1.245 um is refused: pSD.i + pSD.d1 to the NWell tie} {
        draw {wp_out 1.245} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1: wp_out = 1.245 um does not fit the p row}
    test draw-31 {merged AND: a length of 0.14 um draws clean in 13 sites} {
        draw {l 0.14} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1 drawn; Magic's own rule check counts 0}
    test draw-32 {merged AND: a length of 0.145 um is refused: the rows need more than 13 sites} {
        draw {l 0.145} kv_tspc_dffand2_1
    } {draw_cell.tcl: kv_tspc_dffand2_1: l = 0.145 um makes the rows longer than 13 sites}

    # THE DIVIDER ON ITS FLOPS
    # The rectangles of a LEF macro: {PIN name layer} or {OBS layer} -> {x1 y1 x2 y2} list.
    proc lef_shapes {file} {
        set f [open $file r]
        set text [read $f]
        close $f
        set shapes {}
        set where {}
        set layer ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {[^\s;]+} $line]
            switch -- [lindex $words 0] {
                PIN   { set where [list PIN [lindex $words 1]] }
                OBS   { set where OBS }
                LAYER { set layer [lindex $words 1] }
                RECT {
                    set box [lrange $words 1 end]
                    if {[llength $box] != 4 || [llength [lsearch -all -not -regexp $box {^-?[0-9.]+$}]]} {
                        error "$file: a RECT that is not four numbers: [string trim $line]"
                    }
                    dict lappend shapes [concat $where $layer] $box
                }
            }
        }
        return $shapes
    }

    # Whether a router's Via1 can land on the pin: a centre that the pin's Metal1 encloses
    # (via_spots), on the 5 nm grid, whose 0.29 um square of Metal2 keeps 0.21 um from every
    # rectangle of metal2.
    proc has_landing {pin metal2} {
        foreach spot [::kavel::draw::via_spots $pin] {
            lassign $spot x1 x2 y1 y2
            for {set i 0} {$i <= round(($x2 - $x1) / 0.005)} {incr i} {
                for {set j 0} {$j <= round(($y2 - $y1) / 0.005)} {incr j} {
                    set x [expr {$x1 + $i * 0.005}]
                    set y [expr {$y1 + $j * 0.005}]
                    set clear 1
                    foreach rect $metal2 {
                        lassign $rect ax1 ay1 ax2 ay2
                        if {max($ax1 - $x - 0.145, $x - 0.145 - $ax2) < 0.21 - 1e-9
                            && max($ay1 - $y - 0.145, $y - 0.145 - $ay2) < 0.21 - 1e-9} {
                            set clear 0
                            break
                        }
                    }
                    if {$clear} {
                        return 1
                    }
                }
            }
        }
        return 0
    }

    # The D2 pin of the merged-AND flop, the Metal1 that the wire of q3n and the MC pin land on
    variable d2 {RECT 0.150 2.990 0.600 3.380 ;}

    variable drawn_divider [file join $tmp divider]
    test draw-33 {the divider draws clean on its flops and its output stage} {
        drawn [start_divider $drawn_divider]
    } {draw_cell.tcl: kv_div45_1 drawn; Magic's own rule check counts 0}
    # Half the rail (0.22 um) and M2.b keep the cell's Metal2 off a power grid's Metal2.
    test draw-33b {the divider's Metal2 stays 0.43 um inside its bottom and top} -body {
        set metal2 [dict get [lef_shapes [file join $drawn_divider views lef kv_div45_1.lef]] {OBS Metal2}]
        set near {}
        foreach rect $metal2 {
            lassign $rect x1 y1 x2 y2
            if {$y1 < 0.43 - 1e-9 || $y2 > 3.78 - 0.43 + 1e-9} {
                lappend near $rect
            }
        }
        list [llength $metal2] $near
    } -match glob -result {[1-9]* {}}
    test draw-33c {a router's Via1 can land on the divider's CLK, MC and Q pins clear of its Metal2} -body {
        package require kavel::draw
        set shapes [lef_shapes [file join $drawn_divider views lef kv_div45_1.lef]]
        lmap port {CLK MC Q} {
            list $port [has_landing [dict get $shapes [list PIN $port Metal1]] [dict get $shapes {OBS Metal2}]]
        }
    } -result {{CLK 1} {MC 1} {Q 1}}
    test draw-34 {a flop's saved .mag keeps its pSD mask hints, in Magic's internal units} -body {
        set f [open [file join $flops mag kv_tspc_dff_1.mag] r]
        set text [read $f]
        close $f
        regexp -line -inline {^string MASKHINTS_PSD.*$} $text
    } -result {{string MASKHINTS_PSD -14 -36 1166 36 -14 352 1166 720}}
    test draw-35 {a Via1 fits Metal1 of 0.29 by 0.21 um either way, and not 5 nm less (V1.c, V1.c1)} -body {
        package require kavel::draw
        lmap rect {{0 0 0.29 0.21} {0 0 0.21 0.29} {0 0 0.285 0.21} {0 0 0.29 0.205}
                   {0 0 0.205 0.29} {0 0 0.21 0.285}} {
            lmap spot [::kavel::draw::via_spots [list $rect]] {lindex $spot end}
        }
    } -result {x y {} {} {} {}}
    test draw-36 {a D2 pin that holds no Via1 is refused, first as X3's pin of port MC} {
        divider [list kv_tspc_dffand2_1 [list $d2 {RECT 0.150 2.990 0.435 3.200 ;}]]
    } {draw_cell.tcl: kavel::draw: X3 D2 has no Metal1 shape that holds a Via1 for port MC}
    test draw-36b {a D pin of X1 that holds no Via1 is refused} {
        divider {kv_tspc_dff_1 {{RECT 0.150 1.560 0.600 1.955 ;} {RECT 0.150 1.560 0.435 1.770 ;}}}
    } {draw_cell.tcl: kavel::draw: X1 D has no Metal1 shape that holds a Via1}
    test draw-37 {an A pin of X4 within 0.43 um of the top leaves net q1 no Metal2 track} {
        divider {kv_div45_1_output {{RECT 0.150 1.310 0.600 2.010 ;} {RECT 0.150 3.170 0.600 3.380 ;}}}
    } {draw_cell.tcl: kavel::draw: no Metal2 track for net q1 stays inside the cell's Metal2 outline}
    test draw-38 {a D pin at the cell's side leaves net q2 no Metal2 track inside half M2.b} {
        divider {kv_tspc_dff_1 {{RECT 0.150 1.560 0.600 1.955 ;} {RECT 0.000 1.560 0.450 1.955 ;}}}
    } {draw_cell.tcl: kavel::draw: no Metal2 track for net q2 stays inside the cell's Metal2 outline}
    test draw-39 {a flop that is not drawn yet is refused, its Magic view or its LEF} -body {
        list [divider {} mag/kv_tspc_dffand2_1.mag] [divider {} views/lef/kv_tspc_dffand2_1.lef]
    } -match glob -result {{draw_cell.tcl: kavel::draw: no Magic view */mag/kv_tspc_dffand2_1.mag} {draw_cell.tcl: kavel::draw: no LEF */views/lef/kv_tspc_dffand2_1.lef}}
    test draw-39b {an output stage that is not drawn yet is refused, its Magic view or its LEF} -body {
        list [divider {} mag/kv_div45_1_output.mag] [divider {} parts/lef/kv_div45_1_output.lef]
    } -match glob -result {{draw_cell.tcl: kavel::draw: no Magic view */mag/kv_div45_1_output.mag} {draw_cell.tcl: kavel::draw: no LEF */parts/lef/kv_div45_1_output.lef}}
    test draw-40 {a garbled pin rectangle in a flop's LEF is refused} -body {
        divider [list kv_tspc_dffand2_1 [list $d2 {RECT 0.150 2.990 0.600 ;}]]
    } -match glob -result {draw_cell.tcl: kavel::draw: */views/lef/kv_tspc_dffand2_1.lef: pin D2 has a RECT that is not four numbers: RECT 0.150 2.990 0.600 ;}

    # THE DIVIDER'S WIRING, WITHOUT MAGIC
    test draw-41 {a pin's via sits on its spot nearest the track, in either order} -body {
        package require kavel::draw
        set near {1.0 1.0 2.0 2.5 y}
        set far {1.0 1.0 0.5 0.8 x}
        lmap spots [list [list $near $far] [list $far $near]] {
            lrange [::kavel::draw::net_wiring [list $spots] 1.9] 1 1
        }
    } -result {{{{1.000 2.000 y}}} {{{1.000 2.000 y}}}}
    test draw-42 {a net takes the lowest track with no jog, M2.b above a laid rectangle, or none} -body {
        package require kavel::draw
        set spots {{{1.0 1.0 0.5 1.5 x}} {{3.0 3.0 0.5 1.5 x}}}
        list [lindex [::kavel::draw::track $spots {} {0.105 0.105 10 3.675}] 0] \
            [lindex [::kavel::draw::track $spots {{0 0.3 5 0.6}} {0.105 0.105 10 3.675}] 0] \
            [::kavel::draw::track $spots {} {0.105 0.105 10 0.3}]
    } -result {0.500 0.910 {}}
    test draw-43 {a port sits on its pin's largest rectangle, in either order} -body {
        package require kavel::draw
        list [::kavel::draw::largest {{0 0 1 1} {0 0 2 0.6}}] \
            [::kavel::draw::largest {{0 0 2 0.6} {0 0 1 1}}] [::kavel::draw::largest {}]
    } -result {{0 0 2 0.6} {0 0 2 0.6} {}}
    # Net a reaches every track with no jog and takes the lowest, where net b's pins can
    # only be reached; in the other order both are wired.
    test draw-44 {nets that one order cannot wire are wired in another} -body {
        package require kavel::draw
        set a [list a 0 {{{1.0 1.0 0.5 3.0 x}} {{5.0 5.0 0.5 3.0 x}}}]
        set b [list b 0 {{{2.0 2.0 0.5 0.6 x}} {{4.0 4.0 0.5 0.6 x}}}]
        set outline {0.105 0.105 10 3.675}
        list [lindex [::kavel::draw::lay_tracks [list $a $b] $outline] 2] \
            [lindex [::kavel::draw::lay_tracks [list $b $a] $outline] 0]
    } -result {b {b 0.500 a 0.910}}
    test draw-45 {the orders hold every order of the nets once, the given order first} -body {
        package require kavel::draw
        set all [::kavel::draw::orders {p x y z}]
        list [llength $all] [lindex $all 0] [llength [lsort -unique $all]]
    } -result {24 {p x y z} 24}
    test draw-46 {more than seven nets to order is refused} -body {
        package require kavel::draw
        ::kavel::draw::orders {a b c d e f g h}
    } -returnCodes error -result {kavel::draw: 8 nets to order; at most 7 are tried in every order}

    # LANDINGS OF THE PORTS
    test draw-47 {landings on a pin, the highest first; one on 0.29 by 0.21 um, none on 5 nm less} -body {
        package require kavel::draw
        lmap rect {{6.54 0.53 6.80 3.13} {0 0 0.29 0.21} {0 0 0.285 0.21}} {
            ::kavel::draw::landings $rect
        }
    } -result {{{6.670 2.985} {6.645 1.830} {6.695 1.830} {6.670 1.830} {6.670 0.675}} {{0.145 0.105}} {}}
    test draw-48 {every choice of one landing a port, the first first, at most five of each} -body {
        package require kavel::draw
        list [::kavel::draw::choices {{a1 a2} {b1 b2 b3}}] [::kavel::draw::choices {{1 2 3 4 5 6 7} {x}}]
    } -result {{{a1 b1} {a1 b2} {a1 b3} {a2 b1} {a2 b2} {a2 b3}} {{1 x} {2 x} {3 x} {4 x} {5 x}}}
    # Net a can only take the track at 0.53 um, whose Metal2 ends at 0.63 um. The pad of a
    # landing at 0.98 um begins 0.205 um above that.
    test draw-49 {a track 0.205 um under a landing's pad is refused, 0.21 um under it taken} -body {
        package require kavel::draw
        set a [list a 0 {{{1.0 1.0 0.53 0.53 x}} {{5.0 5.0 0.53 0.53 x}}}]
        set pad [::kavel::draw::landing_pad {3.0 0.98}]
        lassign $pad x1 y1 x2 y2
        list [format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]] [lmap y {0.98 0.985} {
            set laid [::kavel::draw::lay_tracks [list $a] {0.105 0.43 10 3.35} \
                          [list [::kavel::draw::landing_pad [list 3.0 $y]]]]
            list [lindex $laid 0] [lindex $laid 2]
        }]
    } -result {{0.290 0.290} {{{} a} {{a 0.530} {}}}}
    # The outline as wire_nets sets it: half M2.b inside the sides, metal2_edge inside the
    # bottom and top. A net whose pins hold a Via1 at y only has the track at y.
    test draw-50 {a track whose Metal2 comes 0.425 um from the bottom or top is no candidate, 0.43 um is} -body {
        package require kavel::draw
        set edge [::kavel::draw::r metal2_edge]
        set outline [list 0.105 $edge 10 [expr {[::kavel::tech::get site_height] - $edge}]]
        lmap y {0.525 0.53 3.25 3.255} {
            set spots [list [list [list 1.0 1.0 $y $y x]] [list [list 5.0 5.0 $y $y x]]]
            lmap candidate [::kavel::draw::candidates $spots $outline] {lindex $candidate 1}
        }
    } -result {{} 0.530 3.250 {}}

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::draw
