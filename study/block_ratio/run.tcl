namespace eval ::kavel::block_ratio {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    lappend ::auto_path [file join $root lib]
    package require kavel::rate

    variable usage {usage: tclsh study/block_ratio/run.tcl ?-netlist FILE? ?-p P? ?-corner typ|slow|both? ?-start sy|s? ?-dir DIR? ?-edges N?}

    # CORNERS
    # The locked corners with the binding rate of each block ratio row.
    variable corners {
        typ  {name typ_1p20V_25C process tt vdd 1.2 temp 25 rate 2.5e9}
        slow {name slow_1p08V_125C process ss vdd 1.08 temp 125 rate 1.5e9}
    }

    # BLOCK
    variable cell kv_presc64_79
    variable ports {CLK EN OUT P[0] P[1] P[2] P[3] VDD VSS}
    variable start_nodes {xdiv45_x1_s xdiv45_x2_s xdiv45_x3_s xcnt1_s xcnt2_s xcnt3_s xcnt4_s
        xmcreg_s xret1_s xret2_s}
    # A TSPC stage whose clock is high drives s from y, so its s holds high only with y low.
    # The 4/5's Q (clock of cnt1, mcreg and ret1) and each counter stage's Q_N are high at the
    # start, so y of those stages starts low too; with s alone they lose state 0 at once.
    # Start s sets s only, as signoff's start does.
    variable held_low {xcnt1_y xcnt2_y xcnt3_y xcnt4_y xmcreg_y xret1_y}
    variable mc_net mc
    variable base 64
    variable out_edges 3        ;# rising OUT edges simulated, two whole periods between them
    # The first OUT edge comes at most one output period plus the retimer's lag after the
    # start: one 4/5 cycle (5 input periods at most) for ret1 and one input period for ret2.
    variable lag 6
    variable time_tool /usr/bin/time

    proc fail {message} {
        return -code error -errorcode {KAVEL BLOCK_RATIO} $message
    }

    proc read_text {file} {
        if {[catch {open $file r} f]} {
            fail "cannot read $file"
        }
        set text [read $f]
        close $f
        return $text
    }

    proc write_text {file text} {
        set f [open $file w]
        puts -nonewline $f $text
        close $f
    }

    proc ratio_of {p} {
        variable base
        return [expr {$base + $p}]
    }

    # Input periods simulated: out_edges periods and the first edge's lag.
    proc edges_of {p} {
        variable out_edges
        variable lag
        return [expr {$out_edges * [ratio_of $p] + $lag}]
    }

    # NETLIST
    # The extracted block's subcircuit line and every node the deck names inside it.
    proc check_netlist {file} {
        variable cell
        variable ports
        variable start_nodes
        variable held_low
        variable mc_net
        set text [read_text $file]
        set lines [regexp -all -inline -line -nocase "^\\s*\\.subckt\\s+$cell\\s.*$" $text]
        if {[llength $lines] != 1} {
            fail "$file: [llength $lines] .subckt lines of $cell, not 1"
        }
        set found [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
        if {[join $found] ne [join $ports]} {
            fail "$file: $cell has ports '[join $found]', not '[join $ports]'"
        }
        set nodes {}
        foreach line [split $text \n] {
            if {[regexp {^\s*[XxCcRr]\S*\s} $line]} {
                foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                    dict set nodes $word 1
                }
            }
        }
        foreach node [list {*}$start_nodes {*}$held_low $mc_net] {
            if {![dict exists $nodes $node]} {
                fail "$file: no node $node in $cell"
            }
        }
    }

    # DECK
    proc deck {corner p netlist header edges start {load 0}} {
        variable cell
        variable start_nodes
        variable held_low
        variable mc_net
        set period [expr {1.0 / [dict get $corner rate]}]
        set tstop [::kavel::rate::stop_time $period $edges]
        set tmax [expr {min($period / double($::kavel::rate::points), $::kavel::rate::step_cap)}]
        set lines [list \
            "* $cell ratio run, P = $p, [dict get $corner name] at [format %g [expr {[dict get $corner rate] / 1e9}]] GHz" \
            ".include $header" ".include $netlist" \
            ".param per=$period ramp=$::kavel::rate::ramp" "" \
            "* SUPPLIES AND CLOCK" \
            "VDD vdd 0 {vdd}" \
            "VCK clk 0 [::kavel::rate::clock_pwl $period $tstop]" "" \
            "* PROGRAM" \
            "VEN en 0 {vdd}"]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "VP$bit p$bit 0 [expr {($p >> $bit) & 1 ? "{vdd}" : 0}]"
        }
        lappend lines "" "* BLOCK" "XDUT clk en out p0 p1 p2 p3 vdd 0 $cell"
        if {$load > 0} {
            lappend lines "CLOUT out 0 $load"
        }
        if {$::kavel::rate::options ne ""} {
            lappend lines ".option $::kavel::rate::options"
        }
        foreach node $start_nodes {
            lappend lines ".ic v(xdut.$node)={vdd}"
        }
        if {$start eq "sy"} {
            foreach node $held_low {
                lappend lines ".ic v(xdut.$node)=0"
            }
        }
        set saved "v(clk) v(out) v(xdut.$mc_net)"
        lappend lines ".save $saved" "" ".control" "set num_threads=1" "set wr_singlescale" \
            "set wr_vecnames" "tran [format %.6g $tmax] [format %.10g $tstop] 0 [format %.6g $tmax]" \
            "wrdata wave.txt $saved" "quit" ".endc" ".end"
        return [join $lines \n]\n
    }

    # COUNT
    # Times at which column c crosses level rising, by linear interpolation; a sample
    # below level followed by one at or above it is a crossing.
    proc rises {rows c level} {
        set times {}
        set previous {}
        foreach row $rows {
            set t [lindex $row 0]
            set v [lindex $row $c]
            if {$previous ne ""} {
                lassign $previous t0 v0
                if {$v0 < $level && $v >= $level} {
                    lappend times [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
                }
            }
            set previous [list $t $v]
        }
        return $times
    }

    # The CLK rising edges between each two rising OUT edges, both at vdd/2. OUT follows its
    # CLK edge by ret2's CLK-to-Q, so each count holds the edge that caused the later OUT edge
    # and not the one that caused the earlier.
    proc count {wave vdd} {
        variable out_edges
        set names [dict get $wave names]
        foreach net {clk out} {
            set c [lsearch -exact $names v($net)]
            if {$c < 0} {
                fail "the waveform has no column v($net)"
            }
            set column($net) $c
        }
        set rows [dict get $wave rows]
        set half [expr {$vdd / 2.0}]
        set clock [rises $rows $column(clk) $half]
        set out [rises $rows $column(out) $half]
        if {[llength $out] < $out_edges} {
            set end [lindex $rows end 0]
            fail "OUT rises [llength $out] times up to [format %.4g $end] s, not $out_edges"
        }
        set ratios {}
        foreach a [lrange $out 0 end-1] b [lrange $out 1 end] {
            set n 0
            foreach t $clock {
                if {$t > $a && $t < $b} {
                    incr n
                }
            }
            lappend ratios $n
        }
        return [dict create ratios $ratios out $out]
    }

    # The first counted period that is not want input periods, or "".
    proc judge {ratios want} {
        set k 0
        foreach ratio $ratios {
            incr k
            if {$ratio != $want} {
                return "period $k is $ratio input periods, not $want"
            }
        }
        return ""
    }

    # NGSPICE
    # Errors in the log fail the run, as in the rate bench; an .ic on a missing node is only
    # a warning in ngspice, and the run would start from a state nobody set.
    proc check_log {folder status text} {
        set wrong {^\s*(error|fatal)\y|aborted|no such command|Unable to open|IC on non-existent node|Timestep too small}
        if {$status} {
            set lines [split [string trim $text] \n]
            set first [lsearch -regexp -nocase -inline $lines $wrong]
            set shown [expr {$first ne "" ? $first : [lindex $lines end]}]
            fail "ngspice failed in $folder: [string trim $shown]"
        }
        foreach line [split $text \n] {
            if {[regexp -nocase $wrong $line]} {
                fail "ngspice in $folder: [string trim $line]"
            }
        }
    }

    # Peak memory in MB from the log's /usr/bin/time -v lines.
    proc peak {text} {
        if {![regexp -line {Maximum resident set size \(kbytes\):\s*([0-9]+)\s*$} $text -> kb]} {
            fail "the ngspice log holds no 'Maximum resident set size' line of $::kavel::block_ratio::time_tool"
        }
        return [format %.1f [expr {$kb / 1024.0}]]
    }

    # RUN
    # One corner in folder; prints its figures and returns "" or why the ratio is wrong.
    proc run {key p netlist folder edges start} {
        variable corners
        variable time_tool
        set corner [dict get $corners $key]
        file delete -force $folder
        file mkdir $folder
        file copy $netlist [file join $folder block.spice]
        ::kavel::rate::write_header [file join $folder corner.lib] \
            [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
        write_text [file join $folder ratio.sp] [deck $corner $p block.spice corner.lib $edges $start]

        set ::kavel::rate::ngspice [list $time_tool -v ngspice]
        set begin [clock milliseconds]
        lassign [::kavel::rate::run_ngspice $folder ratio.sp] status text
        set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
        check_log $folder $status $text

        set wave [::kavel::rate::read_wave [file join $folder wave.txt] \
                      [list v(clk) v(out) v(xdut.$::kavel::block_ratio::mc_net)]]
        set period [expr {1.0 / [dict get $corner rate]}]
        set tstop [::kavel::rate::stop_time $period $edges]
        set tend [lindex [dict get $wave rows] end 0]
        if {$tend < $tstop * (1 - 1e-6)} {
            fail "ngspice stopped at [format %.4g $tend] s in $folder, not at [format %.4g $tstop] s"
        }

        puts "corner = [dict get $corner name]"
        puts "rate_ghz = [format %g [expr {[dict get $corner rate] / 1e9}]]"
        puts "p = $p"
        puts "start = $start"
        puts "simulated_ns = [format %.4f [expr {$tstop * 1e9}]]"
        puts "points = [llength [dict get $wave rows]]"
        puts "seconds = [format %.1f $seconds]"
        puts "peak_mb = [peak $text]"
        set counted [count $wave [dict get $corner vdd]]
        set ratios [dict get $counted ratios]
        puts "out_rise_ns = [join [lmap t [dict get $counted out] {format %.4f [expr {$t * 1e9}]}]]"
        foreach ratio $ratios {
            puts "ratio = $ratio"
        }
        return [judge $ratios [ratio_of $p]]
    }

    proc main {argv} {
        variable root
        variable corners
        variable usage
        set options [dict create -netlist [file join $root build extracted kv_presc64_79.spice] \
                         -p 5 -corner both -start sy -dir [file join $root build study block_ratio] -edges ""]
        if {[llength $argv] % 2} {
            fail $usage
        }
        foreach {name value} $argv {
            if {![dict exists $options $name]} {
                fail "unknown option $name\n$usage"
            }
            dict set options $name $value
        }
        set p [dict get $options -p]
        if {![regexp {^([0-9]|1[0-5])$} $p]} {
            fail "P '$p' is not a whole number from 0 to 15"
        }
        set keys [dict get $options -corner]
        if {$keys eq "both"} {
            set keys [dict keys $corners]
        } elseif {![dict exists $corners $keys]} {
            fail "corner '$keys' is not typ, slow or both"
        }
        set start [dict get $options -start]
        if {$start ni {sy s}} {
            fail "start '$start' is not sy or s"
        }
        set edges [dict get $options -edges]
        if {$edges eq ""} {
            set edges [edges_of $p]
        } elseif {![regexp {^[1-9][0-9]*$} $edges]} {
            fail "edges '$edges' is not a whole number above 0"
        }
        # Run folders stay out of committed folders: inside the repository, only under build.
        set dir [file normalize [dict get $options -dir]]
        set inside [string range $dir 0 [string length $root]]
        if {($dir eq $root || $inside eq "$root/") && ![string match $root/build/* $dir/]} {
            fail "run folder $dir lies in a committed folder of the repository"
        }
        set netlist [file normalize [dict get $options -netlist]]
        check_netlist $netlist
        variable time_tool
        if {![file executable $time_tool]} {
            fail "no $time_tool, which measures each run's peak memory"
        }

        set wrong 0
        foreach key $keys {
            # a corner that fails to run is reported, and the next one still runs
            if {[catch {run $key $p $netlist [file join $dir $key] $edges $start} why]} {
                puts "$key: failed, $why"
                incr wrong
            } elseif {$why ne ""} {
                puts "$key: wrong ratio, $why"
                incr wrong
            }
        }
        return [expr {$wrong > 0}]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::kavel::block_ratio::main $::argv} status]} {
        puts stderr "block_ratio: $status"
        exit 1
    }
    exit $status
}
