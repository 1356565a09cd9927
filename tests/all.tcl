# tests/all.tcl -- runs every tests/*.test and exits non-zero when a test failed, a test
# file broke off, or no test ran: tcltest's runAllTests alone returns normally (design
# review, finding DR11). The last line reads "N passed, M failed, K skipped".
# Run: tclsh tests/all.tcl ?tcltest options, e.g. -match kit-*?   (or: make test)

package require tcltest 2.5

namespace eval ::kavel::test::all {
    variable here [file dirname [file normalize [info script]]]
    variable reported {}
    variable totals {Total 0 Passed 0 Skipped 0 Failed 0}
    variable log ""

    # The counts are read here: runAllTests clears them when it ends. Every test file's
    # cleanupTests passes here too, which tells the files that ran to their end.
    proc ::tcltest::cleanupTestsHook {} {
        lappend ::kavel::test::all::reported [file normalize [info script]]
        set ::kavel::test::all::totals [array get ::tcltest::numTests]
    }

    # tcltest's output goes on to stdout, and a copy is kept to list skipped tests by name.
    proc tee {cmd chan args} {
        variable log
        switch -- $cmd {
            initialize {return {initialize finalize watch write}}
            write {
                set data [lindex $args 0]
                set text [encoding convertfrom utf-8 $data]
                puts -nonewline stdout $text
                flush stdout
                append log $text
                return [string length $data]
            }
        }
    }

    # A test file that called exit would end the run with its own exit code.
    rename ::exit [namespace current]::real_exit
    proc ::exit {{code 0}} {
        return -code error "test file called exit $code"
    }

    # Temp files of tcltest go outside the repo (its default is the working directory).
    close [file tempfile tmp kavel_tests]
    file delete $tmp
    file mkdir $tmp

    ::tcltest::configure -testdir $here -tmpdir $tmp -file *.test \
        -verbose {body error skip} {*}$argv
    # One process, so that the counts are all here.
    ::tcltest::configure -singleproc 1
    # [outputChannel] takes only stdout, stderr or a file name, so the channel is set in
    # its variable; tcltest reads it back through [outputChannel].
    set out [chan create write [namespace code tee]]
    chan configure $out -encoding utf-8 -buffering line
    set ::tcltest::outputChannel $out
    if {[::tcltest::outputChannel] ne $out} {
        error "all.tcl: tcltest does not write to the copying channel"
    }

    set status [::tcltest::runAllTests]
    set c [dict merge {Passed 0 Skipped 0 Failed 0} $totals]
    set passed [dict get $c Passed]
    set failed [dict get $c Failed]
    set skipped [dict get $c Skipped]

    set problems {}
    foreach file [lsort [::tcltest::GetMatchingFiles $here]] {
        if {[file normalize $file] ni $reported} {
            lappend problems "[file tail $file] broke off before cleanupTests"
        }
    }
    if {$status && $failed == 0 && [llength $problems] == 0} {
        lappend problems "runAllTests reports a test file error"
    }
    if {$passed + $failed + [llength $problems] == 0} {
        lappend problems "no test ran"
    }
    # A file or a run that broke off counts as one failure, so that M is never 0 then.
    incr failed [llength $problems]

    puts stdout ""
    foreach {- name reason} [regexp -all -line -inline {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $log] {
        puts stdout "skipped: $name ($reason)"
    }
    foreach problem $problems {
        puts stdout "failed: $problem"
    }
    close $out
    file delete -force $tmp
    puts stdout "$passed passed, $failed failed, $skipped skipped"
    flush stdout
    real_exit [expr {$failed > 0}]
}
