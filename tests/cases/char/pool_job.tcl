lassign $argv mode file value
set began [clock milliseconds]
switch -- $mode {
    ok {
        set result [list value $value]
    }
    sleep {
        after $value
        set result [list began $began ended [clock milliseconds]]
    }
    fails {
        puts stderr "pool_job.tcl: told to fail"
        exit 3
    }
    no_result {
        exit 0
    }
    not_a_dict {
        set result {one two three}
    }
    empty {
        set result {}
    }
    default {
        puts stderr "pool_job.tcl: no mode '$mode'"
        exit 2
    }
}
set f [open $file w]
puts $f $result
close $f
exit 0
