namespace eval ::kavel::cell {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable directions {input output inout}
    variable uses {signal clock power ground}

    # The source of cell name beside the cells in dir: a library cell, or a part that only
    # a composite places (dir/parts), which has no Liberty and no sign-off entry of its own.
    # Where there is neither, the library cell's path, which load refuses by name.
    proc source_file {dir name} {
        set part [file join $dir parts $name.tcl]
        if {![file readable [file join $dir $name.tcl]] && [file readable $part]} {
            return $part
        }
        return [file join $dir $name.tcl]
    }

    # Whether a cell source is a part's.
    proc is_part {file} {
        return [expr {[file tail [file dirname $file]] eq "parts"}]
    }

    # Load one cell source; returns a dict: name file sizes ports function spice devices.
    proc load {file} {
        set name [file rootname [file tail $file]]
        if {![file readable $file]} {
            error "$file: no such cell source"
        }
        set ns ::cell::$name
        if {[namespace exists $ns]} {
            namespace delete $ns
        }
        if {[catch {uplevel #0 [list source $file]} msg]} {
            error "$file: cell source does not load: $msg"
        }
        if {![namespace exists $ns]} {
            error "$file: defines no namespace $ns"
        }
        foreach var {name sizes ports function spice} {
            if {![info exists ${ns}::$var]} {
                error "$file: $ns has no variable '$var'"
            }
        }
        if {[set ${ns}::name] ne $name} {
            error "$file: name '[set ${ns}::name]' differs from the file's name '$name'"
        }
        return [check $file $name [set ${ns}::sizes] [set ${ns}::ports] \
                    [set ${ns}::function] [set ${ns}::spice]]
    }

    # Check a cell's parts against each other; also used by the sizing study with other
    # sizes. Returns the cell's dict.
    proc check {file name sizes ports function template} {
        check_sizes $file $name $sizes
        set portnames [check_ports $file $ports]
        set spice [substitute $file $sizes $template]
        lassign [parse_subckt $file $name $portnames $spice] devices instances
        return [dict create name $name file $file sizes $sizes ports $ports \
                    function $function spice $spice devices $devices instances $instances]
    }

    # The cell with other sizes: keys it lacks are refused, the rest keep their values.
    proc with_sizes {cell sizes} {
        set file [dict get $cell file]
        set name [dict get $cell name]
        set merged [dict get $cell sizes]
        dict for {key value} $sizes {
            if {![dict exists $merged $key]} {
                error "$file: $name has no size $key"
            }
            dict set merged $key $value
        }
        set ns ::cell::$name
        return [check $file $name $merged [dict get $cell ports] [dict get $cell function] \
                    [set ${ns}::spice]]
    }

    proc on_grid {value} {
        set grid [::kavel::tech::get grid]
        set steps [expr {$value / $grid}]
        return [expr {abs($steps - round($steps)) < 1e-6}]
    }

    proc check_sizes {file name sizes} {
        if {[catch {dict size $sizes}]} {
            error "$file: sizes is not a list of key value pairs"
        }
        dict for {key value} $sizes {
            if {![string is double -strict $value] || $value <= 0} {
                error "$file: $name size $key = '$value' is not a positive number of um"
            }
            # the grid is checked per device, so that the refusal names the device
        }
    }

    proc check_ports {file ports} {
        variable directions
        variable uses
        set names {}
        foreach port $ports {
            if {[llength $port] != 3} {
                error "$file: port '$port' is not {name direction use}"
            }
            lassign $port pname dir use
            if {$dir ni $directions} {
                error "$file: port $pname has direction '$dir', not one of $directions"
            }
            if {$use ni $uses} {
                error "$file: port $pname has use '$use', not one of $uses"
            }
            if {$pname in $names} {
                error "$file: port $pname is listed twice"
            }
            lappend names $pname
        }
        return $names
    }

    # Replace ${key} by the size; a placeholder with no size, or a size no device uses, fails.
    proc substitute {file sizes template} {
        set map {}
        dict for {key value} $sizes {
            if {[string first "\${$key}" $template] < 0} {
                error "$file: size $key is used by no device"
            }
            lappend map "\${$key}" $value
        }
        set text [string map $map $template]
        if {[regexp {\$\{([^\}]*)\}} $text -> missing]} {
            error "$file: the subcircuit names size '$missing', which sizes lacks"
        }
        return $text
    }

    # Parse the substituted subcircuit: its name and port line, and either one X line per
    # device on the kit's 1.2 V models with w and l in um, or (a composite cell) only X lines
    # of other cells, the library's or the kit's, with no parameter. Returns {devices instances}.
    proc parse_subckt {file name portnames spice} {
        variable models
        set lines [split $spice \n]
        set header {}
        set ends 0
        set devices {}
        set instances {}
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$header ne ""} {
                    error "$file: more than one .subckt"
                }
                set header [lrange $words 1 end]
                continue
            }
            if {$first eq ".ends"} {
                set ends 1
                continue
            }
            if {$header eq "" || $ends} {
                error "$file: line outside the subcircuit: $line"
            }
            if {[string index $first 0] ne "x"} {
                error "$file: '$line' is not an X line of a kit device or a cell"
            }
            if {[string first = $line] < 0} {
                lappend instances [parse_instance $file $name $words]
            } else {
                lappend devices [parse_device $file $name $words]
            }
        }
        if {$header eq ""} {
            error "$file: no .subckt line"
        }
        if {!$ends} {
            error "$file: no .ends line"
        }
        if {[lindex $header 0] ne $name} {
            error "$file: .subckt is named '[lindex $header 0]', not $name"
        }
        if {[lrange $header 1 end] ne $portnames} {
            error "$file: .subckt ports '[lrange $header 1 end]' differ from ports '$portnames'"
        }
        if {[llength $devices] == 0 && [llength $instances] == 0} {
            error "$file: the subcircuit has no device"
        }
        if {[llength $devices] && [llength $instances]} {
            error "$file: the subcircuit mixes devices and cells; a composite holds only X lines of cells"
        }
        set seen {}
        foreach item [concat $devices $instances] {
            set key [string tolower [dict get $item name]]
            if {$key in $seen} {
                error "$file: $name has two X lines named [dict get $item name]"
            }
            lappend seen $key
        }
        return [list $devices $instances]
    }

    # An X line of a cell: its nets in the subcell's port order and the subcell's name last.
    proc parse_instance {file name words} {
        set inst [lindex $words 0]
        set sub [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {$sub eq $name} {
            error "$file: $name $inst places the cell inside itself"
        }
        if {[catch {::kavel::compose::subcell_ports [file dirname $file] $sub} ports]} {
            error "$file: $name $inst: $ports"
        }
        if {[llength $nets] != [llength $ports]} {
            error "$file: $name $inst gives [llength $nets] nets to $sub, which has [llength $ports] ports ($ports)"
        }
        set pins {}
        foreach port $ports net $nets {
            dict set pins $port $net
        }
        return [dict create name $inst cell $sub pins $pins]
    }

    proc parse_device {file name words} {
        variable models
        set dev [lindex $words 0]
        if {[llength $words] < 8} {
            error "$file: $name device $dev: expected 'X d g s b model w=.. l=..'"
        }
        lassign [lrange $words 1 5] d g s b model
        if {$model ni $models} {
            error "$file: $name device $dev: model '$model' is not one of $models"
        }
        set params {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=([0-9.eE+-]+)u$} $word -> key value]} {
                error "$file: $name device $dev: parameter '$word' is not key=<number>u"
            }
            dict set params $key $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$file: $name device $dev: no $key"
            }
        }
        set w [dict get $params w]
        set l [dict get $params l]
        set wmin [::kavel::tech::get mos_wmin]
        set lmin [::kavel::tech::get mos_lmin]
        if {$w < $wmin - 1e-9} {
            error "$file: $name device $dev: w=$w um is below the kit's minimum $wmin um"
        }
        if {$l < $lmin - 1e-9} {
            error "$file: $name device $dev: l=$l um is below the kit's minimum $lmin um"
        }
        foreach {key value} [list w $w l $l] {
            if {![on_grid $value]} {
                error "$file: $name device $dev: $key=$value um is off the [::kavel::tech::get grid] um grid"
            }
        }
        return [dict create name $dev d $d g $g s $s b $b model $model w $w l $l]
    }

    # The subcircuit as the library emits it, with a first line saying what made it. A
    # composite's view holds the subcircuits of the parts it places before its own, because
    # no other cell's view holds them.
    proc spice_view {cell} {
        set name [dict get $cell name]
        set file [dict get $cell file]
        set source [file join [file tail [file dirname $file]] [file tail $file]]
        if {[is_part $file]} {
            set source [file join cells $source]
        }
        set text "* $name: generated by tools/emit_spice.tcl from $source; do not edit\n"
        set dir [file dirname $file]
        set parts {}
        if {[dict exists $cell instances]} {
            foreach instance [dict get $cell instances] {
                set sub [dict get $instance cell]
                set part [source_file $dir $sub]
                if {$sub ni $parts && [is_part $part] && [file readable $part]} {
                    lappend parts $sub
                    foreach line [split [string trim [dict get [load $part] spice]] \n] {
                        append text $line \n
                    }
                }
            }
        }
        foreach line [split [string trim [dict get $cell spice]] \n] {
            append text $line \n
        }
        return $text
    }
}
