package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::rate {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel::rate

    variable cases [file join $root tests cases rate]
    variable fixture_file [file join $root bench rate_kv_tspc_dff_1.tcl]
    variable vdd 1.08

    close [file tempfile tmp kavel_rate]
    file delete $tmp
    file mkdir $tmp

    # SCHEMATIC AT THE SLOW CORNER
    variable header [file join $tmp header.spice]
    variable netlist [file join $tmp cell.spice]
    ::kavel::rate::write_header $header ss $vdd 125
    set f [open $netlist w]
    puts -nonewline $f [::kavel::cell::spice_view \
                            [::kavel::cell::load [file join $root cells kv_tspc_dff_1.tcl]]]
    close $f

    ::kavel::rate::load_fixture $fixture_file
    variable saved_ends $::kavel::rate::fmax_ends
    variable lines {}
    proc collect {line} {
        variable lines
        lappend lines $line
    }

    proc context {name} {
        variable fixture_file
        variable header
        variable netlist
        variable tmp
        return [::kavel::rate::context $fixture_file $header $netlist [file join $tmp $name] \
                    ::kavel::test::rate::collect]
    }

    # A context whose ngspice is the stand-in in MODE.
    proc fake {mode} {
        variable cases
        set ::kavel::rate::ngspice [list tclsh [file join $cases fake_ngspice.tcl] $mode]
        return [context fake_$mode]
    }

    proc real {} {
        set ::kavel::rate::ngspice ngspice
    }

    # One window from a to b of a waveform given as {t v ...}; returns the level or the reason.
    proc window {points a b {f ""}} {
        variable vdd
        set rows {}
        foreach {t v} $points {
            lappend rows [list $t 0 $v]
        }
        lassign [::kavel::rate::judge_window $rows 2 $vdd $a $b $f] level why
        return [expr {$level eq "" ? "fails: $why" : $level}]
    }

    # JUDGING ONE WINDOW
    # vdd 1.08: the bands end at 0.216 V and 0.864 V.
    test rate-window-1 {a clean rise is a 1} {
        window {0 0 1 0 2 1.08 10 1.08} 0 10
    } 1
    test rate-window-2 {a high output that dips just under 80% fails} {
        window {0 1.08 4 1.08 5 0.86 6 1.08 10 1.08} 0 10
    } {fails: is 1 at the strobe but left that band at 5 s (0.86 V)}
    test rate-window-3 {a high output that dips to just over 80% passes} {
        window {0 1.08 4 1.08 5 0.87 6 1.08 10 1.08} 0 10
    } 1
    test rate-window-4 {a low output that rises just over 20% fails} {
        window {0 0 4 0 5 0.22 6 0 10 0} 0 10
    } {fails: is 0 at the strobe but left that band at 5 s (0.22 V)}
    test rate-window-5 {a low output that rises to just under 20% passes} {
        window {0 0 4 0 5 0.21 6 0 10 0} 0 10
    } 0
    test rate-window-6 {an output between its bands at the strobe fails} {
        window {0 0 1 0 2 0.86 10 0.86} 0 10
    } {fails: at 0.86 V at the strobe, between its bands}
    test rate-window-7 {two dips out of the band, deep one first: the first is named} {
        window {0 1.08 2 0.70 3 1.08 6 0.85 7 1.08 10 1.08} 0 10
    } {fails: is 1 at the strobe but left that band at 2 s (0.7 V)}
    test rate-window-8 {two dips out of the band, deep one last: the first is named} {
        window {0 1.08 2 0.85 3 1.08 6 0.70 7 1.08 10 1.08} 0 10
    } {fails: is 1 at the strobe but left that band at 2 s (0.85 V)}
    test rate-window-8a {a shallow dip inside the band and a deep one out of it} {
        window {0 1.08 2 1.00 3 1.08 6 0.70 7 1.08 10 1.08} 0 10
    } {fails: is 1 at the strobe but left that band at 6 s (0.7 V)}
    test rate-window-9 {a dip between samples of the run is judged at the samples} {
        window {0 1.08 5 1.08 5.5 0.863 6 1.08 10 1.08} 0 10
    } {fails: is 1 at the strobe but left that band at 5.5 s (0.863 V)}
    test rate-window-10 {late into its band: passes without the falling-edge strobe} {
        window {0 0 5 0 6 1.08 10 1.08} 0 10
    } 1
    test rate-window-11 {late into its band: fails at the falling-edge strobe} {
        window {0 0 5 0 6 1.08 10 1.08} 0 10 5.4
    } {fails: not in its band at the falling edge (5.8 s > 5.4 s)}
    test rate-window-12 {into its band just before the falling-edge strobe} {
        window {0 0 5 0 6 1.08 10 1.08} 0 10 5.9
    } 1

    # THE FLOP'S CHECK
    test rate-check-0 {a fixture naming a check that nobody defines is refused} -body {
        set file [file join $tmp nocheck.tcl]
        set f [open $file w]
        puts $f {set fixture {cell kv_tspc_dff_1 nets {} outputs {q} loads {0} start {} check nowhere}}
        close $f
        # the fixture's cell source is looked up beside the bench folder of the file
        file mkdir [file join $tmp bench] [file join $tmp cells]
        file copy -force [file join $root cells kv_tspc_dff_1.tcl] [file join $tmp cells]
        file rename -force $file [file join $tmp bench nocheck.tcl]
        catch {::kavel::rate::load_fixture [file join $tmp bench nocheck.tcl]} message
        set message
    } -result "rate: [file join $tmp bench nocheck.tcl] names the check 'nowhere', which neither it nor the rate package defines"
    test rate-check-1 {a toggling Q with its complement passes} {
        ::kavel::rate::fixture::toggle {q {0 1 0 1} qn {1 0 1 0}}
    } {}
    test rate-check-2 {Q that stays fails} {
        ::kavel::rate::fixture::toggle {q {0 1 1 0} qn {1 0 0 1}}
    } {Q stays 1 at judged edge 3}
    test rate-check-3 {Q_N equal to Q fails} {
        ::kavel::rate::fixture::toggle {q {0 1 0 1} qn {1 0 0 0}}
    } {Q and Q_N are both 0 at judged edge 3}

    # WAVEFORM FILES
    foreach {name file expect} {
        1 garbled_number.txt {line 4: '1.2.3' is not a number}
        2 short_row.txt {line 3 has 2 fields, not 3}
        3 wrong_columns.txt {has columns 'time v(clk) v(qx)'}
        4 backwards.txt {line 4: time runs backwards}
        5 empty.txt {holds no waveform}
        6 missing.txt {no waveform file}
    } {
        test rate-wave-$name "a waveform file that is $file is refused" \
            -body {
                catch {::kavel::rate::read_wave [file join $cases $file] {v(clk) v(q)}} msg
                expr {[string first $expect $msg] >= 0 ? "refused" : $msg}
            } -result refused
    }

    # RUNS THAT CANNOT BE JUDGED
    foreach {name mode expect} {
        1 dies {ngspice failed}
        2 error {Error: unknown subckt}
        3 nowave {no waveform file}
        4 garbage {is not a number}
        5 stops_early {before any level was wrong}
    } {
        test rate-run-$name "a step whose ngspice $mode fails" \
            -body {
                set c [fake $mode]
                catch {::kavel::rate::step $c 1e-9 fmax [file join [dict get $c dir] s]} msg
                expr {[string first $expect $msg] >= 0 ? "refused" : $msg}
            } -cleanup real -result refused
    }
    test rate-run-6 {a search over a dead ngspice ends in an error, not a figure} \
        -body {
            set c [fake dies]
            list [catch {::kavel::rate::search_fmax $c}]
        } -cleanup real -result 1
    test rate-run-7 {a run that stops after a wrong level is a failed step} \
        -body {
            set c [fake stops_after_fail]
            lassign [::kavel::rate::step $c 1e-9 fmax [file join [dict get $c dir] s]] pass why
            list $pass [string match {*Q stays 0*ngspice stopped at*} $why]
        } -cleanup real -result {0 1}
    test rate-run-8 {a clean toggling waveform passes} \
        -body {
            set c [fake toggle]
            ::kavel::rate::step $c 1e-9 fmax [file join [dict get $c dir] s]
        } -cleanup real -result {1 {}}
    test rate-run-9 {a stuck output fails} \
        -body {
            set c [fake stuck]
            lindex [::kavel::rate::step $c 1e-9 fmax [file join [dict get $c dir] s]] 0
        } -cleanup real -result 0

    # SEARCH ENDS
    test rate-search-1 {both fmax ends passing print no figure} \
        -body {
            set c [fake toggle]
            set ::kavel::rate::fmax_ends {0.5e9 1e9}
            ::kavel::rate::search_fmax $c
        } -cleanup {
            real
            set ::kavel::rate::fmax_ends $saved_ends
        } -result {{} {passes at the upper end, 1 GHz}}
    test rate-search-2 {fmin failing at 10 MHz prints no figure} \
        -body {
            set c [fake stuck]
            ::kavel::rate::search_fmin $c
        } -cleanup real -result {{} {fails at the upper end, 10 MHz}}
    test rate-search-3 {fmin passing at the floor prints the floor} \
        -body {
            set c [fake toggle]
            ::kavel::rate::search_fmin $c
        } -cleanup real -result {0.1 {}}

    # DECKS
    test rate-deck-1 {the fmax deck closes the divide-by-2 loop} -body {
        set fixture [::kavel::rate::load_fixture $fixture_file]
        set text [::kavel::rate::deck $fixture h.spice c.spice 1e-9 fmax]
        list [regexp -line {^XDUT clk qn q qn vdd 0 kv_tspc_dff_1$} $text] \
            [regexp -line {^VD } $text]
    } -result {1 0}
    test rate-deck-2 {the fmin deck drives D from its own source} -body {
        set fixture [::kavel::rate::load_fixture $fixture_file]
        set text [::kavel::rate::deck $fixture h.spice c.spice 1e-6 fmin]
        list [regexp -line {^XDUT clk d q qn vdd 0 kv_tspc_dff_1$} $text] \
            [regexp -line {^VD d 0 PULSE} $text]
    } -result {1 1}
    test rate-deck-3 {the largest time step is the period over 50, at most 10 ns} -body {
        set fixture [::kavel::rate::load_fixture $fixture_file]
        set steps {}
        foreach period {1e-9 1e-6} {
            regexp -line {^tran (\S+) } [::kavel::rate::deck $fixture h c $period fmax] -> step
            lappend steps $step
        }
        set steps
    } -result {2e-11 1e-08}
    test rate-deck-4 {a period shorter than two clock ramps is refused} -body {
        set fixture [::kavel::rate::load_fixture $fixture_file]
        catch {::kavel::rate::deck $fixture h c 60e-12 fmax} msg
        set msg
    } -result {rate: a period of 6e-11 s is shorter than two clock ramps}

    test rate-figures-1 {a rate that fails between the two limits withholds both figures} \
        -body {
            ::kavel::rate::figures [fake gap] both
        } -cleanup real -result [list \
            "fmax_ghz not bracketed: fails at 3.677 MHz, between the two limits" \
            "fmin_mhz not bracketed: fails at 3.677 MHz, between the two limits"]
    test rate-figures-2 {an fmax search alone prints its figure} \
        -body {
            set ::kavel::rate::fmax_ends {1e9 7e9}
            lrange [::kavel::rate::figures [fake gap] fmax] 0 end
        } -cleanup {
            real
            set ::kavel::rate::fmax_ends $saved_ends
        } -result {{fmax_ghz = 4.984}}

    # FLOP DECKS
    # flop_decks.txt holds the decks of the flop fixtures from before the decks took an
    # edge count; apart from the clock source, which is now PWL, they must not change.
    proc without_clock {text} {
        return [regsub -all -line {^VCK clk 0 .*$} $text "VCK"]
    }
    test rate-deck-5 {the flop fixtures' decks are those of before the edge count, but for the clock} -body {
        set out [file join $tmp flop_decks.txt]
        exec [info nameofexecutable] [file join $cases write_flop_decks.tcl] $root $out
        set now [without_clock [::kavel::rate::read_file $out]]
        set then [without_clock [::kavel::rate::read_file [file join $cases flop_decks.txt]]]
        expr {[lrange [split $now \n] 1 end] eq [lrange [split $then \n] 1 end]}
    } -result 1

    # The PWL clock against the PULSE it replaced, PULSE(0 vdd per/2 ramp ramp per/2-ramp per),
    # by hand at points inside and between the ramps: per 1 ns, ramp 33.3 ps.
    proc pwl_level {text t} {
        regexp {PWL\((.*)\)} $text -> body
        set points [regsub -all {\{([0-9.]+)\*vdd\}} $body {\1}]
        set previous {0 0}
        foreach {time level} $points {
            if {$time >= $t} {
                lassign $previous t0 v0
                return [format %.3f [expr {$time == $t0 ? $level : $v0 + ($level - $v0) * ($t - $t0) / ($time - $t0)}]]
            }
            set previous [list $time $level]
        }
        return [format %.3f [lindex $previous 1]]
    }
    test rate-clock-1 {the PWL clock is the PULSE it replaced, with breakpoints inside each ramp} -body {
        set text [::kavel::rate::clock_pwl 1e-9 3.6e-9]
        list [lmap t {0.25e-9 0.5e-9 0.5166e-9 0.5333e-9 0.9e-9 1.0083e-9 1.2e-9 3.5166e-9} {pwl_level $text $t}] \
            [regexp -all {\*vdd\}} $text]
    } -result {{0.000 0.000 0.498 1.000 1.000 0.751 0.000 0.498} 35}

    # THE DIVIDER'S PATTERN
    variable div45_file [file join $root bench rate_kv_div45_1.tcl]
    variable div45_text [::kavel::rate::read_file $div45_file]
    variable trees 0

    proc write {file text} {
        set f [open $file w]
        puts -nonewline $f $text
        close $f
    }

    # A tree of its own, with the divider's cells (its source changed by cell_map) and a
    # fixture file of the given text for cell; returns the fixture file.
    proc tree {text {cell_map {}} {cell kv_div45_1}} {
        variable root
        variable tmp
        variable trees
        set dir [file join $tmp tree_[incr trees]]
        file mkdir [file join $dir bench] [file join $dir cells]
        foreach flop {kv_tspc_dff_1 kv_tspc_dffand2_1} {
            file copy [file join $root cells $flop.tcl] [file join $dir cells]
        }
        file copy [file join $root cells parts] [file join $dir cells]
        set source [::kavel::rate::read_file [file join $root cells kv_div45_1.tcl]]
        write [file join $dir cells kv_div45_1.tcl] [string map $cell_map $source]
        set file [file join $dir bench rate_$cell.tcl]
        write $file $text
        return $file
    }

    # The divider's fixture with its edges line replaced by line.
    proc edges_line {line} {
        variable div45_text
        if {![regsub -line {^\s*edges\s+22\s*$} $div45_text $line text]} {
            error "the divider's fixture has no line 'edges 22'"
        }
        return [tree $text]
    }

    proc refused {file} {
        if {![catch {::kavel::rate::load_fixture $file} message]} {
            return "loaded"
        }
        return $message
    }

    # Q after edges 1 to 22 from the start state 000 with MC 0 until it changes before the
    # first deciding edge (4): cycles of 5, 5, 4 and 4 between the deciding edges.
    variable right {1 0 0 1 1 1 0 0 1 1 1 0 0 1 1 0 0 1 1 0 0 1}
    variable right_states {010 110 100 001 000 010 110 101 001 000 010 110 101 000 010 110
        100 000 010 110 100 001}

    test rate-pattern-1 {the divider's expected Q after every edge and its deciding edges} -body {
        set fixture [::kavel::rate::load_fixture $div45_file]
        list [expr {[dict get $fixture expect] eq [list q $right]}] [dict get $fixture deciding]
    } -result {1 {4 9 14 18 22}}
    test rate-pattern-2 {the cycles between deciding edges run 5, 5, 4, 4} -body {
        set deciding [dict get [::kavel::rate::load_fixture $div45_file] deciding]
        set cycles {}
        foreach a [lrange $deciding 0 end-1] b [lrange $deciding 1 end] {
            lappend cycles [expr {$b - $a}]
        }
        set cycles
    } -result {5 5 4 4}
    test rate-pattern-3 {the run's states, MC's levels and every transition that MC decides} -body {
        set cell [::kavel::cell::load [file join $root cells kv_div45_1.tcl]]
        set machine [::kavel::compose::machine $cell]
        set run [::kavel::rate::pattern_run $machine MC {1 1 0 0} {0 0 0} 22]
        set states [lmap state [dict get $run states] {join $state ""}]
        set seen {}
        foreach a [concat 000 [lrange $states 0 end-1]] b $states {
            if {[string index $a 0] eq "1"} {
                lappend seen $a->$b
            }
        }
        list [expr {$states eq [lrange $right_states 0 end]}] [join [dict get $run levels] ""] \
            [lsort -unique $seen]
    } -result {1 0001111111111000000001 {100->000 100->001 101->000 101->001 110->100 110->101}}
    test rate-pattern-4 {the divider's decks hold MC's source and the .ic lines of its start state} -body {
        set fixture [::kavel::rate::load_fixture $div45_file]
        set source {VMC mc 0 PWL(0 0 {3*per} 0 {3*per+ramp} {vdd} {13*per} {vdd}}
        append source { {13*per+ramp} 0 {21*per} 0 {21*per+ramp} {vdd})}
        set found {}
        foreach mode {fmax fmin} {
            set lines [split [::kavel::rate::deck $fixture h.spice c.spice 1e-9 $mode] \n]
            lappend found [llength [lsearch -all -exact $lines $source]] \
                [lsearch -all -inline -glob $lines .ic*] \
                [lsearch -all -inline -glob $lines XDUT*] \
                [llength [lsearch -all -glob $lines "tran * 2.25333e-08 *"]]
        }
        set found
    } -result [lrepeat 2 1 {{.ic v(xdut.x1_s)={vdd}} {.ic v(xdut.x2_s)={vdd}} {.ic v(xdut.x3_s)={vdd}}} {{XDUT clk mc q vdd 0 kv_div45_1}} 2]
    test rate-pattern-5 {an output stage on flop 1's Q_N instead of its Q inverts every expected level} -body {
        set map {{X4 q1 Q VDD} {X4 q1n Q VDD}}
        set fixture [::kavel::rate::load_fixture [tree $div45_text $map]]
        set inverted [lmap level $right {expr {!$level}}]
        expr {[dict get $fixture expect] eq [list q $inverted]}
    } -result 1
    test rate-pattern-6 {a pattern fixture that sets its own start is refused} -body {
        refused [tree [string map {"edges   22" "edges 22 start {xdut.x1_s 0}"} $div45_text]]
    } -match glob -result {rate: * sets 'start', which its pattern gives}
    foreach {name pattern expect} {
        7 {MC {1 2 0 0}} {*the pattern of MC holds '2', not 0 or 1}
        8 {MD {1 1 0 0}} {*the pattern drives MD, which is no data input of kv_div45_1 (MC)}
        9 {MC {}} {*the pattern of MC has no level}
        10 {MC} {*the pattern 'MC' is not {input {levels}}}
    } {
        test rate-pattern-$name "a pattern '$pattern' is refused" -body {
            refused [tree [string map [list "pattern {MC {1 1 0 0}}" "pattern {$pattern}"] $div45_text]]
        } -match glob -result $expect
    }
    test rate-pattern-11 {MC tied to vdd leaves the pattern's source no net} -body {
        refused [tree [string map {"MC mc" "MC vdd"} $div45_text]]
    } -match glob -result {*MC must be on a net of its own for the pattern's source}

    test rate-pattern-12 {start_nodes places the .ic lines on a hierarchical netlist's nodes} -body {
        set text "$div45_text\ndict set fixture start_nodes {x1_s xdut.x1.s x2_s xdut.x2.s x3_s xdut.x3.s}\n"
        dict get [::kavel::rate::load_fixture [tree $text]] start
    } -result {xdut.x1.s {{vdd}} xdut.x2.s {{vdd}} xdut.x3.s {{vdd}}}
    test rate-pattern-13 {start_nodes without a storage net is refused} -body {
        refused [tree "$div45_text\ndict set fixture start_nodes {x1_s xdut.x1.s x2_s xdut.x2.s}\n"]
    } -match glob -result {*start_nodes names no node for x3_s}

    # EDGE COUNT
    test rate-edges-1 {a pattern fixture without edges is refused} -body {
        refused [edges_line ""]
    } -match glob -result {rate: * sets no 'edges', which a pattern needs}
    test rate-edges-2 {21 edges, one short of the whole pattern after the first deciding edge} -body {
        refused [edges_line "    edges   21"]
    } -match glob -result {*21 edges hold 4 deciding edges of MC, and one whole pattern after the first needs 5}
    foreach {name value} {3 twenty 4 22.5 5 -22 6 0x16 7 2 8 {{}} 12 022} {
        test rate-edges-$name "edges '$value' is refused" -body {
            refused [edges_line "    edges   $value"]
        } -match glob -result "*edges '[lindex $value 0]' is not a whole number above the 2 edges left unjudged"
    }
    test rate-edges-9 {3 edges, one above the unjudged two, pass the count's own check} -body {
        refused [edges_line "    edges   3"]
    } -match glob -result {*3 edges hold 0 deciding edges of MC*}
    test rate-edges-10 {a flop fixture's edges key sets the simulated and judged edges} -body {
        set text "[::kavel::rate::read_file $fixture_file]\ndict set fixture edges 12\n"
        set fixture [::kavel::rate::load_fixture [tree $text {} kv_tspc_dff_1]]
        regexp -line {^tran \S+ (\S+) } [::kavel::rate::deck $fixture h c 1e-9 fmax] -> stop
        list $stop [::kavel::rate::edge_count $fixture] \
            [::kavel::rate::edge_count [::kavel::rate::load_fixture $fixture_file]]
    } -result {1.25333e-08 12 10}
    test rate-edges-11 {a flop fixture with a garbled edges key is refused} -body {
        set text "[::kavel::rate::read_file $fixture_file]\ndict set fixture edges ten\n"
        refused [tree $text {} kv_tspc_dff_1]
    } -match glob -result {*edges 'ten' is not a whole number above the 2 edges left unjudged}

    # SLOW CLOCK
    # The flop's fixture with its slow_* lines changed by map.
    proc slow_fixture {map} {
        variable fixture_file
        return [tree [string map $map [::kavel::rate::read_file $fixture_file]] {} kv_tspc_dff_1]
    }
    test rate-slow-1 {slow_nets without slow_levels is refused} -body {
        refused [slow_fixture {{slow_levels  {q {0 1 1 0} qn {1 0 0 1}}} {}}]
    } -match glob -result {*sets one of 'slow_nets' and 'slow_levels' without the other}
    test rate-slow-2 {slow_levels of a net that is not an output is refused} -body {
        refused [slow_fixture {{qn {1 0 0 1}} {d {1 0 0 1}}}]
    } -match glob -result {*gives slow_levels of 'q d', not of its outputs 'q qn'}
    test rate-slow-3 {slow_levels that are not 0 and 1 are refused} -body {
        list [refused [slow_fixture {{q {0 1 1 0}} {q {0 1 2 0}}}]] \
            [refused [slow_fixture {{q {0 1 1 0}} {q {}}}]]
    } -match glob -result {{*the slow_levels of q are '0 1 2 0', not a cycle of 0 and 1} {*the slow_levels of q are '', not a cycle of 0 and 1}}

    # The slow-clock step with the step stood in for: each run's folder, period, check and
    # sources are kept, and the step fails where fail names the run's folder.
    proc slow_runs {fail} {
        variable kept {}
        rename ::kavel::rate::step ::kavel::rate::step_real
        proc ::kavel::rate::step {context period mode folder} [string map [list FAIL $fail] {
            set fixture [dict get $context fixture]
            lappend ::kavel::test::rate::kept [list [file tail $folder] [format %.4g $period] \
                [format %.3f [expr {$::kavel::rate::step_cap / $::kavel::rate::ramp}]] \
                [lindex [dict get $fixture check] 0] \
                [string range [expr {[dict exists $fixture sources] ? [dict get $fixture sources] : ""}] 0 1]]
            expr {[file tail $folder] eq "FAIL" ? {0 {q after edge 5: wrong}} : {1 {}}}
        }]
        set ramp $::kavel::rate::ramp
        set cap $::kavel::rate::step_cap
        try {
            set result [::kavel::rate::slow_clock_step [context slow] 0.5e-9 step]
        } finally {
            rename ::kavel::rate::step {}
            rename ::kavel::rate::step_real ::kavel::rate::step
        }
        return [list $result $kept [expr {$::kavel::rate::ramp == $ramp && $::kavel::rate::step_cap == $cap}]]
    }
    test rate-slow-4 {the flop runs with its data from the source first, then as a divide-by-2} -body {
        slow_runs none
    } -result {{1 {}} {{data 4e-09 0.050 ::kavel::rate::fixture::sequence VD} {fmax 4e-09 0.050 ::kavel::rate::fixture::toggle {}}} 1}
    test rate-slow-5 {a failing data run is named and ends the step} -body {
        slow_runs data
    } -result {{0 {data from its source, q after edge 5: wrong}} {{data 4e-09 0.050 ::kavel::rate::fixture::sequence VD}} 1}
    test rate-slow-6 {the data run's levels are the cycle over every edge} -body {
        set fixture [::kavel::rate::load_fixture $fixture_file]
        set expect {}
        rename ::kavel::rate::step ::kavel::rate::step_real
        proc ::kavel::rate::step {context period mode folder} {
            lappend ::kavel::test::rate::expect [lindex [dict get $context fixture check] 1]
            return {1 {}}
        }
        try {
            ::kavel::rate::slow_clock_step [context slow_levels] 0.5e-9 step
        } finally {
            rename ::kavel::rate::step {}
            rename ::kavel::rate::step_real ::kavel::rate::step
        }
        lindex $expect 0
    } -result {q {0 1 1 0 0 1 1 0 0 1} qn {1 0 0 1 1 0 0 1 1 0}}

    # THE DIVIDER'S CHECK
    # Q after the judged edges 3 to 22, right and of three wrong dividers: one that counts 4
    # in its second cycle, one whose MC arrives an edge late, one that misses MC's change to
    # 0 before edge 14.
    proc sequence {levels} {
        variable right
        ::kavel::rate::fixture::sequence [list q $right] [list q $levels]
    }
    test rate-sequence-1 {the right levels pass} {
        sequence [lrange $right 2 end]
    } {}
    test rate-sequence-2 {a divider that counts 4 where 5 is expected fails} {
        sequence {0 1 1 1 0 0 1 1 0 0 1 1 1 0 0 1 1 0 0 1}
    } {q is 0 after edge 11, not 1}
    test rate-sequence-3 {a divider whose MC arrives an edge after its deciding edge fails} {
        sequence {0 1 1 0 0 1 1 1 0 0 1 1 1 0 0 1 1 0 0 1}
    } {q is 0 after edge 6, not 1}
    test rate-sequence-4 {a divider that misses MC's change to 0 fails} {
        sequence {0 1 1 1 0 0 1 1 1 0 0 1 1 1 0 0 1 1 0 0}
    } {q is 1 after edge 16, not 0}
    test rate-sequence-5 {a run that stopped early is judged on the edges it has} {
        list [sequence {0 1 1 1 0}] [sequence {0 1 1 1 1}]
    } {{} {q is 1 after edge 7, not 0}}
    test rate-sequence-6 {of two wrong outputs the earlier edge is named, in either order} {
        set expect {a {0 0 0 0 0 0} b {1 1 1 1 1 1}}
        list [::kavel::rate::fixture::sequence $expect {a {0 0 1 1} b {1 0 1 0}}] \
            [::kavel::rate::fixture::sequence $expect {b {1 0 1 0} a {0 0 1 1}}] \
            [::kavel::rate::fixture::sequence $expect {a {0 1 1 1} b {1 1 0 0}}] \
            [::kavel::rate::fixture::sequence $expect {b {1 1 0 0} a {0 1 1 1}}]
    } {{b is 0 after edge 4, not 1} {b is 0 after edge 4, not 1} {a is 1 after edge 4, not 0} {a is 1 after edge 4, not 0}}
    foreach {name levels expect} {
        7 {q {0 1 x}} {rate: q has 'x' after edge 5, not 0 or 1}
        8 {q {0 1 1 1 0 0 1 1 1 0 0 1 1 0 0 1 1 0 0 1 1}} {rate: q has a level after edge 23, beyond the 22 edges expected}
        9 {} {rate: the levels hold no output q}
        10 {q {0} qn {1}} {rate: no level is expected of output qn}
    } {
        test rate-sequence-$name "garbled levels '$levels' are an error" -body {
            variable right
            catch {::kavel::rate::fixture::sequence [list q $right] $levels} message
            set message
        } -result $expect
    }

    # A waveform of q with a period of 1 s: its levels after edges 1, 2 and so on (a
    # number other than 0 or 1 is volts), each reached 0.1 s after its edge starts.
    proc steps {levels} {
        variable vdd
        set rows [list [list 0 0 $vdd]]
        set k 0
        foreach level $levels {
            incr k
            set v [expr {$level in {0 1} ? $level * $vdd : $level}]
            lappend rows [list [expr {$k - 0.4}] 0 $v] [list [expr {$k + 0.5}] 0 $v]
        }
        return [dict create names {time v(clk) v(q)} rows $rows]
    }
    test rate-judge-1 {a wrong level before an output out of its band names the earlier edge} -body {
        set fixture [::kavel::rate::load_fixture $div45_file]
        set wrong [lreplace $right 2 3 1 0.5]
        lindex [::kavel::rate::judge [steps $wrong] $fixture 1.0 $vdd fmax] 1
    } -result {q is 1 after edge 3, not 0}
    test rate-judge-2 {an output out of its band before a wrong level names its own edge} -body {
        set fixture [::kavel::rate::load_fixture $div45_file]
        set wrong [lreplace $right 2 4 0.5 1 0]
        lindex [::kavel::rate::judge [steps $wrong] $fixture 1.0 $vdd fmax] 1
    } -result {q after edge 3: at 0.5 V at the strobe, between its bands}
    test rate-judge-3 {the right levels pass} -body {
        set fixture [::kavel::rate::load_fixture $div45_file]
        ::kavel::rate::judge [steps [concat $right 1]] $fixture 1.0 $vdd fmax
    } -result [list [list q [lrange $right 2 end]] {}]

    # THE DIVIDER'S SCHEMATIC IN NGSPICE
    # Flattened as the extracted netlist is, so the fixture's .ic lines find x1_s and so on.
    source [file join $cases flat_netlist.tcl]
    variable flat [file join $tmp div45_flat.spice]
    write $flat [flat_netlist $root kv_div45_1]
    variable hierarchical [file join $tmp div45_hierarchical.spice]
    write $hierarchical [join [lmap name {kv_div45_1 kv_tspc_dff_1 kv_tspc_dffand2_1} {
        ::kavel::cell::spice_view [::kavel::cell::load [file join $root cells $name.tcl]]
    }] ""]

    proc div45_context {name netlist} {
        variable div45_file
        variable header
        variable tmp
        return [::kavel::rate::context $div45_file $header $netlist [file join $tmp $name] \
                    ::kavel::test::rate::collect]
    }
    test rate-div45-1 {the divider's schematic counts 5, 5, 4, 4 right at 1 GHz} -body {
        set c [div45_context div45_1 $flat]
        ::kavel::rate::step $c 1e-9 fmax [file join [dict get $c dir] s]
    } -result {1 {}}
    test rate-div45-2 {the divider's schematic fails at 5.5 GHz} -body {
        set c [div45_context div45_2 $flat]
        lindex [::kavel::rate::step $c [expr {1 / 5.5e9}] fmax [file join [dict get $c dir] s]] 0
    } -result 0
    test rate-div45-3 {a netlist without the fixture's storage nets is an error} -body {
        set c [div45_context div45_3 $hierarchical]
        catch {::kavel::rate::step $c 1e-9 fmax [file join [dict get $c dir] s]} message
        set message
    } -match glob -result {rate: ngspice failed in *: Warning : IC on non-existent node - xdut.x1_s, ignored}

    # THE FLOP'S SCHEMATIC IN NGSPICE
    test rate-flop-1 {the flop's schematic toggles right at 1 GHz} \
        -body {
            set c [context flop_1]
            ::kavel::rate::step $c 1e-9 fmax [file join [dict get $c dir] s]
        } -result {1 {}}
    test rate-flop-2 {the flop's schematic fails at 8 GHz} \
        -body {
            set c [context flop_2]
            lindex [::kavel::rate::step $c [expr {1 / 8e9}] fmax [file join [dict get $c dir] s]] 0
        } -result 0

    test rate-flop-4 {the flop's schematic holds its levels at 1 MHz, slow and hot} \
        -body {
            set c [context flop_4]
            ::kavel::rate::step $c 1e-6 fmin [file join [dict get $c dir] s]
        } -result {1 {}}
    test rate-flop-5 {the flop's schematic loses a level at 0.1 MHz, slow and hot} \
        -body {
            set c [context flop_5]
            lindex [::kavel::rate::step $c 1e-5 fmin [file join [dict get $c dir] s]] 0
        } -result 0

    # The fmax search against a second deck: from the CLK edge's 50% point to the slower
    # output's far band edge, at 500 MHz. The bench's strobe allows the period to be that
    # delay plus half a ramp plus the strobe lead, so the hand figure is 1 over their sum.
    test rate-flop-3 {fmax lies within 25% of 1 over the slowest CLK-to-band delay} \
        -body {
            set folder [file join $tmp delays]
            file mkdir $folder
            foreach f [list $header $netlist [file join $cases toggle_delays.sp]] {
                file copy -force $f $folder
            }
            lassign [::kavel::rate::run_ngspice $folder toggle_delays.sp] status out
            if {$status} {
                error "toggle_delays.sp failed: $out"
            }
            set worst 0
            foreach name {q_rise qn_fall q_fall qn_rise} {
                if {![regexp -line "^$name\\s+=\\s+(\\S+)" $out -> delay]} {
                    error "toggle_delays.sp printed no $name"
                }
                set worst [expr {max($worst, $delay)}]
            }
            set hand [expr {1e-9 / ($worst + $::kavel::rate::ramp / 2 + $::kavel::rate::strobe_lead)}]
            set bench [lindex [::kavel::rate::search_fmax [context flop_3]] 0]
            set ratio [expr {$bench / $hand}]
            if {$ratio < 0.75 || $ratio > 1.25} {
                error "fmax $bench GHz against the hand figure [format %.3f $hand] GHz"
            }
            format ok
        } -result ok

    # The fmin search against a second deck: the flop stores a 1 with CLK held high and D
    # low, and loses it once x has leaked up through the clock pmos. It fails when the CLK
    # high phase, half a period, outlasts that time.
    test rate-flop-6 {fmin lies within 25% of 1 over twice the leak time} \
        -body {
            set folder [file join $tmp leak]
            file mkdir $folder
            foreach f [list $header $netlist [file join $cases leak_time.sp]] {
                file copy -force $f $folder
            }
            lassign [::kavel::rate::run_ngspice $folder leak_time.sp] status out
            if {$status} {
                error "leak_time.sp failed: $out"
            }
            if {![regexp -line {^q_leaves\s+=\s+(\S+)} $out -> leak]} {
                error "leak_time.sp printed no q_leaves"
            }
            set hand [expr {1e-6 / (2 * ($leak - 1e-9))}]
            set bench [lindex [::kavel::rate::search_fmin [context flop_6]] 0]
            set ratio [expr {$bench / $hand}]
            if {$ratio < 0.8 || $ratio > 1.25} {
                error "fmin $bench MHz against the hand figure [format %.3f $hand] MHz"
            }
            format ok
        } -result ok

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::rate
