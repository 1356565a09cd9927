package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::make {
    namespace import ::tcltest::*
    package require md5 2

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell kv_tspc_dff_1

    close [file tempfile tmp kavel_make]
    file delete $tmp
    file mkdir $tmp
    variable copy [file join $tmp repo]

    source [file join $root tests repo_copy.tcl]
    variable tracked [::kavel::test::copy_repo $root $copy]

    # MAKE CELLS IN A COPY
    # Run make in the copy, free of any make that runs this test, with a time-out;
    # returns {exit-code stdout+stderr}. A make that cannot start gives code -1.
    proc make {args} {
        variable copy
        make_in $copy {*}$args
    }

    proc make_in {copy args} {
        set rc 0
        set cmd [list timeout 600 env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
                     make -C $copy --no-print-directory {*}$args]
        if {[catch {exec {*}$cmd 2>@1} out opts]} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
            if {$rc == 124} {append out "\ntimed out: $cmd"}
        }
        return [list $rc $out]
    }

    # md5 of each tracked file in the copy.
    proc sums {} {
        variable copy
        variable tracked
        set sums {}
        foreach f $tracked {
            dict set sums $f [md5::md5 -hex -filename [file join $copy $f]]
        }
        return $sums
    }

    # Every file under dir, hidden ones too, relative to it.
    proc walk {dir {prefix {}}} {
        set files {}
        set paths [concat [glob -nocomplain -directory $dir *] \
                       [glob -nocomplain -directory $dir -types hidden *]]
        foreach p [lsort -unique $paths] {
            set tail [file tail $p]
            if {$tail in {. ..}} {continue}
            if {[file isdirectory $p] && [file type $p] ne "link"} {
                lappend files {*}[walk $p [list {*}$prefix $tail]]
            } else {
                lappend files [join [list {*}$prefix $tail] /]
            }
        }
        return $files
    }

    # Commands of a dry run that name lef or lef/ (the committed folder, not build/views/lef/).
    proc lef_commands {out} {
        regexp -all -inline -line {^.*(?:^|[ \t>])lef(?:/|[ \t;]|$).*$} $out
    }

    test make-1 {make -n cells runs no ngspice} -body {
        lassign [make -n cells] rc out
        if {$rc != 0} {return "exit $rc: $out"}
        list [regexp {magic } $out] [regexp -all -inline -line {^.*ngspice.*$} $out]
    } -result {1 {}}

    test make-2 {only make views writes into lef/} -body {
        set bad {}
        foreach target {all cells kit test signoff clean views} {
            lassign [make -n -B $target] rc out
            if {$rc != 0} {return "make -n $target: exit $rc: $out"}
            set hits [lef_commands $out]
            if {$target eq "views"} {
                if {[llength $hits] == 0} {lappend bad "views: no command writes lef/"}
            } elseif {[llength $hits] > 0} {
                lappend bad "$target: [join $hits {; }]"
            }
        }
        join $bad \n
    } -result {}

    test make-3 {make cells builds the cell's views and changes no committed file} -body {
        set before [sums]
        lassign [make cells] rc out
        if {$rc != 0} {return "make cells: exit $rc: $out"}
        set bad {}
        dict for {f sum} [sums] {
            if {$sum ne [dict get $before $f]} {lappend bad "changed: $f"}
        }
        foreach f [list build/gds/$cell.gds build/views/lef/$cell.lef build/spice/$cell.spice] {
            if {![file isfile [file join $copy $f]]} {lappend bad "missing: $f"}
        }
        join $bad \n
    } -result {}

    test make-4 {make cells writes under build/ only} -body {
        set bad {}
        foreach f [walk $copy] {
            if {$f ni $tracked && ![string match build/* $f]} {lappend bad $f}
        }
        join $bad \n
    } -result {}

    test make-5 {the committed LEF is the one the build makes, byte for byte} -body {
        set got {}
        foreach f [list build/views/lef/$cell.lef lef/$cell.lef] {
            if {![file isfile [file join $copy $f]]} {return "missing: $f"}
            set fh [open [file join $copy $f] rb]
            lappend got [read $fh]
            close $fh
        }
        lassign $got built committed
        expr {$built eq $committed ? "same" : "differs"}
    } -result same

    # THE DIVIDER'S MODEL
    # The working tree as git sees it (tracked files and the new ones it does not ignore),
    # so without build/. The Verilog and the Icarus proof must never draw, extract,
    # simulate in ngspice or characterise.
    proc copy_tree {dest} {
        variable root
        set names [exec git -C $root ls-files -z --cached --others --exclude-standard]
        foreach name [split [string trimright $names \0] \0] {
            if {[file exists [file join $root $name]]} {
                file mkdir [file dirname [file join $dest $name]]
                file copy [file join $root $name] [file join $dest $name]
            }
        }
        return $dest
    }

    proc forbidden {out} {
        regexp -all -inline -line {^.*(?:magic|signoff extract|ngspice|tools/char\.tcl).*$} $out
    }

    # The cells whose models a dry run writes, and iverilog and vvp when it runs them.
    proc rebuilt {out} {
        set found [regexp -all -inline -line {tools/verilog\.tcl \S+} $out]
        lappend found {*}[regexp -all -inline -line {^(?:iverilog|vvp) } $out]
        lmap word $found {string trim $word}
    }

    # Every file of the tree dated in the past, the built ones after the sources, so that
    # changes made by earlier tests are forgotten.
    proc settle {} {
        variable tree
        set now [clock seconds]
        foreach name [walk $tree] {
            set at [expr {[string match build/* $name] ? $now - 1000 : $now - 2000}]
            file mtime [file join $tree $name] $at
        }
    }

    # The dry run of targets after a build of them and a change of source; returns
    # {the cells whose models it writes, iverilog and vvp} and the forbidden commands.
    proc after_change {source args} {
        variable tree
        settle
        lassign [make_in $tree {*}$args] rc out
        if {$rc != 0} {
            return "make $args: exit $rc: $out"
        }
        settle
        file mtime [file join $tree $source] [expr {[clock seconds] - 500}]
        lassign [make_in $tree -n {*}$args] rc out
        if {$rc != 0} {
            return "make -n $args: exit $rc: $out"
        }
        list [lsort [rebuilt $out]] [forbidden $out]
    }

    variable tree [copy_tree [file join $tmp tree]]
    test make-6 {without build/, make -n verilog sim-div45 makes the models and runs Icarus only} -body {
        lassign [make_in $tree -n verilog sim-div45] rc out
        if {$rc != 0} {return "exit $rc: $out"}
        list [lsort [rebuilt $out]] [forbidden $out]
    } -result {{iverilog {tools/verilog.tcl kv_div45_1} {tools/verilog.tcl kv_tspc_dff_1}\
                    {tools/verilog.tcl kv_tspc_dffand2_1} {tools/verilog.tcl kv_tspc_div2_1} vvp} {}}
    test make-7 {after the divider's source changes, only its model is made again} -body {
        after_change cells/kv_div45_1.tcl verilog sim-div45
    } -result {{iverilog {tools/verilog.tcl kv_div45_1} vvp} {}}
    test make-8 {after a flop it instantiates changes, the divider's model is made again} -body {
        after_change cells/kv_tspc_dffand2_1.tcl sim-div45
    } -result {{iverilog {tools/verilog.tcl kv_div45_1} {tools/verilog.tcl kv_tspc_dffand2_1} vvp} {}}
    test make-9 {after a cell it does not instantiate changes, the divider's model stays} -body {
        after_change cells/kv_tspc_div2_1.tcl sim-div45
    } -result {{iverilog vvp} {}}
    test make-10 {after its output stage changes, the divider's model is made again} -body {
        after_change cells/parts/kv_div45_1_output.tcl sim-div45
    } -result {{iverilog {tools/verilog.tcl kv_div45_1} vvp} {}}

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::make
