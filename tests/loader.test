package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::loader {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel

    variable file [file join $root cells kv_tspc_dff_1.tcl]
    ::kavel::cell::load $file
    variable sizes $::cell::kv_tspc_dff_1::sizes
    variable ports $::cell::kv_tspc_dff_1::ports
    variable function $::cell::kv_tspc_dff_1::function
    variable spice $::cell::kv_tspc_dff_1::spice

    close [file tempfile tmp kavel_loader]
    file delete $tmp
    file mkdir $tmp

    # Check the real cell with other sizes and/or another subcircuit; returns the checked
    # cell, or "refused: <message>".
    proc check {newsizes {template ""}} {
        variable file
        variable ports
        variable function
        variable spice
        if {$template eq ""} {set template $spice}
        if {[catch {::kavel::cell::check $file kv_tspc_dff_1 $newsizes $ports \
                        $function $template} result]} {
            return "refused: $result"
        }
        return $result
    }

    # The w or l of one device of a checked cell.
    proc device {cell dev key} {
        foreach d [dict get $cell devices] {
            if {[dict get $d name] eq $dev} {return [dict get $d $key]}
        }
        return "no device $dev"
    }

    # Refused, naming the cell file first and then $what?
    proc refused {result what} {
        variable file
        list [string match "refused: $file: *" $result] \
            [expr {[string first $what $result] >= 0}]
    }

    test loader-1 {a width just under the kit's minimum is refused, naming cell and device} -body {
        # wn_read sizes XMN1 first
        refused [check [dict replace $sizes wn_read 0.145]] \
            "kv_tspc_dff_1 device XMN1: w=0.145 um is below the kit's minimum 0.15 um"
    } -result {1 1}

    test loader-2 {a width at the kit's minimum is accepted} -body {
        device [check [dict replace $sizes wn_read 0.15]] XMN1 w
    } -result 0.15

    test loader-3 {a length just under the kit's minimum is refused, naming cell and device} -body {
        refused [check [dict replace $sizes l 0.125]] \
            "kv_tspc_dff_1 device XMP1: l=0.125 um is below the kit's minimum 0.13 um"
    } -result {1 1}

    test loader-4 {a length at the kit's minimum is accepted} -body {
        device [check [dict replace $sizes l 0.13]] XMN7 l
    } -result 0.13

    test loader-5 {a size off the 5 nm grid is refused, naming cell and device} -body {
        # XMN1 is the first device that takes wn_read
        refused [check [dict replace $sizes wn_read 0.152]] \
            "kv_tspc_dff_1 device XMN1: w=0.152 um is off the 0.005 um grid"
    } -result {1 1}

    test loader-6 {a size on the 5 nm grid is accepted} -body {
        device [check [dict replace $sizes wn_read 0.155]] XMN2 w
    } -result 0.155

    test loader-7 {a .subckt port line in another order than ports is refused} -body {
        set swapped [string map {"kv_tspc_dff_1 CLK D " "kv_tspc_dff_1 D CLK "} $spice]
        if {$swapped eq $spice} {return "port line not found in the cell source"}
        refused [check $sizes $swapped] \
            ".subckt ports 'D CLK Q Q_N VDD VSS' differ from ports 'CLK D Q Q_N VDD VSS'"
    } -result {1 1}

    test loader-8 {a size that no device uses is refused} -body {
        refused [check [dict replace $sizes wn_spare 0.5]] "size wn_spare is used by no device"
    } -result {1 1}

    test loader-9 "a \${key} with no size is refused" -body {
        refused [check [dict remove $sizes wp_out]] "names size 'wp_out', which sizes lacks"
    } -result {1 1}

    test loader-10 {a model other than the 1.2 V nmos and pmos is refused} -body {
        set hv [string map {sg13_lv_nmos sg13_hv_nmos} $spice]
        refused [check $sizes $hv] \
            "kv_tspc_dff_1 device XMN1: model 'sg13_hv_nmos' is not one of"
    } -result {1 1}

    test loader-11 {a garbled cell source is refused, naming the file} -setup {
        set garbled [file join $tmp kv_garbled_1.tcl]
        set fh [open $garbled w]
        puts $fh "namespace eval ::cell::kv_garbled_1 \{\n    variable name kv_garbled_1\n"
        close $fh
    } -body {
        set rc [catch {::kavel::cell::load $garbled} msg]
        list $rc [string match "$garbled: cell source does not load: *" $msg]
    } -cleanup {
        catch {namespace delete ::cell::kv_garbled_1}
    } -result {1 1}

    test loader-12 {a missing cell source is refused, naming it} -body {
        set missing [file join $tmp kv_missing_1.tcl]
        set rc [catch {::kavel::cell::load $missing} msg]
        list $rc $msg
    } -result [list 1 "[file join $tmp kv_missing_1.tcl]: no such cell source"]

    test loader-13 {the real cell loads with 13 devices and its ports in order} -body {
        set cell [::kavel::cell::load $file]
        set names {}
        foreach port [dict get $cell ports] {lappend names [lindex $port 0]}
        list [llength [dict get $cell devices]] $names
    } -result {13 {CLK D Q Q_N VDD VSS}}

    test loader-14 {other sizes replace the cell's own and reach its devices} -body {
        set cell [::kavel::cell::with_sizes [::kavel::cell::load $file] {wn_clk 0.50}]
        set widths {}
        foreach dev [dict get $cell devices] {
            if {[dict get $dev g] eq "CLK" && [dict get $dev model] eq "sg13_lv_nmos"} {
                lappend widths [dict get $dev w]
            }
        }
        list $widths [dict get $cell sizes wp_clk]
    } -result {{0.50 0.50} 1.00}

    test loader-15 {a size the cell lacks is refused} -body {
        catch {::kavel::cell::with_sizes [::kavel::cell::load $file] {wn_clock 0.50}} msg
        set msg
    } -result "$file: kv_tspc_dff_1 has no size wn_clock"

    test loader-16 {other sizes just under the kit's minimum width are refused} -body {
        catch {::kavel::cell::with_sizes [::kavel::cell::load $file] {wn_read 0.145}} msg
        string match "*device XMN1: w=0.145 um is below the kit's minimum 0.15 um" $msg
    } -result 1

    # SOURCES OF CELLS AND PARTS
    test loader-17 {a library cell's source comes before a part of the same name, a part before none} -setup {
        set sources [file join $tmp sources]
        file mkdir [file join $sources parts]
        foreach name {kv_both_1.tcl parts/kv_both_1.tcl parts/kv_part_1.tcl} {
            close [open [file join $sources $name] w]
        }
    } -body {
        lmap name {kv_both_1 kv_part_1 kv_neither_1} {
            string range [::kavel::cell::source_file $sources $name] [string length $sources] end
        }
    } -result {/kv_both_1.tcl /parts/kv_part_1.tcl /kv_neither_1.tcl}
    test loader-18 {the library path given for neither is refused by load} -body {
        set neither [::kavel::cell::source_file [file join $root cells] kv_neither_1]
        list [catch {::kavel::cell::load $neither} msg] $msg
    } -result [list 1 "[file join $root cells kv_neither_1.tcl]: no such cell source"]

    # SUBCIRCUITS OF A VIEW
    test loader-19 {the divider's view holds its output stage's subcircuit before its own} -body {
        set cell [::kavel::cell::load [file join $root cells kv_div45_1.tcl]]
        regexp -all -inline -line {^\.subckt \S+} [::kavel::cell::spice_view $cell]
    } -result {{.subckt kv_div45_1_output} {.subckt kv_div45_1}}
    test loader-20 {a flop's view holds its own subcircuit only} -body {
        regexp -all -inline -line {^\.subckt \S+} [::kavel::cell::spice_view [::kavel::cell::load $file]]
    } -result {{.subckt kv_tspc_dff_1}}

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::loader
