namespace eval ::kavel::mc_arrival {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench [file join $root tb mc_arrival_tb.v]
    variable least_edges 3       ;# input periods from the capture edge to the deciding edge with MC=0
    variable unit 1e6            ;# times are compared in whole femtoseconds

    proc read_text {file} {
        set f [open $file r]
        set text [read $f]
        close $f
        return $text
    }

    proc kit_verilog {} {
        set pdk /opt/pdk
        if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
            set pdk $::env(PDK_ROOT)
        }
        set dir [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
        return [list [file join $dir sg13g2_stdcell.v] [file join $dir sg13g2_udp.v]]
    }

    proc fs {ns} {
        variable unit
        return [expr {round($ns * $unit)}]
    }

    proc ns {fs} {
        variable unit
        return [format %.3f [expr {$fs / $unit}]]
    }

    proc number {text} {
        return [expr {[string is double -strict $text] && $text >= 0}]
    }

    # BUDGET
    # The block README's one line "MC arrival budget: X ns".
    proc budget {readme} {
        set lines [regexp -all -inline -line {^MC arrival budget.*$} [read_text $readme]]
        if {[llength $lines] == 0} {
            error "$readme: no line 'MC arrival budget: X ns'"
        }
        if {[llength $lines] > 1} {
            error "$readme: [llength $lines] lines give the MC arrival budget"
        }
        set line [lindex $lines 0]
        if {![regexp {^MC arrival budget: ([0-9]+\.[0-9]+) ns$} $line -> value] || $value <= 0} {
            error "$readme: garbled line '$line'"
        }
        return $value
    }

    # SETUP
    # The 4/5's MC setup from the $setuphold lines of its model, as a dict of MC's new level.
    proc setups {model} {
        set text [read_text $model]
        set result {}
        foreach {edge level} {posedge 1 negedge 0} {
            set pattern [string cat {^\s*\$setuphold\s*\(\s*posedge\s+CLK\s*,\s*} $edge \
                             {\s+MC\s*,\s*([^,]*),.*$}]
            set found [regexp -all -inline -line $pattern $text]
            if {[llength $found] != 2} {
                error "$model: [expr {[llength $found] / 2}] \$setuphold lines of CLK and $edge MC, not 1"
            }
            set value [string trim [lindex $found 1]]
            if {![number $value]} {
                error "$model: the setup of $edge MC is '$value', not a number"
            }
            dict set result $level $value
        }
        return $result
    }

    # CHECK
    # The bench's events against the window: every change of MC after a capture edge and at
    # most budget after it, before the deciding edge by at least the setup of its new level;
    # the deciding edge 3 input periods after a capture edge into 000 and 4 after one into
    # 001. Every P of want must have a cycle. Returns {report violations period}; events it
    # cannot read are an error.
    proc check {events budget setups {want {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
        variable least_edges
        set budget_fs [fs $budget]
        set period {}
        set ended 0
        set cycle {}
        set stats {}
        set violations {}
        set number 0
        foreach line [split [string trimright $events \n] \n] {
            incr number
            set where "events line $number"
            if {[string match #* $line]} {
                continue
            }
            if {$ended} {
                error "$where: '$line' after the end"
            }
            set fields [split [string trim $line]]
            lassign $fields kind p time value
            if {$kind eq "error"} {
                error "the bench stopped: [join [lrange $fields 1 end]]"
            }
            if {$kind eq "end" && [llength $fields] == 1} {
                set ended 1
                continue
            }
            if {$kind eq "period" && [llength $fields] == 2 && [number $p] && $p > 0} {
                set period [fs $p]
                continue
            }
            if {$kind ni {capture mc deciding} || [llength $fields] != 4
                    || ![string is integer -strict $p] || $p < 0 || $p > 15 || ![number $time]} {
                error "$where: cannot read '$line'"
            }
            if {$period eq ""} {
                error "$where: no period before the first event"
            }
            set t [fs $time]
            if {[info exists before] && $t < $before} {
                error "$where: '$line' goes back in time"
            }
            set before $t
            if {$kind eq "capture"} {
                if {$value ni {000 001}} {
                    error "$where: the capture edge enters state $value of the 4/5, not 000 or 001"
                }
                if {$cycle ne "" && ![dict get $cycle decided]} {
                    lappend violations "P=[dict get $cycle p]: the cycle from the capture edge at\
                        [ns [dict get $cycle t]] ns has no deciding edge"
                }
                set cycle [dict create p $p t $t entered $value decided 0 last {}]
                dict incr stats $p
                continue
            }
            if {$cycle eq "" || [dict get $cycle p] != $p} {
                error "$where: '$line' outside a cycle of P=$p"
            }
            set capture [dict get $cycle t]
            set at "P=$p, cycle from [ns $capture] ns"
            if {$kind eq "mc"} {
                if {$value ni {0 1}} {
                    lappend violations "$at: MC is $value at [ns $t] ns"
                    continue
                }
                set after [expr {$t - $capture}]
                if {[dict get $cycle decided]} {
                    lappend violations "$at: MC changes at [ns $t] ns, after the deciding edge"
                } elseif {$after <= 0} {
                    lappend violations "$at: MC changes at [ns $t] ns, not after the capture edge"
                } elseif {$after > $budget_fs} {
                    lappend violations "$at: MC changes [ns $after] ns after the capture edge,\
                        past the budget $budget ns"
                }
                dict set cycle last [list $t $value]
                if {![dict exists $stats $p,latest] || $after > [dict get $stats $p,latest]} {
                    dict set stats $p,latest $after
                }
                continue
            }

            # deciding edge
            if {![string is integer -strict $value]} {
                error "$where: cannot read '$line'"
            }
            if {[dict get $cycle decided]} {
                lappend violations "$at: a second deciding edge at [ns $t] ns"
                continue
            }
            dict set cycle decided 1
            set edges [expr {[dict get $cycle entered] eq "001" ? $least_edges + 1 : $least_edges}]
            if {$value != $edges || $t - $capture != $edges * $period} {
                lappend violations "$at: the deciding edge comes $value input periods\
                    ([ns [expr {$t - $capture}]] ns) after the capture edge into\
                    [dict get $cycle entered], not $edges"
            }
            if {[dict get $cycle last] ne ""} {
                lassign [dict get $cycle last] change level
                set setup [dict get $setups $level]
                set slack [expr {$t - $change - [fs $setup]}]
                if {$slack < 0} {
                    lappend violations "$at: MC changes to $level [ns [expr {$t - $change}]] ns\
                        before the deciding edge, less than its setup $setup ns"
                }
                dict incr stats $p,changes
                if {![dict exists $stats $p,slack] || $slack < [dict get $stats $p,slack]} {
                    dict set stats $p,slack $slack
                }
            }
        }
        if {!$ended} {
            error "the events end before their end line"
        }
        if {$cycle ne "" && ![dict get $cycle decided]} {
            lappend violations "P=[dict get $cycle p]: the cycle from the capture edge at\
                [ns [dict get $cycle t]] ns has no deciding edge"
        }

        set report {}
        foreach p $want {
            if {![dict exists $stats $p]} {
                error "no cycle at P=$p"
            }
            set line "P=$p: [dict get $stats $p] cycles"
            if {[dict exists $stats $p,latest]} {
                set changes [expr {[dict exists $stats $p,changes] ? [dict get $stats $p,changes] : 0}]
                append line ", MC changes in $changes of them, the latest [ns [dict get $stats $p,latest]] ns\
                    after the capture edge"
                if {[dict exists $stats $p,slack]} {
                    append line ", least setup slack [ns [dict get $stats $p,slack]] ns"
                }
            } else {
                append line ", MC does not change"
            }
            lappend report $line
        }
        return [list $report $violations [ns $period]]
    }

    # WINDOW
    # The budget and the larger setup within the 3 input periods of the shorter mode; returns
    # the violations.
    proc window {budget setups period} {
        variable least_edges
        set setup [tcl::mathfunc::max {*}[dict values $setups]]
        set limit [expr {$least_edges * [fs $period]}]
        if {[fs $budget] + [fs $setup] > $limit} {
            return [list "the budget $budget ns and the MC setup $setup ns exceed $least_edges\
                input periods ([ns $limit] ns)"]
        }
        return {}
    }

    # RUN
    # The bench on netlist with the models, in dir; returns the events it wrote.
    proc simulate {netlist models dir} {
        variable bench
        if {![file isfile $netlist]} {
            error "no netlist $netlist"
        }
        file mkdir $dir
        set binary [file join $dir mc_arrival_tb.vvp]
        set events [file join $dir mc_arrival_events.txt]
        file delete $events
        set libraries {}
        foreach model [concat $models [kit_verilog]] {
            lappend libraries -l $model
        }
        if {[catch {exec iverilog -g2012 -gspecify -I [file dirname $bench] -s mc_arrival_tb \
                        -o $binary $bench $netlist {*}$libraries 2>@1} out]} {
            # the kit's models give warnings and sorry lines in every run
            set lines [lsearch -all -inline -not -regexp [split $out \n] {warning:|sorry:}]
            error "iverilog: [join [lrange $lines 0 4] {; }]"
        }
        if {[catch {exec vvp -n $binary +events=$events 2>@1} out]} {
            error "vvp: $out"
        }
        return [read_text $events]
    }

    proc main {argv} {
        variable root
        set options [dict create -netlist [file join $root block kv_presc64_79.v] \
                         -readme [file join $root block README.md] \
                         -models [glob -nocomplain [file join $root verilog *.v]] \
                         -setup [file join $root verilog kv_div45_1.v] -dir {}]
        foreach {name value} $argv {
            if {![dict exists $options $name]} {
                error "unknown option $name; options: [join [dict keys $options] {, }]"
            }
            dict set options $name $value
        }
        set budget [budget [dict get $options -readme]]
        set setups [setups [dict get $options -setup]]
        set dir [dict get $options -dir]
        if {$dir eq ""} {
            close [file tempfile dir kavel_mc_arrival]
            file delete $dir
        }
        set events [simulate [dict get $options -netlist] [dict get $options -models] $dir]
        if {[dict get $options -dir] eq ""} {
            file delete -force $dir
        }
        lassign [check $events $budget $setups] report violations period
        lappend violations {*}[window $budget $setups $period]
        foreach line [concat $report $violations] {
            puts $line
        }
        if {[llength $violations]} {
            puts "mc_arrival: [llength $violations] violations of the MC window (budget $budget ns)"
            return 1
        }
        puts "mc_arrival: MC within its window in every cycle of all 16 P (budget $budget ns)"
        return 0
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::kavel::mc_arrival::main $::argv} status]} {
        puts stderr "mc_arrival: $status"
        exit 1
    }
    exit $status
}
