package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::div45 {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel

    close [file tempfile tmp kavel_div45]
    file delete $tmp
    file mkdir $tmp

    variable cell [::kavel::cell::load [file join $root cells kv_div45_1.tcl]]
    variable machine [::kavel::compose::machine $cell]

    # The walk from start with inputs held: {clocks before the first state that comes
    # back, the cycle from that state}.
    proc orbit {start inputs} {
        variable machine
        set seen {}
        set state $start
        while {$state ni $seen} {
            lappend seen $state
            set state [::kavel::compose::step $machine $state $inputs]
        }
        set at [lsearch -exact $seen $state]
        return [list $at [lrange $seen $at end]]
    }

    # A cycle as words such as 010, turned to begin at its least state.
    proc cycle_text {cycle} {
        set words [lmap state $cycle {join $state ""}]
        set at [lsearch -exact $words [lindex [lsort $words] 0]]
        return [concat [lrange $words $at end] [lrange $words 0 [expr {$at - 1}]]]
    }

    # The runs of Q around a cycle, from a rising edge: {high low ...}.
    proc runs {cycle} {
        variable machine
        set levels [lmap state $cycle {dict get [::kavel::compose::shown $machine $state] Q}]
        set count [llength $levels]
        for {set at 0} {$at < $count} {incr at} {
            if {[lindex $levels $at] == 1 && [lindex $levels [expr {($at + $count - 1) % $count}]] == 0} {
                break
            }
        }
        if {$at == $count} {
            return "no edge"
        }
        set levels [concat [lrange $levels $at end] [lrange $levels 0 [expr {$at - 1}]]]
        set runs {}
        set length 0
        set previous [lindex $levels 0]
        foreach level $levels {
            if {$level != $previous} {
                lappend runs $length
                set length 0
                set previous $level
            }
            incr length
        }
        lappend runs $length
        return $runs
    }

    # THE STATE MACHINE OF THE X LINES
    test div45-1 {the machine read from the X lines} -body {
        dict with machine {list $clock $inputs $nodes $next $outputs}
    } -result {CLK MC {IQ1 IQ2 IQ3} {IQ1 (IQ2) IQ2 (!IQ1)&(!IQ3) IQ3 (IQ1)&(MC)} {Q !IQ1}}

    foreach {name mc cycle most runs} {
        2 1 {000 010 110 101 001} 2 {3 2}
        3 0 {000 010 110 100} 1 {2 2}
    } {
        test div45-$name "MC=$mc: every start state ends in the cycle $cycle" -body {
            lsort -unique [lmap start [::kavel::compose::states $machine] {
                cycle_text [lindex [orbit $start [dict create MC $mc]] 1]
            }]
        } -result [list $cycle]
        test div45-$name.1 "MC=$mc: every start state is in that cycle within $most clocks" -body {
            set late {}
            set steps {}
            foreach start [::kavel::compose::states $machine] {
                set clocks [lindex [orbit $start [dict create MC $mc]] 0]
                lappend steps $clocks
                if {$clocks > $most} {
                    lappend late "[join $start {}] after $clocks"
                }
            }
            list [tcl::mathfunc::max {*}$steps] $late
        } -result [list $most {}]
        test div45-$name.2 "MC=$mc: Q is high [lindex $runs 0] clocks and low [lindex $runs 1]" -body {
            runs [lindex [orbit {0 0 0} [dict create MC $mc]] 1]
        } -result $runs
    }
    test div45-4 {the start state 000 is in both cycles} -body {
        list [lindex [orbit {0 0 0} {MC 1}] 0] [lindex [orbit {0 0 0} {MC 0}] 0]
    } -result {0 0}

    # REFUSALS
    # A copy of the divider, of its flops and of its parts in a folder of its own, with text
    # replaced in the divider (changes) and in the merged-AND flop (flop_changes); returns the
    # machine or the error. Text to replace that is not found is an error of the test.
    variable count 0
    proc variant {changes {flop_changes {}}} {
        variable root
        variable tmp
        variable count
        set dir [file join $tmp variant[incr count]]
        file mkdir $dir
        foreach {name map} [list kv_div45_1 $changes kv_tspc_dffand2_1 $flop_changes \
                                kv_tspc_dff_1 {}] {
            set f [open [file join $root cells $name.tcl] r]
            set text [read $f]
            close $f
            foreach {from to} $map {
                if {[string first $from $text] < 0} {
                    error "test: '$from' is not in $name.tcl"
                }
                set text [string map [list $from $to] $text]
            }
            set f [open [file join $dir $name.tcl] w]
            puts -nonewline $f $text
            close $f
        }
        file copy [file join $root cells parts] $dir
        ::kavel::compose::machine [::kavel::cell::load [file join $dir kv_div45_1.tcl]]
    }

    # X3 is the first X line of the merged-AND flop, so the error names it.
    test div45-refuse-1 {a flop whose next state names a pin it lacks} -body {
        variant {} {{next_state  "D1&D2"} {next_state  "D1&EN"}}
    } -returnCodes error -result {compose: kv_div45_1 X3 next state names EN, which is neither an input nor a state}
    test div45-refuse-2 {a next state with an operator that compose does not read} -body {
        variant {} {{next_state  "D1&D2"} {next_state  "D1^D2"}}
    } -returnCodes error -result {compose: kv_div45_1 X3 next state has '^', which only ! & | and parentheses may join}
    test div45-refuse-3 {a state with a level 2} -body {
        ::kavel::compose::step $machine {0 2 0} {MC 1}
    } -returnCodes error -result {compose: state '0 2 0' holds '2', not 0 or 1}
    test div45-refuse-4 {a state with a level x} -body {
        ::kavel::compose::shown $machine {x 0 0}
    } -returnCodes error -result {compose: state 'x 0 0' holds 'x', not 0 or 1}
    test div45-refuse-5 {a state with two levels for three nodes} -body {
        ::kavel::compose::step $machine {0 0} {MC 1}
    } -returnCodes error -result {compose: state '0 0' does not give one level for each of IQ1 IQ2 IQ3}
    test div45-refuse-6 {a flop clocked by MC} -body {
        variant {{X3 CLK q1 MC } {X3 MC q1 CLK }}
    } -returnCodes error -result {compose: kv_div45_1 X3 is clocked by MC, not CLK}
    test div45-refuse-7 {a net that two flops drive} -body {
        variant {{X2 CLK q1n q3n q2 q2n} {X2 CLK q1n q3n q1 q2n}}
    } -returnCodes error -result {compose: kv_div45_1 net q1 is driven twice}
    test div45-refuse-8 {an output that nothing drives} -body {
        variant {{X4 q1 Q } {X4 q1 q4 }}
    } -returnCodes error -result {compose: kv_div45_1 output Q is driven by no flop output or gate}
    test div45-refuse-9 {a kit inverter in the X lines} -body {
        variant {{X3 CLK q1 MC q3 q3n VDD VSS kv_tspc_dffand2_1}
                 "X3 CLK q1 mc_n q3 q3n VDD VSS kv_tspc_dffand2_1\nX5 mc_n MC VDD VSS sg13g2_inv_1"}
    } -returnCodes error -result {compose: kv_div45_1 X5 is the kit's sg13g2_inv_1, not a flop of the library, so its machine cannot be read}
    test div45-refuse-10 {an input of a flop on a net that nothing drives} -body {
        variant {{X3 CLK q1 MC } {X3 CLK q1 mc_n }}
    } -returnCodes error -result {compose: kv_div45_1 X3 D2 is on net mc_n, which no flop output, gate or input drives}
    test div45-refuse-10b {an input of a gate on a net that nothing drives} -body {
        variant {{X4 q1 Q } {X4 q4 Q }}
    } -returnCodes error -result {compose: kv_div45_1 X4 A is on net q4, which no flop output, input or earlier gate drives}
    test div45-refuse-11 {an expression with a name that is neither input nor state} -body {
        ::kavel::compose::value {IQ1&EN} {IQ1 1}
    } -returnCodes error -result {compose: the expression 'IQ1&EN' names EN, which is neither an input nor a state}
    test div45-refuse-12 {an expression with an operator that compose does not read} -body {
        ::kavel::compose::value {IQ1+IQ2} {IQ1 1 IQ2 0}
    } -returnCodes error -result {compose: the expression 'IQ1+IQ2' has '+', which only ! & | and parentheses may join}

    test div45-refuse-13 {an input at a level that is not 0 or 1} -body {
        list [catch {::kavel::compose::step $machine {1 0 0} {MC 2}} a] $a \
            [catch {::kavel::compose::step $machine {1 0 0} {MC x}} b] $b
    } -result {1 {compose: MC is at '2', not 0 or 1} 1 {compose: MC is at 'x', not 0 or 1}}
    test div45-refuse-14 {start nets of a state with a level 5, four levels or two} -body {
        set cell [::kavel::cell::load [file join $root cells kv_div45_1.tcl]]
        lmap state {{0 5 1} {0 1 0 1} {0 1}} {
            catch {::kavel::compose::start_nets $cell $state} message
            set message
        }
    } -result {{compose: state '0 5 1' or node IQ2's entry 'X2 x2_s 0' holds a level that is not 0 or 1} {compose: state '0 1 0 1' does not give one level for each of IQ1 IQ2 IQ3} {compose: state '0 1' does not give one level for each of IQ1 IQ2 IQ3}}

    test div45-start-1 {the start nets of 011: each storage net holds the complement} -body {
        ::kavel::compose::start_nets [::kavel::cell::load [file join $root cells kv_div45_1.tcl]] {0 1 1}
    } -result {x1_s 1 x2_s 0 x3_s 0}

    # GATES
    test div45-gate-1 {Q is !IQ1 through the output stage X4, which holds no state} -body {
        list [dict get $machine outputs] [dict keys [dict get $machine instances]]
    } -result {{Q !IQ1} {X1 X3 X2}}
    test div45-gate-2 {an output stage on flop 1's Q_N gives Q = IQ1} -body {
        dict get [variant {{X4 q1 Q } {X4 q1n Q }}] outputs
    } -result {Q IQ1}
    test div45-gate-3 {simplify drops parentheses around one name and double negation} -body {
        lmap text {!(IQ1) !(!IQ1) (IQ1)&(MC)} {::kavel::compose::simplify $text}
    } -result {!IQ1 IQ1 IQ1&MC}

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::div45
