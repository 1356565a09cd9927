package ifneeded kavel::char 0.1 [list apply {{dir} {
    package require kavel 0.1
    package require kavel::rate 0.1
    source [file join $dir wave.tcl]
    source [file join $dir decks.tcl]
    source [file join $dir measure.tcl]
    source [file join $dir statetable.tcl]
    source [file join $dir pool.tcl]
    source [file join $dir liberty.tcl]
    package provide kavel::char 0.1
}} $dir]
