# tests/make.test -- `make cells` in a clean copy of the repo: it runs no simulation, writes
# under build/ only and changes no committed file; only `make views` writes into lef/, and
# the committed LEF is the one the build makes.
# Run: tclsh tests/make.test   (or through tests/all.tcl)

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

    # Run make in the copy, free of any make that runs this test, with a time-out;
    # returns {exit-code stdout+stderr}. A make that cannot start gives code -1.
    proc make {args} {
        variable copy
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

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::make
