namespace eval ::kavel::block_sta {
    # CORNERS
    # corner -> kavel Liberty, kit Liberty, binding input rate (Hz)
    variable corners {
        typ_1p20V_25C  {kavel_typ_1p20V_25C.lib  sg13g2_stdcell_typ_1p20V_25C.lib  2.5e9}
        slow_1p08V_125C {kavel_slow_1p08V_125C.lib sg13g2_stdcell_slow_1p08V_125C.lib 1.5e9}
    }
    variable clock_slew 0.02        ;# ns 20%-80% at the CLK port, the rate benches' edge
    variable window_periods 3       ;# MC: capture edge to the deciding edge with MC=0
    variable ripple_periods 4       ;# counter and MC term: the shorter 4/5 cycle
    variable propagation_limit 100000  ;# relaxations of the arrival search

    proc corner {name} {
        variable corners
        if {![dict exists $corners $name]} {
            error "block_sta: no corner '$name' (known: [join [dict keys $corners] {, }])"
        }
        return [dict get $corners $name]
    }

    # BENCH LIMITS
    # The largest load in the loads list of bench/rate_CELL.tcl, in F. The file is run in a
    # safe interpreter, because it is a Tcl script that only sets its fixture.
    proc bench_limit {bench_dir cell} {
        set file [file join $bench_dir rate_$cell.tcl]
        if {![file readable $file]} {
            error "block_sta: cannot read $file"
        }
        set channel [open $file]
        set text [read $channel]
        close $channel
        set safe [interp create -safe]
        set failed [catch {$safe eval $text} message]
        if {!$failed} {
            set failed [catch {$safe eval {set fixture}} fixture]
            set message "sets no fixture"
        }
        interp delete $safe
        if {$failed} {
            error "block_sta: $file: $message"
        }
        if {[catch {dict get $fixture loads} loads]} {
            error "block_sta: $file sets no loads"
        }
        if {[llength $loads] == 0} {
            error "block_sta: $file: loads is empty"
        }
        set limit ""
        foreach load $loads {
            if {![string is double -strict $load] || $load < 0} {
                error "block_sta: $file: load '$load' is not a capacitance in F"
            }
            if {$limit eq "" || $load > $limit} {
                set limit $load
            }
        }
        return $limit
    }

    # LIBERTY TEXT
    # Attributes that OpenSTA does not expose (max_transition, min_period) and the fmin
    # figures of the header, read from the Liberty text.
    proc read_text {file} {
        if {![file readable $file]} {
            error "block_sta: cannot read $file"
        }
        set channel [open $file]
        set text [read $channel]
        close $channel
        return $text
    }

    proc pin_attribute {file cell pin attribute} {
        set depth 0
        set in_cell 0
        set in_pin 0
        set number 0
        foreach line [split [read_text $file] \n] {
            incr number
            if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)\s*\{} $line -> name]} {
                set in_cell [expr {$name eq $cell}]
            } elseif {$in_cell && $depth == 2 && [regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)\s*\{} $line -> name]} {
                set in_pin [expr {$name eq $pin}]
            } elseif {$in_pin && $depth == 3 && [regexp "^\\s*$attribute\\s*:" $line]} {
                if {![regexp "^\\s*$attribute\\s*:\\s*(\[0-9.eE+-\]+)\\s*;\\s*$" $line -> value]
                    || ![string is double -strict $value]} {
                    error "block_sta: $file:$number: cannot read '[string trim $line]'"
                }
                return $value
            }
            incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
            if {$depth < 3} {
                set in_pin 0
            }
            if {$depth < 2} {
                set in_cell 0
            }
        }
        error "block_sta: $file gives no $attribute for $cell/$pin"
    }

    # cell -> {MHz at_floor} from the header's "lowest clock rate" notes
    proc fmin_notes {file} {
        set text [read_text $file]
        set notes {}
        set pattern {(kv_[a-z0-9_]+): lowest clock rate with every strobed level right \(the rate bench's\s+fmin search\):\s+(at or below the search's floor,\s+)?([0-9.]+) MHz\.}
        foreach {- cell floor rate} [regexp -all -inline $pattern $text] {
            dict set notes $cell [list $rate [expr {$floor ne ""}]]
        }
        return $notes
    }

    # WORST
    # The key of the largest value of a dict; ties keep the first.
    proc worst {values} {
        set best ""
        dict for {key value} $values {
            if {$best eq "" || $value > [dict get $values $best]} {
                set best $key
            }
        }
        return $best
    }

    # The key of the smallest value of a dict; ties keep the first.
    proc least {values} {
        set best ""
        dict for {key value} $values {
            if {$best eq "" || $value < [dict get $values $best]} {
                set best $key
            }
        }
        return $best
    }

    # ROUTED LOADS
    # rows: {pin load limit} in F. Returns {lines failed}; the summary names the pin with the
    # largest excess over its limit.
    proc load_lines {rows} {
        set lines {}
        set excess {}
        foreach row $rows {
            lassign $row pin load limit
            set verdict pass
            if {$load > $limit} {
                set verdict FAIL
                dict set excess $pin [expr {$load - $limit}]
            }
            lappend lines [format "load %s: %.3f fF, bench covers %.3f fF: %s" \
                               $pin [expr {$load * 1e15}] [expr {$limit * 1e15}] $verdict]
        }
        if {[dict size $excess] == 0} {
            lappend lines "loads: [llength $rows] pins, none over its bench load"
            return [list $lines 0]
        }
        set pin [worst $excess]
        lappend lines [format "loads: %d pins, %d over their bench load, the worst %s by %.3f fF" \
                           [llength $rows] [dict size $excess] $pin \
                           [expr {[dict get $excess $pin] * 1e15}]]
        return [list $lines 1]
    }

    # BUDGETS
    # A need of sum ns against a number of input periods at rate GHz. Returns {line failed}:
    # the binding rate passes or fails, any other rate is a figure that fits or does not.
    proc budget {sum periods rate label} {
        set period [expr {1.0 / $rate}]
        set margin [expr {$periods * $period - $sum}]
        set fits [expr {$margin >= 0}]
        if {$label eq "binding"} {
            set verdict [expr {$fits ? "pass" : "FAIL"}]
        } else {
            set verdict [expr {$fits ? "fits" : "does not fit"}]
        }
        set line [format "at %.3f GHz (%s): %.4f ns = %.3f T against %d T, margin %.4f ns: %s" \
                      $rate $label $sum [expr {$sum / $period}] $periods $margin $verdict]
        return [list $line [expr {$label eq "binding" && !$fits}]]
    }

    # RETIMER
    # The data of a flop clocked every period changes delta ns after an edge. Returns
    # {edges setup_margin hold_margin}: the edges that passed before the change, the time from
    # the change to the next edge's setup, and from the last edge's hold to the change.
    proc retimer_margins {delta setup hold period} {
        set edges [expr {int(floor($delta / $period))}]
        set setup_margin [expr {($edges + 1) * $period - $setup - $delta}]
        set hold_margin [expr {$delta - $edges * $period - $hold}]
        return [list $edges $setup_margin $hold_margin]
    }

    # changes: {delta setup hold} per data transition, in ns. The input rates (GHz) up to
    # top at which some change falls inside the setup-hold window of the k-th edge after
    # it (k >= 1), as merged {low high} bands. The window of the launching edge itself
    # (k = 0) is left to retimer_margins, because it does not depend on the rate.
    proc retimer_bands {changes top} {
        set bands {}
        foreach change $changes {
            lassign $change delta setup hold
            if {$delta + $setup <= 0} {
                error "block_sta: a data change at $delta ns with a setup of $setup ns"
            }
            for {set k 1} {double($k) / ($delta + $setup) <= $top} {incr k} {
                set low [expr {double($k) / ($delta + $setup)}]
                if {$delta - $hold <= 0} {
                    set high $top
                } else {
                    set high [expr {min($top, double($k) / ($delta - $hold))}]
                }
                lappend bands [list $low $high]
                if {$k > 1000} {
                    error "block_sta: retimer bands do not end below $top GHz"
                }
            }
        }
        set merged {}
        foreach band [lsort -real -index 0 $bands] {
            lassign $band low high
            if {[llength $merged] && $low <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
            } else {
                lappend merged $band
            }
        }
        return $merged
    }

    proc in_bands {rate bands} {
        foreach band $bands {
            lassign $band low high
            if {$rate >= $low && $rate <= $high} {
                return 1
            }
        }
        return 0
    }

    # LOWEST INPUT RATE
    # stages: {instance cell division} with division the input periods of one clock period
    # of the stage; fmin: cell -> {MHz at_floor}. Returns {MHz instance at_floor}: the
    # lowest input rate that keeps every stage at or above its cell's fmin, and the stage
    # that sets it.
    proc lowest_rate {stages fmin} {
        set rates {}
        foreach stage $stages {
            lassign $stage instance cell division
            if {![dict exists $fmin $cell]} {
                error "block_sta: the Liberty gives no fmin for $cell"
            }
            dict set rates $instance [expr {[lindex [dict get $fmin $cell] 0] * $division}]
        }
        set instance [worst $rates]
        set cell [lindex [lsearch -inline -index 0 $stages $instance] 1]
        return [list [dict get $rates $instance] $instance [lindex [dict get $fmin $cell] 1]]
    }
}
