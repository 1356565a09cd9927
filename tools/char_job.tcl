set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel::char

# job.tcl in, result.tcl out; an error writes no result
if {[catch {
    if {[llength $argv] != 1} {
        error "usage: tclsh tools/char_job.tcl FOLDER"
    }
    set folder [file normalize [lindex $argv 0]]
    set job [::kavel::rate::read_file [file join $folder job.tcl]]
    dict set job folder $folder
    set result [::kavel::char::run_job $job]
    set f [open [file join $folder result.tmp] w]
    puts $f $result
    close $f
    file rename -force [file join $folder result.tmp] [file join $folder result.tcl]
} message]} {
    puts stderr "char_job.tcl: $message"
    exit 1
}
exit 0
