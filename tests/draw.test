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

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::draw
