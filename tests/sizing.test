package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::sizing {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases sizing]
    uplevel #0 [list source [file join $root study sizing run.tcl]]

    close [file tempfile tmp kavel_sizing]
    file delete $tmp
    file mkdir $tmp

    proc read_case {name} {
        variable cases
        return [::sizing::read_text [file join $cases $name]]
    }

    # The error of a script, or "no error: <result>".
    proc refusal {script} {
        if {[catch {uplevel 1 $script} msg]} {
            return $msg
        }
        return "no error: $msg"
    }

    # A result that meets the flop's rows unless args say otherwise.
    proc result {name fmax args} {
        return [dict merge [dict create name $name sizes {} magic_drc 0 fmax_slow $fmax \
                                fmin_slow 0.2 gap_slow {}] [dict create {*}$args]]
    }

    # The flop's stored results, each checked against the alternative asked for.
    proc stored {todo} {
        variable cases
        set results {}
        foreach {name sizes} $todo {
            set file [file join $cases kv_tspc_dff_1 $name.txt]
            if {![file exists $file]} {
                error "no stored result for $name"
            }
            set result [::sizing::read_text $file]
            if {[dict get $result sizes] ne $sizes} {
                error "$name asks for '$sizes', stored '[dict get $result sizes]'"
            }
            lappend results $result
        }
        return $results
    }

    # A study file written to a temporary folder, loaded as cell made_up.
    proc load_made_up {text} {
        variable tmp
        set saved $::sizing::here
        set ::sizing::here $tmp
        ::sizing::write_text [file join $tmp made_up.tcl] $text
        try {
            return [::sizing::load_study made_up]
        } finally {
            set ::sizing::here $saved
        }
    }

    # THE FLOP'S TABLE
    test sizing-flop-1 {the flop's phases and table from its stored results are the note's} -body {
        set study [::sizing::load_study kv_tspc_dff_1]
        lassign [::sizing::study $study [::sizing::rows $::sizing::limits kv_tspc_dff_1] \
                     [namespace code stored]] phases chosen
        set text [::sizing::table [dict get $study columns] $phases $chosen {} \
                      "`make study-sizing` on commit 5379e61 with 14 alternatives, 2026-12-19"]
        expr {$text eq [string trimright [read_case kv_tspc_dff_1_table.md] \n]}
    } -result 1
    test sizing-flop-2 {the source's sizes are those of the chosen alternative} -body {
        set study [::sizing::load_study kv_tspc_dff_1]
        lassign [::sizing::study $study {fmax 2.5 fmin 10} [namespace code stored]] phases chosen
        ::sizing::source_alternative $phases \
            [dict get [::kavel::cell::load [file join $root cells kv_tspc_dff_1.tcl]] sizes]
    } -result c_0.70_1.00_r0.75_o0.70_1.20

    # CHOICE
    test sizing-best-1 {the higher slow fmax wins, listed second} -body {
        dict get [::sizing::best [list [result a 2.9] [result b 3.1]] {fmax 2.5 fmin 10}] name
    } -result b
    test sizing-best-2 {the higher slow fmax wins, listed first} -body {
        dict get [::sizing::best [list [result a 3.1] [result b 2.9]] {fmax 2.5 fmin 10}] name
    } -result a
    test sizing-best-3 {a tie goes to the one listed first} -body {
        dict get [::sizing::best [list [result a 3.0] [result b 3.0]] {fmax 2.5 fmin 10}] name
    } -result a
    test sizing-best-4 {an fmax just below the row is passed over, one at the row is not} -body {
        list [dict get [::sizing::best [list [result a 2.499] [result b 2.5]] {fmax 2.5 fmin 10}] name] \
            [refusal {::sizing::best [list [result a 2.499]] {fmax 2.5 fmin 10}}]
    } -result {b {sizing: no alternative meets the slow-corner rows}}
    test sizing-best-5 {an fmin just above the row is passed over, one at the row is not} -body {
        dict get [::sizing::best [list [result a 3.5 fmin_slow 10.01] [result b 3.0 fmin_slow 10]] \
                      {fmax 2.5 fmin 10}] name
    } -result b
    test sizing-best-6 {a rule error, a gap, a drawing that failed or a missing figure are passed over} -body {
        refusal {::sizing::best [list [result a 3.5 magic_drc 1] [result b 3.4 gap_slow 2.1e6] \
                                     [result c 3.3 failed "not drawn"] \
                                     [result d "not bracketed: passes at the upper end"]] \
                     {fmax 2.5 fmin 10}}
    } -result {sizing: no alternative meets the slow-corner rows}

    # ROWS
    test sizing-rows-1 {each cell's rows come from the locked limits, not its stretch rows} -body {
        lmap cell {kv_tspc_dff_1 kv_tspc_dffand2_1 kv_tspc_div2_1} {
            ::sizing::rows $::sizing::limits $cell
        }
    } -result {{fmax 2.5 fmin 10} {fmax 2.5 fmin 10} {fmax 3.0 fmin 10}}
    test sizing-rows-2 {a missing row fails} -body {
        refusal {::sizing::rows [file join $cases limits_no_fmin.toml] made_up}
    } -result "sizing: [file join $cases limits_no_fmin.toml] has no row made_up_fmin"
    test sizing-rows-3 {a row with no number fails} -body {
        refusal {::sizing::rows [file join $cases limits_garbled.toml] made_up}
    } -result "sizing: row made_up_fmax in [file join $cases limits_garbled.toml] has no number for min"

    # ALTERNATIVES
    test sizing-alternatives-1 {the first phase names its widths, from the start sizes} -body {
        ::sizing::alternatives {kind widths keys {wn_clk wp_clk} tag c values {{0.40 0.60}}} "" \
            {wn_clk 0.70 wp_clk 1.00 wn_and 0.60}
    } -result {c_0.40_0.60 {wn_clk 0.40 wp_clk 0.60 wn_and 0.60}}
    test sizing-alternatives-2 {later phases start from the base and carry its name} -body {
        ::sizing::alternatives {kind widths keys wn_and tag a values {0.45 0.70}} \
            {name c_0.70_1.00 sizes {wn_clk 0.70 wp_clk 1.00 wn_and 0.60}} {}
    } -result {c_0.70_1.00_a0.45 {wn_clk 0.70 wp_clk 1.00 wn_and 0.45} c_0.70_1.00_a0.70 {wn_clk 0.70 wp_clk 1.00 wn_and 0.70}}
    test sizing-alternatives-3 {ratios scale the clock widths onto the grid} -body {
        ::sizing::alternatives {kind ratio keys read tag r values 0.75} \
            {name c sizes {wn_clk 0.70 wp_clk 1.05 wn_read 0.35 wp_read 0.50}} {}
    } -result {c_r0.75 {wn_clk 0.70 wp_clk 1.05 wn_read 0.525 wp_read 0.790}}

    # STUDY FILES
    test sizing-load-1 {a cell with no study file fails} -body {
        refusal {::sizing::load_study no_such_cell}
    } -result "sizing: no study of no_such_cell ([file join $root study sizing no_such_cell.tcl])"
    test sizing-load-2 {a phase of an unknown kind fails} -body {
        refusal {load_made_up "start {wn_clk 0.7}\nphase scale wn_clk c {0.5}\n"}
    } -result "sizing: [file join $tmp made_up.tcl]: phase kind 'scale' is not widths or ratio"
    test sizing-load-3 {a value with the wrong count of widths fails} -body {
        refusal {load_made_up "phase widths {wn_clk wp_clk} c {{0.5 0.7} {0.6}}\n"}
    } -result "sizing: [file join $tmp made_up.tcl]: phase c: '0.6' does not give one width for each of wn_clk wp_clk"
    test sizing-load-4 {a study with no deck lines fails} -body {
        refusal {load_made_up "start {wn_clk 0.7}\nphase widths wn_clk c {0.5}\ncolumn {wn clock} wn_clk\n"}
    } -result "sizing: [file join $tmp made_up.tcl] sets no point"
    test sizing-load-5 {each new cell starts from its source's sizes} -body {
        set study [::sizing::load_study kv_tspc_dffand2_1]
        list [dict get $study start wp_read] [dict get $study start wn_and] \
            [dict keys [dict get $study comparisons]]
    } -result {0.90 0.60 kv_tspc_dff_1_and2}
    test sizing-load-6 {a study with no phase needs no column} -body {
        set study [load_made_up "start {}\npoint {XDUT clk q made_up}\n"]
        list [dict get $study phases] [dict get $study columns]
    } -result {{} {}}
    test sizing-load-7 {a study with a phase and no column fails} -body {
        refusal {load_made_up "start {wn_clk 0.7}\nphase widths wn_clk c {0.5}\npoint {XDUT}\n"}
    } -result "sizing: [file join $tmp made_up.tcl] sets no columns"
    test sizing-load-8 {the 4/5 runs as drawn, with no sizes, beside its kit comparison} -body {
        set study [::sizing::load_study kv_div45_1]
        set parts [dict get $study comparisons kv_div45_1_kit parts]
        list [dict get $study start] [dict get $study phases] \
            [lmap {instance kind part map} $parts {string cat $kind:$part}]
    } -result {{} {} {kit:sg13g2_dfrbp_1 kit:sg13g2_dfrbp_1 kit:sg13g2_dfrbp_1 kit:sg13g2_nand2_1 kit:sg13g2_nand2_1}}

    # A STUDY WITH NO PHASE
    variable asked {}
    proc record {todo} {
        variable asked
        lappend asked $todo
        set results {}
        foreach {name sizes} $todo {
            lappend results [result $name 2.1]
        }
        return $results
    }
    test sizing-drawn-1 {a study with no phase runs its start once, under the cell's name, and chooses nothing} -body {
        set asked {}
        set study [dict create cell made_up start {} phases {} columns {} point {}]
        lassign [::sizing::study $study {fmax 2.5 fmin 10} [namespace code record]] phases chosen
        list $asked [dict keys $phases] [dict get [lindex [dict get $phases made_up] 0] name] $chosen
    } -result {{{made_up {}}} made_up made_up {}}
    test sizing-drawn-2 {its row, below the rows, has no size column and no choice} -body {
        set phases [list made_up [list [result made_up 2.1 area_um2 90.15 fmax_typ 3.2 fmin_fasthot 1 \
                                             energy_per_cycle_typ 60e-15 clk_to_q_rise_typ 90e-12 \
                                             clk_to_q_fall_typ 110e-12 clk_to_q_rise_slow 140e-12 \
                                             clk_to_q_fall_slow 170e-12 gap_fasthot {}]]]
        lindex [split [::sizing::table {} $phases "" {} "run"] \n] end
    } -result {| made_up | 0 | 90.15 | 2.100 | 3.200 | 0.2 | 1 | 60.0 | 90/110 | 140/170 |}

    # SUBCELLS
    test sizing-subcells-1 {the 4/5 draws its two flops and its output stage first, each once} -body {
        ::sizing::subcells [::kavel::cell::load [file join $root cells kv_div45_1.tcl]]
    } -result {kv_tspc_dff_1 kv_div45_1_output kv_tspc_dffand2_1}
    test sizing-subcells-2 {a cell of devices has no subcell} -body {
        ::sizing::subcells [::kavel::cell::load [file join $root cells kv_tspc_dff_1.tcl]]
    } -result {}
    test sizing-subcells-3 {a composite whose subcell has no source beside it fails} -body {
        refusal {::sizing::subcells [dict create name made_up file [file join $tmp made_up.tcl] \
                                         instances {{name X1 cell kv_tspc_dff_1 pins {}}}]}
    } -result "sizing: made_up X1 is kv_tspc_dff_1, which has no source [file join $tmp kv_tspc_dff_1.tcl] to draw"
    test sizing-subcells-4 {a composite that places a kit cell fails, since the study draws only the library's} -body {
        refusal {::sizing::subcells [dict create name made_up file [file join $root cells made_up.tcl] \
                                         instances {{name X1 cell kv_tspc_dff_1 pins {}}
                                                    {name X2 cell sg13g2_nand2_1 pins {}}}]}
    } -result "sizing: made_up X2 is sg13g2_nand2_1, which has no source [file join $root cells sg13g2_nand2_1.tcl] to draw"

    # KIT NETLIST
    test sizing-kit-1 {the kit cell keeps its devices with pre_layout=0 and its nonzero capacitors} -body {
        ::sizing::kit_netlist [read_case magic_netlist.spice] made_up
    } -result [join {
        {.subckt made_up Y VSS VDD A}
        {X0 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.84u l=0.13u pre_layout=0}
        {X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.64u l=0.13u pre_layout=0}
        {C0 A VDD 0.06801f}
        {C2 a_1_2# VSS 0.00643f}
        {.ends}
    } \n]\n
    test sizing-kit-2 {a netlist without the cell fails} -body {
        refusal {::sizing::kit_netlist [read_case magic_netlist.spice] sg13g2_and2_1}
    } -result {sizing: Magic's netlist holds no subcircuit sg13g2_and2_1}
    test sizing-kit-3 {a capacitor without a value fails} -body {
        refusal {::sizing::kit_netlist [read_case garbled_cap.spice] made_up}
    } -result {sizing: made_up: capacitor 'C0 A VDD some' has no value in farads}
    test sizing-kit-4 {Magic extracts the kit's sg13g2_and2_1 with its ports and six devices} -body {
        set build [file join $tmp kit]
        exec env CELL=sg13g2_and2_1 BUILD=$build magic -dnull -noconsole \
            -rcfile [::kavel::kit::magicrc] [file join $root study sizing extract_kit_cell.tcl] 2>@1
        set text [::sizing::kit_netlist [::sizing::read_text [file join $build sg13g2_and2_1.spice]] \
                      sg13g2_and2_1]
        list [lsort [::sizing::subckt_ports $text sg13g2_and2_1]] \
            [regexp -all -line {^X\S+ .* sg13_lv_[np]mos .* pre_layout=0$} $text]
    } -result {{A B VDD VSS X} 6}
    test sizing-kit-5 {a kit cell that is not in the kit's GDS fails} -body {
        list [catch {exec env CELL=sg13g2_no_such_cell BUILD=[file join $tmp kit_none] \
                         magic -dnull -noconsole -rcfile [::kavel::kit::magicrc] \
                         [file join $root study sizing extract_kit_cell.tcl] 2>@1} out] \
            [regexp {holds no cell sg13g2_no_such_cell} $out]
    } -result {1 1}

    # EXTRACTED CELL
    # the flop at the sizes of the stored netlist
    variable extracted_flop [::kavel::cell::with_sizes \
        [::kavel::cell::load [file join $root cells kv_tspc_dff_1.tcl]] \
        {wn_clk 0.70 wp_clk 1.00 wn_read 0.525 wp_read 0.75 wn_hold 0.525 wp_hold 0.75
         wn_out 0.70 wp_out 1.20 l 0.13}]
    # The flop's devices in the form Magic's ext2spice writes (in the other order, numbered
    # from X0, with area and perimeter parameters and coupling capacitors), made here from
    # its source rather than stored.
    proc magic_form {cell} {
        set lines [list "* [dict get $cell name] in the form ext2spice writes" \
                       ".subckt [dict get $cell name] CLK D Q Q_N VDD VSS"]
        set k 0
        foreach device [lreverse [dict get $cell devices]] {
            lappend lines [format "X%d %s %s %s %s %s ad=0.1p pd=1.08u as=0.1p ps=1.08u w=%gu l=%gu pre_layout=0" \
                               $k [dict get $device d] [dict get $device g] [dict get $device s] \
                               [dict get $device b] [dict get $device model] [dict get $device w] \
                               [dict get $device l]]
            incr k
        }
        lappend lines "Cw0 CLK D 6.15e-18" "Cw1 CLK VDD 5.0765e-16" ".ends"
        return [join $lines \n]\n
    }
    test sizing-devices-1 {the flop's extracted netlist holds its source's devices} -body {
        ::sizing::same_devices [magic_form $extracted_flop] $extracted_flop extracted
    } -result {}
    test sizing-devices-2 {a device of another width fails} -body {
        set text [string map {"w=1.2u" "w=1.1u"} [magic_form $extracted_flop]]
        refusal {::sizing::same_devices $text $extracted_flop extracted}
    } -result "sizing: extracted does not hold the devices of [file join $root cells kv_tspc_dff_1.tcl] (make extract)"
    test sizing-devices-3 {a missing device fails} -body {
        set text [regsub -line {^X12 .*$} [magic_form $extracted_flop] ""]
        refusal {::sizing::same_devices $text $extracted_flop extracted}
    } -result "sizing: extracted does not hold the devices of [file join $root cells kv_tspc_dff_1.tcl] (make extract)"

    # WRAPPER
    variable flop ".subckt flop CLK D Q Q_N VDD VSS\n.ends flop\n"
    variable gate ".subckt gate X VSS VDD B A\n.ends\n"
    variable flop_map {CLK CLK D and_out Q Q Q_N Q_N VDD VDD VSS VSS}
    test sizing-wrapper-1 {parts are joined by port name, in each part's own order} -body {
        ::sizing::wrapper pair {CLK D1 D2 Q Q_N VDD VSS} \
            [list XFLOP cell flop $flop_map XAND kit gate {A D1 B D2 X and_out VDD VDD VSS VSS}] \
            [list $flop $gate]
    } -result ".subckt pair CLK D1 D2 Q Q_N VDD VSS\nXFLOP CLK and_out Q Q_N VDD VSS flop\nXAND and_out VSS VDD D2 D1 gate\n.ends pair\n"
    test sizing-wrapper-2 {a part's port left out of its map fails} -body {
        refusal {::sizing::wrapper pair {CLK D1 D2 Q Q_N VDD VSS} \
                     [list XFLOP cell flop $flop_map XAND kit gate {A D1 X and_out VDD VDD VSS VSS}] \
                     [list $flop $gate]}
    } -result {sizing: pair leaves port B of gate unconnected}
    test sizing-wrapper-3 {a map that names a port the part lacks fails} -body {
        refusal {::sizing::wrapper pair {CLK D1 D2 Q Q_N VDD VSS} \
                     [list XFLOP cell flop $flop_map XAND kit gate {A D1 B D2 C D2 X and_out VDD VDD VSS VSS}] \
                     [list $flop $gate]}
    } -result {sizing: pair connects gate's port C, which gate lacks}
    test sizing-wrapper-4 {a wrapper port that reaches no part fails} -body {
        refusal {::sizing::wrapper pair {CLK D1 D2 Q Q_N VDD VSS} \
                     [list XFLOP cell flop $flop_map XAND kit gate {A D1 B D1 X and_out VDD VDD VSS VSS}] \
                     [list $flop $gate]}
    } -result {sizing: pair leaves its port D2 unconnected}
    test sizing-wrapper-5 {a part with no subcircuit in its netlist fails} -body {
        refusal {::sizing::wrapper pair {CLK} [list XFLOP cell flop {CLK CLK}] [list $gate]}
    } -result {sizing: no subcircuit flop in its netlist}

    # START NODES
    variable inner ".subckt flop CLK D Q Q_N VDD VSS\nX0 s CLK VDD VDD sg13_lv_pmos w=1u l=0.13u\nC0 s a_1_2# 1f\n.ends flop\n"
    variable pair_parts [list XFLOP cell flop $flop_map XAND kit gate {A D1 B D2 X and_out VDD VDD VSS VSS}]
    proc check_pair {start} {
        variable inner
        variable gate
        variable pair_parts
        set texts [list $inner $gate]
        set top [::sizing::wrapper pair {CLK D1 D2 Q Q_N VDD VSS} $pair_parts $texts]
        refusal {::sizing::check_start pair $start $pair_parts $texts $top}
    }
    test sizing-start-1 {nets inside a part and of the wrapper pass, in either case} -body {
        check_pair {xdut.xflop.s 0 xdut.XFLOP.a_1_2# {{vdd}} xdut.xflop.Q_N 0 xdut.and_out 0}
    } -result {no error: }
    test sizing-start-2 {a net the part lacks fails} -body {
        check_pair {xdut.xflop.s 0 xdut.xflop.t 0}
    } -result {sizing: pair: start node xdut.xflop.t: flop has no net t}
    test sizing-start-3 {an instance the wrapper lacks fails} -body {
        check_pair {xdut.xand.x 0 xdut.xflip.s 0}
    } -result {sizing: pair: start node xdut.xflip.s: the wrapper has no instance xflip}
    test sizing-start-4 {a net the wrapper lacks fails} -body {
        check_pair {xdut.or_out 0}
    } -result {sizing: pair: start node xdut.or_out: the wrapper has no net or_out}
    test sizing-start-5 {a node outside the wrapper, a deeper one, or a level missing fails} -body {
        list [check_pair {s 0}] [check_pair {xdut.xflop.x0.s 0}] [check_pair {xdut.xflop.s}]
    } -result [list {sizing: pair: start node s is neither xdut.NET nor xdut.INSTANCE.NET} \
                   {sizing: pair: start node xdut.xflop.x0.s is neither xdut.NET nor xdut.INSTANCE.NET} \
                   {sizing: pair: start 'xdut.xflop.s' is not a list of nodes and levels}]
    test sizing-start-6 {the nets of a cell in Magic's netlist, not those of another cell} -body {
        ::sizing::subckt_nets [read_case magic_netlist.spice] made_up
    } -result {y vss vdd a a_1_2#}
    test sizing-start-7 {the kit 4/5 starts on nets of the kit's cells as Magic extracts them} -body {
        set spec [dict get [::sizing::load_study kv_div45_1] comparisons kv_div45_1_kit]
        set texts {}
        foreach {instance kind part map} [dict get $spec parts] {
            set build [file join $tmp kit45]
            if {![file exists [file join $build $part.spice]]} {
                exec env CELL=$part BUILD=$build magic -dnull -noconsole \
                    -rcfile [::kavel::kit::magicrc] [file join $root study sizing extract_kit_cell.tcl] 2>@1
            }
            lappend texts [::sizing::kit_netlist [::sizing::read_text [file join $build $part.spice]] $part]
        }
        set top [::sizing::wrapper kv_div45_1_kit {CLK MC Q VDD VSS} [dict get $spec parts] $texts]
        list [::sizing::check_start kv_div45_1_kit [dict get $spec start] [dict get $spec parts] $texts $top] \
            [refusal {::sizing::check_start kv_div45_1_kit {xdut.xf1.net5 0} [dict get $spec parts] $texts $top}]
    } -result {{} {sizing: kv_div45_1_kit: start node xdut.xf1.net5: sg13g2_dfrbp_1 has no net net5}}

    # ENERGY AND DELAY DECK
    test sizing-point-1 {the deck's figures are read} -body {
        ::sizing::point_figures [read_case ngspice_point.txt] run
    } -result {clk_to_q_rise 8.076233e-11 clk_to_q_fall 1.096747e-10 energy_per_cycle 2.71101e-14}
    test sizing-point-2 {a measurement that failed is marked so} -body {
        dict get [::sizing::point_figures [read_case ngspice_point_no_fall.txt] run] clk_to_q_fall
    } -result failed
    test sizing-point-3 {a start on a node the netlist lacks fails} -body {
        refusal {::sizing::point_figures [read_case ngspice_point_ic_missing.txt] run}
    } -result {sizing: the deck in run: Warning : IC on non-existent node - xdut.xf1.a_1583_191x#, ignored}
    test sizing-point-4 {the 4/5's edges in the deck are those of its state machine, in both rows} -body {
        set study [::sizing::load_study kv_div45_1]
        set cell [::kavel::cell::load [file join $root cells kv_div45_1.tcl]]
        set machine [::kavel::compose::machine $cell]
        set state [dict get $cell function start]
        set q [dict get [::kavel::compose::shown $machine $state] Q]
        set rises {}
        set falls {}
        set length ""
        for {set k 1} {$k <= 10} {incr k} {
            set state [::kavel::compose::step $machine $state {MC 1}]
            set next [dict get [::kavel::compose::shown $machine $state] Q]
            if {$next > $q} {
                lappend rises $k
            } elseif {$next < $q} {
                lappend falls $k
            }
            set q $next
            if {$length eq "" && $state eq [dict get $cell function start]} {
                set length $k
            }
        }
        set decks {}
        foreach point [list [dict get $study point] [dict get $study comparisons kv_div45_1_kit point]] {
            regexp -line {^\.param (.*)$} $point -> line
            set params [string map {= " "} $line]
            lappend decks [list [lindex $rises [expr {[dict get $params q_rise] - 1}]] [dict get $params clk_rise] \
                               [lindex $falls [expr {[dict get $params q_fall] - 1}]] [dict get $params clk_fall] \
                               [expr {[dict get $params cycles] % $length}]]
        }
        set decks
    } -result {{9 9 7 7 0} {9 9 7 7 0}}

    # AREA
    test sizing-lef-1 {the area is that of the named macro, not the first one's} -body {
        lmap cell {second_cell first_cell} {
            format %.4f [::sizing::lef_area [file join $cases two_macros.lef] $cell]
        }
    } -result {9.0720 5.4432}
    test sizing-lef-2 {a macro without a SIZE fails} -body {
        refusal {::sizing::lef_area [file join $cases two_macros.lef] no_size}
    } -result "sizing: [file join $cases two_macros.lef]: MACRO no_size states no SIZE"
    test sizing-lef-3 {a missing macro fails} -body {
        refusal {::sizing::lef_area [file join $cases two_macros.lef] third_cell}
    } -result "sizing: [file join $cases two_macros.lef] has no MACRO third_cell"

    # NOTE
    test sizing-doc-1 {a note without the cell's markers fails and is left as it was} -body {
        set saved $::sizing::doc
        set ::sizing::doc [file join $tmp note.md]
        ::sizing::write_text $::sizing::doc "<!-- begin table other -->\n<!-- end table other -->\n"
        try {
            list [refusal {::sizing::write_doc made_up text}] [::sizing::read_text $::sizing::doc]
        } finally {
            set ::sizing::doc $saved
        }
    } -result [list "sizing: [file join $tmp note.md] has no table markers for made_up" \
                   "<!-- begin table other -->\n<!-- end table other -->\n"]
    test sizing-doc-2 {only the cell's own table is replaced} -body {
        set saved $::sizing::doc
        set ::sizing::doc [file join $tmp note.md]
        ::sizing::write_text $::sizing::doc "<!-- begin table a -->\nold a\n<!-- end table a -->\n<!-- begin table b -->\nold b\n<!-- end table b -->\n"
        try {
            ::sizing::write_doc b "new b"
            ::sizing::read_text $::sizing::doc
        } finally {
            set ::sizing::doc $saved
        }
    } -result "<!-- begin table a -->\nold a\n<!-- end table a -->\n<!-- begin table b -->\nnew b\n<!-- end table b -->\n"

    # TABLE CELLS
    test sizing-cell-1 {a failed run names its step, not its folder} -body {
        ::sizing::cell_text {fmin_fasthot {run failed: rate: ngspice stopped at 1.676e-05 s in /w/build/study/x/rate_fasthot/fmin_01, before any level was wrong}} fmin_fasthot
    } -result {run failed: rate: ngspice stopped at 1.676e-05 s in step fmin_01, before any level was wrong}
    test sizing-cell-2 {a figure is formatted, a failed alternative is a dash} -body {
        list [::sizing::cell_text {fmax_slow 3.2142} fmax_slow] [::sizing::cell_text {failed x fmax_slow 3.2} fmax_slow]
    } -result {3.21 -}

    file delete -force $tmp
    cleanupTests
}
namespace delete ::kavel::test::sizing
