namespace eval ::kavel::char {
    # A composite cell with a statetable: flops joined by wires, read from its X lines by
    # ::kavel::compose. Its output shows one state node (the bit node), so the flop decks
    # serve with the output stated as IQ or IQN of that node. Every run starts from a state
    # set by .ic lines on the flops' storage nets, so no deck walks the divider into a state.

    # ROLES
    proc statetable_roles {cell} {
        set name [dict get $cell name]
        set machine [::kavel::compose::machine $cell]
        set clock [dict get $machine clock]
        set inputs [dict get $machine inputs]
        if {[llength $inputs] != 1} {
            error "char: $name has the inputs {$inputs} besides its clock; one mode input is characterised"
        }
        set bit_node ""
        set outputs {}
        dict for {pin text} [dict get $machine outputs] {
            if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $text -> bar node]} {
                error "char: $name output $pin is '$text', not one state node or its complement"
            }
            if {$bit_node ne "" && $node ne $bit_node} {
                error "char: $name outputs show $bit_node and $node; one shown node is characterised"
            }
            set bit_node $node
            lappend outputs $pin [expr {$bar eq "" ? "IQ" : "IQN"}]
        }
        lassign [port_nets $cell $clock] ports nets
        # the net of each flop's Q, where a state node is watched
        set watched {}
        dict for {inst entry} [dict get $machine instances] {
            set sub [::kavel::cell::load [::kavel::cell::source_file [file dirname [dict get $cell file]] [dict get $entry cell]]]
            dict for {pin state} [dict get $sub function outputs] {
                if {$state eq "IQ"} {
                    dict set watched [dict get $entry node] [dict get $entry pins $pin]
                }
            }
        }
        set reachable [reachable $machine [start_state $cell]]
        return [dict create name $name ports $ports clock $clock data $inputs outputs $outputs \
                    nets $nets next "" toggle 0 start {} sides [dict create [lindex $inputs 0] {}] \
                    machine $machine cell $cell bit_node $bit_node watched $watched \
                    reachable $reachable]
    }

    proc start_state {cell} {
        set function [dict get $cell function]
        if {![dict exists $function start]} {
            error "char: [dict get $cell name] states no start state"
        }
        return [dict get $function start]
    }

    # The states reached from start with the mode input at either level at every edge.
    proc reachable {machine start} {
        set input [lindex [dict get $machine inputs] 0]
        set seen [list $start]
        set queue [list $start]
        while {[llength $queue]} {
            set queue [lassign $queue state]
            foreach level {0 1} {
                set next [::kavel::compose::step $machine $state [dict create $input $level]]
                if {$next ni $seen} {
                    lappend seen $next
                    lappend queue $next
                }
            }
        }
        return $seen
    }

    proc after_edge {roles state level} {
        set machine [dict get $roles machine]
        return [::kavel::compose::step $machine $state [dict create [lindex [dict get $roles data] 0] $level]]
    }

    proc bit_of {roles state} {
        return [lindex $state [lsearch -exact [dict get $roles machine nodes] [dict get $roles bit_node]]]
    }

    # .ic pairs {net level} that hold a state.
    proc held {roles state} {
        return [::kavel::compose::start_nets [dict get $roles cell] $state]
    }

    # The roles for a deck with the mode input tied to level, starting in state.
    proc tied {roles level state} {
        dict set roles nets [lindex [dict get $roles data] 0] [expr {$level ? "vdd" : "0"}]
        dict set roles start [held $roles $state]
        return $roles
    }

    # DELAY
    # Three edges with the mode input tied: the first reachable state from which the shown
    # node rises at one edge and falls at a later one. Returns the roles with its edges.
    proc delay_roles {roles level} {
        foreach state [dict get $roles reachable] {
            set bits [list [bit_of $roles $state]]
            set now $state
            for {set e 0} {$e < 3} {incr e} {
                set now [after_edge $roles $now $level]
                lappend bits [bit_of $roles $now]
            }
            set rise ""
            set fall ""
            for {set e 0} {$e < 3} {incr e} {
                lassign [lrange $bits $e [expr {$e + 1}]] was is
                if {!$was && $is && $rise eq ""} {
                    set rise $e
                } elseif {$was && !$is && $fall eq ""} {
                    set fall $e
                }
            }
            if {$rise ne "" && $fall ne ""} {
                set roles [tied $roles $level $state]
                dict set roles edges [lsort -integer -index 0 [list [list $rise 1] [list $fall 0]]]
                dict set roles edges [concat {*}[dict get $roles edges]]
                return $roles
            }
        }
        error "char: [dict get $roles name] shows no rise and fall of [dict get $roles bit_node] within three edges with [lindex [dict get $roles data] 0]=$level"
    }

    # SETUP AND HOLD OF THE MODE INPUT
    # The mode input stands at the other level through edge 0, so the state after edge 0 is
    # fixed; at edge 1 it stores bit. The state is the first reachable one after which the
    # mode input decides a node at edge 1, that node moves, and the outputs of the edges
    # that follow differ (the edge that sets the count of a divider); failing that, the first
    # where only the node differs. The node is watched on its flop's Q.
    proc deciding {roles bit} {
        set found ""
        foreach state [dict get $roles reachable] {
            set before [after_edge $roles $state [expr {!$bit}]]
            set stored [after_edge $roles $before $bit]
            set lost [after_edge $roles $before [expr {!$bit}]]
            foreach node [dict get $roles machine nodes] was $before a $stored b $lost {
                if {$a == $b || $a == $was} {
                    continue
                }
                set case [dict create state $state after $stored node $node level $a]
                if {[shown_run $roles $stored $bit] ne [shown_run $roles $lost $bit]} {
                    return $case
                }
                if {$found eq ""} {
                    set found $case
                }
            }
        }
        if {$found ne ""} {
            return $found
        }
        error "char: [lindex [dict get $roles data] 0] decides no node of [dict get $roles name] at any reachable state"
    }

    # The outputs over as many edges as the machine has states, the mode input held at level.
    proc shown_run {roles state level} {
        set run {}
        foreach _ [dict get $roles reachable] {
            set state [after_edge $roles $state $level]
            lappend run [::kavel::compose::shown [dict get $roles machine] $state]
        }
        return $run
    }

    # Nets and levels that the end state shows: the outputs and every flop's Q.
    proc expected {roles state} {
        set levels {}
        set bit [bit_of $roles $state]
        foreach {pin output} [dict get $roles outputs] {
            dict set levels [dict get $roles nets $pin] [shows $output $bit]
        }
        foreach node [dict get $roles machine nodes] level $state {
            dict set levels xdut.[dict get $roles watched $node] $level
        }
        return $levels
    }

    proc saved_nets {roles} {
        set names [saved $roles vdd]
        foreach node [dict get $roles machine nodes] {
            lappend names v(xdut.[dict get $roles watched $node])
        }
        return $names
    }

    # A trial passes when the watched net reaches its level after the judged edge no later
    # than (1 + pushout) times its reference delay, and every expected net stands at its
    # level at the end.
    proc judge_state {job point wave trial reference} {
        variable pushout
        variable full
        set vdd [dict get $job vdd]
        set rows [dict get $wave rows]
        lassign [dict get $point watch] net level
        set found [edge $rows [column $wave v(clk)] [column $wave v($net)] $vdd [dict get $point at] $level]
        set t [expr {[dict get $trial tstop] - 1e-12}]
        set ok 1
        dict for {other want} [dict get $point expect] {
            set v [value_at $rows [column $wave v($other)] $t]
            if {abs($v - ($want ? $vdd : 0.0)) > $full * $vdd} {
                set ok 0
            }
        }
        if {$found eq "" || !$ok} {
            return [dict create pass 0 delay ""]
        }
        set delay [dict get $found delay]
        set pass [expr {$reference eq "" || $delay <= (1 + $pushout) * $reference}]
        return [dict create pass $pass delay $delay]
    }

    # The setting of job_constraint for the mode input storing bit: the start state, the
    # watched flop's Q, the nets that must end at their levels, and the bracket from Q's
    # rising delay.
    proc constraint_case {roles bit} {
        set case [deciding $roles $bit]
        dict set roles start [held $roles [dict get $case state]]
        lassign [dict get $roles outputs] pin state
        return [dict create roles $roles \
                    watch [list xdut.[dict get $roles watched [dict get $case node]] [dict get $case level]] \
                    bracket [list $pin 1] judge ::kavel::char::judge_state saved [saved_nets $roles] \
                    extra [dict create expect [expected $roles [dict get $case after]]] \
                    result [dict create state [dict get $case state] node [dict get $case node]]]
    }

    # PULSE WIDTHS
    # Edge 1 moves the shown node to bit with the mode input tied low; the state before edge
    # 0 is the first reachable one that does so.
    proc width_start {roles bit} {
        foreach state [dict get $roles reachable] {
            set before [after_edge $roles $state 0]
            set stored [after_edge $roles $before 0]
            if {[bit_of $roles $before] != $bit && [bit_of $roles $stored] == $bit} {
                return [dict create state $state after $stored]
            }
        }
        error "char: no reachable state of [dict get $roles name] moves [dict get $roles bit_node] to $bit at its second edge"
    }

    # The statetable cell's width deck for job_width: the mode input tied low, the start
    # state of each bit set by .ic levels that are parameters (ic_NET is 1 where the net is
    # high), so that both bits share one deck; every flop's Q must end at its level.
    proc width_case {roles clk} {
        set roles [tied $roles 0 [start_state [dict get $roles cell]]]
        set cases [dict create 1 [width_start $roles 1] 0 [width_start $roles 0]]
        set circuit {}
        foreach line [circuit $roles [dict create clk $clk]] {
            if {![string match .ic* $line]} {
                lappend circuit $line
            }
        }
        foreach net [dict keys [held $roles [dict get $cases 1 state]]] {
            lappend circuit ".ic v(xdut.$net)={vdd*ic_$net}"
        }
        lassign [dict get $roles outputs] pin state
        set entries {}
        foreach bit {1 0} {
            set case [dict get $cases $bit]
            set params {}
            dict for {net level} [held $roles [dict get $case state]] {
                dict set params ic_$net $level
            }
            lappend entries [list $bit [list [dict get $roles nets $pin] [shows $state $bit]] \
                                 [dict create expect [expected $roles [dict get $case after]]] $params]
        }
        return [dict create roles $roles circuit $circuit saved [saved_nets $roles] \
                    judge ::kavel::char::judge_state entries $entries]
    }

    # LEAKAGE
    # Every reachable state with CLK low and high and the mode input at either level, each
    # in an instance of its own. CLK low: the state is set by .ic and held. CLK high: an
    # edge at 1 ns stores it from a state that leads to it at that mode level, which then
    # moves to its own level at 5 ns. The operating point from the transient's last
    # voltages gives the supply's power; a state that it loses takes the power of the state
    # it settles into, as for the flops.
    proc job_mode_leakage {job} {
        variable leakage_stop
        variable loads
        set roles [dict get $job roles]
        set vdd [dict get $job vdd]
        set name [dict get $roles name]
        set input [lindex [dict get $roles data] 0]
        set nodes [inner_nodes [dict get $job netlist] $name]
        set b $leakage_stop
        set states {}
        foreach state [dict get $roles reachable] {
            foreach clock {0 1} {
                foreach level {0 1} {
                    set from ""
                    set edge_level $level
                    if {$clock} {
                        foreach candidate [dict get $roles reachable] {
                            foreach at [list $level [expr {!$level}]] {
                                if {$from eq "" && [after_edge $roles $candidate $at] eq $state} {
                                    set from $candidate
                                    set edge_level $at
                                }
                            }
                        }
                        if {$from eq ""} {
                            continue
                        }
                    }
                    lappend states [dict create clock $clock level $level state $state \
                                        from $from edge_level $edge_level]
                }
            }
        }
        set transient {}
        set dc {}
        set saved {}
        set probes {}
        set k 0
        foreach entry $states {
            dict with entry {}
            lappend transient "VDD_$k vdd_$k 0 {vdd}"
            lappend dc "VDD_$k vdd_$k 0 {vdd}"
            if {$clock} {
                lappend transient "VCLK_$k clk_$k 0 PWL(0 0 1n 0 1.02n {vdd})"
                set to [expr {$level ? "vdd" : "0"}]
                set at [expr {$edge_level ? "vdd" : "0"}]
                lappend transient "VMODE_$k mode_$k 0 PWL(0 {$at} 5n {$at} 5.02n {$to})"
                set start $from
            } else {
                lappend transient "VCLK_$k clk_$k 0 0"
                lappend transient "VMODE_$k mode_$k 0 {[expr {$level ? "vdd" : "0"}]}"
                set start $state
            }
            lappend dc "VCLK_$k clk_$k 0 {[expr {$clock ? "vdd" : "0"}]}" \
                "VMODE_$k mode_$k 0 {[expr {$level ? "vdd" : "0"}]}"
            set nets {}
            foreach port [dict get $roles ports] {
                set net [dict get $roles nets $port]
                set net [expr {$port eq $input ? "mode" : $net}]
                lappend nets [expr {$net eq "0" ? "0" : "${net}_$k"}]
            }
            foreach list {transient dc} {
                lappend $list "XDUT_$k [join $nets] $name"
                foreach {pin output} [dict get $roles outputs] {
                    lappend $list "CL${pin}_$k [dict get $roles nets $pin]_$k 0 {cl}"
                }
            }
            dict for {net high} [held $roles $start] {
                lappend transient ".ic v(xdut_$k.$net)={[expr {$high ? "vdd" : "0"}]}"
            }
            foreach {pin output} [dict get $roles outputs] {
                lappend saved v([dict get $roles nets $pin]_$k)
            }
            foreach node [dict get $roles machine nodes] {
                lappend saved v(xdut_$k.[dict get $roles watched $node])
            }
            foreach node $nodes {
                lappend probes xdut_$k.$node
            }
            foreach {pin output} [dict get $roles outputs] {
                lappend probes [dict get $roles nets $pin]_$k
            }
            incr k
        }
        set folder [file join [dict get $job folder] leakage]
        set trials [list [dict create params [dict create cl [lindex $loads 0]] tstop $b tmax 0.1e-9]]
        set measures {}
        foreach probe $probes {
            lappend measures "meas tran [probe_name $probe] find v($probe) at=[format %.6g [expr {$b - 1e-12}]]"
        }
        set deck [deck "leakage of $name" [dict get $job header] [dict get $job netlist] \
                      $transient $trials $saved]
        set deck [string map [list "wrdata wave_0.txt" "[join $measures \n]\nwrdata wave_0.txt"] $deck]
        lassign [run_text $folder transient.sp $deck] text
        set wave [::kavel::rate::read_wave [file join $folder wave_0.txt] $saved]
        set found [printed $text]
        set rows [dict get $wave rows]

        # one operating point a state: together, the floating nodes of many instances
        # keep Newton from converging
        set found_op {}
        set k 0
        foreach entry $states {
            set op [list "* standing power of $name, state $k" ".include [dict get $job header]" \
                        ".include [dict get $job netlist]" ".param cl=[lindex $loads 0]"]
            foreach line $dc {
                if {[regexp "_$k\\M" [lindex $line 0]]} {
                    lappend op $line
                }
            }
            foreach probe $probes {
                if {![string match *_$k.* $probe] && ![string match *_$k $probe]} {
                    continue
                }
                set probe_key [probe_name $probe]
                if {![dict exists $found $probe_key]} {
                    error "char: the leakage transient printed no $probe_key"
                }
                lappend op ".nodeset v($probe)=[dict get $found $probe_key]"
            }
            lappend op ".control" "set num_threads=1" "op" \
                "let power_$k = -[format %.6g $vdd] * i(vdd_$k)" "print power_$k"
            set i 0
            foreach node [dict get $roles machine nodes] {
                lappend op "let level_${k}_$i = v(xdut_$k.[dict get $roles watched $node])" "print level_${k}_$i"
                incr i
            }
            lappend op "quit" ".endc" ".end"
            # gmin stepping may fail where source stepping then finds the point
            lassign [run_text $folder op_$k.sp "[join $op \n]\n" \
                         {{^Warning: (Dynamic|True) gmin stepping failed$}}] text
            if {[regexp {gmin stepping failed} $text] && ![regexp {Source stepping completed} $text]} {
                error "char: no operating point for state $k in $folder/op_$k.sp"
            }
            set found_op [dict merge $found_op [printed $text]]
            incr k
        }
        set found $found_op

        set result {}
        set lost {}
        set k 0
        foreach entry $states {
            set state [dict get $entry state]
            set key [concat [dict get $entry clock] [dict get $entry level] $state]
            set i 0
            foreach node [dict get $roles machine nodes] level $state {
                set net xdut_$k.[dict get $roles watched $node]
                set v [value_at $rows [column $wave v($net)] [expr {$b - 1e-12}]]
                if {abs($v - ($level ? $vdd : 0.0)) > 0.1 * $vdd} {
                    error "char: state [state_text $roles $key] is lost in the transient: $node at [fmt $v] V"
                }
                if {abs([number_of $found level_${k}_$i] - ($level ? $vdd : 0.0)) > 0.1 * $vdd} {
                    if {$key ni $lost} {
                        lappend lost $key
                    }
                }
                incr i
            }
            lappend result $key [number_of $found power_$k]
            incr k
        }
        return [dict create states $result lost $lost]
    }

    # INPUTS
    # CLK and the mode input, from the start state; every CLK rise moves some flop, so the
    # rises give only capacitance, and the mode input moves while CLK is low.
    variable mode_events {
        {CLK 1 -}          {CLK 0 clock_fall} {D 1 data_rise}   {D 0 data_fall}
        {CLK 1 clock_rise} {CLK 0 clock_fall} {D 1 data_rise}   {CLK 1 clock_rise}
        {CLK 0 clock_fall} {D 0 data_fall}    {CLK 1 clock_rise} {CLK 0 clock_fall}
        {D 1 data_rise}    {D 0 data_fall}
    }

    # The statetable group, its internal nodes and the output's state_function.
    proc statetable_lines {roles} {
        set table [::kavel::compose::statetable [dict get $roles machine]]
        set rows [dict get $table rows]
        set lines [list "    statetable (\"[join [dict get $table inputs]]\", \"[join [dict get $table nodes]]\") \{"]
        set last [expr {[llength $rows] - 1}]
        set k 0
        foreach row $rows {
            set head [expr {$k == 0 ? "      table : \"" : "               "}]
            set tail [expr {$k < $last ? ",\\" : "\";"}]
            lappend lines "$head$row$tail"
            incr k
        }
        lappend lines "    \}"
        foreach node [dict get $table nodes] {
            lappend lines "    pin ($node) \{" "      direction : internal;" \
                "      internal_node : \"$node\";" "    \}"
        }
        return $lines
    }

    # A leakage state {clock level node...} as a Liberty when.
    proc mode_when {roles key} {
        set words {}
        foreach pin [list [dict get $roles clock] {*}[dict get $roles data] {*}[dict get $roles machine nodes]] \
                level $key {
            lappend words [expr {$level ? $pin : "!$pin"}]
        }
        return [join $words &]
    }
}
