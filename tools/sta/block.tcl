set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools sta budget.tcl]

namespace eval ::kavel::block_sta {
    variable lines {}
    variable failures {}
    variable follow {wire combinational {Reg Clk to Q}}
    variable checks {setup hold width period recovery removal skew}

    proc say {line} {
        variable lines
        puts $line
        lappend lines $line
    }

    proc fail {what} {
        variable failures
        lappend failures $what
    }

    proc setting {name default} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            return $::env($name)
        }
        if {$default eq ""} {
            error "block_sta: $name is not set"
        }
        return $default
    }

    proc ns {value} {
        return [format %.4f $value]
    }

    proc ghz {value} {
        return [format %.3f $value]
    }

    proc mark {transition} {
        return [dict get {rise ^ fall v} $transition]
    }

    # NETLIST ACCESS
    proc pin {name} {
        set pin [get_pins -quiet $name]
        if {$pin eq ""} {
            error "block_sta: the netlist has no pin $name"
        }
        return $pin
    }

    proc port_pin {name} {
        set port [get_ports -quiet $name]
        if {$port eq ""} {
            error "block_sta: the netlist has no port $name"
        }
        return [sta::get_port_pin $port]
    }

    # The net of the CLK port, which the netlist names after it.
    proc clock_net {} {
        set net [get_nets -quiet CLK]
        if {$net eq ""} {
            error "block_sta: the netlist has no net CLK"
        }
        return $net
    }

    proc cell_of {instance} {
        return [get_property [get_cells $instance] ref_name]
    }

    proc out_edges {pin} {
        set edges {}
        foreach vertex [sta::Pin_vertices $pin] {
            if {$vertex eq "NULL"} {
                continue
            }
            set iterator [sta::Vertex_out_edge_iterator $vertex]
            while {[$iterator has_next]} {
                lappend edges [$iterator next]
            }
            $iterator finish
        }
        return $edges
    }

    # The delay (ns) of the arc of role from one pin's transition to another's; for a
    # check role, the check value.
    proc arc {from from_transition to to_transition role {min_max max}} {
        variable checks
        foreach edge [concat {*}[get_timing_edges -from $from -to $to]] {
            set edge_role [sta::Edge_role $edge]
            if {$role eq "path" ? $edge_role in $checks : $edge_role ne $role} {
                continue
            }
            foreach timing_arc [sta::Edge_timing_arcs $edge] {
                if {[sta::TimingArc_from_edge_name $timing_arc] eq $from_transition
                    && [sta::TimingArc_to_edge_name $timing_arc] eq $to_transition} {
                    return [expr {1e9 * [sta::Edge_arc_delay $edge $timing_arc [sta::cmd_scene] $min_max]}]
                }
            }
        }
        error "block_sta: no $role arc from [get_full_name $from] [mark $from_transition] to [get_full_name $to] [mark $to_transition]"
    }

    # Latest and earliest arrival (ns) of every pin transition reached from one pin
    # transition at time 0, over wires, gates and flops' CLK-to-Q. Returns a dict
    # "pin transition" -> {latest earliest previous pin-object}.
    proc propagate {start transition} {
        variable follow
        variable checks
        variable propagation_limit
        set key [list [get_full_name $start] $transition]
        set arrivals [dict create $key [list 0.0 0.0 {} $start]]
        set queue [list $key]
        set count 0
        while {[llength $queue]} {
            if {[incr count] > $propagation_limit} {
                error "block_sta: arrivals do not settle after $propagation_limit steps"
            }
            set key [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [dict get $arrivals $key] latest earliest - pin
            foreach edge [out_edges $pin] {
                set role [sta::Edge_role $edge]
                if {$role in $checks} {
                    continue
                }
                if {$role ni $follow} {
                    error "block_sta: [get_full_name $pin] leads into an arc of role '$role'"
                }
                set to [sta::Edge_to_pin $edge]
                foreach timing_arc [sta::Edge_timing_arcs $edge] {
                    if {[sta::TimingArc_from_edge_name $timing_arc] ne [lindex $key 1]} {
                        continue
                    }
                    set next [list [get_full_name $to] [sta::TimingArc_to_edge_name $timing_arc]]
                    set late [expr {$latest + 1e9 * [sta::Edge_arc_delay $edge $timing_arc [sta::cmd_scene] max]}]
                    set early [expr {$earliest + 1e9 * [sta::Edge_arc_delay $edge $timing_arc [sta::cmd_scene] min]}]
                    if {![dict exists $arrivals $next]} {
                        dict set arrivals $next [list $late $early $key $to]
                        lappend queue $next
                        continue
                    }
                    lassign [dict get $arrivals $next] old_late old_early old_previous
                    if {$late > $old_late || $early < $old_early} {
                        if {$late > $old_late} {
                            set old_late $late
                            set old_previous $key
                        }
                        dict set arrivals $next [list $old_late [expr {min($early, $old_early)}] $old_previous $to]
                        lappend queue $next
                    }
                }
            }
        }
        return $arrivals
    }

    proc path_text {arrivals key} {
        set steps {}
        while {$key ne ""} {
            set steps [linsert $steps 0 "[lindex $key 0][mark [lindex $key 1]]"]
            set key [lindex [dict get $arrivals $key] 2]
        }
        return [join $steps " "]
    }

    # ROUTED LOADS (DR22)
    # Drivers that the SPEF leaves without parasitics, from OpenSTA's annotation report.
    proc unannotated {} {
        with_output_to_variable text {report_parasitic_annotation -report_unannotated}
        set names {}
        set sections {unannotated {partially unannotated}}
        set section 0
        set left 0
        foreach line [split [string trimright $text \n] \n] {
            if {$left > 0 && [regexp {^ (\S+)$} $line -> name]} {
                lappend names $name
                incr left -1
            } elseif {$left == 0 && $section < [llength $sections]
                      && [regexp "^Found (\\d+) [lindex $sections $section] drivers\\.\$" $line -> left]} {
                incr section
            } else {
                error "block_sta: cannot read the parasitic annotation report line '$line'"
            }
        }
        if {$left > 0 || $section < [llength $sections]} {
            error "block_sta: the parasitic annotation report ends early"
        }
        return $names
    }

    proc net_of {name} {
        set pin [get_pins -quiet $name]
        if {$pin eq ""} {
            set pin [port_pin $name]
        }
        return [sta::Pin_net $pin]
    }

    proc loads {bench_dir} {
        set missing {}
        foreach name [unannotated] {
            if {[net_of $name] ne "NULL"} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            error "block_sta: the SPEF gives no parasitics for the nets of [join $missing {, }]"
        }
        set rows {}
        set limits {}
        foreach instance [lsort [lmap cell [get_cells *] {get_full_name $cell}]] {
            set cell [cell_of $instance]
            if {![string match kv_* $cell]} {
                continue
            }
            if {![dict exists $limits $cell]} {
                dict set limits $cell [bench_limit $bench_dir $cell]
            }
            foreach pin [get_pins -of_objects [get_cells $instance]] {
                if {[get_property $pin direction] ne "output"} {
                    continue
                }
                set net [sta::Pin_net $pin]
                set load 0.0
                if {$net ne "NULL"} {
                    set load [sta::Net_capacitance $net [sta::cmd_scene] max]
                }
                lappend rows [list [get_full_name $pin] $load [dict get $limits $cell]]
            }
        }
        lassign [load_lines $rows] load_text failed
        foreach line $load_text {
            say $line
        }
        if {$failed} {
            fail "routed loads"
        }
    }

    # MC WINDOW
    proc window {rate fmax} {
        variable window_periods
        set div45_clk [pin div45/CLK]
        set q45 [pin div45/Q]
        set mcreg_clk [pin mcreg/CLK]
        set mc [pin mcreg/Q]
        set mc_pin [pin div45/MC]
        set clock_to_q [arc $div45_clk rise $q45 rise path]
        set q45_wire [arc $q45 rise $mcreg_clk rise wire]
        set sums {}
        foreach transition {rise fall} {
            dict set register $transition [arc $mcreg_clk rise $mc $transition path]
            dict set wire $transition [arc $mc $transition $mc_pin $transition wire]
            dict set setup $transition [arc $div45_clk rise $mc_pin $transition setup]
            dict set hold $transition [arc $div45_clk rise $mc_pin $transition hold]
            dict set early $transition [expr {[arc $div45_clk rise $q45 rise path min]
                + [arc $q45 rise $mcreg_clk rise wire min] + [arc $mcreg_clk rise $mc $transition path min]
                + [arc $mc $transition $mc_pin $transition wire min]}]
            dict set arrival $transition [expr {$clock_to_q + $q45_wire
                + [dict get $register $transition] + [dict get $wire $transition]}]
            dict set sums $transition [expr {[dict get $arrival $transition] + [dict get $setup $transition]}]
            dict set hold_margins $transition [expr {[dict get $early $transition] - [dict get $hold $transition]}]
        }
        say "MC WINDOW (capture edge div45/Q ^, the deciding edge $window_periods T later with MC=0)"
        say "4/5 CLK-to-Q, div45 CLK^ -> Q^: [ns $clock_to_q] ns"
        say "wire q45, div45/Q -> mcreg/CLK: [ns $q45_wire] ns"
        say "register CLK-to-Q, mcreg CLK^ -> Q^ / Qv: [ns [dict get $register rise]] / [ns [dict get $register fall]] ns"
        say "wire mc, mcreg/Q -> div45/MC ^ / v: [ns [dict get $wire rise]] / [ns [dict get $wire fall]] ns"
        say "4/5 MC setup, MC^ / MCv: [ns [dict get $setup rise]] / [ns [dict get $setup fall]] ns"
        set slower [worst $arrival]
        set cells [expr {$clock_to_q + [dict get $register $slower]}]
        say "MC arrival, slower MC[mark $slower]: 4/5 CLK-to-Q + register CLK-to-Q [ns $cells] ns, with the wires [ns [dict get $arrival $slower]] ns"
        set binding [worst $sums]
        set sum [dict get $sums $binding]
        say "window sum, MC^ / MCv: [ns [dict get $sums rise]] / [ns [dict get $sums fall]] ns, the worse MC[mark $binding]"
        foreach {label at} [list binding $rate "4/5 fmax" $fmax] {
            lassign [budget $sum $window_periods $at $label] line failed
            say $line
            if {$failed} {
                fail "MC window"
            }
        }
        set short [least $hold_margins]
        set margin [dict get $hold_margins $short]
        say "MC hold at the capture edge, earliest MC^ / MCv [ns [dict get $early rise]] / [ns [dict get $early fall]] ns against hold [ns [dict get $hold rise]] / [ns [dict get $hold fall]] ns, margin [ns $margin] ns: [expr {$margin >= 0 ? "pass" : "FAIL"}]"
        if {$margin < 0} {
            fail "MC hold"
        }
    }

    # RETIMER
    proc retimer {rate fmax} {
        set clock [port_pin CLK]
        set div45_clk [pin div45/CLK]
        set q45 [pin div45/Q]
        set ret1_clk [pin ret1/CLK]
        set r1 [pin ret1/Q]
        set ret2_clk [pin ret2/CLK]
        set ret2_d [pin ret2/D]
        set skew [expr {[arc $clock rise $div45_clk rise wire] - [arc $clock rise $ret2_clk rise wire]}]
        set clock_to_q [arc $div45_clk rise $q45 rise path]
        set q45_wire [arc $q45 rise $ret1_clk rise wire]
        set changes {}
        foreach transition {rise fall} {
            dict set register $transition [arc $ret1_clk rise $r1 $transition path]
            dict set delta $transition [expr {$skew + $clock_to_q + $q45_wire + [dict get $register $transition]
                + [arc $r1 $transition $ret2_d $transition wire]}]
            dict set setup $transition [arc $ret2_clk rise $ret2_d $transition setup]
            dict set hold $transition [arc $ret2_clk rise $ret2_d $transition hold]
            lappend changes [list [dict get $delta $transition] [dict get $setup $transition] [dict get $hold $transition]]
        }
        say "RETIMER (ret2/D after the CLK edge at ret2/CLK)"
        say "4/5 CLK-to-Q [ns $clock_to_q] ns, ret1 CLK-to-Q Q^ / Qv [ns [dict get $register rise]] / [ns [dict get $register fall]] ns, CLK skew div45 - ret2 [ns $skew] ns"
        say "change at ret2/D, D^ / Dv: [ns [dict get $delta rise]] / [ns [dict get $delta fall]] ns; ret2 setup [ns [dict get $setup rise]] / [ns [dict get $setup fall]] ns, hold [ns [dict get $hold rise]] / [ns [dict get $hold fall]] ns"
        set bands [retimer_bands $changes $fmax]
        foreach {label at} [list binding $rate "4/5 fmax" $fmax] {
            set period [expr {1.0 / $at}]
            set setups {}
            set holds {}
            foreach transition {rise fall} change $changes {
                lassign [retimer_margins {*}$change $period] edges setup_one hold_one
                dict set periods $transition [expr {[lindex $change 0] / $period}]
                dict set setups $transition $setup_one
                dict set holds $transition $hold_one
            }
            set setup_margin [dict get $setups [least $setups]]
            set hold_margin [dict get $holds [least $holds]]
            set clear [expr {$setup_margin >= 0 && $hold_margin >= 0}]
            set verdict [expr {$clear ? "clear of the window" : "inside the window"}]
            if {$label eq "binding"} {
                set verdict [expr {$clear ? "pass" : "FAIL"}]
                if {!$clear} {
                    fail "retimer"
                }
            }
            say "at [ghz $at] GHz ($label): change at [format %.3f [dict get $periods rise]] / [format %.3f [dict get $periods fall]] T, setup margin [ns $setup_margin] ns, hold margin [ns $hold_margin] ns: $verdict"
        }
        if {[llength $bands] == 0} {
            say "input rates up to the 4/5 fmax with a change inside ret2's setup-hold window: none"
        } else {
            say "input rates up to the 4/5 fmax with a change inside ret2's setup-hold window: [join [lmap band $bands {format %.3f-%.3f {*}$band}] {, }] GHz"
        }
    }

    # RIPPLE
    # Every D pin of a flop clocked by the 4/5's output must settle within the shorter 4/5
    # cycle, and hold after the edge.
    proc ripple {rate fmax} {
        variable ripple_periods
        set q45 [pin div45/Q]
        set arrivals [propagate $q45 rise]
        say "RIPPLE (counter and MC term, from div45/Q ^ to the next div45/Q ^, $ripple_periods T later at the shortest)"
        set net [sta::Pin_net $q45]
        set ends 0
        foreach clock_pin [get_pins -of_objects [get_nets [get_full_name $net]]] {
            if {[sta::Pin_is_top_level_port $clock_pin] || [get_property $clock_pin direction] ne "input"} {
                continue
            }
            set instance [get_full_name [sta::Pin_instance $clock_pin]]
            set clock_key [list [get_full_name $clock_pin] rise]
            if {![dict exists $arrivals $clock_key]} {
                error "block_sta: the arrival search does not reach [get_full_name $clock_pin]"
            }
            set clock_arrival [lindex [dict get $arrivals $clock_key] 0]
            foreach data [get_pins -of_objects [get_cells $instance]] {
                if {[get_property $data direction] ne "input" || $data eq $clock_pin} {
                    continue
                }
                set needs {}
                set hold_margins {}
                foreach transition {rise fall} {
                    set key [list [get_full_name $data] $transition]
                    if {![dict exists $arrivals $key]} {
                        continue
                    }
                    lassign [dict get $arrivals $key] latest earliest
                    set setup [arc $clock_pin rise $data $transition setup]
                    set hold [arc $clock_pin rise $data $transition hold]
                    dict set needs $transition [expr {$latest + $setup - $clock_arrival}]
                    dict set hold_margins $transition [expr {$earliest - $clock_arrival - $hold}]
                }
                if {[dict size $needs] == 0} {
                    continue
                }
                incr ends
                set binding [worst $needs]
                set need [dict get $needs $binding]
                set path [path_text $arrivals [list [get_full_name $data] $binding]]
                say "[get_full_name $data]: arrival + setup, latest change [get_full_name $data][mark $binding] via $path"
                foreach {label at} [list binding $rate "4/5 fmax" $fmax] {
                    lassign [budget $need $ripple_periods $at $label] line failed
                    say "  $line"
                    if {$failed} {
                        fail "ripple to [get_full_name $data]"
                    }
                }
                set short [least $hold_margins]
                set margin [dict get $hold_margins $short]
                say "  hold at the same edge, [get_full_name $data][mark $short]: margin [ns $margin] ns: [expr {$margin >= 0 ? "pass" : "FAIL"}]"
                if {$margin < 0} {
                    fail "hold at [get_full_name $data]"
                }
            }
        }
        if {$ends == 0} {
            error "block_sta: no flop on div45/Q has a data pin that the counter reaches"
        }
    }

    # CLK SLEW
    proc clock_slew {liberty rate} {
        variable clock_slew
        say "CLK SLEW (at the CLK port [ns $clock_slew] ns, 20%-80%)"
        set net [clock_net]
        set least ""
        set period [expr {1.0 / $rate}]
        set sinks {}
        foreach sink [get_pins -of_objects $net] {
            if {[sta::Pin_is_top_level_port $sink]} {
                continue
            }
            set instance [get_full_name [sta::Pin_instance $sink]]
            set cell [cell_of $instance]
            set pin [get_property $sink lib_pin_name]
            set limit [pin_attribute $liberty $cell $pin max_transition]
            say "max_transition of $instance/$pin ($cell): [ns $limit] ns"
            if {$least eq "" || $limit < $least} {
                set least $limit
            }
            lappend sinks $sink
        }
        if {[llength $sinks] == 0} {
            error "block_sta: CLK reaches no cell"
        }
        say "the block needs a CLK slew of at most [ns $least] ns"
        clock_pin_slews $liberty
        lassign [widest_pulse $sinks] widest width
        set margin [expr {$period / 2.0 - $width}]
        say "widest minimum pulse, $widest: [ns $width] ns against half a period at [ghz $rate] GHz, [ns [expr {$period / 2.0}]] ns: [expr {$margin >= 0 ? "pass" : "FAIL"}]"
        if {$margin < 0} {
            fail "CLK pulse width"
            return
        }
        # the largest port slew up to max_transition whose pulses still fit, by bisection
        set low $clock_slew
        set high $least
        set_input_transition $high [get_ports CLK]
        if {[lindex [widest_pulse $sinks] 1] > $period / 2.0} {
            for {set step 0} {$step < 40} {incr step} {
                set middle [expr {($low + $high) / 2.0}]
                set_input_transition $middle [get_ports CLK]
                if {[lindex [widest_pulse $sinks] 1] > $period / 2.0} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            say "at [ghz $rate] GHz the minimum pulses fit half a period up to a CLK slew of [ns $low] ns at the port"
        } else {
            say "at [ghz $rate] GHz the minimum pulses fit half a period up to max_transition"
        }
        set_input_transition $clock_slew [get_ports CLK]
    }

    # The slew at every kavel CLK pin, from the port or from a cell inside the block, against
    # that pin's max_transition.
    proc clock_pin_slews {liberty} {
        set pins {}
        foreach instance [get_cells *] {
            set name [get_full_name $instance]
            set cell [get_property $instance ref_name]
            set pin [get_pins -quiet $name/CLK]
            if {$pin ne "" && [string match kv_* $cell]} {
                lappend pins [list $name/CLK $cell $pin]
            }
        }
        if {![llength $pins]} {
            error "block_sta: no kavel cell of the block has a CLK pin"
        }
        set over 0
        foreach entry [lsort -index 0 $pins] {
            lassign $entry name cell pin
            set slew [get_property $pin slew_max]
            set limit [pin_attribute $liberty $cell CLK max_transition]
            set verdict [expr {$slew <= $limit ? "pass" : "FAIL"}]
            say "slew at $name ($cell): [ns $slew] ns against max_transition [ns $limit] ns: $verdict"
            if {$slew > $limit} {
                incr over
            }
        }
        if {$over} {
            fail "CLK slew within max_transition"
        }
    }

    # The widest minimum pulse (ns) of the CLK pins, high or low: {"pin level" width}.
    proc widest_pulse {sinks} {
        set widths {}
        foreach sink $sinks {
            foreach {from to level} {rise fall high fall rise low} {
                dict set widths "[get_full_name $sink] $level" [arc $sink $from $sink $to width]
            }
        }
        set widest [worst $widths]
        return [list $widest [dict get $widths $widest]]
    }

    # LOWEST INPUT RATE
    # Input periods of one clock period of each kavel stage: the 4/5 divides by 5 at the
    # most, each divide-by-2 by 2.
    proc division {pin {depth 0}} {
        if {$depth > 64} {
            error "block_sta: the clock of [get_full_name $pin] does not lead back to CLK"
        }
        set net [sta::Pin_net $pin]
        if {$net eq "NULL"} {
            error "block_sta: [get_full_name $pin] is unconnected"
        }
        foreach driver [get_pins -of_objects [get_nets [get_full_name $net]]] {
            if {![sta::Pin_is_top_level_port $driver] && [get_property $driver direction] eq "output"} {
                set instance [get_full_name [sta::Pin_instance $driver]]
                set factor [dict get {kv_div45_1 5 kv_tspc_div2_1 2} [cell_of $instance]]
                return [expr {$factor * [division [pin $instance/CLK] [incr depth]]}]
            }
        }
        if {[get_full_name $net] ne [get_full_name [clock_net]]} {
            error "block_sta: the clock of [get_full_name $pin] has no driver"
        }
        return 1
    }

    proc lowest {liberty} {
        set stages {}
        foreach instance [lsort [lmap cell [get_cells *] {get_full_name $cell}]] {
            set cell [cell_of $instance]
            if {[string match kv_* $cell]} {
                lappend stages [list $instance $cell [division [pin $instance/CLK]]]
            }
        }
        say "LOWEST INPUT RATE (each stage at or above its cell's fmin in the Liberty header)"
        say "input periods per stage clock: [join [lmap stage $stages {format %s/%d [lindex $stage 0] [lindex $stage 2]}] {, }]"
        lassign [lowest_rate $stages [fmin_notes $liberty]] rate instance floor
        set note [expr {$floor ? ", an upper bound: that fmin is at or below the search's floor" : ""}]
        say "lowest input rate: [format %.3f $rate] MHz, set by $instance ([cell_of $instance])$note"
    }

    proc main {} {
        variable lines
        variable failures
        variable clock_slew
        global root
        set corner [setting BLOCK_CORNER ""]
        lassign [corner $corner] kavel_lib kit_lib rate_hz
        set report [setting BLOCK_REPORT [file join $root build block sta $corner.txt]]
        file delete $report
        set kit_root [setting PDK_ROOT /opt/pdk]
        set kavel_liberty [file join [setting BLOCK_LIBERTY [file join $root liberty]] $kavel_lib]
        set kit_liberty [file join $kit_root ihp-sg13g2 libs.ref sg13g2_stdcell lib $kit_lib]
        set netlist [setting BLOCK_NETLIST [file join $root build block kv_presc64_79.v]]
        set spef [setting BLOCK_SPEF [file join $root build block final.spef]]
        set bench [setting BLOCK_BENCH [file join $root bench]]
        say "block STA, corner $corner, written by `BLOCK_CORNER=$corner sta -no_init -no_splash -exit tools/sta/block.tcl`"
        set code [catch {
            foreach file [list $kit_liberty $kavel_liberty $netlist $spef] {
                if {![file readable $file]} {
                    error "block_sta: cannot read $file"
                }
            }
            say "Liberty $kavel_liberty, $kit_liberty"
            say "netlist $netlist, parasitics $spef"
            read_liberty $kit_liberty
            read_liberty $kavel_liberty
            read_verilog $netlist
            link_design kv_presc64_79
            read_spef $spef
            set_delay_calculator dmp_ceff_elmore
            set_input_transition $clock_slew [get_ports CLK]
            set min_period [pin_attribute $kavel_liberty kv_div45_1 CLK min_period]
            set fmax [expr {1.0 / $min_period}]
            set rate [expr {$rate_hz / 1e9}]
            say "binding rate [ghz $rate] GHz; 4/5 fmax [ghz $fmax] GHz (its CLK min_period [ns $min_period] ns)"
            say "path by path: the arc delays of OpenSTA's dmp_ceff_elmore calculator on the SPEF, summed along each path"
            say ""
            say "ROUTED LOADS (DR22: pin capacitance plus SPEF wire, against the rate bench's largest load)"
            loads $bench
            say ""
            window $rate $fmax
            say ""
            retimer $rate $fmax
            say ""
            ripple $rate $fmax
            say ""
            clock_slew $kavel_liberty $rate
            say ""
            lowest $kavel_liberty
        } message]
        if {$code} {
            fail $message
        }
        if {[llength $failures]} {
            say "block_sta $corner: FAIL: [join $failures {; }]"
        } else {
            say "block_sta $corner: pass"
        }
        file mkdir [file dirname $report]
        set channel [open $report w]
        puts $channel [join $lines \n]
        close $channel
        return [expr {[llength $failures] > 0}]
    }
}

if {[catch {::kavel::block_sta::main} code]} {
    puts stderr $code
    exit 1
}
exit $code
