set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel::char
package require kavel::liberty

# FAST CORNERS
# Fast transistors stop a TSPC stage at the lowest CLK slew, and the locked corners hold
# none, so the bench sets its own.
set fast_corners {
    ff_1p20V_125C {process ff vdd 1.2 temp 125}
    ff_1p20V_25C  {process ff vdd 1.2 temp 25}
    ff_1p08V_125C {process ff vdd 1.08 temp 125}
}

# The slew-limit job's step at each fast corner with the stated slew. Returns the lines
# to print: the slew, each corner's verdict and right_at_max_transition, 1 when all are
# right.
proc check {name files netlist dir} {
    global root fast_corners
    set cell [::kavel::cell::load [file join $root cells $name.tcl]]
    set slew [::kavel::liberty::clock_limit $files [list $cell]]
    set lines [list [format "max_transition_ns = %.6g" [expr {$slew / 1e-9}]]]
    set right 1
    dict for {corner figures} $fast_corners {
        set folder [file join $dir $corner]
        file mkdir $folder
        set header [::kavel::rate::write_header [file join $folder corner.spice] \
                        [dict get $figures process] [dict get $figures vdd] [dict get $figures temp]]
        set context [::kavel::rate::context [file join $root bench rate_$name.tcl] \
                         $header $netlist [file join $folder rate]]
        lassign [::kavel::rate::slow_clock_step $context [::kavel::char::ramp $slew] \
                     [file join $folder step]] pass why
        lappend lines [expr {$pass ? "$corner: right" : "$corner: wrong, $why"}]
        set right [expr {$right && $pass}]
    }
    lappend lines "right_at_max_transition = $right"
    return $lines
}

proc main {argv} {
    global env root
    if {[llength $argv] < 1} {
        error "usage: tclsh bench/slew.tcl CELL ?LIBERTY ...?"
    }
    set files [lrange $argv 1 end]
    if {![llength $files]} {
        set files [lsort [glob -nocomplain -directory [file join $root liberty] kavel_*.lib]]
        if {![llength $files]} {
            error "slew: no committed Liberty in [file join $root liberty]"
        }
    }
    foreach var {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($var)] || $env($var) eq ""} {
            error "slew: $var is not set"
        }
    }
    return [check [lindex $argv 0] $files $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
}

if {[catch {main $argv} lines]} {
    puts stderr $lines
    exit 1
}
puts [join $lines \n]
exit 0
