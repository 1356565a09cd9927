package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::sim_div45 {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root tb div45_tb.v]
    variable cases [file join $root tests cases div45]
    variable patch [file join $root tests faults div45_mc_inverted.patch]

    close [file tempfile tmp kavel_sim_div45]
    file delete $tmp
    file mkdir $tmp

    # The working tree as git sees it (tracked files and the new ones it does not ignore)
    # copied into dest, so without build/.
    proc copy_tree {dest} {
        variable root
        set names [exec git -C $root ls-files -z --cached --others --exclude-standard]
        foreach name [split [string trimright $names \0] \0] {
            if {[file exists [file join $root $name]]} {
                file mkdir [file dirname [file join $dest $name]]
                file copy [file join $root $name] [file join $dest $name]
            }
        }
        return $dest
    }

    # Runs make in a copy, free of any make that runs this test; returns {exit-code output}.
    proc make {copy args} {
        set rc [catch {exec timeout 600 env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
                           make -C $copy --no-print-directory {*}$args 2>@1} out]
        return [list $rc $out]
    }

    # The bench's lines on each mode.
    proc modes {out} {
        regexp -all -inline -line {^MC=.*$} $out
    }

    proc edit {file from to} {
        set f [open $file r]
        set text [read $f]
        close $f
        if {[string first $from $text] < 0} {
            error "test: '$from' is not in $file"
        }
        set f [open $file w]
        puts -nonewline $f [string map [list $from $to] $text]
        close $f
    }

    # THE BENCH
    # Stand-ins for the divider's model; returns {vvp's exit code, its lines on each mode}.
    proc bench_on {model} {
        variable bench
        variable tmp
        set binary [file join $tmp bench.vvp]
        if {[catch {exec iverilog -g2012 -o $binary $bench $model 2>@1} out]} {
            error "iverilog: $out"
        }
        set rc [catch {exec vvp -n $binary 2>@1} out]
        return [list $rc [modes $out]]
    }

    foreach {name model expect} {
        1 div6.v {1 {{MC=1: 20 periods, ratio 6, high 3, low 3; wrong ratio, not 5 (high 3, low 2)}
                     {MC=0: 20 periods, ratio 6, high 3, low 3; wrong ratio, not 4 (high 2, low 2)}}}
        2 div5_only.v {1 {{MC=1: 20 periods, ratio 5, high 3, low 2}
                          {MC=0: 20 periods, ratio 5, high 3, low 2; wrong ratio, not 4 (high 2, low 2)}}}
        3 div5_div4_mixed.v {1 {{MC=1: 20 periods; wrong ratio in 10 of them, the first (period 1) ratio 4, high 2, low 2, not 5 (high 3, low 2)}
                                {MC=0: 20 periods; wrong ratio in 10 of them, the first (period 1) ratio 5, high 3, low 2, not 4 (high 2, low 2)}}}
        4 stuck_x.v {1 {{MC=1: wrong ratio, Q is x at cycle 10} {MC=0: wrong ratio, Q is x at cycle 20}}}
        5 stuck_low.v {1 {{MC=1: wrong ratio, no edge of Q within 8 cycles}
                          {MC=0: wrong ratio, no edge of Q within 8 cycles}}}
    } {
        test sim-div45-bench-$name "the bench on the stand-in $model says wrong ratio and fails" -body {
            bench_on [file join $cases $model]
        } -result [list [lindex $expect 0] [lrange [lindex $expect 1] 0 end]]
    }

    # THE PROOF
    variable clean [copy_tree [file join $tmp clean]]
    test sim-div45-1 {make sim-div45 on a copy without build/ passes with ratio 5 and ratio 4} -body {
        lassign [make $clean sim-div45] rc out
        list $rc [modes $out] [regexp -all {wrong ratio} $out]
    } -result {0 {{MC=1: 20 periods, ratio 5, high 3, low 2} {MC=0: 20 periods, ratio 4, high 2, low 2}} 0}
    test sim-div45-2 {the model's initial block is what starts the divider: without start, Q is x} -body {
        edit [file join $clean cells kv_div45_1.tcl] "        start       {0 0 0}\n" ""
        lassign [make $clean sim-div45] rc out
        list [expr {$rc != 0}] [modes $out]
    } -result {1 {{MC=1: wrong ratio, Q is x at cycle 10} {MC=0: wrong ratio, Q is x at cycle 20}}}

    # THE PLANTED FAULT
    # As signoff runs it: the patch on a copy, make verilog, then make sim-div45.
    test sim-div45-fault-1 {the patch says in its first lines that it is a deliberate test bug} -body {
        set f [open $patch r]
        set head [lrange [split [read $f] \n] 0 9]
        close $f
        regexp -nocase {deliberate test bug} [join $head \n]
    } -result 1
    variable faulted [copy_tree [file join $tmp faulted]]
    test sim-div45-fault-2 {the patch applies to the copy} -body {
        list [catch {exec patch -p1 --batch --forward -d $faulted -i $patch} out] \
            [string match "patching file cells/kv_div45_1.tcl*" $out]
    } -result {0 1}
    test sim-div45-fault-3 {make verilog still writes the models} -body {
        lindex [make $faulted verilog] 0
    } -result 0
    test sim-div45-fault-4 {make sim-div45 prints wrong ratio in both modes and fails} -body {
        lassign [make $faulted sim-div45] rc out
        list [expr {$rc != 0}] [modes $out]
    } -result {1 {{MC=1: 20 periods, ratio 4, high 2, low 2; wrong ratio, not 5 (high 3, low 2)} {MC=0: 20 periods, ratio 5, high 3, low 2; wrong ratio, not 4 (high 2, low 2)}}}
    test sim-div45-fault-5 {the faulted model instantiates the kit's inverter on MC} -body {
        set f [open [file join $faulted build views verilog kv_div45_1.v] r]
        set text [read $f]
        close $f
        regexp -all -inline -line {^\t(?:sg13g2_inv_1|kv_tspc_dffand2_1 X3) .*$} $text
    } -result {{	kv_tspc_dffand2_1 X3 (.CLK(CLK), .D1(q1), .D2(mc_n), .Q(q3), .Q_N(q3n));} {	sg13g2_inv_1 X5 (.Y(mc_n), .A(MC));}}

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::sim_div45
