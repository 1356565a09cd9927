proc kavel_extract_kit_cell_main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    foreach var {CELL BUILD} {
        if {![info exists env($var)] || $env($var) eq ""} {
            error "extract_kit_cell.tcl: $var is not set"
        }
    }
    set name $env(CELL)
    set build $env(BUILD)
    lappend ::auto_path [file join $root lib]
    package require kavel
    set gds [file join [::kavel::kit::dir] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    file mkdir $build
    cd $build

    # read the kit's cell
    drc off
    gds read $gds
    # Magic answers with the cell's name, or 0 where there is none
    if {[cellname list exists $name] eq 0} {
        error "extract_kit_cell.tcl: $gds holds no cell $name"
    }
    load $name
    select top cell
    expand

    # Extract with capacitances and no resistance, with the ext2spice settings that
    # signoff extract uses for the project's own cells.
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o [file join $build $name.spice]
    puts "extract_kit_cell.tcl: $name extracted from $gds"
}

if {[catch kavel_extract_kit_cell_main msg]} {
    puts stderr "extract_kit_cell.tcl: $msg"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
