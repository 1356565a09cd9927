package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::period {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel::rate
    package require kavel::liberty

    variable cases [file join $root tests cases period]
    variable bench [file join $root bench period.tcl]

    close [file tempfile tmp kavel_period]
    file delete $tmp
    file mkdir $tmp

    # SCHEMATIC AT THE SLOW CORNER
    variable header [file join $tmp header.spice]
    variable netlist [file join $tmp cell.spice]
    ::kavel::rate::write_header $header ss 1.08 125
    set f [open $netlist w]
    puts -nonewline $f [::kavel::cell::spice_view \
                            [::kavel::cell::load [file join $root cells kv_tspc_dff_1.tcl]]]
    close $f

    # the divider's schematic, flattened as its extracted netlist is
    source [file join $root tests cases rate flat_netlist.tcl]
    variable div45_netlist [file join $tmp div45.spice]
    set f [open $div45_netlist w]
    puts -nonewline $f [flat_netlist $root kv_div45_1]
    close $f

    # Runs the bench (or another script) in the repository with signoff's environment, less
    # the variables named in unset; returns {exit-code stdout stderr}.
    variable run 0
    proc bench {argv {unset {}} {script ""} {corner slow_1p08V_125C} {netlist ""}} {
        variable root
        variable bench
        variable header
        variable tmp
        variable run
        if {$script eq ""} {
            set script $bench
        }
        if {$netlist eq ""} {
            set netlist [set [namespace current]::netlist]
        }
        set dir [file join $tmp run_[incr run]]
        set environment {}
        foreach {var value} [list SIGNOFF_CORNER $corner SIGNOFF_HEADER $header \
                                 SIGNOFF_NETLIST $netlist SIGNOFF_DIR $dir] {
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
        set f [open [file join $cases passes.lib] r]
        set text [string map $map [read $f]]
        close $f
        set file [file join $tmp $name]
        set f [open $file w]
        puts -nonewline $f $text
        close $f
        return $file
    }

    # THE FLOP'S SCHEMATIC IN NGSPICE
    test period-1 {a min_period at which the flop toggles right gives 1} -body {
        bench [list kv_tspc_dff_1 [file join $cases passes.lib]]
    } -result {0 {min_period_ns = 0.5
right_at_min_period = 1} {}}
    test period-2 {a min_period of 100 ps (in a Liberty in ps) gives 0 and the reason} -body {
        lassign [bench [list kv_tspc_dff_1 [file join $cases fails.lib]]] rc out err
        set lines [split $out \n]
        list $rc [lrange $lines 0 1] [string match "reason: load * F: *" [lindex $lines 2]] \
            [llength $lines] $err
    } -result {0 {{min_period_ns = 0.1} {right_at_min_period = 0}} 1 3 {}}

    # THE DIVIDER'S SCHEMATIC IN NGSPICE
    test period-10 {a min_period at which the divider counts right gives 1} -body {
        bench [list kv_div45_1 [file join $cases div45_passes.lib]] {} "" slow_1p08V_125C \
            $div45_netlist
    } -result {0 {min_period_ns = 0.5
right_at_min_period = 1} {}}
    test period-11 {a min_period of 0.2 ns, above the divider's fmax, gives 0 and the reason} -body {
        lassign [bench [list kv_div45_1 [file join $cases div45_fails.lib]] {} "" \
                     slow_1p08V_125C $div45_netlist] rc out err
        set lines [split $out \n]
        list $rc [lrange $lines 0 1] [string match "reason: load * F: q *edge *" [lindex $lines 2]] \
            [llength $lines] $err
    } -result {0 {{min_period_ns = 0.2} {right_at_min_period = 0}} 1 3 {}}

    # NO FIGURE
    test period-3 {a pin without min_period prints why, no figure, and exits 1} -body {
        bench [list kv_tspc_dff_1 [file join $cases no_min_period.lib]]
    } -result [list 1 {} "liberty: [file join $cases no_min_period.lib] line 8:\
                           pin (CLK) has no attribute min_period"]
    test period-4 {an unset SIGNOFF_CORNER prints why and exits 1} -body {
        bench kv_tspc_dff_1 {SIGNOFF_CORNER}
    } -result {1 {} {period: SIGNOFF_CORNER is not set}}
    test period-5 {the corner's committed Liberty is read by default} -body {
        lassign [bench kv_tspc_dff_1] rc out err
        list $rc [lindex [split $out \n] 0] $err
    } -result [list 0 "min_period_ns = [::kavel::liberty::attr [::kavel::liberty::pin [::kavel::liberty::cell [::kavel::liberty::read [file join $root liberty kavel_slow_1p08V_125C.lib]] kv_tspc_dff_1] CLK] min_period]" {}]
    test period-5b {a corner with no committed Liberty exits 1} -body {
        bench kv_tspc_dff_1 {} "" unlisted_1p00V_0C
    } -result [list 1 {} "liberty: cannot read $root/liberty/kavel_unlisted_1p00V_0C.lib"]
    test period-6 {a Liberty without the cell exits 1} -body {
        set file [copy_case no_cell.lib {{cell (kv_tspc_dff_1)} {cell (kv_other_1)}}]
        lassign [bench [list kv_tspc_dff_1 $file]] rc out err
        list $rc $out [string match "*has no cell (kv_tspc_dff_1)" $err]
    } -result {1 {} 1}
    test period-7 {a min_period that is not a number exits 1} -body {
        set file [copy_case garbled.lib {{min_period : 0.5;} {min_period : fast;}}]
        lassign [bench [list kv_tspc_dff_1 $file]] rc out err
        list $rc $out [string match "*min_period of kv_tspc_dff_1 pin CLK is 'fast'*" $err]
    } -result {1 {} 1}
    test period-8 {a missing Liberty file exits 1} -body {
        bench [list kv_tspc_dff_1 [file join $tmp no_such.lib]]
    } -result [list 1 {} "liberty: cannot read [file join $tmp no_such.lib]"]
    test period-9 {a run that ngspice cannot finish prints no figure and exits 1} -body {
        set wrapper [file join $tmp dies.tcl]
        set f [open $wrapper w]
        puts $f [list lappend auto_path [file join $root lib]]
        puts $f "package require kavel::rate"
        puts $f [list set ::kavel::rate::ngspice \
                     [list tclsh [file join $root tests cases rate fake_ngspice.tcl] dies]]
        puts $f [list source $bench]
        close $f
        lassign [bench [list kv_tspc_dff_1 [file join $cases passes.lib]] {} $wrapper] rc out err
        list $rc $out [string match "rate: ngspice failed in *" $err]
    } -result {1 {} 1}

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::period
