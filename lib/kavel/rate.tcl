namespace eval ::kavel::rate {
    # CLOCK AND RUN
    variable ramp 33.3e-12      ;# 0-100% ramp of a 20 ps 20%-80% edge
    variable ramp_pieces 4      ;# straight pieces of each clock ramp, each a breakpoint
    variable cycles 10          ;# CLK edges of one step, unless the fixture sets edges
    variable settle 2           ;# first edges, not judged: the start state is free
    variable strobe_lead 1e-12  ;# strobe this long before the next edge starts
    variable band {0.2 0.8}     ;# an output level is right below 20% or above 80% of vdd
    variable points 50          ;# largest time step: the period over this,
    variable step_cap 10e-9     ;# and never above this
    variable options {method=gear}  ;# .option line of every step

    # SEARCHES
    variable fmax_ends {1e9 10e9}
    variable fmax_steps 8
    variable fmin_ends {0.1e6 10e6}
    variable fmin_steps 6

    variable ngspice ngspice

    # fixture: cell, nets (port -> net), outputs (nets judged), loads (F on every output
    # net), start (.ic nodes), check (a proc that judges the levels of the outputs),
    # optionally edges (active CLK edges simulated) and sources (SPICE lines of both
    # searches), and for the fmin search optionally fmin_nets and fmin_sources (SPICE lines
    # that replace sources). A flop's fixture may add slow_nets, slow_sources and
    # slow_levels (output net -> the cycle of its levels after each edge) for a slow-clock
    # run with its data from those sources. A composite's fixture gives a pattern instead of
    # start, check and sources (see PATTERN below), its edges, and optionally start_nodes
    # (storage net of the cell -> node of the deck, for a netlist that is not flat).

    proc edge_time {period k} {
        variable ramp
        return [expr {$period / 2.0 + ($k - 1) * $period}]
    }

    proc stop_time {period edges} {
        variable ramp
        return [expr {[edge_time $period [expr {$edges + 1}]] + $ramp}]
    }

    # The active CLK edges a step of the fixture simulates.
    proc edge_count {fixture} {
        variable cycles
        if {[dict exists $fixture edges]} {
            return [dict get $fixture edges]
        }
        return $cycles
    }

    # The clock as PWL points: high from per/2, a period apart, each ramp in ramp_pieces
    # pieces up to tstop. Each corner is a breakpoint, so ngspice takes time points inside
    # every edge; with a PULSE it stepped over a whole ramp at slow rates (a 10 ns step) and
    # a dynamic node of the 4/5 came out wrong in one run of two 0.04% apart.
    proc clock_pwl {period tstop} {
        variable ramp
        variable ramp_pieces
        set points [list 0 0]
        for {set k 1} {1} {incr k} {
            set rise [edge_time $period $k]
            if {$rise >= $tstop} {
                break
            }
            foreach {start from to} [list $rise 0 1 [expr {$rise + $period / 2.0}] 1 0] {
                if {$start >= $tstop} {
                    break
                }
                for {set i 0} {$i <= $ramp_pieces} {incr i} {
                    set share [expr {double($i) / $ramp_pieces}]
                    set level [expr {$from + ($to - $from) * $share}]
                    lappend points [format %.10g [expr {$start + $share * $ramp}]] \
                        "{[format %.4g $level]*vdd}"
                }
            }
        }
        return "PWL([join $points])"
    }

    # DECK
    proc deck {fixture header netlist period {mode fmax}} {
        variable ramp
        if {$period < 2.0 * $ramp} {
            error "rate: a period of [format %.4g $period] s is shorter than two clock ramps"
        }
        set cell [dict get $fixture cell]
        set nets [dict get $fixture nets]
        set sources {}
        if {[dict exists $fixture sources]} {
            set sources [dict get $fixture sources]
        }
        if {$mode eq "fmin" && [dict exists $fixture fmin_nets]} {
            set nets [dict get $fixture fmin_nets]
            set sources [dict get $fixture fmin_sources]
        }
        set ports {}
        foreach port [dict get $fixture ports] {
            if {![dict exists $nets $port]} {
                error "rate: the fixture of $cell leaves port $port unconnected"
            }
            lappend ports [dict get $nets $port]
        }
        set tstop [stop_time $period [edge_count $fixture]]
        variable points
        variable options
        variable step_cap
        set tmax [expr {min($period / double($points), $step_cap)}]
        set lines [list "* rate step of $cell, period [format %.6g $period] s" \
                       ".include $header" ".include $netlist" \
                       ".param per=$period cl=0 ramp=$ramp" "" \
                       "* SUPPLIES AND CLOCK" \
                       "VDD vdd 0 {vdd}" \
                       "VCK clk 0 [clock_pwl $period $tstop]" \
                       {*}[split [string trim $sources] \n] "" \
                       "* CELL AND LOADS" \
                       "XDUT [join $ports] $cell"]
        set i 0
        foreach net [dict get $fixture outputs] {
            lappend lines "CL[incr i] $net 0 {cl}"
        }
        if {$options ne ""} {
            lappend lines ".option $options"
        }
        foreach {node volts} [dict get $fixture start] {
            lappend lines ".ic v($node)=$volts"
        }
        set saved [list v(clk)]
        foreach net [dict get $fixture outputs] {
            lappend saved v($net)
        }
        lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
        set i 0
        foreach load [dict get $fixture loads] {
            lappend lines "alterparam cl=$load" "reset" \
                "tran [format %.6g $tmax] [format %.10g $tstop] 0 [format %.6g $tmax]" \
                "wrdata wave_$i.txt [join $saved]" "destroy all"
            incr i
        }
        lappend lines "quit" ".endc" ".end"
        return [join $lines \n]\n
    }

    # WAVEFORMS
    # Reads a wrdata file written with wr_singlescale and wr_vecnames; returns a dict with
    # names and rows. Anything else in the file is refused.
    proc read_wave {file names} {
        if {![file readable $file]} {
            error "rate: no waveform file $file"
        }
        set f [open $file r]
        set text [read $f]
        close $f
        set lines [split [string trim $text] \n]
        if {[llength $lines] < 3} {
            error "rate: $file holds no waveform"
        }
        set header [regexp -all -inline {\S+} [lindex $lines 0]]
        set want [list time {*}$names]
        if {$header ne $want} {
            error "rate: $file has columns '$header', not '$want'"
        }
        set rows {}
        set last -1
        set n 1
        foreach line [lrange $lines 1 end] {
            incr n
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $want]} {
                error "rate: $file line $n has [llength $fields] fields, not [llength $want]"
            }
            foreach x $fields {
                if {![string is double -strict $x]} {
                    error "rate: $file line $n: '$x' is not a number"
                }
            }
            set t [lindex $fields 0]
            if {$t < $last} {
                error "rate: $file line $n: time runs backwards"
            }
            set last $t
            lappend rows $fields
        }
        return [dict create names $want rows $rows]
    }

    # Value of column c at time t, by linear interpolation between samples.
    proc value_at {rows c t} {
        set prev {}
        foreach row $rows {
            set tr [lindex $row 0]
            if {$tr >= $t} {
                if {$prev eq "" || $tr == $t} {
                    return [lindex $row $c]
                }
                lassign [list [lindex $prev 0] [lindex $prev $c]] t0 v0
                set v1 [lindex $row $c]
                return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($tr - $t0)}]
            }
            set prev $row
        }
        error "rate: the waveform ends at [lindex $prev 0] s, before [format %.6g $t] s"
    }

    # One output over one cycle, from the active edge at a to the strobe at b; f is the
    # falling-edge strobe ("" in the fmax search). Returns {level ""} or {"" reason}.
    proc judge_window {rows c vdd a b f} {
        variable band
        lassign $band low high
        set vlow [expr {$low * $vdd}]
        set vhigh [expr {$high * $vdd}]
        set vb [value_at $rows $c $b]
        if {$vb >= $vhigh} {
            set level 1
        } elseif {$vb <= $vlow} {
            set level 0
        } else {
            return [list "" "at [fmt $vb] V at the strobe, between its bands"]
        }
        set points [list [list $a [value_at $rows $c $a]]]
        foreach row $rows {
            set t [lindex $row 0]
            if {$t > $a && $t < $b} {
                lappend points [list $t [lindex $row $c]]
            }
        }
        lappend points [list $b $vb]
        set inside 0
        set prev {}
        foreach point $points {
            lassign $point t v
            set ok [expr {$level ? $v >= $vhigh : $v <= $vlow}]
            if {!$inside && $ok} {
                set inside 1
                if {$prev eq ""} {
                    set tin $t
                } else {
                    lassign $prev t0 v0
                    set edge [expr {$level ? $vhigh : $vlow}]
                    set tin [expr {$t0 + ($t - $t0) * ($edge - $v0) / ($v - $v0)}]
                }
            } elseif {$inside && !$ok} {
                return [list "" "is $level at the strobe but left that band at [fmt $t] s ([fmt $v] V)"]
            }
            set prev $point
        }
        if {$f ne "" && $tin > $f} {
            return [list "" "not in its band at the falling edge ([fmt $tin] s > [fmt $f] s)"]
        }
        return [list $level ""]
    }

    proc fmt {x} {
        return [format %.4g $x]
    }

    # Levels of every output after each judged edge; mode fmin adds the falling-edge strobe.
    # Only the edges whose strobe lies before tend are judged. Returns {levels ""} or
    # {"" reason}. An output that leaves its band names that edge, unless the check finds
    # a wrong level at an earlier edge.
    proc judge {wave fixture period vdd mode {tend ""}} {
        variable settle
        variable strobe_lead
        variable ramp
        set rows [dict get $wave rows]
        set columns {}
        set levels {}
        foreach net [dict get $fixture outputs] {
            set c [lsearch -exact [dict get $wave names] v($net)]
            if {$c < 0} {
                error "rate: the waveform has no column v($net)"
            }
            dict set columns $net $c
            dict set levels $net {}
        }
        for {set k [expr {$settle + 1}]} {$k <= [edge_count $fixture]} {incr k} {
            set a [edge_time $period $k]
            set b [expr {[edge_time $period [expr {$k + 1}]] - $strobe_lead}]
            if {$tend ne "" && $b > $tend} {
                break
            }
            set f [expr {$mode eq "fmin" ? $a + $period / 2.0 + $ramp / 2.0 : ""}]
            set judged {}
            dict for {net c} $columns {
                lassign [judge_window $rows $c $vdd $a $b $f] level why
                if {$level eq ""} {
                    set earlier [{*}[dict get $fixture check] $levels]
                    if {$earlier ne ""} {
                        return [list "" $earlier]
                    }
                    return [list "" "$net after edge $k: $why"]
                }
                dict set judged $net $level
            }
            dict for {net level} $judged {
                dict lappend levels $net $level
            }
        }
        set why [{*}[dict get $fixture check] $levels]
        if {$why ne ""} {
            return [list "" $why]
        }
        return [list $levels ""]
    }

    # STEP
    # One period at every load, in its own folder. Returns {pass reason}; a run that
    # cannot be judged (ngspice dies, prints an error, writes no or a garbled waveform)
    # raises an error.
    proc step {context period mode folder} {
        set fixture [dict get $context fixture]
        file delete -force $folder
        file mkdir $folder
        set f [open [file join $folder rate.sp] w]
        puts -nonewline $f [deck $fixture [dict get $context header] [dict get $context netlist] \
                                $period $mode]
        close $f
        lassign [run_ngspice $folder rate.sp] status text
        # an .ic on a node the netlist lacks is only a warning, and the run would start from
        # a state nobody set
        set wrong {^\s*(error|fatal)\y|aborted|no such command|Unable to open}
        append wrong {|IC on non-existent node}
        if {$status} {
            set lines [split [string trim $text] \n]
            set first [lsearch -regexp -nocase -inline $lines $wrong]
            set shown [expr {$first ne "" ? $first : [lindex $lines end]}]
            error "rate: ngspice failed in $folder: [string trim $shown]"
        }
        set stopped 0
        foreach line [split $text \n] {
            if {[regexp {Timestep too small} $line]} {
                set stopped 1
            } elseif {$stopped && [regexp {^\s*tran simulation\(s\) aborted\s*$} $line]} {
                continue
            } elseif {[regexp -nocase $wrong $line]} {
                error "rate: ngspice in $folder: [string trim $line]"
            }
        }
        set names [list v(clk)]
        foreach net [dict get $fixture outputs] {
            lappend names v($net)
        }
        set i 0
        foreach load [dict get $fixture loads] {
            set wave [read_wave [file join $folder wave_$i.txt] $names]
            set tend [lindex [dict get $wave rows] end 0]
            set complete [expr {$tend >= [stop_time $period [edge_count $fixture]] * (1 - 1e-6)}]
            lassign [judge $wave $fixture $period [dict get $context vdd] $mode \
                         [expr {$complete ? "" : $tend}]] levels why
            if {$levels eq ""} {
                set note [expr {$complete ? "" : " (ngspice stopped at [fmt $tend] s)"}]
                return [list 0 "load [fmt $load] F: $why$note"]
            }
            # A run that stopped short and showed no wrong level so far decides nothing.
            if {!$complete} {
                error "rate: ngspice stopped at [fmt $tend] s in $folder, before any level was wrong"
            }
            incr i
        }
        if {$stopped} {
            error "rate: ngspice reported a time step too small in $folder, yet every run ended"
        }
        return [list 1 ""]
    }

    # SLOW CLOCK
    # One step with each CLK ramp (0-100%) edge seconds long and a period of 2 ns and four
    # ramps: where the fixture gives slow_nets, first with its data from slow_sources and
    # its outputs judged against slow_levels, then as in the fmax search. The largest time
    # step is a twentieth of the ramp: with the bench's own step (a fiftieth of the period)
    # the 4/5 failed at a 1 ns slew where 50, 20 and 5 ps steps all had it working.
    # Returns {pass reason}.
    proc slow_clock_step {context edge folder} {
        variable ramp
        variable step_cap
        set runs {}
        set fixture [dict get $context fixture]
        if {[dict exists $fixture slow_nets]} {
            set expect {}
            set edges [edge_count $fixture]
            dict for {net cycle} [dict get $fixture slow_levels] {
                set levels {}
                for {set k 0} {$k < $edges} {incr k} {
                    lappend levels [lindex $cycle [expr {$k % [llength $cycle]}]]
                }
                dict set expect $net $levels
            }
            dict set fixture nets [dict get $fixture slow_nets]
            dict set fixture sources [dict get $fixture slow_sources]
            dict set fixture check [list ::kavel::rate::fixture::sequence $expect]
            lappend runs data [dict replace $context fixture $fixture]
        }
        lappend runs fmax $context
        set kept [list $ramp $step_cap]
        set ramp $edge
        set step_cap [expr {$edge / 20.0}]
        ::try {
            foreach {name run} $runs {
                lassign [step $run [slow_clock_period $edge] fmax [file join $folder $name]] pass why
                if {!$pass} {
                    return [list 0 [expr {$name eq "data" ? "data from its source, $why" : $why}]]
                }
            }
            return [list 1 ""]
        } finally {
            lassign $kept ramp step_cap
        }
    }

    proc slow_clock_period {edge} {
        return [expr {2e-9 + 4 * $edge}]
    }

    # NGSPICE
    # Runs ngspice on deck in folder, beside the kit's .spiceinit; the output goes to
    # folder/DECK.log. Returns {status output}, status non-zero where ngspice failed.
    proc run_ngspice {folder deck} {
        variable ngspice
        file copy -force [file join [::kavel::kit::dir] libs.tech ngspice .spiceinit] $folder
        set log [file join $folder [file rootname $deck].log]
        set cmd [list env PDK_ROOT=[::kavel::kit::root] PDK=ihp-sg13g2 {*}$ngspice -b $deck]
        set pwd [pwd]
        cd $folder
        set status [catch {exec {*}$cmd > $log 2>@1}]
        cd $pwd
        return [list $status [read_file $log]]
    }

    # A corner header as signoff writes one: the 1.2 V device models at the process
    # corner, the temperature and vdd.
    proc write_header {file process vdd temp} {
        set models [file join [::kavel::kit::dir] libs.tech ngspice models cornerMOSlv.lib]
        set f [open $file w]
        puts $f ".lib $models mos_$process"
        puts $f ".temp $temp"
        puts $f ".param vdd=$vdd"
        close $f
        return $file
    }

    proc read_file {file} {
        set f [open $file r]
        set text [read $f]
        close $f
        return $text
    }

    # SEARCHES
    # Each returns {figure why}; figure is "" when the ends do not bracket the limit.
    proc try {context name freq n {mode ""}} {
        if {$mode eq ""} {
            set mode $name
        }
        set period [expr {1.0 / $freq}]
        set folder [file join [dict get $context dir] [format %s_%02d $name $n]]
        lassign [step $context $period $mode $folder] pass why
        set line [format "%s step %d: %.6g MHz %s" $name $n [expr {$freq / 1e6}] \
                      [expr {$pass ? "passes" : "fails ($why)"}]]
        {*}[dict get $context report] $line
        return $pass
    }

    proc search_fmax {context} {
        variable fmax_ends
        variable fmax_steps
        lassign $fmax_ends low high
        set n 0
        if {![try $context fmax $low [incr n]]} {
            return [list "" "fails at the lower end, [fmt [expr {$low / 1e9}]] GHz"]
        }
        if {[try $context fmax $high [incr n]]} {
            return [list "" "passes at the upper end, [fmt [expr {$high / 1e9}]] GHz"]
        }
        for {set i 0} {$i < $fmax_steps} {incr i} {
            set mid [expr {($low + $high) / 2.0}]
            if {[try $context fmax $mid [incr n]]} {
                set low $mid
            } else {
                set high $mid
            }
        }
        # the highest rate that passed, rounded down
        return [list [format %.3f [expr {floor($low / 1e6) / 1e3}]] ""]
    }

    proc search_fmin {context} {
        variable fmin_ends
        variable fmin_steps
        lassign $fmin_ends low high
        set n 0
        if {[try $context fmin $low [incr n]]} {
            return [list [format %.3g [expr {$low / 1e6}]] ""]
        }
        if {![try $context fmin $high [incr n]]} {
            return [list "" "fails at the upper end, [fmt [expr {$high / 1e6}]] MHz"]
        }
        for {set i 0} {$i < $fmin_steps} {incr i} {
            set mid [expr {sqrt($low * $high)}]
            if {[try $context fmin $mid [incr n]]} {
                set high $mid
            } else {
                set low $mid
            }
        }
        # the lowest rate that passed, rounded up at three digits
        set exponent [expr {int(floor(log10($high / 1e6))) - 2}]
        set unit [expr {pow(10, $exponent)}]
        return [list [format %.3g [expr {ceil($high / 1e6 / $unit - 1e-9) * $unit}]] ""]
    }

    # Rates on a log grid strictly between low and high, each in the mode of the search
    # whose range holds it. Returns the lowest rate that fails, or "" when all pass.
    variable gap_points 8
    proc gaps {context low high} {
        variable gap_points
        variable fmin_ends
        set n 0
        for {set i 1} {$i <= $gap_points} {incr i} {
            set freq [expr {$low * pow($high / $low, $i / double($gap_points + 1))}]
            set mode [expr {$freq <= [lindex $fmin_ends 1] ? "fmin" : "fmax"}]
            if {![try $context gap_$mode $freq [incr n] $mode]} {
                return $freq
            }
        }
        return ""
    }

    # The bench's printed lines: "fmax_ghz = F" and "fmin_mhz = F", or a line saying why
    # a figure is missing. A rate between the two limits that fails withholds both.
    proc figures {context searches} {
        set found {}
        foreach search {fmax fmin} {
            if {$searches in [list $search both]} {
                dict set found $search [search_$search $context]
            }
        }
        if {$searches eq "both" && [lindex [dict get $found fmax] 0] ne "" \
                && [lindex [dict get $found fmin] 0] ne ""} {
            set low [expr {[lindex [dict get $found fmin] 0] * 1e6}]
            set high [expr {[lindex [dict get $found fmax] 0] * 1e9}]
            set gap [gaps $context $low $high]
            if {$gap ne ""} {
                set why "fails at [fmt [expr {$gap / 1e6}]] MHz, between the two limits"
                dict set found fmax [list "" $why]
                dict set found fmin [list "" $why]
            }
        }
        set lines {}
        foreach {search unit} {fmax ghz fmin mhz} {
            if {[dict exists $found $search]} {
                lassign [dict get $found $search] figure why
                if {$figure eq ""} {
                    lappend lines "${search}_$unit not bracketed: $why"
                } else {
                    lappend lines "${search}_$unit = $figure"
                }
            }
        }
        return $lines
    }

    # CONTEXT
    # The bench's inputs: the fixture file, the header and netlist to include, the run
    # folder. vdd is read from the header's .param line.
    proc context {fixture_file header netlist dir {report puts}} {
        foreach path [list $fixture_file $header $netlist] {
            if {![file readable $path]} {
                error "rate: cannot read $path"
            }
        }
        set fixture [load_fixture $fixture_file]
        set vdd ""
        foreach line [split [read_file $header] \n] {
            if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $line -> value]} {
                set vdd $value
            }
        }
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "rate: $header sets no .param vdd"
        }
        file mkdir $dir
        return [dict create fixture $fixture header [file normalize $header] \
                    netlist [file normalize $netlist] dir [file normalize $dir] vdd $vdd \
                    report $report]
    }

    # CHECKS
    namespace eval fixture {}
    # Q changes at every judged edge, and Q_N is its complement: the divide-by-2 that every
    # flop's fmax fixture builds, and the toggle cell.
    proc ::kavel::rate::fixture::toggle {levels} {
        set q [dict get $levels q]
        set qn [dict get $levels qn]
        set k 0
        foreach a $q b $qn {
            if {$a == $b} {
                return "Q and Q_N are both $a at judged edge [expr {$k + 1}]"
            }
            if {$k > 0 && $a == [lindex $q [expr {$k - 1}]]} {
                return "Q stays $a at judged edge [expr {$k + 1}]"
            }
            incr k
        }
        return ""
    }

    # Every output at the level the fixture expects after each judged edge: expect gives,
    # for each output net, its levels after edges 1, 2 and so on. The first wrong edge over
    # all outputs is named.
    proc ::kavel::rate::fixture::sequence {expect levels} {
        set first ""
        foreach net [dict keys $expect] {
            if {![dict exists $levels $net]} {
                error "rate: the levels hold no output $net"
            }
        }
        dict for {net list} $levels {
            if {![dict exists $expect $net]} {
                error "rate: no level is expected of output $net"
            }
            set want [dict get $expect $net]
            set k $::kavel::rate::settle
            foreach level $list {
                incr k
                if {$level ni {0 1}} {
                    error "rate: $net has '$level' after edge $k, not 0 or 1"
                }
                if {$k > [llength $want]} {
                    error "rate: $net has a level after edge $k, beyond the\
                           [llength $want] edges expected"
                }
                set right [lindex $want [expr {$k - 1}]]
                if {$level != $right} {
                    if {$first eq "" || $k < [lindex $first 0]} {
                        set first [list $k $net $level $right]
                    }
                    break
                }
            }
        }
        if {$first ne ""} {
            lassign $first k net level right
            return "$net is $level after edge $k, not $right"
        }
        return ""
    }

    # PATTERN
    # A composite is clocked from its function's start state with one input driven by a
    # pattern, {input {levels}}: before each deciding edge (an edge whose next state depends
    # on the input and changes how many edges the machine takes back to its start state)
    # the input takes the pattern's next level. It changes at the CLK falling edge half a
    # period before, so the input's setup is half a period; before the first deciding edge
    # it holds the pattern's last level, so the first deciding edge already sees a change
    # when the pattern is periodic. The expected levels after every edge come from the
    # cell's state machine.

    # Edges from state to reference with the inputs held; "" when it is never reached.
    proc distance {machine state inputs reference} {
        set limit [expr {1 << [llength [dict get $machine nodes]]}]
        for {set k 0} {$k <= $limit} {incr k} {
            if {$state eq $reference} {
                return $k
            }
            set state [::kavel::compose::step $machine $state $inputs]
        }
        return ""
    }

    # Whether the input's level at the edge from state decides the count back to reference,
    # with the input held at either level afterwards.
    proc deciding {machine state input reference} {
        foreach held {0 1} {
            set counts {}
            foreach level {0 1} {
                set after [::kavel::compose::step $machine $state [dict create $input $level]]
                lappend counts [distance $machine $after [dict create $input $held] $reference]
            }
            if {[lindex $counts 0] ne [lindex $counts 1]} {
                return 1
            }
        }
        return 0
    }

    # The machine over edges 1 to edges from start with input driven by pattern. Returns a
    # dict: deciding (the deciding edges), levels (the input's level at each edge) and
    # states (the state after each edge).
    proc pattern_run {machine input pattern start edges} {
        set start [lmap level $start {expr {$level}}]
        set level [lindex $pattern end]
        set next 0
        set state $start
        set deciding {}
        set levels {}
        set states {}
        for {set k 1} {$k <= $edges} {incr k} {
            if {[deciding $machine $state $input $start]} {
                lappend deciding $k
                set level [lindex $pattern [expr {$next % [llength $pattern]}]]
                incr next
            }
            lappend levels $level
            set state [::kavel::compose::step $machine $state [dict create $input $level]]
            lappend states $state
        }
        return [dict create deciding $deciding levels $levels states $states]
    }

    # The input's source: a PWL over the deck's per, ramp and vdd that changes where the
    # run's levels change.
    proc pattern_source {input net run pattern} {
        set volts {0 0 1 {{vdd}}}
        set previous [lindex $pattern end]
        set points [list 0 [dict get $volts $previous]]
        set k 0
        foreach level [dict get $run levels] {
            incr k
            if {$level != $previous} {
                set t [expr {$k - 1}]
                lappend points "{$t*per}" [dict get $volts $previous] \
                    "{$t*per+ramp}" [dict get $volts $level]
                set previous $level
            }
        }
        return "V$input $net 0 PWL([join $points])"
    }

    # A composite's fixture completed from its pattern: sources, start, check (sequence)
    # with expect (output net -> levels after each edge) and deciding.
    proc expand_pattern {file fixture cell} {
        set name [dict get $cell name]
        foreach key {start check sources fmin_nets fmin_sources slow_nets slow_sources slow_levels} {
            if {[dict exists $fixture $key]} {
                error "rate: $file sets '$key', which its pattern gives"
            }
        }
        if {![dict exists $fixture edges]} {
            error "rate: $file sets no 'edges', which a pattern needs"
        }
        set edges [dict get $fixture edges]
        set machine [::kavel::compose::machine $cell]
        set pattern [dict get $fixture pattern]
        if {[llength $pattern] != 2} {
            error "rate: $file: the pattern '$pattern' is not {input {levels}}"
        }
        lassign $pattern input levels
        if {$input ni [dict get $machine inputs]} {
            error "rate: $file: the pattern drives $input, which is no data input of $name\
                   ([dict get $machine inputs])"
        }
        foreach other [dict get $machine inputs] {
            if {$other ne $input} {
                error "rate: $file: the pattern drives $input only, and $name has input $other too"
            }
        }
        if {![llength $levels]} {
            error "rate: $file: the pattern of $input has no level"
        }
        foreach level $levels {
            if {$level ni {0 1}} {
                error "rate: $file: the pattern of $input holds '$level', not 0 or 1"
            }
        }
        set nets [dict get $fixture nets]
        if {![dict exists $nets $input] || [dict get $nets $input] in {vdd 0}} {
            error "rate: $file: $input must be on a net of its own for the pattern's source"
        }
        set function [dict get $cell function]
        if {![dict exists $function start]} {
            error "rate: $name has no start state in its function"
        }
        set start [dict get $function start]
        set run [pattern_run $machine $input $levels $start $edges]

        # one whole pattern after the first deciding edge
        set deciding [dict get $run deciding]
        if {[llength $deciding] < [llength $levels] + 1} {
            error "rate: $file: $edges edges hold [llength $deciding] deciding edges of $input,\
                       and one whole pattern after the first needs [expr {[llength $levels] + 1}]"
        }

        dict set fixture sources [pattern_source $input [dict get $nets $input] $run $levels]

        # .ic lines of the storage nets; the deck's instance is XDUT
        set nodes {}
        if {[dict exists $fixture start_nodes]} {
            set nodes [dict get $fixture start_nodes]
        }
        set ic {}
        dict for {net level} [::kavel::compose::start_nets $cell $start] {
            set node xdut.$net
            if {[dict size $nodes]} {
                if {![dict exists $nodes $net]} {
                    error "rate: $file: start_nodes names no node for $net"
                }
                set node [dict get $nodes $net]
            }
            lappend ic $node [expr {$level ? "{vdd}" : 0}]
        }
        dict set fixture start $ic

        # expected levels of every judged output
        set expect {}
        foreach out [dict get $fixture outputs] {
            set ports {}
            dict for {port net} $nets {
                if {$net eq $out && [dict exists $machine outputs $port]} {
                    lappend ports $port
                }
            }
            if {[llength $ports] != 1} {
                error "rate: $file: output net $out is on [llength $ports] outputs of $name,\
                       not one"
            }
            set list {}
            foreach state [dict get $run states] {
                lappend list [dict get [::kavel::compose::shown $machine $state] [lindex $ports 0]]
            }
            dict set expect $out $list
        }
        dict set fixture expect $expect
        dict set fixture deciding $deciding
        dict set fixture check [list ::kavel::rate::fixture::sequence $expect]
        return $fixture
    }

    # A fixture file sets fixture (a dict); its check key names toggle or a proc the file
    # defines, or its pattern gives the check.
    proc load_fixture {file} {
        variable settle
        # declared but unset, so that the file's set lands here and a file that sets
        # nothing keeps no fixture of an earlier one
        unset -nocomplain ::kavel::rate::fixture::fixture
        namespace eval ::kavel::rate::fixture {variable fixture}
        namespace eval ::kavel::rate::fixture [list source $file]
        if {![info exists ::kavel::rate::fixture::fixture]} {
            error "rate: $file sets no fixture"
        }
        set fixture $::kavel::rate::fixture::fixture
        set keys {cell nets outputs loads}
        if {![dict exists $fixture pattern]} {
            lappend keys start check
        }
        foreach key $keys {
            if {![dict exists $fixture $key]} {
                error "rate: $file sets no '$key'"
            }
        }
        foreach {a b} {fmin_nets fmin_sources slow_nets slow_sources slow_nets slow_levels} {
            if {[dict exists $fixture $a] != [dict exists $fixture $b]} {
                error "rate: $file sets one of '$a' and '$b' without the other"
            }
        }
        if {[dict exists $fixture slow_levels]} {
            set outputs [dict get $fixture outputs]
            set levels [dict get $fixture slow_levels]
            if {[lsort [dict keys $levels]] ne [lsort $outputs]} {
                error "rate: $file gives slow_levels of '[dict keys $levels]', not of its outputs '$outputs'"
            }
            dict for {net cycle} $levels {
                if {![llength $cycle] || [lsearch -not -regexp $cycle {^[01]$}] >= 0} {
                    error "rate: $file: the slow_levels of $net are '$cycle', not a cycle of 0 and 1"
                }
            }
        }
        if {[dict exists $fixture edges]} {
            set edges [dict get $fixture edges]
            if {![regexp {^[1-9][0-9]*$} $edges] || $edges <= $settle} {
                error "rate: $file: edges '$edges' is not a whole number above the $settle edges left unjudged"
            }
        }
        set cell [dict get $fixture cell]
        set source [file join [file dirname [file dirname [file normalize $file]]] cells $cell.tcl]
        set celldict [::kavel::cell::load $source]
        set ports {}
        foreach port [dict get $celldict ports] {
            lappend ports [lindex $port 0]
        }
        dict set fixture ports $ports
        if {[dict exists $fixture pattern]} {
            return [expand_pattern $file $fixture $celldict]
        }
        set check ::kavel::rate::fixture::[dict get $fixture check]
        if {[info procs $check] eq ""} {
            error "rate: $file names the check '[dict get $fixture check]', which neither it nor the rate package defines"
        }
        dict set fixture check [list $check]
        return $fixture
    }
}
