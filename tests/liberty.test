package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::liberty {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require kavel::liberty

    variable cases [file join $root tests cases liberty]
    variable kit_lib [file join /opt/pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib \
                          sg13g2_stdcell_typ_1p20V_25C.lib]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
                         sg13g2_stdcell_typ_1p20V_25C.lib]
    }

    variable typ [::kavel::liberty::read [file join $cases kavel_typ.lib]]
    variable cell [::kavel::liberty::cell $typ kv_tspc_dff_1]

    # The error of a script, or "no error: <result>".
    proc refusal {script} {
        if {[catch {uplevel 1 $script} msg]} {
            return $msg
        }
        return "no error: $msg"
    }

    # A library around body, parsed from text.
    proc library {body} {
        ::kavel::liberty::parse "library (case) \{\n$body\n\}\n" case.lib
    }

    # THE GOOD CASE
    test liberty-read-1 {the library group and its name} -body {
        list [dict get $typ type] [dict get $typ name] [dict get $typ line]
    } -result {library kavel_typ_1p20V_25C 4}
    test liberty-read-2 {simple attributes are unquoted} -body {
        list [::kavel::liberty::attr $typ time_unit] [::kavel::liberty::attr $cell area] \
            [::kavel::liberty::attr [::kavel::liberty::pin $cell Q] function]
    } -result {1ns 21.7728 IQ}
    test liberty-read-3 {complex attributes keep their items, one list per occurrence} -body {
        dict get $typ complex capacitive_load_unit
    } -result {{1 pf}}
    test liberty-read-4 {children keep file order; timing () has the empty name} -body {
        set pin [::kavel::liberty::pin $cell D]
        set out {}
        foreach g [dict get $pin groups] {
            lappend out "[dict get $g type]([dict get $g name])"
        }
        set out
    } -result {timing() timing() internal_power()}
    test liberty-read-5 {eight leakage groups, found by type} -body {
        llength [::kavel::liberty::groups $cell leakage_power]
    } -result 8
    test liberty-read-6 {groups by type and name; the ff group's name holds both states} -body {
        list [llength [::kavel::liberty::groups $cell pin Q_N]] \
            [dict get [lindex [::kavel::liberty::groups $cell ff] 0] name] \
            [llength [::kavel::liberty::groups $cell pin Q_M]]
    } -result {1 {IQ, IQN} 0}
    test liberty-read-7 {attr gives the default only when the attribute is missing} -body {
        set pin [::kavel::liberty::pin $cell CLK]
        list [::kavel::liberty::attr $pin min_period 9] [::kavel::liberty::attr $pin setup 9]
    } -result {0.1918 9}
    test liberty-read-8 {a missing attribute without default fails, naming file and line} -body {
        refusal {::kavel::liberty::attr [::kavel::liberty::pin $cell D] min_period}
    } -match glob -result "liberty: $cases/kavel_typ.lib line *: pin (D) has no attribute min_period"

    # LOOKUP
    test liberty-cell-1 {a missing cell fails} -body {
        refusal {::kavel::liberty::cell $typ kv_tspc_dff_2}
    } -match glob -result "liberty: * library (kavel_typ_1p20V_25C) has no cell (kv_tspc_dff_2)"
    test liberty-cell-2 {a repeated cell fails} -body {
        set lib [library "cell (a) \{ area : 1; \}\ncell (a) \{ area : 2; \}"]
        refusal {::kavel::liberty::cell $lib a}
    } -result {liberty: case.lib line 1: library (case) has 2 groups cell (a)}
    test liberty-pin-1 {a missing pin fails} -body {
        refusal {::kavel::liberty::pin $cell RESET_B}
    } -match glob -result "* cell (kv_tspc_dff_1) has no pin (RESET_B)"
    test liberty-timing-1 {the setup and the hold group of D are told apart} -body {
        set pin [::kavel::liberty::pin $cell D]
        list [lindex [dict get [::kavel::liberty::table \
                    [::kavel::liberty::timing $pin CLK setup_rising] rise_constraint] values] 1 1] \
            [lindex [dict get [::kavel::liberty::table \
                    [::kavel::liberty::timing $pin CLK hold_rising] rise_constraint] values] 1 1]
    } -result {0.031 0.001}
    test liberty-timing-2 {no timing group of that type fails} -body {
        refusal {::kavel::liberty::timing [::kavel::liberty::pin $cell D] CLK setup_falling}
    } -match glob -result "* pin (D) has 0 timing groups related to CLK of timing_type setup_falling, not one"
    test liberty-timing-3 {two timing groups of one type fail} -body {
        set lib [library "cell (a) \{ pin (Q) \{
            timing () \{ related_pin : \"CLK\"; timing_type : rising_edge; \}
            timing () \{ related_pin : \"CLK\"; timing_type : rising_edge; \}
        \} \}"]
        refusal {::kavel::liberty::timing [::kavel::liberty::pin [::kavel::liberty::cell $lib a] Q] \
                     CLK rising_edge}
    } -match glob -result "* has 2 timing groups related to CLK of timing_type rising_edge, not one"
    test liberty-timing-4 {a group without timing_type is combinational} -body {
        set lib [library "cell (a) \{ pin (Z) \{ timing () \{ related_pin : \"A B\"; \} \} \}"]
        set pin [::kavel::liberty::pin [::kavel::liberty::cell $lib a] Z]
        dict get [::kavel::liberty::timing $pin B combinational] attributes related_pin
    } -result {A B}

    # TABLES
    test liberty-table-1 {a 7x7 delay table: indexes and the entry at row 2, column 3} -body {
        set t [::kavel::liberty::table \
                   [::kavel::liberty::timing [::kavel::liberty::pin $cell Q] CLK rising_edge] \
                   cell_rise]
        list [dict get $t index_1] [lindex [dict get $t index_2] 3] \
            [llength [dict get $t values]] [lindex [dict get $t values] 2 3] \
            [lindex [dict get $t values] 3 2]
    } -result {{0.01 0.02 0.04 0.08 0.16 0.32 0.64} 0.004 7 0.123 0.132}
    test liberty-table-2 {a table of one index has one row and no index_2} -body {
        set t [::kavel::liberty::table \
                   [::kavel::liberty::timing [::kavel::liberty::pin $cell CLK] CLK min_pulse_width] \
                   fall_constraint]
        list [dict get $t index_2] [dict get $t values]
    } -result {{} {{0.04 0.052 0.064}}}
    test liberty-table-3 {an index the table lacks comes from its template} -body {
        set power [lindex [::kavel::liberty::groups [::kavel::liberty::pin $cell CLK] internal_power] 0]
        dict get [::kavel::liberty::table $power fall_power] index_1
    } -result {0.01 0.02 0.04 0.08 0.16 0.32 0.64}
    test liberty-table-4 {a scalar table holds one value} -body {
        set lib [library "cell (a) \{ pin (A) \{ internal_power () \{
            rise_power (scalar) \{ values ( \\\n \"0\" \\\n ); \} \} \} \}"]
        set power [lindex [::kavel::liberty::groups \
                               [::kavel::liberty::pin [::kavel::liberty::cell $lib a] A] internal_power] 0]
        ::kavel::liberty::table $power rise_power
    } -result {index_1 {} index_2 {} values 0}
    test liberty-table-5 {a group without that table fails} -body {
        refusal {::kavel::liberty::table \
                     [::kavel::liberty::timing [::kavel::liberty::pin $cell Q] CLK rising_edge] \
                     rise_constraint}
    } -match glob -result "* timing () has 0 rise_constraint tables, not one"
    test liberty-table-6 {the table's own index wins over its template's} -body {
        set lib [library "lu_table_template (t2) \{ index_1 (\"1, 2\"); index_2 (\"3, 4\"); \}
            cell (a) \{ pin (A) \{ timing () \{ cell_rise (t2) \{
              index_2 (\"5, 6, 7\"); values (\"1, 2, 3\", \"4, 5, 6\"); \} \} \} \}"]
        set timing [lindex [::kavel::liberty::groups \
                                [::kavel::liberty::pin [::kavel::liberty::cell $lib a] A] timing] 0]
        ::kavel::liberty::table $timing cell_rise
    } -result {index_1 {1 2} index_2 {5 6 7} values {{1 2 3} {4 5 6}}}

    # UNITS
    test liberty-unit-1 {the four units of the good case} -body {
        lmap kind {time capacitance leakage voltage} {::kavel::liberty::unit $typ $kind}
    } -result {1e-9 1e-12 1e-12 1}
    test liberty-unit-2 {other prefixes and scales} -body {
        set lib [library "time_unit : \"10ps\"; capacitive_load_unit (1, ff);
            leakage_power_unit : \"1nW\"; voltage_unit : \"1mV\";"]
        lmap kind {time capacitance leakage voltage} {
            format %.3g [::kavel::liberty::unit $lib $kind]
        }
    } -result {1e-11 1e-15 1e-09 0.001}
    test liberty-unit-3 {an unknown time unit fails} -body {
        refusal {::kavel::liberty::unit [library "time_unit : \"1ks\";"] time}
    } -result {liberty: case.lib line 1: library (case) has the time unit '1ks', which is not known}
    test liberty-unit-4 {a time unit in volts fails} -body {
        refusal {::kavel::liberty::unit [library "time_unit : \"1nV\";"] time}
    } -match glob -result "* has the time unit '1nV', which is not known"
    test liberty-unit-5 {a missing capacitive_load_unit fails} -body {
        refusal {::kavel::liberty::unit [library "time_unit : \"1ns\";"] capacitance}
    } -match glob -result "* has no capacitive_load_unit"
    test liberty-unit-6 {an unknown kind of unit fails} -body {
        refusal {::kavel::liberty::unit $typ current}
    } -match glob -result "liberty: unit kind 'current' is not *"

    # SYNTAX
    test liberty-syntax-1 {comments of both kinds and line continuations are skipped} -body {
        set lib [library "/* a comment\n over lines */ area : 1; // to the end of the line\n\
            fanout_length (1, \\\n 2.5); fanout_length (5, 3);"]
        list [dict get $lib attributes] [dict get $lib complex]
    } -result {{area 1} {fanout_length {{1 2.5} {5 3}}}}
    test liberty-syntax-2 {a value of several words and a bus name} -body {
        set lib [library "pin (A\[8:0\]) \{ function : A & B ; \}"]
        set pin [lindex [dict get $lib groups] 0]
        list [dict get $pin name] [dict get $pin attributes function]
    } -result {{A[8:0]} {A & B}}
    foreach {name body expect} {
        2 {area : 1} {line 2: attribute area has no ';'}
        3 {index_1 ("1, 2")} {line 2: attribute index_1 (...) has no ';'}
        4 "cell (a) \{ area : 1; \} \}" {line 3: text after the end of group library}
        5 {when : "A&B ;} {line 2: a string is not closed}
        6 {/* not closed} {line 2: a comment is not closed}
        7 {area : ;} {line 2: attribute area has no value}
        8 {pin (A B) { }} {line 2: expected ',' or ')' in a list, not 'B'}
        9 {area = 1;} {line 2: 'area' is followed by '=', not ':' or '('}
    } {
        test liberty-syntax-$name "broken text is refused: $expect" -body {
            refusal {library $body}
        } -result "liberty: case.lib $expect"
    }
    test liberty-syntax-10 {empty text is refused} -body {
        refusal {::kavel::liberty::parse " /* only a comment */ " empty.lib}
    } -result {liberty: empty.lib holds no library}

    # BROKEN CASES
    foreach {name file expect} {
        1 missing_brace.lib {line 3: group library (kavel_case) is not closed}
        2 missing_semicolon.lib {line 16: attribute capacitance has no ';'}
        3 short_row.lib {line 20: rise_constraint (constraint_3x3) row 2 has 2 values, not 3}
        4 not_a_number.lib {line 20: rise_constraint (constraint_3x3) values: '0.0x6' is not a number}
        5 missing_template.lib
        {line 20: rise_constraint (constraint_4x4) names template constraint_4x4, which is not defined before it}
    } {
        test liberty-case-$name "the case $file is refused" -body {
            refusal {::kavel::liberty::read [file join $cases $file]}
        } -result "liberty: [file join $cases $file] $expect"
    }
    test liberty-case-6 {a missing file is refused} -body {
        refusal {::kavel::liberty::read [file join $cases no_such.lib]}
    } -result "liberty: cannot read [file join $cases no_such.lib]"
    test liberty-case-7 {a table with a row too many is refused} -body {
        refusal {library "lu_table_template (t) \{ index_1 (\"1, 2\"); \}
            cell (a) \{ pin (A) \{ timing () \{ rise_constraint (t) \{
              values (\"1, 2\", \"3, 4\"); \} \} \} \}"}
    } -result {liberty: case.lib line 3: rise_constraint (t) has 2 rows of values, not 1}
    test liberty-case-8 {a table with index_2 but no index_1 is refused} -body {
        refusal {library "cell (a) \{ pin (A) \{ timing () \{ rise_constraint () \{
              index_2 (\"1, 2\"); values (\"1, 2\"); \} \} \} \}"}
    } -result {liberty: case.lib line 2: rise_constraint () has index_2 but no index_1}
    test liberty-case-9 {an index that is not a number is refused} -body {
        refusal {library "cell (a) \{ pin (A) \{ timing () \{ rise_constraint () \{
              index_1 (\"1, two\"); values (\"1, 2\"); \} \} \} \}"}
    } -result {liberty: case.lib line 2: rise_constraint () index_1: 'two' is not a number}
    test liberty-case-10 {a value that Tcl alone would take as a number is refused} -body {
        refusal {library "cell (a) \{ pin (A) \{ timing () \{ rise_constraint () \{
              index_1 (\"1, 2\"); values (\"1, inf\"); \} \} \} \}"}
    } -result {liberty: case.lib line 2: rise_constraint () values: 'inf' is not a number}

    # THE KIT'S LIBERTY
    test liberty-kit-1 {the kit's typical Liberty reads whole, within five seconds} -body {
        set us [lindex [time {set kit [::kavel::liberty::read $kit_lib]}] 0]
        set cells [llength [::kavel::liberty::groups $kit cell]]
        set pin [::kavel::liberty::pin [::kavel::liberty::cell $kit sg13g2_dfrbp_1] CLK]
        list [expr {$us < 5e6 ? "in time" : "took $us us"}] [expr {$cells > 50}] \
            [::kavel::liberty::attr $pin capacitance]
    } -result {{in time} 1 0.00279631}
    test liberty-kit-2 {the kit's flop: a CLK-to-Q entry and a setup entry} -body {
        set dff [::kavel::liberty::cell $kit sg13g2_dfrbp_1]
        set q [::kavel::liberty::table \
                   [::kavel::liberty::timing [::kavel::liberty::pin $dff Q] CLK rising_edge] cell_rise]
        set s [::kavel::liberty::table \
                   [::kavel::liberty::timing [::kavel::liberty::pin $dff D] CLK setup_rising] \
                   rise_constraint]
        list [lindex [dict get $q values] 0 0] [llength [dict get $s values]] \
            [::kavel::liberty::unit $kit time]
    } -result {0.189861 4 1e-9}

    cleanupTests
}
namespace delete ::kavel::test::liberty
