set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel::rate
package require kavel::liberty

# The min_period of the cell's clock pin in the Liberty, in seconds.
proc min_period {file cell} {
    set function [dict get $cell function]
    if {![dict exists $function clocked_on]} {
        error "period: [dict get $cell name] has no clock in its function"
    }
    set clock [string trimleft [string trim [dict get $function clocked_on]] "! "]
    set lib [::kavel::liberty::read $file]
    set pin [::kavel::liberty::pin [::kavel::liberty::cell $lib [dict get $cell name]] $clock]
    set figure [::kavel::liberty::attr $pin min_period]
    if {![string is double -strict $figure] || $figure <= 0} {
        error "period: $file: min_period of [dict get $cell name] pin $clock is '$figure',\
               not a positive number"
    }
    return [expr {$figure * [::kavel::liberty::unit $lib time]}]
}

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
    set period [min_period $liberty $cell]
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
