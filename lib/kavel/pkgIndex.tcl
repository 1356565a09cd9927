package ifneeded kavel 0.1 [list apply {{dir} {
    source [file join $dir .. .. tech kavel.tcl]
    source [file join $dir kit.tcl]
    source [file join $dir cell.tcl]
    source [file join $dir compose.tcl]
    package provide kavel 0.1
}} $dir]
package ifneeded kavel::draw 0.1 [list apply {{dir} {
    package require kavel 0.1
    source [file join $dir draw.tcl]
    package provide kavel::draw 0.1
}} $dir]
package ifneeded kavel::rate 0.1 [list apply {{dir} {
    package require kavel 0.1
    source [file join $dir rate.tcl]
    package provide kavel::rate 0.1
}} $dir]
package ifneeded kavel::liberty 0.1 [list apply {{dir} {
    package require kavel 0.1
    source [file join $dir liberty.tcl]
    package provide kavel::liberty 0.1
}} $dir]
