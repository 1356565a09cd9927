package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::char {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel::char
    package require kavel::liberty

    variable cases [file join $root tests cases char]
    variable vdd 1.08

    close [file tempfile tmp kavel_char]
    file delete $tmp
    file mkdir $tmp

    # SCHEMATIC AT THE SLOW CORNER
    variable header [file join $tmp header.spice]
    variable netlist [file join $tmp cell.spice]
    ::kavel::rate::write_header $header ss $vdd 125
    variable cell [::kavel::cell::load [file join $root cells kv_tspc_dff_1.tcl]]
    set f [open $netlist w]
    puts -nonewline $f [::kavel::cell::spice_view $cell]
    close $f
    variable roles [::kavel::char::roles $cell]

    # AXES
    # Tests override the characteriser's axes and step limits in setup and restore them in
    # cleanup, so that every job runs at one point.
    variable defaults {}
    foreach name {slews loads constraint_slews step_floor step_cap} {
        dict set defaults $name [set ::kavel::char::$name]
    }
    proc axes {args} {
        foreach {name value} $args {
            set ::kavel::char::$name $value
        }
    }
    proc restore {} {
        variable defaults
        dict for {name value} $defaults {
            set ::kavel::char::$name $value
        }
        set ::kavel::rate::ngspice ngspice
    }

    proc job {name args} {
        variable roles
        variable vdd
        variable header
        variable netlist
        variable tmp
        return [dict merge [dict create roles $roles vdd $vdd header $header netlist $netlist \
                                folder [file join $tmp $name] arc {}] [dict create {*}$args]]
    }

    # The error of a script, or "no error: <result>".
    proc refusal {script} {
        if {[catch {uplevel 1 $script} msg]} {
            return $msg
        }
        return "no error: $msg"
    }

    # A wave from a list of rows; names are the vectors after time.
    proc wave {names rows} {
        return [dict create names [list time {*}$names] rows $rows]
    }

    # ROLES, AXES AND STEP
    test char-roles-1 {the flop's roles and the net of each port} -body {
        list [dict get $roles clock] [dict get $roles data] [dict get $roles outputs] \
            [dict get $roles nets]
    } -result {CLK D {Q IQ Q_N IQN} {CLK clk D d Q q Q_N q_n VDD vdd VSS 0}}
    proc other_cell {key value} {
        variable cell
        set changed $cell
        dict set changed $key $value
        return [refusal {::kavel::char::roles $changed}]
    }
    test char-roles-2 {a cell that is not a flip-flop is refused} -body {
        other_cell function {kind latch clocked_on CLK next_state D outputs {Q IQ}}
    } -result {char: kv_tspc_dff_1 is not a flip-flop; only kinds ff and statetable are characterised}
    test char-roles-3 {an output with another state is refused} -body {
        other_cell function {kind ff clocked_on CLK next_state D outputs {Q IQ Q_N IQ_N}}
    } -result {char: output Q_N states 'IQ_N', not IQ or IQN}
    test char-roles-4 {a data input that the next state ignores is refused} -body {
        other_cell ports {{CLK input signal} {D input signal} {E input signal}
                          {Q output signal} {Q_N output signal} {VDD inout power} {VSS inout ground}}
    } -result {char: no levels of the other inputs let E alone set the next state of kv_tspc_dff_1}

    # A cell of the same ports with two data inputs and another next state.
    proc two_inputs {next} {
        variable cell
        set changed $cell
        dict set changed ports {{CLK input signal} {D1 input signal} {D2 input signal}
            {Q output signal} {Q_N output signal} {VDD inout power} {VSS inout ground}}
        dict set changed function [list kind ff clocked_on CLK next_state $next outputs {Q IQ Q_N IQN}]
        return [::kavel::char::roles $changed]
    }
    test char-roles-5 {the side levels of an AND and an OR} -body {
        list [dict get [two_inputs D1&D2] sides] [dict get [two_inputs D1|D2] sides]
    } -result {{D1 {D2 1} D2 {D1 1}} {D1 {D2 0} D2 {D1 0}}}
    test char-roles-6 {the next state of an AND with unequal inputs, in both orders} -body {
        set and [two_inputs D1&D2]
        lmap levels {{D1 1 D2 0} {D1 0 D2 1} {D1 1 D2 1}} {
            ::kavel::char::next_state $and $levels
        }
    } -result {0 0 1}
    test char-roles-7 {moving one input ties the other to its side level} -body {
        set nets [dict get [::kavel::char::moving [two_inputs D1&D2] D2] nets]
        list [dict get $nets D1] [dict get $nets D2]
    } -result {vdd d}
    test char-roles-8 {a next state that names no input is refused} -body {
        refusal {two_inputs D1&X}
    } -result {char: next state 'D1&X' of kv_tspc_dff_1 cannot be evaluated}

    # The flop's ports without D, as a toggle.
    proc toggle {start} {
        variable cell
        set changed $cell
        dict set changed ports {{CLK input signal} {Q output signal} {Q_N output signal}
            {VDD inout power} {VSS inout ground}}
        set function {kind ff clocked_on CLK next_state IQN outputs {Q IQ Q_N IQN}}
        if {$start ne ""} {
            dict set function start $start
        }
        dict set changed function $function
        return [::kavel::char::roles $changed]
    }
    test char-roles-9 {a toggle starts from its stated nodes, and its edges store 1 then 0} -body {
        set toggled [toggle {s 1}]
        list [dict get $toggled toggle] [dict get $toggled start] [::kavel::char::edge_bits $toggled] \
            [::kavel::char::edge_bits [two_inputs D1&D2]]
    } -result {1 {s 1} {1 0 2 1} {1 1 2 0}}
    test char-roles-10 {a toggle without power-up nodes is refused} -body {
        refusal {toggle ""}
    } -result {char: the toggle cell kv_tspc_dff_1 states no power-up nodes (function key start)}
    test char-roles-11 {a toggle's circuit sets its power-up nodes} -body {
        lsearch -inline -all [::kavel::char::circuit [toggle {s 1}] {clk 0}] .ic*
    } -result [list {.ic v(xdut.s)={vdd}}]
    test char-roles-12 {a state reads as the clock, the data inputs and the first output} -body {
        ::kavel::char::state_text [two_inputs D1&D2] {1 0 1 0}
    } -result {CLK=1 D1=0 D2=1 Q=0}

    test char-axes-1 {a slew off the axis is refused} -body {
        list [::kavel::char::table_index {0.02e-9 0.08e-9 0.32e-9} 0.08e-9] \
            [refusal {::kavel::char::table_index {0.02e-9 0.08e-9 0.32e-9} 0.081e-9}]
    } -result {1 {char: 8.1e-11 is not on the axis {0.02e-9 0.08e-9 0.32e-9}}}
    test char-step-1 {the step is a fifth of the output's edge, at most 10 ps} -body {
        lmap load {0.5e-15 4e-15 32e-15} {format %.4g [::kavel::char::time_step $load]}
    } -result {5.3e-12 7.4e-12 1e-11}

    # WAVE HELPERS
    # one column: 0 V at 0 s, 1 V at 1 s, 0 V at 2 s
    variable tent {{0 0} {1 1} {2 0}}
    test char-wave-1 {a rising crossing is interpolated} -body {
        ::kavel::char::wave::crossing $tent 1 0.25 rise 0
    } -result 0.25
    test char-wave-2 {a falling crossing is interpolated} -body {
        ::kavel::char::wave::crossing $tent 1 0.25 fall 0
    } -result 1.75
    test char-wave-3 {a start inside a segment counts from the value there} -body {
        list [::kavel::char::wave::crossing $tent 1 0.5 rise 0.25] \
            [::kavel::char::wave::crossing $tent 1 0.5 fall 1.25]
    } -result {0.5 1.5}
    test char-wave-4 {a start past the level in a rising segment finds no rise} -body {
        ::kavel::char::wave::crossing $tent 1 0.5 rise 0.75
    } -result {}
    test char-wave-5 {a level the column never reaches gives no crossing} -body {
        list [::kavel::char::wave::crossing $tent 1 1.01 rise 0] \
            [::kavel::char::wave::crossing $tent 1 -0.01 fall 0]
    } -result {{} {}}

    # a trapezoid: up to 2 V in 1 s, flat for 2 s, down in 1 s
    variable trapezoid {{0 0} {1 2} {3 2} {4 0}}
    test char-wave-6 {the integral of a trapezoid} -body {
        ::kavel::char::wave::integral $trapezoid 1 0 4
    } -result 6.0
    test char-wave-7 {an integral from inside a segment to inside another} -body {
        ::kavel::char::wave::integral $trapezoid 1 0.5 3.5
    } -result 5.5
    test char-wave-8 {an integral that starts before the wave fails} -body {
        refusal {::kavel::char::wave::integral $trapezoid 1 -0.001 4}
    } -result {char: the waveform spans 0 to 4 s, not -0.001 to 4 s}
    test char-wave-9 {an integral that ends past the wave by its rounding allowance passes} -body {
        ::kavel::char::wave::integral $trapezoid 1 0 4.000000002
    } -result 6.0
    test char-wave-10 {an integral that ends just past that fails} -body {
        refusal {::kavel::char::wave::integral $trapezoid 1 0 4.00000001}
    } -result {char: the waveform spans 0 to 4 s, not 0 to 4 s}
    test char-wave-11 {an empty or backward range fails} -body {
        list [refusal {::kavel::char::wave::integral $trapezoid 1 2 2}] \
            [refusal {::kavel::char::wave::integral $trapezoid 1 3 1}]
    } -result {{char: an integral from 2 s to 2 s} {char: an integral from 3 s to 1 s}}

    # EDGE AND SETTLED
    # CLK ramps from 1 ns to 2 ns (50% at 1.5 ns); the output ramps from 3 ns to 5 ns, so it
    # passes 20% at 3.4 ns, 50% at 4 ns and 80% at 4.6 ns: delay 2.5 ns, slew 1.2 ns.
    proc ramps {out_start out_end} {
        set rows {}
        foreach t {0 1 2 3 5 10} clk {0 0 1 1 1 1} out [list $out_start $out_start $out_start \
                                                             $out_start $out_end $out_end] {
            lappend rows [list [expr {$t * 1e-9}] $clk $out]
        }
        return $rows
    }
    proc found {edge} {
        if {$edge eq ""} {
            return none
        }
        return [lmap key {delay slew clock} {format %.6g [dict get $edge $key]}]
    }
    test char-edge-1 {a rising output: delay and slew by hand} -body {
        found [::kavel::char::edge [ramps 0 1] 1 2 1.0 0.5e-9 1]
    } -result {2.5e-09 1.2e-09 1.5e-09}
    test char-edge-2 {a falling output: delay and slew by hand} -body {
        found [::kavel::char::edge [ramps 1 0] 1 2 1.0 0.5e-9 0]
    } -result {2.5e-09 1.2e-09 1.5e-09}
    test char-edge-3 {a rising output asked to fall is not found, and the other way} -body {
        list [found [::kavel::char::edge [ramps 0 1] 1 2 1.0 0.5e-9 0]] \
            [found [::kavel::char::edge [ramps 1 0] 1 2 1.0 0.5e-9 1]]
    } -result {none none}
    test char-edge-4 {an output that stops just under 80% has no slew} -body {
        found [::kavel::char::edge [ramps 0 0.79] 1 2 1.0 0.5e-9 1]
    } -result none
    test char-edge-5 {an output that ends just over 80% has one} -body {
        lindex [found [::kavel::char::edge [ramps 0 0.81] 1 2 1.0 0.5e-9 1]] 1
    } -result 1.48148e-09
    test char-edge-6 {an output that falls to just over 20% has no slew} -body {
        found [::kavel::char::edge [ramps 1 0.21] 1 2 1.0 0.5e-9 0]
    } -result none
    test char-edge-7 {CLK that never rises after the start fails} -body {
        refusal {::kavel::char::edge [ramps 0 1] 1 2 1.0 2.5e-9 1}
    } -result {char: CLK never rises after 2.5e-09 s}

    # Q and Q_N at the given levels from 0 to 1 ns; vdd 1.08, so the band is 0.108 V.
    proc levels {q qn} {
        return [wave {v(clk) v(q) v(q_n)} [list [list 0 0 $q $qn] [list 1e-9 0 $q $qn]]]
    }
    proc settled {bit q qn} {
        variable roles
        ::kavel::char::settled [levels $q $qn] $roles 1.08 $bit 1e-9
    }
    test char-settled-1 {outputs just inside the band on both rails are settled} -body {
        list [settled 1 0.98 0.10] [settled 0 0.10 0.98]
    } -result {1 1}
    test char-settled-2 {Q just past the band under vdd is not} -body {
        list [settled 1 0.97 0] [settled 0 0 0.97]
    } -result {0 0}
    test char-settled-3 {an output just past the band over ground is not} -body {
        list [settled 1 1.08 0.11] [settled 0 0.11 1.08]
    } -result {0 0}
    test char-settled-4 {outputs at the other bit's levels are not} -body {
        list [settled 0 1.08 0] [settled 1 0 1.08]
    } -result {0 0}

    # JUDGE_TRIAL
    # CLK ramps from 1.0 ns to 1.1 ns (50% at 1.05 ns); Q rises and Q_N falls in 100 ps from
    # start ("" for never), so the delay is start less 1 ns. At the stop time, 3 ns, Q is at
    # q_end and Q_N at qn_end.
    proc trial_wave {start {q_end 1.08} {qn_end 0}} {
        set rows [list {0 0 0 1.08} {1e-9 0 0 1.08} {1.1e-9 1.08 0 1.08}]
        if {$start eq ""} {
            lappend rows {3e-9 1.08 0 1.08}
        } else {
            lappend rows [list $start 1.08 0 1.08] [list [expr {$start + 0.1e-9}] 1.08 1.08 0] \
                {2.9e-9 1.08 1.08 0} [list 3e-9 1.08 $q_end $qn_end]
        }
        return [wave {v(clk) v(q) v(q_n)} $rows]
    }
    proc judge {wave reference} {
        variable roles
        set job [dict create roles $roles vdd 1.08]
        set point [dict create watch {Q 1} at 0.5e-9 bit 1]
        set result [::kavel::char::judge_trial $job $point $wave [dict create tstop 3e-9] $reference]
        set delay [dict get $result delay]
        return [list [dict get $result pass] [expr {$delay eq "" ? "" : [format %.6g $delay]}]]
    }
    test char-judge-1 {the reference trial passes and gives its delay} -body {
        judge [trial_wave 1.15e-9] ""
    } -result {1 1.5e-10}
    test char-judge-2 {a push-out just under 10% of the reference passes} -body {
        judge [trial_wave 1.1649e-9] 150e-12
    } -result {1 1.649e-10}
    test char-judge-3 {a push-out just past 10% of the reference fails} -body {
        judge [trial_wave 1.1651e-9] 150e-12
    } -result {0 1.651e-10}
    test char-judge-4 {an output that never crosses fails} -body {
        judge [trial_wave ""] 150e-12
    } -result {0 {}}
    test char-judge-5 {Q that leaves its level by the end fails} -body {
        judge [trial_wave 1.15e-9 0.5] 150e-12
    } -result {0 {}}
    test char-judge-6 {Q_N that leaves its level by the end fails} -body {
        judge [trial_wave 1.15e-9 1.08 0.2] 150e-12
    } -result {0 {}}

    # DECKS
    variable two_trials [list \
        [dict create params {P 1e-9 cl 2e-15} tstop 3e-9 tmax 1e-12] \
        [dict create params {P 2e-9 cl 4e-15} tstop 6e-9 tmax 2e-12]]
    test char-deck-1 {a trial that sets a param the first trial lacks fails} -body {
        refusal {::kavel::char::deck t h.spice c.spice {} [list \
            [dict create params {P 1e-9} tstop 3e-9 tmax 1e-12] \
            [dict create params {P 1e-9 cl 1e-15} tstop 3e-9 tmax 1e-12]] {v(clk)}}
    } -result {char: trial 1 sets cl, which the first trial lacks}
    test char-deck-2 {each trial has its alterparam lines, reset, tran, wrdata and destroy} -body {
        set text [::kavel::char::deck "a title" h.spice c.spice {{VDD vdd 0 {vdd}}} $two_trials \
                      {v(clk) v(q)}]
        split $text \n
    } -result [list {* a title} {.include h.spice} {.include c.spice} {.param P=1e-09 cl=2e-15} {} \
                   {VDD vdd 0 {vdd}} {.option method=gear trtol=1 reltol=1e-4} {} .control \
                   {set num_threads=1} {set wr_singlescale} {set wr_vecnames} \
                   {alterparam P=1e-09} {alterparam cl=2e-15} reset {tran 1e-12 3e-09 0 1e-12} \
                   {wrdata wave_0.txt v(clk) v(q)} {destroy all} \
                   {alterparam P=2e-09} {alterparam cl=4e-15} reset {tran 2e-12 6e-09 0 2e-12} \
                   {wrdata wave_1.txt v(clk) v(q)} {destroy all} quit .endc .end {}]

    # RUNS WITH A STAND-IN NGSPICE
    proc fake_run {mode} {
        variable cases
        variable tmp
        variable two_trials
        set ::kavel::rate::ngspice [list [info nameofexecutable] [file join $cases fake_ngspice.tcl] $mode]
        set folder [file join $tmp fake_$mode]
        ::kavel::char::run $folder "fake run" h.spice c.spice {} $two_trials {v(clk) v(q)}
    }
    test char-run-1 {a run that writes every wave gives one wave a trial, to its stop time} -body {
        lmap wave [fake_run good] {lindex [dict get $wave rows] end 0}
    } -cleanup restore -result {3.00000000e-09 6.00000000e-09}
    foreach {name mode what} {
        2 dies      {exits non-zero}
        3 error     {prints an error line}
        4 nowave    {writes no wave}
        5 one_wave  {writes the first trial's wave only}
        6 garbled   {writes a garbled wave}
        7 early     {ends the last wave early}
        8 timestep  {reports a time step too small}
    } {
        test char-run-$name "a run whose ngspice $what fails, naming its folder" -body {
            set folder [file join $tmp fake_$mode]
            if {![catch {fake_run $mode} msg]} {
                set msg "no error"
            }
            expr {[string first $folder $msg] >= 0 ? "names it" : $msg}
        } -cleanup restore -result "names it"
    }

    # BISECTION
    # bisect over the stand-in ngspice, with a judge that passes a trial whose tau is at
    # least its point's limit. Each point has its reference at 100, brackets tau from -1 to
    # 2 (widened by 2) and bisects 5 times, so a limit of 0.3 gives 0.3125 and one of 1.2
    # gives 1.25.
    proc bisect {args} {
        variable cases
        variable tmp
        set ::kavel::rate::ngspice [list [info nameofexecutable] [file join $cases fake_ngspice.tcl] good]
        set points [lmap limit $args {
            dict create limit $limit reference 100.0 low -1.0 high 2.0 widen 2.0 floor "" \
                where "limit $limit"
        }]
        set make {apply {{point tau} {
            dict create circuit {} saved {v(clk) v(q)} params [dict create tau $tau] \
                tstop 1e-9 tmax 1e-11
        }}}
        set judge {apply {{point wave trial reference} {
            dict create pass [expr {[dict get $trial params tau] >= [dict get $point limit]}] delay 1e-10
        }}}
        ::kavel::char::bisect [dict create folder [file join $tmp bisect] header h.spice \
                                   netlist c.spice] limit $points $make $judge
    }
    test char-bisect-1 {two points in one bisection, in both orders} -body {
        list [bisect 0.3 1.2] [bisect 1.2 0.3]
    } -cleanup restore -result {{0.3125 1.25} {1.25 0.3125}}
    test char-bisect-2 {a limit over the upper end widens the bracket upwards} -body {
        bisect 2.5
    } -cleanup restore -result 2.59375
    test char-bisect-3 {a limit under the lower end widens it downwards} -body {
        bisect -1.5
    } -cleanup restore -result -1.4375
    test char-bisect-4 {no pass after three widenings fails} -body {
        refusal {bisect 0.3 10}
    } -cleanup restore -result {char: limit: no pass up to 8 s at limit 10}
    test char-bisect-5 {a pass at the lowest end after three widenings fails} -body {
        refusal {bisect -10}
    } -cleanup restore -result {char: limit: still passes at -7 s at limit -10}
    test char-bisect-6 {a reference trial that fails stops the bisection} -body {
        refusal {bisect 0.3 200}
    } -cleanup restore -result {char: limit: the reference trial at limit 200 fails}

    # job_width with bisect replaced by canned widths, one pair (storing 1, storing 0) a
    # CLK slew: the wider of each pair, in both orders.
    variable widths {}
    test char-width-1 {a pulse width is the wider of the two stored bits} -setup {
        axes slews {0.08e-9} loads {1e-15} constraint_slews {0.08e-9}
        rename ::kavel::char::bisect ::kavel::char::real_bisect
        proc ::kavel::char::bisect {job name points make judge} {
            return $::kavel::test::char::widths
        }
    } -body {
        set job [job width arc high needs {delay {Q/cell_rise 1e-10 Q/cell_fall 1.2e-10}}]
        lmap pair {{3e-11 5e-11} {5e-11 3e-11}} {
            set widths $pair
            dict get [::kavel::char::job_width $job] values
        }
    } -cleanup {
        rename ::kavel::char::bisect {}
        rename ::kavel::char::real_bisect ::kavel::char::bisect
        restore
    } -result {5e-11 5e-11}

    # PRINTED AND NUMBER_OF
    test char-printed-1 {lines "name = value" are read, others left} -body {
        ::kavel::char::printed "Doing analysis at TEMP = 125\n  power_0 = -1.5e-09\nlevel_0_q = 1.08 V\n"
    } -result {power_0 -1.5e-09 level_0_q 1.08}
    test char-printed-2 {a name printed twice fails} -body {
        refusal {::kavel::char::printed "a = 1\nb = 2\na = 3\n"}
    } -result {char: ngspice printed a twice}
    test char-printed-3 {a number is returned} -body {
        ::kavel::char::number_of {a 1.5e-12} a
    } -result 1.5e-12
    test char-printed-4 {a missing name fails} -body {
        refusal {::kavel::char::number_of {a 1} b}
    } -result {char: ngspice printed no b}
    test char-printed-5 {a value that is not a number fails} -body {
        list [refusal {::kavel::char::number_of {a failed!} a}] \
            [refusal {::kavel::char::number_of {a 1.2.3} a}]
    } -result {{char: ngspice printed a = 'failed!', not a number} {char: ngspice printed a = '1.2.3', not a number}}

    test char-nodes-1 {the schematic's inner nodes} -body {
        ::kavel::char::inner_nodes $netlist kv_tspc_dff_1
    } -result {a1 x y b1 s c1}
    test char-nodes-2 {a netlist without the cell fails} -body {
        refusal {::kavel::char::inner_nodes $netlist kv_other}
    } -result "char: $netlist has no subcircuit kv_other"

    # JOB POOL
    # Each job runs pool_job.tcl in its mode; an ok job's value is its own plus those of its
    # needs' results, so that a result shows what its needs handed over.
    variable pool_runs 0
    proc launch {folder job given} {
        variable cases
        set file [file join $folder [dict get $job name].tcl]
        set value [dict get $job value]
        dict for {need result} $given {
            set value [expr {$value + [dict get $result value]}]
        }
        return [list [list [info nameofexecutable] [file join $cases pool_job.tcl] \
                          [dict get $job mode] $file $value] $file]
    }
    proc pool {workers args} {
        variable tmp
        variable pool_runs
        set folder [file join $tmp pool_[incr pool_runs]]
        file mkdir $folder
        set jobs [lmap spec $args {
            lassign $spec name mode value needs
            dict create name $name mode $mode value $value needs $needs
        }]
        lassign [::kavel::char::pool::run $jobs $workers \
                     [list ::kavel::test::char::launch $folder]] results failures seconds
        set values {}
        foreach name [lsort [dict keys $results]] {
            lappend values $name [list {*}[dict get $results $name]]
        }
        set messages {}
        foreach name [lsort [dict keys $failures]] {
            lappend messages $name [string map [list $folder FOLDER] [dict get $failures $name]]
        }
        return [list $values $messages]
    }
    test char-pool-1 {results are collected, and a job gets its needs' results} -body {
        pool 2 {a ok 1} {b ok 10 a} {c ok 100 {a b}}
    } -result {{a {value 1} b {value 11} c {value 112}} {}}
    test char-pool-2 {a job that exits non-zero is named with its message} -body {
        pool 2 {a fails 1} {d ok 5}
    } -result {{d {value 5}} {a {pool_job.tcl: told to fail}}}
    test char-pool-3 {a job that needs a failed job is not run, nor one that needs that} -body {
        pool 2 {a fails 1} {b ok 10 a} {c ok 100 b} {d ok 5}
    } -result [list {d {value 5}} [list a {pool_job.tcl: told to fail} \
                                       b {not run: it needs a, which failed} \
                                       c {not run: it needs b, which failed}]]
    test char-pool-4 {the same, listed the other way round} -body {
        pool 2 {c ok 100 b} {b ok 10 a} {a fails 1} {d ok 5}
    } -result [list {d {value 5}} [list a {pool_job.tcl: told to fail} \
                                       b {not run: it needs a, which failed} \
                                       c {not run: it needs b, which failed}]]
    test char-pool-5 {needs are met in any list order} -body {
        pool 2 {c ok 100 {a b}} {b ok 10 a} {a ok 1}
    } -result {{a {value 1} b {value 11} c {value 112}} {}}
    test char-pool-6 {a result that is not a dict, an empty one and a missing one fail} -body {
        pool 2 {a not_a_dict 1} {b empty 1} {c no_result 1} {d ok 5}
    } -result [list {d {value 5}} [list a {char: FOLDER/a.tcl does not hold a result} \
                                       b {char: FOLDER/b.tcl does not hold a result} \
                                       c {char: the job wrote no result FOLDER/c.tcl}]]
    test char-pool-7 {a job whose needs never exist is refused} -body {
        refusal {pool 2 {a ok 1} {b ok 10 ghost}}
    } -result {char: jobs b can never start}

    # Three jobs of 300 ms; the most that ever run at once, on one and on two workers.
    proc overlap {workers} {
        lassign [pool $workers {a sleep 300} {b sleep 300} {c sleep 300}] values
        set most 0
        foreach {name result} $values {
            set t [dict get $result began]
            set count 0
            foreach {other span} $values {
                if {[dict get $span began] <= $t && $t < [dict get $span ended]} {
                    incr count
                }
            }
            set most [expr {max($most, $count)}]
        }
        return $most
    }
    test char-pool-8 {never more jobs at once than workers} -body {
        list [overlap 1] [overlap 2]
    } -result {1 2}
    test char-pool-9 {a job list that names a job twice is refused} -body {
        string match {*twice*} [refusal {pool 2 {a ok 1} {a ok 2}}]
    } -result 1

    # LIBERTY WRITER
    test char-liberty-1 {a number is scaled to the file's unit} -body {
        list [::kavel::char::number time 1.2345e-10] [::kavel::char::number capacitance 2.1e-15] \
            [::kavel::char::number leakage 4.5e-9] [::kavel::char::number energy -3e-16]
    } -result {0.12345 0.0021 4500 -0.0003}
    test char-liberty-2 {a value that is not a number, NaN or infinite is refused} -body {
        lmap value {abc NaN Inf -Inf {} 1.2.3} {
            refusal {::kavel::char::number time $value here}
        }
    } -result [list {char: here: 'abc' is not a number} {char: here: 'NaN' is not a number} \
                   {char: here: 'Inf' is not a number} {char: here: '-Inf' is not a number} \
                   {char: here: '' is not a number} {char: here: '1.2.3' is not a number}]

    # Made-up results of every job at one point (tests/cases/char/results.tcl).
    proc made_up {} {
        variable cases
        set text [::kavel::rate::read_file [file join $cases results.tcl]]
        return [regsub -all -line {^\s*#.*$} $text ""]
    }
    proc group {results} {
        variable roles
        return [::kavel::char::cell_group $roles 21.7728 $results 1.2]
    }
    proc min_period {fmax} {
        set results [made_up]
        dict set results fmax fmax_ghz $fmax
        set text [join [group $results] \n]
        if {![regexp -line {^\s*min_period : (\S+);$} $text -> period]} {
            error "the cell group has no min_period"
        }
        return $period
    }
    variable one_point {slews {0.02e-9} loads {1e-15} constraint_slews {0.08e-9}}
    test char-liberty-3 {min_period is 1/fmax rounded up at 4 decimals} -setup {
        axes {*}$one_point
    } -body {
        lmap fmax {5.218 3.355} {min_period $fmax}
    } -cleanup restore -result {0.1917 0.2981}
    test char-liberty-4 {a rate whose period is exactly 0.2 ns stays 0.2000} -setup {
        axes {*}$one_point
    } -body {
        min_period 5
    } -cleanup restore -result 0.2000
    test char-liberty-5 {rates just under and just over 5 GHz} -setup {
        axes {*}$one_point
    } -body {
        lmap fmax {4.9999 5.0001} {min_period $fmax}
    } -cleanup restore -result {0.2001 0.2000}

    # Each figure by hand from results.tcl: leakage is the mean of the eight states, 4.5 nW;
    # an output's internal energy is (energy - leakage * window - 2 * 1 fF * 1.2^2 / 2) / 2.
    test char-liberty-6 {a library from made-up results reads back with the figures by hand} -setup {
        axes {*}$one_point
    } -body {
        set corner {name typ_1p20V_25C process tt vdd 1.2 temp 25}
        set text [::kavel::char::library_text $corner {} [list [group [made_up]]]]
        set library [::kavel::liberty::parse $text made_up.lib]
        set cell [::kavel::liberty::cell $library kv_tspc_dff_1]
        set q [::kavel::liberty::pin $cell Q]
        set q_n [::kavel::liberty::pin $cell Q_N]
        set d [::kavel::liberty::pin $cell D]
        set arc [::kavel::liberty::timing $q CLK rising_edge]
        set power [lindex [::kavel::liberty::groups $q internal_power] 0]
        set power_n [lindex [::kavel::liberty::groups $q_n internal_power] 0]
        set setup [::kavel::liberty::timing $d CLK setup_rising]
        set hold [::kavel::liberty::timing $d CLK hold_rising]
        list [::kavel::liberty::attr $cell cell_leakage_power] \
            [dict get [::kavel::liberty::table $arc cell_rise] values] \
            [dict get [::kavel::liberty::table $power rise_power] values] \
            [dict get [::kavel::liberty::table $power fall_power] values] \
            [dict get [::kavel::liberty::table $power_n rise_power] values] \
            [::kavel::liberty::attr $d capacitance] \
            [dict get [::kavel::liberty::table $setup fall_constraint] values] \
            [dict get [::kavel::liberty::table $hold fall_constraint] values]
    } -cleanup restore -result {4500 0.12345 0.0022789 0.0027789 0.0027789 0.0021 0.05 -0.03}
    test char-liberty-7 {a NaN in a delay table is refused with its place} -setup {
        axes {*}$one_point
    } -body {
        set results [made_up]
        dict set results delay_D Q/cell_rise NaN
        refusal {group $results}
    } -cleanup restore -result {char: Q cell_rise: 'NaN' is not a number}
    test char-liberty-8 {a missing job result fails} -setup {
        axes {*}$one_point
    } -body {
        set results [dict remove [made_up] hold_fall_D]
        refusal {group $results}
    } -cleanup restore -result {key "hold_fall_D" not known in dictionary}

    # CORNERS OF TOOLS/CHAR.TCL
    # The script runs its main when sourced, so it is sourced in an interpreter of its own
    # with no arguments, where exit returns and the usage message is dropped.
    variable script [interp create]
    $script eval [list set argv {}]
    $script eval {
        proc exit {{code 0}} {
            return -code error "exit $code"
        }
        rename puts real_puts
        proc puts {args} {
            if {[lindex $args end-1] ne "stderr"} {
                real_puts {*}$args
            }
        }
    }
    catch {$script eval [list source [file join $root tools char.tcl]]} message
    if {$message ne "exit 1"} {
        error "tools/char.tcl with no arguments ends in '$message', not in its usage error"
    }
    proc corners {file} {
        variable script
        $script eval [list ::kavel::char::main::corners $file]
    }
    test char-corners-1 {the locked limits file gives two corners} -body {
        corners [file join $root signoff kavel.limits.toml]
    } -result {{name typ_1p20V_25C process tt vdd 1.2 temp 25} {name slow_1p08V_125C process ss vdd 1.08 temp 125}}
    test char-corners-2 {a corner with no vdd fails} -body {
        set file [file join $cases limits_no_vdd.toml]
        refusal {corners $file}
    } -result "char: a corner in [file join $cases limits_no_vdd.toml] has no vdd"
    test char-corners-3 {a limits file with no corner fails} -body {
        set file [file join $cases limits_no_corner.toml]
        refusal {corners $file}
    } -result "char: [file join $cases limits_no_corner.toml] states no corner"
    test char-corners-4 {a corner whose vdd is not a number fails} -body {
        set file [file join $cases limits_vdd_not_a_number.toml]
        string match {char: *vdd*} [refusal {corners $file}]
    } -result 1

    # SECOND SIMULATIONS
    # Plain decks of tests/cases/char, run beside the schematic and the slow corner's header;
    # returns the "name = value" lines of the output as a dict.
    variable deck_runs 0
    proc plain {deck {params ""}} {
        variable cases
        variable header
        variable netlist
        variable tmp
        variable deck_runs
        set folder [file join $tmp [file rootname $deck]_[incr deck_runs]]
        file mkdir $folder
        file copy $header $netlist [file join $cases $deck] $folder
        if {$params ne ""} {
            set f [open [file join $folder point.spice] w]
            puts $f ".param $params"
            close $f
        }
        lassign [::kavel::rate::run_ngspice $folder $deck] status out
        if {$status} {
            error "$deck failed: [lindex [split [string trim $out] \n] end]"
        }
        set found {}
        foreach line [split $out \n] {
            if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
                dict set found $name $value
            }
        }
        return $found
    }
    proc figure {found name deck} {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            error "$deck printed no $name"
        }
        return [dict get $found $name]
    }

    # Each comparison is kept as {what ratio}; a test returns the ones outside its bound.
    variable measured {}
    proc compare {what value hand low high} {
        variable measured
        set ratio [expr {double($value) / $hand}]
        lappend measured $what [format %.4f $ratio]
        if {$ratio < $low || $ratio > $high} {
            return [list "$what: [format %.4g $value] against [format %.4g $hand] (ratio [format %.4f $ratio])"]
        }
        return {}
    }

    # job_delay at CLK slew 0.04 ns and 4 fF, run once at the characteriser's own step and
    # once at 1 ps.
    variable delay_point {slews {0.04e-9} loads {4e-15}}
    variable delay_results {}
    proc delay_result {step} {
        variable delay_results
        variable defaults
        if {![dict exists $delay_results $step]} {
            if {$step ne "own"} {
                axes step_floor $step step_cap $step
            }
            dict set delay_results $step [::kavel::char::job_delay [job delay_$step]]
            axes step_floor [dict get $defaults step_floor] step_cap [dict get $defaults step_cap]
        }
        return [dict get $delay_results $step]
    }

    # Against delay.sp (its own stimulus, 1 ps step): each output's delay and 20%-80% slew
    # within 3%.
    test char-sim-1 {delays and slews of Q and Q_N against a plain deck} -setup {
        axes {*}$delay_point
    } -body {
        set result [delay_result own]
        set found [plain delay.sp]
        set out {}
        foreach {key name} {
            Q/cell_rise q_rise Q/rise_transition q_rise_slew Q/cell_fall q_fall Q/fall_transition q_fall_slew
            Q_N/cell_rise qn_rise Q_N/rise_transition qn_rise_slew Q_N/cell_fall qn_fall Q_N/fall_transition qn_fall_slew
        } {
            lappend out {*}[compare "delay deck $key" [dict get $result $key] \
                                [figure $found $name delay.sp] 0.97 1.03]
        }
        set out
    } -cleanup restore -result {}

    # The same job at its own step (7.4 ps at 4 fF) and at 1 ps: delays within 1%, slews
    # within 3%.
    test char-sim-2 {the chosen time step against 1 ps} -setup {
        axes {*}$delay_point
    } -body {
        set own [delay_result own]
        set fine [delay_result 1e-12]
        set out {}
        if {[::kavel::char::time_step 4e-15] < 5e-12} {
            lappend out "the chosen step is [::kavel::char::time_step 4e-15] s, near 1 ps"
        }
        foreach pin {Q Q_N} {
            foreach kind {cell_rise cell_fall} {
                lappend out {*}[compare "step $pin/$kind" [dict get $own $pin/$kind] \
                                    [dict get $fine $pin/$kind] 0.99 1.01]
            }
            foreach kind {rise_transition fall_transition} {
                lappend out {*}[compare "step $pin/$kind" [dict get $own $pin/$kind] \
                                    [dict get $fine $pin/$kind] 0.97 1.03]
            }
        }
        set out
    } -cleanup restore -result {}

    # Against energy.sp (the job's stimulus, integ i(vdd) at a 1 ps step over the same CLK
    # high phases): within 2%.
    test char-sim-3 {the output energy against integ i(vdd) in a plain deck} -setup {
        axes {*}$delay_point
    } -body {
        set result [delay_result own]
        set found [plain energy.sp]
        set out {}
        foreach bit {1 0} {
            set hand [expr {-$vdd * [figure $found charge_$bit energy.sp]}]
            lappend out {*}[compare "energy/$bit" [dict get $result energy/$bit] $hand 0.98 1.02]
        }
        set out
    } -cleanup restore -result {}

    # Setup and hold at D slew 0.08 ns and CLK slew 0.08 ns, each against setup.sp or
    # hold.sp: three flops side by side with D at the reference tau (0.3 ns, the job's own),
    # at the stated value, and 30% of its size further to the failing side (70% of a
    # positive value, 130% of a negative one). The stated value must push CLK-to-Q out by
    # at most 10%; the point past it must push it out by more, or fail to capture.
    variable constraint_point {slews {0.08e-9} loads {0.5e-15} constraint_slews {0.08e-9}}
    variable constraint_delay {}
    proc constraint {kind edge} {
        variable vdd
        variable measured
        variable constraint_delay
        if {$constraint_delay eq ""} {
            set constraint_delay [::kavel::char::job_delay [job constraint_delay]]
        }
        set arc ${kind}_$edge
        set job [job $arc arc [list $kind $edge] needs [dict create delay $constraint_delay]]
        set value [lindex [dict get [::kavel::char::job_constraint $job] values] 0]
        set past [expr {$value - 0.3 * abs($value)}]

        # the level D holds at the judged edge
        set stored [expr {($kind eq "setup") == ($edge eq "rise")}]
        set found [plain $kind.sp [format "lev=%s tau_ref=0.3n tau_at=%.6g tau_past=%.6g" \
                                       [expr {$stored ? "{vdd}" : "0"}] $value $past]]
        set want [expr {$stored ? $vdd : 0.0}]
        set delays {}
        foreach at {ref at past} {
            set captured [expr {[dict exists $found delay_$at]
                                && abs([figure $found end_$at $kind.sp] - $want) <= 0.1 * $vdd}]
            if {!$captured && $at ne "past"} {
                error "$arc: Q does not reach $stored with tau_$at in $kind.sp"
            }
            dict set delays $at [expr {$captured ? [dict get $found delay_$at] : ""}]
        }

        set out {}
        set pushout [expr {[dict get $delays at] / [dict get $delays ref] - 1}]
        lappend measured "$arc at [format %.4g $value] s, push-out" [format %.4f $pushout]
        if {$pushout > 0.10} {
            lappend out "$arc at [format %.4g $value] s pushes CLK-to-Q out by [format %.1f%% [expr {100 * $pushout}]]"
        }
        if {[dict get $delays past] eq ""} {
            lappend measured "$arc at [format %.4g $past] s, push-out" "no capture"
        } else {
            set pushout [expr {[dict get $delays past] / [dict get $delays ref] - 1}]
            lappend measured "$arc at [format %.4g $past] s, push-out" [format %.4f $pushout]
            if {$pushout <= 0.10} {
                lappend out "$arc at [format %.4g $past] s pushes CLK-to-Q out by only [format %.1f%% [expr {100 * $pushout}]]"
            }
        }
        return $out
    }
    foreach {name kind edge} {4 setup rise 5 setup fall 6 hold rise 7 hold fall} {
        test char-sim-$name "$kind $edge at one grid point against a scan of tau" -setup {
            axes {*}$constraint_point
        } -body {
            constraint $kind $edge
        } -cleanup restore -result {}
    }

    # Against capacitance.sp: C = I / (dV/dt) with I the mean current of a 10 ns ramp on D,
    # the mean of CLK low and CLK high; each edge within 20% of the job's figure at 0.01 ns.
    test char-sim-8 {D's capacitance against a slow ramp} -setup {
        axes slews {0.01e-9}
    } -body {
        set result [::kavel::char::job_inputs [job inputs]]
        set found [plain capacitance.sp]
        set slope [expr {$vdd / 10e-9}]
        set out {}
        foreach edge {rise fall} {
            set current [expr {(abs([figure $found low_$edge capacitance.sp])
                                + abs([figure $found high_$edge capacitance.sp])) / 2.0}]
            lappend out {*}[compare "D capacitance, $edge" \
                                [lindex [dict get $result capacitance/data_$edge] 0] \
                                [expr {$current / $slope}] 0.8 1.2]
        }
        set out
    } -cleanup restore -result {}

    # Against leakage.sp: the state CLK=1 D=0 Q=0, which the operating point keeps, held for
    # 200 ns; the supply's mean power from 21 ns to 201 ns within 25%.
    test char-sim-9 {leakage of one state against a held transient} -body {
        set result [::kavel::char::job_leakage [job leakage]]
        if {{1 0 0} in [dict get $result lost]} {
            error "the operating point loses the state CLK=1 D=0 Q=0"
        }
        set found [plain leakage.sp]
        if {[figure $found q_end leakage.sp] > 0.1 * $vdd || [figure $found qn_end leakage.sp] < 0.9 * $vdd} {
            error "leakage.sp loses the state"
        }
        compare "leakage CLK=1 D=0 Q=0" [dict get [dict get $result states] {1 0 0}] \
            [expr {-$vdd * [figure $found current leakage.sp]}] 0.75 1.25
    } -result {}

    # The committed typical Liberty: min_period against CLK-to-Q_N (cell_rise at the first
    # slew and load) plus the larger setup at the first grid point; the ratio lies between
    # 0.7 and 1.5.
    test char-sim-10 {min_period against CLK-to-Q_N plus setup} -body {
        set library [::kavel::liberty::read [file join $root liberty kavel_typ_1p20V_25C.lib]]
        set cell [::kavel::liberty::cell $library kv_tspc_dff_1]
        set period [::kavel::liberty::attr [::kavel::liberty::pin $cell CLK] min_period]
        set arc [::kavel::liberty::timing [::kavel::liberty::pin $cell Q_N] CLK rising_edge]
        set clock_to_q [lindex [dict get [::kavel::liberty::table $arc cell_rise] values] 0 0]
        set setup [::kavel::liberty::timing [::kavel::liberty::pin $cell D] CLK setup_rising]
        set rise [lindex [dict get [::kavel::liberty::table $setup rise_constraint] values] 0 0]
        set fall [lindex [dict get [::kavel::liberty::table $setup fall_constraint] values] 0 0]
        compare "min_period" $period [expr {$clock_to_q + max($rise, $fall)}] 0.7 1.5
    } -result {}

    cleanupTests
    interp delete $script
    file delete -force $tmp
}
namespace delete ::kavel::test::char
