set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel::char
package require kavel::liberty
source [file join $root study block_ratio run.tcl]

# RUN
# Fast transistors, hot, at 1.2 V, where the cells stop at the lowest CLK slew, and the
# slew-limit job's rate; no locked corner holds them.
set corner {name ff_1p20V_125C process ff vdd 1.2 temp 125 rate 250e6}
set p 0
set out_load 5e-15

# The cells whose CLK pin is on the block's CLK port, from its structural Verilog.
proc clock_cells {file} {
    set cells {}
    foreach line [split [::kavel::rate::read_file $file] \n] {
        if {[regexp {^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;} $line -> cell instance pins]
                && [regexp {\.CLK\s*\(\s*CLK\s*\)} $pins]} {
            lappend cells $cell
        }
    }
    if {![llength $cells]} {
        error "slew_block: no instance of $file has its CLK on the port CLK"
    }
    return [lsort -unique $cells]
}

# The block at P and the stated slew, as the ratio study runs it, with the slew-limit job's
# time step. Returns the lines to print.
proc check {files netlist dir} {
    global root corner p out_load
    ::kavel::block_ratio::check_netlist $netlist
    set cells [lmap name [clock_cells [file join $root block kv_presc64_79.v]] {
        ::kavel::cell::load [file join $root cells $name.tcl]
    }]
    set slew [::kavel::liberty::clock_limit $files $cells]
    set ::kavel::rate::ramp [::kavel::char::ramp $slew]
    set ::kavel::rate::step_cap [expr {$::kavel::rate::ramp / 20.0}]
    set edges [::kavel::block_ratio::edges_of $p]

    file mkdir $dir
    file copy -force $netlist [file join $dir block.spice]
    ::kavel::rate::write_header [file join $dir corner.lib] \
        [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    ::kavel::block_ratio::write_text [file join $dir ratio.sp] \
        [::kavel::block_ratio::deck $corner $p block.spice corner.lib $edges sy $out_load]
    lassign [::kavel::rate::run_ngspice $dir ratio.sp] status text
    ::kavel::block_ratio::check_log $dir $status $text

    set wave [::kavel::rate::read_wave [file join $dir wave.txt] \
                  [list v(clk) v(out) v(xdut.$::kavel::block_ratio::mc_net)]]
    set tstop [::kavel::rate::stop_time [expr {1.0 / [dict get $corner rate]}] $edges]
    set tend [lindex [dict get $wave rows] end 0]
    if {$tend < $tstop * (1 - 1e-6)} {
        error "slew_block: ngspice stopped at [format %.4g $tend] s in $dir, not at [format %.4g $tstop] s"
    }
    set lines [list [format "clk_slew_ns = %.6g" [expr {$slew / 1e-9}]]]
    if {[catch {::kavel::block_ratio::count $wave [dict get $corner vdd]} counted]} {
        lappend lines "[dict get $corner name]: wrong, $counted" "right_at_max_transition = 0"
        return $lines
    }
    set ratios [dict get $counted ratios]
    set why [::kavel::block_ratio::judge $ratios [::kavel::block_ratio::ratio_of $p]]
    set shown [join [lrange $ratios 0 7] ", "]
    if {[llength $ratios] > 8} {
        append shown " and [expr {[llength $ratios] - 8}] more"
    }
    lappend lines "[dict get $corner name]: OUT periods of $shown input periods"
    if {$why ne ""} {
        lappend lines "[dict get $corner name]: wrong, $why"
    }
    lappend lines "right_at_max_transition = [expr {$why eq ""}]"
    return $lines
}

proc main {argv} {
    global env root
    set files $argv
    if {![llength $files]} {
        set files [lsort [glob -nocomplain -directory [file join $root liberty] kavel_*.lib]]
        if {![llength $files]} {
            error "slew_block: no committed Liberty in [file join $root liberty]"
        }
    }
    foreach var {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($var)] || $env($var) eq ""} {
            error "slew_block: $var is not set"
        }
    }
    return [check $files $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
    exit 0
}
