package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::block_sta {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root tools sta block.tcl]
    variable cases [file join $root tests cases block_sta]
    variable netlist [file join $cases kv_presc64_79.v]
    source [file join $root tools sta budget.tcl]
    namespace path ::kavel::block_sta

    close [file tempfile tmp kavel_block_sta]
    file delete $tmp
    file mkdir $tmp

    # A SPEF of the case netlist: one node per net at its driver, each load one ohm away,
    # and a wire capacitance (F) per net from caps, 0 for the others. Nets in skip get no
    # D_NET.
    proc spef {name caps {skip {}}} {
        variable tmp
        variable netlist
        set channel [open $netlist]
        set text [read $channel]
        close $channel
        set drivers {}
        set loads {}
        foreach {- direction range port} [regexp -all -inline {\n\s*(input|output)\s+(\[\d+:\d+\]\s+)?(\w+)\s*;} $text] {
            set bits [list $port]
            if {[regexp {\[(\d+):(\d+)\]} $range -> high low]} {
                set bits {}
                for {set i $high} {$i >= $low} {incr i -1} {
                    lappend bits "$port\[$i\]"
                }
            }
            foreach bit $bits {
                if {$direction eq "input"} {
                    dict set drivers $bit [list *P $bit I]
                } else {
                    dict lappend loads $bit [list *P $bit O]
                }
            }
        }
        foreach {- cell instance body} [regexp -all -inline {\n\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $text] {
            foreach {- pin net} [regexp -all -inline {\.(\w+)\(\s*([^)\s]*)\s*\)} $body] {
                if {$net eq ""} {
                    continue
                }
                if {$pin in {Q Q_N X Y}} {
                    dict set drivers $net [list *I $instance:$pin O]
                } else {
                    dict lappend loads $net [list *I $instance:$pin I]
                }
            }
        }
        set file [file join $tmp $name.spf]
        set channel [open $file w]
        puts $channel "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"kv_presc64_79\"\n*DATE \"\"\n*VENDOR \"\"\n*PROGRAM \"block_sta.test\"\n*VERSION \"\"\n*DESIGN_FLOW \"\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"
        dict for {net driver} $drivers {
            if {$net in $skip || ![dict exists $loads $net]} {
                continue
            }
            set cap [expr {[dict exists $caps $net] ? [dict get $caps $net] * 1e12 : 0.0}]
            set node [lindex $driver 1]
            puts $channel "*D_NET $net $cap\n*CONN\n[join $driver { }]"
            foreach load [dict get $loads $net] {
                puts $channel [join $load " "]
            }
            puts $channel "*CAP\n1 $node $cap\n*RES"
            set k 0
            foreach load [dict get $loads $net] {
                puts $channel "[incr k] $node [lindex $load 1] 1"
            }
            puts $channel "*END\n"
        }
        close $channel
        return $file
    }

    # A bench folder whose rate_CELL.tcl files give the largest loads of limits (cell ->
    # F); a cell left out has no bench file.
    proc bench {name limits} {
        variable tmp
        set dir [file join $tmp $name bench]
        file mkdir $dir
        dict for {cell limit} $limits {
            set channel [open [file join $dir rate_$cell.tcl] w]
            puts $channel "set fixture {\n    cell    $cell\n    loads   {0 $limit}\n}"
            close $channel
        }
        return $dir
    }

    variable roomy [bench roomy {kv_div45_1 100e-15 kv_tspc_dff_1 100e-15
        kv_tspc_dffand2_1 100e-15 kv_tspc_div2_1 100e-15}]

    # The script on the case netlist; returns {exit-code line ...} of its stdout and stderr.
    proc run {name spef bench {corner typ_1p20V_25C} {liberty ""}} {
        variable script
        variable netlist
        variable tmp
        set command [list env BLOCK_CORNER=$corner BLOCK_NETLIST=$netlist BLOCK_SPEF=$spef \
                         BLOCK_BENCH=$bench BLOCK_REPORT=[file join $tmp $name report.txt]]
        if {$liberty ne ""} {
            lappend command BLOCK_LIBERTY=$liberty
        }
        lappend command sta -no_init -no_splash -exit $script
        set rc [catch {exec {*}$command 2>@1} output options]
        if {$rc} {
            set code [dict get $options -errorcode]
            set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        return [list $rc {*}[split [string trimright $output \n] \n]]
    }

    proc line {result pattern} {
        return [lsearch -inline -glob [lrange $result 1 end] $pattern]
    }

    # Numbers of the line of result that starts with label.
    proc figures {result label} {
        set text [line $result "$label*"]
        return [regexp -all -inline {\-?[0-9]+\.[0-9]+} [string range $text [string length $label] end]]
    }

    proc lin {a b share} {
        return [expr {$a + $share * ($b - $a)}]
    }

    proc bilinear {a00 a01 a10 a11 x y} {
        return [lin [lin $a00 $a01 $y] [lin $a10 $a11 $y] $x]
    }

    proc near {values expected} {
        foreach value $values want $expected {
            if {abs($value - $want) > 0.00006} {
                return "$values, not $expected"
            }
        }
        return ok
    }

    # HAND SUM
    # Typical corner, no wire, CLK at 0.02 ns. The table values are those of the committed
    # kavel_typ_1p20V_25C Liberty around each point.
    test block_sta-1 {the MC window terms with no wire equal the Liberty tables by hand} -body {
        set result [run hand [spef zero {}] $roomy]
        # q45 rising: the rise capacitances of cnt1, mcreg and ret1 CLK
        set q45_load [expr {0.0054994 + 0.0049964 + 0.0049545}]
        set share [expr {($q45_load - 0.008) / 0.008}]
        set clock_to_q [lin 0.16598 0.17687 $share]
        set q45_slew [lin 0.031703 0.041112 $share]
        # mcreg CLK -> Q at the q45 slew, loaded by the MC pin of the 4/5
        set x [expr {($q45_slew - 0.04) / 0.04}]
        set y_rise [expr {(0.0022743 - 0.002) / 0.002}]
        set y_fall [expr {(0.0022244 - 0.002) / 0.002}]
        set register_rise [bilinear 0.079481 0.085625 0.093333 0.099493 $x $y_rise]
        set register_fall [bilinear 0.1116 0.11702 0.1269 0.13232 $x $y_fall]
        set mc_rise [bilinear 0.033903 0.040299 0.034499 0.040667 $x $y_rise]
        set mc_fall [bilinear 0.02818 0.033631 0.028154 0.033653 $x $y_fall]
        # MC setup, CLK at 0.02 ns
        set setup_rise [lin 0.061199 0.075322 [expr {($mc_rise - 0.02) / 0.06}]]
        set setup_fall [lin 0.075322 0.10357 [expr {($mc_fall - 0.02) / 0.06}]]
        list [near [figures $result "4/5 CLK-to-Q, div45 CLK^ -> Q^:"] [list $clock_to_q]] \
            [near [figures $result "register CLK-to-Q, mcreg CLK^ -> Q^ / Qv:"] [list $register_rise $register_fall]] \
            [near [figures $result "4/5 MC setup, MC^ / MCv:"] [list $setup_rise $setup_fall]] \
            [near [lindex [figures $result "MC arrival, slower MCv:"] 0] \
                 [list [expr {$clock_to_q + $register_fall}]]] \
            [near [figures $result "window sum, MC^ / MCv:"] \
                 [list [expr {$clock_to_q + $register_rise + $setup_rise}] \
                      [expr {$clock_to_q + $register_fall + $setup_fall}]]] \
            [lindex $result 0] [lindex $result end]
    } -result {ok ok ok ok ok 0 {block_sta typ_1p20V_25C: pass}}

    test block_sta-2 {the report file holds the run's lines under the command that wrote it} -body {
        set channel [open [file join $tmp hand report.txt]]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        list [lindex $lines 0] [lindex $lines end]
    } -result [list "block STA, corner typ_1p20V_25C, written by `BLOCK_CORNER=typ_1p20V_25C sta -no_init -no_splash -exit tools/sta/block.tcl`" \
                   {block_sta typ_1p20V_25C: pass}]

    # ROUTED LOADS
    # q45 with 10 fF of wire: the fall capacitances of cnt1, mcreg and ret1 CLK, which are
    # the larger sum, plus the wire make 25.5867 fF.
    test block_sta-3 {a load 0.01 fF past its bench load fails} -body {
        set result [run past [spef wire_q45 {q45 10e-15}] [bench past {kv_div45_1 25.5767e-15
            kv_tspc_dff_1 100e-15 kv_tspc_dffand2_1 100e-15 kv_tspc_div2_1 100e-15}]]
        list [lindex $result 0] [line $result "load div45/Q:*"] [line $result "loads:*"] [lindex $result end]
    } -result {1 {load div45/Q: 25.587 fF, bench covers 25.577 fF: FAIL} {loads: 15 pins, 1 over their bench load, the worst div45/Q by 0.010 fF} {block_sta typ_1p20V_25C: FAIL: routed loads}}
    test block_sta-4 {a load 0.01 fF under its bench load passes} -body {
        set result [run under [spef wire_q45 {q45 10e-15}] [bench under {kv_div45_1 25.5967e-15
            kv_tspc_dff_1 100e-15 kv_tspc_dffand2_1 100e-15 kv_tspc_div2_1 100e-15}]]
        list [lindex $result 0] [line $result "load div45/Q:*"] [line $result "loads:*"] [lindex $result end]
    } -result {0 {load div45/Q: 25.587 fF, bench covers 25.597 fF: pass} {loads: 15 pins, none over its bench load} {block_sta typ_1p20V_25C: pass}}

    variable tight [bench tight {kv_div45_1 100e-15 kv_tspc_dff_1 100e-15
        kv_tspc_dffand2_1 100e-15 kv_tspc_div2_1 8e-15}]
    test block_sta-5 {two loads over: the first pin the worse} -body {
        set result [run first [spef first {q1n 4e-15 q2n 3e-15}] $tight]
        list [lindex $result 0] [line $result "loads:*"]
    } -result {1 {loads: 15 pins, 2 over their bench load, the worst cnt1/Q_N by 1.499 fF}}
    test block_sta-6 {two loads over: the second pin the worse} -body {
        set result [run second [spef second {q1n 3e-15 q2n 4e-15}] $tight]
        list [lindex $result 0] [line $result "loads:*"]
    } -result {1 {loads: 15 pins, 2 over their bench load, the worst cnt2/Q_N by 1.499 fF}}

    # MISSING OR GARBLED INPUTS
    test block_sta-7 {a missing SPEF fails} -body {
        set result [run nospef [file join $tmp none.spf] $roomy]
        list [lindex $result 0] [lindex $result end]
    } -result [list 1 "block_sta typ_1p20V_25C: FAIL: block_sta: cannot read [file join $tmp none.spf]"]
    test block_sta-8 {a garbled SPEF fails} -body {
        set result [run garbled [file join $cases garbled_spef.txt] $roomy]
        list [lindex $result 0] [lindex $result end]
    } -result [list 1 "block_sta typ_1p20V_25C: FAIL: Error: 1670 [file join $cases garbled_spef.txt] line 23, syntax error"]
    test block_sta-9 {a net without parasitics fails} -body {
        set result [run unannotated [spef no_q45 {} q45] $roomy]
        list [lindex $result 0] [lindex $result end]
    } -result {1 {block_sta typ_1p20V_25C: FAIL: block_sta: the SPEF gives no parasitics for the nets of div45/Q}}
    test block_sta-10 {a missing bench file fails} -body {
        set dir [bench nodff {kv_div45_1 100e-15 kv_tspc_dffand2_1 100e-15 kv_tspc_div2_1 100e-15}]
        set result [run nodff [spef zero {}] $dir]
        list [lindex $result 0] [lindex $result end]
    } -result [list 1 "block_sta typ_1p20V_25C: FAIL: block_sta: cannot read [file join $tmp nodff bench rate_kv_tspc_dff_1.tcl]"]
    test block_sta-11 {a bench load that is not a capacitance fails} -body {
        set dir [bench badload {kv_div45_1 32e-15x kv_tspc_dff_1 100e-15
            kv_tspc_dffand2_1 100e-15 kv_tspc_div2_1 100e-15}]
        set result [run badload [spef zero {}] $dir]
        list [lindex $result 0] [lindex $result end]
    } -result [list 1 "block_sta typ_1p20V_25C: FAIL: block_sta: [file join $tmp badload bench rate_kv_div45_1.tcl]: load '32e-15x' is not a capacitance in F"]
    test block_sta-12 {an unknown corner fails} -body {
        run nokit [spef zero {}] $roomy nokit
    } -result {1 {block_sta: no corner 'nokit' (known: typ_1p20V_25C, slow_1p08V_125C)}}

    # BENCH LIMITS
    test block_sta-13 {the bench limit is the largest load, in either order} -body {
        set dir [file join $tmp order]
        file mkdir $dir
        set result {}
        foreach loads {{0 5e-15} {5e-15 0}} {
            set channel [open [file join $dir rate_kv_probe_1.tcl] w]
            puts $channel "set fixture {cell kv_probe_1 loads {$loads}}"
            close $channel
            lappend result [bench_limit $dir kv_probe_1]
        }
        set result
    } -result {5e-15 5e-15}
    test block_sta-14 {a bench file that is not Tcl fails} -body {
        set dir [file join $tmp broken]
        file mkdir $dir
        set channel [open [file join $dir rate_kv_probe_1.tcl] w]
        puts $channel "set fixture \{cell kv_probe_1 loads \{0 5e-15\}"
        close $channel
        bench_limit $dir kv_probe_1
    } -returnCodes error -match glob -result "block_sta: [file join $tmp broken rate_kv_probe_1.tcl]: missing close-brace"
    test block_sta-15 {at its bench load a pin passes, 1e-21 F past it fails} -body {
        list [lindex [load_lines {{a/Q 5e-15 5e-15}}] 1] [lindex [load_lines {{a/Q 5.000001e-15 5e-15}}] 1]
    } -result {0 1}

    # BUDGETS
    test block_sta-16 {a need just within the binding budget passes, just past it fails} -body {
        list [budget 1.1999 3 2.5 binding] [budget 1.2001 3 2.5 binding] [lindex [budget 1.2001 3 2.5 "4/5 fmax"] 1]
    } -result {{{at 2.500 GHz (binding): 1.1999 ns = 3.000 T against 3 T, margin 0.0001 ns: pass} 0} {{at 2.500 GHz (binding): 1.2001 ns = 3.000 T against 3 T, margin -0.0001 ns: FAIL} 1} 0}
    test block_sta-17 {worst picks the larger value in either order} -body {
        list [worst {rise 0.3 fall 0.4}] [worst {rise 0.4 fall 0.3}]
    } -result {fall rise}
    test block_sta-18 {least picks the smaller value in either order} -body {
        list [least {rise 0.3 fall 0.4}] [least {rise 0.4 fall 0.3}]
    } -result {rise fall}
    test block_sta-19 {a change just before the next edge's setup clears it, just after does not} -body {
        # 0.4 ns period, setup 0.05 ns, hold 0.03 ns
        lmap delta {0.349 0.351 0.431 0.429} {
            lassign [retimer_margins $delta 0.05 0.03 0.4] edges setup hold
            format "%d %.4f %.4f" $edges $setup $hold
        }
    } -result {{0 0.0010 0.3190} {0 -0.0010 0.3210} {1 0.3190 0.0010} {1 0.3210 -0.0010}}
    test block_sta-20 {the band of rates edges at 1/(change + setup) and 1/(change - hold)} -body {
        # a change at 0.30 ns, setup 0.05, hold 0.05: rates 2.857 to 4 GHz, then 5.714 up
        set bands [retimer_bands {{0.30 0.05 0.05}} 6.0]
        list [lmap band $bands {lmap rate $band {format %.4f $rate}}] \
            [in_bands 2.8566 $bands] [in_bands 2.8576 $bands] [in_bands 4.0001 $bands] [in_bands 3.9999 $bands]
    } -result {{{2.8571 4.0000} {5.7143 6.0000}} 0 1 0 1}
    test block_sta-21 {the bands of two transitions merge where they overlap, and only there} -body {
        list [lmap band [retimer_bands {{0.30 0.05 0.05} {0.32 0.02 0.0}} 4.5] {
                lmap rate $band {format %.4f $rate}
            }] [lmap band [retimer_bands {{0.30 0.05 0.05} {0.20 0.01 0.01}} 6.0] {
                lmap rate $band {format %.4f $rate}
            }]
    } -result {{{2.8571 4.0000}} {{2.8571 4.0000} {4.7619 5.2632} {5.7143 6.0000}}}

    # CLK SLEW AT EVERY KAVEL CLK PIN
    # The committed typical Liberty with the toggle's CLK max_transition set to limit (ns),
    # in a folder of its own.
    proc toggle_limit {name limit} {
        variable root
        variable tmp
        set channel [open [file join $root liberty kavel_typ_1p20V_25C.lib]]
        set text [read $channel]
        close $channel
        set start [string first "cell (kv_tspc_div2_1)" $text]
        if {$start < 0 || ![regexp -start $start -indices {max_transition : [0-9.]+;} $text span]} {
            error "the typical Liberty has no CLK max_transition of kv_tspc_div2_1"
        }
        set text [string replace $text {*}$span "max_transition : $limit;"]
        set folder [file join $tmp $name]
        file mkdir $folder
        set channel [open [file join $folder kavel_typ_1p20V_25C.lib] w]
        puts -nonewline $channel $text
        close $channel
        return $folder
    }
    test block_sta-30 {every kavel CLK pin's slew is listed against its max_transition} -body {
        set result [run slews [spef slews {}] $roomy]
        set lines [lsearch -all -inline -glob [lrange $result 1 end] "slew at *"]
        list [llength $lines] [lmap line $lines {lindex $line 2}] \
            [llength [lsearch -all -glob $lines "*: pass"]] [lindex $result 0]
    } -result {8 {cnt1/CLK cnt2/CLK cnt3/CLK cnt4/CLK div45/CLK mcreg/CLK ret1/CLK ret2/CLK} 8 0}
    # The toggles share one limit, so the stage with the slowest clock edge is judged.
    test block_sta-31 {a CLK pin 0.1 ps over its max_transition fails, 0.1 ps under passes} -body {
        set result [run slews [spef slews {}] $roomy]
        set slowest ""
        foreach stage {cnt1 cnt2 cnt3 cnt4} {
            regexp "slew at $stage/CLK \\(kv_tspc_div2_1\\): (\[0-9.\]+) ns" [join $result \n] -> slew
            if {$slowest eq "" || $slew > [lindex $slowest 1]} {
                set slowest [list $stage $slew]
            }
        }
        lassign $slowest stage slew
        lmap {name limit} [list over [format %.4f [expr {$slew - 0.0001}]] \
                              under [format %.4f [expr {$slew + 0.0001}]]] {
            set result [run $name [spef $name {}] $roomy typ_1p20V_25C [toggle_limit lib_$name $limit]]
            list [lindex $result 0] [lindex [split [line $result "slew at $stage/CLK*"] :] end] \
                [llength [lsearch -all -glob [lrange $result 1 end] "slew at *: FAIL"]] [lindex $result end]
        }
    } -result {{1 { FAIL} 1 {block_sta typ_1p20V_25C: FAIL: CLK slew within max_transition}} {0 { pass} 0 {block_sta typ_1p20V_25C: pass}}}

    # LIBERTY TEXT AND LOWEST RATE
    test block_sta-22 {max_transition and min_period of the 4/5's CLK from the typical Liberty} -body {
        set file [file join $root liberty kavel_typ_1p20V_25C.lib]
        list [pin_attribute $file kv_div45_1 CLK max_transition] [pin_attribute $file kv_div45_1 CLK min_period]
    } -result {0.30643 0.2423}
    test block_sta-23 {an attribute the Liberty does not give fails} -body {
        pin_attribute [file join $root liberty kavel_typ_1p20V_25C.lib] kv_div45_1 MC min_period
    } -returnCodes error -match glob -result {block_sta: * gives no min_period for kv_div45_1/MC}
    test block_sta-24 {the slowest-clocked stage sets the lowest input rate, in either order} -body {
        set fmin {kv_a {0.2 0} kv_b {0.1 1}}
        list [lowest_rate {{x kv_a 5} {y kv_b 40}} $fmin] [lowest_rate {{y kv_b 40} {x kv_a 5}} $fmin] \
            [lowest_rate {{x kv_a 50} {y kv_b 40}} $fmin]
    } -result {{4.0 y 1} {4.0 y 1} {10.0 x 0}}
    test block_sta-25 {a stage whose cell has no fmin note fails} -body {
        lowest_rate {{x kv_c 5}} {kv_a {0.2 0}}
    } -returnCodes error -result {block_sta: the Liberty gives no fmin for kv_c}

    file delete -force $tmp
    cleanupTests
}
namespace delete ::kavel::test::block_sta
