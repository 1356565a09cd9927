package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::mc_arrival {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable driver [file join $root tools mc_arrival.tcl]
    variable cases [file join $root tests cases block]
    variable readme [file join $root block README.md]
    variable netlist [file join $root block kv_presc64_79.v]
    variable models [glob [file join $root verilog *.v]]
    source $driver
    namespace path ::kavel::mc_arrival

    close [file tempfile tmp kavel_mc_arrival]
    file delete $tmp
    file mkdir $tmp

    proc text {name} {
        variable cases
        return [read_text [file join $cases $name]]
    }

    variable setups [setups [file join $root verilog kv_div45_1.v]]
    variable late_first [text events_late_first.txt]

    # The driver as a command; returns {exit-code last-line}.
    proc run {args} {
        variable driver
        set rc [catch {exec [info nameofexecutable] $driver {*}$args 2>@1} out options]
        if {$rc} {
            set code [dict get $options -errorcode]
            set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\n?child process exited abnormally$} $out "" out
        }
        return [list $rc [lindex [split [string trimright $out \n] \n] end]]
    }

    # BUDGET
    test mc-arrival-budget-1 {the budget line of a README} -body {
        budget [file join $cases readme_budget.md]
    } -result 0.350
    test mc-arrival-budget-2 {two budget lines fail} -body {
        budget [file join $cases readme_two_budgets.md]
    } -returnCodes error -match glob -result {*readme_two_budgets.md: 2 lines give the MC arrival budget}
    test mc-arrival-budget-3 {a garbled budget line fails} -body {
        budget [file join $cases readme_garbled.md]
    } -returnCodes error -match glob -result {*readme_garbled.md: garbled line 'MC arrival budget: 0.35ns'}
    test mc-arrival-budget-4 {a README without the line fails} -body {
        budget [file join $cases readme_no_budget.md]
    } -returnCodes error -match glob -result {*readme_no_budget.md: no line 'MC arrival budget: X ns'}
    test mc-arrival-budget-5 {a missing README fails} -body {
        budget [file join $tmp README.md]
    } -returnCodes error -match glob -result {couldn't open*README.md*}

    # SETUP
    test mc-arrival-setup-1 {the MC setups of the committed model} -body {
        set setups
    } -result {1 0.07119 0 0.1205}
    test mc-arrival-setup-2 {a model without the falling MC's line fails} -body {
        setups [file join $cases div45_setup_missing.v]
    } -returnCodes error -match glob -result {*div45_setup_missing.v: 0 $setuphold lines of CLK and negedge MC, not 1}
    test mc-arrival-setup-3 {a setup that is not a number fails} -body {
        setups [file join $cases div45_setup_garbled.v]
    } -returnCodes error -match glob -result {*div45_setup_garbled.v: the setup of negedge MC is '0.12.05', not a number}

    # CHECK
    # The latest change and the least slack are the first cycle's in one case and the
    # second's in the other.
    foreach {name case} {1 events_late_first.txt 2 events_late_last.txt} {
        test mc-arrival-check-order-$name "the latest change and the least slack of $case" -body {
            lrange [check [text $case] 0.350 $setups 5] 0 1
        } -result {{{P=5: 2 cycles, MC changes in 2 of them, the latest 0.285 ns after the capture edge, least setup slack 0.844 ns}} {}}
    }
    test mc-arrival-check-budget-1 {a change exactly at the budget passes} -body {
        lindex [check $late_first 0.285 $setups 5] 1
    } -result {}
    test mc-arrival-check-budget-2 {a change just past the budget fails} -body {
        lindex [check $late_first 0.284 $setups 5] 1
    } -result {{P=5, cycle from 10.000 ns: MC changes 0.285 ns after the capture edge, past the budget 0.284 ns}}
    test mc-arrival-check-setup-1 {a slack of exactly the setup passes} -body {
        lindex [check $late_first 0.350 {1 0.915 0 0.1205} 5] 1
    } -result {}
    test mc-arrival-check-setup-2 {a slack just under the setup fails} -body {
        lindex [check $late_first 0.350 {1 0.9151 0 0.1205} 5] 1
    } -result {{P=5, cycle from 10.000 ns: MC changes to 1 0.915 ns before the deciding edge, less than its setup 0.9151 ns}}
    test mc-arrival-check-period {the bench's input period} -body {
        lindex [check $late_first 0.350 $setups 5] 2
    } -result 0.400
    test mc-arrival-window-1 {a budget and setup that fill 3 input periods pass} -body {
        window 1.0795 $setups 0.400
    } -result {}
    test mc-arrival-window-2 {a budget and setup just past 3 input periods fail} -body {
        window 1.0796 $setups 0.400
    } -result {{the budget 1.0796 ns and the MC setup 0.1205 ns exceed 3 input periods (1.200 ns)}}
    test mc-arrival-check-edges {a deciding edge 4 periods after a capture edge into 000 fails} -body {
        lindex [check [string map {"deciding 5 11.2000 3" "deciding 5 11.6000 4"} $late_first] 0.350 $setups 5] 1
    } -result {{P=5, cycle from 10.000 ns: the deciding edge comes 4 input periods (1.600 ns) after the capture edge into 000, not 3}}
    test mc-arrival-check-late {a change after the deciding edge fails} -body {
        set events [string map {"mc 5 11.8500 0\ndeciding 5 13.2000 4" "deciding 5 13.2000 4\nmc 5 13.3000 0"} $late_first]
        lindex [check $events 0.350 $setups 5] 1
    } -result {{P=5, cycle from 11.600 ns: MC changes at 13.300 ns, after the deciding edge}}
    test mc-arrival-check-early {a change at the capture edge fails} -body {
        lindex [check [string map {"mc 5 10.2850 1" "mc 5 10.0000 1"} $late_first] 0.350 $setups 5] 1
    } -result {{P=5, cycle from 10.000 ns: MC changes at 10.000 ns, not after the capture edge}}
    test mc-arrival-check-x {MC at x fails} -body {
        lindex [check [string map {"mc 5 10.2850 1" "mc 5 10.2850 x"} $late_first] 0.350 $setups 5] 1
    } -result {{P=5, cycle from 10.000 ns: MC is x at 10.285 ns}}
    test mc-arrival-check-undecided {a cycle without a deciding edge fails} -body {
        lindex [check [string map {"deciding 5 11.2000 3\n" ""} $late_first] 0.350 $setups 5] 1
    } -result {{P=5: the cycle from the capture edge at 10.000 ns has no deciding edge}}
    test mc-arrival-check-state {a capture edge into a state other than 000 and 001 is an error} -body {
        check [string map {"capture 5 10.0000 000" "capture 5 10.0000 010"} $late_first] 0.350 $setups 5
    } -returnCodes error -result {events line 3: the capture edge enters state 010 of the 4/5, not 000 or 001}
    test mc-arrival-check-garbled {a garbled event is an error} -body {
        check [string map {"mc 5 10.2850 1" "mc 5 10.28.50 1"} $late_first] 0.350 $setups 5
    } -returnCodes error -result {events line 4: cannot read 'mc 5 10.28.50 1'}
    test mc-arrival-check-order {an event before the one above it is an error} -body {
        check [string map {"mc 5 10.2850 1" "mc 5 9.9000 1"} $late_first] 0.350 $setups 5
    } -returnCodes error -result {events line 4: 'mc 5 9.9000 1' goes back in time}
    test mc-arrival-check-no-end {events without their end line are an error} -body {
        check [string map {"end\n" ""} $late_first] 0.350 $setups 5
    } -returnCodes error -result {the events end before their end line}
    test mc-arrival-check-stopped {the bench's error line is an error} -body {
        check "period 0.4000\nerror no capture edge within 16 input periods at P=0\nend\n" 0.350 $setups 5
    } -returnCodes error -result {the bench stopped: no capture edge within 16 input periods at P=0}
    test mc-arrival-check-missing-p {a P without a cycle is an error} -body {
        check $late_first 0.350 $setups {5 6}
    } -returnCodes error -result {no cycle at P=6}

    # THE BLOCK
    # The hand netlist with the committed models, against the budget of block/README.md.
    test mc-arrival-1 {MC reaches the 4/5 within its window in every cycle of all 16 P} -body {
        set budget [budget $readme]
        lassign [check [simulate $netlist $models [file join $tmp hand]] $budget $setups] report violations period
        lappend violations {*}[window $budget $setups $period]
        list [llength $report] [lindex $report 0] [lindex $report 8] $violations
    } -result {16 {P=0: 32 cycles, MC does not change} {P=8: 32 cycles, MC changes in 32 of them, the latest 0.285 ns after the capture edge, least setup slack 0.875 ns} {}}

    variable falling [file join $tmp mcreg_falling.v]
    exec patch --batch --forward --quiet -o $falling $netlist -i [file join $cases mcreg_falling.patch]

    # The DR4 fault: MC registered on the falling output edge changes 2 or 3 input periods
    # after the capture edge. The ratios stay right (tests/sim_block.test), so only this
    # window shows it.
    test mc-arrival-2 {MC registered on the falling output edge fails the window at every change} -body {
        set budget [budget $readme]
        lassign [check [simulate $falling $models [file join $tmp falling]] $budget $setups] report violations
        set changes 0
        foreach line $report {
            if {[regexp {MC changes in ([0-9]+) of them} $line -> n]} {
                incr changes $n
            }
        }
        list [expr {$changes > 0 && [llength $violations] == $changes}] [lindex $violations 0] \
            [llength [lsearch -all -not -glob $violations "*past the budget $budget ns"]]
    } -match glob -result [list 1 "P=1, cycle from 125.400 ns: MC changes 1.461 ns after the capture edge, past the budget * ns" 0]

    test mc-arrival-3 {the driver exits 1 on the DR4 fault} -body {
        run -netlist $falling -readme [file join $cases readme_budget.md]
    } -match glob -result {1 {mc_arrival: * violations of the MC window (budget 0.350 ns)}}
    test mc-arrival-4 {the driver exits 1 on a missing netlist} -body {
        run -netlist [file join $tmp none.v] -readme [file join $cases readme_budget.md]
    } -result [list 1 "mc_arrival: no netlist [file join $tmp none.v]"]
    test mc-arrival-6 {a netlist without the block's module fails} -body {
        set other [file join $tmp other.v]
        set f [open $other w]
        puts $f "module other;\nendmodule"
        close $f
        run -netlist $other -readme [file join $cases readme_budget.md]
    } -match glob -result {1 {mc_arrival: iverilog: *Unknown module type: kv_presc64_79*}}
    test mc-arrival-5 {the driver passes the hand netlist} -body {
        run -readme [file join $cases readme_budget.md]
    } -result {0 {mc_arrival: MC within its window in every cycle of all 16 P (budget 0.350 ns)}}

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::mc_arrival
