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
    # The flops are drawn once; each case draws kv_div45_1 on copies of their views, where
    # edits to a flop's LEF (cell {old new ...}) stand for a flop drawn otherwise.
    variable flops [file join $tmp flops]
    foreach flop {kv_tspc_dff_1 kv_tspc_dffand2_1} {
        catch {exec env CELL=$flop BUILD=$flops magic -dnull -noconsole \
                   -rcfile [::kavel::kit::magicrc] [file join $root tools magic draw_cell.tcl] 2>@1}
    }
    variable count 0

    # Draw kv_div45_1 with the flops' views edited and with the views named in missing
    # taken away; returns the line that draw_cell.tcl printed first.
    proc divider {{edits {}} {missing {}}} {
        variable root
        variable tmp
        variable flops
        variable count
        set build [file join $tmp divider[incr count]]
        foreach dir {mag views/lef} {
            set files [glob -directory [file join $flops $dir] *]
            file mkdir [file join $build $dir]
            file copy {*}$files [file join $build $dir]
        }
        foreach {flop map} $edits {
            set file [file join $build views lef $flop.lef]
            set f [open $file r]
            set text [read $f]
            close $f
            set edited [string map $map $text]
            if {$edited eq $text} {
                error "divider: the edit does not change the LEF of $flop"
            }
            set f [open $file w]
            puts -nonewline $f $edited
            close $f
        }
        foreach view $missing {
            file delete [file join $build $view]
        }
        catch {exec env CELL=kv_div45_1 BUILD=$build magic -dnull -noconsole \
                   -rcfile [::kavel::kit::magicrc] [file join $root tools magic draw_cell.tcl] 2>@1} out
        return [lindex [regexp -all -line -inline {^draw_cell\.tcl: .*$} $out] 0]
    }

    # The D2 pin of the merged-AND flop, the Metal1 that the wire of q3n and the MC pin land on
    variable d2 {RECT 0.150 2.990 0.600 3.380 ;}

    test draw-33 {the divider draws clean on its flops} {
        divider
    } {draw_cell.tcl: kv_div45_1 drawn; Magic's own rule check counts 0}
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
    test draw-36 {a D2 pin that holds no Via1 is refused} {
        divider [list kv_tspc_dffand2_1 [list $d2 {RECT 0.150 2.990 0.435 3.200 ;}]]
    } {draw_cell.tcl: kavel::draw: X2 D2 has no Metal1 shape that holds a Via1}
    test draw-37 {a Q_N pin of X1 above the clock track leaves net Q no Metal2 track} {
        divider {kv_tspc_dff_1 {{RECT 5.200 0.530 5.460 3.130 ;} {RECT 5.200 3.000 5.460 3.380 ;}}}
    } {draw_cell.tcl: kavel::draw: no Metal2 track for net Q keeps M2.b from the wiring laid before it and from the next cell, in any order of the nets}
    test draw-38 {a D pin at the cell's side leaves net q2 no Metal2 track inside half M2.b} {
        divider {kv_tspc_dff_1 {{RECT 0.150 1.560 0.600 1.955 ;} {RECT 0.000 1.560 0.450 1.955 ;}}}
    } {draw_cell.tcl: kavel::draw: no Metal2 track for net q2 keeps M2.b from the wiring laid before it and from the next cell, in any order of the nets}
    test draw-39 {a flop that is not drawn yet is refused, its Magic view or its LEF} -body {
        list [divider {} mag/kv_tspc_dffand2_1.mag] [divider {} views/lef/kv_tspc_dffand2_1.lef]
    } -match glob -result {{draw_cell.tcl: kavel::draw: no Magic view */mag/kv_tspc_dffand2_1.mag} {draw_cell.tcl: kavel::draw: no LEF */views/lef/kv_tspc_dffand2_1.lef}}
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
    test draw-45 {the orders keep the pads in front and start with the given order} -body {
        package require kavel::draw
        set all [::kavel::draw::orders {p x y z} 1]
        list [llength $all] [lindex $all 0] [lsort -unique [lmap order $all {lindex $order 0}]]
    } -result {6 {p x y z} p}
    test draw-46 {more than seven nets to order is refused} -body {
        package require kavel::draw
        ::kavel::draw::orders {a b c d e f g h} 0
    } -returnCodes error -result {kavel::draw: 8 nets to order; at most 7 are tried in every order}

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::draw
