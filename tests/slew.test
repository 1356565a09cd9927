package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::slew {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel::rate

    variable cases [file join $root tests cases slew]
    variable bench [file join $root bench slew.tcl]

    close [file tempfile tmp kavel_slew]
    file delete $tmp
    file mkdir $tmp

    # SCHEMATICS
    variable netlists {}
    foreach cell {kv_tspc_div2_1 kv_tspc_dff_1} {
        set file [file join $tmp $cell.spice]
        set f [open $file w]
        puts -nonewline $f [::kavel::cell::spice_view \
                                [::kavel::cell::load [file join $root cells $cell.tcl]]]
        close $f
        dict set netlists $cell $file
    }

    # Runs the bench (or another script) in the repository with signoff's environment, less
    # the variables named in unset; returns {exit-code stdout stderr}.
    variable run 0
    proc bench {argv {unset {}} {script ""}} {
        variable root
        variable bench
        variable netlists
        variable tmp
        variable run
        if {$script eq ""} {
            set script $bench
        }
        set dir [file join $tmp run_[incr run]]
        set environment {}
        foreach {var value} [list SIGNOFF_NETLIST [dict get $netlists [lindex $argv 0]] \
                                 SIGNOFF_DIR $dir] {
            if {$var in $unset} {
                set environment [linsert $environment 0 -u $var]
            } else {
                lappend environment $var=$value
            }
        }
        set errors [file join $tmp stderr_$run.txt]
        set pwd [pwd]
        cd $root
        set rc [catch {exec env {*}$environment tclsh $script {*}$argv 2> $errors} out]
        cd $pwd
        regsub {\n?child process exited abnormally$} $out "" out
        set f [open $errors r]
        set err [string trim [read $f]]
        close $f
        return [list $rc $out $err]
    }

    proc copy_case {name map} {
        variable cases
        variable tmp
        set f [open [file join $cases div2_under.lib] r]
        set text [string map $map [read $f]]
        close $f
        set file [file join $tmp $name]
        set f [open $file w]
        puts -nonewline $f $text
        close $f
        return $file
    }

    # The bench with the fake ngspice of the rate tests in the given mode.
    proc faked {mode argv} {
        variable root
        variable bench
        variable tmp
        set wrapper [file join $tmp fake_$mode.tcl]
        set f [open $wrapper w]
        puts $f [list lappend auto_path [file join $root lib]]
        puts $f "package require kavel::rate"
        puts $f [list set ::kavel::rate::ngspice \
                     [list tclsh [file join $root tests cases rate fake_ngspice.tcl] $mode]]
        puts $f [list source $bench]
        close $f
        return [bench $argv {} $wrapper]
    }

    # THE TOGGLE'S SCHEMATIC ON FAST TRANSISTORS, JUST UNDER AND JUST OVER ITS LIMIT
    test slew-1 {a max_transition just under the limit found at ff 1.2 V 125 C gives 1} -body {
        bench [list kv_tspc_div2_1 [file join $cases div2_under.lib]]
    } -result {0 {max_transition_ns = 0.3341
ff_1p20V_125C: right
ff_1p20V_25C: right
ff_1p08V_125C: right
right_at_max_transition = 1} {}}
    test slew-2 {one just over it gives 0 and names the corner that fails} -body {
        lassign [bench [list kv_tspc_div2_1 [file join $cases div2_over.lib]]] rc out err
        set lines [split $out \n]
        list $rc [lindex $lines 0] [string match "ff_1p20V_125C: wrong, *" [lindex $lines 1]] \
            [lrange $lines 2 end] $err
    } -result {0 {max_transition_ns = 0.349} 1 {{ff_1p20V_25C: right} {ff_1p08V_125C: right} {right_at_max_transition = 0}} {}}

    # THE FLOP'S SCHEMATIC: ITS DATA FROM A SOURCE IS RUN FIRST
    test slew-3 {the flop at 0.64 ns fails with its data from the source} -body {
        set file [copy_case dff_wide.lib {kv_tspc_div2_1 kv_tspc_dff_1 0.3341 0.64}]
        lassign [bench [list kv_tspc_dff_1 $file]] rc out err
        set lines [split $out \n]
        list $rc [lindex $lines end] [string match "ff_1p20V_125C: wrong, data from its source, *" \
                                          [lindex $lines 1]] $err
    } -result {0 {right_at_max_transition = 0} 1 {}}
    test slew-4 {the flop at 0.1 ns is right with its data from the source and as a divide-by-2} -body {
        set file [copy_case dff_narrow.lib {kv_tspc_div2_1 kv_tspc_dff_1 0.3341 0.1}]
        lassign [bench [list kv_tspc_dff_1 $file]] rc out err
        list $rc [lindex [split $out \n] end] $err \
            [llength [glob -nocomplain -directory [file join $tmp run_$run ff_1p20V_125C step] *]]
    } -result {0 {right_at_max_transition = 1} {} 2}

    # THE LARGER OF TWO STATED LIMITS, IN EITHER ORDER
    test slew-5 {two files that differ: the larger limit is run, whichever comes first} -body {
        set small [copy_case small.lib {0.3341 0.2}]
        set large [copy_case large.lib {0.3341 0.25}]
        lmap order [list [list $small $large] [list $large $small]] {
            lindex [split [lindex [faked toggles [list kv_tspc_div2_1 {*}$order]] 1] \n] 0
        }
    } -result {{max_transition_ns = 0.25} {max_transition_ns = 0.25}}
    test slew-6 {a limit in ps is read in seconds} -body {
        set file [copy_case in_ps.lib {{"1ns"} {"1ps"} 0.3341 250}]
        lindex [split [lindex [faked toggles [list kv_tspc_div2_1 $file]] 1] \n] 0
    } -result {max_transition_ns = 0.25}

    # MISSING OR GARBLED INPUTS
    test slew-7 {an unset SIGNOFF_NETLIST prints why and exits 1} -body {
        bench [list kv_tspc_div2_1 [file join $cases div2_under.lib]] {SIGNOFF_NETLIST}
    } -result {1 {} {slew: SIGNOFF_NETLIST is not set}}
    test slew-8 {a missing Liberty file exits 1} -body {
        bench [list kv_tspc_div2_1 [file join $tmp no_such.lib]]
    } -result [list 1 {} "liberty: cannot read [file join $tmp no_such.lib]"]
    test slew-9 {a pin without max_transition exits 1} -body {
        set file [copy_case no_limit.lib {{max_transition : 0.3341;} {}}]
        lassign [bench [list kv_tspc_div2_1 $file]] rc out err
        list $rc $out [string match "*pin (CLK) has no attribute max_transition" $err]
    } -result {1 {} 1}
    test slew-10 {a max_transition that is not a number exits 1} -body {
        set file [copy_case garbled.lib {0.3341 fast}]
        lassign [bench [list kv_tspc_div2_1 $file]] rc out err
        list $rc $out [string match "*max_transition of kv_tspc_div2_1 pin CLK is 'fast'*" $err]
    } -result {1 {} 1}
    test slew-11 {a Liberty without the cell exits 1} -body {
        set file [copy_case no_cell.lib {{cell (kv_tspc_div2_1)} {cell (kv_other_1)}}]
        lassign [bench [list kv_tspc_div2_1 $file]] rc out err
        list $rc $out [string match "*has no cell (kv_tspc_div2_1)" $err]
    } -result {1 {} 1}
    test slew-12 {a run that ngspice cannot finish prints no figure and exits 1} -body {
        lassign [faked dies [list kv_tspc_div2_1 [file join $cases div2_under.lib]]] rc out err
        list $rc $out [string match "rate: ngspice failed in *" $err]
    } -result {1 {} 1}

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::slew
