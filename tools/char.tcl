set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel::char

namespace eval ::kavel::char::main {
    variable root $::root

    # Corners as the locked limits file states them.
    proc corners {file} {
        set corners {}
        set inside 0
        foreach line [split [::kavel::rate::read_file $file] \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {[string match {\[*} $line]} {
                set inside [expr {$line eq "\[\[corner\]\]"}]
                if {$inside} {
                    lappend corners {}
                }
            } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
                set corner [lindex $corners end]
                dict set corner $key $value
                lset corners end $corner
            }
        }
        foreach corner $corners {
            foreach key {name process vdd temp} {
                if {![dict exists $corner $key]} {
                    error "char: a corner in $file has no $key"
                }
            }
            foreach key {vdd temp} {
                if {![string is double -strict [dict get $corner $key]]} {
                    error "char: corner [dict get $corner name] in $file has $key\
                        '[dict get $corner $key]', not a number"
                }
            }
        }
        if {$corners eq ""} {
            error "char: $file states no corner"
        }
        return $corners
    }

    # The corners of the slew-limit jobs: every process of slew_processes at each supply and
    # each temperature of the locked corners, named as the kit's Liberty files are.
    proc slew_corners {corners} {
        set supplies [lsort -real -unique [lmap corner $corners {dict get $corner vdd}]]
        set temperatures [lsort -real -unique [lmap corner $corners {dict get $corner temp}]]
        set found {}
        foreach process $::kavel::char::slew_processes {
            foreach vdd $supplies {
                foreach temp $temperatures {
                    set name [format %s_%sV_%sC $process [string map {. p} [format %.2f $vdd]] \
                                  [string map {- m} [format %g $temp]]]
                    lappend found [dict create name $name process $process vdd $vdd temp $temp]
                }
            }
        }
        return $found
    }

    # A cell's slew-limit results over the slew corners (corner name -> passes and fails):
    # the lowest slew that passed, where the cell stops there, and that corner's name. The
    # first corner is taken where two are equal.
    proc slew_summary {limits} {
        if {![dict size $limits]} {
            error "char: no slew-limit result"
        }
        set least ""
        dict for {corner limit} $limits {
            foreach key {passes fails} {
                if {![dict exists $limit $key]} {
                    error "char: the slew-limit result at $corner has no $key"
                }
            }
            if {![string is double -strict [dict get $limit passes]]} {
                error "char: the slew-limit result at $corner passes '[dict get $limit passes]', not a number"
            }
            if {$least eq "" || [dict get $limit passes] < [dict get $limits $least passes]} {
                set least $corner
            }
        }
        return [dict create passes [dict get $limits $least passes] \
                    fails [dict get $limits $least fails] corner $least corners $limits]
    }

    # Width times height from the cell's LEF SIZE line, in um2.
    proc area {file} {
        if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [::kavel::rate::read_file $file] -> w h]} {
            error "char: $file has no SIZE line"
        }
        return [expr {$w * $h}]
    }

    proc workers {} {
        if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
            error "char: nproc gives '$count'"
        }
        return $count
    }

    # The fixed list of jobs of a cell, longest first: for every data input its delay
    # tables (moving that input), input figures, setup and hold; for a toggle, none of these
    # but one delay and one input job.
    proc jobs {roles} {
        set data [dict get $roles data]
        if {[dict exists $roles machine]} {
            return [mode_jobs $roles]
        }
        set jobs [list [job fmin] [job fmax]]
        if {$data eq ""} {
            lappend jobs [job delay delay {}]
            set first delay
        } else {
            foreach pin $data {
                lappend jobs [job delay_$pin delay $pin]
            }
            set first delay_[lindex $data 0]
        }
        if {$data eq ""} {
            lappend jobs [job inputs inputs {}]
        }
        foreach pin $data {
            lappend jobs [job inputs_$pin inputs $pin]
        }
        lappend jobs [job leakage]
        foreach pin $data {
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    lappend jobs [job ${kind}_${edge}_$pin constraint [list $kind $edge $pin] delay_$pin]
                }
            }
        }
        foreach kind {high low} {
            lappend jobs [job width_$kind width [list $kind [lindex $data 0]] $first]
        }
        return $jobs
    }

    # A statetable cell: delay tables with the mode input tied at each level (the slower is
    # stated), its input figures, setup and hold, the CLK widths and leakage from .ic states.
    proc mode_jobs {roles} {
        set pin [lindex [dict get $roles data] 0]
        set jobs [list [job fmin] [job fmax] [job delay_${pin}0 delay 0] [job delay_${pin}1 delay 1] \
                      [job inputs_$pin inputs $pin] [job leakage mode_leakage]]
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                lappend jobs [job ${kind}_${edge}_$pin constraint [list $kind $edge $pin] delay_${pin}0]
            }
        }
        foreach kind {high low} {
            lappend jobs [job width_$kind width [list $kind $pin] delay_${pin}0]
        }
        return $jobs
    }

    proc job {name {kind ""} {arc {}} {needs {}}} {
        if {$kind eq ""} {
            set kind $name
        }
        return [dict create name $name kind $kind arc $arc needs $needs]
    }

    proc main {argv} {
        variable root
        if {[llength $argv] < 1} {
            error "usage: tclsh tools/char.tcl OUTDIR ?CELL ...?"
        }
        set out [lindex $argv 0]
        set names [lrange $argv 1 end]
        if {$names eq ""} {
            set names [lmap f [lsort [glob -nocomplain -directory [file join $root cells] *.tcl]] {
                file rootname [file tail $f]
            }]
        }
        set corners [corners [file join $root signoff kavel.limits.toml]]
        set build [file join $root build char]
        file mkdir $build
        set all {}
        foreach corner $corners {
            set cname [dict get $corner name]
            set header [::kavel::rate::write_header [file join $build $cname.spice] \
                            [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
            foreach name $names {
                set cell [::kavel::cell::load [file join $root cells $name.tcl]]
                set netlist [file join $root build extracted $name.spice]
                set fixture [file join $root bench rate_$name.tcl]
                foreach path [list $netlist $fixture] {
                    if {![file readable $path]} {
                        error "char: $name has no [file tail $path] ($path)"
                    }
                }
                foreach job [jobs [::kavel::char::roles $cell]] {
                    set folder [file join $build $cname $name [dict get $job name]]
                    lappend all [dict merge $job [dict create \
                        name $cname/$name/[dict get $job name] \
                        needs [lmap n [dict get $job needs] {set n $cname/$name/$n}] \
                        folder $folder roles [::kavel::char::roles $cell] \
                        header $header netlist $netlist fixture $fixture \
                        vdd [dict get $corner vdd]]]
                }
            }
        }
        # slew-limit jobs, shared by both files
        set pvts [slew_corners $corners]
        file mkdir [file join $build slew]
        foreach pvt $pvts {
            set pname [dict get $pvt name]
            set header [::kavel::rate::write_header [file join $build slew $pname.spice] \
                            [dict get $pvt process] [dict get $pvt vdd] [dict get $pvt temp]]
            foreach name $names {
                set cell [::kavel::cell::load [file join $root cells $name.tcl]]
                lappend all [dict create name slew/$pname/$name/slew_limit kind slew_limit \
                    arc {} needs {} folder [file join $build slew $pname $name] \
                    roles [::kavel::char::roles $cell] header $header \
                    netlist [file join $root build extracted $name.spice] \
                    fixture [file join $root bench rate_$name.tcl] vdd [dict get $pvt vdd]]
            }
        }

        set start [clock milliseconds]
        set count [workers]
        lassign [::kavel::char::pool::run $all $count ::kavel::char::main::launch] results failures seconds
        set wall [expr {([clock milliseconds] - $start) / 1000.0}]
        set f [open [file join $build seconds.txt] w]
        dict for {job time} $seconds {
            puts $f [format "%-48s %7.1f" $job $time]
        }
        puts $f [format "%-48s %7.1f" "all, on $count workers" $wall]
        close $f
        puts "char: [llength $all] jobs on $count workers in [format %.0f $wall] s (seconds of each in [file join $build seconds.txt])"

        file mkdir $out
        set status 0
        foreach corner $corners {
            set cname [dict get $corner name]
            set groups {}
            set notes {}
            foreach name $names {
                set failed [dict merge [dict filter $failures key $cname/$name/*] \
                                [dict filter $failures key slew/*/$name/*]]
                if {[dict size $failed]} {
                    dict for {job message} $failed {
                        puts stderr "char: job $job failed: $message"
                    }
                    puts stderr "char: $name is left out of kavel_$cname.lib"
                    set status 1
                    continue
                }
                set own {}
                dict for {job result} [dict filter $results key $cname/$name/*] {
                    dict set own [lindex [split $job /] end] $result
                }
                set limits {}
                foreach pvt $pvts {
                    set pname [dict get $pvt name]
                    dict set limits $pname [dict get $results slew/$pname/$name/slew_limit]
                }
                dict set own slew_limit [slew_summary $limits]
                set cell [::kavel::cell::load [file join $root cells $name.tcl]]
                if {[catch {
                    ::kavel::char::cell_group [::kavel::char::roles $cell] \
                        [area [file join $root build views lef $name.lef]] $own [dict get $corner vdd]
                } group]} {
                    puts stderr "char: $name at $cname: $group"
                    set status 1
                    continue
                }
                lappend groups $group
                lappend notes {*}[notes $name $own [::kavel::char::roles $cell]]
            }
            set f [open [file join $out kavel_$cname.lib.tmp] w]
            puts -nonewline $f [::kavel::char::library_text $corner $notes $groups]
            close $f
            file rename -force [file join $out kavel_$cname.lib.tmp] [file join $out kavel_$cname.lib]
        }
        return $status
    }

    # What Liberty has no attribute for: the lowest rate, and the CLK slew that stops the cell.
    proc notes {name own roles} {
        set fmin [dict get $own fmin fmin_mhz]
        set floor [expr {[lindex $::kavel::rate::fmin_ends 0] / 1e6}]
        if {$fmin <= $floor} {
            set rate "at or below the search's floor, $fmin MHz"
        } else {
            set rate "$fmin MHz"
        }
        set lines [list "$name: lowest clock rate with every strobed level right (the rate bench's" \
                       "  fmin search): $rate."]
        set lost [dict get $own leakage lost]
        if {$lost ne ""} {
            set states [lmap state $lost {::kavel::char::state_text $roles $state}]
            set count [llength [dict get $own leakage states]]
            lappend lines "$name: the DC operating point loses [llength $states] of its [expr {$count / 2}] states;\
                their leakage is that" "  of the state the cell settles into with the same inputs. They are:"
            # a few states a line
            set line " "
            foreach state $states {
                if {[string length "$line $state,"] > 90} {
                    lappend lines $line
                    set line " "
                }
                append line " $state,"
            }
            lappend lines "[string trimright $line ,]."
        }
        lappend lines {*}[slew_notes $name [dict get $own slew_limit]]
        return $lines
    }

    # Where the cell stops at a CLK slew below the tables' last, corner by corner, lowest
    # first, and the max_transition that follows.
    proc slew_notes {name summary} {
        set last [::kavel::char::number time [lindex $::kavel::char::slews end]]
        set corners [dict get $summary corners]
        set stops {}
        dict for {corner limit} $corners {
            if {[dict get $limit fails] ne ""} {
                lappend stops [list $corner [dict get $limit passes] [dict get $limit fails]]
            }
        }
        set count [dict size $corners]
        if {![llength $stops]} {
            return [list "$name: right at a CLK slew of $last ns at each of the $count slew-limit corners;" \
                        "  the max_transition of CLK is the tables' last slew."]
        }
        set words [list "$name:" right at a CLK slew of $last ns at [expr {$count - [llength $stops]}] \
                       of the $count slew-limit corners. It stops]
        set k 0
        foreach stop [lsort -real -index 1 $stops] {
            lassign $stop corner passes fails
            lappend words between [::kavel::char::number time $passes] and \
                [::kavel::char::number time $fails] ns at \
                [expr {[incr k] < [llength $stops] ? "$corner," : "$corner."}]
        }
        lappend words The max_transition of CLK is [::kavel::char::number time [dict get $summary passes]] \
            ns, the highest slew that passed at [dict get $summary corner].
        # about 86 characters a line
        set lines {}
        set line ""
        foreach word $words {
            if {$line ne "" && [string length "$line $word"] > 86} {
                lappend lines $line
                set line "  $word"
            } elseif {$line eq ""} {
                set line $word
            } else {
                append line " $word"
            }
        }
        lappend lines $line
        return $lines
    }

    proc launch {job given} {
        variable root
        set folder [dict get $job folder]
        file delete -force $folder
        file mkdir $folder
        set job [dict remove $job folder]
        dict set job needs [dict create]
        dict for {need result} $given {
            dict set job needs [lindex [split $need /] end] $result
        }
        set f [open [file join $folder job.tcl] w]
        puts $f $job
        close $f
        return [list [list [info nameofexecutable] [file join $root tools char_job.tcl] $folder] \
                    [file join $folder result.tcl]]
    }
}

if {[catch {::kavel::char::main::main $argv} status]} {
    puts stderr "char.tcl: $status"
    exit 1
}
exit $status
