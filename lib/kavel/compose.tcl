namespace eval ::kavel::compose {
    # A composite cell holds only X lines of other cells: the library's own flops (cells/*.tcl
    # beside it), its parts (cells/parts/*.tcl) and the kit's standard cells. Its state
    # machine is read from those lines and the flops' and gates' functions, so that Liberty,
    # the Verilog model, the characteriser and the enumeration test all follow the one text
    # of its X lines.

    variable kit_prefix sg13g2_

    # The kit's standard cells as {name ports}, read once from its CDL.
    variable kit_cells {}

    proc kit_ports {cell} {
        variable kit_cells
        if {![dict size $kit_cells]} {
            set file [file join [::kavel::kit::root] ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
            if {![file readable $file]} {
                error "compose: the kit's cell netlist $file is missing"
            }
            set f [open $file r]
            set text [read $f]
            close $f
            foreach line [split $text \n] {
                if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
                    dict set kit_cells $name [regexp -all -inline {\S+} $ports]
                }
            }
        }
        if {![dict exists $kit_cells $cell]} {
            error "compose: $cell is no cell of the kit's sg13g2_stdcell"
        }
        return [dict get $kit_cells $cell]
    }

    # The port names of a subcell: a library cell or part from its source, a kit cell from
    # the kit.
    proc subcell_ports {dir cell} {
        variable kit_prefix
        set file [::kavel::cell::source_file $dir $cell]
        if {[file readable $file]} {
            set names {}
            foreach port [dict get [::kavel::cell::load $file] ports] {
                lappend names [lindex $port 0]
            }
            return $names
        }
        if {[string match $kit_prefix* $cell]} {
            return [kit_ports $cell]
        }
        error "compose: $cell is neither a cell of the library ([file join $dir $cell.tcl]) nor of the kit"
    }

    # Rewrite a Liberty expression (! & | and parentheses) with each name replaced by the
    # text that map gives it, in parentheses. A name map lacks is an error naming where.
    proc rename {text map where} {
        set out ""
        foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()]|\S} $text] {
            if {[regexp {^[A-Za-z_]} $token]} {
                if {![dict exists $map $token]} {
                    error "compose: $where names $token, which is neither an input nor a state"
                }
                append out "([dict get $map $token])"
            } elseif {$token in {! & | ( )}} {
                append out $token
            } else {
                error "compose: $where has '$token', which only ! & | and parentheses may join"
            }
        }
        return $out
    }

    # An expression without parentheses around a single name and without double negation.
    proc simplify {text} {
        set before ""
        while {$before ne $text} {
            set before $text
            regsub -all {\((!?[A-Za-z_][A-Za-z0-9_]*)\)} $text {\1} text
            regsub -all {!!} $text {} text
        }
        return $text
    }

    # The level (0 or 1) of an expression for levels, a dict name -> 0 or 1.
    proc value {text levels} {
        set map {}
        dict for {name level} $levels {
            if {$level ni {0 1}} {
                error "compose: $name is at '$level', not 0 or 1"
            }
            dict set map $name $level
        }
        set code [string map {& && | ||} [rename $text $map "the expression '$text'"]]
        return [expr "($code) ? 1 : 0"]
    }

    # The composite's state machine, a dict:
    #   clock     the clock port, which clocks every flop
    #   inputs    the other input ports, in port order
    #   nodes     state names, in the order of the function's nodes
    #   next      node -> next state over inputs and nodes
    #   outputs   output port -> expression over nodes
    #   instances instance -> {cell pins node}, the flops alone
    # Flops are the library's cells of kind ff; the function's nodes name, for each state,
    # the X line that holds it. Gates are cells or parts of kind gate, whose outputs are
    # expressions of their inputs. Any other subcell, or a net that nothing drives, is an
    # error.
    proc machine {cell} {
        set name [dict get $cell name]
        set function [dict get $cell function]
        if {[dict get $function kind] ne "statetable"} {
            error "compose: $name has a function of kind [dict get $function kind], not statetable"
        }
        if {![dict exists $cell instances] || ![llength [dict get $cell instances]]} {
            error "compose: $name holds no X lines of cells"
        }
        set dir [file dirname [dict get $cell file]]
        set clock [dict get $function clocked_on]
        set inputs {}
        set outs {}
        foreach port [dict get $cell ports] {
            lassign $port pin direction use
            if {$use in {power ground}} {
                continue
            }
            if {$direction eq "input" && $pin ne $clock} {
                lappend inputs $pin
            } elseif {$direction eq "output"} {
                lappend outs $pin
            }
        }
        # which node each X line holds
        set holds {}
        foreach {node entry} [dict get $function nodes] {
            dict set holds [lindex $entry 0] $node
        }
        # the flops, and the expression of each net that a flop output drives
        set nets {}
        foreach pin $inputs {
            dict set nets $pin $pin
        }
        set flops {}
        set gates {}
        foreach instance [dict get $cell instances] {
            set inst [dict get $instance name]
            set sub [dict get $instance cell]
            set file [::kavel::cell::source_file $dir $sub]
            if {![file readable $file]} {
                error "compose: $name $inst is the kit's $sub, not a flop of the library, so its machine cannot be read"
            }
            set subcell [::kavel::cell::load $file]
            set subfunction [dict get $subcell function]
            if {[dict get $subfunction kind] eq "gate"} {
                lappend gates $inst $subcell [dict get $instance pins]
                continue
            }
            if {[dict get $subfunction kind] ne "ff"} {
                error "compose: $name $inst is $sub, of kind [dict get $subfunction kind], not a flop or a gate"
            }
            if {![dict exists $holds $inst]} {
                error "compose: $name $inst is a flop that no node of the function names"
            }
            set node [dict get $holds $inst]
            set pins [dict get $instance pins]
            if {[dict get $pins [dict get $subfunction clocked_on]] ne $clock} {
                error "compose: $name $inst is clocked by [dict get $pins [dict get $subfunction clocked_on]], not $clock"
            }
            foreach {pin state} [dict get $subfunction outputs] {
                set net [dict get $pins $pin]
                if {[dict exists $nets $net]} {
                    error "compose: $name net $net is driven twice"
                }
                dict set nets $net [expr {$state eq "IQ" ? $node : "!$node"}]
            }
            lappend flops $inst $node $subcell $pins
        }
        # gates in the order of the X lines, each from nets already driven
        foreach {inst subcell pins} $gates {
            set map {}
            foreach port [dict get $subcell ports] {
                lassign $port pin direction use
                if {$direction ne "input"} {
                    continue
                }
                set net [dict get $pins $pin]
                if {![dict exists $nets $net]} {
                    error "compose: $name $inst $pin is on net $net, which no flop output, input or earlier gate drives"
                }
                dict set map $pin [dict get $nets $net]
            }
            foreach {pin text} [dict get $subcell function outputs] {
                set net [dict get $pins $pin]
                if {[dict exists $nets $net]} {
                    error "compose: $name net $net is driven twice"
                }
                dict set nets $net [simplify [rename $text $map "$name $inst $pin"]]
            }
        }
        dict for {node inst} [dict get $function nodes] {
            if {[lsearch -exact $flops $node] < 0} {
                error "compose: $name node $node names [lindex $inst 0], which is no flop of its X lines"
            }
        }
        set next {}
        foreach {inst node subcell pins} $flops {
            set subfunction [dict get $subcell function]
            set map [dict create IQ $node IQN !$node]
            foreach port [dict get $subcell ports] {
                lassign $port pin direction use
                if {$direction ne "input" || $pin eq [dict get $subfunction clocked_on]} {
                    continue
                }
                set net [dict get $pins $pin]
                if {![dict exists $nets $net]} {
                    error "compose: $name $inst $pin is on net $net, which no flop output, gate or input drives"
                }
                dict set map $pin [dict get $nets $net]
            }
            dict set next $node [rename [dict get $subfunction next_state] $map "$name $inst next state"]
        }
        set outputs {}
        foreach pin $outs {
            if {![dict exists $nets $pin]} {
                error "compose: $name output $pin is driven by no flop output or gate"
            }
            dict set outputs $pin [dict get $nets $pin]
        }
        set ordered {}
        foreach {node entry} [dict get $function nodes] {
            lappend ordered $node
        }
        # next in the order of the function's nodes, whatever the order of the X lines
        set next [dict create {*}[concat {*}[lmap node $ordered {list $node [dict get $next $node]}]]]
        set instances {}
        foreach {inst node subcell pins} $flops {
            dict set instances $inst [dict create cell [dict get $subcell name] pins $pins node $node]
        }
        return [dict create clock $clock inputs $inputs nodes $ordered next $next \
                    outputs $outputs instances $instances]
    }

    # The state after one rising clock edge: state and the result are lists of node levels,
    # inputs a dict input -> level.
    proc step {machine state inputs} {
        set levels [dict merge $inputs [levels $machine $state]]
        set after {}
        foreach node [dict get $machine nodes] {
            lappend after [value [dict get $machine next $node] $levels]
        }
        return $after
    }

    # The outputs' levels in a state, as a dict output -> level.
    proc shown {machine state} {
        set levels [levels $machine $state]
        set out {}
        dict for {pin text} [dict get $machine outputs] {
            dict set out $pin [value $text $levels]
        }
        return $out
    }

    proc levels {machine state} {
        set nodes [dict get $machine nodes]
        if {[llength $state] != [llength $nodes]} {
            error "compose: state '$state' does not give one level for each of $nodes"
        }
        set levels {}
        foreach node $nodes level $state {
            if {$level ni {0 1}} {
                error "compose: state '$state' holds '$level', not 0 or 1"
            }
            dict set levels $node $level
        }
        return $levels
    }

    # Every state of n nodes, as lists of levels, in counting order.
    proc states {machine} {
        set n [llength [dict get $machine nodes]]
        set all {}
        for {set code 0} {$code < (1 << $n)} {incr code} {
            set state {}
            for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
                lappend state [expr {($code >> $k) & 1}]
            }
            lappend all $state
        }
        return $all
    }

    # Liberty's statetable for the machine: a row for each level of the inputs and each
    # state at a rising clock, then one that keeps the state at any other clock move.
    proc statetable {machine} {
        set inputs [dict get $machine inputs]
        set n [llength $inputs]
        set rows {}
        for {set code 0} {$code < (1 << $n)} {incr code} {
            set levels {}
            set words {R}
            set k 0
            foreach pin $inputs {
                set level [expr {($code >> ($n - 1 - $k)) & 1}]
                dict set levels $pin $level
                lappend words [expr {$level ? "H" : "L"}]
                incr k
            }
            foreach state [states $machine] {
                set after [step $machine $state $levels]
                set row [join $words " "]
                append row " : " [join [lmap level $state {expr {$level ? "H" : "L"}}] " "]
                append row " : " [join [lmap level $after {expr {$level ? "H" : "L"}}] " "]
                lappend rows $row
            }
        }
        set keep [concat ~R [lrepeat $n -]]
        set count [llength [dict get $machine nodes]]
        lappend rows "[join $keep " "] : [join [lrepeat $count -] " "] : [join [lrepeat $count N] " "]"
        return [dict create inputs [concat [dict get $machine clock] $inputs] \
                    nodes [dict get $machine nodes] rows $rows]
    }

    # The nets that hold a state, for .ic lines: a dict net -> level, from the function's
    # nodes {node {instance net level-when-1}}.
    proc start_nets {cell state} {
        set function [dict get $cell function]
        set nodes [dict get $function nodes]
        if {[llength $state] != [dict size $nodes]} {
            error "compose: state '$state' does not give one level for each of [dict keys $nodes]"
        }
        set nets {}
        set k 0
        foreach {node entry} $nodes {
            lassign $entry inst net high
            set bit [lindex $state $k]
            if {$bit ni {0 1} || $high ni {0 1}} {
                error "compose: state '$state' or node $node's entry '$entry' holds a level that is not 0 or 1"
            }
            dict set nets $net [expr {$bit ? $high : !$high}]
            incr k
        }
        return $nets
    }
}
