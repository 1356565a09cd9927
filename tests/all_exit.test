# tests/all_exit.test -- `make test` exits non-zero when a test fails (design review,
# finding DR11: tcltest's runAllTests alone returns normally). Each test plants test files
# in a copy of the repo whose own test files are removed, so the suite never runs itself.
# Run: tclsh tests/all_exit.test   (or through tests/all.tcl)

package require tcltest 2
namespace import ::tcltest::*

namespace eval ::kavel::test::all_exit {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    close [file tempfile tmp kavel_all_exit]
    file delete $tmp
    file mkdir $tmp
    variable copy [file join $tmp repo]

    # The tracked files as the working tree holds them, and tests/all.tcl, the runner under
    # test, whether tracked yet or not.
    source [file join $root tests repo_copy.tcl]
    ::kavel::test::copy_repo $root $copy
    file copy -force [file join $root tests all.tcl] [file join $copy tests all.tcl]

    # Replace the copy's test files by the given ones: name text ?name text ...?
    proc plant {args} {
        variable copy
        foreach f [glob -nocomplain -directory [file join $copy tests] *.test] {
            file delete $f
        }
        foreach {name text} $args {
            set fh [open [file join $copy tests $name] w]
            puts $fh $text
            close $fh
        }
    }

    # `make test` in the copy, free of any make that runs this test, with a time-out;
    # returns {exit-code last-line-of-stdout stdout+stderr}. A make that cannot start gives
    # code -1.
    proc make_test {} {
        variable copy
        variable tmp
        set errfile [file join $tmp stderr.txt]
        set rc 0
        set cmd [list timeout 300 env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
                     make -C $copy --no-print-directory -s test]
        if {[catch {exec {*}$cmd 2> $errfile} out opts]} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
            # exec adds this line when the child exits non-zero
            regsub {\nchild process exited abnormally$} $out "" out
            if {$rc == 124} {append out "\ntimed out: $cmd"}
            if {$rc == -1} {set out "could not run $cmd: $out"}
        }
        set last [lindex [split [string trimright $out \n] \n] end]
        set fh [open $errfile r]
        append out \n [read $fh]
        close $fh
        return [list $rc $last $out]
    }

    # A make that ran and exited non-zero, not one that timed out or could not start.
    proc failed {rc} {
        expr {$rc > 0 && $rc != 124}
    }

    variable pass "package require tcltest 2; namespace import ::tcltest::*\ntest planted-1 {deliberate passing test} -body {expr 1} -result 1\ncleanupTests"
    variable fail "package require tcltest 2; namespace import ::tcltest::*\ntest planted-1 {deliberate failing test} -body {expr 1} -result 2\ncleanupTests"

    test all_exit-1 {a failing test makes make test exit non-zero} -body {
        plant planted_fail.test $fail
        lassign [make_test] rc last out
        list [failed $rc] $last
    } -result {1 {0 passed, 1 failed, 0 skipped}}

    test all_exit-2 {a passing test makes make test exit 0} -body {
        plant planted_pass.test $pass
        lassign [make_test] rc last out
        list $rc $last
    } -result {0 {1 passed, 0 failed, 0 skipped}}

    test all_exit-3 {a test file that errors when sourced makes make test exit non-zero} -body {
        plant planted_pass.test $pass planted_broken.test "package require tcltest 2\nno_such_command"
        lassign [make_test] rc last out
        list [failed $rc] $last [regexp {failed: planted_broken.test} $out]
    } -result {1 {1 passed, 1 failed, 0 skipped} 1}

    test all_exit-4 {a suite in which no test runs makes make test exit non-zero} -body {
        plant
        lassign [make_test] rc last out
        list [failed $rc] $last [regexp {failed: no test ran} $out]
    } -result {1 {0 passed, 1 failed, 0 skipped} 1}

    test all_exit-5 {a constraint-skipped test counts as skipped and is listed by name} -body {
        plant planted_pass.test $pass planted_skip.test \
            "package require tcltest 2; namespace import ::tcltest::*\ntest planted-2 {skipped} -constraints nosuchconstraint -body {expr 1} -result 1\ncleanupTests"
        lassign [make_test] rc last out
        list $rc $last [regexp -line {^skipped: planted-2 \(nosuchconstraint\)$} $out]
    } -result {0 {1 passed, 0 failed, 1 skipped} 1}

    test all_exit-6 {a test file that calls exit makes make test exit non-zero} -body {
        plant planted_pass.test $pass planted_exit.test "package require tcltest 2\nexit 0"
        lassign [make_test] rc last out
        list [failed $rc] $last
    } -result {1 {1 passed, 1 failed, 0 skipped}}

    file delete -force $tmp
}

cleanupTests
namespace delete ::kavel::test::all_exit
