package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::block_pnr {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases block_pnr]
    variable merge [file join $root tools klayout merge_block.py]
    variable pnr [file join $root block pnr.tcl]
    namespace eval ::kavel::pnr {variable library 1}
    source $pnr

    variable platform /opt/orfs/flow/platforms/ihp-sg13g2
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    }

    close [file tempfile tmp kavel_block_pnr]
    file delete $tmp
    file mkdir $tmp

    proc python {} {
        if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
            return $::env(PYTHON_EXE)
        }
        return python3
    }

    # A command's {exit-code line ...} of its stdout and stderr.
    proc run {command} {
        set rc [catch {exec {*}$command 2>@1} output options]
        if {$rc} {
            set code [dict get $options -errorcode]
            set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        return [list $rc {*}[split [string trimright $output \n] \n]]
    }

    # A GDS of kv_probe_1 in dir, with one Metal1 box, or none when empty is set; a second
    # box at x when it is given, so that two GDS can draw the cell differently.
    proc probe_gds {dir {empty 0} {x 1000}} {
        file mkdir $dir
        set script {
import sys
import klayout.db as db
path, empty, x = sys.argv[1], sys.argv[2] == "1", int(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("kv_probe_1")
if not empty:
    cell.shapes(layout.layer(8, 0)).insert(db.Box(x, 1000, x + 300, 1400))
layout.write(path)
}
        set gds [file join $dir kv_probe_1.gds]
        exec [python] - $gds $empty $x << $script
        return $gds
    }

    # The merge on a case DEF (copied to a .def name, which KLayout's reader needs) with the
    # kit's GDS and the given probe GDS; returns {exit-code line ...}.
    proc merge {name case gds_files} {
        variable tmp
        variable cases
        variable merge
        variable platform
        set dir [file join $tmp $name]
        file mkdir $dir
        set def [file join $dir probe.def]
        file copy -force [file join $cases $case] $def
        set command [list [python] $merge --def $def \
            --lef [file join $platform lef sg13g2_tech.lef] \
            --lef [file join $platform lef sg13g2_stdcell.lef] \
            --lef [file join $cases kv_probe_1.lef] \
            --map [file join $platform sg13g2.map] \
            --gds [file join $platform gds sg13g2_stdcell.gds]]
        foreach gds $gds_files {
            lappend command --gds $gds
        }
        lappend command --out [file join $dir out.gds]
        return [run $command]
    }

    proc judged {case} {
        variable cases
        return [::kavel::pnr::judge [file join $cases $case]]
    }

    # RESULT CHECK
    test block_pnr-1 {a clean result passes} -body {
        judged result_clean.txt
    } -result {}
    test block_pnr-2 {one detailed-route violation fails} -body {
        judged result_drc_1.txt
    } -result {{1 detailed-route violations}}
    test block_pnr-3 {one antenna violation fails} -body {
        judged result_antenna_1.txt
    } -result {{1 antenna violations}}
    test block_pnr-4 {an unrouted net fails by name} -body {
        judged result_unrouted.txt
    } -result {{net q45 is not routed}}
    test block_pnr-5 {a via that is not the tech LEF's fails by name} -body {
        judged result_generated_via.txt
    } -result {{via Via1_gen_probe is not one of the tech LEF's vias}}
    test block_pnr-6 {a line that cannot be read fails} -body {
        judged result_garbled.txt
    } -result [list "[file join $cases result_garbled.txt]:3: cannot read 'routed fine'"]
    test block_pnr-7 {a result without its end line fails} -body {
        judged result_no_end.txt
    } -result [list "[file join $cases result_no_end.txt] has no end line"]
    test block_pnr-8 {a result without the antenna count fails} -body {
        judged result_no_antenna.txt
    } -result [list "[file join $cases result_no_antenna.txt] gives no antenna_violations"]
    test block_pnr-9 {a count with no number fails} -body {
        judged result_no_number.txt
    } -result [list "[file join $cases result_no_number.txt]:2: cannot read 'antenna_violations'" \
                   "[file join $cases result_no_number.txt] gives no antenna_violations"]
    test block_pnr-10 {a count that the listed names do not match fails} -body {
        judged result_miscount.txt
    } -result [list "[file join $cases result_miscount.txt] counts 2 unrouted_nets but lists 1"]
    test block_pnr-11 {a missing result fails} -body {
        judged none.txt
    } -result [list "no result [file join $cases none.txt]"]

    # PNR INPUTS
    test block_pnr-12 {pnr.tcl stops on a missing input before OpenROAD reads anything} -body {
        set missing [file join $tmp none.lef]
        set got [run [list env KAVEL_LEF=$missing BLOCK_DIR=[file join $tmp pnr] \
                          openroad -exit -no_init $pnr]]
        list [lindex $got 0] [llength [lsearch -all $got "*cannot read $missing (kavel_lef)*"]] \
            [file exists [file join $tmp pnr final.odb]]
    } -result {1 1 0}

    # MERGE
    variable good [probe_gds [file join $tmp good]]
    variable empty [probe_gds [file join $tmp empty] 1]
    variable other [probe_gds [file join $tmp other] 0 1500]
    test block_pnr-13 {the merge of every cell's GDS passes and labels each pin in the top cell} -body {
        set got [merge pass probe.def.txt [list $good]]
        set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
print(" ".join(cell.name for cell in top))
labels = sorted(shape.text_string for index in layout.layer_indexes() if layout.get_info(index).datatype == 25
                for shape in top[0].shapes(index).each() if shape.is_text())
print(" ".join(labels))
print(" ".join(sorted(layout.cell(index).name for index in top[0].called_cells())))
}
        list [lindex $got 0] [exec [python] - [file join $tmp pass out.gds] << $script]
    } -result [list 0 "kv_probe_block\nA Y\nVIA_Via1_XY kv_probe_1 sg13g2_fill_1 sg13g2_fill_2"]
    test block_pnr-14 {a cell with no GDS fails and names its instance} -body {
        merge missing probe.def.txt {}
    } -result {1 {merge_block: no GDS holds kv_probe_1 (instances probe)}}
    test block_pnr-15 {a cell whose GDS is empty fails} -body {
        merge empty probe.def.txt [list $empty]
    } -result [list 1 "merge_block: kv_probe_1 is empty in $empty"]
    test block_pnr-16 {two GDS that draw one cell differently fail} -body {
        merge differs probe.def.txt [list $good $other]
    } -result [list 1 "merge_block: kv_probe_1 differs between $good and $other"]
    test block_pnr-17 {a DEF that is cut off fails} -body {
        merge cut probe_cut.def.txt [list $good]
    } -result [list 1 "merge_block: [file join $tmp cut probe.def] is cut off or is not DEF"]
    test block_pnr-18 {a DEF whose COMPONENTS count is wrong fails} -body {
        merge miscount probe_miscount.def.txt [list $good]
    } -result [list 1 "merge_block: [file join $tmp miscount probe.def]: COMPONENTS counts 4 but holds 3"]
    test block_pnr-19 {a pin with no place fails} -body {
        merge unplaced probe_unplaced_pin.def.txt [list $good]
    } -result [list 1 "merge_block: [file join $tmp unplaced probe.def]: pin Y has no place"]

    file delete -force $tmp
    cleanupTests
}
namespace delete ::kavel::test::block_pnr
namespace delete ::kavel::pnr
