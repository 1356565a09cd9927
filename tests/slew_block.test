package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::slew_block {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases slew]
    variable bench [file join $root bench slew_block.tcl]

    close [file tempfile tmp kavel_slew_block]
    file delete $tmp
    file mkdir $tmp

    # The bench is sourced in an interpreter of its own, where its main does not run.
    variable script [interp create]
    $script eval [list source $bench]
    proc in_bench {args} {
        variable script
        $script eval $args
    }

    # two_cells.lib with the two limits in ns
    variable files 0
    proc limits {div45 dff} {
        variable cases
        variable tmp
        variable files
        set f [open [file join $cases two_cells.lib] r]
        set text [string map [list DIV45_LIMIT $div45 DFF_LIMIT $dff] [read $f]]
        close $f
        set file [file join $tmp limits_[incr files].lib]
        set f [open $file w]
        puts -nonewline $f $text
        close $f
        return $file
    }

    proc refusal {script} {
        if {[catch {uplevel 1 $script} message]} {
            return $message
        }
        return "no error: $message"
    }

    # THE CELLS ON THE CLK PORT
    test slew-block-1 {the 4/5 and the second retimer stage take the block's CLK} -body {
        in_bench clock_cells [file join $root block kv_presc64_79.v]
    } -result {kv_div45_1 kv_tspc_dff_1}
    test slew-block-2 {a block whose CLK port reaches no CLK pin is refused} -body {
        refusal {in_bench clock_cells [file join $cases no_clock_port.v]}
    } -result "slew_block: no instance of [file join $cases no_clock_port.v] has its CLK on the port CLK"
    test slew-block-3 {a missing Verilog file is refused} -body {
        string match "*no_such.v*" [refusal {in_bench clock_cells [file join $tmp no_such.v]}]
    } -result 1

    # THE STATED SLEW: EACH FILE'S LOWEST, THEN THE LARGEST OF THE FILES
    proc stated {files names} {
        variable root
        in_bench ::kavel::liberty::clock_limit $files [lmap name $names {
            in_bench ::kavel::cell::load [file join $root cells $name.tcl]
        }]
    }
    test slew-block-4 {the lower cell of a file sets its slew, whichever cell is lower} -body {
        lmap pair {{0.3 0.27} {0.27 0.3}} {
            format %.4g [stated [list [limits {*}$pair]] {kv_div45_1 kv_tspc_dff_1}]
        }
    } -result {2.7e-10 2.7e-10}
    test slew-block-5 {of two files the larger slew is run, in either order} -body {
        set a [limits 0.3 0.27]
        set b [limits 0.25 0.35]
        lmap order [list [list $a $b] [list $b $a]] {
            format %.4g [stated $order {kv_div45_1 kv_tspc_dff_1}]
        }
    } -result {2.7e-10 2.7e-10}
    test slew-block-6 {a garbled limit and a missing file are refused} -body {
        list [string match "*max_transition of kv_div45_1 pin CLK is 'fast'*" \
                  [refusal {stated [list [limits fast 0.3]] {kv_div45_1}}]] \
            [refusal {stated [list [file join $tmp no_such.lib]] {kv_div45_1}}] \
            [refusal {stated {} {kv_div45_1}}] \
            [string match "liberty: no cell to read in *limits_*.lib" \
                 [refusal {stated [list [limits 0.3 0.27]] {}}]]
    } -result [list 1 "liberty: cannot read [file join $tmp no_such.lib]" {liberty: no Liberty file to read} 1]

    # A WHOLE RUN WITH THE FAKE NGSPICE OF THE RATE TESTS
    # Its OUT toggles each period and its CLK never rises, so no period is 64 input periods.
    test slew-block-7 {the deck runs fast transistors, hot, with the stated ramp and 5 fF on OUT} -body {
        in_bench set ::kavel::rate::ngspice \
            [list tclsh [file join $root tests cases rate fake_ngspice.tcl] toggles]
        set dir [file join $tmp run_fake]
        set lines [in_bench check [list [limits 0.3 0.27]] [file join $cases block_nodes.spice] $dir]
        set deck [in_bench ::kavel::rate::read_file [file join $dir ratio.sp]]
        set header [in_bench ::kavel::rate::read_file [file join $dir corner.lib]]
        regexp {VCK clk 0 PWL\(0 0 (\S+) \S+ \S+ \S+ \S+ \S+ \S+ \S+ (\S+) } $deck -> rise_start rise_end
        list [lindex $lines 0] [lindex $lines end] [regexp -line {^CLOUT out 0 5e-15$} $deck] \
            [regexp {mos_ff\n\.temp 125\n\.param vdd=1.2} $header] \
            [format %.4g [expr {($rise_end - $rise_start) * 0.6}]]
    } -result {{clk_slew_ns = 0.27} {right_at_max_transition = 0} 1 1 2.7e-10}

    # MISSING INPUTS
    test slew-block-8 {an unset SIGNOFF_NETLIST prints why and exits 1} -body {
        set rc [catch {exec env -u SIGNOFF_NETLIST SIGNOFF_DIR=$tmp tclsh $bench 2>@1} out]
        list $rc [lindex [split $out \n] 0]
    } -result {1 {slew_block: SIGNOFF_NETLIST is not set}}
    test slew-block-9 {a netlist without the block's start nodes is refused before any run} -body {
        set rc [catch {exec env SIGNOFF_NETLIST=[file join $root tests cases block_ratio no_start_node.txt] \
                           SIGNOFF_DIR=$tmp tclsh $bench 2>@1} out]
        list $rc [string match "*no node xret2_s in kv_presc64_79*" $out]
    } -result {1 1}

    interp delete $script
    cleanupTests
    file delete -force $tmp
}
namespace delete ::kavel::test::slew_block
