namespace eval ::kavel::char::pool {
    variable finished 0
    variable outcome {}

    # Runs jobs (dicts with name, needs and whatever launch reads) on at most workers
    # child processes, in list order as their needs allow. launch is a command prefix
    # called with a job and the results of its needs; it returns {command result_file}.
    # Returns {results failures seconds}: dicts name -> result; name -> message for every
    # job that failed or was not run because a need failed; name -> wall-clock seconds.
    proc run {jobs workers launch} {
        variable finished
        variable outcome
        set finished 0
        set outcome {}
        set results {}
        set failures {}
        set seconds {}
        set began {}
        set waiting $jobs
        set names {}
        foreach job $jobs {
            set name [dict get $job name]
            if {$name in $names} {
                error "char: job $name is listed twice"
            }
            lappend names $name
        }
        set started 0
        set files {}
        while {1} {
            # A job whose need failed or was not run is not run either, whatever the order.
            set lost_one 1
            while {$lost_one} {
                set lost_one 0
                set still {}
                foreach job $waiting {
                    set name [dict get $job name]
                    set lost [lmap need [dict get $job needs] {
                        if {[dict exists $failures $need]} {set need} else continue
                    }]
                    if {$lost ne ""} {
                        dict set failures $name "not run: it needs [join $lost {, }], which failed"
                        set lost_one 1
                    } else {
                        lappend still $job
                    }
                }
                set waiting $still
            }
            set still {}
            foreach job $waiting {
                set name [dict get $job name]
                set needs [dict get $job needs]
                set ready [expr {[llength [lmap need $needs {
                    if {[dict exists $results $need]} {set need} else continue
                }]] == [llength $needs]}]
                if {$ready && $started - $finished < $workers} {
                    set given {}
                    foreach need $needs {
                        dict set given $need [dict get $results $need]
                    }
                    lassign [{*}$launch $job $given] command file
                    dict set files $name $file
                    set chan [open |[concat $command [list 2>@1]] r]
                    fconfigure $chan -blocking 0
                    fileevent $chan readable [list ::kavel::char::pool::readable $chan $name]
                    dict set began $name [clock milliseconds]
                    incr started
                } else {
                    lappend still $job
                }
            }
            set waiting $still
            if {$started == $finished} {
                if {$waiting ne ""} {
                    error "char: jobs [join [lmap j $waiting {dict get $j name}] {, }] can never start"
                }
                break
            }
            vwait ::kavel::char::pool::finished
            # collect every job that ended
            dict for {name entry} $outcome {
                if {[dict exists $results $name] || [dict exists $failures $name]} {
                    continue
                }
                lassign $entry status text ended
                dict set seconds $name [expr {($ended - [dict get $began $name]) / 1000.0}]
                if {$status} {
                    dict set failures $name [last_lines $text]
                } elseif {[catch {read_result [dict get $files $name]} result]} {
                    dict set failures $name $result
                } else {
                    dict set results $name $result
                }
            }
        }
        return [list $results $failures $seconds]
    }

    proc readable {chan name} {
        variable finished
        variable outcome
        variable text
        append text($name) [read $chan]
        if {![eof $chan]} {
            return
        }
        fconfigure $chan -blocking 1
        set status [catch {close $chan} message]
        if {$status && ![string length [string trim $text($name)]]} {
            set text($name) $message
        }
        dict set outcome $name [list $status $text($name) [clock milliseconds]]
        unset text($name)
        incr finished
    }

    proc last_lines {text} {
        set lines [split [string trim $text] \n]
        return [join [lrange $lines end-2 end] "; "]
    }

    # A result file holds one Tcl dict; anything else is refused.
    proc read_result {file} {
        if {![file readable $file]} {
            error "char: the job wrote no result $file"
        }
        set f [open $file r]
        set text [read $f]
        close $f
        if {[catch {dict size $text}] || [dict size $text] == 0} {
            error "char: $file does not hold a result"
        }
        return $text
    }
}
