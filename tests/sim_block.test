package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::sim_block {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist [file join $root block kv_presc64_79.v]
    variable bench [file join $root tb presc_tb.v]
    variable cases [file join $root tests cases block]

    close [file tempfile tmp kavel_sim_block]
    file delete $tmp
    file mkdir $tmp

    # make in the repository with its build folder in tmp, free of any make that runs this
    # test; returns {exit-code output}.
    proc make {args} {
        variable root
        variable tmp
        set rc [catch {exec timeout 600 env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
                           make -C $root --no-print-directory -s BUILD=[file join $tmp build] \
                           {*}$args 2>@1} out]
        return [list $rc $out]
    }

    # The hand netlist with a planted fault of tests/cases/block, written into tmp.
    proc planted {name} {
        variable root
        variable tmp
        variable cases
        set out [file join $tmp $name.v]
        exec patch --batch --forward --quiet -o $out [file join $root block kv_presc64_79.v] \
            -i [file join $cases $name.patch]
        return $out
    }

    # The bench's lines on starts and settings.
    proc starts {out} {
        regexp -all -inline -line {^(?:start|EN low)[ ,].*$} $out
    }

    proc ratios {} {
        for {set p 0} {$p < 16} {incr p} {
            lappend ratios [expr {64 + $p}]
        }
        return $ratios
    }

    # THE PROOF
    test sim-block-1 {make sim-block on the hand netlist prints every ratio 64..79 from each of the 16 starts} -body {
        lassign [make sim-block BLOCK_NETLIST=$netlist] rc out
        set lines [starts $out]
        list $rc [llength $lines] [lindex $lines 0] [lindex $lines 15] [lindex $lines 16] \
            [regexp -all {wrong ratio} $out] [regexp -all -line "^start \[^,\]*: ratio [ratios]$" $out]
    } -result [list 0 17 "start all 0: ratio [ratios]" "start ret2: ratio [ratios]" \
                   {EN low, start all 0, P=15: ratio 64} 0 16]

    test sim-block-2 {the starts set every flop: all 0, all 1, the 4/5's other states, each other flop alone} -body {
        lassign [make sim-block BLOCK_NETLIST=$netlist] rc out
        lmap line [lrange [starts $out] 0 15] {lindex [split $line :] 0}
    } -result [list {start all 0} {start all 1} {start div45 001} {start div45 010} {start div45 011} \
                   {start div45 100} {start div45 101} {start div45 110} {start div45 111} {start cnt1} \
                   {start cnt2} {start cnt3} {start cnt4} {start mcreg} {start ret1} {start ret2}]

    # THE PLANTED FAULTS
    foreach name {p2_tied out_stuck out_unknown out_open mcreg_falling} {
        test sim-block-planted-$name "$name.patch says in its first line that it is a deliberate test bug" -body {
            set f [open [file join $cases $name.patch] r]
            set head [gets $f]
            close $f
            regexp -nocase {^deliberate test bug} $head
        } -result 1
    }

    test sim-block-3 {P[2] tied low: every P with bit 2 set is 4 short, wrong ratio, and make fails} -body {
        lassign [make sim-block BLOCK_NETLIST=[planted p2_tied]] rc out
        list [expr {$rc != 0}] [regexp -all -inline -line {^start all 0, P=.*$} $out] \
            [regexp -all -line {wrong ratio} $out] [regexp {wrong ratio in 128 of 257 settings} $out]
    } -result {1 {{start all 0, P=4: wrong ratio, 64 64 64 64, not 68} {start all 0, P=5: wrong ratio, 65 65 65 65, not 69} {start all 0, P=6: wrong ratio, 66 66 66 66, not 70} {start all 0, P=7: wrong ratio, 67 67 67 67, not 71} {start all 0, P=12: wrong ratio, 72 72 72 72, not 76} {start all 0, P=13: wrong ratio, 73 73 73 73, not 77} {start all 0, P=14: wrong ratio, 74 74 74 74, not 78} {start all 0, P=15: wrong ratio, 75 75 75 75, not 79}} 129 1}

    test sim-block-4 {OUT without an edge fails at the edge limit} -body {
        lassign [make sim-block BLOCK_NETLIST=[planted out_stuck]] rc out
        list [expr {$rc != 0}] [lrange [starts $out] 0 1]
    } -result {1 {{start all 0, P=0: wrong ratio, no rising edge of OUT within 96 input periods (OUT is 0)} {start all 0: stopped at P=0}}}

    test sim-block-5 {OUT at x from P=8 on fails} -body {
        lassign [make sim-block BLOCK_NETLIST=[planted out_unknown]] rc out
        list [expr {$rc != 0}] [lrange [starts $out] 0 1]
    } -result {1 {{start all 0, P=8: wrong ratio, OUT is x in input period 3212} {start all 0: stopped at P=8}}}

    test sim-block-6 {OUT at z from the start fails once the settling periods are over} -body {
        lassign [make sim-block BLOCK_NETLIST=[planted out_open]] rc out
        list [expr {$rc != 0}] [lrange [starts $out] 0 1]
    } -result {1 {{start all 0, P=0: wrong ratio, OUT is z in input period 80} {start all 0: stopped at P=0}}}

    test sim-block-7 {a missing netlist fails} -body {
        lassign [make sim-block BLOCK_NETLIST=[file join $tmp none.v]] rc out
        list [expr {$rc != 0}] [string match "*No rule to make target*none.v*" $out]
    } -result {1 1}

    test sim-block-8 {a netlist without the block's module fails} -body {
        set empty [file join $tmp empty.v]
        set f [open $empty w]
        puts $f "module other;\nendmodule"
        close $f
        lassign [make sim-block BLOCK_NETLIST=$empty] rc out
        list [expr {$rc != 0}] [string match "*Unknown module type: kv_presc64_79*" $out]
    } -result {1 1}

    test sim-block-9 {the DR4 fault (MC registered on the falling output edge) still gives the right ratios} -body {
        lassign [make sim-block BLOCK_NETLIST=[planted mcreg_falling]] rc out
        list $rc [regexp -all {wrong ratio} $out]
    } -result {0 0}

    # THE EDGE LIMIT
    # The bench with another edge_limit, on the models sim-block-1 made.
    proc bench_with {limit} {
        variable bench
        variable netlist
        variable root
        variable tmp
        set models [glob [file join $tmp build views verilog *.v]]
        set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set kit [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
        set libraries {}
        foreach model [concat $models [list [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]] {
            lappend libraries -l $model
        }
        set binary [file join $tmp presc_$limit.vvp]
        exec iverilog -g2012 -gspecify -I [file join $root tb] -s presc_tb -Ppresc_tb.edge_limit=$limit \
            -o $binary $bench $netlist {*}$libraries 2>@1
        set rc [catch {exec vvp -n $binary 2>@1} out]
        return [list $rc [lindex [starts $out] 0]]
    }
    # The longest period is 79 input periods: at P=15, and in the period in which P steps from
    # 13 to 14, which holds MC=1 cycles of both settings.
    test sim-block-limit-1 {an edge limit of 79 input periods passes every period} -body {
        bench_with 79
    } -result [list 0 "start all 0: ratio [ratios]"]
    test sim-block-limit-2 {an edge limit of 78 input periods fails the first period of 79} -body {
        bench_with 78
    } -result {1 {start all 0, P=14: wrong ratio, no rising edge of OUT within 78 input periods (OUT is 0)}}

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::sim_block
