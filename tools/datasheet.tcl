lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require kavel
package require kavel::rate
package require kavel::liberty
package require kavel::char
package require csv

namespace eval ::kavel::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # STATED ENTRIES
    # Each Liberty's figures are read at its index entries nearest to these, never
    # interpolated: the rate bench's 20 ps edges and its 5 fF datasheet load.
    variable clock_slew 20e-12
    variable data_slew 20e-12
    variable load 5e-15

    # CORNERS
    variable corners {
        typ  {label typical lib liberty/kavel_typ_1p20V_25C.lib
              kit sg13g2_stdcell_typ_1p20V_25C.lib}
        slow {label slow lib liberty/kavel_slow_1p08V_125C.lib
              kit sg13g2_stdcell_slow_1p08V_125C.lib}
    }
    variable kit_cell sg13g2_dfrbp_1
    variable kit_data D
    variable kit_and sg13g2_and2_1
    variable signoff_corner slow_1p08V_125C
    variable fast_corner {ff 1.32 125}

    # UNITS SHOWN
    variable shown {time 1e-12 capacitance 1e-15 energy 1e-15 leakage 1e-12}
    variable names {time ps capacitance fF energy fJ leakage pW}

    # NUMBERS
    proc number {value what} {
        if {![string is double -strict $value]} {
            error "datasheet: $what is '$value', not a number"
        }
        return $value
    }

    # The power of ten from one unit to another; units that differ by no power of ten fail.
    proc decade {from to} {
        set exponent [expr {log10(double($from) / double($to))}]
        if {abs($exponent - round($exponent)) > 1e-6} {
            error "datasheet: a unit of $from is no power of ten times $to"
        }
        return [expr {round($exponent)}]
    }

    # value times 10**power, written as a plain decimal from value's own digits, so that a
    # table entry is shown exactly as the Liberty states it.
    proc shift {value power} {
        set value [string trim $value]
        if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $value \
                  -> sign whole fraction exponent] || "$whole$fraction" eq ""} {
            error "datasheet: '$value' is not a decimal number"
        }
        if {$exponent eq ""} {
            set exponent 0
        }
        set digits $whole$fraction
        set point [expr {[string length $whole] + [scan $exponent %d] + $power}]
        if {$point < 1} {
            set digits [string repeat 0 [expr {1 - $point}]]$digits
            set point 1
        }
        if {$point > [string length $digits]} {
            append digits [string repeat 0 [expr {$point - [string length $digits]}]]
        }
        set whole [string trimleft [string range $digits 0 [expr {$point - 1}]] 0]
        set fraction [string trimright [string range $digits $point end] 0]
        if {$whole eq ""} {
            set whole 0
        }
        set text $whole
        if {$fraction ne ""} {
            append text .$fraction
        }
        if {$sign eq "-" && [string trim $text 0.] ne ""} {
            set text -$text
        }
        return $text
    }

    # A Liberty value in kind's units, shown in the page's unit for that kind.
    proc show {value kind factors what} {
        variable shown
        number $value $what
        return [shift $value [decade [dict get $factors $kind] [dict get $shown $kind]]]
    }

    # A computed figure: four significant digits.
    proc computed {value} {
        return [format %.4g $value]
    }

    # PICKING
    # The position of the index entry nearest to target; the first of two equally near,
    # where distances within a part in 1e9 count as equal.
    proc nearest {index target what} {
        if {[llength $index] == 0} {
            error "datasheet: $what has no index"
        }
        set best -1
        set i 0
        foreach entry $index {
            number $entry "an index entry of $what"
            set distance [expr {abs($entry - $target)}]
            if {$best < 0 || $distance < $best_distance - 1e-9 * max($best_distance, abs($target))} {
                set best $i
                set best_distance $distance
            }
            incr i
        }
        return $best
    }

    # The position of an index entry equal to value, which another table of the same
    # entry must hold.
    proc position {index value what} {
        set i 0
        foreach entry $index {
            number $entry "an index entry of $what"
            if {abs($entry - $value) <= 1e-9 * max(abs($value), 1e-30)} {
                return $i
            }
            incr i
        }
        error "datasheet: $what has no index entry $value (index: $index)"
    }

    # Least and greatest of a list of {value label}; returns {low low_label high high_label}.
    proc range {items what} {
        if {[llength $items] == 0} {
            error "datasheet: $what is empty"
        }
        set low {}
        set high {}
        foreach item $items {
            lassign $item value label
            number $value "$what ($label)"
            if {$low eq "" || $value < [lindex $low 0]} {
                set low $item
            }
            if {$high eq "" || $value > [lindex $high 0]} {
                set high $item
            }
        }
        return [list {*}$low {*}$high]
    }

    # LIBERTY ACCESS
    # Each wraps the reader and names the file and the group in any error.
    proc ask {file what args} {
        if {[catch {{*}$args} result]} {
            error "datasheet: $file: $what: $result"
        }
        if {$result eq ""} {
            error "datasheet: $file: no $what"
        }
        return $result
    }

    proc attribute {file group key what} {
        return [ask $file "$what $key" ::kavel::liberty::attr $group $key]
    }

    proc timing {file pin related type what} {
        return [ask $file "timing group of $what to $related, $type" \
                    ::kavel::liberty::timing $pin $related $type]
    }

    # One internal_power group of a pin with the given related_pin ("" for none stated).
    proc internal_power {file pin related what} {
        set found {}
        foreach group [::kavel::liberty::groups $pin internal_power] {
            if {[::kavel::liberty::attr $group related_pin ""] eq $related} {
                lappend found $group
            }
        }
        set to [expr {$related eq "" ? "" : " related to $related"}]
        if {[llength $found] != 1} {
            error "datasheet: $file: $what has [llength $found] internal_power groups$to, not one"
        }
        return [lindex $found 0]
    }

    # A table of group, checked against its indexes.
    proc table {file group kind what} {
        set table [ask $file "$what $kind" ::kavel::liberty::table $group $kind]
        foreach key {index_1 index_2 values} {
            if {![dict exists $table $key]} {
                error "datasheet: $file: $what $kind has no $key"
            }
        }
        set rows [dict get $table values]
        set index_1 [dict get $table index_1]
        set index_2 [dict get $table index_2]
        if {[llength $index_1] == 0} {
            error "datasheet: $file: $what $kind has no index_1"
        }
        if {[llength $index_2] == 0} {
            # one row of values, or one value per row
            set flat [concat {*}$rows]
            if {[llength $flat] != [llength $index_1]} {
                error "datasheet: $file: $what $kind has [llength $flat] values for\
                       [llength $index_1] index_1 entries"
            }
            dict set table values $flat
        } else {
            if {[llength $rows] != [llength $index_1]} {
                error "datasheet: $file: $what $kind has [llength $rows] rows for\
                       [llength $index_1] index_1 entries"
            }
            foreach row $rows {
                if {[llength $row] != [llength $index_2]} {
                    error "datasheet: $file: $what $kind has a row of [llength $row] values for\
                           [llength $index_2] index_2 entries"
                }
            }
        }
        return $table
    }

    # The entry at positions i (and j) of a table.
    proc entry {file table i {j ""}} {
        if {$j eq ""} {
            return [lindex [dict get $table values] $i]
        }
        return [lindex [dict get $table values] $i $j]
    }

    # READING ONE LIBERTY
    # The figures of cell in one Liberty; kit selects the figures the kit's cell is
    # compared on, and gate, for the kit, names an AND gate in front of it (gate_in_front).
    # function is ff for a flop and statetable for a divider (stated_machine). Returns a dict
    # of figures (as shown) and entries (their index entries).
    proc figures {file cell_name clock edge outputs inputs {kit 0} {gate ""} {function ff}} {
        variable clock_slew
        variable data_slew
        variable load
        variable shown
        if {![file readable $file]} {
            error "datasheet: no Liberty $file"
        }
        if {[catch {::kavel::liberty::read $file} lib]} {
            error "datasheet: $file: $lib"
        }
        set factors {}
        foreach kind {time capacitance voltage} {
            dict set factors $kind [number [ask $file "$kind unit" ::kavel::liberty::unit $lib $kind] \
                                        "$file $kind unit"]
        }
        if {!$kit} {
            dict set factors leakage [number [ask $file "leakage unit" \
                                                  ::kavel::liberty::unit $lib leakage] \
                                          "$file leakage unit"]
        }
        # internal energy: capacitive_load_unit times voltage_unit squared
        dict set factors energy [expr {[dict get $factors capacitance] \
                                           * [dict get $factors voltage] ** 2}]
        set cell [ask $file "cell $cell_name" ::kavel::liberty::cell $lib $cell_name]
        set f [dict create library [dict get $lib name] file $file]

        # area
        dict set f area [number [attribute $file $cell area "$cell_name"] "$file $cell_name area"]

        # clock to output
        lassign $outputs q q_n
        set q_pin [ask $file "pin $q" ::kavel::liberty::pin $cell $q]
        set arc [timing $file $q_pin $clock ${edge}_edge "$cell_name $q"]
        set rise [table $file $arc cell_rise "$cell_name $q"]
        set i [nearest [dict get $rise index_1] [expr {$clock_slew / [dict get $factors time]}] \
                   "$file $cell_name $q cell_rise index_1"]
        set j [nearest [dict get $rise index_2] [expr {$load / [dict get $factors capacitance]}] \
                   "$file $cell_name $q cell_rise index_2"]
        set slew [lindex [dict get $rise index_1] $i]
        set cap [lindex [dict get $rise index_2] $j]
        set delay_slews [dict get $rise index_1]
        dict set f entries delay [list [show $slew time $factors "index"] \
                                      [show $cap capacitance $factors "index"] \
                                      [expr {$i + 1}] [expr {$j + 1}]]
        set kinds {cell_rise clock_to_q_rise cell_fall clock_to_q_fall}
        if {!$kit} {
            lappend kinds rise_transition q_rise_slew fall_transition q_fall_slew
        }
        foreach {kind key} $kinds {
            set t [table $file $arc $kind "$cell_name $q"]
            set ti [position [dict get $t index_1] $slew "$file $cell_name $q $kind index_1"]
            set tj [position [dict get $t index_2] $cap "$file $cell_name $q $kind index_2"]
            dict set f $key [show [entry $file $t $ti $tj] time $factors "$file $cell_name $q $kind"]
        }

        # setup and hold of each data input
        set data_pins {}
        foreach d $inputs {
            set d_pin [ask $file "pin $d" ::kavel::liberty::pin $cell $d]
            dict set data_pins $d $d_pin
            set setup [timing $file $d_pin $clock setup_$edge "$cell_name $d"]
            set first [table $file $setup rise_constraint "$cell_name $d setup"]
            set ci [nearest [dict get $first index_1] [expr {$data_slew / [dict get $factors time]}] \
                        "$file $cell_name $d setup rise_constraint index_1"]
            set cj [nearest [dict get $first index_2] [expr {$clock_slew / [dict get $factors time]}] \
                        "$file $cell_name $d setup rise_constraint index_2"]
            set d_slew [lindex [dict get $first index_1] $ci]
            set c_slew [lindex [dict get $first index_2] $cj]
            dict set f entries constraint/$d [list [show $d_slew time $factors "index"] \
                                                  [show $c_slew time $factors "index"] \
                                                  [expr {$ci + 1}] [expr {$cj + 1}]]
            foreach {type group} [list setup $setup hold [timing $file $d_pin $clock hold_$edge \
                                                               "$cell_name $d"]] {
                foreach {kind key} [list rise_constraint ${type}_rise fall_constraint ${type}_fall] {
                    set t [table $file $group $kind "$cell_name $d $type"]
                    set ti [position [dict get $t index_1] $d_slew "$file $cell_name $d $type $kind index_1"]
                    set tj [position [dict get $t index_2] $c_slew "$file $cell_name $d $type $kind index_2"]
                    dict set f $key/$d [show [entry $file $t $ti $tj] time $factors \
                                           "$file $cell_name $d $type $kind"]
                }
            }
        }

        # capacitances
        set clock_pin [ask $file "pin $clock" ::kavel::liberty::pin $cell $clock]
        set pins [list $clock_pin $clock]
        dict for {d d_pin} $data_pins {
            lappend pins $d_pin $d
        }
        foreach {pin name} $pins {
            set text [show [attribute $file $pin capacitance "$cell_name $name"] capacitance $factors \
                          "$file $cell_name $name capacitance"]
            if {!$kit} {
                set rise [show [attribute $file $pin rise_capacitance "$cell_name $name"] \
                              capacitance $factors "$file $cell_name $name rise_capacitance"]
                set fall [show [attribute $file $pin fall_capacitance "$cell_name $name"] \
                              capacitance $factors "$file $cell_name $name fall_capacitance"]
                append text " (rise $rise, fall $fall)"
            }
            dict set f capacitance_$name $text
        }
        if {$gate ne ""} {
            if {[llength $inputs] != 1} {
                error "datasheet: $file: the gate in front of $cell_name needs one data input,\
                       not '$inputs'"
            }
            set f [gate_in_front $file $lib $factors $f $cell_name [lindex $inputs 0] $gate]
        }
        if {$kit} {
            return $f
        }

        # pulse widths and period
        set width [timing $file $clock_pin $clock min_pulse_width "$cell_name $clock"]
        set high [table $file $width rise_constraint "$cell_name $clock min_pulse_width"]
        set wi [nearest [dict get $high index_1] [expr {$clock_slew / [dict get $factors time]}] \
                    "$file $cell_name $clock min_pulse_width rise_constraint index_1"]
        set w_slew [lindex [dict get $high index_1] $wi]
        dict set f entries width [list [show $w_slew time $factors "index"] [expr {$wi + 1}]]
        foreach {kind key} {rise_constraint width_high fall_constraint width_low} {
            set t [table $file $width $kind "$cell_name $clock min_pulse_width"]
            set ti [position [dict get $t index_1] $w_slew \
                        "$file $cell_name $clock min_pulse_width $kind index_1"]
            dict set f $key [show [entry $file $t $ti] time $factors \
                                 "$file $cell_name $clock min_pulse_width $kind"]
        }
        set period [number [attribute $file $clock_pin min_period "$cell_name $clock"] \
                        "$file $cell_name $clock min_period"]
        if {$period <= 0} {
            error "datasheet: $file: $cell_name $clock min_period is $period, not positive"
        }
        dict set f min_period [show $period time $factors "$file $cell_name $clock min_period"]
        dict set f rate [computed [expr {1.0 / ($period * [dict get $factors time]) / 1e9}]]

        # leakage
        dict set f leakage [show [attribute $file $cell cell_leakage_power $cell_name] leakage \
                                $factors "$file $cell_name cell_leakage_power"]
        set states {}
        foreach group [::kavel::liberty::groups $cell leakage_power] {
            lappend states [list [attribute $file $group value "$cell_name leakage_power"] \
                                [::kavel::liberty::attr $group when ""]]
        }
        lassign [range $states "$file $cell_name leakage_power values"] low low_when high high_when
        dict set f leakage_states [llength $states]
        dict set f leakage_low [show $low leakage $factors "$file $cell_name leakage_power"]
        dict set f leakage_high [show $high leakage $factors "$file $cell_name leakage_power"]
        dict set f leakage_high_when $high_when

        # internal energy per clock cycle
        set energy 0.0
        set terms {}
        foreach output $outputs {
            set pin [ask $file "pin $output" ::kavel::liberty::pin $cell $output]
            set group [internal_power $file $pin $clock "$cell_name $output"]
            foreach kind {rise_power fall_power} {
                set t [table $file $group $kind "$cell_name $output internal_power"]
                set ti [position [dict get $t index_1] $slew \
                            "$file $cell_name $output $kind index_1"]
                set tj [position [dict get $t index_2] $cap \
                            "$file $cell_name $output $kind index_2"]
                set value [number [entry $file $t $ti $tj] "$file $cell_name $output $kind entry"]
                set energy [expr {$energy + 0.5 * $value}]
            }
        }
        # A rising CLK edge that changes the state is the outputs' entry; its own rise_power
        # is that of an edge that changes nothing, so only the falling edge is added.
        set group [internal_power $file $clock_pin "" "$cell_name $clock"]
        foreach kind {fall_power} {
            set t [table $file $group $kind "$cell_name $clock internal_power"]
            set ti [position [dict get $t index_1] $slew "$file $cell_name $clock $kind index_1"]
            set value [number [entry $file $t $ti] "$file $cell_name $clock $kind entry"]
            set energy [expr {$energy + $value}]
        }
        # Every active edge of a toggle changes its state, so the outputs' entries must hold
        # all of that edge's energy.
        if {[llength $inputs] == 0} {
            set t [table $file $group rise_power "$cell_name $clock internal_power"]
            set ti [position [dict get $t index_1] $slew "$file $cell_name $clock rise_power index_1"]
            set value [number [entry $file $t $ti] "$file $cell_name $clock rise_power entry"]
            if {$value != 0} {
                error "datasheet: $file: $cell_name has no data input, so every $edge $clock edge\
                       changes its state, yet $clock's rise_power entry is $value, not 0"
            }
        }
        dict set f energy [computed [expr {$energy * [dict get $factors energy] \
                                               / [dict get $shown energy]}]]
        if {!$kit} {
            set f [clock_limit $file $lib $cell_name $clock_pin $clock $delay_slews $factors $f]
        }
        if {$function eq "statetable"} {
            return [stated_machine $file $cell $cell_name $clock_pin $clock $group $outputs \
                        $slew $factors $f]
        }

        # the flop as Liberty states it
        set ff [ask $file "ff group of $cell_name" ::kavel::liberty::groups $cell ff]
        if {[llength $ff] != 1} {
            error "datasheet: $file: $cell_name has [llength $ff] ff groups, not one"
        }
        set ff [lindex $ff 0]
        dict set f ff [list [regexp -all -inline {[^\s,()\"]+} [dict get $ff name]] \
                           [attribute $file $ff clocked_on "$cell_name ff"] \
                           [attribute $file $ff next_state "$cell_name ff"]]
        set functions {}
        foreach output $outputs {
            set pin [ask $file "pin $output" ::kavel::liberty::pin $cell $output]
            lappend functions $output [attribute $file $pin function "$cell_name $output"]
        }
        dict set f functions $functions
        return $f
    }

    # CLK's max_transition beside the delay tables' last slew, and the library's supply and
    # temperature.
    proc clock_limit {file lib cell_name clock_pin clock delay_slews factors f} {
        set limit [number [attribute $file $clock_pin max_transition "$cell_name $clock"] \
                       "$file $cell_name $clock max_transition"]
        set last [lindex [lsort -real $delay_slews] end]
        if {abs($limit - $last) <= 1e-9 * $last} {
            set relation at
        } elseif {$limit < $last} {
            set relation below
        } else {
            set relation above
        }
        dict set f max_transition [show $limit time $factors "$file $cell_name $clock max_transition"]
        dict set f last_slew [show $last time $factors "index"]
        dict set f max_relation $relation
        foreach key {nom_voltage nom_temperature} {
            dict set f $key [number [attribute $file $lib $key library] "$file $key"]
        }
        return $f
    }

    # A divider's own figures: the energy of a CLK rise that moves no output, the statetable
    # and the outputs' state functions. power is CLK's internal_power group, slew its entry.
    proc stated_machine {file cell cell_name clock_pin clock power outputs slew factors f} {
        set t [table $file $power rise_power "$cell_name $clock internal_power"]
        set ti [position [dict get $t index_1] $slew "$file $cell_name $clock rise_power index_1"]
        set value [number [entry $file $t $ti] "$file $cell_name $clock rise_power entry"]
        dict set f clock_rise_zero [expr {$value == 0}]
        dict set f clock_rise_energy [show $value energy $factors "$file $cell_name $clock rise_power"]

        set tables [::kavel::liberty::groups $cell statetable]
        if {[llength $tables] != 1} {
            error "datasheet: $file: $cell_name has [llength $tables] statetable groups, not one"
        }
        set group [lindex $tables 0]
        set names [split [dict get $group name] ,]
        if {[llength $names] != 2} {
            error "datasheet: $file: $cell_name statetable ([dict get $group name]) does not name\
                   its inputs and its nodes"
        }
        set rows {}
        foreach row [split [attribute $file $group table "$cell_name statetable"] ,] {
            lappend rows [join [regexp -all -inline {\S+} $row] " "]
        }
        dict set f statetable [list [regexp -all -inline {\S+} [lindex $names 0]] \
                                   [regexp -all -inline {\S+} [lindex $names 1]] $rows]
        set functions {}
        foreach output $outputs {
            set pin [ask $file "pin $output" ::kavel::liberty::pin $cell $output]
            lappend functions $output [attribute $file $pin state_function "$cell_name $output"]
        }
        dict set f functions $functions
        return $f
    }

    # The kit's AND gate in front of its flop, as the kit's way to a flop on an AND of
    # inputs. gate is {cell pins}, pins the cell's data inputs in the order of the gate's
    # inputs; the flop's figures f of its data input d become those of the pair. The gate's
    # delay is read at its entries nearest to the data slew and to the capacitance of d, its
    # load, and added to the flop's setup for the same edge.
    proc gate_in_front {file lib factors f flop_name d gate} {
        variable data_slew
        lassign $gate gate_name pins
        set flop [ask $file "cell $flop_name" ::kavel::liberty::cell $lib $flop_name]
        set cell [ask $file "cell $gate_name" ::kavel::liberty::cell $lib $gate_name]
        set inputs {}
        set outputs {}
        foreach pin [::kavel::liberty::groups $cell pin] {
            switch -- [::kavel::liberty::attr $pin direction ""] {
                input {lappend inputs [dict get $pin name]}
                output {lappend outputs [dict get $pin name]}
            }
        }
        if {[llength $inputs] != [llength $pins] || [llength $outputs] != 1} {
            error "datasheet: $file: $gate_name has inputs '$inputs' and outputs '$outputs',\
                   not [llength $pins] inputs and one output"
        }
        set load [number [attribute $file [ask $file "pin $d" ::kavel::liberty::pin $flop $d] \
                              capacitance "$flop_name $d"] "$file $flop_name $d capacitance"]
        set out [ask $file "pin [lindex $outputs 0]" ::kavel::liberty::pin $cell [lindex $outputs 0]]
        dict set f gate [list $gate_name $inputs [lindex $outputs 0]]
        dict set f area [plus [number [attribute $file $cell area $gate_name] "$file $gate_name area"] \
                             [dict get $f area]]
        set at {}
        foreach input $inputs pin $pins {
            set what "$gate_name [lindex $outputs 0] from $input"
            set arc [timing $file $out $input combinational $what]
            set rise [table $file $arc cell_rise $what]
            if {$at eq ""} {
                set i [nearest [dict get $rise index_1] [expr {$data_slew / [dict get $factors time]}] \
                           "$file $what cell_rise index_1"]
                set j [nearest [dict get $rise index_2] $load "$file $what cell_rise index_2"]
                set at [list [lindex [dict get $rise index_1] $i] [lindex [dict get $rise index_2] $j]]
                dict set f entries gate [list [show [lindex $at 0] time $factors "index"] \
                                             [show [lindex $at 1] capacitance $factors "index"] \
                                             [expr {$i + 1}] [expr {$j + 1}]]
            }
            foreach {kind edge} {cell_rise rise cell_fall fall} {
                set t [table $file $arc $kind $what]
                set ti [position [dict get $t index_1] [lindex $at 0] "$file $what $kind index_1"]
                set tj [position [dict get $t index_2] [lindex $at 1] "$file $what $kind index_2"]
                set delay [show [entry $file $t $ti $tj] time $factors "$file $what $kind"]
                dict set f setup_$edge/$pin [plus $delay [dict get $f setup_$edge/$d]]
            }
            set input_pin [ask $file "pin $input" ::kavel::liberty::pin $cell $input]
            dict set f capacitance_$pin [show [attribute $file $input_pin capacitance \
                                                   "$gate_name $input"] capacitance $factors \
                                             "$file $gate_name $input capacitance"]
            dict set f entries constraint/$pin [dict get $f entries constraint/$d]
        }
        foreach key [list setup_rise/$d setup_fall/$d hold_rise/$d hold_fall/$d capacitance_$d] {
            dict unset f $key
        }
        dict unset f entries constraint/$d
        return $f
    }

    # The exact sum of two decimal numbers, as a plain decimal.
    proc plus {a b} {
        set places 0
        foreach value [list $a $b] {
            set text [shift $value 0]
            set point [string first . $text]
            if {$point >= 0} {
                set places [expr {max($places, [string length $text] - $point - 1)}]
            }
        }
        return [shift [expr {[shift $a $places] + [shift $b $places]}] -$places]
    }

    # SIGNOFF FIGURES
    # One row of signoff's values.csv at corner where; returns {value unit netlist}.
    proc signoff_value {file row where} {
        if {![file readable $file]} {
            error "datasheet: no signoff figures file $file"
        }
        set f [open $file r]
        set lines [split [string trim [read $f]] \n]
        close $f
        set header [csv::split [string trim [lindex $lines 0]]]
        if {$header ne {row where value unit netlist}} {
            error "datasheet: $file: header is '[join $header ,]', not 'row,where,value,unit,netlist'"
        }
        set found {}
        set n 1
        foreach line [lrange $lines 1 end] {
            incr n
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            set fields [csv::split $line]
            if {[llength $fields] != 5} {
                error "datasheet: $file line $n has [llength $fields] fields, not 5"
            }
            if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where} {
                lappend found $fields
            }
        }
        if {[llength $found] != 1} {
            error "datasheet: $file has [llength $found] rows $row at $where, not one"
        }
        lassign [lindex $found 0] - - value unit netlist
        number $value "$file $row at $where"
        if {$unit ni {GHz MHz kHz}} {
            error "datasheet: $file: $row at $where has unit '$unit', not GHz, MHz or kHz"
        }
        if {$netlist ne "layout"} {
            error "datasheet: $file: $row at $where comes from the '$netlist' netlist, not the extracted layout"
        }
        return [list $value $unit]
    }

    # FAST-HOT FMIN
    # The rate bench's output as printed: exactly one line "fmin_mhz = X".
    proc read_fmin {file} {
        if {![file readable $file]} {
            error "datasheet: no rate bench output $file"
        }
        set f [open $file r]
        set text [read $f]
        close $f
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^\s*fmin_mhz\s*=\s*(\S+)\s*$} $line -> value]} {
                lappend found $value
            } elseif {[regexp {^\s*fmin_mhz not bracketed: (.*)$} $line -> why]} {
                error "datasheet: $file: the fast-hot fmin is not bracketed: $why"
            }
        }
        if {[llength $found] != 1} {
            error "datasheet: $file has [llength $found] lines 'fmin_mhz = X', not one"
        }
        return [number [lindex $found 0] "$file fmin_mhz"]
    }

    # The text of a fast-hot fmin search that ngspice stopped: only a search step that
    # stopped before any level was judged is stated so ("not found"); any other failure of
    # the bench is an error.
    proc stopped_fmin {message} {
        if {![regexp {\(output in (\S+)\)$} $message -> out] || ![file readable $out]} {
            error $message
        }
        set f [open $out r]
        set text [read $f]
        close $f
        if {![regexp {rate: ngspice stopped at (\S+) s in \S+/(fmin_\d+), before any level was wrong} $text -> at step]} {
            error $message
        }
        return "not found: ngspice stopped with \"timestep too small\" at [format %.3g [expr {$at * 1e6}]] us\
                in the search's step $step, before any level was judged"
    }

    # Runs the rate bench's fmin search at the fast corner, hot, on the extracted netlist;
    # returns the file that holds its output.
    proc measure_fmin {cell netlist dir} {
        variable root
        variable fast_corner
        if {![file readable $netlist]} {
            error "datasheet: no extracted netlist $netlist (make extract writes it)"
        }
        file mkdir $dir
        set header [file join $dir header.spice]
        ::kavel::rate::write_header $header {*}$fast_corner
        set out [file join $dir fmin.txt]
        set cmd [list env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file normalize $netlist] \
                     SIGNOFF_DIR=[file join $dir fast_hot] \
                     [info nameofexecutable] [file join $root bench rate.tcl] $cell fmin]
        if {[catch {exec {*}$cmd > $out 2>@1} msg]} {
            error "datasheet: the rate bench failed at the fast corner: $msg (output in $out)"
        }
        return $out
    }

    proc commit_text {} {
        variable root
        if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
            error "datasheet: no git commit: $commit"
        }
        if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
            error "datasheet: git status failed: $changes"
        }
        set text "make datasheets on commit $commit"
        if {[string trim $changes] ne ""} {
            append text " with uncommitted changes"
        }
        return $text
    }

    # CELL SOURCE
    # Width from the LEF's SIZE of the cell; returns {width height sites}.
    proc lef_size {file cell} {
        if {![file readable $file]} {
            error "datasheet: no LEF $file"
        }
        set f [open $file r]
        set text [read $f]
        close $f
        if {![regexp "MACRO\\s+$cell\\s(.*?)\\mEND\\s+$cell\\M" $text -> macro]} {
            error "datasheet: $file has no MACRO $cell"
        }
        if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]} {
            error "datasheet: $file: MACRO $cell has no SIZE"
        }
        number $width "$file SIZE width"
        number $height "$file SIZE height"
        set site [::kavel::tech::get site_width]
        set sites [expr {$width / $site}]
        if {abs($sites - round($sites)) > 1e-6} {
            error "datasheet: $file: width $width um is no whole number of $site um sites"
        }
        return [list $width $height [expr {round($sites)}]]
    }

    # The clock edge of clocked_on: CLK or !CLK.
    proc clock_edge {clocked_on} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $clocked_on -> pin]} {
            return [list $pin rising]
        }
        if {[regexp {^\s*!\s*([A-Za-z_][A-Za-z0-9_]*)\s*$|^\s*([A-Za-z_][A-Za-z0-9_]*)'\s*$} \
                 $clocked_on -> a b]} {
            return [list $a$b falling]
        }
        error "datasheet: clocked_on '$clocked_on' is neither a pin nor its complement"
    }

    # The ff's state variables as the function names them: {state inverted}.
    proc ff_outputs {outputs} {
        set plain {}
        set inverted {}
        foreach {port variable} $outputs {
            if {$variable eq "IQ"} {
                lappend plain $port
            } elseif {$variable eq "IQN"} {
                lappend inverted $port
            } else {
                error "datasheet: output $port is '$variable', not IQ or IQN"
            }
        }
        if {[llength $plain] != 1 || [llength $inverted] != 1} {
            error "datasheet: the ff needs one output on IQ and one on IQN, not '$outputs'"
        }
        return [list {*}$plain {*}$inverted]
    }

    # The cell's description, its ports with their meaning, and its kind: a D flip-flop
    # (next_state one input), a flip-flop on the AND of two inputs, or a toggle (next_state
    # IQN, no data input) with the power-up nodes that hold its state 0. A cell of kind
    # statetable is a divider (divider_parts).
    proc cell_parts {cell_name} {
        variable root
        set source [file join $root cells $cell_name.tcl]
        set cell [::kavel::cell::load $source]
        set function [dict get $cell function]
        if {[dict exists $function kind] && [dict get $function kind] eq "statetable"} {
            return [divider_parts $cell_name $source $cell]
        }
        foreach key {kind clocked_on next_state outputs} {
            if {![dict exists $function $key]} {
                error "datasheet: $source: function has no $key"
            }
        }
        if {[dict get $function kind] ne "ff"} {
            error "datasheet: $source: no datasheet for a cell of kind '[dict get $function kind]'"
        }
        lassign [clock_edge [dict get $function clocked_on]] clock edge
        set next [string map {" " ""} [dict get $function next_state]]
        set name_re {[A-Za-z_][A-Za-z0-9_]*}
        set start {}
        if {$next eq "IQN"} {
            set kind toggle
            set data {}
            if {![dict exists $function start]} {
                error "datasheet: $source: the toggle states no power-up nodes (function key start)"
            }
            set start [dict get $function start]
            set pairs [expr {![catch {llength $start} count] && $count > 0 && $count % 2 == 0}]
            if {$pairs} {
                foreach {node level} $start {
                    if {![regexp "^$name_re\$" $node] || $level ni {0 1}} {
                        set pairs 0
                    }
                }
            }
            if {!$pairs} {
                error "datasheet: $source: start '$start' is not pairs of a node and a level 0 or 1"
            }
        } elseif {[regexp "^$name_re\$" $next] && $next ni {IQ IQN}} {
            set kind d
            set data [list $next]
        } elseif {[regexp "^($name_re)&($name_re)\$" $next -> first second]
                  && $first ne $second && [lsearch -exact {IQ IQN} $first] < 0
                  && [lsearch -exact {IQ IQN} $second] < 0} {
            set kind and
            set data [list $first $second]
        } else {
            error "datasheet: $source: next_state '[dict get $function next_state]' is neither one\
                   input, the AND of two inputs nor IQN"
        }
        lassign [ff_outputs [dict get $function outputs]] q q_n
        set outputs [list $q $q_n]

        set ns ::cell::$cell_name
        set sense [expr {$edge eq "rising" ? "positive" : "negative"}]
        if {[info exists ${ns}::description]} {
            set description [string trim [set ${ns}::description]]
        } elseif {$kind eq "d"} {
            set description "a $sense-edge D flip-flop with outputs $q and $q_n"
        } elseif {$kind eq "and"} {
            set description "a $sense-edge D flip-flop whose input stage takes [join $data { AND }],\
                             with outputs $q and $q_n"
        } else {
            set description "a $sense-edge toggle cell (divide-by-2) with outputs $q and $q_n"
        }

        # what the clock stores
        switch -- $kind {
            d {set stored [lindex $data 0]}
            and {set stored [join $data " AND "]}
            toggle {set stored $q_n}
        }
        set rows {}
        set seen {}
        foreach port [dict get $cell ports] {
            lassign $port name direction use
            if {$name eq $clock} {
                set meaning "clock, $q takes $stored at its $edge edge"
            } elseif {$name in $data && $kind eq "d"} {
                set meaning "data, the next state"
            } elseif {$name in $data} {
                set other [lindex $data [expr {1 - [lsearch -exact $data $name]}]]
                set meaning "data, ANDed with $other into the next state"
            } elseif {$name eq $q} {
                set meaning "state"
            } elseif {$name eq $q_n} {
                set meaning "inverted state"
            } elseif {$use eq "power"} {
                set meaning "supply"
            } elseif {$use eq "ground"} {
                set meaning "ground"
            } else {
                error "datasheet: $source: port $name has no part in the function"
            }
            lappend rows [list $name $direction $meaning]
            lappend seen $name
        }
        foreach name [list $clock {*}$data $q $q_n] {
            if {$name ni $seen} {
                error "datasheet: $source: the function names $name, which is no port"
            }
        }
        return [dict create description $description ports $rows clock $clock edge $edge \
                    kind $kind data $data start $start q $q q_n $q_n outputs $outputs \
                    ff [list [list IQ IQN] $clock $next] \
                    functions [list $q IQ $q_n IQN] clocked_on [dict get $function clocked_on]]
    }

    # Liberty and cell source must state the same flop.
    proc same_function {parts f} {
        lassign [dict get $f ff] variables clocked_on next_state
        set file [dict get $f file]
        if {$variables ne {IQ IQN}} {
            error "datasheet: $file: ff ($variables), not ff (IQ, IQN)"
        }
        if {[string map {" " ""} $clocked_on] ne [string map {" " ""} [dict get $parts clocked_on]]} {
            error "datasheet: $file: clocked_on '$clocked_on', the cell source has\
                   '[dict get $parts clocked_on]'"
        }
        set next [lindex [dict get $parts ff] 2]
        if {[string map {" " ""} $next_state] ne $next} {
            error "datasheet: $file: next_state '$next_state', the cell source has '$next'"
        }
        foreach {port variable} [dict get $parts functions] {
            set stated [string trim [dict get [dict get $f functions] $port]]
            if {$stated ne $variable} {
                error "datasheet: $file: $port has function '$stated', the cell source has '$variable'"
            }
        }
    }

    # DIVIDER
    # A composite of the library's flops with one mode input, read from its X lines by
    # ::kavel::compose: its cycle from the power-up state with the mode held at each level,
    # the edges any other state takes to enter it, and the edge at which the mode sets the
    # count.

    proc spelled {n} {
        set words {zero one two three four five six seven eight nine ten eleven twelve}
        if {$n >= 0 && $n < [llength $words]} {
            return [lindex $words $n]
        }
        return $n
    }

    # "a" or "an" before a name read letter by letter (a D, an MC).
    proc article {name} {
        return [expr {[string match {[AEFHILMNORSX]*} $name] ? "an" : "a"}]
    }

    proc listed {items} {
        if {[llength $items] < 3} {
            return [join $items " and "]
        }
        return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
    }

    # The states from start, one rising edge at a time with inputs held, until one repeats;
    # it must be start, so that start lies on the cycle.
    proc cycle {machine start inputs what} {
        set states [list $start]
        set state $start
        while 1 {
            set state [::kavel::compose::step $machine $state $inputs]
            if {$state in $states} {
                break
            }
            lappend states $state
        }
        if {$state ne $start} {
            error "datasheet: $what: from [join $start {}] the states run into a cycle through\
                   [join $state {}] that never returns to [join $start {}]"
        }
        return $states
    }

    # The most edges that a state off cycle takes to enter it with inputs held, 0 where every
    # state lies on it. A state that never enters it is an error.
    proc entering {machine cycle inputs what} {
        set all [::kavel::compose::states $machine]
        set items {}
        foreach state $all {
            set now $state
            set edges 0
            while {$now ni $cycle} {
                if {$edges == [llength $all]} {
                    error "datasheet: $what: from [join $state {}] the divider never enters its cycle"
                }
                set now [::kavel::compose::step $machine $now $inputs]
                incr edges
            }
            if {$edges > 0} {
                lappend items [list $edges [join $state {}]]
            }
        }
        if {[llength $items] == 0} {
            return 0
        }
        return [lindex [range $items "$what, edges to enter the cycle"] 2]
    }

    # The edges of cycle (counted from 1) at which the mode, at the other level for that edge
    # alone, changes the number of edges back to the cycle's first state; a list of
    # {edge count}.
    proc deciding {machine cycle mode level what} {
        set start [lindex $cycle 0]
        set limit [expr {[llength [::kavel::compose::states $machine]] + [llength $cycle]}]
        set found {}
        for {set k 0} {$k < [llength $cycle]} {incr k} {
            set now $start
            set edges 0
            while {$edges == 0 || $now ne $start} {
                if {$edges == $limit} {
                    error "datasheet: $what: with $mode at [expr {!$level}] for edge [expr {$k + 1}]\
                           alone the divider never returns to [join $start {}]"
                }
                set at [expr {$edges == $k ? !$level : $level}]
                set now [::kavel::compose::step $machine $now [dict create $mode $at]]
                incr edges
            }
            if {$edges != [llength $cycle]} {
                lappend found [list [expr {$k + 1}] $edges]
            }
        }
        return $found
    }

    # The parts of a divider's page, as cell_parts gives a flop's, and what its function
    # section shows: both cycles, the edges to enter them, the power-up nets and the
    # statetable that Liberty must state.
    proc divider_parts {cell_name source cell} {
        set function [dict get $cell function]
        foreach key {clocked_on start} {
            if {![dict exists $function $key]} {
                error "datasheet: $source: function has no $key"
            }
        }
        if {[catch {::kavel::compose::machine $cell} machine]} {
            error "datasheet: $source: $machine"
        }
        lassign [clock_edge [dict get $function clocked_on]] clock edge
        set inputs [dict get $machine inputs]
        set outputs [dict keys [dict get $machine outputs]]
        if {[llength $inputs] != 1 || [llength $outputs] != 1} {
            error "datasheet: $source: the inputs '$inputs' and outputs '$outputs' besides $clock\
                   are not one mode input and one output"
        }
        set mode [lindex $inputs 0]
        set q [lindex $outputs 0]
        set start [dict get $function start]
        if {[catch {::kavel::compose::shown $machine $start} message]} {
            error "datasheet: $source: power-up state: $message"
        }
        set start [lmap level $start {set level}]

        # both cycles
        set modes {}
        foreach level {1 0} {
            set what "$source, $mode=$level"
            set cycle [cycle $machine $start [dict create $mode $level] $what]
            set n [llength $cycle]
            set levels [lmap state $cycle {dict get [::kavel::compose::shown $machine $state] $q}]
            set high [llength [lsearch -all -exact $levels 1]]
            set changes 0
            set rise ""
            for {set k 0} {$k < $n} {incr k} {
                set was [lindex $levels $k]
                set is [lindex $levels [expr {($k + 1) % $n}]]
                if {$was != $is} {
                    incr changes
                }
                if {!$was && $is} {
                    set rise [expr {$k + 1}]
                }
            }
            if {$changes != 2} {
                error "datasheet: $what: $q changes $changes times in a cycle of $n edges, not twice"
            }
            dict set modes $level [dict create cycle $cycle levels $levels high $high \
                low [expr {$n - $high}] rise $rise \
                entering [entering $machine $cycle [dict create $mode $level] $what] \
                deciding [deciding $machine $cycle $mode $level $what]]
        }
        set long [llength [dict get $modes 1 cycle]]
        set short [llength [dict get $modes 0 cycle]]
        if {$long == $short} {
            error "datasheet: $source: $mode=1 and $mode=0 both divide by $long"
        }
        # the page says that the mode sets the count at the edge that ends Q's low run only
        foreach level {1 0} {
            set rise [dict get $modes $level rise]
            set other [llength [dict get $modes [expr {!$level}] cycle]]
            set found [dict get $modes $level deciding]
            if {$found ne [list [list $rise $other]]} {
                set edges [lmap item $found {lindex $item 0}]
                error "datasheet: $source, $mode=$level: the count changes with $mode at the other\
                       level at edges {$edges} of the cycle, not at edge $rise alone (the one that\
                       ends $q's low run, which then gives $other)"
            }
        }

        # the flops
        set held {}
        set counts {}
        set kinds {}
        set mode_pins {}
        set q_pins {}
        dict for {inst entry} [dict get $machine instances] {
            set sub [dict get $entry cell]
            if {![dict exists $kinds $sub]} {
                dict set kinds $sub [cell_parts $sub]
            }
            dict set held [dict get $entry node] $inst
            dict incr counts $sub
            dict for {pin net} [dict get $entry pins] {
                if {$net eq $mode} {
                    lappend mode_pins "$inst's $pin"
                } elseif {$net eq $q && $pin in [dict get $kinds $sub outputs]} {
                    lappend q_pins "$inst's $pin"
                }
            }
        }
        # an output stage: a gate of the X lines that drives the output
        set dir [file dirname [dict get $cell file]]
        foreach instance [dict get $cell instances] {
            set inst [dict get $instance name]
            if {[dict exists $machine instances $inst]} {
                continue
            }
            set subcell [::kavel::cell::load [::kavel::cell::source_file $dir [dict get $instance cell]]]
            foreach {pin text} [dict get $subcell function outputs] {
                if {[dict get $instance pins $pin] eq $q} {
                    lappend q_pins "$inst's $pin, an output stage"
                }
            }
        }
        set flops {}
        dict for {sub count} $counts {
            set word [dict get {d plain and merged-AND toggle toggle} [dict get $kinds $sub kind]]
            lappend flops "[spelled $count] $word $sub"
        }
        set ns ::cell::$cell_name
        if {[info exists ${ns}::description]} {
            set description [string trim [set ${ns}::description]]
        } else {
            set description "a synchronous divide-by-[expr {min($long, $short)}]/[expr {max($long, $short)}]\
                of [spelled [dict size $held]] TSPC flops of the library ([listed $flops]) with\
                no reset"
        }

        # ports
        set rows {}
        foreach port [dict get $cell ports] {
            lassign $port name direction use
            if {$name eq $clock} {
                set meaning "clock, each flop takes its next state at its $edge edge"
            } elseif {$name eq $mode} {
                set meaning "mode, 1 divides by $long and 0 by $short. It is taken at the $edge\
                             $clock edge that ends $q's low run, with the setup and hold below."
            } elseif {$name eq $q} {
                set meaning "divided clock, high [spelled [dict get $modes 1 high]] $clock cycles and low\
                             [spelled [dict get $modes 1 low]] with $mode=1, high\
                             [spelled [dict get $modes 0 high]] and low\
                             [spelled [dict get $modes 0 low]] with $mode=0"
            } elseif {$use eq "power"} {
                set meaning "supply"
            } elseif {$use eq "ground"} {
                set meaning "ground"
            } else {
                error "datasheet: $source: port $name has no part in the function"
            }
            lappend rows [list $name $direction $meaning]
        }

        set next {}
        dict for {node text} [dict get $machine next] {
            regsub -all {\((!?[A-Za-z_][A-Za-z0-9_]*)\)} $text {\1} text
            dict set next $node $text
        }
        return [dict create name $cell_name description $description ports $rows clock $clock \
                    edge $edge kind divider data [list $mode] start $start q $q q_n "" \
                    outputs [list $q] clocked_on [dict get $function clocked_on] \
                    mode $mode machine $machine next $next held $held modes $modes \
                    mode_pins $mode_pins q_pins $q_pins shown [dict get $machine outputs] \
                    nets [::kavel::compose::start_nets $cell $start] \
                    statetable [::kavel::compose::statetable $machine]]
    }

    # Liberty must state the machine of the X lines: the statetable of ::kavel::compose,
    # row for row, and the output's state_function.
    proc same_statetable {parts f} {
        set file [dict get $f file]
        set name [dict get $parts name]
        set table [dict get $parts statetable]
        lassign [dict get $f statetable] inputs nodes rows
        if {$inputs ne [dict get $table inputs] || $nodes ne [dict get $table nodes]} {
            error "datasheet: $file: the statetable of $name is over ($inputs) and ($nodes),\
                   the machine of its X lines over ([dict get $table inputs]) and\
                   ([dict get $table nodes])"
        }
        set expected [lmap row [dict get $table rows] {join $row " "}]
        if {[llength $rows] != [llength $expected]} {
            error "datasheet: $file: the statetable of $name has [llength $rows] rows, the\
                   machine of its X lines [llength $expected]"
        }
        set n 0
        foreach row $rows want $expected {
            incr n
            if {$row ne $want} {
                error "datasheet: $file: the statetable of $name differs from the machine of its\
                       X lines: row $n is '$row', the machine gives '$want'"
            }
        }
        dict for {port text} [dict get $parts shown] {
            set stated [string map {" " ""} [dict get [dict get $f functions] $port]]
            if {$stated ne $text} {
                error "datasheet: $file: $port has state_function '$stated', the machine of the X\
                       lines gives '$text'"
            }
        }
    }

    # The divider's paragraphs on energy and on CLK's max_transition.
    proc divider_energy {parts typ slow unstated} {
        variable corners
        variable names
        set clock [dict get $parts clock]
        set edge [dict get $parts edge]
        set mode [dict get $parts mode]
        set q [dict get $parts q]
        set t [dict get $names time]
        set quiet {}
        foreach level {1 0} {
            set n [llength [dict get $parts modes $level cycle]]
            lappend quiet "[spelled [expr {$n - 2}]] of [spelled $n] with $mode=$level"
        }
        if {$unstated} {
            set rest "$clock's own rise_power entry, which would hold their energy, is zero in both\
                      Liberty files, so the energy of a whole cycle of $q is not stated."
        } else {
            set rest "Their energy is $clock's own rise_power entry at the same $clock slew, which\
                      the table gives."
        }
        set lines [list "The internal energy per clock cycle that moves $q is the sum of half of\
            $q's rise_power and fall_power entries, related to $clock at the delay entry, and of\
            $clock's own fall_power entry at the same $clock slew. It is the mean internal energy\
            of a cycle in which $q rises or falls. The other $edge edges of a cycle\
            ([listed $quiet]) leave $q as it is. $rest The energy that charges the load\
            is not part of it. Liberty states these energies in its capacitive_load_unit times\
            voltage_unit squared. The rate is 1/min_period."]
        return $lines
    }

    # The paragraph on CLK's max_transition, which both Liberty files state alike where the
    # slew-limit runs set it.
    proc clock_limit_text {clock typ slow} {
        variable names
        set t [dict get $names time]
        set processes [lmap process $::kavel::char::slew_processes {
            dict get {tt typical ss slow ff fast} $process
        }]
        set supplies [lsort -real -unique [list [dict get $typ nom_voltage] [dict get $slow nom_voltage]]]
        set temperatures [lsort -real -unique [list [dict get $typ nom_temperature] \
                                                    [dict get $slow nom_temperature]]]
        set where "with [listed $processes] transistors at [join [lmap v $supplies {list $v V}] { and }],\
                   [join [lmap v $temperatures {list $v C}] { and }]"
        set last "[dict get $typ last_slew] $t"
        set relations [list [dict get $typ max_relation] [dict get $slow max_relation]]
        if {[dict get $typ max_transition] eq [dict get $slow max_transition]} {
            set stated "[dict get $typ max_transition] $t in both Liberty files"
        } else {
            set stated "[dict get $typ max_transition] $t in the typical Liberty and\
                        [dict get $slow max_transition] $t in the slow one"
        }
        if {$relations eq {at at}} {
            return [list "The max_transition of $clock is the tables' last $clock slew, $last, in\
                both Liberty files. The slew-limit runs of `make lib` found the cell working there\
                $where."]
        }
        if {"above" in $relations} {
            return [list "The max_transition of $clock is $stated, above the tables' last $clock\
                slew of $last."]
        }
        return [list "The max_transition of $clock is $stated. It is the highest $clock slew at\
            which the cell still worked in the slew-limit runs of `make lib` $where. While a slow\
            $clock edge crosses the middle of the supply, a TSPC stage's clocked nMOS and pMOS\
            conduct together, and fast transistors do so over more of the edge. The Liberty's\
            header names each corner where the cell stops below the tables' last $clock slew\
            of $last."]
    }

    # The function section of a divider: the next states, both cycles from the power-up
    # state as tables, and the edges any other state takes to enter them.
    proc divider_function {parts} {
        set clock [dict get $parts clock]
        set edge [dict get $parts edge]
        set mode [dict get $parts mode]
        set q [dict get $parts q]
        set start [dict get $parts start]
        set nodes [dict get $parts machine nodes]
        set modes [dict get $parts modes]
        set flops [lmap node $nodes {dict get $parts held $node}]
        set nexts [lmap node $nodes {format `%s` [dict get $parts next $node]}]
        set lines [list "Each $edge edge of $clock moves the states [listed $nodes] of flops\
            [listed $flops] to [listed $nexts], and $q is `[dict get $parts shown $q]`\
            ([listed [dict get $parts q_pins]]). With $mode=1 the states run through a cycle of\
            [spelled [llength [dict get $modes 1 cycle]]] states and with $mode=0 through one of\
            [spelled [llength [dict get $modes 0 cycle]]]. The\
            tables give the state after each $edge edge from the power-up state [join $start {}],\
            with $mode held at 1 and at 0."]
        foreach level {1 0} {
            set cycle [dict get $modes $level cycle]
            set levels [dict get $modes $level levels]
            lappend lines "" [row [list "edge, $mode=$level" {*}$nodes $q]] \
                [rule [expr {[llength $nodes] + 2}]]
            for {set e 0} {$e <= [llength $cycle]} {incr e} {
                set k [expr {$e % [llength $cycle]}]
                set label [expr {$e == 0 ? "power-up" : $e}]
                lappend lines [row [list $label {*}[lindex $cycle $k] [lindex $levels $k]]]
            }
        }

        set nets {}
        set rails {}
        dict for {net level} [dict get $parts nets] {
            lappend nets $net
            lappend rails [expr {$level ? "VDD" : "VSS"}]
        }
        set rails [lsort -unique $rails]
        if {[llength $rails] == 1} {
            set held "nets [listed $nets] of the extracted netlist are at $rails"
        } else {
            set held [listed [lmap {net level} [dict get $parts nets] {
                format "%s at %s" $net [expr {$level ? "VDD" : "VSS"}]
            }]]
        }
        set start_q [dict get [::kavel::compose::shown [dict get $parts machine] $start] $q]
        set entering {}
        foreach level {1 0} {
            lappend entering [dict get $modes $level entering]
        }
        set edges [lmap n $entering {
            format "%s %s" [spelled $n] [expr {$n == 1 ? "edge" : "edges"}]
        }]
        if {[lindex $entering 0] > 0 && [lindex $entering 1] > 0} {
            set enter "From every other state the divider enters its cycle within [lindex $edges 0]\
                       with $mode=1 and within [lindex $edges 1] with $mode=0."
        } else {
            set enter {}
            foreach level {1 0} n $entering text $edges {
                if {$n > 0} {
                    lappend enter "With $mode=$level every other state enters the cycle within $text."
                } else {
                    lappend enter "With $mode=$level every state lies on the cycle."
                }
            }
            set enter [join $enter " "]
        }
        lappend lines "" "Its source names [join $start {}] as its power-up state, in which $held and $q is [expr {$start_q ? "high" : "low"}]. $enter Both Liberty\
            files state the same machine, row for row, in their statetable and use the same state\
            names in their leakage states."
        return $lines
    }

    # PAGE
    proc row {cells} {
        return "| [join $cells { | }] |"
    }

    proc rule {n} {
        return "|[join [lrepeat $n ---] |]|"
    }

    proc page {cell_name parts lef figures kit run fast fast_run picture} {
        variable names
        variable clock_slew
        variable data_slew
        variable load
        variable kit_cell
        variable kit_data
        variable signoff_corner
        variable fast_corner
        variable corners
        lassign $lef width height sites
        set clock [dict get $parts clock]
        set data [dict get $parts data]
        set kind [dict get $parts kind]
        set q [dict get $parts q]
        set q_n [dict get $parts q_n]
        set edge [dict get $parts edge]
        set typ [dict get $figures typ]
        set slow [dict get $figures slow]
        set t [dict get $names time]
        set c [dict get $names capacitance]

        set lines [list "<!-- generated by `make datasheets` (tclsh tools/datasheet.tcl $cell_name); do not edit -->"]
        lappend lines "# $cell_name" ""
        set description [dict get $parts description]
        lappend lines "$cell_name is [string trimright $description .]. It is $sites sites wide\
                       (LEF SIZE $width by $height um) and its Liberty area is [dict get $typ area] um2."
        if {[dict get $typ area] ne [dict get $slow area]} {
            lset lines end "[lindex $lines end] The slow Liberty states [dict get $slow area] um2."
        }

        # ports and function
        lappend lines "" "## Ports" "" [row {port direction meaning}] [rule 3]
        foreach port [dict get $parts ports] {
            lappend lines [row $port]
        }
        lappend lines "" "## Function" ""
        switch -- $kind {
            d {
                set d [lindex $data 0]
                lappend lines \
                    "$q takes the level of $d at each $edge edge of $clock and holds it until the next one.\
                     $q_n is its complement." "" \
                    [row [list $clock $d "$q next" "$q_n next"]] [rule 4] \
                    [row [list "$edge edge" 0 0 1]] [row [list "$edge edge" 1 1 0]] \
                    [row [list "no $edge edge" any $q $q_n]]
            }
            and {
                lappend lines \
                    "$q takes the level of [join $data { AND }] at each $edge edge of $clock and holds\
                     it until the next one. $q_n is its complement." "" \
                    [row [list $clock {*}$data "$q next" "$q_n next"]] [rule 5]
                foreach {a b} {0 0 0 1 1 0 1 1} {
                    lappend lines [row [list "$edge edge" $a $b [expr {$a & $b}] [expr {!($a & $b)}]]]
                }
                lappend lines [row [list "no $edge edge" any any $q $q_n]]
            }
            toggle {
                set nodes [lmap {node level} [dict get $parts start] {
                    format "%s at %s" $node [expr {$level ? "VDD" : "VSS"}]
                }]
                lappend lines \
                    "$q takes the level of $q_n at each $edge edge of $clock, so the cell toggles and\
                     divides the clock by 2. $q_n is the complement of $q." "" \
                    [row [list $clock "$q next" "$q_n next"]] [rule 3] \
                    [row [list "$edge edge" $q_n $q]] [row [list "no $edge edge" $q $q_n]] "" \
                    "The cell has no reset. Its characterisation and its Verilog model start it in\
                     state 0 ($q low), with [expr {[llength $nodes] > 1 ? "nodes" : "node"}]\
                     [join $nodes { and }] at power-up."
            }
            divider {
                lappend lines {*}[divider_function $parts]
            }
        }

        # layout
        lappend lines "" "## Layout" "" "!\[Layout of $cell_name\]($picture)" ""
        if {$kind eq "divider"} {
            lappend lines "The picture is drawn from the cell's GDS, with its subcells flattened\
                into it, in the kit's layer colours. It shows Activ, GatPoly, Cont, Metal1, Via1,\
                Metal2, NWell, pSD and nSD where drawn, the cell's own pin labels and the\
                boundaries of the cell and of its subcells."
        } else {
            lappend lines "The picture is drawn from the cell's GDS with the kit's layer colours. It\
                shows Activ, GatPoly, Cont, Metal1, NWell, pSD and nSD where drawn, the pin labels\
                and the cell boundary."
        }

        # characterised figures
        if {$kind eq "and"} {
            lassign [dict get $kit typ gate] gate gate_inputs gate_output
            set kit_name "$gate and $kit_cell"
        } else {
            set kit_name $kit_cell
        }
        set header [list figure]
        foreach corner {typ slow} {
            lappend header "[dict get $corners $corner label], `[dict get [dict get $figures $corner] file]`"
        }
        set columns [list $typ $slow]
        if {$kind ne "divider"} {
            foreach corner {typ slow} {
                lappend header "kit's $kit_name, [dict get $corners $corner label],\
                                `[file tail [dict get [dict get $kit $corner] file]]`"
            }
            lappend columns [dict get $kit typ] [dict get $kit slow]
        }
        set stated "a $clock slew of [computed [expr {$clock_slew / 1e-12}]] ps"
        if {[llength $data] > 0} {
            set names_of_data [join $data { and }]
            append stated ", [article $names_of_data] $names_of_data slew of\
                           [computed [expr {$data_slew / 1e-12}]] ps"
        }
        append stated " and a load of [computed [expr {$load / 1e-15}]] fF on each output"
        switch -- $kind {
            d {
                set kit_text "The kit's $kit_cell, a D flip-flop with reset, stands beside the cell\
                              where its Liberty has the same kind of figure."
            }
            and {
                lassign $gate_inputs a b
                lassign $data d1 d2
                set x $gate_output
                set kit_text "The kit has no merged-AND flop. Its way to the same function is $gate\
                    in front of $kit_cell, a D flip-flop with reset, and the kit's columns show that\
                    pair where its Liberty has the same kind of figure. Its area is the sum of the\
                    two cells' areas. The setup of $d1 ($d2) rising is $gate's cell_rise from $a\
                    ($b) to $x plus $kit_cell's setup of $kit_data rising, and the setup of $d1\
                    ($d2) falling is $gate's cell_fall from $a ($b) to $x plus $kit_cell's setup\
                    of $kit_data falling. $gate's delays are read at its index entries nearest to\
                    a [computed [expr {$data_slew / 1e-12}]] ps input slew and to $kit_cell's\
                    $kit_data capacitance, which is its load, and the second table lists them. The\
                    capacitance of $d1 ($d2) is that of $a ($b). The kit's columns give no hold\
                    for $d1 and $d2. The gate's delay shortens $kit_cell's hold by its shortest\
                    value, which a single table entry does not give. Every other figure of the\
                    kit's columns is $kit_cell's."
            }
            toggle {
                set kit_text "The kit has no toggle cell, so its $kit_cell, a D flip-flop with reset\
                              that divides by 2 with $kit_data taken from its Q_N, stands beside the\
                              cell where its Liberty has the same kind of figure."
            }
            divider {
                set modes [dict get $parts modes]
                set counts [lsort -integer [list [llength [dict get $modes 1 cycle]] \
                                                [llength [dict get $modes 0 cycle]]]]
                set kit_text "The kit has no divide-by-[join $counts /] cell, so no kit columns stand\
                    beside it. The same divider of the kit's flops and gates is compared with it\
                    in the sizing study (*kavel: sizing*). The setup and hold of\
                    [dict get $parts mode] are those of [listed [dict get $parts mode_pins]].\
                    [dict get $parts mode] does not show on $q at the edge that takes it, so the\
                    characterisation judges them on the state of that flop."
            }
        }
        # the kit's columns of the AND flop hold sums
        set every [expr {$kind eq "and" ? "Every figure of the cell" : "Every figure"}]
        lappend lines "" "## Timing, capacitance and power" "" \
            "$every is one entry of a Liberty table, read without interpolation. Each\
             Liberty gives its figures at its own index entries nearest to $stated, and the\
             second table lists these entries. $kit_text The columns name the\
             Liberty each figure came from." "" \
            [row $header] [rule [llength $header]]
        set figure_rows [list \
            area "area (um2)" \
            clock_to_q_rise "$clock to $q rise ($t)" \
            clock_to_q_fall "$clock to $q fall ($t)" \
            q_rise_slew "$q rise slew ($t)" \
            q_fall_slew "$q fall slew ($t)"]
        foreach d $data {
            lappend figure_rows \
                setup_rise/$d "setup, $d rising ($t)" \
                setup_fall/$d "setup, $d falling ($t)" \
                hold_rise/$d "hold, $d rising ($t)" \
                hold_fall/$d "hold, $d falling ($t)"
        }
        lappend figure_rows \
            width_high "minimum pulse width, $clock high ($t)" \
            width_low "minimum pulse width, $clock low ($t)" \
            min_period "min_period of $clock ($t)" \
            rate "rate 1/min_period (GHz)"
        lappend figure_rows max_transition "max_transition of $clock ($t)" \
            capacitance_$clock "$clock capacitance ($c)"
        foreach d $data {
            lappend figure_rows capacitance_$d "$d capacitance ($c)"
        }
        lappend figure_rows \
            leakage "leakage, cell_leakage_power ([dict get $names leakage])" \
            leakage_range "leakage over the states ([dict get $names leakage])"
        if {$kind ne "divider"} {
            lappend figure_rows energy "internal energy per clock cycle ([dict get $names energy])"
        } else {
            lappend figure_rows energy \
                "internal energy per clock cycle that moves $q ([dict get $names energy])"
            set unstated [expr {[dict get $typ clock_rise_zero] && [dict get $slow clock_rise_zero]}]
            if {!$unstated} {
                lappend figure_rows clock_rise_energy "internal energy of a $clock rise that\
                    leaves $q as it is, $clock's rise_power ([dict get $names energy])"
            }
        }
        foreach {key label} $figure_rows {
            set cells [list $label]
            foreach column $columns {
                if {$key eq "leakage_range" && [dict exists $column leakage_low]} {
                    lappend cells "[dict get $column leakage_low] to [dict get $column leakage_high]\
                                   over [dict get $column leakage_states] states"
                } elseif {[dict exists $column $key]} {
                    lappend cells [dict get $column $key]
                } else {
                    lappend cells ""
                }
            }
            lappend lines [row $cells]
        }

        # entries
        lappend lines "" [row [list entry {*}[lrange $header 1 end]]] [rule [llength $header]]
        set entry_rows [list delay \
            "$clock slew and load, index_1 and index_2 entries (delays, slews, output energy)"]
        foreach d $data {
            lappend entry_rows constraint/$d \
                "$d slew and $clock slew, index_1 and index_2 entries (setup, hold)"
        }
        if {$kind eq "and"} {
            lappend entry_rows gate "[join $data { and }] slew and load of $gate,\
                index_1 and index_2 entries (its delays)"
        }
        lappend entry_rows width "$clock slew, index_1 entry (pulse widths)"
        foreach {key label} $entry_rows {
            set cells [list $label]
            foreach column $columns {
                if {![dict exists $column entries $key]} {
                    lappend cells ""
                    continue
                }
                set e [dict get $column entries $key]
                switch -glob -- $key {
                    delay - gate {lappend cells "[lindex $e 0] $t, [lindex $e 1] $c (entries [lindex $e 2], [lindex $e 3])"}
                    constraint/* {lappend cells "[lindex $e 0] $t, [lindex $e 1] $t (entries [lindex $e 2], [lindex $e 3])"}
                    width {lappend cells "[lindex $e 0] $t (entry [lindex $e 1])"}
                }
            }
            lappend lines [row $cells]
        }
        set held_by [expr {$kind eq "divider" ? "the flops" : "outputs"}]
        set highest {}
        foreach corner {typ slow} column [list $typ $slow] {
            lappend highest "[dict get $column leakage_high] [dict get $names leakage] in\
                `[dict get $column leakage_high_when]` at the [dict get $corners $corner label]\
                corner"
        }
        if {$kind eq "toggle"} {
            set cycle "It is the internal energy of every cycle, because each one changes the\
                       state. $clock's own rise_power entry is zero, because the outputs' tables\
                       hold the energy of every $edge edge."
        } else {
            set cycle "It is the mean internal energy of a cycle in which the flop changes state:\
                       $clock's own rise_power belongs to an edge that changes nothing."
        }
        lappend lines "" \
            "Leakage is the supply's standing power in each state of the inputs and $held_by\
             (for a state that does not last, the Liberty's header says how it was taken). The\
             highest is [join $highest { and }]." \
            ""
        if {$kind ne "divider"} {
            lappend lines \
                "The internal energy per clock cycle is the sum of half of $q's rise_power and\
                 fall_power entries and half of $q_n's, all related to $clock at the delay entry,\
                 and of $clock's own fall_power entry at the same $clock slew. $cycle The energy\
                 that charges the load is not part of it. Liberty states these energies in its\
                 capacitive_load_unit times voltage_unit squared. The rate is 1/min_period."
        } else {
            lappend lines {*}[divider_energy $parts $typ $slow $unstated]
        }
        lappend lines "" {*}[clock_limit_text $clock $typ $slow]

        # clock-rate limits
        lassign [dict get $fast fmax] fmax fmax_unit
        lassign [dict get $fast fmin] fmin fmin_unit
        # the rate bench prints its floor for a cell that is right there
        set floor [expr {[lindex $::kavel::rate::fmin_ends 0] / 1e6}]
        set fmin_text "$fmin $fmin_unit"
        if {$fmin_unit eq "MHz" && [string is double -strict $fmin] && $fmin <= $floor} {
            append fmin_text " (the search's floor: right there)"
        }
        lassign $fast_corner process vdd temp
        lappend lines "" "## Clock-rate limits" "" \
            "fmax and fmin are the rate bench's limits on the extracted netlist at the slow\
             corner, hot, at loads of [dict get $fast loads] fF on each output. The fast corner,\
             hot, lies beyond the specification. Its fmin is given because that corner leaks\
             most." "" \
            [row {figure corner value run}] [rule 4] \
            [row [list fmax "$signoff_corner, extracted" "$fmax $fmax_unit" $run]] \
            [row [list fmin "$signoff_corner, extracted" $fmin_text $run]] \
            [row [list "fmin, beyond the specification" \
                      "process $process, $vdd V, $temp C, extracted" \
                      [dict get $fast fast] $fast_run]]
        return [join $lines \n]\n
    }

    # MAIN
    proc main {argv} {
        variable root
        variable corners
        variable kit_cell
        variable kit_data
        variable kit_and
        variable signoff_corner
        if {[llength $argv] < 2 || [llength $argv] % 2} {
            error "usage: tclsh tools/datasheet.tcl CELL OUT.md ?-run TEXT? ?-typ LIB? ?-slow LIB?\
                   ?-kit-typ LIB? ?-kit-slow LIB? ?-values CSV? ?-lef LEF? ?-picture PNG?\
                   ?-netlist SPICE? ?-dir DIR? ?-fast-fmin FILE?"
        }
        set argv [lassign $argv cell_name out]
        set kit_lib [file join [::kavel::kit::dir] libs.ref sg13g2_stdcell lib]
        set options [dict create \
            -run [expr {[info exists ::env(SIGNOFF_RUN)] ? $::env(SIGNOFF_RUN) : ""}] \
            -typ [file join $root [dict get $corners typ lib]] \
            -slow [file join $root [dict get $corners slow lib]] \
            -kit-typ [file join $kit_lib [dict get $corners typ kit]] \
            -kit-slow [file join $kit_lib [dict get $corners slow kit]] \
            -values [file join $root build signoff kavel spec values.csv] \
            -lef [file join $root build views lef $cell_name.lef] \
            -picture [file join $root build png $cell_name.png] \
            -netlist [file join $root build extracted $cell_name.spice] \
            -dir [file join $root build datasheet $cell_name] \
            -fast-fmin ""]
        foreach {key value} $argv {
            if {![dict exists $options $key]} {
                error "datasheet: unknown option $key"
            }
            dict set options $key $value
        }
        set run [string trim [dict get $options -run]]
        if {$run eq ""} {
            error "datasheet: no signoff run named (set SIGNOFF_RUN, e.g. \"signoff run on commit 8002b04\")"
        }

        set parts [cell_parts $cell_name]
        set lef [lef_size [dict get $options -lef] $cell_name]
        set picture [dict get $options -picture]
        if {![file readable $picture]} {
            error "datasheet: no layout picture $picture"
        }
        set f [open $picture rb]
        set magic [read $f 8]
        close $f
        if {$magic ne "\x89PNG\r\n\x1a\n"} {
            error "datasheet: $picture is no PNG"
        }

        # The kit's flop stands beside every flop; an AND flop has the kit's AND gate in front
        # of it, and a toggle no data input. The kit has no divider to stand beside one.
        set args [list [dict get $parts clock] [dict get $parts edge] [dict get $parts outputs]]
        set data [dict get $parts data]
        set kit_inputs [expr {[llength $data] > 0 ? [list $kit_data] : {}}]
        set gate [expr {[dict get $parts kind] eq "and" ? [list $kit_and $data] : ""}]
        set divider [expr {[dict get $parts kind] eq "divider"}]
        set figures {}
        set kit {}
        foreach corner {typ slow} {
            set file [dict get $options -$corner]
            if {$divider} {
                set f [figures $file $cell_name {*}$args $data 0 "" statetable]
                same_statetable $parts $f
            } else {
                set f [figures $file $cell_name {*}$args $data]
                same_function $parts $f
            }
            dict set f file [relative $file]
            dict set figures $corner $f
            if {$divider} {
                continue
            }
            set file [dict get $options -kit-$corner]
            set f [figures $file $kit_cell {*}$args $kit_inputs 1 $gate]
            dict set kit $corner $f
        }

        set values [dict get $options -values]
        set loads {}
        set fixture [::kavel::rate::load_fixture [file join $root bench rate_$cell_name.tcl]]
        foreach load [dict get $fixture loads] {
            lappend loads [computed [expr {$load / 1e-15}]]
        }
        set fast [dict create loads [join $loads " and "] \
            fmax [signoff_value $values ${cell_name}_fmax $signoff_corner] \
            fmin [signoff_value $values ${cell_name}_fmin $signoff_corner]]
        if {[dict get $options -fast-fmin] ne ""} {
            set file [dict get $options -fast-fmin]
            dict set fast fast "[read_fmin $file] MHz"
            set fast_run "rate bench output in [relative $file]"
        } else {
            set fast_run [commit_text]
            if {[catch {measure_fmin $cell_name [dict get $options -netlist] [dict get $options -dir]} file]} {
                dict set fast fast [stopped_fmin $file]
            } else {
                dict set fast fast "[read_fmin $file] MHz"
            }
        }

        set text [page $cell_name $parts $lef $figures $kit $run $fast $fast_run $cell_name.png]
        set folder [file dirname [file normalize $out]]
        file mkdir $folder
        set beside [file join $folder $cell_name.png]
        if {[file normalize $picture] ne $beside} {
            file copy -force $picture $beside
        }
        set f [open $out.part w]
        puts -nonewline $f $text
        close $f
        file rename -force $out.part $out
    }

    # A path inside the repository relative to it, any other path as given.
    proc relative {path} {
        variable root
        set path [file normalize $path]
        if {[string first $root/ $path] == 0} {
            return [string range $path [string length $root/] end]
        }
        return $path
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set out [lindex $::argv 1]
    if {[catch {::kavel::datasheet::main $::argv} message]} {
        puts stderr $message
        if {$out ne ""} {
            file delete -force $out $out.part
        }
        exit 1
    }
    exit 0
}
