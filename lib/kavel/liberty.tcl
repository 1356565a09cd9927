namespace eval ::kavel::liberty {
    # TOKENS
    # Comments, strings, words, punctuation; any other character is a token of its own and
    # is refused by the parser. A word may hold a bus range with its colon (A[8:0]).
    variable token_re {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\[ \t]*\r?\n|"(?:[^"\\]|\\.)*"|(?:[^\s(){};:,"\\/\[]|\[[^\]\s]*\]|/(?![/*]))+|[(){};:,]|\S}
    variable number_re {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # parser state: the text, its name, the tokens and their offsets, the position, and
    # the templates seen so far
    variable text ""
    variable source ""
    variable tokens {}
    variable offsets {}
    variable newlines {}
    variable pos 0
    variable templates {}

    # READING
    # A group is a dict: type, name (the text in its parentheses, unquoted, items joined by
    # ", "), attributes (key -> value), complex (key -> list of occurrences, each the list
    # of its unquoted items, so that repeated keys such as fanout_length keep every one),
    # groups (children in file order), file and line (where it opens). A group that holds
    # values also has table, its checked table (see table below).
    proc read {file} {
        if {![file isfile $file] || ![file readable $file]} {
            error "liberty: cannot read $file"
        }
        set f [open $file r]
        set data [::read $f]
        close $f
        return [parse $data $file]
    }

    proc parse {data {name text}} {
        variable token_re
        variable text $data
        variable source $name
        variable tokens {}
        variable offsets {}
        variable newlines {}
        variable pos 0
        variable templates {}
        foreach pair [regexp -all -inline -indices {\n} $data] {
            lappend newlines [lindex $pair 0]
        }
        foreach pair [regexp -all -inline -indices $token_re $data] {
            lassign $pair a b
            set token [string range $data $a $b]
            # comments and line continuations
            if {[string match {/[*/]*} $token] || [string index $token 0] eq "\\" && $b > $a} {
                continue
            }
            lappend tokens $token
            lappend offsets $a
        }
        try {
            if {[llength $tokens] == 0} {
                error "liberty: $source holds no library"
            }
            set library [statement_group 0]
            if {$pos < [llength $tokens]} {
                fail $pos "text after the end of group [lindex $tokens 0]"
            }
        } finally {
            set text ""
            set tokens {}
            set offsets {}
            set newlines {}
            set templates {}
        }
        return $library
    }

    proc line_of {offset} {
        variable newlines
        return [expr {[lsearch -sorted -integer -bisect $newlines [expr {$offset - 1}]] + 2}]
    }

    # Error at token k (or at the end of the text).
    proc fail {k message} {
        variable source
        variable offsets
        variable text
        if {$k < [llength $offsets]} {
            set line [line_of [lindex $offsets $k]]
        } else {
            set line [line_of [string length $text]]
        }
        error "liberty: $source line $line: $message"
    }

    # Punctuation, and the characters that start no other token when alone.
    proc is_word {token} {
        return [expr {$token ni {( ) \{ \} ; : , \" / \\ [}}]
    }

    proc unquote {token} {
        if {[string index $token 0] eq "\""} {
            set token [string range $token 1 end-1]
            regsub -all {\\[ \t]*\r?\n} $token "" token
        }
        return $token
    }

    proc check_word {k} {
        variable tokens
        if {$k >= [llength $tokens]} {
            fail $k "the text ends inside a statement"
        }
        set token [lindex $tokens $k]
        if {![is_word $token]} {
            if {$token eq "\""} {
                fail $k "a string is not closed"
            }
            if {$token eq "/" && [string index [lindex $tokens [expr {$k + 1}]] 0] eq "*"} {
                fail $k "a comment is not closed"
            }
            fail $k "unexpected '$token'"
        }
        return $token
    }

    # The group whose type is at token k: "type ( items ) {" ... "}".
    proc statement_group {k} {
        variable tokens
        variable pos
        set type [check_word $k]
        if {[lindex $tokens [expr {$k + 1}]] ne "("} {
            fail $k "'$type' is not a group"
        }
        set pos [expr {$k + 2}]
        set items [items]
        if {[lindex $tokens $pos] ne "\{"} {
            fail $k "group $type has no '\{'"
        }
        incr pos
        return [group $type [join $items ", "] $k]
    }

    # Items between "(" and ")", pos just after the "("; leaves pos after the ")".
    proc items {} {
        variable tokens
        variable pos
        set items {}
        if {[lindex $tokens $pos] eq ")"} {
            incr pos
            return $items
        }
        while 1 {
            lappend items [unquote [check_word $pos]]
            incr pos
            set token [lindex $tokens $pos]
            if {$pos >= [llength $tokens]} {
                fail $pos "the text ends inside a list"
            }
            if {$token eq ")"} {
                incr pos
                return $items
            }
            if {$token ne ","} {
                fail $pos "expected ',' or ')' in a list, not '$token'"
            }
            incr pos
        }
    }

    # The body of a group, pos just after its "{"; leaves pos after its "}".
    proc group {type name k} {
        variable tokens
        variable offsets
        variable source
        variable pos
        variable templates
        set attributes {}
        set complex {}
        set groups {}
        set n [llength $tokens]
        while 1 {
            if {$pos >= $n} {
                fail $k "group $type ($name) is not closed"
            }
            set token [lindex $tokens $pos]
            if {$token eq "\}"} {
                incr pos
                break
            }
            if {$token eq ";"} {
                incr pos
                continue
            }
            set start $pos
            set key [check_word $pos]
            incr pos
            set token [lindex $tokens $pos]
            if {$token eq ":"} {
                incr pos
                set words {}
                while 1 {
                    set token [lindex $tokens $pos]
                    if {$token eq ";"} {
                        break
                    }
                    if {$pos >= $n || $token in {: ( ) \{ \} ,}} {
                        fail $start "attribute $key has no ';'"
                    }
                    lappend words [unquote [check_word $pos]]
                    incr pos
                }
                if {[llength $words] == 0} {
                    fail $start "attribute $key has no value"
                }
                incr pos
                dict set attributes $key [join $words " "]
            } elseif {$token eq "("} {
                incr pos
                set items [items]
                set token [lindex $tokens $pos]
                if {$token eq ";"} {
                    incr pos
                    dict lappend complex $key $items
                } elseif {$token eq "\{"} {
                    incr pos
                    lappend groups [group $key [join $items ", "] $start]
                } else {
                    fail $start "attribute $key (...) has no ';'"
                }
            } else {
                fail $start "'$key' is followed by '$token', not ':' or '('"
            }
        }
        set line [line_of [lindex $offsets $k]]
        set result [dict create type $type name $name attributes $attributes \
                        complex $complex groups $groups file $source line $line]
        if {[dict exists $complex values]} {
            dict set result table [check_table $result]
        }
        if {[string match *_template $type]} {
            dict set templates $name $result
        }
        return $result
    }

    # TABLES
    # The table of a group that holds values: {index_1 index_2 values}. An index the group
    # lacks comes from the template it names; "scalar" names a table of one value.
    proc check_table {group} {
        variable templates
        set where "liberty: [dict get $group file] line [dict get $group line]"
        set kind "[dict get $group type] ([dict get $group name])"
        set template [dict get $group name]
        set from {}
        if {$template ni {"" scalar}} {
            if {![dict exists $templates $template]} {
                error "$where: $kind names template $template, which is not defined before it"
            }
            set from [dict get $templates $template complex]
        }
        set own [dict get $group complex]
        if {[llength [dict get $own values]] > 1} {
            error "$where: $kind has values twice"
        }
        set table {}
        foreach index {index_1 index_2} {
            set numbers {}
            if {[dict exists $own $index]} {
                set numbers [numbers $own $index "$where: $kind"]
            } elseif {[dict exists $from $index]} {
                set numbers [numbers $from $index "$where: $kind (template $template)"]
            }
            dict set table $index $numbers
        }
        set rows {}
        foreach row [lindex [dict get $own values] 0] {
            lappend rows [split_numbers $row "$where: $kind values"]
        }
        set n1 [llength [dict get $table index_1]]
        set n2 [llength [dict get $table index_2]]
        if {$n2 > 0 && $n1 == 0} {
            error "$where: $kind has index_2 but no index_1"
        }
        if {$n2 > 0} {
            set shape [list $n1 $n2]
        } elseif {$n1 > 0} {
            set shape [list 1 $n1]
        } else {
            set shape {1 1}
        }
        lassign $shape nrows ncolumns
        if {[llength $rows] != $nrows} {
            error "$where: $kind has [llength $rows] rows of values, not $nrows"
        }
        set r 0
        foreach row $rows {
            incr r
            if {[llength $row] != $ncolumns} {
                error "$where: $kind row $r has [llength $row] values, not $ncolumns"
            }
        }
        dict set table values $rows
        return $table
    }

    proc numbers {complex index what} {
        set occurrences [dict get $complex $index]
        if {[llength $occurrences] > 1} {
            error "$what has $index twice"
        }
        return [split_numbers [join [lindex $occurrences 0] ,] "$what $index"]
    }

    proc split_numbers {text what} {
        variable number_re
        set list {}
        foreach item [split $text ,] {
            set item [string trim $item]
            if {![regexp "^$number_re\$" $item]} {
                error "$what: '$item' is not a number"
            }
            lappend list $item
        }
        return $list
    }

    # LOOKUP
    proc groups {group type args} {
        if {[llength $args] > 1} {
            error "liberty: wrong # args: should be \"groups group type ?name?\""
        }
        set found {}
        foreach child [dict get $group groups] {
            if {[dict get $child type] eq $type
                && ([llength $args] == 0 || [dict get $child name] eq [lindex $args 0])} {
                lappend found $child
            }
        }
        return $found
    }

    proc where {group} {
        return "liberty: [dict get $group file] line [dict get $group line]:\
                [dict get $group type] ([dict get $group name])"
    }

    # The one child of that type and name.
    proc one {group type name} {
        set found [groups $group $type $name]
        if {[llength $found] == 0} {
            error "[where $group] has no $type ($name)"
        }
        if {[llength $found] > 1} {
            error "[where $group] has [llength $found] groups $type ($name)"
        }
        return [lindex $found 0]
    }

    proc cell {library name} {
        return [one $library cell $name]
    }

    proc pin {cell name} {
        return [one $cell pin $name]
    }

    proc attr {group key args} {
        if {[llength $args] > 1} {
            error "liberty: wrong # args: should be \"attr group key ?default?\""
        }
        set attributes [dict get $group attributes]
        if {[dict exists $attributes $key]} {
            return [dict get $attributes $key]
        }
        if {[llength $args] == 1} {
            return [lindex $args 0]
        }
        error "[where $group] has no attribute $key"
    }

    # A time attribute of a cell's clock pin in seconds; cell is the cell's source (the
    # function names the clock). A figure that is not a positive number fails.
    proc clock_time {file cell key} {
        set name [dict get $cell name]
        set function [dict get $cell function]
        if {![dict exists $function clocked_on]} {
            error "liberty: $name has no clock in its function"
        }
        set clock [string trimleft [string trim [dict get $function clocked_on]] "! "]
        set library [read $file]
        set figure [attr [pin [cell $library $name] $clock] $key]
        if {![string is double -strict $figure] || $figure <= 0} {
            error "liberty: $file: $key of $name pin $clock is '$figure', not a positive number"
        }
        return [expr {$figure * [unit $library time]}]
    }

    # The CLK max_transition (s) that files allow where the clock pins of cells (their
    # sources) share one net: each file's least over the cells, and the largest over the
    # files, since each file must hold.
    proc clock_limit {files cells} {
        set largest ""
        foreach file $files {
            set least ""
            foreach cell $cells {
                set limit [clock_time $file $cell max_transition]
                if {$least eq "" || $limit < $least} {
                    set least $limit
                }
            }
            if {$least eq ""} {
                error "liberty: no cell to read in $file"
            }
            if {$largest eq "" || $least > $largest} {
                set largest $least
            }
        }
        if {$largest eq ""} {
            error "liberty: no Liberty file to read"
        }
        return $largest
    }

    # The timing group of a pin for one related pin and timing_type; a group whose
    # related_pin lists several pins counts for each. Liberty's default type is
    # combinational.
    proc timing {pin related type} {
        set found {}
        foreach group [groups $pin timing] {
            if {$related in [regexp -all -inline {\S+} [attr $group related_pin ""]]
                && [attr $group timing_type combinational] eq $type} {
                lappend found $group
            }
        }
        if {[llength $found] != 1} {
            error "[where $pin] has [llength $found] timing groups related to $related\
                   of timing_type $type, not one"
        }
        return [lindex $found 0]
    }

    # {index_1 {..} index_2 {..} values {{..} ..}} of the one child group of type kind;
    # index_2 is empty for a table of one index, and both are for a scalar.
    proc table {group kind} {
        set found [groups $group $kind]
        if {[llength $found] != 1} {
            error "[where $group] has [llength $found] $kind tables, not one"
        }
        set child [lindex $found 0]
        if {![dict exists $child table]} {
            error "[where $child] holds no values"
        }
        return [dict get $child table]
    }

    # UNITS
    variable prefixes {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # SI factor of one of the library's units: time, capacitance, leakage, voltage.
    proc unit {library kind} {
        variable prefixes
        switch -- $kind {
            time {set text [attr $library time_unit]; set base s}
            leakage {set text [attr $library leakage_power_unit]; set base w}
            voltage {set text [attr $library voltage_unit]; set base v}
            capacitance {
                set complex [dict get $library complex]
                if {![dict exists $complex capacitive_load_unit]} {
                    error "[where $library] has no capacitive_load_unit"
                }
                set text [join [lindex [dict get $complex capacitive_load_unit] end] ""]
                set base f
            }
            default {
                error "liberty: unit kind '$kind' is not time, capacitance, leakage or voltage"
            }
        }
        set text [string trim $text]
        if {![regexp -nocase {^([0-9.]+)\s*([a-z]*)$} $text -> scale unit]
            || ![string is double -strict $scale] || $scale <= 0} {
            error "[where $library] has the $kind unit '$text', which is not a number and a unit"
        }
        set unit [string tolower $unit]
        if {[string index $unit end] ne $base
            || ![dict exists $prefixes [string range $unit 0 end-1]]} {
            error "[where $library] has the $kind unit '$text', which is not known"
        }
        return [expr {$scale * [dict get $prefixes [string range $unit 0 end-1]]}]
    }
}
