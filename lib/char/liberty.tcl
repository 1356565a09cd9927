namespace eval ::kavel::char {
    # LIBERTY TEXT
    # Units of the written file: ns, pF, pW, and pJ for energies (pF times V squared).
    variable scale {time 1e9 capacitance 1e12 leakage 1e12 energy 1e12}

    proc number {kind value {where ""}} {
        variable scale
        if {![string is double -strict $value] || [catch {expr {double($value)}} x] || $x != $x || abs($x) == Inf} {
            error "char: $where: '$value' is not a number"
        }
        return [format %.5g [expr {$x * [dict get $scale $kind]}]]
    }

    proc index {kind axis} {
        return "(\"[join [lmap x $axis {number $kind $x axis}] {, }]\")"
    }

    # A table group: kind (cell_rise ...), template, axes {index_1 index_2}, rows of SI values.
    proc table {indent name template unit axes rows where} {
        set pad [string repeat " " $indent]
        set lines [list "$pad$name ($template) \{"]
        set i 1
        foreach {axis kind} $axes {
            lappend lines "$pad  index_$i [index $kind $axis];"
            incr i
        }
        set texts [lmap row $rows {
            format {"%s"} [join [lmap x $row {number $unit $x "$where $name"}] {, }]
        }]
        if {[llength $texts] == 1} {
            lappend lines "$pad  values ([lindex $texts 0]);"
        } else {
            lappend lines "$pad  values ( \\"
            set last [expr {[llength $texts] - 1}]
            set k 0
            foreach text $texts {
                lappend lines "$pad    $text[expr {$k < $last ? ", \\" : " \\"}]"
                incr k
            }
            lappend lines "$pad  );"
        }
        lappend lines "$pad\}"
        return $lines
    }

    # Rows of a flat row-major list.
    proc rows {values width} {
        set rows {}
        for {set i 0} {$i < [llength $values]} {incr i $width} {
            lappend rows [lrange $values $i [expr {$i + $width - 1}]]
        }
        return $rows
    }

    proc header {corner notes} {
        variable slews
        variable loads
        variable constraint_slews
        set name [dict get $corner name]
        set lines [list "/* kavel, corner $name: process [dict get $corner process],\
            [dict get $corner vdd] V, [dict get $corner temp] C." \
            "   Written by `make lib` (tclsh tools/char.tcl) from ngspice runs on the netlists of" \
            "   `signoff extract`; do not edit. Inputs are driven by straight ramps."]
        foreach note $notes {
            lappend lines "   $note"
        }
        lset lines end "[lindex $lines end] */"
        lappend lines "library (kavel_$name) \{"
        foreach {key value} {
            delay_model table_lookup
            time_unit "\"1ns\""
            voltage_unit "\"1V\""
            current_unit "\"1uA\""
        } {
            lappend lines "  $key : $value;"
        }
        lappend lines "  capacitive_load_unit (1, pf);"
        foreach {key value} {
            leakage_power_unit "\"1pW\""
            pulling_resistance_unit "\"1kohm\""
            input_threshold_pct_rise 50
            input_threshold_pct_fall 50
            output_threshold_pct_rise 50
            output_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 20
            slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80
            slew_upper_threshold_pct_fall 80
            slew_derate_from_library 1
            nom_process 1
        } {
            lappend lines "  $key : $value;"
        }
        lappend lines "  nom_voltage : [dict get $corner vdd];" \
            "  nom_temperature : [dict get $corner temp];" \
            "  operating_conditions ($name) \{" "    process : 1;" \
            "    voltage : [dict get $corner vdd];" "    temperature : [dict get $corner temp];" \
            "  \}" "  default_operating_conditions : $name;"
        foreach {kind name axes} [list \
                lu_table_template delay_7x7 [list input_net_transition $slews time total_output_net_capacitance $loads capacitance] \
                power_lut_template energy_7x7 [list input_transition_time $slews time total_output_net_capacitance $loads capacitance] \
                power_lut_template energy_7 [list input_transition_time $slews time] \
                lu_table_template constraint_3x3 [list constrained_pin_transition $constraint_slews time related_pin_transition $constraint_slews time] \
                lu_table_template width_3 [list related_pin_transition $constraint_slews time]] {
            lappend lines "  $kind ($name) \{"
            set i 1
            foreach {variable axis unit} $axes {
                lappend lines "    variable_$i : $variable;"
                incr i
            }
            set i 1
            foreach {variable axis unit} $axes {
                lappend lines "    index_$i [index $unit $axis];"
                incr i
            }
            lappend lines "  \}"
        }
        return $lines
    }

    # One cell: roles, area (um2), results (job name -> result), vdd.
    proc cell_group {roles area results vdd} {
        variable slews
        variable loads
        variable constraint_slews
        set name [dict get $roles name]
        set clock [dict get $roles clock]
        set data [dict get $roles data]
        set outputs [dict get $roles outputs]
        set n [expr {[llength $outputs] / 2}]
        set delay [merged_delays $results]
        # jobs of a toggle have no data input in their names
        set suffix [expr {$data eq "" ? "" : "_[lindex $data 0]"}]
        set inputs [dict get $results inputs$suffix]

        set lines [list "  cell ($name) \{" "    area : [format %.4f $area];"]

        # leakage
        set states [dict get $results leakage states]
        set total 0.0
        foreach {state power} $states {
            set total [expr {$total + $power}]
        }
        set leakage [expr {$total / ([llength $states] / 2)}]
        lappend lines "    cell_leakage_power : [number leakage $leakage leakage];"
        # Energies are taken less the least state's leakage over their window: the states
        # that an operating point loses draw far more in DC than over a nanosecond.
        set quiet [tcl::mathfunc::min {*}[lmap {state power} $states {set power}]]
        set by_table [dict exists $roles machine]
        foreach {state power} $states {
            if {$by_table} {
                set when [mode_when $roles $state]
                lappend lines "    leakage_power () \{" "      when : \"$when\";" \
                    "      value : [number leakage $power "leakage $when"];" "    \}"
                continue
            }
            set q [lindex $state end]
            set when {}
            foreach pin [list $clock {*}$data] level [lrange $state 0 end-1] {
                lappend when [expr {$level ? $pin : "!$pin"}]
            }
            foreach {pin output} $outputs {
                lappend when [expr {[shows $output $q] ? $pin : "!$pin"}]
            }
            lappend lines "    leakage_power () \{" "      when : \"[join $when &]\";" \
                "      value : [number leakage $power "leakage $when"];" "    \}"
        }

        if {$by_table} {
            lappend lines {*}[statetable_lines $roles]
        } else {
            lappend lines "    ff (IQ, IQN) \{" "      clocked_on : \"$clock\";" \
                "      next_state : \"[dict get $roles next]\";" "    \}"
        }

        # clock pin
        lassign [input_pin $clock clock $inputs $quiet] head power
        set period [expr {ceil(1e4 / [dict get $results fmax fmax_ghz] - 1e-9) / 1e4}]
        set last [lindex $slews end]
        # a cell that stops below the tables' last slew states where it still worked
        set clock_limit [expr {min($last, [dict get $results slew_limit passes])}]
        lappend lines {*}$head "      max_transition : [number time $clock_limit max_transition];" \
            "      min_period : [format %.4f $period];" \
            "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : min_pulse_width;"
        foreach {kind job} {rise_constraint width_high fall_constraint width_low} {
            lappend lines {*}[table 8 $kind width_3 time [list $constraint_slews time] \
                                  [list [dict get $results $job values]] "$clock $job"]
        }
        lappend lines "      \}" {*}$power "    \}"

        # data pins
        foreach pin $data {
            lassign [input_pin $pin data [dict get $results inputs_$pin] $quiet] head power
            lappend lines {*}$head "      max_transition : [number time $last max_transition];"
            foreach kind {setup hold} {
                lappend lines "      timing () \{" "        related_pin : \"$clock\";" \
                    "        timing_type : ${kind}_rising;"
                foreach {table edge} {rise_constraint rise fall_constraint fall} {
                    lappend lines {*}[table 8 $table constraint_3x3 time \
                        [list $constraint_slews time $constraint_slews time] \
                        [rows [dict get $results ${kind}_${edge}_$pin values] [llength $constraint_slews]] \
                        "$pin ${kind}_$edge"]
                }
                lappend lines "      \}"
            }
            lappend lines {*}$power "    \}"
        }

        # outputs
        set width [llength $loads]
        foreach {pin output} $outputs {
            set function [expr {$by_table ? "state_function : \"[dict get $roles machine outputs $pin]\"" \
                                    : "function : \"$output\""}]
            lappend lines "    pin ($pin) \{" "      direction : output;" "      $function;" \
                "      max_capacitance : [number capacitance [lindex $loads end] max_capacitance];" \
                "      timing () \{" "        related_pin : \"$clock\";" \
                "        timing_sense : non_unate;" "        timing_type : rising_edge;"
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table 8 $kind delay_7x7 time [list $slews time $loads capacitance] \
                                      [rows [dict get $delay $pin/$kind] $width] $pin]
            }
            lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$clock\";"
            foreach {kind level} {rise_power 1 fall_power 0} {
                # the event that takes this output to level
                set bit [shows $output $level]
                set values {}
                set k 0
                foreach slew $slews {
                    foreach load $loads {
                        set energy [lindex [dict get $delay energy/$bit] $k]
                        set window [lindex [dict get $delay window/$bit] $k]
                        lappend values [expr {($energy - $quiet * $window \
                                                   - $n * $load * $vdd * $vdd / 2.0) / $n}]
                        incr k
                    }
                }
                lappend lines {*}[table 8 $kind energy_7x7 energy [list $slews time $loads capacitance] \
                                      [rows $values $width] "$pin internal power"]
            }
            lappend lines "      \}" "    \}"
        }
        lappend lines "  \}"
        return $lines
    }

    # The delay jobs' tables, one job a data input that moves: delays and slews the slowest
    # of them (signoff wants the slowest side state), energies and windows their mean.
    proc merged_delays {results} {
        set jobs [dict keys $results delay*]
        if {$jobs eq ""} {
            error "char: no delay job"
        }
        if {[llength $jobs] == 1} {
            return [dict get $results [lindex $jobs 0]]
        }
        dict for {job result} [dict filter $results key delay*] {
            dict for {key values} $result {
                foreach value $values {
                    if {![string is double -strict $value] || $value != $value} {
                        error "char: $job $key: '$value' is not a number"
                    }
                }
            }
        }
        set merged {}
        dict for {key values} [dict get $results [lindex $jobs 0]] {
            set lists [lmap job $jobs {dict get $results $job $key}]
            set combined {}
            for {set i 0} {$i < [llength $values]} {incr i} {
                set column [lmap list $lists {lindex $list $i}]
                if {[string match energy/* $key] || [string match window/* $key]} {
                    lappend combined [expr {[tcl::mathop::+ {*}$column] / double([llength $column])}]
                } else {
                    lappend combined [tcl::mathfunc::max {*}$column]
                }
            }
            dict set merged $key $combined
        }
        return $merged
    }

    # An input pin's capacitance (at the first slew) and internal energy, less leakage.
    proc input_pin {pin role inputs leakage} {
        variable slews
        set lines [list "    pin ($pin) \{" "      direction : input;"]
        if {$role eq "clock"} {
            lappend lines "      clock : true;"
        }
        set rise [lindex [dict get $inputs capacitance/${role}_rise] 0]
        set fall [lindex [dict get $inputs capacitance/${role}_fall] 0]
        lappend lines "      capacitance : [number capacitance [expr {($rise + $fall) / 2.0}] "$pin capacitance"];" \
            "      rise_capacitance : [number capacitance $rise "$pin capacitance"];" \
            "      fall_capacitance : [number capacitance $fall "$pin capacitance"];"
        set power [list "      internal_power () \{"]
        foreach {kind edge} {rise_power rise fall_power fall} {
            # zeros where every such edge moves an output, whose tables hold its energy
            if {![dict exists $inputs energy/${role}_$edge]} {
                set values [lrepeat [llength $slews] 0.0]
            } else {
                set values [lmap energy [dict get $inputs energy/${role}_$edge] \
                                window [dict get $inputs window/${role}_$edge] {
                    expr {$energy - $leakage * $window}
                }]
            }
            lappend power {*}[table 8 $kind energy_7 energy [list $slews time] [list $values] \
                                  "$pin internal power"]
        }
        lappend power "      \}"
        # the caller adds attributes and timing groups between the two, and closes the pin
        return [list $lines $power]
    }

    proc library_text {corner notes cells} {
        set lines [header $corner $notes]
        foreach cell $cells {
            lappend lines {*}$cell
        }
        lappend lines "\}"
        return [join $lines \n]\n
    }
}
