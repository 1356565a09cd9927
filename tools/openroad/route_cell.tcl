set_thread_count 1
source [file join [file dirname [file normalize [info script]]] wires.tcl]

# INPUTS
foreach name {ROUTE_CELL ROUTE_CELL_LEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "route_cell: $name is not set"
    }
}
set cell $::env(ROUTE_CELL)
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
    set flow_home $::env(FLOW_HOME)
}
set platform [file join $flow_home platforms ihp-sg13g2]

# The router stops after its 0th to 5th iterations. A cell that routes in a row is clean
# within them, and each later stubborn-tile iteration took about a minute on a cell that
# does not route.
set iterations 6

# TECHNOLOGY AND CELLS
read_lef [file join $platform lef sg13g2_tech.lef]
set tech [[ord::get_db] getTech]
set tech_vias {}
foreach via [$tech getVias] {
    lappend tech_vias [$via getName]
}
read_lef [file join $platform lef sg13g2_stdcell.lef]
read_lef $::env(ROUTE_CELL_LEF)
read_verilog design.v
link_design route_$cell
set block [ord::get_db_block]

# FLOORPLAN
# placement.txt: die and core boxes in um, then one line a placed instance with its row,
# site and the orientation that row must have.
set f [open placement.txt r]
set placements {}
foreach line [split [read $f] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[regexp {^(die|core) ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+)$} $line -> what x0 y0 x1 y1]} {
        set area($what) [list $x0 $y0 $x1 $y1]
    } elseif {[regexp {^inst (\S+) ([0-9]+) ([0-9]+) (R0|MX)$} $line -> inst row site orient]} {
        lappend placements $inst $row $site $orient
    } else {
        error "route_cell: placement.txt: cannot read '$line'"
    }
}
close $f
foreach what {die core} {
    if {![info exists area($what)]} {
        error "route_cell: placement.txt gives no $what box"
    }
}
initialize_floorplan -die_area $area(die) -core_area $area(core) -site CoreSite
source [file join $platform make_tracks.tcl]

# PLACEMENT
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
set dbu [$block getDbUnitsPerMicron]
foreach {inst row site orient} $placements {
    if {$row >= [llength $rows]} {
        error "route_cell: $inst is placed in row $row of [llength $rows]"
    }
    set db_row [lindex $rows $row]
    if {[$db_row getOrient] ne $orient} {
        error "route_cell: row $row is [$db_row getOrient], not $orient as $inst needs"
    }
    lassign [$db_row getOrigin] x y
    set x [expr {($x + $site * [$db_row getSpacing]) / double($dbu)}]
    set y [expr {$y / double($dbu)}]
    # FIRM is the database's name for DEF's FIXED
    place_inst -name $inst -location [list $x $y] -orientation $orient -status FIRM
}
foreach inst [$block getInsts] {
    if {![$inst isFixed]} {
        error "route_cell: [$inst getName] is not placed fixed"
    }
}
check_placement -verbose

# ROUTING
# The layer range of the platform's config.mk, which sets no via-in-pin layers, and the
# arguments that ORFS's detail_route.tcl passes by default.
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source [file join $platform fastroute.tcl]
global_route
detailed_route -output_drc drc.rpt -output_maze maze.log -verbose 1 \
    -drc_report_iter_step 5 -droute_end_iter $iterations

# RESULT
set violations [drt::detailed_route_num_drvs]
set faults [::kavel::openroad::wire_faults $block $tech_vias]
set unrouted [dict get $faults unrouted]
set generated [dict get $faults generated]

set f [open result.txt w]
puts $f "drc_violations $violations"
puts $f "unrouted_nets [llength $unrouted]"
foreach name $unrouted {
    puts $f "unrouted_net $name"
}
puts $f "generated_vias [llength $generated]"
foreach name $generated {
    puts $f "generated_via $name"
}
puts $f "end"
close $f
