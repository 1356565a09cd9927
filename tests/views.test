package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::views {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable writer [file join $root tools fault_min_period.tcl]
    variable patch [file join $root tests faults liberty_min_period_halved.patch]
    variable liberty [file join $root liberty kavel_typ_1p20V_25C.lib]
    source [file join $root tests repo_copy.tcl]

    close [file tempfile tmp kavel_views]
    file delete $tmp
    file mkdir $tmp

    proc read_text {file} {
        set f [open $file r]
        set text [read $f]
        close $f
        return $text
    }

    proc write_text {file text} {
        set f [open $file w]
        puts -nonewline $f $text
        close $f
        return $file
    }

    # tools/fault_min_period.tcl in dir, as make views runs it; returns {rc stderr}
    proc fault {dir cell liberty out} {
        variable writer
        set pwd [pwd]
        cd $dir
        set rc [catch {exec tclsh $writer $cell $liberty $out 2>@1} text]
        cd $pwd
        regsub {\n?child process exited abnormally$} $text "" text
        return [list $rc $text]
    }

    # THE COMMITTED PATCH
    test views-1 {the patch opens with a line that calls it a deliberate test bug} -body {
        string match "Deliberate test bug:*" [lindex [split [read_text $patch] \n] 0]
    } -result 1
    test views-2 {the committed patch applies to a copy with patch --dry-run -p1} -body {
        set copy [file join $tmp copy]
        ::kavel::test::copy_repo $root $copy
        set rc [catch {exec patch --dry-run -p1 -d $copy -i $patch} out]
        list $rc [string match "*kavel_typ_1p20V_25C.lib*" $out]
    } -result {0 1}
    test views-3 {the committed patch is what make views writes from the committed Liberty} -body {
        fault $root kv_tspc_dff_1 liberty/kavel_typ_1p20V_25C.lib [file join $tmp again.patch]
        expr {[read_text [file join $tmp again.patch]] eq [read_text $patch]}
    } -result 1
    test views-4 {the patch halves the min_period of the flop's CLK and changes nothing else} -body {
        set minus [regexp -all -inline -line {^-[^-].*$} [read_text $patch]]
        set plus [regexp -all -inline -line {^\+[^+].*$} [read_text $patch]]
        regexp {min_period : ([0-9.]+);} [lindex $minus 0] -> before
        regexp {min_period : ([0-9.]+);} [lindex $plus 0] -> after
        list [llength $minus] [llength $plus] [expr {abs($after - $before / 2.0) <= 0.00005}]
    } -result {1 1 1}

    # REFUSALS
    test views-5 {a cell missing from the Liberty fails} -body {
        fault $root kv_nocell_1 liberty/kavel_typ_1p20V_25C.lib [file join $tmp none.patch]
    } -result {1 {fault_min_period.tcl: liberty/kavel_typ_1p20V_25C.lib has no cell kv_nocell_1}}
    test views-6 {a cell without min_period fails} -body {
        set text [regsub -all -line {^\s*min_period : .*$} [read_text $liberty] ""]
        write_text [file join $tmp no_period.lib] $text
        fault $tmp kv_tspc_dff_1 no_period.lib [file join $tmp none.patch]
    } -result {1 {fault_min_period.tcl: kv_tspc_dff_1 in no_period.lib has no min_period}}
    test views-7 {a min_period that is not a number fails} -body {
        set text [regsub -all -line {min_period : [0-9.]+;} [read_text $liberty] {min_period : 0.1.2;}]
        write_text [file join $tmp garbled.lib] $text
        fault $tmp kv_tspc_dff_1 garbled.lib [file join $tmp none.patch]
    } -result {1 {fault_min_period.tcl: min_period of kv_tspc_dff_1 is '0.1.2'}}
    test views-8 {a missing Liberty fails} -body {
        fault $tmp kv_tspc_dff_1 missing.lib [file join $tmp none.patch]
    } -result {1 {fault_min_period.tcl: cannot read missing.lib}}

    file delete -force $tmp
    cleanupTests
}
namespace delete ::kavel::test::views
