set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require kavel
if {[catch {::kavel::kit::dir} kit]} {
    puts stderr $kit
    exit 1
}
puts "kit: $kit"
