# Stops the build unless PDK_ROOT holds the IHP SG13G2 kit; prints the kit folder.
#   tclsh tools/kit.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel
if {[catch {::kavel::kit::dir} kit]} {
    puts stderr $kit
    exit 1
}
puts "kit: $kit"
