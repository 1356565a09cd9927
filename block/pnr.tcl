namespace eval ::kavel::pnr {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    source [file join $root tools openroad wires.tcl]
    variable design kv_presc64_79

    # FLOORPLAN
    # Core origin and size are whole sites (0.48 um) and whole Metal2 tracks (0.42 um) in x,
    # and whole rows in y, so that every cell meets the tracks as in make route-cells.
    variable core_sites 56          ;# 26.88 um
    variable core_rows 6            ;# 22.68 um
    variable margin_x 6.72          ;# room for the ring and the pins
    variable margin_y 7.56
    variable site_width 0.48
    variable row_height 3.78

    # The router stops after its 0th to 5th iterations, as in make route-cells: a clean
    # block routes within them, and later iterations only grind on a block that does not.
    variable iterations 6

    variable seed 1                 ;# detailed router

    proc flow_home {} {
        if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
            return $::env(FLOW_HOME)
        }
        return /opt/orfs/flow
    }

    proc platform {} {
        return [file join [flow_home] platforms ihp-sg13g2]
    }

    # The input files: name -> path, every one of which must be readable.
    proc inputs {} {
        variable root
        variable design
        set platform [platform]
        set files [dict create \
            tech_lef [file join $platform lef sg13g2_tech.lef] \
            kit_lef [file join $platform lef sg13g2_stdcell.lef] \
            kit_typ [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib] \
            kit_slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
            kavel_typ [file join $root liberty kavel_typ_1p20V_25C.lib] \
            kavel_slow [file join $root liberty kavel_slow_1p08V_125C.lib] \
            netlist [file join $root block $design.v] \
            pdn [file join $root block pdn.tcl] \
            tracks [file join $platform make_tracks.tcl] \
            fastroute [file join $platform fastroute.tcl] \
            rcx [file join $platform IHP_rcx_patterns.rules]]
        set lefs [lsort [glob -nocomplain -directory [file join $root lef] *.lef]]
        if {$lefs eq ""} {
            error "no kavel LEF in [file join $root lef]"
        }
        dict set files kavel_lef $lefs
        if {[info exists ::env(KAVEL_LEF)] && $::env(KAVEL_LEF) ne ""} {
            dict set files kavel_lef $::env(KAVEL_LEF)
        }
        dict for {name paths} $files {
            foreach path $paths {
                if {![file readable $path]} {
                    error "cannot read $path ($name)"
                }
            }
        }
        return $files
    }

    proc write_text {file text} {
        set f [open $file w]
        puts -nonewline $f $text
        close $f
    }

    proc read_text {file} {
        set f [open $file r]
        set text [read $f]
        close $f
        return $text
    }

    # Puts a line that names the generating command before a file that OpenROAD wrote.
    proc stamp {file comment} {
        write_text $file "$comment block/pnr.tcl (openroad -exit -no_init block/pnr.tcl)\n[read_text $file]"
    }

    # RESULT
    # result.txt: each count once, each listed item on its own line, and an end line.
    # Returns the failures; an unreadable or incomplete file is a failure of its own.
    variable counts {drc_violations antenna_violations unrouted_nets generated_vias}
    variable items {unrouted_net unrouted_nets generated_via generated_vias}

    proc judge {file} {
        variable counts
        variable items
        if {![file readable $file]} {
            return [list "no result $file"]
        }
        set failures {}
        set found {}
        set listed {}
        set ended 0
        set number 0
        foreach line [split [string trimright [read_text $file] \n] \n] {
            incr number
            set key [lindex [split $line] 0]
            set rest [string range $line [string length $key]+1 end]
            if {$ended} {
                lappend failures "$file:$number: a line after the end line: '$line'"
            } elseif {$key in $counts && ![dict exists $found $key] && [regexp {^[0-9]+$} $rest]} {
                dict set found $key $rest
            } elseif {[dict exists $items $key] && [regexp {^\S+$} $rest]} {
                dict lappend listed [dict get $items $key] $rest
            } elseif {$line eq "end"} {
                set ended 1
            } else {
                lappend failures "$file:$number: cannot read '$line'"
            }
        }
        if {!$ended} {
            lappend failures "$file has no end line"
        }
        foreach key $counts {
            if {![dict exists $found $key]} {
                lappend failures "$file gives no $key"
            }
        }
        dict for {item key} $items {
            set names [expr {[dict exists $listed $key] ? [dict get $listed $key] : {}}]
            dict set listed $key $names
            if {[dict exists $found $key] && [dict get $found $key] != [llength $names]} {
                lappend failures "$file counts [dict get $found $key] $key but lists [llength $names]"
            }
        }
        if {$failures ne ""} {
            return $failures
        }
        foreach {key what} {drc_violations "detailed-route violations"
                            antenna_violations "antenna violations"} {
            if {[dict get $found $key] > 0} {
                lappend failures "[dict get $found $key] $what"
            }
        }
        foreach name [dict get $listed unrouted_nets] {
            lappend failures "net $name is not routed"
        }
        foreach name [dict get $listed generated_vias] {
            lappend failures "via $name is not one of the tech LEF's vias"
        }
        return $failures
    }

    # OPENROAD
    proc run {out} {
        variable design
        variable core_sites
        variable core_rows
        variable margin_x
        variable margin_y
        variable site_width
        variable row_height
        variable iterations
        variable seed
        set files [inputs]
        file mkdir $out
        foreach name [list final.odb final.def final.v final.spef $design.v $design.lef \
                          result.txt drc.rpt antenna.rpt] {
            file delete [file join $out $name]
        }
        set_thread_count 1

        # technology and cells
        read_lef [dict get $files tech_lef]
        set tech [[ord::get_db] getTech]
        set tech_vias [lmap via [$tech getVias] {$via getName}]
        read_lef [dict get $files kit_lef]
        foreach lef [dict get $files kavel_lef] {
            read_lef $lef
        }
        define_corners typ slow
        foreach corner {typ slow} {
            read_liberty -corner $corner [dict get $files kit_$corner]
            read_liberty -corner $corner [dict get $files kavel_$corner]
        }
        read_verilog [dict get $files netlist]
        link_design $design
        set block [ord::get_db_block]
        set written [lsort [lmap inst [$block getInsts] {$inst getName}]]

        # floorplan
        set width [expr {$core_sites * $site_width}]
        set height [expr {$core_rows * $row_height}]
        set core [list $margin_x $margin_y [expr {$margin_x + $width}] [expr {$margin_y + $height}]]
        set die [list 0 0 [expr {2 * $margin_x + $width}] [expr {2 * $margin_y + $height}]]
        initialize_floorplan -die_area $die -core_area $core -site CoreSite
        source [dict get $files tracks]
        source [dict get $files pdn]
        place_pins -hor_layers Metal3 -ver_layers Metal2

        # placement
        # The global placer and the pin placer have no random steps, so a run repeats. On
        # its default grid of 2 by 2 bins for so few cells the placer stops at once with every
        # cell in the middle; on 8 by 8 bins it diverged (GPL-0305) before an overflow of 0.1,
        # so it stops at 0.2 and the detailed placer legalizes the rest.
        global_placement -skip_io -bin_grid_count 8 -overflow 0.2
        detailed_placement
        check_placement -verbose

        # routing
        # The layer range of the platform's config.mk, which sets no via-in-pin layers, and
        # the arguments that ORFS's detail_route.tcl passes by default.
        set ::env(MIN_ROUTING_LAYER) Metal2
        set ::env(MAX_ROUTING_LAYER) Metal5
        source [dict get $files fastroute]
        global_route
        detailed_route -output_drc [file join $out drc.rpt] -output_maze [file join $out maze.txt] \
            -verbose 1 -drc_report_iter_step 5 -droute_end_iter $iterations -or_seed $seed
        set violations [drt::detailed_route_num_drvs]
        set antennas [check_antennas -report_file [file join $out antenna.rpt]]

        # fill
        set fillers {}
        foreach lib [[ord::get_db] getLibs] {
            foreach master [$lib getMasters] {
                if {[string match sg13g2_fill_* [$master getName]]} {
                    lappend fillers [$master getName]
                }
            }
        }
        set fillers [lsort $fillers]
        if {$fillers eq ""} {
            error "the kit's cell LEF has no sg13g2_fill_* cell"
        }
        filler_placement $fillers
        check_placement -verbose

        # result
        set faults [::kavel::openroad::wire_faults $block $tech_vias]
        set unrouted [dict get $faults unrouted]
        set generated [dict get $faults generated]
        set lines [list "drc_violations $violations" "antenna_violations $antennas" \
                       "unrouted_nets [llength $unrouted]"]
        foreach name $unrouted {
            lappend lines "unrouted_net $name"
        }
        lappend lines "generated_vias [llength $generated]"
        foreach name $generated {
            lappend lines "generated_via $name"
        }
        lappend lines end
        set result [file join $out result.txt]
        write_text $result [join $lines \n]\n

        # views
        write_db [file join $out final.odb]
        write_def [file join $out final.def]
        stamp [file join $out final.def] #
        write_verilog -include_pwr_gnd [file join $out final.v]
        stamp [file join $out final.v] //
        write_verilog -remove_cells $fillers [file join $out $design.v]
        stamp [file join $out $design.v] //
        write_abstract_lef [file join $out $design.lef]
        stamp [file join $out $design.lef] #

        # parasitics
        # Extraction reorders every wire and drops the router's patches (RECT) on the way, so
        # it runs after the layout is written and nothing is written from the database after it.
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file [dict get $files rcx]
        write_spef [file join $out final.spef]
        stamp [file join $out final.spef] //

        set failures [judge $result]
        set kept [lsort [lmap inst [$block getInsts] {
            if {[[$inst getMaster] getName] in $fillers} continue
            $inst getName
        }]]
        if {$kept ne $written} {
            lappend failures "the routed block's instances differ from the netlist's"
        }
        return $failures
    }
}

# Run under OpenROAD; sourced for its procedures alone when ::kavel::pnr::library is set.
if {[info commands ::ord::get_db] ne "" && ![info exists ::kavel::pnr::library]} {
    set out build/block
    if {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""} {
        set out $::env(BLOCK_DIR)
    }
    set failures [::kavel::pnr::run $out]
    foreach line $failures {
        puts "pnr: $line"
    }
    if {$failures ne ""} {
        exit 1
    }
    puts "pnr: routed, 0 violations; [file join $out final.odb]"
}
