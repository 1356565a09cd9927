proc kavel_draw_main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    foreach var {CELL BUILD} {
        if {![info exists env($var)] || $env($var) eq ""} {
            error "draw_cell.tcl: $var is not set"
        }
    }
    set name $env(CELL)
    set build $env(BUILD)
    lappend ::auto_path [file join $root lib]
    package require kavel::draw
    set source [::kavel::cell::source_file [file join $root cells] $name]
    set cell [::kavel::cell::load $source]
    # a part's LEF stays out of the views, since no block places a part
    set lef_dir [expr {[::kavel::cell::is_part $source] ? "parts/lef" : "views/lef"}]
    # other sizes, from the sizing study
    if {[info exists env(SIZES)] && $env(SIZES) ne ""} {
        set cell [::kavel::cell::with_sizes $cell $env(SIZES)]
    }
    foreach dir [list mag gds $lef_dir] {
        file mkdir [file join $build $dir]
    }
    # Repeatable GDS: the kit's magicrc seeds Magic's random numbers from the clock.
    random seed 1
    drc off
    cellname rename (UNNAMED) $name
    load $name
    # a composite's subcells, drawn before it
    addpath [file join $build mag]
    ::kavel::draw::setup $cell $build
    ::cell::${name}::draw [dict get $cell sizes]
    select top cell
    # GDS and LEF first: saving under a path renames the cell after that path.
    gds write [file join $build gds $name.gds]
    set lef [file join $build $lef_dir $name.lef]
    # Only the labelled Metal1 of a pin is PIN; the rest of its net, with every Metal2 wire
    # and the Via1 under it, is OBS, so that a router lands only where it can.
    lef write $lef -pinonly
    # The view says what made it; `make views` copies it into lef/. GatPoly leaves the
    # OBS, as in the kit's cells: no router uses it, and its shapes more than doubled the
    # time of OpenROAD's pin access on the 4/5.
    set f [open $lef r]
    set body [::kavel::draw::routing_obstructions [read $f]]
    close $f
    set f [open $lef w]
    if {[::kavel::cell::is_part $source]} {
        puts $f "# $name: written by Magic's lef write (tools/magic/draw_cell.tcl from cells/parts/$name.tcl, GatPoly left out of OBS); read by the composites that place it; do not edit"
    } else {
        puts $f "# $name: written by Magic's lef write (tools/magic/draw_cell.tcl from cells/$name.tcl, GatPoly left out of OBS); committed by 'make views'; do not edit"
    }
    puts -nonewline $f $body
    close $f
    save [file join $build mag $name.mag]
    # the mask hints that Magic's save leaves out
    ::kavel::draw::save_hints [file join $build mag $name.mag]
    # Magic's own rules, as a first look while drawing; sign-off runs the kit's deck.
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "draw_cell.tcl: $name drawn; Magic's own rule check counts $count"
    if {$count > 0} {
        puts [drc listall why]
    }
}

if {[catch kavel_draw_main msg]} {
    puts stderr "draw_cell.tcl: $msg"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
