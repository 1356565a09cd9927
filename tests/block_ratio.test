package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::block_ratio {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable driver [file join $root study block_ratio run.tcl]
    variable cases [file join $root tests cases block_ratio]
    source $driver
    namespace path ::kavel::block_ratio

    # The ratios counted in a made-up wave of 1.2 V.
    proc ratios {name} {
        variable cases
        set wave [::kavel::rate::read_wave [file join $cases $name] {v(clk) v(out) v(xdut.mc)}]
        return [dict get [count $wave 1.2] ratios]
    }

    # COUNT
    test block-ratio-1 {three OUT edges 4 input periods apart count two periods of 4} -body {
        set counted [ratios ratio_right.txt]
        list $counted [judge $counted 4]
    } -result {{4 4} {}}
    test block-ratio-2 {a second period one edge short fails} -body {
        set counted [ratios ratio_short.txt]
        list $counted [judge $counted 4]
    } -result {{4 3} {period 2 is 3 input periods, not 4}}
    test block-ratio-3 {a first period one edge long fails and is named before the second} -body {
        set counted [ratios ratio_long.txt]
        list $counted [judge $counted 4] [judge {3 5} 4]
    } -result {{5 4} {period 1 is 5 input periods, not 4} {period 1 is 3 input periods, not 4}}

    # MISSING OR GARBLED INPUTS
    test block-ratio-4 {two OUT edges fail} -body {
        ratios two_edges.txt
    } -returnCodes error -result {OUT rises 2 times up to 1.15e-08 s, not 3}
    test block-ratio-5 {a wave line short of a field fails} -body {
        ratios garbled.txt
    } -returnCodes error -match glob -result {rate: *garbled.txt line 16 has 3 fields, not 4}
    test block-ratio-6 {a missing wave file fails} -body {
        ratios missing.txt
    } -returnCodes error -match glob -result {rate: no waveform file *missing.txt}

    # NGSPICE LOG
    test block-ratio-12 {a failed ngspice, an .ic on a missing node and a log without peak memory fail} -body {
        list [catch {check_log run 1 "Circuit: x\nError: unknown subckt: xdut\n"} a] $a \
            [catch {check_log run 0 "Warning: IC on non-existent node xdut.xcnt1_y\n"} b] $b \
            [catch {peak "ngspice-45 done\n"} c] $c
    } -result {1 {ngspice failed in run: Error: unknown subckt: xdut} 1 {ngspice in run: Warning: IC on non-existent node xdut.xcnt1_y} 1 {the ngspice log holds no 'Maximum resident set size' line of /usr/bin/time}}
    test block-ratio-13 {peak memory in MB from the time -v line} -body {
        peak "\tMaximum resident set size (kbytes): 128164\n"
    } -result 125.2

    # RATIO AND DECK
    test block-ratio-7 {P = 5 runs 3 periods of 69 and the lag, and its deck sets P to 0101} -body {
        set corner [dict get $::kavel::block_ratio::corners typ]
        set deck [deck $corner 5 block.spice corner.lib [edges_of 5] sy]
        list [ratio_of 5] [edges_of 5] [regexp -all -inline -line {^VP.*$} $deck] \
            [regexp -all -line {^\.ic v\(xdut\.x\w+_s\)=\{vdd\}$} $deck] \
            [regexp -all -line {^\.ic v\(xdut\.x\w+_y\)=0$} $deck]
    } -result {69 213 {{VP0 p0 0 {vdd}} {VP1 p1 0 0} {VP2 p2 0 {vdd}} {VP3 p3 0 0}} 10 6}
    test block-ratio-8 {start s leaves y free} -body {
        set deck [deck [dict get $::kavel::block_ratio::corners slow] 5 block.spice corner.lib 10 s]
        regexp -all -line {^\.ic v\(xdut\.x\w+_y\)} $deck
    } -result 0
    test block-ratio-9 {a netlist without a start node fails} -body {
        variable cases
        check_netlist [file join $cases no_start_node.txt]
    } -returnCodes error -match glob -result {*no_start_node.txt: no node xret2_s in kv_presc64_79}
    test block-ratio-10 {P = 16 and a corner not in the table fail} -body {
        list [catch {main {-p 16}} a] $a [catch {main {-corner nokit}} b] $b
    } -result {1 {P '16' is not a whole number from 0 to 15} 1 {corner 'nokit' is not typ, slow or both}}
    test block-ratio-11 {a run folder in a committed folder fails} -body {
        variable root
        catch {main [list -dir [file join $root study block_ratio]]} why
        set why
    } -result "run folder [file join $root study block_ratio] lies in a committed folder of the repository"

    cleanupTests
}
namespace delete ::kavel::test::block_ratio
