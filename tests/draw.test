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

    # Draw kv_tspc_dff_1 with other sizes in Magic; returns the line that draw_cell.tcl
    # printed last about the cell.
    proc draw {sizes} {
        variable root
        variable tmp
        set build [file join $tmp [string map {" " _} $sizes]]
        catch {exec env CELL=kv_tspc_dff_1 BUILD=$build SIZES=$sizes \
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

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::draw
