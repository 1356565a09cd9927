namespace eval ::kavel::route_cells {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    lappend ::auto_path [file join $root lib]
    package require kavel

    # RULES
    variable edge_space 0.43   ;# internal Metal2 from the cell's top and bottom edges
    variable landing_layers {Metal1 Via1 Metal2}   ;# pin layer, cut and pad layer of a landing
    variable signal_layer Metal1

    # The kit's tech LEF gives these router warnings in every run, kit cells alone too.
    variable tech_warnings {DRT-0349}

    # TEST ROWS
    # Row r holds the cell at site offset r/2 (mod 7) and in the row's orientation, R0 in
    # even rows, MX in odd ones, so that 14 rows give each of the 7 residues of the 0.48 um
    # site against the 0.42 um Metal2 track pitch in both orientations.
    variable rows 14
    variable residues 7
    variable buffer {cell sg13g2_buf_1 sites 4 input A output X}
    variable margin_x 3.36     ;# a whole number of sites and of Metal2 tracks
    variable margin_y 3.78

    proc flow_home {} {
        if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
            return $::env(FLOW_HOME)
        }
        return /opt/orfs/flow
    }

    proc tech_lef {} {
        return [file join [flow_home] platforms ihp-sg13g2 lef sg13g2_tech.lef]
    }

    proc read_text {file} {
        set f [open $file r]
        set text [read $f]
        close $f
        return $text
    }

    proc write_text {file text} {
        set f [open $file w]
        puts -nonewline $f $text
        close $f
    }

    # A length in um as whole nm, so that every comparison is exact.
    proc nm {value where} {
        if {![regexp {^-?[0-9]+(\.[0-9]*)?$|^-?\.[0-9]+$} $value]} {
            error "$where: '$value' is not a number"
        }
        set scaled [expr {$value * 1000.0}]
        if {abs($scaled - round($scaled)) > 1e-6} {
            error "$where: $value is finer than 1 nm"
        }
        return [expr {round($scaled)}]
    }

    proc um {value} {
        return [format %.3f [expr {$value / 1000.0}]]
    }

    proc box_text {box} {
        return "([join [lmap v $box {um $v}] { }])"
    }

    # TECH LEF
    # The vias whose cut layer is Via1, each as {layer {boxes}} in nm about its origin, and the
    # Metal2 spacing (M2.b), the first value of the layer's SPACINGTABLE.
    proc read_tech {file} {
        variable landing_layers
        lassign $landing_layers bottom cut top
        if {![file readable $file]} {
            error "cannot read the tech LEF $file"
        }
        set text [read_text $file]

        if {![regexp "\nLAYER $top\\s*\n(.*?)\nEND $top\\s*\n" $text -> body]} {
            error "$file: no LAYER $top"
        }
        if {![regexp {SPACINGTABLE\s+PARALLELRUNLENGTH[^;]*?\n\s*WIDTH\s+\S+\s+(\S+)} $body -> space]} {
            error "$file: LAYER $top has no SPACINGTABLE to read its spacing from"
        }
        set space [nm $space "$file: $top spacing"]
        if {![regexp "\nLAYER $cut\\s*\n(.*?)\nEND $cut\\s*\n" $text -> body]
            || ![regexp {TYPE\s+CUT\s*;} $body]} {
            error "$file: no cut layer $cut"
        }

        set vias {}
        set via ""
        set layer ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set words [regexp -all -inline {[^\s;]+} [regsub {#.*$} $line ""]]
            set key [string toupper [lindex $words 0]]
            if {$via eq ""} {
                if {$key eq "VIA" && [llength $words] >= 2} {
                    set via [lindex $words 1]
                    set shapes {}
                    set layer ""
                }
                continue
            }
            switch -- $key {
                LAYER { set layer [lindex $words 1] }
                RECT {
                    if {$layer eq "" || [llength $words] != 5} {
                        error "$file:$number: cannot read '[string trim $line]'"
                    }
                    dict lappend shapes $layer [lmap v [lrange $words 1 end] {
                        nm $v "$file:$number"
                    }]
                }
                END {
                    if {[lindex $words 1] eq $via} {
                        if {[dict exists $shapes $cut]} {
                            foreach name [list $bottom $top] {
                                if {![dict exists $shapes $name]} {
                                    error "$file: via $via has no $name pad"
                                }
                            }
                            dict set vias $via $shapes
                        }
                        set via ""
                    }
                }
            }
        }
        if {$via ne ""} {
            error "$file: via $via has no END"
        }
        if {[dict size $vias] == 0} {
            error "$file: no via with a $cut cut"
        }
        return [dict create vias $vias space $space]
    }

    # CELL LEF
    # The cell's macro: size in nm, and each pin's direction, use and shapes, and the OBS
    # shapes, as {layer box} in nm. Every line inside the macro must be read; statements
    # that place nothing (CLASS, FOREIGN, SITE, antenna figures) are passed over by name.
    proc read_lef {file cell} {
        if {![file readable $file]} {
            error "cannot read $file"
        }
        set passed_over {CLASS FOREIGN SYMMETRY SITE ANTENNAGATEAREA ANTENNADIFFAREA
            ANTENNAPARTIALMETALAREA ANTENNAPARTIALMETALSIDEAREA ANTENNAPARTIALCUTAREA
            ANTENNAMODEL SHAPE}
        set header {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS NAMESCASESENSITIVE}
        set macro ""
        set found ""
        set context ""
        set number 0
        foreach line [split [read_text $file] \n] {
            incr number
            set text [string trim [regsub {#.*$} $line ""]]
            if {$text eq ""} {
                continue
            }
            set where "$file:$number"
            set words [regexp -all -inline {\S+} $text]
            set key [lindex $words 0]
            set statement [expr {[lindex $words end] eq ";"}]
            if {$statement} {
                set words [lrange $words 0 end-1]
            }
            if {$macro eq ""} {
                if {$key eq "MACRO" && [llength $words] == 2 && !$statement} {
                    set macro [lindex $words 1]
                    set lef [dict create size {} pins {} obs {}]
                    set context macro
                } elseif {$key eq "END" && $words eq "END LIBRARY"} {
                } elseif {$key in $header && $statement} {
                } else {
                    error "$where: cannot read '$text'"
                }
                continue
            }
            switch -- $context/$key {
                macro/SIZE {
                    if {!$statement || [llength $words] != 4 || [lindex $words 2] ne "BY"} {
                        error "$where: cannot read '$text'"
                    }
                    dict set lef size [list [nm [lindex $words 1] $where] [nm [lindex $words 3] $where]]
                }
                macro/ORIGIN {
                    if {!$statement || [llength $words] != 3
                        || [nm [lindex $words 1] $where] != 0 || [nm [lindex $words 2] $where] != 0} {
                        error "$where: only ORIGIN 0 0 is read, not '$text'"
                    }
                }
                macro/PIN {
                    if {$statement || [llength $words] != 2} {
                        error "$where: cannot read '$text'"
                    }
                    set pin [lindex $words 1]
                    if {[dict exists $lef pins $pin]} {
                        error "$where: pin $pin is given twice"
                    }
                    dict set lef pins $pin [dict create direction INPUT use SIGNAL shapes {}]
                    set context pin
                }
                pin/DIRECTION - pin/USE {
                    if {!$statement || [llength $words] < 2} {
                        error "$where: cannot read '$text'"
                    }
                    dict set lef pins $pin [string tolower $key] [lrange $words 1 end]
                }
                pin/PORT {
                    if {$statement || [llength $words] != 1} {
                        error "$where: cannot read '$text'"
                    }
                    set context port
                    set layer ""
                }
                macro/OBS {
                    if {$statement || [llength $words] != 1} {
                        error "$where: cannot read '$text'"
                    }
                    set context obs
                    set layer ""
                }
                port/LAYER - obs/LAYER {
                    if {!$statement || [llength $words] != 2} {
                        error "$where: cannot read '$text'"
                    }
                    set layer [lindex $words 1]
                }
                port/RECT - obs/RECT {
                    if {!$statement || [llength $words] != 5 || $layer eq ""} {
                        error "$where: cannot read '$text'"
                    }
                    set box [lmap v [lrange $words 1 end] {nm $v $where}]
                    lassign $box x0 y0 x1 y1
                    if {$x0 >= $x1 || $y0 >= $y1} {
                        error "$where: empty rectangle '$text'"
                    }
                    if {$context eq "port"} {
                        set data [dict get $lef pins $pin]
                        dict lappend data shapes [list $layer $box]
                        dict set lef pins $pin $data
                    } else {
                        dict lappend lef obs [list $layer $box]
                    }
                }
                port/END - obs/END {
                    if {$words ne "END"} {
                        error "$where: cannot read '$text'"
                    }
                    set context [expr {$context eq "port" ? "pin" : "macro"}]
                }
                pin/END {
                    if {$words ne [list END $pin]} {
                        error "$where: '$text' inside pin $pin"
                    }
                    set context macro
                }
                macro/END {
                    if {$words ne [list END $macro]} {
                        error "$where: '$text' inside macro $macro"
                    }
                    if {$macro eq $cell} {
                        set found $lef
                    }
                    set macro ""
                }
                default {
                    if {$context in {macro pin} && $key in $passed_over && $statement} {
                        continue
                    }
                    error "$where: cannot read '$text'"
                }
            }
        }
        if {$macro ne ""} {
            error "$file: macro $macro has no END"
        }
        if {$found eq ""} {
            error "$file: no MACRO $cell"
        }
        if {[llength [dict get $found size]] != 2} {
            error "$file: macro $cell has no SIZE"
        }
        return $found
    }

    proc signal_pins {lef} {
        set pins {}
        dict for {pin data} [dict get $lef pins] {
            if {[lindex [dict get $data use] 0] ni {POWER GROUND}} {
                lappend pins $pin
            }
        }
        return $pins
    }

    proc layer_boxes {shapes layer} {
        set boxes {}
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                lappend boxes [lindex $shape 1]
            }
        }
        return $boxes
    }

    # LANDING
    # A via centre (x, y) puts every Metal1 pad inside the pin box when it lies in a closed
    # box, and brings a grown Metal2 pad over an obstruction when it lies in an open box.
    # The free centres are the closed box less the open boxes; if any exists, one of them
    # lies on the grid of all their edges, so those points alone are tried.
    proc landing {pin_box via obstructions space} {
        variable landing_layers
        lassign $landing_layers bottom cut top
        lassign $pin_box px0 py0 px1 py1
        set fx0 -Inf; set fy0 -Inf; set fx1 Inf; set fy1 Inf
        foreach pad [dict get $via $bottom] {
            lassign $pad x0 y0 x1 y1
            set fx0 [expr {max($fx0, $px0 - $x0)}]
            set fy0 [expr {max($fy0, $py0 - $y0)}]
            set fx1 [expr {min($fx1, $px1 - $x1)}]
            set fy1 [expr {min($fy1, $py1 - $y1)}]
        }
        if {$fx0 > $fx1 || $fy0 > $fy1} {
            return {}
        }
        set forbidden {}
        set xs [list $fx0 $fx1]
        set ys [list $fy0 $fy1]
        foreach pad [dict get $via $top] {
            lassign $pad x0 y0 x1 y1
            foreach obstruction $obstructions {
                lassign $obstruction ox0 oy0 ox1 oy1
                set box [list [expr {$ox0 - $x1 - $space}] [expr {$oy0 - $y1 - $space}] \
                             [expr {$ox1 - $x0 + $space}] [expr {$oy1 - $y0 + $space}]]
                lappend forbidden $box
                foreach x [list [lindex $box 0] [lindex $box 2]] {
                    if {$x > $fx0 && $x < $fx1} {
                        lappend xs $x
                    }
                }
                foreach y [list [lindex $box 1] [lindex $box 3]] {
                    if {$y > $fy0 && $y < $fy1} {
                        lappend ys $y
                    }
                }
            }
        }
        foreach x [lsort -integer -unique $xs] {
            foreach y [lsort -integer -unique $ys] {
                set free 1
                foreach box $forbidden {
                    lassign $box bx0 by0 bx1 by1
                    if {$x > $bx0 && $x < $bx1 && $y > $by0 && $y < $by1} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    return [list $x $y]
                }
            }
        }
        return {}
    }

    # PART 1: LEF RULES
    proc lef_rules {cell lef tech} {
        variable edge_space
        variable signal_layer
        variable landing_layers
        set top [lindex $landing_layers 2]
        set failures {}
        set obstructions [layer_boxes [dict get $lef obs] $top]
        set space [dict get $tech space]
        set pins [signal_pins $lef]
        if {$pins eq ""} {
            lappend failures "$cell: lef: no signal pin"
        }
        foreach pin $pins {
            set shapes [dict get $lef pins $pin shapes]
            if {$shapes eq ""} {
                lappend failures "$cell: lef: pin $pin: PORT holds no shape"
                continue
            }
            set others {}
            foreach shape $shapes {
                lassign $shape layer box
                if {$layer ne $signal_layer} {
                    dict lappend others $layer $box
                }
            }
            dict for {layer boxes} $others {
                lappend failures "$cell: lef: pin $pin: PORT lists [llength $boxes] $layer\
                    [expr {[llength $boxes] > 1 ? "shapes" : "shape"}], first\
                    [box_text [lindex $boxes 0]], and only $signal_layer may be listed"
            }

            # The Metal2 of other pins blocks a landing as OBS does.
            set blocking $obstructions
            dict for {other data} [dict get $lef pins] {
                if {$other ne $pin} {
                    lappend blocking {*}[layer_boxes [dict get $data shapes] $top]
                }
            }
            set landed 0
            foreach box [layer_boxes $shapes $signal_layer] {
                dict for {name via} [dict get $tech vias] {
                    if {[landing $box $via $blocking $space] ne ""} {
                        set landed 1
                        break
                    }
                }
                if {$landed} {
                    break
                }
            }
            if {!$landed} {
                lappend failures "$cell: lef: pin $pin: no Via1 landing, no Via1 of the tech LEF\
                    has its Metal1 pad inside a pin rectangle and its Metal2 pad [um $space] um clear\
                    of the cell's Metal2"
            }
        }
        lassign [dict get $lef size] width height
        set limit [nm $edge_space "edge_space"]
        foreach box $obstructions {
            lassign $box x0 y0 x1 y1
            set clear [expr {min($y0, $height - $y1)}]
            if {$clear < $limit} {
                lappend failures "$cell: lef: OBS $top [box_text $box]: [um $clear] um from the\
                    cell's [expr {$y0 < $height - $y1 ? "bottom" : "top"}] edge, under $edge_space um"
            }
        }
        return $failures
    }

    # PART 2: CUT COVERAGE
    proc cut_rules {cell lef gds run} {
        variable root
        variable landing_layers
        lassign $landing_layers bottom cut top
        if {![file readable $gds]} {
            return [list "$cell: cuts: cannot read $gds"]
        }
        set lines {}
        set shapes [dict get $lef obs]
        dict for {pin data} [dict get $lef pins] {
            lappend shapes {*}[dict get $data shapes]
        }
        foreach shape $shapes {
            lassign $shape layer box
            if {$layer in [list $bottom $top]} {
                lappend lines "$layer [join [lmap v $box {um $v}] { }]"
            }
        }
        set shapes [file join $run lef_shapes.txt]
        write_text $shapes [join $lines \n]\n
        set python python3
        if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
            set python $::env(PYTHON_EXE)
        }
        set script [file join $root tools klayout cuts.py]
        set rc [catch {exec $python $script --gds $gds --cell $cell --shapes $shapes 2>@1} output]
        set failures {}
        set checked 0
        foreach line [split $output \n] {
            if {[regexp {^uncovered (.*)$} $line -> what]} {
                lappend failures "$cell: cuts: $what"
            } elseif {[regexp {^checked [0-9]+ Via1 cuts, [0-9]+ uncovered$} $line]} {
                set checked 1
            } elseif {[string trim $line] ne "" && $line ne "child process exited abnormally"} {
                lappend failures "$cell: cuts: [regsub {^cuts: } $line {}]"
            }
        }
        if {!$checked} {
            lappend failures "$cell: cuts: cuts.py gave no count of the cuts it checked (exit: $rc)"
        } elseif {$rc && $failures eq ""} {
            lappend failures "$cell: cuts: cuts.py failed without naming a cut"
        }
        return $failures
    }

    # PART 3: OPENROAD
    # The test design: per row, one kit buffer a connected pin on each side of the cell,
    # abutting it. An input is driven by its left buffer and feeds its right one; an output
    # feeds both. Pins left out of connected stay open, and the router does not access them.
    # Returns the cell's place in each row: row -> {x y orientation}, in nm.
    proc write_design {cell lef run rows connected} {
        variable buffer
        variable residues
        variable margin_x
        variable margin_y
        set site [nm [::kavel::tech::get site_width] site_width]
        set height [nm [::kavel::tech::get site_height] site_height]
        lassign [dict get $lef size] width cell_height
        if {$width % $site || $cell_height != $height} {
            error "SIZE [um $width] by [um $cell_height] is not whole sites of one row"
        }
        set cell_sites [expr {$width / $site}]
        foreach pin $connected {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
                error "pin $pin is no plain Verilog name"
            }
        }
        set buffer_sites [dict get $buffer sites]
        set side [expr {[llength $connected] * $buffer_sites}]
        set base [expr {(($side + $residues - 1) / $residues) * $residues}]
        set core_sites [expr {$base + $residues - 1 + $cell_sites + $side}]

        set wires {}
        set instances {}
        set placement {}
        set origins {}
        set x0 [nm $margin_x margin_x]
        set y0 [nm $margin_y margin_y]
        set x1 [expr {$x0 + $core_sites * $site}]
        set y1 [expr {$y0 + $rows * $height}]
        lappend placement "die 0 0 [um [expr {$x1 + $x0}]] [um [expr {$y1 + $y0}]]"
        lappend placement "core [um $x0] [um $y0] [um $x1] [um $y1]"
        set input [dict get $buffer input]
        set output [dict get $buffer output]
        set kit [dict get $buffer cell]
        for {set r 0} {$r < $rows} {incr r} {
            set orient [expr {$r % 2 ? "MX" : "R0"}]
            set at [expr {$base + ($r / 2) % $residues}]
            set ports {}
            set i 0
            foreach pin $connected {
                incr i
                set net n${r}_$pin
                lappend wires $net
                lappend ports ".$pin\($net\)"
                if {[lindex [dict get $lef pins $pin direction] 0] eq "OUTPUT"} {
                    set left ".$input\($net\)"
                } else {
                    set left ".$output\($net\)"
                }
                lappend instances "  $kit r${r}_left_$pin ($left);"
                lappend instances "  $kit r${r}_right_$pin (.$input\($net\));"
                lappend placement "inst r${r}_left_$pin $r [expr {$at - $i * $buffer_sites}] $orient"
                lappend placement "inst r${r}_right_$pin $r\
                    [expr {$at + $cell_sites + ($i - 1) * $buffer_sites}] $orient"
            }
            lappend instances "  $cell r${r}_cell ([join $ports {, }]);"
            lappend placement "inst r${r}_cell $r $at $orient"
            dict set origins $r [list [expr {$x0 + $at * $site}] [expr {$y0 + $r * $height}] $orient]
        }
        set verilog "module route_$cell ();\n"
        foreach net $wires {
            append verilog "  wire $net;\n"
        }
        append verilog [join $instances \n]\nendmodule\n
        write_text [file join $run design.v] $verilog
        write_text [file join $run placement.txt] [join $placement \n]\n
        return $origins
    }

    # NAMES OF THE TEST DESIGN
    # What a net, instance or instance pin stands for: {pin what}, pin empty for the cell as
    # a whole, and what one of pin, cell, buffer. An unknown name gives {}.
    proc name_of {name} {
        set name [regsub {^(net|inst|iterm|obs|blockage):} $name ""]
        if {[regexp {^n[0-9]+_(\w+)$} $name -> pin] || [regexp {^r[0-9]+_cell/(\w+)$} $name -> pin]} {
            return [list $pin pin]
        }
        if {[regexp {^r[0-9]+_cell$} $name]} {
            return [list "" cell]
        }
        if {[regexp {^r[0-9]+_(?:left|right)_(\w+?)(?:/\w+)?$} $name -> pin]} {
            return [list $pin buffer]
        }
        return {}
    }

    proc row_of {name} {
        if {[regexp {^(?:\w+:)?[nr]([0-9]+)_} $name -> row]} {
            return $row
        }
        return ""
    }

    # Rows as text, runs of three or more written as first-last.
    proc rows_text {rows} {
        set rows [lsort -integer -unique [lsearch -all -inline -not $rows ""]]
        if {$rows eq ""} {
            return ""
        }
        set runs {}
        foreach row $rows {
            if {[llength $runs] && [lindex $runs end 1] == $row - 1} {
                lset runs end 1 $row
            } else {
                lappend runs [list $row $row]
            }
        }
        set parts {}
        foreach run $runs {
            lassign $run first last
            if {$last - $first >= 2} {
                lappend parts $first-$last
            } else {
                for {set row $first} {$row <= $last} {incr row} {
                    lappend parts $row
                }
            }
        }
        return " ([expr {[llength $rows] > 1 ? "rows" : "row"}] [join $parts {, }])"
    }

    # ROUTER LOG
    # Every DRT warning and error of the log, as {pin_access level id text names}. Pin
    # access messages are those between the router's start and end of pin access; the
    # instance list that DRT-0085 writes on the lines below it is read with it.
    proc router_messages {text} {
        variable tech_warnings
        set messages {}
        set phase before
        set current {}
        foreach line [split $text \n] {
            if {[string match {\[INFO DRT-0165\]*} $line]} {
                set phase pin_access
            } elseif {[string match {\[INFO DRT-0166\]*} $line]} {
                set phase after
            }
            if {$current ne "" && [regexp {^r[0-9]+_\S+$} [string trim $line]]} {
                lset current 4 [concat [lindex $current 4] [string trim $line]]
                continue
            }
            if {$current ne ""} {
                lappend messages $current
                set current {}
            }
            if {[regexp {^\[(WARNING|ERROR) (DRT-[0-9]+)\] (.*)$} $line -> level id body]
                && !($level eq "WARNING" && $id in $tech_warnings)} {
                set current [list [expr {$phase eq "pin_access"}] $level $id [string trim $body] {}]
            }
        }
        if {$current ne ""} {
            lappend messages $current
        }
        return $messages
    }

    # Router messages grouped by pin and text. Returns {failures unnamed}, unnamed 1 when a
    # pin access message names no pin of the cell.
    proc message_failures {prefix text} {
        set groups {}
        set unnamed 0
        foreach message [router_messages $text] {
            lassign $message pin_access level id body names
            set pins {}
            set rows {}
            foreach name [concat [regexp -all -inline {r[0-9]+_\w+(?:/\w+)?} $body] $names] {
                lappend rows [row_of $name]
                lassign [name_of $name] pin what
                if {[string match */* $name] && $pin ne ""} {
                    lappend pins $pin
                }
            }
            set pins [lsort -unique $pins]
            if {$pin_access && $pins eq ""} {
                set unnamed 1
            }
            set body [regsub -all {r[0-9]+_} [string trim "$body [join $names { }]"] {r*_}]
            dict lappend groups [list $pins $pin_access $level $id $body] {*}$rows
        }
        set failures {}
        dict for {key rows} $groups {
            lassign $key pins pin_access level id body
            set subject [expr {$pins eq "" ? "" : "pin [join $pins {, }]: "}]
            set kind [expr {$pin_access ? "pin access, " : ""}]
            lappend failures "$prefix$subject$kind$level $id $body[rows_text $rows]"
        }
        return [list $failures $unnamed]
    }

    # ROUTER RESULT
    # result.txt of route_cell.tcl: each count once, each listed name on its own line, and
    # an end line. Returns {failures counts listed}.
    proc read_result {prefix file} {
        set failures {}
        set counts {}
        set listed {unrouted_nets {} generated_vias {}}
        set ended 0
        if {![file readable $file]} {
            return [list [list "${prefix}openroad wrote no $file"] {} $listed]
        }
        foreach line [split [string trimright [read_text $file] \n] \n] {
            if {$ended} {
                lappend failures "${prefix}$file has a line after its end: '$line'"
            } elseif {[regexp {^(drc_violations|unrouted_nets|generated_vias) ([0-9]+)$} $line -> key n]
                      && ![dict exists $counts $key]} {
                dict set counts $key $n
            } elseif {[regexp {^unrouted_net (\S+)$} $line -> name]} {
                dict lappend listed unrouted_nets $name
            } elseif {[regexp {^generated_via (\S+)$} $line -> name]} {
                dict lappend listed generated_vias $name
            } elseif {$line eq "end"} {
                set ended 1
            } else {
                lappend failures "${prefix}$file: cannot read '$line'"
            }
        }
        if {!$ended} {
            lappend failures "${prefix}$file has no end line"
        }
        foreach key {drc_violations unrouted_nets generated_vias} {
            if {![dict exists $counts $key]} {
                lappend failures "${prefix}$file gives no $key"
            }
        }
        foreach key {unrouted_nets generated_vias} {
            if {[dict exists $counts $key] && [dict get $counts $key] != [llength [dict get $listed $key]]} {
                lappend failures "${prefix}$file counts [dict get $counts $key] $key\
                    but lists [llength [dict get $listed $key]]"
            }
        }
        return [list $failures $counts $listed]
    }

    # Violations of the router's report grouped by type, layer and what their sources stand
    # for, each group with its first box in the cell's own coordinates; a report that does
    # not hold the counted violations is a failure of its own.
    proc drc_failures {prefix report count origins height} {
        if {![file readable $report]} {
            return [list "${prefix}$count DRC violations, and no report $report"]
        }
        set failures {}
        set groups {}
        set first {}
        set read 0
        set sources {}
        foreach line [split [read_text $report] \n] {
            if {[regexp {^violation type: (.*)$} $line -> type]} {
                set type [string trim $type]
                set sources {}
                incr read
            } elseif {[regexp {^\s*srcs: (.*)$} $line -> sources]} {
            } elseif {[regexp {^\s*bbox = \(([-0-9.]+), ([-0-9.]+)\) - \(([-0-9.]+), ([-0-9.]+)\) on Layer (\S+)$} \
                           $line -> bx0 by0 bx1 by1 layer]} {
                set names {}
                set rows {}
                foreach source $sources {
                    lassign [name_of $source] pin what
                    switch -- $what {
                        pin     { lappend names "pin $pin" }
                        cell    { lappend names "the cell's obstructions" }
                        buffer  { lappend names "the kit buffer of pin $pin" }
                        default { lappend names $source }
                    }
                    lappend rows [row_of $source]
                }
                set key [list $type $layer [lsort -unique $names]]
                if {![dict exists $first $key]} {
                    set box [lmap v [list $bx0 $by0 $bx1 $by1] {nm [format %.3f $v] $report}]
                    dict set first $key [cell_box $box [lsort -integer -unique [lsearch -all -inline -not $rows ""]] \
                                             $origins $height]
                }
                dict lappend groups $key {*}$rows
            } elseif {[string trim $line] ne ""} {
                lappend failures "${prefix}$report: cannot read '[string trim $line]'"
            }
        }
        dict for {key rows} $groups {
            lassign $key type layer names
            lappend failures "${prefix}DRC $type on $layer, [join $names { and }][dict get $first $key][rows_text $rows]"
        }
        if {$read != $count} {
            lappend failures "${prefix}$count DRC violations counted, $read in $report"
        }
        return $failures
    }

    # A box of the test design in the coordinates of the cell in the first of the rows, as
    # text; empty when the violation names no row.
    proc cell_box {box rows origins height} {
        set row [lindex $rows 0]
        if {$row eq "" || ![dict exists $origins $row]} {
            return ""
        }
        lassign [dict get $origins $row] x y orient
        lassign $box x0 y0 x1 y1
        set x0 [expr {$x0 - $x}]
        set x1 [expr {$x1 - $x}]
        if {$orient eq "MX"} {
            lassign [list [expr {$y + $height - $y1}] [expr {$y + $height - $y0}]] y0 y1
        } else {
            set y0 [expr {$y0 - $y}]
            set y1 [expr {$y1 - $y}]
        }
        return ", first at [box_text [list $x0 $y0 $x1 $y1]] in the cell"
    }

    # ROUTER RUNS
    # A run of route_cell.tcl on the test design with the connected pins, in its own folder.
    proc route_job {cell lef_file lef run rows connected label} {
        variable root
        file delete -force $run
        file mkdir $run
        set origins [write_design $cell $lef $run $rows $connected]
        return [dict create cell $cell run $run origins $origins label $label \
                    height [lindex [dict get $lef size] 1] \
                    env [list ROUTE_CELL $cell ROUTE_CELL_LEF [file normalize $lef_file]] \
                    command [list openroad -exit -no_init [file join $root tools openroad route_cell.tcl]]]
    }

    # Runs the jobs, at most workers at a time, each in its folder with its own environment
    # and its output in openroad.log there. Returns the jobs, each with its exit code (rc)
    # and the first line of any error from its exit.
    proc run_jobs {jobs workers} {
        variable pool
        set pool [dict create waiting [dict keys $jobs] running 0 done {}]
        set pwd [pwd]
        while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
            while {[llength [dict get $pool waiting]] && [dict get $pool running] < $workers} {
                set id [lindex [dict get $pool waiting] 0]
                dict set pool waiting [lrange [dict get $pool waiting] 1 end]
                set job [dict get $jobs $id]
                foreach {name value} [dict get $job env] {
                    set ::env($name) $value
                }
                set log [open [file join [dict get $job run] openroad.log] w]
                cd [dict get $job run]
                if {[catch {open |[concat [dict get $job command] [list 2>@1]] r} pipe]} {
                    cd $pwd
                    close $log
                    dict set pool done $id [list 127 $pipe]
                    continue
                }
                cd $pwd
                fconfigure $pipe -blocking 0
                fileevent $pipe readable [list [namespace current]::job_output $id $pipe $log]
                dict incr pool running
            }
            if {[dict get $pool running]} {
                vwait [namespace current]::pool
            }
        }
        dict for {id outcome} [dict get $pool done] {
            lassign $outcome rc message
            dict set jobs $id rc $rc
            dict set jobs $id message $message
        }
        return $jobs
    }

    proc job_output {id pipe log} {
        variable pool
        puts -nonewline $log [read $pipe]
        if {![eof $pipe]} {
            return
        }
        close $log
        fconfigure $pipe -blocking 1
        set rc 0
        set message ""
        if {[catch {close $pipe} message options]} {
            set code [dict get $options -errorcode]
            set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        }
        dict set pool done $id [list $rc [lindex [split [string trim $message] \n] 0]]
        dict incr pool running -1
    }

    # The failures of a finished job, and whether pin access failed without naming a pin.
    proc job_failures {job} {
        set prefix "[dict get $job cell]: route: [dict get $job label]"
        set run [dict get $job run]
        set log [file join $run openroad.log]
        set text [expr {[file readable $log] ? [read_text $log] : ""}]
        set failures {}
        if {[dict get $job rc]} {
            set last [lindex [regexp -all -inline -line {^\[ERROR [^\]]*\].*$|^Error.*$} $text] end]
            if {$last eq ""} {
                set last [dict get $job message]
            }
            lappend failures "${prefix}openroad failed ([string trimright $last]); see $log"
        }
        lassign [message_failures $prefix $text] found unnamed
        lappend failures {*}$found
        if {[dict get $job rc]} {
            return [list $failures $unnamed]
        }

        lassign [read_result $prefix [file join $run result.txt]] found counts listed
        lappend failures {*}$found
        set unrouted {}
        foreach net [dict get $listed unrouted_nets] {
            dict lappend unrouted [lindex [name_of $net] 0] [row_of $net]
        }
        dict for {pin rows} $unrouted {
            lappend failures "${prefix}pin $pin: net unrouted[rows_text $rows]"
        }
        foreach via [dict get $listed generated_vias] {
            lappend failures "${prefix}via $via is not one of the tech LEF's vias"
        }
        if {[dict exists $counts drc_violations] && [dict get $counts drc_violations] > 0} {
            lappend failures {*}[drc_failures $prefix [file join $run drc.rpt] \
                                     [dict get $counts drc_violations] [dict get $job origins] \
                                     [dict get $job height]]
        }
        return [list $failures $unnamed]
    }

    # PART 3 FOR ALL CELLS
    # cells: cell -> {lef_file lef run}. Each cell is routed with every pin connected; a
    # pin access failure that names no pin is run again with one pin connected at a time,
    # so that the pins which fail alone are named. Returns cell -> failures.
    proc route_cells {cells rows workers} {
        set results {}
        if {[auto_execok openroad] eq ""} {
            dict for {cell data} $cells {
                dict set results $cell [list "$cell: route: openroad is not on PATH"]
            }
            return $results
        }
        set jobs {}
        dict for {cell data} $cells {
            dict set results $cell {}
            lassign $data lef_file lef run
            set pins [signal_pins $lef]
            if {[catch {route_job $cell $lef_file $lef $run $rows $pins ""} job]} {
                dict set results $cell [list "$cell: route: $job"]
                continue
            }
            dict set jobs $cell $job
        }
        set again {}
        dict for {cell job} [run_jobs $jobs $workers] {
            lassign [job_failures $job] failures unnamed
            dict set results $cell $failures
            lassign [dict get $cells $cell] lef_file lef run
            set pins [signal_pins $lef]
            if {$unnamed && [llength $pins] > 1} {
                foreach pin $pins {
                    dict set again [list $cell $pin] [route_job $cell $lef_file $lef \
                        [file join $run pin_$pin] $rows [list $pin] "pin $pin (connected alone): "]
                }
            }
        }
        set failed {}
        dict for {key job} [run_jobs $again $workers] {
            lassign $key cell pin
            set failures [lindex [job_failures $job] 0]
            dict lappend results $cell {*}$failures
            if {$failures ne ""} {
                dict lappend failed $cell $pin
            }
        }
        foreach key [dict keys $again] {
            lassign $key cell pin
            if {![dict exists $failed $cell]} {
                dict lappend results $cell "$cell: route: every pin passes when connected alone;\
                    pin access fails only with all of them connected"
                dict set failed $cell {}
            }
        }
        return $results
    }

    # MAIN
    proc workers {} {
        if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
            error "nproc gives '$count'"
        }
        return $count
    }

    proc main {argv} {
        variable root
        variable rows
        set usage "usage: tclsh tools/route_cells.tcl ?-lef DIR? ?-gds DIR? ?-out DIR? ?-rows N? CELL ..."
        set options [dict create \
            -lef [file join $root build views lef] \
            -gds [file join $root build gds] \
            -out [file join $root build route_cells] \
            -rows $rows]
        set cells {}
        while {[llength $argv]} {
            set argv [lassign $argv word]
            if {[string match -* $word]} {
                if {![dict exists $options $word] || ![llength $argv]} {
                    error $usage
                }
                set argv [lassign $argv value]
                dict set options $word $value
            } else {
                lappend cells $word
            }
        }
        if {$cells eq ""} {
            error $usage
        }
        set count [dict get $options -rows]
        if {![string is integer -strict $count] || $count < 1} {
            error "-rows '$count' is not a whole number above 0"
        }
        set tech [read_tech [tech_lef]]

        # LEF rules and cuts
        set results {}
        set routed {}
        foreach cell $cells {
            set lef_file [file join [dict get $options -lef] $cell.lef]
            set gds [file join [dict get $options -gds] $cell.gds]
            set run [file join [dict get $options -out] $cell]
            file delete -force $run
            file mkdir $run
            if {[catch {read_lef $lef_file $cell} lef]} {
                dict set results $cell [list "$cell: lef: $lef" \
                    "$cell: cuts: not run, the LEF was not read" \
                    "$cell: route: not run, the LEF was not read"]
                continue
            }
            set failures {}
            foreach {part command} {lef {lef_rules $cell $lef $tech} cuts {cut_rules $cell $lef $gds $run}} {
                if {[catch $command found]} {
                    lappend failures "$cell: $part: $found"
                } else {
                    lappend failures {*}$found
                }
            }
            dict set results $cell $failures
            dict set routed $cell [list $lef_file $lef $run]
        }

        # router
        if {[dict size $routed]} {
            dict for {cell failures} [route_cells $routed $count [workers]] {
                dict lappend results $cell {*}$failures
            }
        }

        set passed 0
        foreach cell $cells {
            set failures [dict get $results $cell]
            foreach line $failures {
                puts $line
            }
            if {$failures eq ""} {
                puts "$cell: passed"
                incr passed
            }
        }
        set failed [expr {[llength $cells] - $passed}]
        puts "route_cells: [llength $cells] cells, $passed passed, $failed failed"
        return [expr {$failed > 0}]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::kavel::route_cells::main $::argv} status]} {
        puts stderr "route_cells.tcl: $status"
        exit 1
    }
    exit $status
}
