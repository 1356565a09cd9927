namespace eval ::kavel::rate {
    # CLOCK AND RUN
    variable ramp 33.3e-12      ;# 0-100% ramp of a 20 ps 20%-80% edge
    variable cycles 10          ;# active CLK edges simulated in one step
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
    # net), start (.ic nodes), check (a proc that judges the levels of the outputs), and
    # for the fmin search optionally fmin_nets and fmin_sources (SPICE lines)

    proc edge_time {period k} {
        variable ramp
        return [expr {$period / 2.0 + ($k - 1) * $period}]
    }

    proc stop_time {period} {
        variable cycles
        variable ramp
        return [expr {[edge_time $period [expr {$cycles + 1}]] + $ramp}]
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
        set tstop [stop_time $period]
        variable points
        variable options
        variable step_cap
        set tmax [expr {min($period / double($points), $step_cap)}]
        set lines [list "* rate step of $cell, period [format %.6g $period] s" \
                       ".include $header" ".include $netlist" \
                       ".param per=$period cl=0 ramp=$ramp" "" \
                       "* SUPPLIES AND CLOCK" \
                       "VDD vdd 0 {vdd}" \
                       "VCK clk 0 PULSE(0 {vdd} {per/2} {ramp} {ramp} {per/2-ramp} {per})" \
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
    # {"" reason}.
    proc judge {wave fixture period vdd mode {tend ""}} {
        variable cycles
        variable settle
        variable strobe_lead
        variable ramp
        set rows [dict get $wave rows]
        set levels {}
        foreach net [dict get $fixture outputs] {
            set c [lsearch -exact [dict get $wave names] v($net)]
            if {$c < 0} {
                error "rate: the waveform has no column v($net)"
            }
            set list {}
            for {set k [expr {$settle + 1}]} {$k <= $cycles} {incr k} {
                set a [edge_time $period $k]
                set b [expr {[edge_time $period [expr {$k + 1}]] - $strobe_lead}]
                if {$tend ne "" && $b > $tend} {
                    break
                }
                set f [expr {$mode eq "fmin" ? $a + $period / 2.0 + $ramp / 2.0 : ""}]
                lassign [judge_window $rows $c $vdd $a $b $f] level why
                if {$level eq ""} {
                    return [list "" "$net after edge $k: $why"]
                }
                lappend list $level
            }
            dict set levels $net $list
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
        if {$status} {
            error "rate: ngspice failed in $folder: [lindex [split [string trim $text] \n] end]"
        }
        set stopped 0
        foreach line [split $text \n] {
            if {[regexp {Timestep too small} $line]} {
                set stopped 1
            } elseif {$stopped && [regexp {^\s*tran simulation\(s\) aborted\s*$} $line]} {
                continue
            } elseif {[regexp -nocase {^\s*(error|fatal)\y|aborted|no such command|Unable to open} $line]} {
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
            set complete [expr {$tend >= [stop_time $period] * (1 - 1e-6)}]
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

    # A fixture file sets fixture (a dict); its check key names toggle or a proc the file
    # defines.
    proc load_fixture {file} {
        namespace eval ::kavel::rate::fixture [list source $file]
        if {![info exists ::kavel::rate::fixture::fixture]} {
            error "rate: $file sets no fixture"
        }
        set fixture $::kavel::rate::fixture::fixture
        foreach key {cell nets outputs loads start check} {
            if {![dict exists $fixture $key]} {
                error "rate: $file sets no '$key'"
            }
        }
        set cell [dict get $fixture cell]
        set source [file join [file dirname [file dirname [file normalize $file]]] cells $cell.tcl]
        set ports {}
        foreach port [dict get [::kavel::cell::load $source] ports] {
            lappend ports [lindex $port 0]
        }
        dict set fixture ports $ports
        set check ::kavel::rate::fixture::[dict get $fixture check]
        if {[info procs $check] eq ""} {
            error "rate: $file names the check '[dict get $fixture check]', which neither it nor the rate package defines"
        }
        dict set fixture check [list $check]
        return $fixture
    }
}
