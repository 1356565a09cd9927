package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::route_cells {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable driver [file join $root tools route_cells.tcl]
    variable cases [file join $root tests cases route_cells]
    source $driver
    namespace path ::kavel::route_cells

    close [file tempfile tmp kavel_route_cells]
    file delete $tmp
    file mkdir $tmp

    proc python {} {
        if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
            return $::env(PYTHON_EXE)
        }
        return python3
    }

    # A GDS of kv_probe_1 with the cuts of kv_probe_1_cuts.txt on Via1 (19/0), those marked
    # sub in a subcell, written into dir.
    proc write_gds {dir} {
        variable cases
        file mkdir $dir
        set script {
import sys
import klayout.db as db
gds, name, cuts = sys.argv[1:4]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
sub = layout.create_cell(name + "_sub")
via1 = layout.layer(19, 0)
for line in open(cuts):
    where, *box = line.split()
    (top if where == "top" else sub).shapes(via1).insert(db.DBox(*map(float, box)))
top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans()))
layout.write(gds)
}
        exec [python] - [file join $dir kv_probe_1.gds] kv_probe_1 \
            [file join $cases kv_probe_1_cuts.txt] << $script
        return $dir
    }

    # A LEF folder in the temp folder holding case as cell.lef.
    proc lef_dir {name case cell} {
        variable tmp
        variable cases
        set dir [file join $tmp $name lef]
        file mkdir $dir
        file copy -force [file join $cases $case] [file join $dir $cell.lef]
        return $dir
    }

    # The driver on cells with options; returns {exit-code line ...} of its stdout and
    # stderr. The environment may be changed for the run by env, a list of name value.
    proc check {options cells {env {}}} {
        variable driver
        set command [list [info nameofexecutable] $driver {*}$options {*}$cells]
        if {$env ne ""} {
            set command [list env {*}[lmap {name value} $env {string cat $name = $value}] {*}$command]
        }
        set rc [catch {exec {*}$command 2>@1} output options]
        if {$rc} {
            set code [dict get $options -errorcode]
            set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        return [list $rc {*}[split [string trimright $output \n] \n]]
    }

    proc rules {case} {
        variable cases
        set tech [read_tech [tech_lef]]
        return [lef_rules kv_probe_1 [read_lef [file join $cases $case] kv_probe_1] $tech]
    }

    variable gds [write_gds [file join $tmp gds]]
    variable empty [file join $tmp empty]
    file mkdir $empty

    # THE TECH LEF
    test route_cells-1 {the tech LEF gives Via1 vias with both pads and the Metal2 spacing M2.b} -body {
        set tech [read_tech [tech_lef]]
        set names [dict keys [dict get $tech vias]]
        set pads [lsort -unique [lmap name $names {
            expr {[dict exists $tech vias $name Metal1] && [dict exists $tech vias $name Metal2]}
        }]]
        list [lsort -unique [lmap name $names {string match Via1_* $name}]] $pads [dict get $tech space]
    } -result {1 1 210}

    # WHOLE CHECK
    test route_cells-2 {a cell drawn for the router passes all three parts} -body {
        check [list -rows 1 -lef [lef_dir pass kv_probe_1.lef kv_probe_1] -gds $gds \
                   -out [file join $tmp pass out]] kv_probe_1
    } -result {0 {kv_probe_1: passed} {route_cells: 1 cells, 1 passed, 0 failed}}
    test route_cells-3 {the LEF of kv_div45_1 before this check fails routing on CLK and MC} -body {
        set got [check [list -rows 1 -lef [lef_dir before kv_div45_1_before.lef kv_div45_1] \
                            -gds $empty -out [file join $tmp before out]] kv_div45_1]
        set route [lsearch -all -inline [lrange $got 1 end] {kv_div45_1: route: *}]
        list [lindex $got 0] \
            [expr {[llength [lsearch -all $route {*pin CLK*pin access*}]] > 0}] \
            [expr {[llength [lsearch -all $route {*pin MC*}]] > 0}] \
            [lindex $got end]
    } -result {1 1 1 {route_cells: 1 cells, 0 passed, 1 failed}}

    # CUT COVERAGE
    test route_cells-4 {a Via1 cut of a subcell left out of the OBS fails the cut part} -body {
        check [list -rows 1 -lef [lef_dir open kv_probe_1_cut_open.lef kv_probe_1] -gds $gds \
                   -out [file join $tmp open out]] kv_probe_1
    } -result {1 {kv_probe_1: cuts: Via1 cut (1.055 2.505 1.245 2.695): outside the LEF's Metal1} {route_cells: 1 cells, 0 passed, 1 failed}}

    # MISSING OR GARBLED INPUTS
    test route_cells-5 {a missing LEF fails, and the parts that need it say they did not run} -body {
        check [list -rows 1 -lef $empty -gds $gds -out [file join $tmp nolef out]] kv_probe_1
    } -result [list 1 "kv_probe_1: lef: cannot read [file join $empty kv_probe_1.lef]" \
                   {kv_probe_1: cuts: not run, the LEF was not read} \
                   {kv_probe_1: route: not run, the LEF was not read} \
                   {route_cells: 1 cells, 0 passed, 1 failed}]
    test route_cells-6 {a missing GDS fails} -body {
        check [list -rows 1 -lef [lef_dir nogds kv_probe_1.lef kv_probe_1] -gds $empty \
                   -out [file join $tmp nogds out]] kv_probe_1
    } -result [list 1 "kv_probe_1: cuts: cannot read [file join $empty kv_probe_1.gds]" \
                   {route_cells: 1 cells, 0 passed, 1 failed}]
    test route_cells-7 {a LEF line that cannot be read fails} -body {
        set dir [lef_dir garbled garbled.lef kv_probe_1]
        lrange [check [list -rows 1 -lef $dir -gds $gds -out [file join $tmp garbled out]] kv_probe_1] 0 1
    } -result [list 1 "kv_probe_1: lef: [file join $tmp garbled lef kv_probe_1.lef]:18: cannot read 'RECT 0.285 1.930 0.680 ;'"]
    test route_cells-8 {a missing openroad fails the route part} -body {
        set path {}
        foreach dir [split $::env(PATH) :] {
            if {![file executable [file join $dir openroad]]} {
                lappend path $dir
            }
        }
        check [list -rows 1 -lef [lef_dir noroute kv_probe_1.lef kv_probe_1] -gds $gds \
                   -out [file join $tmp noroute out]] kv_probe_1 [list PATH [join $path :]]
    } -result {1 {kv_probe_1: route: openroad is not on PATH} {route_cells: 1 cells, 0 passed, 1 failed}}

    # LEF RULES
    test route_cells-9 {a Via1 landing 0.205 um from the cell's Metal2 fails} -body {
        rules landing_0205.lef
    } -result {{kv_probe_1: lef: pin A: no Via1 landing, no Via1 of the tech LEF has its Metal1 pad inside a pin rectangle and its Metal2 pad 0.210 um clear of the cell's Metal2}}
    test route_cells-10 {a Via1 landing 0.210 um from the cell's Metal2 passes} -body {
        rules landing_0210.lef
    } -result {}
    test route_cells-11 {internal Metal2 0.425 um from the bottom and top edges fails} -body {
        rules edge_0425.lef
    } -result {{kv_probe_1: lef: OBS Metal2 (0.900 0.425 1.400 1.000): 0.425 um from the cell's bottom edge, under 0.43 um} {kv_probe_1: lef: OBS Metal2 (0.900 2.800 1.400 3.355): 0.425 um from the cell's top edge, under 0.43 um}}
    test route_cells-12 {internal Metal2 0.430 um from the bottom and top edges passes} -body {
        rules edge_0430.lef
    } -result {}
    test route_cells-13 {a signal PIN that lists Metal2 fails} -body {
        rules pin_metal2.lef
    } -result {{kv_probe_1: lef: pin A: PORT lists 1 Metal2 shape, first (0.285 1.930 0.680 2.260), and only Metal1 may be listed}}
    test route_cells-14 {a signal PIN that lists GatPoly fails} -body {
        rules pin_gatpoly.lef
    } -result {{kv_probe_1: lef: pin A: PORT lists 1 GatPoly shape, first (0.300 1.500 0.430 2.400), and only Metal1 may be listed}}

    # ROUTER OUTPUT
    test route_cells-15 {pin access messages are named by pin, and one naming no pin is marked} -body {
        message_failures "x: route: " [read_text [file join $cases openroad_pin_access.txt]]
    } -result {{{x: route: pin MC: pin access, ERROR DRT-0073 No access point for r*_cell/MC (kv_div45_1). (rows 0, 1)} {x: route: pin access, WARNING DRT-0087 No valid pattern for unique instance r*_cell, master is kv_div45_1. (row 2)} {x: route: pin access, ERROR DRT-0085 Valid access pattern combination not found for r*_left_CLK r*_cell r*_right_CLK (row 2)}} 1}
    test route_cells-16 {DRC violations are named by pin and placed in the cell's coordinates} -body {
        drc_failures "x: route: " [file join $cases drc_two.rpt] 2 {0 {3360 3780 R0} 1 {3360 7560 MX}} 3780
    } -result {{x: route: DRC Metal Spacing on Metal2, pin CLK and pin MC, first at (17.535 2.785 17.745 2.795) in the cell (row 0)} {x: route: DRC Short on Metal2, pin Q and the cell's obstructions, first at (19.220 1.665 19.425 1.675) in the cell (row 1)}}
    test route_cells-17 {a DRC count that the report does not hold fails} -body {
        lindex [drc_failures "x: route: " [file join $cases drc_two.rpt] 3 {} 3780] end
    } -result "x: route: 3 DRC violations counted, 2 in [file join $cases drc_two.rpt]"
    test route_cells-18 {a result line that cannot be read fails} -body {
        set file [file join $cases result_garbled.txt]
        expr {[lindex [read_result "x: route: " $file] 0] eq [list "x: route: $file: cannot read 'routed fine'"]}
    } -result 1
    test route_cells-19 {a result without its end line fails} -body {
        set file [file join $cases result_no_end.txt]
        expr {[lindex [read_result "x: route: " $file] 0] eq [list "x: route: $file has no end line"]}
    } -result 1
    test route_cells-20 {a missing result fails} -body {
        set file [file join $tmp none.txt]
        expr {[lindex [read_result "x: route: " $file] 0] eq [list "x: route: openroad wrote no $file"]}
    } -result 1

    file delete -force $tmp
    cleanupTests
}
namespace delete ::kavel::test::route_cells
