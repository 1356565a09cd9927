# tests/kit_figures.test -- kavel row figures against the SG13G2 kit.
# tech/kit_figures.py reads the figures from the kit; tech/kavel.tcl must hold
# the same ones, and the script must fail loudly on a broken or missing kit.
# Run: tclsh tests/kit_figures.test   (or through tests/all.tcl)

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::kit_figures {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root tech kit_figures.py]
    variable python /opt/eda/bin/python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }

    # A private temp dir outside the repo: tcltest's own temporaryDirectory
    # defaults to the working directory, which may be the repo.
    close [file tempfile tmp kavel_kit_figures]
    file delete $tmp
    file mkdir $tmp

    # Run the script; returns {exit-code stdout stderr}. A python that cannot
    # start gives code -1, which no test below accepts as a pass.
    proc run {args} {
        variable python
        variable script
        variable tmp
        set outfile [file join $tmp stdout.txt]
        set errfile [file join $tmp stderr.txt]
        file delete $outfile $errfile
        set rc 0
        if {[catch {exec $python $script {*}$args > $outfile 2> $errfile} msg opts]} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        }
        set got {}
        foreach f [list $outfile $errfile] {
            set text ""
            if {[file exists $f]} {
                set fh [open $f r]
                set text [read $fh]
                close $fh
            }
            lappend got $text
        }
        lassign $got out err
        if {$rc == -1} {append err "could not run $python: $msg"}
        return [list $rc $out $err]
    }

    # failed?  names $path on stderr?  stdout empty?
    proc fails_naming {result path} {
        lassign $result rc out err
        list [expr {$rc != 0 && $rc != -1}] [expr {[string first $path $err] >= 0}] $out
    }

    test kit_figures-1 {kit figures and tech/kavel.tcl agree, key by key, both ways} -body {
        source [file join $root tech kavel.tcl]
        set figures $::kavel::tech::figures
        lassign [run] rc out err
        if {$rc != 0} {return "kit_figures.py exit $rc: $err"}
        set kit [dict create]
        set bad {}
        foreach line [split [string trimright $out \n] \n] {
            if {![regexp {^(\S+)\s+(\S+)\s+#\s*\S} $line -> k v]} {
                lappend bad "unparsed line: $line"
                continue
            }
            if {[dict exists $kit $k]} {lappend bad "key printed twice: $k"}
            dict set kit $k $v
        }
        dict for {k v} $figures {
            if {![dict exists $kit $k]} {lappend bad "not read from the kit: $k"}
        }
        dict for {k v} $kit {
            if {![dict exists $figures $k]} {
                lappend bad "not in tech/kavel.tcl: $k"
                continue
            }
            set t [dict get $figures $k]
            if {[string is double -strict $v] && [string is double -strict $t]} {
                set same [expr {abs($v - $t) <= 1e-6}]
            } else {
                set same [expr {$v eq $t}]
            }
            if {!$same} {lappend bad "$k: kit $v, tech/kavel.tcl $t"}
        }
        join $bad \n
    } -result {}

    test kit_figures-2 {a garbled GDS fails, naming the file} -body {
        set gds [file join $tmp junk.gds]
        set fh [open $gds wb]
        puts -nonewline $fh [string repeat "\x00\xffnot a stream\x13\x37" 64]
        close $fh
        fails_naming [run --gds $gds] $gds
    } -result {1 1 {}}

    test kit_figures-3 {a missing LEF fails, naming the file} -body {
        set lef [file join $tmp missing.lef]
        fails_naming [run --lef $lef] $lef
    } -result {1 1 {}}

    test kit_figures-4 {PDK_ROOT on a folder without the kit fails, naming the path} -setup {
        set saved [array get ::env PDK_ROOT]
        set nokit [file join $tmp nokit]
        file mkdir $nokit
        set ::env(PDK_ROOT) $nokit
    } -body {
        fails_naming [run] [file join $nokit ihp-sg13g2]
    } -cleanup {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    } -result {1 1 {}}

    test kit_figures-5 {a cell LEF without the SITE block fails, naming the file} -body {
        set fh [open [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef \
                          sg13g2_stdcell.lef] r]
        set text [read $fh]
        close $fh
        # the SITE block, not a macro's "SITE CoreSite ;" line
        set n [regsub {\nSITE\s+CoreSite\s*\n.*?\nEND\s+CoreSite\s*\n} $text \n text]
        if {$n != 1} {return "SITE block not found in the kit LEF"}
        set lef [file join $tmp nosite.lef]
        set fh [open $lef w]
        puts -nonewline $fh $text
        close $fh
        fails_naming [run --lef $lef] $lef
    } -result {1 1 {}}

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::kit_figures
