set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require kavel::rate

namespace eval ::sizing {
    variable root $::root
    variable cell kv_tspc_dff_1
    variable out [file join $root build study sizing]
    variable doc [file join $root doc sizing.md]

    # CORNERS
    # name process vdd temp
    variable corners {
        slow    ss 1.08 125
        typ     tt 1.20  25
        fasthot ff 1.32 125
    }

    # sizes as first drawn, where phase 1 starts
    variable start_sizes {
        wn_clk 0.70 wp_clk 1.00 wn_read 0.35 wp_read 0.50 wn_hold 0.35 wp_hold 0.50
        wn_out 0.50 wp_out 0.80 l 0.13
    }

    # ALTERNATIVES
    # Clock devices first, with the read and hold devices as drawn now; then read and hold
    # at 0.25 to 1.0 of the best clock width; then the output inverters, which sit in the
    # divide-by-2 loop and drive the load.
    variable clock_widths {
        {0.40 0.60} {0.50 0.70} {0.60 0.85} {0.70 1.00} {0.70 1.05} {0.70 1.25}
    }
    variable ratios {0.25 0.5 0.75 1.0}
    variable output_widths {
        {0.50 0.80} {0.60 1.00} {0.70 1.20} {0.70 1.25}
    }
}

# SIZES OF EACH ALTERNATIVE
proc ::sizing::on_grid {w} {
    set w [expr {max($w, [::kavel::tech::get mos_wmin])}]
    return [format %.3f [expr {round($w / 0.005) * 0.005}]]
}

proc ::sizing::clock_alternative {wn wp} {
    return [list c_${wn}_$wp [dict create wn_clk $wn wp_clk $wp]]
}

proc ::sizing::ratio_alternative {base_name base r} {
    set sizes $base
    foreach dev {read hold} {
        dict set sizes wn_$dev [on_grid [expr {$r * [dict get $base wn_clk]}]]
        dict set sizes wp_$dev [on_grid [expr {$r * [dict get $base wp_clk]}]]
    }
    return [list ${base_name}_r$r $sizes]
}

# ONE ALTERNATIVE
proc ::sizing::header {folder name} {
    variable corners
    foreach {corner process vdd temp} $corners {
        if {$corner eq $name} {
            return [::kavel::rate::write_header [file join $folder header_$name.spice] \
                        $process $vdd $temp]
        }
    }
    error "sizing: no corner $name"
}

proc ::sizing::run_one {name sizes} {
    variable root
    variable cell
    variable out
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder steps.log]
    set result [dict create name $name sizes $sizes]
    set magicrc [::kavel::kit::magicrc]

    # draw and extract
    if {[catch {
        exec env CELL=$cell BUILD=[file join $folder build] SIZES=$sizes \
            magic -dnull -noconsole -rcfile $magicrc [file join $root tools magic draw_cell.tcl] \
            >> $log 2>@1
        exec tclsh [file join $root tools emit_spice.tcl] $cell \
            [file join $folder build spice $cell.spice] $sizes >> $log 2>@1
    } msg]} {
        set why [lindex [regexp -all -line -inline {^(draw_cell|emit_spice)\.tcl: .*$} [read_text $log]] 0]
        return [dict set result failed "not drawn: [string map {| /} $why]"]
    }
    regexp {rule check counts (\d+)} [read_text $log] -> count
    dict set result magic_drc $count
    set lef [read_text [file join $folder build views lef $cell.lef]]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lef -> width height]} {
        return [dict set result failed "its LEF states no SIZE"]
    }
    dict set result area_um2 [format %.2f [expr {$width * $height}]]
    file mkdir [file join $folder signoff]
    set f [open [file join $folder signoff study.toml] w]
    puts $f "kind = \"cells\"\nkit = \"ihp-sg13g2\"\n\[library\]\ncells = \[\"$cell\"\]"
    puts $f "layout = \"build/gds/{cell}.gds\"\nschematic = \"build/spice/{cell}.spice\""
    close $f
    if {[catch {
        exec sh -c "cd '$folder' && signoff extract signoff/study.toml $cell" >> $log 2>@1
    } msg]} {
        set why [lindex [regexp -all -line -inline {^FAIL .*$} [read_text $log]] 0]
        return [dict set result failed "not extracted: [string map {| /} $why]"]
    }
    set netlist [file join $folder build extracted $cell.spice]

    # rate searches
    set report [list ::sizing::log_line $log]
    foreach {corner search key} {slow fmax fmax_slow typ fmax fmax_typ slow fmin fmin_slow fasthot fmin fmin_fasthot} {
        set context [::kavel::rate::context [file join $root bench rate_$cell.tcl] \
                         [header $folder $corner] $netlist [file join $folder rate_$corner] $report]
        if {[catch {::kavel::rate::search_$search $context} found]} {
            dict set result $key "run failed: [lindex [split $found \n] 0]"
            continue
        }
        lassign $found figure why
        dict set result $key [expr {$figure eq "" ? "not bracketed: $why" : $figure}]
    }

    # rates between the limits: slow up to its fmax, fast-hot up to the fmin search's top
    foreach {corner low high} [list slow fmin_slow fmax_slow fasthot fmin_fasthot ""] {
        set low [dict get $result $low]
        set high [expr {$high eq "" ? [lindex $::kavel::rate::fmin_ends 1] : [dict get $result $high] * 1e9}]
        if {![string is double -strict $low] || ![string is double -strict $high]} {
            continue
        }
        set context [::kavel::rate::context [file join $root bench rate_$cell.tcl] \
                         [header $folder $corner] $netlist [file join $folder rate_$corner] $report]
        if {[catch {::kavel::rate::gaps $context [expr {$low * 1e6}] $high} gap]} {
            set gap "run failed"
        }
        dict set result gap_$corner $gap
    }

    # CLK-to-Q and energy
    foreach corner {typ slow} {
        set run [file join $folder point_$corner]
        file mkdir $run
        file copy -force [header $folder $corner] [file join $run header.spice]
        file copy -force $netlist [file join $run cell.spice]
        file copy -force [file join $root study sizing point.sp] $run
        lassign [::kavel::rate::run_ngspice $run point.sp] - text
        foreach measure {clk_to_q_rise clk_to_q_fall energy_per_cycle} {
            if {[regexp -line "^$measure\\s+=\\s+(\\S+)" $text -> value] && [string is double -strict $value]} {
                dict set result ${measure}_$corner $value
            } else {
                dict set result ${measure}_$corner "failed"
            }
        }
    }
    return $result
}

proc ::sizing::log_line {log line} {
    set f [open $log a]
    puts $f $line
    close $f
}

proc ::sizing::read_text {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

# POOL
# Each alternative runs in its own tclsh, at most jobs at once, in the order given.
proc ::sizing::run_all {alternatives jobs fresh} {
    variable out
    variable root
    set pending {}
    foreach {name sizes} $alternatives {
        set done [file join $out $name result.txt]
        if {$fresh || ![file exists $done]} {
            lappend pending $name $sizes
        }
    }
    set running {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set pending [lassign $pending name sizes]
            set chan [open |[list tclsh [info script] -one $name $sizes 2>@1] r]
            dict set running $chan $name
        }
        set chan [lindex [dict keys $running] 0]
        set text [read $chan]
        if {[catch {close $chan} msg]} {
            puts "sizing: $name stopped: $msg"
        }
        puts -nonewline $text
        dict unset running $chan
    }
    set results {}
    foreach {name sizes} $alternatives {
        set file [file join $out $name result.txt]
        if {![file exists $file]} {
            error "sizing: $name left no result"
        }
        lappend results [read_text $file]
    }
    return $results
}

# CHOICE
# The best alternative passes both slow-corner rows and has the highest slow fmax; a tie
# goes to the one listed first.
proc ::sizing::best {results} {
    set best ""
    foreach result $results {
        if {[dict exists $result failed]} {
            continue
        }
        set fmax [dict get $result fmax_slow]
        set fmin [dict get $result fmin_slow]
        if {![string is double -strict $fmax] || ![string is double -strict $fmin]} {
            continue
        }
        if {$fmax < 2.5 || $fmin > 10 || [dict get $result gap_slow] ne ""
            || [dict get $result magic_drc] != 0} {
            continue
        }
        if {$best eq "" || $fmax > [dict get $best fmax_slow]} {
            set best $result
        }
    }
    if {$best eq ""} {
        error "sizing: no alternative meets the slow-corner rows"
    }
    return $best
}

# TABLE
proc ::sizing::cell_text {result key {scale 1} {format %.3g}} {
    if {[dict exists $result failed]} {
        return "-"
    }
    set value [dict get $result $key]
    if {[string is double -strict $value]} {
        return [format $format [expr {$value * $scale}]]
    }
    return $value
}

proc ::sizing::gap_text {result corner} {
    if {![dict exists $result gap_$corner] || [dict get $result gap_$corner] eq ""} {
        return ""
    }
    set gap [dict get $result gap_$corner]
    if {[string is double -strict $gap]} {
        return " (fails at [format %.3g [expr {$gap / 1e6}]] MHz)"
    }
    return " ($gap)"
}

proc ::sizing::table {phases chosen run} {
    set lines [list "<!-- generated by 'make study-sizing' (study/sizing/run.tcl); do not edit -->" \
                   "Run: $run." "" \
                   "| alternative | wn/wp clock | wn/wp read | wn/wp hold | wn/wp out | Magic DRC | area (um2) | fmax slow (GHz) | fmax typ (GHz) | fmin slow-hot (MHz) | fmin fast-hot (MHz) | energy per cycle, 1 GHz, typ (fJ) | CLK-to-Q rise/fall typ (ps) | CLK-to-Q rise/fall slow (ps) |" \
                   "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach {phase results} $phases {
        foreach result $results {
            set s [dict get $result sizes]
            set name [dict get $result name]
            if {$name eq [dict get $chosen name]} {
                set name "**$name** (chosen)"
            }
            set row [list $name]
            foreach dev {clk read hold out} {
                lappend row "[dict get $s wn_$dev]/[dict get $s wp_$dev]"
            }
            lappend row [expr {[dict exists $result magic_drc] ? [dict get $result magic_drc] : "-"}]
            if {[dict exists $result failed]} {
                lappend row "[dict get $result failed]" - - - - - - -
            } else {
                lappend row [dict get $result area_um2] \
                    "[cell_text $result fmax_slow 1 %.3f][gap_text $result slow]" \
                    [cell_text $result fmax_typ 1 %.3f] [cell_text $result fmin_slow] \
                    "[cell_text $result fmin_fasthot][gap_text $result fasthot]" \
                    [cell_text $result energy_per_cycle_typ 1e15 %.1f] \
                    "[cell_text $result clk_to_q_rise_typ 1e12 %.0f]/[cell_text $result clk_to_q_fall_typ 1e12 %.0f]" \
                    "[cell_text $result clk_to_q_rise_slow 1e12 %.0f]/[cell_text $result clk_to_q_fall_slow 1e12 %.0f]"
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

proc ::sizing::write_doc {text} {
    variable doc
    set body [read_text $doc]
    set begin "<!-- begin table -->"
    set end "<!-- end table -->"
    set a [string first $begin $body]
    set b [string first $end $body]
    if {$a < 0 || $b < $a} {
        error "sizing: $doc has no table markers"
    }
    set body "[string range $body 0 [expr {$a + [string length $begin] - 1}]]\n$text\n[string range $body $b end]"
    set f [open $doc w]
    puts -nonewline $f $body
    close $f
}

# MAIN
proc ::sizing::main {argv} {
    variable clock_widths
    variable ratios
    variable output_widths
    variable out
    variable cell
    variable root
    if {[lindex $argv 0] eq "-one"} {
        lassign $argv - name sizes
        set result [run_one $name $sizes]
        set f [open [file join $out $name result.txt] w]
        puts $f $result
        close $f
        puts "sizing: $name done"
        return
    }
    set jobs [exec nproc]
    set fresh 0
    foreach {option value} $argv {
        switch -- $option {
            -jobs {set jobs $value}
            -fresh {set fresh 1}
            default {error "usage: tclsh study/sizing/run.tcl ?-jobs N? ?-fresh 1?"}
        }
    }
    variable start_sizes
    set drawn $start_sizes
    set phases {}

    set alternatives {}
    foreach pair $clock_widths {
        lassign [clock_alternative {*}$pair] name sizes
        lappend alternatives $name [dict merge $drawn $sizes]
    }
    set results [run_all $alternatives $jobs $fresh]
    lappend phases clock $results
    set base [best $results]

    set alternatives {}
    foreach r $ratios {
        lappend alternatives {*}[ratio_alternative [dict get $base name] [dict get $base sizes] $r]
    }
    set results [run_all $alternatives $jobs $fresh]
    lappend phases ratio $results
    set base [best [concat [lindex $phases 1] $results]]

    set alternatives {}
    foreach pair $output_widths {
        lassign $pair wn wp
        lappend alternatives "[dict get $base name]_o${wn}_$wp" \
            [dict merge [dict get $base sizes] [list wn_out $wn wp_out $wp]]
    }
    set results [run_all $alternatives $jobs $fresh]
    lappend phases output $results
    set all {}
    foreach {phase list} $phases {
        lappend all {*}$list
    }
    set chosen [best $all]

    set commit [exec git -C $root rev-parse --short HEAD]
    set run "`make study-sizing` on commit $commit with [llength $all] alternatives, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    write_doc [table $phases $chosen $run]
    puts "sizing: chosen [dict get $chosen name]: [dict get $chosen sizes]"
}

if {[catch {::sizing::main $argv} msg]} {
    puts stderr "sizing: $msg"
    exit 1
}
