set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh tools/emit_spice.tcl CELL OUTFILE ?SIZES?"
    exit 2
}
lassign $argv name out sizes
if {[catch {
    set cell [::kavel::cell::load [::kavel::cell::source_file [file join $root cells] $name]]
    if {$sizes ne ""} {
        set cell [::kavel::cell::with_sizes $cell $sizes]
    }
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    puts -nonewline $f [::kavel::cell::spice_view $cell]
    close $f
    file rename -force $out.tmp $out
} msg]} {
    puts stderr "emit_spice.tcl: $msg"
    exit 1
}
