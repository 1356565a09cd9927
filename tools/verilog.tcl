namespace eval ::kavel::verilog {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
lappend auto_path [file join $::kavel::verilog::root lib]
package require kavel
package require kavel::liberty

namespace eval ::kavel::verilog {
    # Table entries of the specify block, as 0-based {index_1 index_2} positions. delay:
    # clock transition and output load; constraint: data transition and clock transition.
    variable entry {delay {2 3} constraint {1 1}}
    variable variables {
        delay      {input_net_transition total_output_net_capacitance}
        constraint {constrained_pin_transition related_pin_transition}
    }

    variable liberty_files {
        liberty/kavel_typ_1p20V_25C.lib
        liberty/kavel_slow_1p08V_125C.lib
    }
    variable states {IQ IQN}

    # EXPRESSIONS
    # A Liberty function (! and ' invert, then ^, then & * or a space, then | +) as a
    # fully parenthesised Verilog expression over names.
    proc expression {text names} {
        set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
        set pos 0
        set result [expr_or $tokens pos $names $text]
        if {$pos < [llength $tokens]} {
            error "verilog: '[lindex $tokens $pos]' is out of place in '$text'"
        }
        return $result
    }

    proc expr_or {tokens posvar names text} {
        upvar 1 $posvar pos
        set left [expr_and $tokens pos $names $text]
        while {[lindex $tokens $pos] in {| +}} {
            incr pos
            set left "($left | [expr_and $tokens pos $names $text])"
        }
        return $left
    }

    # A space between two operands is an AND, as in Liberty.
    proc expr_and {tokens posvar names text} {
        upvar 1 $posvar pos
        set left [expr_xor $tokens pos $names $text]
        while 1 {
            set token [lindex $tokens $pos]
            if {$token in {& *}} {
                incr pos
            } elseif {$token eq "!" || $token eq "(" || [regexp {^[A-Za-z_0-9]} $token]} {
                # juxtaposed operand
            } else {
                return $left
            }
            set left "($left & [expr_xor $tokens pos $names $text])"
        }
    }

    proc expr_xor {tokens posvar names text} {
        upvar 1 $posvar pos
        set left [expr_unary $tokens pos $names $text]
        while {[lindex $tokens $pos] eq "^"} {
            incr pos
            set left "($left ^ [expr_unary $tokens pos $names $text])"
        }
        return $left
    }

    proc expr_unary {tokens posvar names text} {
        upvar 1 $posvar pos
        set token [lindex $tokens $pos]
        incr pos
        if {$token eq "!"} {
            set operand "~[expr_unary $tokens pos $names $text]"
        } elseif {$token eq "("} {
            set operand [expr_or $tokens pos $names $text]
            if {[lindex $tokens $pos] ne ")"} {
                error "verilog: '(' is not closed in '$text'"
            }
            incr pos
        } elseif {$token in {0 1}} {
            set operand "1'b$token"
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {$token ni $names} {
                error "verilog: '$text' names $token, which is not one of: [join $names {, }]"
            }
            set operand $token
        } elseif {$token eq ""} {
            error "verilog: '$text' ends where an operand is due"
        } else {
            error "verilog: '$token' is out of place in '$text'"
        }
        while {[lindex $tokens $pos] eq "'"} {
            incr pos
            set operand "~$operand"
        }
        return $operand
    }

    # Names an expression uses, in the order of names.
    proc support {text names} {
        set used [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
        return [lmap name $names {expr {$name in $used ? $name : [continue]}}]
    }

    # CELL
    # The cell's signal ports and its flop, checked: {outputs inputs clock edge next data
    # functions start}, next and functions as Verilog. next may name the state as well as
    # the inputs; data are the inputs it names. start is 1 where the function states
    # power-up nodes (key start), which hold state 0.
    proc flop {cell} {
        variable states
        set name [dict get $cell name]
        set function [dict get $cell function]
        if {![dict exists $function kind] || [dict get $function kind] ne "ff"} {
            error "verilog: $name has no function of kind ff; only flops are modelled"
        }
        foreach key {clocked_on next_state outputs} {
            if {![dict exists $function $key]} {
                error "verilog: the function of $name has no $key"
            }
        }
        set inputs {}
        set outputs {}
        foreach port [dict get $cell ports] {
            lassign $port pin direction use
            if {$use in {power ground}} {
                continue
            }
            if {$direction eq "input"} {
                lappend inputs $pin
            } elseif {$direction eq "output"} {
                lappend outputs $pin
            } else {
                error "verilog: $name port $pin is an inout signal, which the model cannot drive"
            }
        }
        set clocked_on [string trim [dict get $function clocked_on]]
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)$} $clocked_on -> clock]} {
            set edge posedge
        } elseif {[regexp {^!\s*([A-Za-z_][A-Za-z0-9_]*)$} $clocked_on -> clock]} {
            set edge negedge
        } else {
            error "verilog: $name is clocked on '$clocked_on', not on one pin or its inverse"
        }
        if {$clock ni $inputs} {
            error "verilog: $name is clocked on $clock, which is not one of its inputs"
        }
        set data [lmap pin $inputs {expr {$pin eq $clock ? [continue] : $pin}}]
        set next [expression [dict get $function next_state] [concat $data $states]]
        set start [dict exists $function start]
        if {$start} {
            check_start $name [dict get $function start]
        }
        set functions {}
        foreach {pin text} [dict get $function outputs] {
            if {$pin ni $outputs} {
                error "verilog: the function of $name gives $pin, which is not one of its outputs"
            }
            dict set functions $pin [expression $text $states]
        }
        foreach pin $outputs {
            if {![dict exists $functions $pin]} {
                error "verilog: the function of $name gives no function for output $pin"
            }
        }
        return [dict create outputs $outputs inputs $inputs clock $clock edge $edge \
                    next $next data [support [dict get $function next_state] $data] \
                    functions $functions start $start]
    }

    # Power-up nodes: pairs of a node of the subcircuit and its level, 0 or 1 of vdd.
    proc check_start {name start} {
        set pairs [expr {![catch {llength $start} count] && $count > 0 && $count % 2 == 0}]
        if {$pairs} {
            foreach {node level} $start {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $node] || $level ni {0 1}} {
                    set pairs 0
                }
            }
        }
        if {!$pairs} {
            error "verilog: the function of $name has start '$start', not pairs of a node and\
                   a level 0 or 1"
        }
    }

    # The Liberty's flop must be the cell source's: state names, clock, next state and
    # each output's function.
    proc agree {file lib name flop} {
        variable states
        set cell [::kavel::liberty::cell $lib $name]
        set ffs [::kavel::liberty::groups $cell ff]
        if {[llength $ffs] != 1} {
            error "verilog: $file: $name has [llength $ffs] ff groups, not one"
        }
        set ff [lindex $ffs 0]
        if {[regexp -all -inline {[^,\s]+} [dict get $ff name]] ne $states} {
            error "verilog: $file: the ff group of $name names '[dict get $ff name]',\
                   not '[join $states {, }]'"
        }
        set clocked_on [::kavel::liberty::attr $ff clocked_on]
        set clock [expr {[dict get $flop edge] eq "posedge" ? "" : "~"}][dict get $flop clock]
        if {[expression $clocked_on [dict get $flop inputs]] ne $clock} {
            error "verilog: $file: $name is clocked on '$clocked_on', and its cell source differs"
        }
        set next_state [::kavel::liberty::attr $ff next_state]
        if {[expression $next_state [concat [dict get $flop inputs] $states]] ne [dict get $flop next]} {
            error "verilog: $file: $name has next_state '$next_state', and its cell source differs"
        }
        dict for {pin verilog} [dict get $flop functions] {
            set function [::kavel::liberty::attr [::kavel::liberty::pin $cell $pin] function]
            if {[expression $function $states] ne $verilog} {
                error "verilog: $file: $name pin $pin has function '$function',\
                       and its cell source differs"
            }
        }
        return $cell
    }

    # TABLE ENTRIES
    # One entry of a table, in ns. The template must order its variables as the entry
    # assumes, and the entry's index values must be those of every other table of its
    # kind, which at (a dict what -> index values) records.
    proc entry_of {atvar lib group kind what pin} {
        variable entry
        variable variables
        upvar 1 $atvar at
        set table [::kavel::liberty::table $group $kind]
        set template [dict get [lindex [::kavel::liberty::groups $group $kind] 0] name]
        set found [concat [::kavel::liberty::groups $lib lu_table_template $template] \
                       [::kavel::liberty::groups $lib power_lut_template $template]]
        if {[llength $found] != 1} {
            error "verilog: $kind ($template) has no template that names its variables"
        }
        set want [dict get $variables $what]
        set have [list [::kavel::liberty::attr [lindex $found 0] variable_1 ""] \
                      [::kavel::liberty::attr [lindex $found 0] variable_2 ""]]
        if {$have ne $want} {
            error "verilog: template $template has variables '$have', not '$want'"
        }
        lassign [dict get $entry $what] i j
        set value [lindex [dict get $table values] $i $j]
        if {$value eq "" || $j >= [llength [dict get $table index_2]]} {
            error "verilog: $kind ($template) has no entry at index_1 $i, index_2 $j"
        }
        set values [list [lindex [dict get $table index_1] $i] \
                        [lindex [dict get $table index_2] $j]]
        if {[dict exists $at $what] && [dict get $at $what] ne $values} {
            error "verilog: $kind ($template) of $pin has other index values at the entry\
                   ([join $values {, }]) than the tables before it\
                   ([join [dict get $at $what] {, }])"
        }
        dict set at $what $values
        return [format %.4g [expr {$value * [::kavel::liberty::unit $lib time] / 1e-9}]]
    }

    # MODEL
    # The model of a loaded cell source, with its delays from the typical Liberty.
    proc model {source typ_file slow_file header} {
        variable entry
        variable states
        set name [dict get $source name]
        set flop [flop $source]
        set libs {}
        foreach file [list $typ_file $slow_file] {
            set lib [::kavel::liberty::read $file]
            agree $file $lib $name $flop
            lappend libs $lib
        }
        set typ [lindex $libs 0]
        set cell [::kavel::liberty::cell $typ $name]
        set clock [dict get $flop clock]
        set edge [dict get $flop edge]
        set outputs [dict get $flop outputs]
        set inputs [dict get $flop inputs]
        set direction [expr {$edge eq "posedge" ? "rising" : "falling"}]
        set time [::kavel::liberty::unit $typ time]
        set load [::kavel::liberty::unit $typ capacitance]

        # specify lines; each comment names one pair of index values for the lines below it
        set paths {}
        set at {}
        foreach pin $outputs {
            set timing [::kavel::liberty::timing [::kavel::liberty::pin $cell $pin] $clock \
                            ${direction}_edge]
            set rise [entry_of at $typ $timing cell_rise delay $pin]
            set fall [entry_of at $typ $timing cell_fall delay $pin]
            lappend paths "\t\t($edge $clock => ($pin : [dict get $flop next])) = ($rise, $fall);"
        }
        set checks {}
        foreach pin [dict get $flop data] {
            set timings {}
            foreach check {setup hold} {
                set timing [::kavel::liberty::timing [::kavel::liberty::pin $cell $pin] $clock \
                                ${check}_$direction]
                set rise [entry_of at $typ $timing rise_constraint constraint $pin]
                set fall [entry_of at $typ $timing fall_constraint constraint $pin]
                dict set timings $check [list $rise $fall]
            }
            foreach data_edge {posedge negedge} k {0 1} {
                lappend checks [format "\t\t\$setuphold (%s %s, %s %s, %s, %s, notifier);" \
                                    $edge $clock $data_edge $pin \
                                    [lindex [dict get $timings setup] $k] \
                                    [lindex [dict get $timings hold] $k]]
            }
        }

        set text {}
        lappend text $header "`timescale 1ns/1ps"
        lappend text "" "// [description $name $flop]" "`celldefine"
        lappend text "module $name ([join [concat $outputs $inputs] {, }]);" ""
        lappend text "\toutput [join $outputs {, }];" "\tinput [join $inputs {, }];"
        if {[llength $checks] > 0} {
            lappend text "\treg notifier;"
        }
        lappend text ""
        lappend text "\t// Function" "\treg [lindex $states 0];" "\twire [lindex $states 1];" \
            "\twire next_state;" ""
        if {[dict get $flop start]} {
            lappend text "\t// The power-up nodes of the cell source hold state 0." \
                "\tinitial [lindex $states 0] = 1'b0;"
        }
        lappend text "\tassign next_state = [dict get $flop next];"
        lappend text "\t// The clock's first known level comes with power-up and is no edge, so a" \
            "\t// clock that starts high leaves the power-up state alone. A clock given its" \
            "\t// level by a declaration makes no event, so it is read once at time 0." \
            "\treg clock_known = 1'b0;" \
            "\tinitial #0" \
            "\t\tif ($clock === 1'b0 || $clock === 1'b1)" \
            "\t\t\tclock_known = 1'b1;" \
            "\talways @($clock)" \
            "\t\tif ($clock === 1'b0 || $clock === 1'b1)" \
            "\t\t\tclock_known <= 1'b1;"
        lappend text "\t// A clock edge that ends in x keeps the state where next_state equals it,\
                      else makes it x."
        lappend text "\talways @($edge $clock)" \
            "\t\tif (clock_known) begin" \
            "\t\t\tif ($clock === 1'b[expr {$edge eq "posedge" ? 1 : 0}])" \
            "\t\t\t\t[lindex $states 0] <= next_state;" \
            "\t\t\telse if ([lindex $states 0] !== next_state)" \
            "\t\t\t\t[lindex $states 0] <= 1'bx;" \
            "\t\tend"
        if {[llength $checks] > 0} {
            lappend text "\talways @(notifier)" "\t\t[lindex $states 0] <= 1'bx;"
        }
        lappend text "\tassign [lindex $states 1] = ~[lindex $states 0];"
        foreach pin $outputs {
            lappend text "\tassign $pin = [dict get $flop functions $pin];"
        }
        lappend text "" "\t// Timing" "\tspecify"
        lassign [dict get $entry delay] i j
        lassign [dict get $at delay] slew cap
        lappend text [format "\t\t// typical Liberty, cell_rise and cell_fall at %s transition %s ns\
                             (index_1 %d) and load %s fF (index_2 %d)" \
                          $clock [format %.4g [expr {$slew * $time / 1e-9}]] $i \
                          [format %.4g [expr {$cap * $load / 1e-15}]] $j]
        lappend text {*}$paths
        if {[llength $checks] > 0} {
            lassign [dict get $entry constraint] i j
            lassign [dict get $at constraint] data_slew clock_slew
            lappend text [format "\t\t// typical Liberty, %s and %s rise_constraint (posedge)\
                                 and fall_constraint (negedge) at data transition %s ns\
                                 (index_1 %d) and %s transition %s ns (index_2 %d)" \
                              setup_$direction hold_$direction \
                              [format %.4g [expr {$data_slew * $time / 1e-9}]] $i $clock \
                              [format %.4g [expr {$clock_slew * $time / 1e-9}]] $j]
            lappend text {*}$checks
        }
        lappend text "\tendspecify" "" "endmodule" "`endcelldefine"
        return [join $text \n]\n
    }

    # One short sentence on the cell.
    proc description {name flop} {
        variable states
        set edge [expr {[dict get $flop edge] eq "posedge" ? "positive" : "negative"}]
        set next [dict get $flop next]
        if {$next eq "D"} {
            set what "D flip-flop"
        } elseif {$next in [list [lindex $states 1] "~[lindex $states 0]"]} {
            set what "toggle flip-flop"
        } else {
            set what "flip-flop on $next"
        }
        if {[dict get $flop start]} {
            set reset "no reset; the model starts in state 0 ([lindex $states 0] = 0)"
        } else {
            set reset "no reset, so the state starts unknown"
        }
        return "$name: $edge-edge $what with [join [dict get $flop outputs] { and }]; $reset."
    }

    # COMPOSITE
    # A cell of X lines only: one instance of each X line's cell, wired by its nets, and a
    # continuous assignment for each gate among them (a part has no model of its own). The
    # cells' own models carry the delays. The X lines are read as the loader gives them,
    # never as a state machine, so an X line of a kit cell is modelled like any other.
    variable kit_supplies {VDD power VSS ground}

    proc is_composite {source} {
        expr {[dict exists $source instances] && [llength [dict get $source instances]] > 0}
    }

    proc identifier {name what text} {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
            error "verilog: $name $what '$text' is not a Verilog name"
        }
    }

    # A gate's Liberty expression (! & | and parentheses) over its pins, in Verilog over nets.
    proc gate_expression {name inst text nets} {
        set expression [::kavel::compose::simplify [::kavel::compose::rename $text $nets "$name $inst"]]
        return [string map {! ~ & " & " | " | "} $expression]
    }

    proc composite {source header {typ_file ""}} {
        variable states
        variable kit_supplies
        set name [dict get $source name]
        set function [dict get $source function]
        if {![dict exists $function kind] || [dict get $function kind] ne "statetable"} {
            error "verilog: $name holds X lines of cells but has no function of kind statetable"
        }
        set dir [file dirname [dict get $source file]]

        # ports
        set inputs {}
        set outputs {}
        set supplies {}
        # SPICE names are case-blind: each net keeps the spelling it is first seen with
        set spelling {}
        foreach port [dict get $source ports] {
            lassign $port pin direction use
            identifier $name port $pin
            dict set spelling [string tolower $pin] $pin
            if {$use in {power ground}} {
                dict set supplies $pin $use
            } elseif {$direction eq "input"} {
                lappend inputs $pin
            } elseif {$direction eq "output"} {
                lappend outputs $pin
            } else {
                error "verilog: $name port $pin is an inout signal, which the model cannot drive"
            }
        }

        # instances
        set names [lmap instance [dict get $source instances] {dict get $instance name}]
        set wires {}
        set used {}
        set flops {}
        set lines {}
        foreach instance [dict get $source instances] {
            set inst [dict get $instance name]
            set sub [dict get $instance cell]
            identifier $name "X line" $inst
            set file [::kavel::cell::source_file $dir $sub]
            set uses {}
            set gate {}
            if {[file readable $file]} {
                set subcell [::kavel::cell::load $file]
                foreach port [dict get $subcell ports] {
                    dict set uses [lindex $port 0] [lindex $port 2]
                }
                set subfunction [dict get $subcell function]
                if {[dict exists $subfunction kind] && [dict get $subfunction kind] eq "ff"} {
                    dict set flops $inst $sub
                }
                if {[dict exists $subfunction kind] && [dict get $subfunction kind] eq "gate"} {
                    set gate [dict get $subfunction outputs]
                }
            } else {
                # a kit cell, the only other kind the loader takes
                foreach pin [dict keys [dict get $instance pins]] {
                    dict set uses $pin [expr {[dict exists $kit_supplies $pin] ?
                                              [dict get $kit_supplies $pin] : "signal"}]
                }
            }
            set connections {}
            set pin_nets {}
            dict for {pin net} [dict get $instance pins] {
                set key [string tolower $net]
                if {![dict exists $spelling $key]} {
                    identifier $name net $net
                    if {$net in $names} {
                        error "verilog: $name net $net has the name of an X line"
                    }
                    dict set spelling $key $net
                    lappend wires $net
                }
                set net [dict get $spelling $key]
                set use [dict get $uses $pin]
                if {$use in {power ground}} {
                    if {![dict exists $supplies $net] || [dict get $supplies $net] ne $use} {
                        error "verilog: $name $inst has its $use pin $pin on $net, which is no\
                               $use port of $name"
                    }
                    continue
                }
                if {[dict exists $supplies $net]} {
                    set net [expr {[dict get $supplies $net] eq "power" ? "1'b1" : "1'b0"}]
                } else {
                    dict set used $net 1
                }
                lappend connections ".$pin\($net\)"
                dict set pin_nets $pin $net
            }
            if {[llength $gate]} {
                foreach {pin text} $gate {
                    lappend lines "\tassign [dict get $pin_nets $pin] = [gate_expression $name $inst $text $pin_nets];\t// $inst, $sub"
                }
                continue
            }
            lappend lines "\t$sub $inst ([join $connections {, }]);"
        }
        foreach pin [concat $outputs $inputs] {
            if {![dict exists $used $pin]} {
                error "verilog: $name port $pin is on no X line"
            }
        }
        set start [composite_start $name $function $flops]
        set timing [composite_timing $name $function $outputs $inputs $typ_file]
        # the flops with a pin on an input other than the clock
        set checked {}
        if {[llength $timing] > 0} {
            foreach instance [dict get $source instances] {
                set inst [dict get $instance name]
                dict for {pin net} [dict get $instance pins] {
                    if {[dict exists $flops $inst] && $net in $inputs
                        && $net ne [dict get $function clocked_on] && $inst ni $checked} {
                        lappend checked $inst
                    }
                }
            }
        }

        set text {}
        lappend text $header "`timescale 1ns/1ps"
        lappend text "" "// [composite_description $name $source $start]" "`celldefine"
        lappend text "module $name ([join [concat $outputs $inputs] {, }]);" ""
        lappend text "\toutput [join $outputs {, }];" "\tinput [join $inputs {, }];"
        if {[llength $wires] > 0} {
            lappend text "\twire [join $wires {, }];"
        }
        if {[llength $timing] > 0} {
            lappend text "\treg notifier;"
        }
        lappend text "" "\t// Cells" {*}$lines
        if {[llength $checked] > 0} {
            lappend text "" "\t// A setup or hold violation of an input makes the flops that read it unknown."
            lappend text "\talways @(notifier) begin"
            foreach inst $checked {
                lappend text "\t\t$inst.[lindex $states 0] <= 1'bx;"
            }
            lappend text "\tend"
        }
        if {[llength $start] > 0} {
            lappend text "" \
                "\t// Power-up state 0. The #0 puts these after any initial value that a flop model" \
                "\t// sets itself (the toggle's does)." \
                "\tinitial begin" "\t\t#0;"
            foreach {inst level} $start {
                lappend text "\t\t$inst.[lindex $states 0] = 1'b$level;"
            }
            lappend text "\tend"
        }
        if {[llength $timing] > 0} {
            lappend text "" "\t// Timing" "\tspecify" {*}$timing "\tendspecify"
        }
        lappend text "" "endmodule" "`endcelldefine"
        return [join $text \n]\n
    }

    # The composite's own specify lines from its group in the typical Liberty, at the same
    # entries as the flops': a path from the clock to each output and the setup and hold of
    # each other input. No lines where the Liberty has no group of the cell yet, which is so
    # until its first characterisation.
    proc composite_timing {name function outputs inputs typ_file} {
        variable entry
        if {$typ_file eq ""} {
            return {}
        }
        set lib [::kavel::liberty::read $typ_file]
        if {[catch {::kavel::liberty::cell $lib $name} cell]} {
            return {}
        }
        set clock [dict get $function clocked_on]
        set time [::kavel::liberty::unit $lib time]
        set load [::kavel::liberty::unit $lib capacitance]
        set at {}
        set paths {}
        foreach pin $outputs {
            set timing [::kavel::liberty::timing [::kavel::liberty::pin $cell $pin] $clock rising_edge]
            set rise [entry_of at $lib $timing cell_rise delay $pin]
            set fall [entry_of at $lib $timing cell_fall delay $pin]
            lappend paths "\t\t($clock => $pin) = ($rise, $fall);"
        }
        set checks {}
        foreach pin $inputs {
            if {$pin eq $clock} {
                continue
            }
            set timings {}
            foreach check {setup hold} {
                set timing [::kavel::liberty::timing [::kavel::liberty::pin $cell $pin] $clock ${check}_rising]
                dict set timings $check [list [entry_of at $lib $timing rise_constraint constraint $pin] \
                                             [entry_of at $lib $timing fall_constraint constraint $pin]]
            }
            foreach data_edge {posedge negedge} k {0 1} {
                lappend checks [format "\t\t\$setuphold (posedge %s, %s %s, %s, %s, notifier);" \
                                    $clock $data_edge $pin [lindex [dict get $timings setup] $k] \
                                    [lindex [dict get $timings hold] $k]]
            }
        }
        lassign [dict get $entry delay] i j
        lassign [dict get $at delay] slew cap
        set lines [list [format "\t\t// typical Liberty, cell_rise and cell_fall at %s transition %s ns\
                                 (index_1 %d) and load %s fF (index_2 %d)" \
                              $clock [format %.4g [expr {$slew * $time / 1e-9}]] $i \
                              [format %.4g [expr {$cap * $load / 1e-15}]] $j] {*}$paths]
        if {[llength $checks] > 0} {
            lassign [dict get $entry constraint] i j
            lassign [dict get $at constraint] data_slew clock_slew
            lappend lines [format "\t\t// typical Liberty, setup_rising and hold_rising rise_constraint\
                                   (posedge) and fall_constraint (negedge) at data transition %s ns\
                                   (index_1 %d) and %s transition %s ns (index_2 %d)" \
                               [format %.4g [expr {$data_slew * $time / 1e-9}]] $i $clock \
                               [format %.4g [expr {$clock_slew * $time / 1e-9}]] $j] {*}$checks
        }
        return $lines
    }

    # The function's start as pairs of an X line and the level of its flop's state, from
    # nodes {state {X-line net level}} in the order of start; empty with no start.
    proc composite_start {name function flops} {
        if {![dict exists $function nodes]} {
            error "verilog: the function of $name has no nodes"
        }
        set nodes [dict get $function nodes]
        if {[catch {llength $nodes} count] || $count % 2 != 0} {
            error "verilog: the function of $name has nodes '$nodes', not pairs of a state and\
                   {X-line net level}"
        }
        set held {}
        foreach {node entry} $nodes {
            if {[catch {llength $entry} count] || $count != 3} {
                error "verilog: the function of $name has node $node '$entry', not\
                       {X-line net level}"
            }
            set inst [lindex $entry 0]
            if {![dict exists $flops $inst]} {
                error "verilog: the function of $name has node $node on $inst, which is no X\
                       line of a flop of the library"
            }
            if {$inst in $held} {
                error "verilog: the function of $name has two nodes on $inst"
            }
            lappend held $inst
        }
        if {![dict exists $function start]} {
            return {}
        }
        set start [dict get $function start]
        if {[catch {llength $start} count] || $count != [llength $held]} {
            error "verilog: the function of $name has start '$start', not one level for each\
                   of its [llength $held] nodes"
        }
        set pairs {}
        foreach inst $held level $start {
            if {$level ni {0 1}} {
                error "verilog: the function of $name has start '$start', not levels 0 or 1"
            }
            lappend pairs $inst $level
        }
        return $pairs
    }

    proc series {words} {
        if {[llength $words] < 2} {
            return [join $words]
        }
        return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
    }

    proc composite_description {name source start} {
        variable states
        set instances {}
        set cells {}
        foreach instance [dict get $source instances] {
            lappend instances [dict get $instance name]
            if {[dict get $instance cell] ni $cells} {
                lappend cells [dict get $instance cell]
            }
        }
        set text "$name: [series $instances] of [series $cells], wired as in its cell\
                  source; no reset"
        if {[llength $start] == 0} {
            return "$text, so the state starts unknown."
        }
        set levels [lmap {inst level} $start {string cat $inst . [lindex $states 0] " = " $level}]
        return "$text; the model starts in state 0 ([join $levels {, }])."
    }

    proc main {argv} {
        variable root
        variable liberty_files
        if {[llength $argv] ni {2 4}} {
            error "usage: tclsh tools/verilog.tcl CELL OUT ?TYPICAL_LIBERTY SLOW_LIBERTY?"
        }
        lassign $argv name out typ slow
        if {[llength $argv] == 2} {
            lassign [lmap f $liberty_files {file join $root $f}] typ slow
            set header "// Generated by `make verilog` (tclsh tools/verilog.tcl $name) from the\
                        committed Liberty [join $liberty_files { and }]; do not edit."
        } else {
            set header "// Generated by tclsh tools/verilog.tcl [join $argv { }]; do not edit."
        }
        set source [::kavel::cell::load [::kavel::cell::source_file [file join $root cells] $name]]
        if {[is_composite $source]} {
            if {[llength $argv] == 2} {
                set header "// Generated by `make verilog` (tclsh tools/verilog.tcl $name) from the\
                            X lines of cells/$name.tcl; do not edit."
            }
            set text [composite $source $header $typ]
        } else {
            set text [model $source $typ $slow $header]
        }
        file mkdir [file dirname $out]
        set f [open $out w]
        puts -nonewline $f $text
        close $f
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::kavel::verilog::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
