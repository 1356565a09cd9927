set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel::rate
package require kavel::liberty

proc main {argv} {
    global env root
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh bench/period.tcl CELL ?LIBERTY?"
    }
    lassign $argv name liberty
    foreach var {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($var)] || $env($var) eq ""} {
            error "period: $var is not set"
        }
    }
    if {$liberty eq ""} {
        set liberty [file join $root liberty kavel_$env(SIGNOFF_CORNER).lib]
    }
    set cell [::kavel::cell::load [file join $root cells $name.tcl]]
    set period [::kavel::liberty::clock_time $liberty $cell min_period]
    set context [::kavel::rate::context [file join $root bench rate_$name.tcl] \
                     $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
                     [file join $env(SIGNOFF_DIR) period]]
    lassign [::kavel::rate::step $context $period fmax [file join [dict get $context dir] step]] \
        pass why
    set lines [list [format "min_period_ns = %.6g" [expr {$period / 1e-9}]] \
                   "right_at_min_period = $pass"]
    if {!$pass} {
        lappend lines "reason: $why"
    }
    return $lines
}

if {[catch {main $argv} lines]} {
    puts stderr $lines
    exit 1
}
puts [join $lines \n]
exit 0
