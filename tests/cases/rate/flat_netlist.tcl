# The schematic of a composite cell with its subcells' devices placed in it directly, as the
# extracted netlist has them: a net NET of instance X1 becomes x1_NET (x1_s), so that the
# rate fixture's .ic lines find the storage nets under the names extraction gives them.
proc flat_netlist {root name} {
    set cell [::kavel::cell::load [file join $root cells $name.tcl]]
    set ports [lmap port [dict get $cell ports] {lindex $port 0}]
    set lines [list "* $name, flattened by flat_netlist (tests/cases/rate/flat_netlist.tcl)" \
                   ".subckt $name [join $ports]"]
    foreach instance [dict get $cell instances] {
        set prefix [string tolower [dict get $instance name]]
        set pins [dict get $instance pins]
        set sub [::kavel::cell::load [::kavel::cell::source_file [file join $root cells] \
                                          [dict get $instance cell]]]
        foreach device [dict get $sub devices] {
            set nets {}
            foreach key {d g s b} {
                set net [dict get $device $key]
                if {[dict exists $pins $net]} {
                    lappend nets [dict get $pins $net]
                } else {
                    lappend nets ${prefix}_$net
                }
            }
            lappend lines [format "X%s_%s %s %s w=%su l=%su" $prefix \
                               [string range [dict get $device name] 1 end] [join $nets] \
                               [dict get $device model] [dict get $device w] [dict get $device l]]
        }
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}
