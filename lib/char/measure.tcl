namespace eval ::kavel::char {
    namespace import ::kavel::char::wave::*

    proc fmt {x} {
        return [format %.4g $x]
    }

    # Where an output settles after the active CLK edge that starts at t: its delay and
    # slew by the thresholds, or "" when it never crosses them.
    proc edge {rows c_clk c_out vdd t level} {
        variable thresholds
        lassign $thresholds low middle high
        set clock [crossing $rows $c_clk [expr {$middle * $vdd}] rise $t]
        if {$clock eq ""} {
            error "char: CLK never rises after [fmt $t] s"
        }
        set dir [expr {$level ? "rise" : "fall"}]
        set t50 [crossing $rows $c_out [expr {$middle * $vdd}] $dir $t]
        if {$t50 eq ""} {
            return ""
        }
        set first [expr {$level ? $low : $high}]
        set last [expr {$level ? $high : $low}]
        set ta [crossing $rows $c_out [expr {$first * $vdd}] $dir $t]
        set tb [crossing $rows $c_out [expr {$last * $vdd}] $dir $t]
        if {$ta eq "" || $tb eq ""} {
            return ""
        }
        return [dict create delay [expr {$t50 - $clock}] slew [expr {$tb - $ta}] clock $clock]
    }

    # Whether column c crosses level between a and b.
    proc moves {rows c level a b} {
        foreach dir {rise fall} {
            set t [crossing $rows $c $level $dir $a]
            if {$t ne "" && $t < $b} {
                return 1
            }
        }
        return 0
    }

    # Whether every output stands at the level its state shows for bit, at time t.
    proc settled {wave roles vdd bit t} {
        variable full
        set rows [dict get $wave rows]
        foreach {pin state} [dict get $roles outputs] {
            set c [column $wave v([dict get $roles nets $pin])]
            set v [value_at $rows $c $t]
            set want [expr {[shows $state $bit] ? $vdd : 0.0}]
            if {abs($v - $want) > $full * $vdd} {
                return 0
            }
        }
        return 1
    }

    proc table_index {axis value} {
        set i 0
        foreach x $axis {
            if {abs($x - $value) <= 1e-6 * $value} {
                return $i
            }
            incr i
        }
        error "char: [fmt $value] is not on the axis {$axis}"
    }

    # DELAY, SLEW AND OUTPUT ENERGY
    # Three CLK edges a spacing apart; edge_bits says what edges 1 and 2 store. D (the data
    # input the job moves, the others at their side levels) moves a quarter of a spacing
    # before edges 1 and 2, with a 20 ps slew. Every output carries the table's load.
    proc job_delay {job} {
        variable slews
        variable loads
        variable data_slew
        if {[dict exists $job roles machine]} {
            set roles [delay_roles [dict get $job roles] [dict get $job arc]]
        } else {
            set roles [moving [dict get $job roles] [dict get $job arc]]
        }
        set vdd [dict get $job vdd]
        set stimulus [dict create \
            clk [pwl {0 0 0.5*P 0 0.5*P+rc vdd P vdd P+rc 0 1.5*P 0 1.5*P+rc vdd
                      2*P vdd 2*P+rc 0 2.5*P 0 2.5*P+rc vdd}] \
            d [pwl {0 0 1.25*P 0 1.25*P+rd vdd 2.25*P vdd 2.25*P+rd 0}]]
        set trials {}
        foreach slew $slews {
            set rc [ramp $slew]
            foreach load $loads {
                set period [spacing $rc $load]
                lappend trials [dict create params [dict create rc $rc rd [ramp $data_slew] \
                    P $period cl $load] tstop [expr {3 * $period}] tmax [time_step $load]]
            }
        }
        set saved [saved $roles vdd]
        set waves [run [file join [dict get $job folder] delay] "delay of [dict get $roles name]" \
                       [dict get $job header] [dict get $job netlist] \
                       [circuit $roles $stimulus] $trials $saved]
        set result {}
        set n 0
        foreach slew $slews {
            foreach load $loads {
                set wave [lindex $waves $n]
                set trial [lindex $trials $n]
                set period [dict get $trial params P]
                set rows [dict get $wave rows]
                set c_clk [column $wave v(clk)]
                foreach {edge bit} [edge_bits $roles] {
                    set t [expr {($edge + 0.5) * $period}]
                    set where "slew [fmt $slew] s, load [fmt $load] F, edge $edge"
                    foreach {pin state} [dict get $roles outputs] {
                        set level [shows $state $bit]
                        set found [edge $rows $c_clk [column $wave v([dict get $roles nets $pin])] \
                                       $vdd $t $level]
                        if {$found eq ""} {
                            error "char: $pin never reaches its level at $where"
                        }
                        set kind [expr {$level ? "rise" : "fall"}]
                        dict lappend result $pin/cell_$kind [dict get $found delay]
                        dict lappend result $pin/${kind}_transition [dict get $found slew]
                    }
                    set end [expr {$t + 0.5 * $period}]
                    if {![settled $wave $roles $vdd $bit [expr {$end - 1e-12}]]} {
                        error "char: the outputs are not at their levels at the end of $where"
                    }
                    # energies are kept by the bit stored
                    set energy [expr {-$vdd * [integral $rows [column $wave i(vdd)] $t $end]}]
                    dict lappend result energy/$bit $energy
                    dict lappend result window/$bit [expr {$end - $t}]
                }
                incr n
            }
        }
        # flat lists, row-major over slews then loads
        return $result
    }

    # CONSTRAINTS AND PULSE WIDTHS
    # A limit is found by bisection on one time (tau or w) at each grid point at once, in
    # one ngspice run a step. A trial passes when the watched output reaches its level
    # no later than (1 + pushout) times its delay in the reference trial at the same
    # slews, and every output stands at its level at the end.
    proc bisect {job name points make judge} {
        variable steps
        variable widenings
        set folder [file join [dict get $job folder] $name]
        set batch 0

        # reference, lower and upper ends
        set trials {}
        foreach point $points {
            lappend trials [{*}$make $point [dict get $point reference]] \
                [{*}$make $point [dict get $point low]] [{*}$make $point [dict get $point high]]
        }
        set waves [step_run $job $folder $name [incr batch] $trials]
        set state {}
        set i 0
        foreach point $points {
            lassign [lrange $waves [expr {3 * $i}] [expr {3 * $i + 2}]] reference low high
            set found [{*}$judge $point $reference [lindex $trials [expr {3 * $i}]] ""]
            if {![dict get $found pass]} {
                error "char: $name: the reference trial at [dict get $point where] fails"
            }
            set delay [dict get $found delay]
            lappend state [dict create low [dict get $point low] high [dict get $point high] \
                delay $delay \
                low_pass [dict get [{*}$judge $point $low [lindex $trials [expr {3 * $i + 1}]] $delay] pass] \
                high_pass [dict get [{*}$judge $point $high [lindex $trials [expr {3 * $i + 2}]] $delay] pass]]
            incr i
        }

        # widen a bracket that does not hold
        for {set k 0} {$k < $widenings} {incr k} {
            set trials {}
            set which {}
            set i 0
            foreach point $points entry $state {
                set span [dict get $point widen]
                if {![dict get $entry high_pass]} {
                    dict set entry high [expr {[dict get $entry high] + $span}]
                    lappend trials [{*}$make $point [dict get $entry high]]
                    lappend which [list $i high]
                } elseif {[dict get $entry low_pass] && [dict get $point floor] eq ""} {
                    dict set entry low [expr {[dict get $entry low] - $span}]
                    lappend trials [{*}$make $point [dict get $entry low]]
                    lappend which [list $i low]
                }
                lset state $i $entry
                incr i
            }
            if {$trials eq ""} {
                break
            }
            set waves [step_run $job $folder $name [incr batch] $trials]
            foreach pair $which wave $waves trial $trials {
                lassign $pair i side
                set entry [lindex $state $i]
                set point [lindex $points $i]
                dict set entry ${side}_pass [dict get [{*}$judge $point $wave $trial [dict get $entry delay]] pass]
                lset state $i $entry
            }
        }
        set i 0
        foreach point $points entry $state {
            if {![dict get $entry high_pass]} {
                error "char: $name: no pass up to [fmt [dict get $entry high]] s at [dict get $point where]"
            }
            # A pulse that passes at its floor (the ramp) has that width as its limit.
            if {[dict get $entry low_pass] && [dict get $point floor] eq ""} {
                error "char: $name: still passes at [fmt [dict get $entry low]] s at [dict get $point where]"
            }
            incr i
        }

        # bisection
        for {set k 0} {$k < $steps} {incr k} {
            set trials {}
            set which {}
            set i 0
            foreach point $points entry $state {
                if {![dict get $entry low_pass]} {
                    set middle [expr {0.5 * ([dict get $entry low] + [dict get $entry high])}]
                    lappend trials [{*}$make $point $middle]
                    lappend which [list $i $middle]
                }
                incr i
            }
            if {$trials eq ""} {
                break
            }
            set waves [step_run $job $folder $name [incr batch] $trials]
            foreach pair $which wave $waves trial $trials {
                lassign $pair i middle
                set entry [lindex $state $i]
                if {[dict get [{*}$judge [lindex $points $i] $wave $trial [dict get $entry delay]] pass]} {
                    dict set entry high $middle
                } else {
                    dict set entry low $middle
                }
                lset state $i $entry
            }
        }
        set result {}
        foreach point $points entry $state {
            lappend result [expr {[dict get $entry low_pass] ? [dict get $entry low] : [dict get $entry high]}]
        }
        return $result
    }

    # One bisection step: its trials share the first one's circuit and saved vectors.
    proc step_run {job folder name batch trials} {
        return [run [file join $folder step_$batch] "$name step $batch" \
                    [dict get $job header] [dict get $job netlist] \
                    [dict get [lindex $trials 0] circuit] [lmap t $trials {dict remove $t circuit}] \
                    [dict get [lindex $trials 0] saved]]
    }

    # Judges a constraint or width trial; reference is the reference delay, or "" for the
    # reference trial itself.
    proc judge_trial {job point wave trial reference} {
        variable pushout
        set roles [dict get $job roles]
        set vdd [dict get $job vdd]
        set rows [dict get $wave rows]
        lassign [dict get $point watch] pin level
        set found [edge $rows [column $wave v(clk)] [column $wave v([dict get $roles nets $pin])] \
                       $vdd [dict get $point at] $level]
        set ok [settled $wave $roles $vdd [dict get $point bit] [expr {[dict get $trial tstop] - 1e-12}]]
        if {$found eq "" || !$ok} {
            return [dict create pass 0 delay ""]
        }
        set delay [dict get $found delay]
        set pass [expr {$reference eq "" || $delay <= (1 + $pushout) * $reference}]
        return [dict create pass $pass delay $delay]
    }

    # The delay table's value for an output edge at a CLK slew, at the lightest load.
    proc table_delay {job pin level slew} {
        variable slews
        variable loads
        set kind [expr {$level ? "rise" : "fall"}]
        set needs [dict get $job needs]
        if {[dict size $needs] != 1} {
            error "char: [dict get $job kind] needs one delay job, and has [dict keys $needs]"
        }
        set values [dict get [lindex [dict values $needs] 0] $pin/cell_$kind]
        return [lindex $values [expr {[table_index $slews $slew] * [llength $loads]}]]
    }

    # Setup (D moves tau before CLK) and hold (D moves tau after CLK) of one D edge, on
    # the grid of D slew (rows) by CLK slew (columns). A flop's watched output is its own; a
    # statetable cell's setting is its constraint_case.
    proc job_constraint {job} {
        variable constraint_slews
        variable loads
        variable bisection_base
        variable bisection_step
        lassign [dict get $job arc] kind edge moved
        # the bit that CLK stores at the judged edge
        set bit [expr {$kind eq "setup" ? $edge eq "rise" : $edge eq "fall"}]
        if {[dict exists $job roles machine]} {
            set case [constraint_case [dict get $job roles] $bit]
            set roles [dict get $case roles]
        } else {
            set roles [moving [dict get $job roles] $moved]
            lassign [dict get $roles outputs] pin state
            set level [shows $state $bit]
            set case [dict create watch [list $pin $level] bracket [list $pin $level] \
                          judge ::kavel::char::judge_trial saved [saved $roles] extra [dict create bit $bit] \
                          result {}]
        }
        set stored [expr {$bit ? "vdd" : "0"}]
        set other [expr {$bit ? "0" : "vdd"}]
        if {$kind eq "setup"} {
            set d [pwl [list 0 $other 1.5*P+rc/2-tau-rd/2 $other 1.5*P+rc/2-tau+rd/2 $stored]]
        } else {
            set d [pwl [list 0 $other P+rc $other P+rc+rd $stored \
                            1.5*P+rc/2+tau-rd/2 $stored 1.5*P+rc/2+tau+rd/2 $other]]
        }
        set stimulus [dict create clk [pwl {0 0 0.5*P 0 0.5*P+rc vdd P vdd P+rc 0 1.5*P 0 1.5*P+rc vdd}] d $d]
        set circuit [circuit $roles $stimulus]
        set points {}
        foreach data_slew $constraint_slews {
            foreach clock_slew $constraint_slews {
                set rc [ramp $clock_slew]
                set rd [ramp $data_slew]
                set period [spacing [expr {max($rc, $rd)}] 0 $bisection_base]
                set delay [table_delay $job {*}[dict get $case bracket] $clock_slew]
                lappend points [dict merge [dict create rc $rc rd $rd P $period \
                    tmax $bisection_step \
                    reference [expr {$period / 4.0}] low [expr {-$delay}] high [expr {2 * $delay}] \
                    widen [expr {2 * $delay}] floor "" at [expr {1.5 * $period}] \
                    watch [dict get $case watch] \
                    where "$moved slew [fmt $data_slew] s, CLK slew [fmt $clock_slew] s"] [dict get $case extra]]
            }
        }
        set make [list apply {{circuit saved load point tau} {
            dict create circuit $circuit saved $saved \
                params [dict create rc [dict get $point rc] rd [dict get $point rd] \
                            P [dict get $point P] tau $tau cl $load] \
                tstop [expr {2 * [dict get $point P]}] tmax [dict get $point tmax]
        }} $circuit [dict get $case saved] [lindex $loads 0]]
        set values [bisect $job "${kind}_${edge}_$moved" $points $make \
                        [list [dict get $case judge] $job]]
        return [dict merge [dict create values $values] [dict get $case result]]
    }

    # Narrowest CLK pulse, high or low, ending or starting an active edge that stores
    # either bit; the wider of the two.
    proc job_width {job} {
        variable constraint_slews
        variable loads
        variable bisection_base
        variable bisection_step
        lassign [dict get $job arc] kind moved
        if {$kind eq "high"} {
            set clk [pwl {0 0 0.5*P 0 0.5*P+rc vdd P vdd P+rc 0 1.5*P 0 1.5*P+rc vdd
                          1.5*P+w vdd 1.5*P+w+rc 0}]
            set move 1.25*P
        } else {
            set clk [pwl {0 0 0.5*P 0 0.5*P+rc vdd 1.5*P-w vdd 1.5*P-w+rc 0 1.5*P 0 1.5*P+rc vdd}]
            set move 0.75*P
        }
        if {[dict exists $job roles machine]} {
            set case [width_case [dict get $job roles] $clk]
        } else {
            set case [flop_width_case [moving [dict get $job roles] $moved] $clk $move]
        }
        set roles [dict get $case roles]
        set entries [dict get $case entries]
        lassign [dict get $roles outputs] pin state
        set points {}
        foreach clock_slew $constraint_slews {
            foreach entry $entries {
                lassign $entry bit watch extra params
                set rc [ramp $clock_slew]
                set period [spacing $rc 0 $bisection_base]
                set delay [table_delay $job $pin [lindex $watch 1] $clock_slew]
                lappend points [dict merge [dict create rc $rc P $period tmax $bisection_step \
                    reference [expr {$period / 2.0}] low $rc high [expr {$rc + 3 * $delay}] \
                    widen [expr {3 * $delay}] floor $rc at [expr {1.5 * $period}] \
                    watch $watch where "CLK slew [fmt $clock_slew] s, storing $bit"] \
                    $extra [dict create params $params]]
            }
        }
        set make [list apply {{circuit saved load point w} {
            dict create circuit $circuit saved $saved \
                params [dict merge [dict create rc [dict get $point rc] P [dict get $point P] \
                                        w $w cl $load] [dict get $point params]] \
                tstop [expr {2.5 * [dict get $point P]}] tmax [dict get $point tmax]
        }} [dict get $case circuit] [dict get $case saved] [lindex $loads 0]]
        set widths [bisect $job width_$kind $points $make [list [dict get $case judge] $job]]
        set count [llength $entries]
        set values {}
        for {set i 0} {$i < [llength $widths]} {incr i $count} {
            lappend values [tcl::mathfunc::max {*}[lrange $widths $i [expr {$i + $count - 1}]]]
        }
        return [dict create values $values]
    }

    # A flop's width deck: D, the moving input's net, moves to bit at move, before the
    # judged edge and clear of the pulse; both bits share one deck, so the bit is a
    # parameter of the data source. A toggle's judged edge stores what edge 1 of edge_bits stores, a flop either
    # bit. Entries are {bit watch point-keys deck-params}.
    proc flop_width_case {roles clk move} {
        variable data_slew
        set bits {1 0}
        if {[dict get $roles toggle]} {
            set bits [list [dict get [edge_bits $roles] 1]]
        }
        lassign [dict get $roles outputs] pin state
        set entries [lmap bit $bits {
            list $bit [list $pin [shows $state $bit]] [dict create bit $bit] \
                [dict create rd [ramp $data_slew] bit $bit]
        }]
        set circuit [circuit $roles [dict create clk $clk \
            d [pwl [list 0 vdd*(1-bit) $move vdd*(1-bit) $move+rd vdd*bit]]]]
        return [dict create roles $roles circuit $circuit saved [saved $roles] \
                    judge ::kavel::char::judge_trial entries $entries]
    }
}

namespace eval ::kavel::char {
    # INPUT CAPACITANCE AND INPUT ENERGY
    # Events one spacing apart: {pin level what}, what naming a measured one, D the data
    # input the job moves. In a flop the edge that stores a 1 is the only one that moves an
    # output. In a toggle every rising CLK edge moves the outputs, so its rises give only
    # capacitance. The step follows the input ramps.
    variable input_events {
        {CLK 1 -}          {CLK 0 clock_fall} {D 1 data_rise}   {D 0 data_fall}
        {CLK 1 clock_rise} {D 1 data_rise}    {D 0 data_fall}   {CLK 0 clock_fall}
        {D 1 data_rise}    {CLK 1 -}          {CLK 0 clock_fall} {CLK 1 clock_rise}
        {CLK 0 clock_fall}
    }
    variable toggle_events {
        {CLK 1 -}          {CLK 0 clock_fall} {CLK 1 clock_rise} {CLK 0 clock_fall}
        {CLK 1 clock_rise} {CLK 0 clock_fall} {CLK 1 clock_rise} {CLK 0 clock_fall}
    }

    proc job_inputs {job} {
        variable slews
        variable loads
        variable input_events
        variable toggle_events
        variable mode_events
        set roles [moving [dict get $job roles] [dict get $job arc]]
        set vdd [dict get $job vdd]
        set toggle [dict get $roles toggle]
        set events [expr {$toggle ? $toggle_events : $input_events}]
        if {[dict exists $roles machine]} {
            set roles [tied $roles 0 [start_state [dict get $roles cell]]]
            dict set roles nets [lindex [dict get $roles data] 0] d
            set events $mode_events
            set toggle 1
        }
        set points [dict create clk {0 0} d {0 0}]
        set k 0
        foreach event $events {
            lassign $event pin level
            set net [expr {$pin eq "CLK" ? "clk" : "d"}]
            set v [expr {$level ? "vdd" : "0"}]
            set was [expr {$level ? "0" : "vdd"}]
            dict lappend points $net ($k+0.5)*P $was ($k+0.5)*P+rc $v
            incr k
        }
        set stimulus [dict create clk [pwl [dict get $points clk]] d [pwl [dict get $points d]]]
        set count [llength $events]
        set trials {}
        foreach slew $slews {
            set rc [ramp $slew]
            set period [spacing $rc]
            lappend trials [dict create params [dict create rc $rc P $period cl [lindex $loads 0]] \
                                tstop [expr {($count + 0.5) * $period}] tmax [time_step [lindex $loads end]]]
        }
        set saved [saved $roles {vdd vclk vd}]
        set waves [run [file join [dict get $job folder] inputs] "inputs of [dict get $roles name]" \
                       [dict get $job header] [dict get $job netlist] \
                       [circuit $roles $stimulus] $trials $saved]
        set result {}
        foreach slew $slews wave $waves trial $trials {
            set period [dict get $trial params P]
            set rows [dict get $wave rows]
            set sums {}
            set k 0
            foreach event $events {
                lassign $event pin level what
                set a [expr {($k + 0.5) * $period}]
                set b [expr {$a + $period}]
                incr k
                if {$what eq "-" || ($toggle && $level && $pin eq "CLK")} {
                    if {$what ne "-"} {
                        set charge [expr {abs([integral $rows [column $wave i(vclk)] $a $b])}]
                        dict lappend sums $what [list none $charge]
                    }
                    continue
                }
                foreach {out state} [dict get $roles outputs] {
                    set c [column $wave v([dict get $roles nets $out])]
                    if {[moves $rows $c [expr {0.5 * $vdd}] $a $b]} {
                        error "char: $out moves at event $k ($what), slew [fmt $slew] s"
                    }
                }
                set energy [expr {-$vdd * [integral $rows [column $wave i(vdd)] $a $b]}]
                set source [expr {$pin eq "CLK" ? "i(vclk)" : "i(vd)"}]
                set charge [expr {abs([integral $rows [column $wave $source] $a $b])}]
                dict lappend sums $what [list $energy $charge]
            }
            # an edge that always moves the outputs has no energy of its own here
            dict for {what pairs} $sums {
                set energies [lmap pair $pairs {lindex $pair 0}]
                set charges [lmap pair $pairs {lindex $pair 1}]
                set n [llength $pairs]
                if {"none" ni $energies} {
                    dict lappend result energy/$what [expr {[tcl::mathop::+ {*}$energies] / $n}]
                    dict lappend result window/$what $period
                }
                dict lappend result capacitance/$what [expr {[tcl::mathop::+ {*}$charges] / $n / $vdd}]
            }
        }
        return $result
    }

    # LEAKAGE
    # Each state in an instance of its own. A transient sets it (CLK stores Q, then CLK and
    # the data inputs take the state's levels) and gives every node's voltage at its end;
    # the DC operating point from those voltages gives the supply's power. A dynamic node
    # that floats settles where its leakage balances, so a clock held low can cost far more
    # than the moment after the edge shows. Where the operating point loses the state (an
    # output leaves its level), its power is that of the state the cell settles into, and
    # the job says which states those are.
    proc job_leakage {job} {
        variable leakage_stop
        variable loads
        set roles [dict get $job roles]
        set vdd [dict get $job vdd]
        set nodes [inner_nodes [dict get $job netlist] [dict get $roles name]]
        set b $leakage_stop
        set lines {}
        set held {}
        set saved {}
        set states {}
        set probes {}
        set data [dict get $roles data]
        set count [expr {[llength $data] + 2}]
        set k 0
        for {set code 0} {$code < (1 << $count)} {incr code} {
            # state: CLK, each data input, the stored bit
            set state {}
            for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
                lappend state [expr {($code >> $i) & 1}]
            }
            set clock [lindex $state 0]
            set levels [lrange $state 1 end-1]
            set bit [lindex $state end]
            set lines [concat $lines [state_stimulus $roles $k $clock $levels $bit transient]]
            set held [concat $held [state_stimulus $roles $k $clock $levels $bit held]]
            foreach {pin output} [dict get $roles outputs] {
                set net [dict get $roles nets $pin]_$k
                lappend saved v($net)
                lappend probes $net
            }
            foreach node $nodes {
                lappend probes xdut_$k.$node
            }
            lappend states $state
            incr k
        }
        set folder [file join [dict get $job folder] leakage]
        set trials [list [dict create params [dict create cl [lindex $loads 0]] tstop $b tmax 0.1e-9]]
        set measures {}
        foreach probe $probes {
            lappend measures "meas tran [probe_name $probe] find v($probe) at=[format %.6g [expr {$b - 1e-12}]]"
        }
        set deck [deck "leakage of [dict get $roles name]" [dict get $job header] \
                      [dict get $job netlist] $lines $trials $saved]
        set deck [string map [list "wrdata wave_0.txt" "[join $measures \n]\nwrdata wave_0.txt"] $deck]
        lassign [run_text $folder transient.sp $deck] text
        set wave [::kavel::rate::read_wave [file join $folder wave_0.txt] $saved]
        set found [printed $text]
        set rows [dict get $wave rows]

        # operating point from the transient's last voltages
        set op [list "* standing power of [dict get $roles name]" ".include [dict get $job header]" \
                    ".include [dict get $job netlist]" ".param cl=[lindex $loads 0]" {*}$held]
        foreach probe $probes {
            set name [probe_name $probe]
            if {![dict exists $found $name]} {
                error "char: the leakage transient printed no $name"
            }
            lappend op ".nodeset v($probe)=[dict get $found $name]"
        }
        lappend op ".control" "set num_threads=1" "op"
        for {set k 0} {$k < [llength $states]} {incr k} {
            lappend op "let power_$k = -[format %.6g $vdd] * i(vdd_$k)" "print power_$k"
            foreach {pin state} [dict get $roles outputs] {
                set net [dict get $roles nets $pin]_$k
                lappend op "let level_${k}_[string tolower $pin] = v($net)" "print level_${k}_[string tolower $pin]"
            }
        }
        lappend op "quit" ".endc" ".end"
        lassign [run_text $folder op.sp "[join $op \n]\n"] text
        set found [printed $text]

        set result {}
        set lost {}
        set k 0
        foreach state $states {
            set bit [lindex $state end]
            foreach {pin output} [dict get $roles outputs] {
                set v [value_at $rows [column $wave v([dict get $roles nets $pin]_$k)] [expr {$b - 1e-12}]]
                set want [expr {[shows $output $bit] ? $vdd : 0.0}]
                if {abs($v - $want) > 0.1 * $vdd} {
                    error "char: state [state_text $roles $state] is lost in the transient: $pin at [fmt $v] V"
                }
            }
            set keeps 1
            foreach {pin output} [dict get $roles outputs] {
                set v [number_of $found level_${k}_[string tolower $pin]]
                set want [expr {[shows $output $bit] ? $vdd : 0.0}]
                if {abs($v - $want) > 0.1 * $vdd} {
                    set keeps 0
                }
            }
            set power [number_of $found power_$k]
            if {!$keeps} {
                lappend lost $state
            }
            lappend result $state $power
            incr k
        }
        return [dict create states $result lost $lost]
    }

    # One leakage instance k: its supply, sources and cell. The transient stores the bit with
    # one CLK edge (a toggle: one or two edges from its power-up state 0), then takes CLK
    # to its level and the data inputs to theirs; held gives the same levels as DC sources.
    proc state_stimulus {roles k clock levels bit mode} {
        set lines [list "VDD_$k vdd_$k 0 {vdd}"]
        set data [dict get $roles data]
        if {$mode eq "held"} {
            lappend lines "VCLK_$k clk_$k 0 {[expr {$clock ? "vdd" : "0"}]}"
            foreach pin $data level $levels {
                lappend lines "V${pin}_$k [string tolower $pin]_$k 0 {[expr {$level ? "vdd" : "0"}]}"
            }
        } else {
            set edges [expr {[dict get $roles toggle] && !$bit ? 2 : 1}]
            set clk "0 0"
            for {set e 0} {$e < $edges} {incr e} {
                append clk " [expr {1 + 2 * $e}]n 0 [expr {1 + 2 * $e}].02n {vdd}"
                if {$e < $edges - 1 || !$clock} {
                    append clk " [expr {2 + 2 * $e}]n {vdd} [expr {2 + 2 * $e}].02n 0"
                }
            }
            lappend lines "VCLK_$k clk_$k 0 PWL($clk)"
            # before the edge, levels that store the bit: the first input at the bit, the
            # others at its side levels
            if {$data ne ""} {
                set before [dict merge [dict get $roles sides [lindex $data 0]] \
                                [dict create [lindex $data 0] $bit]]
                foreach pin $data level $levels {
                    set from [expr {[dict get $before $pin] ? "vdd" : "0"}]
                    set to [expr {$level ? "vdd" : "0"}]
                    lappend lines "V${pin}_$k [string tolower $pin]_$k 0 PWL(0 {$from} 5n {$from} 5.02n {$to})"
                }
            }
        }
        set nets {}
        foreach port [dict get $roles ports] {
            set net [dict get $roles nets $port]
            if {$port in $data} {
                set net [string tolower $port]
            }
            lappend nets [expr {$net eq "0" ? "0" : "${net}_$k"}]
        }
        lappend lines "XDUT_$k [join $nets] [dict get $roles name]"
        foreach {pin output} [dict get $roles outputs] {
            lappend lines "CL${pin}_$k [dict get $roles nets $pin]_$k 0 {cl}"
        }
        if {$mode ne "held"} {
            foreach {node level} [dict get $roles start] {
                lappend lines ".ic v(xdut_$k.$node)={[expr {$level ? "vdd" : "0"}]}"
            }
        }
        return $lines
    }

    # A state as CLK=1 D=0 Q=1 (a statetable cell: CLK=1 MC=0 IQ1=1 IQ2=0 IQ3=0).
    proc state_text {roles state} {
        set words {}
        if {[dict exists $roles machine]} {
            foreach pin [list [dict get $roles clock] {*}[dict get $roles data] {*}[dict get $roles machine nodes]] \
                    level $state {
                lappend words $pin=$level
            }
            return [join $words]
        }
        foreach pin [list [dict get $roles clock] {*}[dict get $roles data] [lindex [dict get $roles outputs] 0]] \
                level $state {
            lappend words $pin=$level
        }
        return [join $words]
    }

    # Nets inside a cell's subcircuit that are not its ports.
    proc inner_nodes {netlist cell} {
        set inside 0
        set ports {}
        set nodes {}
        # continuation lines joined first
        set text [regsub -all {\n[ \t]*\+} [::kavel::rate::read_file $netlist] " "]
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            } elseif {$inside && $first eq ".ends"} {
                break
            } elseif {$inside && [string index $first 0] in {x c r m}} {
                set count [expr {[string index $first 0] eq "x" ? 4 : 2}]
                foreach net [lrange $words 1 $count] {
                    if {$net ni $ports && $net ni $nodes && $net ne "0"} {
                        lappend nodes $net
                    }
                }
            }
        }
        if {!$inside} {
            error "char: $netlist has no subcircuit $cell"
        }
        return $nodes
    }

    proc probe_name {probe} {
        return node_[string map {. _} $probe]
    }

    # Runs a deck text in folder; returns {output}. Errors as run does; a line that matches
    # one of passed is not taken as an error.
    proc run_text {folder name text {passed {}}} {
        file mkdir $folder
        set f [open [file join $folder $name] w]
        puts -nonewline $f $text
        close $f
        lassign [::kavel::rate::run_ngspice $folder $name] status output
        if {$status} {
            error "char: ngspice failed on $folder/$name: [lindex [split [string trim $output] \n] end]"
        }
        foreach line [split $output \n] {
            set known 0
            foreach pattern $passed {
                set known [expr {$known || [regexp $pattern $line]}]
            }
            if {!$known && [regexp -nocase {^\s*(error|fatal)\y|aborted|no such command|Unable to open|Timestep too small|failed} $line]} {
                error "char: ngspice on $folder/$name: [string trim $line]"
            }
        }
        return [list $output]
    }

    # Lines "name = number" of an ngspice output, as a dict; a name printed twice is refused.
    proc printed {text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
                if {[dict exists $found $name]} {
                    error "char: ngspice printed $name twice"
                }
                dict set found $name $value
            }
        }
        return $found
    }

    proc number_of {found name} {
        if {![dict exists $found $name]} {
            error "char: ngspice printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "char: ngspice printed $name = '$value', not a number"
        }
        return $value
    }

    # CLOCK RATES
    # The rate bench's searches at this corner; min_period comes from fmax.
    proc rate_context {job} {
        set folder [dict get $job folder]
        file mkdir $folder
        set log [open [file join $folder rate.txt] w]
        set context [::kavel::rate::context [dict get $job fixture] [dict get $job header] \
                         [dict get $job netlist] [file join $folder rate] \
                         [list apply {{log line} {puts $log $line; flush $log}} $log]]
        return $context
    }

    proc job_fmax {job} {
        lassign [::kavel::rate::search_fmax [rate_context $job]] figure why
        if {$figure eq ""} {
            error "char: the fmax search does not bracket: $why"
        }
        return [dict create fmax_ghz $figure]
    }

    proc job_fmin {job} {
        lassign [::kavel::rate::search_fmin [rate_context $job]] figure why
        if {$figure eq ""} {
            error "char: the fmin search does not bracket: $why"
        }
        return [dict create fmin_mhz $figure]
    }

    # The highest CLK slew at which the cell, run as the rate bench runs it but with slow
    # CLK edges (::kavel::rate::slow_clock_step), still works: the tables' last slew where
    # it passes there; otherwise the tables' slews are tried downward to the first that
    # passes, and the slew is bisected on a log scale between it and the next. No search
    # above the last slew runs, since only the Liberty's max_transition uses the figure.
    variable slew_limit_steps 4
    proc job_slew_limit {job} {
        variable slews
        variable slew_limit_steps
        set context [rate_context $job]
        set n 0
        set pass [list apply {{context slew n} {
            set folder [file join [dict get $context dir] slew_$n]
            lindex [::kavel::rate::slow_clock_step $context [::kavel::char::ramp $slew] $folder] 0
        }}]
        set high [lindex $slews end]
        if {[{*}$pass $context $high [incr n]]} {
            return [dict create passes $high fails ""]
        }
        set low ""
        foreach slew [lreverse [lrange $slews 0 end-1]] {
            if {[{*}$pass $context $slew [incr n]]} {
                set low $slew
                break
            }
            set high $slew
        }
        if {$low eq ""} {
            error "char: the cell fails at every CLK slew of the tables, down to [fmt $high] s"
        }
        for {set k 0} {$k < $slew_limit_steps} {incr k} {
            set middle [expr {sqrt($low * $high)}]
            if {[{*}$pass $context $middle [incr n]]} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [dict create passes $low fails $high]
    }

    # JOBS
    proc run_job {job} {
        set kind [dict get $job kind]
        if {[info procs ::kavel::char::job_$kind] eq ""} {
            error "char: no job kind '$kind'"
        }
        return [job_$kind $job]
    }
}
