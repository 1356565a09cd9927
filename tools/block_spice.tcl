namespace eval ::kavel::block_spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    lappend ::auto_path [file join $root lib]
    package require kavel

    variable usage {usage:
  tclsh tools/block_spice.tcl ?-lef BLOCK_LEF? ?-cells DIR? ?-cell_lef DIR? ?-kit_cdl FILE? ?-kit_lef FILE? VERILOG SPICE
  tclsh tools/block_spice.tcl -compare ?-cells DIR? ?-kit_cdl FILE? DEF SPICE}

    # SPICE names keep letters, digits, _ . and the bus brackets; any other character of
    # an escaped Verilog name becomes _.
    variable plain_characters {[^A-Za-z0-9_.\[\]]}

    # DEF component attributes, after a +
    variable def_attributes {SOURCE EEQMASTER PLACED FIXED COVER UNPLACED MASKSHIFT HALO
        ROUTEHALO WEIGHT REGION PROPERTY}

    proc fail {message} {
        return -code error -errorcode {KAVEL BLOCK_SPICE} $message
    }

    proc read_text {file} {
        if {[catch {open $file r} f]} {
            fail "cannot read $file"
        }
        set text [read $f]
        close $f
        return $text
    }

    proc kit_cdl {} {
        return [file join [::kavel::kit::root] ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    }

    proc kit_lef {} {
        return [file join [::kavel::kit::root] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    }

    # SUBCIRCUITS

    # Lines of a SPICE or CDL text with continuations joined, as {number text}; comment
    # and blank lines dropped.
    proc spice_lines {text} {
        set lines {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {![llength $lines]} {
                    fail "line $number continues no line"
                }
                lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
                continue
            }
            lappend lines [list $number $line]
        }
        return $lines
    }

    # The subcircuits of a SPICE or CDL file as {name {ports {...} parts {...}}}, where
    # parts lists each element's subcircuit or model, and "" for a primitive device.
    proc read_subcircuits {file} {
        set found {}
        set name ""
        foreach pair [spice_lines [read_text $file]] {
            lassign $pair number line
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$name ne ""} {
                    fail "$file:$number: .subckt inside .subckt $name"
                }
                set name [lindex $words 1]
                if {$name eq ""} {
                    fail "$file:$number: .subckt without a name"
                }
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                set parts {}
            } elseif {$first eq ".ends"} {
                if {$name eq ""} {
                    fail "$file:$number: .ends without .subckt"
                }
                dict set found $name [dict create ports $ports parts $parts]
                set name ""
            } elseif {$name eq "" || [string index $first 0] eq "."} {
                continue
            } elseif {[string index $first 0] eq "x"} {
                set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
                if {![llength $nodes]} {
                    fail "$file:$number: cannot read '$line'"
                }
                lappend parts [lindex $nodes end]
            } elseif {[string is alpha -strict [string index $first 0]]} {
                lappend parts ""
            } else {
                fail "$file:$number: cannot read '$line'"
            }
        }
        if {$name ne ""} {
            fail "$file: .subckt $name has no .ends"
        }
        return $found
    }

    # The cells that a block may use: the kit's CDL and every .spice file of cells_dir.
    proc read_library {cells_dir kit_cdl} {
        if {![file isdirectory $cells_dir]} {
            fail "no folder $cells_dir for the cells' netlists"
        }
        set files [list $kit_cdl {*}[lsort [glob -nocomplain -directory $cells_dir *.spice]]]
        set library {}
        foreach file $files {
            dict for {name subcircuit} [read_subcircuits $file] {
                if {[dict exists $library $name]
                    && [dict get $library $name ports] ne [dict get $subcircuit ports]} {
                    fail "$file: .subckt $name has other ports than in an earlier file"
                }
                if {![dict exists $library $name]} {
                    dict set library $name $subcircuit
                }
            }
        }
        return $library
    }

    # Whether a subcircuit holds a device, itself or in a subcircuit under it. An X line
    # of a name that is no subcircuit calls a device model (sg13_lv_nmos).
    proc has_devices {library name {above {}}} {
        if {$name in $above} {
            fail "the subcircuit $name holds itself"
        }
        foreach part [dict get $library $name parts] {
            if {$part eq "" || ![dict exists $library $part]} {
                return 1
            }
            if {[has_devices $library $part [list {*}$above $name]]} {
                return 1
            }
        }
        return 0
    }

    proc require_cell {library cell where} {
        if {![dict exists $library $cell]} {
            fail "$where: unknown cell $cell, neither in the kit's CDL nor among the cells' netlists"
        }
    }

    # LEF

    # The macros of a LEF file as {name {pin {direction D use U} ...}}, pins in the
    # file's order.
    proc read_lef {file} {
        set macros {}
        set macro ""
        set pin ""
        set skip ""
        set number 0
        foreach line [split [read_text $file] \n] {
            incr number
            regsub {#.*} $line {} line
            set words [regexp -all -inline {\S+} $line]
            set key [lindex $words 0]
            if {$skip ne ""} {
                if {$key eq "END" && [lrange $words 1 end] eq [lrange $skip 1 end]} {
                    set skip ""
                }
                continue
            }
            if {$macro eq ""} {
                if {$key eq "PROPERTYDEFINITIONS"} {
                    set skip {PROPERTYDEFINITIONS PROPERTYDEFINITIONS}
                } elseif {$key eq "MACRO" && [llength $words] == 2} {
                    set macro [lindex $words 1]
                    dict set macros $macro {}
                }
                continue
            }
            if {$pin eq ""} {
                switch -- $key {
                    PIN {
                        set pin [lindex $words 1]
                        dict set macros $macro $pin {direction "" use SIGNAL}
                    }
                    OBS {
                        set skip OBS
                    }
                    END {
                        if {[lindex $words 1] eq $macro} {
                            set macro ""
                        }
                    }
                }
                continue
            }
            switch -- $key {
                DIRECTION - USE {
                    if {[lindex $words end] ne ";" || [llength $words] != 3
                        && [lrange $words 1 end] ne {OUTPUT TRISTATE ;}} {
                        fail "$file:$number: cannot read '[string trim $line]'"
                    }
                    dict set macros $macro $pin [string tolower $key] [lindex $words 1]
                }
                PORT {
                    set skip PORT
                }
                END {
                    if {[lindex $words 1] eq $pin} {
                        set pin ""
                    }
                }
            }
        }
        if {$macro ne ""} {
            fail "$file: MACRO $macro has no END"
        }
        return $macros
    }

    # VERILOG

    # Tokens of a Verilog text as {kind text line}: kind is name (escaped names without
    # their backslash), number or mark.
    proc verilog_tokens {file} {
        set text [read_text $file]
        set tokens {}
        set line 1
        set i 0
        set n [string length $text]
        while {$i < $n} {
            set c [string index $text $i]
            if {$c eq "\n"} {
                incr line
                incr i
            } elseif {[string is space $c]} {
                incr i
            } elseif {[string range $text $i [expr {$i + 1}]] eq "//"} {
                set end [string first \n $text $i]
                set i [expr {$end < 0 ? $n : $end}]
            } elseif {[string range $text $i [expr {$i + 1}]] eq "/*"} {
                set end [string first "*/" $text [expr {$i + 2}]]
                if {$end < 0} {
                    fail "$file:$line: comment without an end"
                }
                incr line [regexp -all \n [string range $text $i $end]]
                set i [expr {$end + 2}]
            } elseif {$c eq "\\"} {
                regexp -start $i {\A\\(\S+)} $text -> name
                if {![info exists name]} {
                    fail "$file:$line: an escaped name without characters"
                }
                lappend tokens [list name $name $line]
                incr i [expr {[string length $name] + 1}]
                unset name
            } elseif {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_$]*} $text word]} {
                lappend tokens [list name $word $line]
                incr i [string length $word]
            } elseif {[regexp -start $i {\A[0-9]+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)?} $text word]} {
                lappend tokens [list number $word $line]
                incr i [string length $word]
            } else {
                lappend tokens [list mark $c $line]
                incr i
            }
        }
        return $tokens
    }

    # The module of a structural netlist as a dict: name, header (port names in order),
    # nets {name {kind K low L high H}} with kind input, output, inout or wire and L H the
    # bus bits ("" for a scalar), and instances, each {cell C name N pins {pin net ...}},
    # net a pair {name bit} or "" for an empty connection.
    proc read_verilog {file} {
        set tokens [verilog_tokens $file]
        set k 0
        set module {}

        # the next token, which must be of kind (or the text given)
        set next [list {kind {text ""}} {
            upvar 1 tokens tokens k k file file
            if {$k >= [llength $tokens]} {
                fail "$file: ends inside the module"
            }
            lassign [lindex $tokens $k] found_kind found_text line
            if {$found_kind ne $kind || ($text ne "" && $found_text ne $text)} {
                fail "$file:$line: cannot read '$found_text', expected [expr {$text eq "" ? "a $kind" : "'$text'"}]"
            }
            incr k
            return $found_text
        } [namespace current]]
        set peek {{} {
            upvar 1 tokens tokens k k
            return [lindex $tokens $k 1]
        }}

        apply $next name module
        dict set module name [apply $next name]
        set header {}
        apply $next mark (
        if {[apply $peek] ne ")"} {
            lappend header [apply $next name]
            while {[apply $peek] eq ","} {
                incr k
                lappend header [apply $next name]
            }
        }
        apply $next mark )
        apply $next mark \;
        dict set module header $header
        dict set module file $file
        dict set module nets {}
        dict set module instances {}

        while 1 {
            set word [apply $next name]
            if {$word eq "endmodule"} {
                break
            }
            if {$word in {input output inout wire}} {
                set kind $word
                if {$kind ne "wire" && [apply $peek] eq "wire"} {
                    incr k
                }
                set low ""
                set high ""
                if {[apply $peek] eq "\["} {
                    incr k
                    set msb [apply $next number]
                    apply $next mark :
                    set lsb [apply $next number]
                    apply $next mark \]
                    if {![string is digit -strict $msb] || ![string is digit -strict $lsb]} {
                        fail "$file:[lindex $tokens $k 2]: cannot read the range \[$msb:$lsb\]"
                    }
                    set low [expr {min($msb, $lsb)}]
                    set high [expr {max($msb, $lsb)}]
                }
                while 1 {
                    set line [lindex $tokens $k 2]
                    set name [apply $next name]
                    if {[dict exists $module nets $name]} {
                        fail "$file:$line: $name is declared twice"
                    }
                    dict set module nets $name [dict create kind $kind low $low high $high]
                    if {[apply $peek] ne ","} {
                        break
                    }
                    incr k
                }
                apply $next mark \;
                continue
            }
            if {$word in {assign module supply0 supply1 tri wand wor reg parameter defparam}} {
                fail "$file:[lindex $tokens [expr {$k - 1}] 2]: cannot read '$word' in a flat netlist of cells"
            }

            # an instance
            set line [lindex $tokens [expr {$k - 1}] 2]
            set cell $word
            set name [apply $next name]
            set pins {}
            apply $next mark (
            if {[apply $peek] ne ")"} {
                while 1 {
                    apply $next mark .
                    set pin [apply $next name]
                    apply $next mark (
                    set net ""
                    if {[apply $peek] ne ")"} {
                        set net [list [apply $next name] ""]
                        if {[apply $peek] eq "\["} {
                            incr k
                            lset net 1 [apply $next number]
                            apply $next mark \]
                        }
                    }
                    apply $next mark )
                    if {[dict exists $pins $pin]} {
                        fail "$file:$line: $name connects $pin twice"
                    }
                    dict set pins $pin $net
                    if {[apply $peek] ne ","} {
                        break
                    }
                    incr k
                }
            }
            apply $next mark )
            apply $next mark \;
            dict lappend module instances [dict create cell $cell name $name pins $pins line $line]
        }
        if {$k < [llength $tokens]} {
            fail "$file:[lindex $tokens $k 2]: more than one module"
        }

        # every header port declared with a direction, and every direction in the header
        dict for {name net} [dict get $module nets] {
            set kind [dict get $net kind]
            if {$kind ne "wire" && $name ni $header} {
                fail "$file: $name is declared $kind but is no port of [dict get $module name]"
            }
        }
        foreach name $header {
            if {![dict exists $module nets $name] || [dict get $module nets $name kind] eq "wire"} {
                fail "$file: the port $name has no direction"
            }
        }
        return $module
    }

    # NAMES

    # A Verilog net or instance name (with its bit, if any) as written in SPICE.
    proc spice_name {name {bit ""}} {
        variable plain_characters
        if {$bit ne ""} {
            append name "\[$bit\]"
        }
        regsub -all $plain_characters $name _ name
        return $name
    }

    # A Verilog net {name bit} as Verilog writes it, for messages.
    proc verilog_name {net} {
        lassign $net name bit open
        if {$open ne ""} {
            return "$name (open)"
        }
        if {$bit ne ""} {
            return "$name\[$bit\]"
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
            return $name
        }
        return "\\$name "
    }

    # A SPICE name for a Verilog one (net a pair {name bit}), failing where two Verilog
    # names would become one SPICE name (SPICE ignores case) or a net would become the
    # ground node 0.
    proc claim {namesVar what net spice} {
        upvar 1 $namesVar names
        set key [string tolower $spice]
        if {$key eq "0"} {
            fail "the $what [verilog_name $net] would become SPICE's ground node 0"
        }
        if {[dict exists $names $key] && [dict get $names $key] ne $net} {
            fail "the ${what}s [verilog_name [dict get $names $key]] and [verilog_name $net] both become $spice in SPICE"
        }
        dict set names $key $net
        return $spice
    }

    # The SPICE name of a connection {name bit}, after checking it against the declarations.
    proc net_spice {module net where} {
        lassign $net name bit
        if {![dict exists $module nets $name]} {
            fail "$where: the net $name is not declared"
        }
        set low [dict get $module nets $name low]
        set high [dict get $module nets $name high]
        if {$bit eq "" && $low ne ""} {
            fail "$where: the whole bus $name is connected to one pin"
        }
        if {$bit ne "" && ($low eq "" || $bit < $low || $bit > $high)} {
            fail "$where: $name\[$bit\] is no bit of a declared bus"
        }
        return [spice_name $name $bit]
    }

    # WRITING

    # The SPICE netlist of the module: {ports lines skipped}.
    proc netlist {module library cell_lefs kit_lef block_lef} {
        set module_name [dict get $module name]
        set net_names {}
        set instance_names {}
        set lines {}
        set skipped 0
        set supplies {power {} ground {}}
        set lefs [dict create kit [read_lef $kit_lef]]

        foreach instance [dict get $module instances] {
            dict with instance {}
            set where "[dict get $module file]:$line: instance [verilog_name [list $name ""]]"
            require_cell $library $cell $where
            if {![has_devices $library $cell]} {
                incr skipped
                continue
            }

            # the cell's pins from its LEF
            set macros [dict get $lefs kit]
            if {![dict exists $macros $cell]} {
                set file [file join $cell_lefs $cell.lef]
                if {![dict exists $lefs $file]} {
                    dict set lefs $file [read_lef $file]
                }
                set macros [dict get $lefs $file]
                if {![dict exists $macros $cell]} {
                    fail "$where: $file has no MACRO $cell"
                }
            }
            set lef_pins [dict get $macros $cell]
            set ports [dict get $library $cell ports]
            if {[lsort [dict keys $lef_pins]] ne [lsort $ports]} {
                fail "$cell: the LEF's pins [lsort [dict keys $lef_pins]] differ from the subcircuit's ports [lsort $ports]"
            }

            foreach pin [dict keys $pins] {
                if {$pin ni $ports} {
                    fail "$where: $pin is no port of $cell"
                }
            }
            set nodes {}
            foreach port $ports {
                set use [string tolower [dict get $lef_pins $port use]]
                set net ""
                if {[dict exists $pins $port]} {
                    set net [dict get $pins $port]
                }
                if {$net eq ""} {
                    if {[dict get $lef_pins $port direction] ne "OUTPUT"} {
                        fail "$where: the pin $port of $cell is not connected"
                    }
                    # an open output gets a net of its own
                    set own [list $name/$port "" open]
                    lappend nodes [claim net_names net $own [spice_name nc_${name}_$port]]
                    continue
                }
                set spice [claim net_names net $net [net_spice $module $net $where]]
                lappend nodes $spice
                if {$use in {power ground} && $spice ni [dict get $supplies $use]} {
                    dict lappend supplies $use $spice
                }
            }
            set x [claim instance_names instance [list $name ""] X[spice_name $name]]
            lappend lines "$x [join $nodes] $cell"
        }

        # ports: the header's, each bus from its lowest bit, then supplies not in it
        set ports {}
        foreach name [dict get $module header] {
            set low [dict get $module nets $name low]
            if {$low eq ""} {
                lappend ports [claim net_names net [list $name ""] [spice_name $name]]
                continue
            }
            for {set bit $low} {$bit <= [dict get $module nets $name high]} {incr bit} {
                lappend ports [claim net_names net [list $name $bit] [spice_name $name $bit]]
            }
        }
        foreach supply [list {*}[dict get $supplies power] {*}[dict get $supplies ground]] {
            if {$supply ni $ports} {
                lappend ports $supply
            }
        }

        # the block's LEF gives the order where it is given
        if {$block_lef ne ""} {
            set macros [read_lef $block_lef]
            if {![dict exists $macros $module_name]} {
                fail "$block_lef has no MACRO $module_name"
            }
            set order [dict keys [dict get $macros $module_name]]
            if {[lsort $order] ne [lsort $ports]} {
                fail "the pins of $block_lef ([join $order]) differ from the netlist's ports ([join $ports])"
            }
            set ports $order
        }
        return [list $ports $lines $skipped]
    }

    proc write_spice {verilog spice options} {
        file delete $spice
        set module [read_verilog $verilog]
        set library [read_library [dict get $options -cells] [dict get $options -kit_cdl]]
        lassign [netlist $module $library [dict get $options -cell_lef] \
                     [dict get $options -kit_lef] [dict get $options -lef]] ports lines skipped
        set name [dict get $module name]
        set command [list tclsh tools/block_spice.tcl {*}[dict get $options argv]]
        set text "* $name: generated by make block ($command) from $verilog; do not edit\n"
        append text ".subckt $name [join $ports]\n"
        foreach line $lines {
            append text $line\n
        }
        append text ".ends $name\n"
        set f [open $spice w]
        puts -nonewline $f $text
        close $f
        puts "block_spice: $spice: [llength $lines] X lines, $skipped instances without devices left out, [llength $ports] ports"
    }

    # COMPARISON

    # The DEF's design name and COMPONENTS as {design name count N components {{name cell} ...}}.
    proc read_def {file} {
        variable def_attributes
        set design ""
        set count ""
        set components {}
        set inside 0
        set statement {}
        set number 0
        foreach line [split [read_text $file] \n] {
            incr number
            regsub {(^|\s)#.*} $line {} line
            set words [regexp -all -inline {\S+} $line]
            if {!$inside} {
                if {[lindex $words 0] eq "DESIGN"} {
                    set design [lindex $words 1]
                } elseif {[lindex $words 0] eq "COMPONENTS"} {
                    if {$count ne ""} {
                        fail "$file:$number: a second COMPONENTS section"
                    }
                    if {[llength $words] != 3 || ![string is digit -strict [lindex $words 1]]
                        || [lindex $words 2] ne ";"} {
                        fail "$file:$number: cannot read '[string trim $line]'"
                    }
                    set count [lindex $words 1]
                    set inside 1
                    set first $number
                }
                continue
            }
            if {$words eq {END COMPONENTS}} {
                if {[llength $statement]} {
                    fail "$file:$number: a component without its ;"
                }
                set inside 0
                continue
            }
            foreach word $words {
                if {![llength $statement]} {
                    set start $number
                }
                if {$word ne ";"} {
                    lappend statement $word
                    continue
                }
                # - name cell { + ATTRIBUTE value ... }
                if {[lindex $statement 0] ne "-" || [llength $statement] < 3
                    || [string index [lindex $statement 1] 0] eq "+"
                    || [string index [lindex $statement 2] 0] eq "+"} {
                    fail "$file:$start: cannot read the component '[join $statement] ;'"
                }
                set rest [lrange $statement 3 end]
                while {[llength $rest]} {
                    if {[lindex $rest 0] ne "+" || [lindex $rest 1] ni $def_attributes} {
                        fail "$file:$start: cannot read the component '[join $statement] ;'"
                    }
                    set next [lsearch -start 2 -exact $rest +]
                    set rest [expr {$next < 0 ? {} : [lrange $rest $next end]}]
                }
                regsub -all {\\(.)} [lindex $statement 1] {\1} name
                lappend components [list $name [lindex $statement 2]]
                set statement {}
            }
        }
        if {$count eq ""} {
            fail "$file: no COMPONENTS section"
        }
        if {$inside} {
            fail "$file:$first: the COMPONENTS section has no END COMPONENTS"
        }
        if {[llength $components] != $count} {
            fail "$file:$first: COMPONENTS $count, but the section lists [llength $components]"
        }
        return [dict create design $design components $components]
    }

    # The written netlist as {name N instances {{X cell} ...}}: one .subckt of X lines.
    proc read_netlist {file} {
        set lines [lassign [split [read_text $file] \n] title]
        if {![string match {\* *} $title]} {
            fail "$file:1: the title line is not a comment"
        }
        set name ""
        set ended 0
        set instances {}
        foreach pair [spice_lines [join $lines \n]] {
            lassign $pair number line
            incr number
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt" && $name eq "" && [llength $words] >= 2} {
                set name [lindex $words 1]
            } elseif {$first eq ".ends" && $name ne "" && !$ended} {
                set ended 1
            } elseif {[string index $first 0] eq "x" && $name ne "" && !$ended
                      && [llength $words] >= 3 && ![string match *=* $line]} {
                lappend instances [list [lindex $words 0] [lindex $words end]]
            } else {
                fail "$file:$number: cannot read '$line'"
            }
        }
        if {$name eq "" || !$ended} {
            fail "$file: no whole .subckt"
        }
        return [dict create name $name instances $instances]
    }

    # Empty when every DEF component with devices has exactly one X line of its cell and
    # every X line a component; else the first mismatch.
    proc compare {def spice library} {
        set placed [read_def $def]
        set netlist [read_netlist $spice]
        if {[dict get $placed design] ne [dict get $netlist name]} {
            return "the DEF's design [dict get $placed design] is not the netlist's .subckt [dict get $netlist name]"
        }
        set lines {}
        foreach instance [dict get $netlist instances] {
            lassign $instance x cell
            set key [string tolower $x]
            if {[dict exists $lines $key]} {
                return "the netlist has two X lines named $x"
            }
            dict set lines $key $instance
        }
        set with_devices 0
        set seen {}
        foreach component [dict get $placed components] {
            lassign $component name cell
            require_cell $library $cell "$def, component $name"
            set key [string tolower X[spice_name $name]]
            if {[dict exists $seen $key]} {
                return "the DEF components [dict get $seen $key] and $name both become X[spice_name $name]"
            }
            dict set seen $key $name
            set devices [has_devices $library $cell]
            if {![dict exists $lines $key]} {
                if {$devices} {
                    return "the component $name ($cell) has no X line"
                }
                continue
            }
            lassign [dict get $lines $key] x line_cell
            if {!$devices} {
                return "the X line $x stands for the component $name, whose cell $cell has no devices"
            }
            if {$line_cell ne $cell} {
                return "the component $name is $cell in the DEF and $line_cell in the netlist"
            }
            incr with_devices
        }
        foreach {key instance} $lines {
            if {![dict exists $seen $key]} {
                return "the X line [lindex $instance 0] ([lindex $instance 1]) has no component in the DEF"
            }
        }
        puts "block_spice: $spice matches $def: [llength [dict get $placed components]] components, $with_devices with devices"
        return ""
    }

    # MAIN

    proc main {argv} {
        variable root
        variable usage
        set options [dict create -lef "" -cells [file join $root build spice] \
                         -cell_lef [file join $root lef] -kit_cdl [kit_cdl] -kit_lef [kit_lef] \
                         -compare 0 argv $argv]
        set files {}
        for {set i 0} {$i < [llength $argv]} {incr i} {
            set word [lindex $argv $i]
            if {$word eq "-compare"} {
                dict set options -compare 1
            } elseif {$word in {-lef -cells -cell_lef -kit_cdl -kit_lef}} {
                if {$i + 1 >= [llength $argv]} {
                    fail "$word needs a value\n$usage"
                }
                dict set options $word [lindex $argv [incr i]]
            } elseif {[string match -* $word]} {
                fail "unknown option $word\n$usage"
            } else {
                lappend files $word
            }
        }
        if {[llength $files] != 2} {
            fail $usage
        }
        lassign $files first spice
        if {[dict get $options -compare]} {
            set library [read_library [dict get $options -cells] [dict get $options -kit_cdl]]
            set mismatch [compare $first $spice $library]
            if {$mismatch ne ""} {
                fail $mismatch
            }
            return
        }
        write_spice $first $spice $options
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::kavel::block_spice::main $::argv} message]} {
        puts stderr "block_spice: $message"
        exit 1
    }
    exit 0
}
