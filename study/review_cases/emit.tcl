# Print kv_tspc_dff_1's subcircuit with its sizes substituted, read from the cell source,
# so that the review decks never carry a size typed by hand.
# Usage: tclsh emit.tcl > kv_tspc_dff_1.sp   (run from anywhere)
set root [file normalize [file join [file dirname [info script]] .. ..]]
set src [file join $root cells kv_tspc_dff_1.tcl]
source $src
namespace upvar ::cell::kv_tspc_dff_1 sizes sizes spice spice
set map {}
dict for {key value} $sizes {
    lappend map "\${$key}" $value
}
set text [string map $map $spice]
if {[regexp {\$\{([^\}]*)\}} $text -> missing]} {
    error "$src: the subcircuit names size '$missing', which sizes lacks"
}
puts "* kv_tspc_dff_1 subcircuit, emitted by study/review_cases/emit.tcl from cells/kv_tspc_dff_1.tcl"
puts "* sizes (um): [regexp -all -inline {\S+} $sizes]"
puts [string trim $text]
