set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel::rate

proc main {argv} {
    global env root
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh bench/rate.tcl CELL ?fmax|fmin|both?"
    }
    lassign $argv cell searches
    if {$searches eq ""} {
        set searches both
    }
    if {$searches ni {fmax fmin both}} {
        error "rate: '$searches' is not fmax, fmin or both"
    }
    foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($var)] || $env($var) eq ""} {
            error "rate: $var is not set"
        }
    }
    set context [::kavel::rate::context [file join $root bench rate_$cell.tcl] \
                     $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                     [file join $env(SIGNOFF_DIR) rate]]
    set missing {}
    foreach line [::kavel::rate::figures $context $searches] {
        puts $line
        if {[string match "* not bracketed: *" $line]} {
            lappend missing $line
        }
    }
    return $missing
}

if {[catch {main $argv} missing]} {
    puts stderr $missing
    exit 1
}
exit 0
