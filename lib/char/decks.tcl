namespace eval ::kavel::char {
    # TABLE AXES (20%-80% slews in s, loads in F)
    variable slews {0.01e-9 0.02e-9 0.04e-9 0.08e-9 0.16e-9 0.32e-9 0.64e-9}
    variable loads {0.5e-15 1e-15 2e-15 4e-15 8e-15 16e-15 32e-15}
    variable constraint_slews {0.02e-9 0.08e-9 0.32e-9}

    # CLK SLEW LIMIT
    # CLK's max_transition must hold with these processes at every supply and temperature of
    # the locked corners; fast transistors stop a TSPC stage at the lowest slew.
    variable slew_processes {tt ss ff}

    # MEASUREMENT
    variable thresholds {0.2 0.5 0.8}   ;# slew lower, delay, slew upper, as shares of vdd
    variable slew_share 0.6             ;# a straight ramp's 20%-80% time over its 0-100% time
    variable data_slew 20e-12           ;# data edges of the delay and width decks
    variable pushout 0.10               ;# a constraint holds where CLK-to-Q grows by this share
    variable full 0.10                  ;# an output is at its level within this share of vdd
    variable steps 5                    ;# bisection steps after the bracket
    variable widenings 3                ;# bracket widenings at most
    variable step_floor 1e-12           ;# largest time step: a fifth of the output's own
    variable step_cap 10e-12            ;# edge, within these
    variable leakage_stop 40e-9         ;# the leakage transient ends here, long settled
    # Bisections compare a trial with its own reference at the same step, so they take a
    # coarser step and shorter spacing, at the lightest load.
    variable bisection_step 10e-12
    variable bisection_base 0.8e-9
    variable options {method=gear trtol=1 reltol=1e-4}

    # Time between events: room for the ramp and an output settled at its load.
    proc spacing {ramp {load 0} {base 1e-9}} {
        return [expr {$base + 3.0 * $ramp + 50e3 * $load}]
    }

    proc ramp {slew} {
        variable slew_share
        return [expr {$slew / $slew_share}]
    }

    # An output's 20%-80% edge is about 25 ps unloaded and 3 ps longer each fF; the
    # step follows it, not the input slew, whose corners are breakpoints of the source.
    proc time_step {load} {
        variable step_floor
        variable step_cap
        set edge [expr {25e-12 + 3e3 * $load}]
        return [expr {min($step_cap, max($step_floor, $edge / 5.0))}]
    }

    # The cell's roles from its source: clock, data inputs with the levels that let each
    # one set the next state alone (sides), outputs with their state (IQ or IQN), and the
    # net that the decks give each port. A toggle cell (next state IQN, no data input)
    # starts from the nodes its source states for power-up, which hold the state 0.
    proc roles {cell} {
        set name [dict get $cell name]
        set function [dict get $cell function]
        if {[dict get $function kind] eq "statetable"} {
            return [statetable_roles $cell]
        }
        if {[dict get $function kind] ne "ff"} {
            error "char: $name is not a flip-flop; only kinds ff and statetable are characterised"
        }
        set clock [dict get $function clocked_on]
        set next [string trim [dict get $function next_state]]
        set outputs {}
        lassign [port_nets $cell $clock] ports nets data
        dict for {pin state} [dict get $function outputs] {
            if {$state ni {IQ IQN}} {
                error "char: output $pin states '$state', not IQ or IQN"
            }
            lappend outputs $pin $state
        }
        set roles [dict create name $name ports $ports clock $clock data $data \
                       outputs $outputs nets $nets next $next toggle 0 start {} sides {}]
        if {$data eq ""} {
            if {$next ne "IQN"} {
                error "char: $name has no data input and next state '$next'; only a toggle (IQN) is characterised"
            }
            if {![dict exists $function start] || [llength [dict get $function start]] % 2} {
                error "char: the toggle cell $name states no power-up nodes (function key start)"
            }
            dict set roles toggle 1
            dict set roles start [dict get $function start]
            return $roles
        }
        foreach pin $data {
            dict set roles sides $pin [sides $roles $pin]
        }
        return $roles
    }

    # The ports in order, the net the decks give each (supplies vdd and 0, the clock clk,
    # data inputs d, outputs their own names in lower case) and the data inputs.
    proc port_nets {cell clock} {
        set ports {}
        set nets {}
        set data {}
        foreach port [dict get $cell ports] {
            lassign $port pin direction use
            lappend ports $pin
            switch -- $use {
                power  { dict set nets $pin vdd }
                ground { dict set nets $pin 0 }
                default {
                    if {$pin eq $clock} {
                        dict set nets $pin clk
                    } elseif {$direction eq "input"} {
                        lappend data $pin
                        dict set nets $pin d
                    } else {
                        dict set nets $pin [string tolower $pin]
                    }
                }
            }
        }
        return [list $ports $nets $data]
    }

    # The next state for levels of the data inputs (a dict pin -> 0 or 1).
    proc next_state {roles levels} {
        set expression [dict get $roles next]
        foreach pin [lsort -decreasing [dict get $roles data]] {
            set expression [regsub -all "\\m$pin\\M" $expression [dict get $levels $pin]]
        }
        set expression [string map {& && | || ! !} $expression]
        if {[regexp {[A-Za-z_]} $expression] || [catch {expr $expression} value]} {
            error "char: next state '[dict get $roles next]' of [dict get $roles name] cannot be evaluated"
        }
        return [expr {$value ? 1 : 0}]
    }

    # Levels of the other data inputs under which pin alone sets the next state.
    proc sides {roles pin} {
        set others [lsearch -all -inline -not -exact [dict get $roles data] $pin]
        set count [llength $others]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set levels {}
            set k 0
            foreach other $others {
                dict set levels $other [expr {($code >> ($count - 1 - $k)) & 1}]
                incr k
            }
            set follows 1
            foreach bit {0 1} {
                if {[next_state $roles [dict merge $levels [dict create $pin $bit]]] != $bit} {
                    set follows 0
                }
            }
            if {$follows} {
                return $levels
            }
        }
        error "char: no levels of the other inputs let $pin alone set the next state of [dict get $roles name]"
    }

    # The roles with pin on the deck's data net d and the other data inputs tied to their
    # side levels.
    proc moving {roles pin} {
        if {$pin eq ""} {
            return $roles
        }
        dict for {other level} [dict get $roles sides $pin] {
            dict set roles nets $other [expr {$level ? "vdd" : "0"}]
        }
        return $roles
    }

    # The bit each judged edge of the delay deck stores: edges 1 and 2 of three. The data
    # decks store 0, 1, 0; a toggle from its power-up state 0 stores 1, 0, 1. A statetable
    # cell's roles name their own edges.
    proc edge_bits {roles} {
        if {[dict exists $roles edges]} {
            return [dict get $roles edges]
        }
        return [expr {[dict get $roles toggle] ? {1 0 2 1} : {1 1 2 0}}]
    }

    # The level an output shows for a stored bit.
    proc shows {state bit} {
        return [expr {$state eq "IQ" ? $bit : !$bit}]
    }

    # DECKS
    # One ngspice run: the circuit once, then each trial by alterparam, reset and tran, its
    # waves written to wave_N.txt. A trial is a dict: params, tstop, tmax.
    proc deck {title header netlist circuit trials saved} {
        variable options
        set first [dict get [lindex $trials 0] params]
        set params {}
        dict for {key value} $first {
            lappend params "$key=[format %.10g $value]"
        }
        set lines [list "* $title" ".include $header" ".include $netlist" \
                       ".param [join $params]" "" {*}$circuit]
        if {$options ne ""} {
            lappend lines ".option $options"
        }
        lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
        set i 0
        foreach trial $trials {
            dict for {key value} [dict get $trial params] {
                if {![dict exists $first $key]} {
                    error "char: trial $i sets $key, which the first trial lacks"
                }
                lappend lines "alterparam $key=[format %.10g $value]"
            }
            set tmax [format %.6g [dict get $trial tmax]]
            lappend lines "reset" \
                "tran $tmax [format %.10g [dict get $trial tstop]] 0 $tmax" \
                "wrdata wave_$i.txt [join $saved]" "destroy all"
            incr i
        }
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]\n
    }

    # Runs a deck in folder and returns the waves of its trials, in order. A run that
    # fails, prints an error or leaves a wave missing or garbled raises an error that
    # names the folder.
    proc run {folder title header netlist circuit trials saved} {
        file mkdir $folder
        set name [string map {" " _} $title].sp
        set f [open [file join $folder $name] w]
        puts -nonewline $f [deck $title $header $netlist $circuit $trials $saved]
        close $f
        lassign [::kavel::rate::run_ngspice $folder $name] status text
        if {$status} {
            error "char: ngspice failed in $folder: [lindex [split [string trim $text] \n] end]"
        }
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|fatal)\y|aborted|no such command|Unable to open|Timestep too small} $line]} {
                error "char: ngspice in $folder: [string trim $line]"
            }
        }
        set waves {}
        for {set i 0} {$i < [llength $trials]} {incr i} {
            set wave [::kavel::rate::read_wave [file join $folder wave_$i.txt] $saved]
            set end [lindex [dict get $wave rows] end 0]
            set tstop [dict get [lindex $trials $i] tstop]
            if {$end < $tstop * (1 - 1e-6)} {
                error "char: trial $i in $folder ends at $end s, before $tstop s"
            }
            lappend waves $wave
        }
        return $waves
    }

    # CIRCUITS
    # The cell between its sources and loads; stimulus is a dict net -> PWL text.
    proc circuit {roles stimulus} {
        set lines [list "VDD vdd 0 {vdd}"]
        dict for {net pwl} $stimulus {
            lappend lines "V[string toupper $net] $net 0 PWL($pwl)"
        }
        set nets {}
        foreach port [dict get $roles ports] {
            lappend nets [dict get $roles nets $port]
        }
        lappend lines "XDUT [join $nets] [dict get $roles name]"
        foreach {pin state} [dict get $roles outputs] {
            lappend lines "CL$pin [dict get $roles nets $pin] 0 {cl}"
        }
        foreach {node level} [dict get $roles start] {
            lappend lines ".ic v(xdut.$node)={[expr {$level ? "vdd" : "0"}]}"
        }
        return $lines
    }

    # A PWL text from {time level} pairs, each an expression in the deck's params.
    proc pwl {points} {
        set words {}
        foreach {t v} $points {
            lappend words "{$t}" "{$v}"
        }
        return [join $words " "]
    }

    proc saved {roles {currents {}}} {
        set names [list v(clk)]
        foreach {pin state} [dict get $roles outputs] {
            lappend names v([dict get $roles nets $pin])
        }
        foreach source $currents {
            lappend names i($source)
        }
        return $names
    }
}
