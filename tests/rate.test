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
