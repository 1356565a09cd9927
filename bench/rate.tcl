# tclsh bench/rate.tcl CELL ?fmax|fmin|both?
# As a signoff command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR name the
# corner's header, the extracted netlist and the run folder. Prints fmax_ghz and fmin_mhz;
# a search that does not bracket its limit prints no figure.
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
    foreach {search unit} {fmax ghz fmin mhz} {
        if {$searches ni [list $search both]} {
            continue
        }
        lassign [::kavel::rate::search_$search $context] figure why
        if {$figure eq ""} {
            puts "${search}_$unit not bracketed: $why"
            lappend missing $search
        } else {
            puts "${search}_$unit = $figure"
        }
    }
    return $missing
}

if {[catch {main $argv} missing]} {
    puts stderr $missing
    exit 1
}
exit 0
