package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::datasheet {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases datasheet]
    variable tool [file join $root tools datasheet.tcl]
    variable cell kv_tspc_dff_1
    source $tool

    close [file tempfile tmp kavel_datasheet]
    file delete $tmp
    file mkdir $tmp

    # INPUTS
    # The cell's own LEF is not built in a clean checkout, so a stand-in of 12 sites is
    # written here; the picture is any file with the PNG signature.
    variable lef [file join $tmp $cell.lef]
    set f [open $lef w]
    puts $f "MACRO $cell\n  CLASS CORE ;\n  SIZE 5.760 BY 3.780 ;\nEND $cell\nEND LIBRARY"
    close $f
    variable png [file join $tmp picture.png]
    set f [open $png wb]
    puts -nonewline $f "\x89PNG\r\n\x1a\nmade-up picture"
    close $f

    proc read_text {file} {
        set f [open $file r]
        set text [read $f]
        close $f
        return $text
    }

    # A copy of case file name in tmp with each pair of map applied; a pair that changes
    # nothing is an error, so that a variant never equals the good case by mistake.
    proc variant {name map {as ""}} {
        variable cases
        variable tmp
        set text [read_text [file join $cases $name]]
        foreach {from to} $map {
            if {[string first $from $text] < 0} {
                error "variant of $name: '$from' is not in the case"
            }
            set text [string map [list $from $to] $text]
        }
        set out [file join $tmp [expr {$as eq "" ? "variant_$name" : $as}]]
        set f [open $out w]
        puts -nonewline $f $text
        close $f
        return $out
    }

    # Runs the generator on the good cases, with options overriding them; returns
    # {exit-code page-or-stderr}. A failed run must leave no page.
    proc generate {args} {
        variable cases
        variable tool
        variable cell
        variable tmp
        variable lef
        variable png
        set out [file join $tmp page $cell.md]
        file delete -force [file dirname $out]
        set options [dict create \
            -run "signoff run on commit 0000000" \
            -typ [file join $cases kavel_typ.lib] \
            -slow [file join $cases kavel_slow.lib] \
            -kit-typ [file join $cases kit_typ.lib] \
            -kit-slow [file join $cases kit_slow.lib] \
            -values [file join $cases values.csv] \
            -lef $lef \
            -picture $png \
            -fast-fmin [file join $cases fast_fmin.txt]]
        foreach {key value} $args {
            dict set options $key $value
        }
        set cmd [list env -u SIGNOFF_RUN [info nameofexecutable] $tool $cell $out {*}$options]
        if {[catch {exec {*}$cmd 2>@1} message]} {
            if {[file exists $out]} {
                return [list 2 "failed, yet wrote $out: $message"]
            }
            return [list 1 $message]
        }
        return [list 0 [read_text $out]]
    }

    # Exit code 1 and a message holding expect, or what happened instead.
    proc refused {expect args} {
        lassign [generate {*}$args] code text
        if {$code == 1 && [string first $expect $text] >= 0} {
            return refused
        }
        return "exit $code: $text"
    }

    # NUMBERS
    foreach {name value power expect} {
        1 0.124 3 124
        2 -0.0311 3 -31.1
        3 1.5e-3 3 1.5
        4 0.0020 3 2
        5 21.7728 0 21.7728
        6 150.2 0 150.2
        7 0.0005 3 0.5
        8 7 -3 0.007
    } {
        test datasheet-shift-$name "$value times 10**$power is shown as $expect" {
            ::kavel::datasheet::shift $value $power
        } $expect
    }
    test datasheet-shift-9 {a garbled number is refused} -body {
        ::kavel::datasheet::shift 1.2.3 3
    } -returnCodes error -result {datasheet: '1.2.3' is not a decimal number}
    test datasheet-decade-1 {ns to ps is three decades} {
        ::kavel::datasheet::decade 1e-9 1e-12
    } 3
    test datasheet-decade-2 {a unit of 2 ns is refused} -body {
        ::kavel::datasheet::decade 2e-9 1e-12
    } -returnCodes error -match glob -result {*no power of ten*}

    # PICKING
    # 5 fF lies nearer 4 fF than 8 fF, 7 fF nearer 8 fF, both in either order of the index.
    # 0.05 lies halfway between 0.02 and 0.08, and the first is taken.
    foreach {name index target expect} {
        1 {0.0005 0.001 0.002 0.004 0.008 0.016} 0.005 3
        2 {0.0005 0.001 0.002 0.004 0.008 0.016} 0.007 4
        3 {0.016 0.008 0.004 0.002 0.001 0.0005} 0.005 2
        4 {0.016 0.008 0.004 0.002 0.001 0.0005} 0.007 1
        5 {0.02 0.08 0.32} 0.05 0
        6 {0.0186 0.0966 0.174} 0.02 0
        7 {0.0186 0.0966 0.174} 10 2
    } {
        test datasheet-nearest-$name "the entry of {$index} nearest $target is $expect" {
            ::kavel::datasheet::nearest $index $target test
        } $expect
    }
    test datasheet-nearest-8 {a garbled index entry is refused} -body {
        ::kavel::datasheet::nearest {0.01 0.0x2} 0.02 test
    } -returnCodes error -match glob -result {*is '0.0x2', not a number}
    test datasheet-range-1 {least and greatest, least first} {
        ::kavel::datasheet::range {{140.1 a} {170.3 b} {150 c}} test
    } {140.1 a 170.3 b}
    test datasheet-range-2 {least and greatest, greatest first} {
        ::kavel::datasheet::range {{170.3 b} {150 c} {140.1 a}} test
    } {140.1 a 170.3 b}

    # THE PAGE
    variable good [generate]
    test datasheet-page-1 {the good cases give a page} {
        lindex $good 0
    } 0
    test datasheet-page-2 {its first line says which command made it} {
        lindex [split [lindex $good 1] \n] 0
    } "<!-- generated by `make datasheets` (tclsh tools/datasheet.tcl $cell); do not edit -->"
    # Q's cell_rise at index_1 entry 2 (0.02 ns) and index_2 entry 4 (0.004 pF) is 0.124 ns
    # in the typical case and 0.224 ns in the slow one; the made-up kit gives 0.15 and 0.25
    # at its entry 1, 1. D's setup rise_constraint at entry 1, 1 is 0.0111 and 0.1111 ns.
    test datasheet-page-3 {CLK to Q rise shows the stated entries exactly} {
        regexp -inline -line {^\| CLK to Q rise.*$} [lindex $good 1]
    } {{| CLK to Q rise (ps) | 124 | 224 | 150 | 250 |}}
    test datasheet-page-4 {setup shows the stated entries exactly} {
        regexp -inline -line {^\| setup, D rising.*$} [lindex $good 1]
    } {{| setup, D rising (ps) | 11.1 | 111.1 | 65.1 | 165.1 |}}
    test datasheet-page-5 {the stated entries are named} {
        regexp -inline -line {^\| CLK slew and load.*$} [lindex $good 1]
    } {{| CLK slew and load, index_1 and index_2 entries (delays, slews, output energy) | 20 ps, 4 fF (entries 2, 4) | 20 ps, 4 fF (entries 2, 4) | 18.6 ps, 1 fF (entries 1, 1) | 18.6 ps, 1 fF (entries 1, 1) |}}
    test datasheet-page-5b {CLK's max_transition in the cell's columns only} {
        regexp -all -inline -line {^\| max_transition.*$|^The max_transition of CLK.*$} [lindex $good 1]
    } {{| max_transition of CLK (ps) | 640 | 640 |  |  |} {The max_transition of CLK is the tables' last CLK slew, 640 ps, in both Liberty files. The slew-limit runs of `make lib` found the cell working there with typical, slow and fast transistors at 1.08 V and 1.2 V, 25 C and 125 C.}}
    # The least leakage state is the fifth of eight, the greatest the third.
    test datasheet-page-6 {leakage and its range over the states} {
        regexp -all -inline -line {^\| leakage.*$} [lindex $good 1]
    } {{| leakage, cell_leakage_power (pW) | 150.2 | 160.2 |  |  |} {| leakage over the states (pW) | 140.1 to 170.3 over 8 states | 150.1 to 180.3 over 8 states |  |  |}}
    test datasheet-page-6b {the highest leakage names its state at each corner} {
        regexp -inline -line {^Leakage is.*$} [lindex $good 1]
    } {{Leakage is the supply's standing power in each state of the inputs and outputs (for a state that does not last, the Liberty's header says how it was taken). The highest is 170.3 pW in `CLK&!D&!Q&Q_N` at the typical corner and 180.3 pW in `CLK&!D&!Q&Q_N` at the slow corner.}}
    # typical: (0.0024 + 0.0016) / 2 + (0.0030 + 0.0010) / 2 + 0.0008 pJ, CLK's fall_power
    # only: its rise_power (0.0013) belongs to an edge that changes nothing
    test datasheet-page-7 {energy per cycle sums half of each output's entries and CLK's fall} {
        regexp -inline -line {^\| internal energy.*$} [lindex $good 1]
    } {{| internal energy per clock cycle (fJ) | 4.8 | 7.8 |  |  |}}
    test datasheet-page-8 {signoff's figures and the fast-hot fmin name their runs} {
        regexp -all -inline -line {^\| (?:fmax|fmin)[ ,|].*$} [lindex $good 1]
    } [list {| fmax | slow_1p08V_125C, extracted | 2.468 GHz | signoff run on commit 0000000 |} \
           {| fmin | slow_1p08V_125C, extracted | 0.357 MHz | signoff run on commit 0000000 |} \
           "| fmin, beyond the specification | process ff, 1.32 V, 125 C, extracted | 6.54 MHz | rate bench output in tests/cases/datasheet/fast_fmin.txt |"]
    test datasheet-page-9 {width in sites and the picture beside the page} -body {
        list [regexp {It is 12 sites wide} [lindex $good 1]] \
            [regexp "\\(${cell}.png\\)" [lindex $good 1]] \
            [file exists [file join $tmp page $cell.png]]
    } -result {1 1 1}
    test datasheet-page-10 {the columns name the Liberty each figure came from} {
        regexp -inline -line {^\| figure \|.*$} [lindex $good 1]
    } {{| figure | typical, `tests/cases/datasheet/kavel_typ.lib` | slow, `tests/cases/datasheet/kavel_slow.lib` | kit's sg13g2_dfrbp_1, typical, `kit_typ.lib` | kit's sg13g2_dfrbp_1, slow, `kit_slow.lib` |}}

    # MISSING SOURCES
    test datasheet-missing-1 {no signoff run named} {
        refused {no signoff run named} -run " "
    } refused
    foreach {name option expect} {
        2 -typ {no Liberty}
        3 -slow {no Liberty}
        4 -kit-typ {no Liberty}
        5 -values {no signoff figures file}
        6 -fast-fmin {no rate bench output}
        7 -lef {no LEF}
        8 -picture {no layout picture}
    } {
        test datasheet-missing-$name "a missing $option file stops the generator" {
            refused $expect $option [file join $tmp missing]
        } refused
    }
    test datasheet-missing-9 {a missing fmin row} {
        refused {has 0 rows kv_tspc_dff_1_fmin at slow_1p08V_125C} \
            -values [variant values.csv {"kv_tspc_dff_1_fmin,slow_1p08V_125C,0.357,MHz,layout\n" ""}]
    } refused
    test datasheet-missing-10 {an fmax row at another corner only} {
        refused {has 0 rows kv_tspc_dff_1_fmax at slow_1p08V_125C} \
            -values [variant values.csv {kv_tspc_dff_1_fmax,slow_1p08V_125C kv_tspc_dff_1_fmax,fast}]
    } refused
    test datasheet-missing-11 {a row given twice} {
        refused {has 2 rows kv_tspc_dff_1_fmax at slow_1p08V_125C} \
            -values [variant values.csv {typ_1p20V_25C slow_1p08V_125C}]
    } refused
    test datasheet-missing-12 {a Liberty without the cell} {
        refused {has no cell (kv_tspc_dff_1)} \
            -slow [variant kavel_slow.lib {"cell (kv_tspc_dff_1)" "cell (kv_other)"}]
    } refused
    test datasheet-missing-13 {Q_N's energy table without the stated load} {
        refused {has no index entry 0.004} \
            -typ [variant kavel_typ.lib {{index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
          values ("0.00277} {index_2 ("0.0005, 0.001, 0.002, 0.005, 0.008, 0.016, 0.032");
          values ("0.00277}}]
    } refused
    test datasheet-missing-14 {a fast-hot fmin that was not bracketed} {
        refused {not bracketed} -fast-fmin [variant fast_fmin.txt \
            {"fmin_mhz = 6.54" "fmin_mhz not bracketed: fails at the upper end, 10 MHz"}]
    } refused
    test datasheet-missing-15 {signoff's figure from the schematic} {
        refused {not the extracted layout} \
            -values [variant values.csv {0.357,MHz,layout 0.357,MHz,schematic}]
    } refused

    test datasheet-floor-1 {an fmin at the search's floor says so, and one just above does not} {
        set rows {}
        foreach value {0.1 0.101} {
            lassign [generate -values [variant values.csv [list 0.357,MHz,layout $value,MHz,layout]]] code text
            lappend rows $code [regexp -inline -line {^\| fmin \|.*$} $text]
        }
        set rows
    } [list 0 [list {| fmin | slow_1p08V_125C, extracted | 0.1 MHz (the search's floor: right there) | signoff run on commit 0000000 |}] \
           0 [list {| fmin | slow_1p08V_125C, extracted | 0.101 MHz | signoff run on commit 0000000 |}]]

    # GARBLED NUMBERS
    foreach {name option file map expect} {
        1 -typ kavel_typ.lib {"area : 21.7728" "area : 21.77x28"} {is '21.77x28', not a number}
        2 -slow kavel_slow.lib {"min_period : 0.2918" "min_period : 0.29.18"} {is '0.29.18', not a number}
        3 -typ kavel_typ.lib {"0.121, 0.122, 0.123, 0.124," "0.121, 0.122, 0.123, 0.1z24,"} {'0.1z24' is not a number}
        4 -values values.csv {2.468 2.46.8} {is '2.46.8', not a number}
        5 -fast-fmin fast_fmin.txt {6.54 6,54} {is '6,54', not a number}
        6 -typ kavel_typ.lib {"value : 170.3" "value : 170.3.1"} {is '170.3.1', not a number}
        7 -kit-slow kit_slow.lib {"capacitance : 0.00279631" "capacitance : 0.0027x631"} {is '0.0027x631', not a number}
    } {
        test datasheet-garbled-$name "a garbled number in $file stops the generator" {
            refused $expect $option [variant $file $map]
        } refused
    }

    # THE FUNCTION
    test datasheet-function-1 {a Liberty whose ff takes another next_state} {
        refused {next_state '!D'} \
            -typ [variant kavel_typ.lib {{next_state : "D"} {next_state : "!D"}}]
    } refused
    test datasheet-function-2 {a Liberty whose Q_N is Q} {
        refused {Q_N has function 'IQ'} \
            -slow [variant kavel_slow.lib {{function : "IQN"} {function : "IQ"}}]
    } refused

    # THE MERGED-AND FLOP, THE TOGGLE AND THE DIVIDER
    # A copy of the repository, with the flops' Liberty cases from the liberty folder of the
    # cases and the divider's from this folder, all in the copy's liberty folder.
    source [file join $root tests repo_copy.tcl]
    variable copy [file join $tmp repo]
    ::kavel::test::copy_repo $root $copy
    variable liberty_cases [file join $copy tests cases liberty]
    foreach name {kv_tspc_dffand2_1 kv_tspc_div2_1} short {dffand2 div2} {
        foreach corner {typ slow} {
            file copy -force [file join $root tests cases liberty ${short}_$corner.lib] \
                [file join $liberty_cases ${short}_$corner.lib]
        }
    }
    foreach corner {typ slow} {
        file copy -force [file join $cases div45_$corner.lib] [file join $liberty_cases div45_$corner.lib]
    }
    variable new_cells {
        kv_tspc_dffand2_1 {short dffand2 width 6.240}
        kv_tspc_div2_1 {short div2 width 5.280}
        kv_div45_1 {short div45 width 18.240}
    }

    # As generate, for one of the two cells in the copy.
    proc generate_new {name args} {
        variable cases
        variable copy
        variable tmp
        variable png
        variable new_cells
        variable liberty_cases
        set short [dict get $new_cells $name short]
        set lef [file join $tmp $name.lef]
        set f [open $lef w]
        puts $f "MACRO $name\n  CLASS CORE ;\n  SIZE [dict get $new_cells $name width] BY 3.780 ;\nEND $name\nEND LIBRARY"
        close $f
        set out [file join $tmp page_new $name.md]
        file delete -force [file dirname $out]
        set options [dict create \
            -run "signoff run on commit 0000000" \
            -typ [file join $liberty_cases ${short}_typ.lib] \
            -slow [file join $liberty_cases ${short}_slow.lib] \
            -kit-typ [file join $cases kit_typ.lib] \
            -kit-slow [file join $cases kit_slow.lib] \
            -values [file join $cases values.csv] \
            -lef $lef \
            -picture $png \
            -fast-fmin [file join $copy tests cases datasheet fast_fmin.txt]]
        foreach {key value} $args {
            dict set options $key $value
        }
        set cmd [list env -u SIGNOFF_RUN [info nameofexecutable] [file join $copy tools datasheet.tcl] \
                     $name $out {*}$options]
        if {[catch {exec {*}$cmd 2>@1} message]} {
            if {[file exists $out]} {
                return [list 2 "failed, yet wrote $out: $message"]
            }
            return [list 1 $message]
        }
        return [list 0 [read_text $out]]
    }

    proc refused_new {name expect args} {
        lassign [generate_new $name {*}$args] code text
        if {$code == 1 && [string first $expect $text] >= 0} {
            return refused
        }
        return "exit $code: $text"
    }

    # A copy of a Liberty case of the liberty folder, changed as variant does.
    proc liberty_variant {name map} {
        variable liberty_cases
        return [variant [file join $liberty_cases $name] $map variant_$name]
    }

    # The cell source of the copy changed by map for the length of body; returns body's result.
    proc with_source {name map body} {
        variable copy
        set file [file join $copy cells $name.tcl]
        set f [open $file r]
        set good [read $f]
        close $f
        set text $good
        foreach {from to} $map {
            if {[string first $from $text] < 0} {
                error "source variant of $name: '$from' is not in it"
            }
            set text [string map [list $from $to] $text]
        }
        set f [open $file w]
        puts -nonewline $f $text
        close $f
        try {
            return [uplevel 1 $body]
        } finally {
            set f [open $file w]
            puts -nonewline $f $good
            close $f
        }
    }

    variable and_page [generate_new kv_tspc_dffand2_1]
    test datasheet-and-1 {the AND flop's cases give a page that says what the cell is} -body {
        lassign $and_page code text
        if {$code} {
            return $text
        }
        lindex [split $text \n] 3
    } -result {kv_tspc_dffand2_1 is a positive-edge D flip-flop whose input stage takes D1 AND D2, with outputs Q and Q_N. It is 13 sites wide (LEF SIZE 6.240 by 3.780 um) and its Liberty area is 23.5872 um2.}
    test datasheet-and-2 {its ports and its function table over all four D1 and D2 levels} -body {
        regexp -all -inline -line {^\| (?:CLK|D1|D2|no rising edge|rising edge) \|.*$} [lindex $and_page 1]
    } -result {{| CLK | input | clock, Q takes D1 AND D2 at its rising edge |}\
                   {| D1 | input | data, ANDed with D2 into the next state |}\
                   {| D2 | input | data, ANDed with D1 into the next state |}\
                   {| CLK | D1 | D2 | Q next | Q_N next |}\
                   {| rising edge | 0 | 0 | 0 | 1 |} {| rising edge | 0 | 1 | 0 | 1 |}\
                   {| rising edge | 1 | 0 | 0 | 1 |} {| rising edge | 1 | 1 | 1 | 0 |}\
                   {| no rising edge | any | any | Q | Q_N |}}
    # D1's setup rise_constraint at entry 1, 1 is 0.02 ns typical and 0.12 ns slow, D2's
    # 0.06 and 0.16 ns. The kit's columns add sg13g2_and2_1's cell_rise from A (B) at entry
    # 1, 1 (0.0662 and 0.0711 ns typical, 0.1062 and 0.1111 ns slow) to sg13g2_dfrbp_1's
    # setup of D rising (0.0651 and 0.1651 ns), and cell_fall (0.0563 and 0.0602 ns, 0.0963 and
    # 0.1002 ns) to its setup of D falling (0.0751 and 0.1751 ns).
    test datasheet-and-3 {setup of each data input; the kit's is the gate's delay plus the flop's setup} -body {
        regexp -all -inline -line {^\| setup, .*$} [lindex $and_page 1]
    } -result {{| setup, D1 rising (ps) | 20 | 120 | 131.3 | 271.3 |}\
                   {| setup, D1 falling (ps) | 30 | 130 | 131.4 | 271.4 |}\
                   {| setup, D2 rising (ps) | 60 | 160 | 136.2 | 276.2 |}\
                   {| setup, D2 falling (ps) | 70 | 170 | 135.3 | 275.3 |}}
    test datasheet-and-4 {hold of each data input; none in the kit's columns} -body {
        regexp -all -inline -line {^\| hold, .*$} [lindex $and_page 1]
    } -result {{| hold, D1 rising (ps) | -10 | 90 |  |  |} {| hold, D1 falling (ps) | -20 | 80 |  |  |}\
                   {| hold, D2 rising (ps) | 5 | 105 |  |  |} {| hold, D2 falling (ps) | -5 | 95 |  |  |}}
    test datasheet-and-5 {area and capacitances; the kit's area is the sum, its D1 and D2 are A and B} -body {
        regexp -all -inline -line {^\| (?:area|D1 cap|D2 cap).*$} [lindex $and_page 1]
    } -result {{| area (um2) | 23.5872 | 23.5872 | 61.6896 | 61.6896 |}\
                   {| D1 capacitance (fF) | 1.4 (rise 1.5, fall 1.3) | 1.3 (rise 1.4, fall 1.2) | 2.54 | 2.43 |}\
                   {| D2 capacitance (fF) | 1.6 (rise 1.7, fall 1.5) | 1.5 (rise 1.6, fall 1.4) | 2.53 | 2.42 |}}
    test datasheet-and-6 {the kit's columns name both cells, and the gate's entries are listed} -body {
        set text [lindex $and_page 1]
        list [regexp -all {kit's sg13g2_and2_1 and sg13g2_dfrbp_1, (?:typical|slow)} $text] \
            [regexp -inline -line {^\| D1 and D2 slew and load.*$} $text] \
            [regexp -all -inline -line {^\| D. slew and CLK slew.*$} $text]
    } -result {4 {{| D1 and D2 slew and load of sg13g2_and2_1, index_1 and index_2 entries (its delays) |  |  | 18.6 ps, 1 fF (entries 1, 1) | 18.6 ps, 1 fF (entries 1, 1) |}}\
                   {{| D1 slew and CLK slew, index_1 and index_2 entries (setup, hold) | 20 ps, 20 ps (entries 1, 1) | 20 ps, 20 ps (entries 1, 1) | 18.6 ps, 18.6 ps (entries 1, 1) | 18.6 ps, 18.6 ps (entries 1, 1) |}\
                    {| D2 slew and CLK slew, index_1 and index_2 entries (setup, hold) | 20 ps, 20 ps (entries 1, 1) | 20 ps, 20 ps (entries 1, 1) | 18.6 ps, 18.6 ps (entries 1, 1) | 18.6 ps, 18.6 ps (entries 1, 1) |}}}
    test datasheet-and-7 {the page says what the kit's columns sum} -body {
        set text [lindex $and_page 1]
        lmap sentence {
            {The kit has no merged-AND flop. Its way to the same function is sg13g2_and2_1 in front of sg13g2_dfrbp_1}
            {The setup of D1 (D2) rising is sg13g2_and2_1's cell_rise from A (B) to X plus sg13g2_dfrbp_1's setup of D rising}
            {read at its index entries nearest to a 20 ps input slew and to sg13g2_dfrbp_1's D capacitance, which is its load}
        } {expr {[string first $sentence $text] >= 0}}
    } -result {1 1 1}
    # typical: (0.00323 + 0.00423) / 2 + (0.00523 + 0.00623) / 2 + 0.0022 pJ; slow: each
    # output entry 0.001 pJ more and CLK's fall_power 0.0032 pJ
    test datasheet-and-8 {energy per cycle as for the flop} -body {
        regexp -inline -line {^\| internal energy.*$} [lindex $and_page 1]
    } -result {{| internal energy per clock cycle (fJ) | 11.66 | 14.66 |  |  |}}
    # sg13g2_dfrbp_1's D at 15.5 fF lies nearer the gate's 23.4 fF entry than its 1 fF one:
    # A's cell_rise there is 0.0672 ns
    test datasheet-and-9 {the gate's load entry is the one nearest the flop's D capacitance} -body {
        lassign [generate_new kv_tspc_dffand2_1 -kit-typ [variant kit_typ.lib \
                    {"capacitance : 0.00154954" "capacitance : 0.0154954"}]] code text
        if {$code} {
            return $text
        }
        list [regexp -inline -line {^\| setup, D1 rising.*$} $text] \
            [lindex [split [regexp -inline -line {^\| D1 and D2 slew and load.*$} $text] |] 4]
    } -result {{{| setup, D1 rising (ps) | 20 | 120 | 132.3 | 271.3 |}} { 18.6 ps, 23.4 fF (entries 1, 2) }}
    test datasheet-and-10 {a Liberty without pin D2} {
        refused_new kv_tspc_dffand2_1 {has no pin (D2)} \
            -slow [liberty_variant dffand2_slow.lib {{pin (D2)} {pin (D3)}}]
    } refused
    test datasheet-and-11 {a kit Liberty without sg13g2_and2_1} {
        refused_new kv_tspc_dffand2_1 {has no cell (sg13g2_and2_1)} \
            -kit-slow [variant kit_slow.lib {{cell (sg13g2_and2_1)} {cell (sg13g2_and2_2)}}]
    } refused
    test datasheet-and-12 {a Liberty whose next_state is D1 alone} {
        refused_new kv_tspc_dffand2_1 {next_state 'D1', the cell source has 'D1&D2'} \
            -typ [liberty_variant dffand2_typ.lib {{next_state : "D1&D2"} {next_state : "D1"}}]
    } refused
    test datasheet-and-13 {a source on the AND of three inputs} {
        with_source kv_tspc_dffand2_1 {{next_state  "D1&D2"} {next_state  "D1&D2&D1"}} {
            refused_new kv_tspc_dffand2_1 {next_state 'D1&D2&D1' is neither one input, the AND of two inputs nor IQN}
        }
    } refused

    variable toggle_page [generate_new kv_tspc_div2_1]
    test datasheet-toggle-1 {the toggle's cases give a page that says what the cell is} -body {
        lassign $toggle_page code text
        if {$code} {
            return $text
        }
        lindex [split $text \n] 3
    } -result {kv_tspc_div2_1 is a positive-edge toggle cell (divide-by-2) with outputs Q and Q_N. It is 11 sites wide (LEF SIZE 5.280 by 3.780 um) and its Liberty area is 21.7728 um2.}
    test datasheet-toggle-2 {its function: Q next is Q_N, from state 0 at power-up} -body {
        set text [lindex $toggle_page 1]
        list {*}[regexp -all -inline -line {^\| (?:CLK|no rising edge|rising edge) \|.*$} $text] \
            {*}[regexp -inline -line {^The cell has no reset.*$} $text]
    } -result {{| CLK | input | clock, Q takes Q_N at its rising edge |} {| CLK | Q next | Q_N next |}\
                   {| rising edge | Q_N | Q |} {| no rising edge | Q | Q_N |}\
                   {The cell has no reset. Its characterisation and its Verilog model start it in state 0 (Q low), with node s at VDD at power-up.}}
    test datasheet-toggle-3 {no setup, hold or data rows} -body {
        set labels {}
        foreach line [regexp -all -inline -line {^\| [^|]* \|} [lindex $toggle_page 1]] {
            lappend labels [string trim $line "| "]
        }
        lsearch -all -inline -regexp $labels {setup|hold|^D|constraint}
    } -result {}
    # Q's cell_rise at entry 2, 4 is 0.513 ns typical and 0.613 ns slow; the energy is
    # (0.00363 + 0.00463) / 2 + (0.00563 + 0.00663) / 2 + 0.0026 pJ typical, and each entry
    # 0.001 pJ more with CLK's fall_power 0.0036 pJ slow.
    test datasheet-toggle-4 {delay and energy per cycle, every cycle a change} -body {
        regexp -all -inline -line {^\| (?:CLK to Q rise|internal energy).*$} [lindex $toggle_page 1]
    } -result {{| CLK to Q rise (ps) | 513 | 613 | 150 | 250 |} {| internal energy per clock cycle (fJ) | 12.86 | 15.86 |  |  |}}
    test datasheet-toggle-5 {its rate limits are signoff's rows of the toggle} -body {
        regexp -all -inline -line {^\| (?:fmax|fmin) \|.*$} [lindex $toggle_page 1]
    } -result {{| fmax | slow_1p08V_125C, extracted | 3.781 GHz | signoff run on commit 0000000 |} {| fmin | slow_1p08V_125C, extracted | 0.298 MHz | signoff run on commit 0000000 |}}
    test datasheet-toggle-6 {the kit's flop stands beside it, and the page says why} -body {
        set text [lindex $toggle_page 1]
        list [regexp -all {kit's sg13g2_dfrbp_1, (?:typical|slow)} $text] \
            [string first "The kit has no toggle cell, so its sg13g2_dfrbp_1" $text]
    } -match glob -result {4 [0-9]*}
    test datasheet-toggle-7 {a toggle source without power-up nodes} {
        with_source kv_tspc_div2_1 {"        start       {s 1}\n" ""} {
            refused_new kv_tspc_div2_1 {the toggle states no power-up nodes (function key start)}
        }
    } refused
    foreach {name start} {8 {s 2} 9 {s} 10 {s 1 y}} {
        test datasheet-toggle-$name "a toggle source with start '$start'" {
            with_source kv_tspc_div2_1 [list "start       {s 1}" "start       {$start}"] {
                refused_new kv_tspc_div2_1 "start '$start' is not pairs of a node and a level 0 or 1"
            }
        } refused
    }
    test datasheet-toggle-11 {a toggle whose CLK rise_power at the stated entry is not zero} {
        refused_new kv_tspc_div2_1 {rise_power entry is 0.0001, not 0} \
            -slow [liberty_variant div2_slow.lib {{values ("0, 0, 0, 0, 0, 0, 0")} {values ("0, 0.0001, 0, 0, 0, 0, 0")}}]
    } refused
    test datasheet-toggle-12 {no fmin row of the toggle} {
        refused_new kv_tspc_div2_1 {has 0 rows kv_tspc_div2_1_fmin at slow_1p08V_125C} \
            -values [variant values.csv {"kv_tspc_div2_1_fmin,slow_1p08V_125C,0.298,MHz,layout\n" ""}]
    } refused
    test datasheet-toggle-13 {a Liberty whose toggle keeps its state} {
        refused_new kv_tspc_div2_1 {next_state 'IQ', the cell source has 'IQN'} \
            -typ [liberty_variant div2_typ.lib {{next_state : "IQN"} {next_state : "IQ"}}]
    } refused
    test datasheet-toggle-14 {a Liberty without the toggle's pin Q_N} {
        refused_new kv_tspc_div2_1 {has no pin (Q_N)} \
            -typ [liberty_variant div2_typ.lib {{pin (Q_N)} {pin (QB)}}]
    } refused

    # THE DIVIDER
    # kv_div45_1 from its own source and X lines. In the stand-in Liberty files Q's cell_rise
    # at entry 2, 2 (20 ps, 4 fF) is 0.151 ns typical and 0.251 ns slow, and MC's setup
    # rise_constraint at entry 1, 1 is 0.0571 and 0.0871 ns.
    variable divider_page [generate_new kv_div45_1]
    test datasheet-divider-1 {the divider's cases give a page that says what the cell is} -body {
        lassign $divider_page code text
        if {$code} {
            return $text
        }
        lindex [split $text \n] 3
    } -result {kv_div45_1 is a synchronous divide-by-4/5 of three TSPC flops of the library (one plain kv_tspc_dff_1 and two merged-AND kv_tspc_dffand2_1) with no reset. It is 38 sites wide (LEF SIZE 18.240 by 3.780 um) and its Liberty area is 68.9472 um2.}
    test datasheet-divider-2 {its ports: MC sets the count, Q's runs in both modes} -body {
        regexp -all -inline -line {^\| (?:CLK|MC|Q) \| .*$} [lindex $divider_page 1]
    } -result {{| CLK | input | clock, each flop takes its next state at its rising edge |}\
                   {| MC | input | mode, 1 divides by 5 and 0 by 4. It is taken at the rising CLK edge that ends Q's low run, with the setup and hold below. |}\
                   {| Q | output | divided clock, high three CLK cycles and low two with MC=1, high two and low two with MC=0 |}}
    test datasheet-divider-3 {both cycles from the power-up state 000} -body {
        regexp -all -inline -line {^\| (?:edge, MC=.|power-up|[0-9]) \|.*$} [lindex $divider_page 1]
    } -result {{| edge, MC=1 | IQ1 | IQ2 | IQ3 | Q |} {| power-up | 0 | 0 | 0 | 1 |}\
                   {| 1 | 0 | 1 | 0 | 1 |} {| 2 | 1 | 1 | 0 | 0 |} {| 3 | 1 | 0 | 1 | 0 |}\
                   {| 4 | 0 | 0 | 1 | 1 |} {| 5 | 0 | 0 | 0 | 1 |}\
                   {| edge, MC=0 | IQ1 | IQ2 | IQ3 | Q |} {| power-up | 0 | 0 | 0 | 1 |}\
                   {| 1 | 0 | 1 | 0 | 1 |} {| 2 | 1 | 1 | 0 | 0 |} {| 3 | 1 | 0 | 0 | 0 |}\
                   {| 4 | 0 | 0 | 0 | 1 |}}
    # With MC=1, 011 runs 100, 001 (two edges). With MC=0 every other state is one edge away.
    test datasheet-divider-4 {the next states, the power-up nets and the edges to enter the cycle} -body {
        set text [lindex $divider_page 1]
        lmap sentence {
            {Each rising edge of CLK moves the states IQ1, IQ2 and IQ3 of flops X1, X2 and X3 to `IQ2`, `!IQ1&!IQ3` and `IQ1&MC`, and Q is `!IQ1` (X4's Y, an output stage).}
            {Its source names 000 as its power-up state, in which nets x1_s, x2_s and x3_s of the extracted netlist are at VDD and Q is high.}
            {From every other state the divider enters its cycle within two edges with MC=1 and within one edge with MC=0.}
        } {expr {[string first $sentence $text] >= 0}}
    } -result {1 1 1}
    test datasheet-divider-5 {MC's setup, hold and capacitance, and no kit columns} -body {
        set text [lindex $divider_page 1]
        list {*}[regexp -all -inline -line {^\| (?:setup|hold|MC cap|figure \| typical).*$} $text] \
            [string first "The kit has no divide-by-4/5 cell, so no kit columns stand beside it" $text]
    } -match glob -result {{| figure | typical, `*div45_typ.lib` | slow, `*div45_slow.lib` |}\
                   {| setup, MC rising (ps) | 57.1 | 87.1 |} {| setup, MC falling (ps) | 83.6 | 113.6 |}\
                   {| hold, MC rising (ps) | 30.8 | 50.8 |} {| hold, MC falling (ps) | -48.4 | -58.4 |}\
                   {| MC capacitance (fF) | 2.6 (rise 2.7, fall 2.5) | 2.6 (rise 2.7, fall 2.5) |} [0-9]*}
    test datasheet-divider-6 {CLK to Q, and the delay entries of the stand-in's 3 by 3 tables} -body {
        regexp -all -inline -line {^\| (?:CLK to Q rise|CLK slew and load).*$} [lindex $divider_page 1]
    } -result {{| CLK to Q rise (ps) | 151 | 251 |} {| CLK slew and load, index_1 and index_2 entries (delays, slews, output energy) | 20 ps, 4 fF (entries 2, 2) | 20 ps, 4 fF (entries 2, 2) |}}
    test datasheet-divider-7 {CLK's max_transition below the tables' last slew in one file, at it in the other} -body {
        set text [lindex $divider_page 1]
        list {*}[regexp -all -inline -line {^\| max_transition.*$} $text] \
            {*}[regexp -all -inline -line {^The max_transition of CLK.*$} $text]
    } -result {{| max_transition of CLK (ps) | 538 | 640 |} {The max_transition of CLK is 538 ps in the typical Liberty and 640 ps in the slow one. It is the highest CLK slew at which the cell still worked in the slew-limit runs of `make lib` with typical, slow and fast transistors at 1.08 V and 1.2 V, 25 C and 125 C. While a slow CLK edge crosses the middle of the supply, a TSPC stage's clocked nMOS and pMOS conduct together, and fast transistors do so over more of the edge. The Liberty's header names each corner where the cell stops below the tables' last CLK slew of 640 ps.}}
    test datasheet-divider-8 {a max_transition just above the tables' last slew is called so} -body {
        lassign [generate_new kv_div45_1 -slow [liberty_variant div45_slow.lib \
                    {{max_transition : 0.64;} {max_transition : 0.6401;}}]] code text
        if {$code} {
            return $text
        }
        regexp -inline -line {^The max_transition of CLK.*$} $text
    } -result {{The max_transition of CLK is 538 ps in the typical Liberty and 640.1 ps in the slow one, above the tables' last CLK slew of 640 ps.}}
    test datasheet-divider-8b {the same max_transition in both files, at the tables' last slew} -body {
        lassign [generate_new kv_div45_1 -typ [liberty_variant div45_typ.lib \
                    {{max_transition : 0.538;} {max_transition : 0.64;}}]] code text
        if {$code} {
            return $text
        }
        regexp -all -inline -line {^\| max_transition.*$|^The max_transition of CLK.*$} $text
    } -result {{| max_transition of CLK (ps) | 640 | 640 |} {The max_transition of CLK is the tables' last CLK slew, 640 ps, in both Liberty files. The slew-limit runs of `make lib` found the cell working there with typical, slow and fast transistors at 1.08 V and 1.2 V, 25 C and 125 C.}}
    # typical: (0.004 + 0.006) / 2 + 0.002 pJ; slow: (0.005 + 0.007) / 2 + 0.003 pJ
    test datasheet-divider-9 {energy of a cycle that moves Q, and CLK's zero rise_power said} -body {
        set text [lindex $divider_page 1]
        list [regexp -all -inline -line {^\| internal energy.*$} $text] \
            [string first "The other rising edges of a cycle (three of five with MC=1 and two of four with MC=0) leave Q as it is. CLK's own rise_power entry, which would hold their energy, is zero in both Liberty files" $text]
    } -match glob -result {{{| internal energy per clock cycle that moves Q (fJ) | 7 | 9 |}} [0-9]*}
    test datasheet-divider-10 {a CLK rise_power that is not zero gets a row of its own} -body {
        lassign [generate_new kv_div45_1 -typ [liberty_variant div45_typ.lib \
                    {{values ("0, 0, 0");} {values ("0, 0.0007, 0");}}]] code text
        if {$code} {
            return $text
        }
        list {*}[regexp -all -inline -line {^\| internal energy.*$} $text] \
            [string first "Their energy is CLK's own rise_power entry at the same CLK slew" $text]
    } -match glob -result {{| internal energy per clock cycle that moves Q (fJ) | 7 | 9 |}\
                   {| internal energy of a CLK rise that leaves Q as it is, CLK's rise_power (fJ) | 0.7 | 0 |} [0-9]*}
    # The least leakage state is the third of four at the typical corner and the second at
    # the slow one; the greatest the second and the first.
    test datasheet-divider-11 {leakage over the divider's states} -body {
        regexp -all -inline -line {^\| leakage over.*$} [lindex $divider_page 1]
    } -result {{| leakage over the states (pW) | 1900.2 to 3300.3 over 4 states | 1300.3 to 2100.1 over 4 states |}}
    test datasheet-divider-12 {its rate limits are signoff's rows of the divider} -body {
        regexp -all -inline -line {^\| (?:fmax|fmin) \|.*$} [lindex $divider_page 1]
    } -result {{| fmax | slow_1p08V_125C, extracted | 3.111 GHz | signoff run on commit 0000000 |} {| fmin | slow_1p08V_125C, extracted | 0.222 MHz | signoff run on commit 0000000 |}}

    # what the divider's page refuses
    foreach {name file map expect} {
        1 div45_typ.lib {{R H : H L L : L L H} {R H : H L L : L L L}}
            {the statetable of kv_div45_1 differs from the machine of its X lines: row 13 is 'R H : H L L : L L L', the machine gives 'R H : H L L : L L H'}
        2 div45_slow.lib {{statetable ("CLK MC", "IQ1 IQ2 IQ3")} {statetable ("CLK MC", "IQ1 IQ3 IQ2")}}
            {the statetable of kv_div45_1 is over (CLK MC) and (IQ1 IQ3 IQ2), the machine of its X lines over (CLK MC) and (IQ1 IQ2 IQ3)}
        3 div45_typ.lib {"H L H,\\\n               ~R - : - - - : N N N\";" "H L H\";"}
            {the statetable of kv_div45_1 has 16 rows, the machine of its X lines 17}
        4 div45_slow.lib {{statetable ("CLK MC"} {statetable_old ("CLK MC"}}
            {kv_div45_1 has 0 statetable groups, not one}
        5 div45_typ.lib {{state_function : "!IQ1";} {state_function : "IQ1";}}
            {Q has state_function 'IQ1', the machine of the X lines gives '!IQ1'}
        6 div45_slow.lib {{timing_type : setup_rising;} {timing_type : setup_falling;}}
            {has 0 timing groups related to CLK of timing_type setup_rising, not one}
        7 div45_typ.lib {"timing_type : setup_rising;\n        rise_constraint (" "timing_type : setup_rising;\n        rise_constraint_old ("}
            {has 0 rise_constraint tables, not one}
        8 div45_typ.lib {{max_transition : 0.538;} {}}
            {has no attribute max_transition}
        9 div45_slow.lib {{max_transition : 0.64;} {max_transition : 0.6.4;}}
            {max_transition is '0.6.4', not a number}
    } {
        test datasheet-divider-refused-$name "a divider Liberty $file refused: $expect" {
            refused_new kv_div45_1 $expect \
                -[string range $file 6 end-4] [liberty_variant $file $map]
        } refused
    }
    # X1 on q2n: from 000 the states run 110, 001, 100, 101 and stay there.
    test datasheet-divider-refused-10 {a source whose cycle never returns to the power-up state} {
        with_source kv_div45_1 {{X1 CLK q2 q1 q1n} {X1 CLK q2n q1 q1n}} {
            refused_new kv_div45_1 {the states run into a cycle through 101 that never returns to 000}
        }
    } refused
    test datasheet-divider-refused-11 {a source whose X3 takes q1 in place of MC} {
        with_source kv_div45_1 {{X3 CLK q1 MC q3} {X3 CLK q1 q1 q3}} {
            refused_new kv_div45_1 {MC=1 and MC=0 both divide by 5}
        }
    } refused
    test datasheet-divider-refused-12 {a divider without its fmax row} {
        refused_new kv_div45_1 {has 0 rows kv_div45_1_fmax at slow_1p08V_125C} \
            -values [variant values.csv {"kv_div45_1_fmax,slow_1p08V_125C,3.111,GHz,layout\n" ""}]
    } refused

    # THE DIVIDER'S MACHINE
    # Machines of two nodes A and B with an input M that neither reads, each with 00 on its
    # cycle; the edges from 01, 10 and 11 to 00 are given for each.
    proc hand_machine {next} {
        return [dict create clock CLK inputs {M} nodes {A B} next $next outputs {} instances {}]
    }
    foreach {name next expect edges} {
        1 {A (B) B (!A)&(B)} 3 {3 1 2}
        2 {A (A)&(B) B (A)&(!B)} 3 {1 2 3}
        3 {A (A)&(!B) B (A)} 3 {1 3 2}
    } {
        test datasheet-entering-$name "the most edges to enter the cycle, with edges $edges" {
            ::kavel::datasheet::entering [hand_machine $next] {{0 0}} {M 0} test
        } $expect
    }
    test datasheet-entering-4 {a cycle through every state} {
        ::kavel::datasheet::entering [hand_machine {A (B) B (!A)}] {{0 0} {0 1} {1 1} {1 0}} {M 0} test
    } 0
    test datasheet-entering-5 {a state that never enters the cycle} -body {
        ::kavel::datasheet::entering [hand_machine {A (A) B (B)}] {{0 0}} {M 0} test
    } -returnCodes error -result {datasheet: test: from 01 the divider never enters its cycle}
    test datasheet-cycle-1 {a power-up state off the cycle} -body {
        ::kavel::datasheet::cycle [hand_machine {A (A)|(!A) B (B)}] {0 0} {M 0} test
    } -returnCodes error -result {datasheet: test: from 00 the states run into a cycle through 10 that never returns to 00}
    variable div45_machine [::kavel::compose::machine [::kavel::cell::load [file join $root cells kv_div45_1.tcl]]]
    test datasheet-deciding-1 {MC sets the count at the edge that ends Q's low run only, in both modes} {
        list [::kavel::datasheet::deciding $div45_machine {{0 0 0} {0 1 0} {1 1 0} {1 0 1} {0 0 1}} MC 1 test] \
            [::kavel::datasheet::deciding $div45_machine {{0 0 0} {0 1 0} {1 1 0} {1 0 0}} MC 0 test]
    } {{{4 4}} {{4 5}}}
    test datasheet-deciding-2 {an input that sets no count} {
        ::kavel::datasheet::deciding [hand_machine {A (B) B (!A)}] {{0 0} {0 1} {1 1} {1 0}} M 1 test
    } {}

    # THE PICTURE
    # The kit's own flop from the kit's GDS: the cell's own GDS is not built in a clean
    # checkout. Well under a second a run.
    variable python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""
                           ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable picture [file join $root tools klayout picture.py]
    variable kit_gds [file join [::kavel::kit::dir] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]

    proc picture {gds cell out} {
        variable python
        variable picture
        if {[catch {exec $python $picture --gds $gds --png $out --cell $cell 2>@1} message]} {
            return [list 1 $message]
        }
        return [list 0 $message]
    }

    # Width, height and size in bytes of a PNG, from its IHDR chunk.
    proc png_size {file} {
        set f [open $file rb]
        set head [read $f 24]
        close $f
        if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
            error "$file is no PNG"
        }
        binary scan [string range $head 16 23] II width height
        return [list $width $height [file size $file]]
    }

    test datasheet-picture-1 {the kit's sg13g2_dfrbp_1: 800 px wide, under 200 kB} -body {
        set out [file join $tmp pictures dfrbp.png]
        lassign [picture $kit_gds sg13g2_dfrbp_1 $out] code message
        if {$code} {
            return "exit $code: $message"
        }
        lassign [png_size $out] width height bytes
        list $width [expr {$height > 100 && $height < 800}] [expr {$bytes < 200000}]
    } -result {800 1 1}
    # A cell with two instances of a subcell, as a composite's GDS holds its flops; the
    # script writes it and prints what flattening leaves in the cell: subcells, labels,
    # Metal1 shapes and boundary shapes.
    variable pair_gds [file join $tmp pictures pair.gds]
    variable pair_script [file join $tmp pair.py]
    set f [open $pair_script w]
    puts $f [join {
        "import sys"
        "sys.path.insert(0, sys.argv[1])"
        "import klayout.db as db"
        "import picture"
        "layout = db.Layout()"
        "layout.dbu = 0.001"
        "flop = layout.create_cell('flop')"
        "pair = layout.create_cell('pair')"
        "metal1 = layout.layer(8, 0)"
        "label = layout.layer(8, 25)"
        "boundary = layout.layer(189, 4)"
        "flop.shapes(metal1).insert(db.Box(100, 100, 2300, 300))"
        "flop.shapes(label).insert(db.Text('D', db.Trans(1200, 200)))"
        "flop.shapes(boundary).insert(db.Box(0, 0, 2400, 3780))"
        "for x in (0, 2400):"
        "    pair.insert(db.CellInstArray(flop.cell_index(), db.Trans(x, 0)))"
        "pair.shapes(label).insert(db.Text('MC', db.Trans(3600, 200)))"
        "pair.shapes(boundary).insert(db.Box(0, 0, 4800, 3780))"
        "layout.write(sys.argv[2])"
        "picture.flatten(layout, pair)"
        "texts = [s.text_string for s in pair.shapes(label).each() if s.is_text()]"
        "print(len(list(pair.each_child_cell())), ' '.join(texts), pair.shapes(metal1).size(),"
        "      pair.shapes(boundary).size())"
    } \n]
    close $f
    test datasheet-picture-4 {a cell with subcells is drawn flat with its own labels only} -body {
        file mkdir [file dirname $pair_gds]
        exec $python $pair_script [file dirname $picture] $pair_gds 2>@1
    } -result {0 MC 2 3}
    test datasheet-picture-5 {the picture of a cell with subcells} -body {
        set out [file join $tmp pictures pair.png]
        lassign [picture $pair_gds pair $out] code message
        if {$code} {
            return "exit $code: $message"
        }
        lassign [png_size $out] width height
        list $width [expr {$height < 800}]
    } -result {800 1}

    test datasheet-picture-2 {a missing GDS fails with a message} -body {
        picture [file join $tmp missing.gds] sg13g2_dfrbp_1 [file join $tmp pictures missing.png]
    } -match glob -result {1 {*missing.gds: no such file*}}
    test datasheet-picture-3 {a missing cell fails with a message} -body {
        picture $kit_gds kv_no_such_cell [file join $tmp pictures nocell.png]
    } -match glob -result {1 {*no cell kv_no_such_cell*}}

    # A fast-hot fmin search that ngspice stopped is stated as not found; anything else fails.
    proc stopped_case {name text} {
        variable tmp
        set out [file join $tmp $name.txt]
        set f [open $out w]
        puts -nonewline $f $text
        close $f
        catch {::kavel::datasheet::stopped_fmin "datasheet: the rate bench failed at the fast corner: child process exited abnormally (output in $out)"} result
        return $result
    }
    test datasheet-stopped-1 {a search step that ngspice stopped before any level is stated as not found} -body {
        stopped_case stopped "rate: ngspice stopped at 1.676e-05 s in /x/fast_hot/rate/fmin_01, before any level was wrong\n"
    } -result {not found: ngspice stopped with "timestep too small" at 16.8 us in the search's step fmin_01, before any level was judged}
    test datasheet-stopped-2 {any other failure of the bench stays an error} -body {
        stopped_case other "rate: ngspice failed in /x: Error on line 8\n"
    } -match glob -result {datasheet: the rate bench failed at the fast corner*}
    test datasheet-stopped-3 {a message that names no output file stays an error} -body {
        catch {::kavel::datasheet::stopped_fmin "datasheet: no extracted netlist x.spice"} result
        set result
    } -result {datasheet: no extracted netlist x.spice}

    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::datasheet
