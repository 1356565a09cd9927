lassign $argv mode - deck
set f [open $deck r]
set text [read $f]
close $f
set stops [regexp -all -line -inline {^tran \S+ (\S+) } $text]
set waves [regexp -all -line -inline {^wrdata (\S+) (.*)$} $text]

# MODES THAT WRITE NOTHING USEFUL
switch -- $mode {
    dies {
        puts "ngspice: segmentation fault"
        exit 1
    }
    error {
        puts "Error: unknown subckt: kv_tspc_dff_1"
        exit 0
    }
    nowave {
        puts "no wrdata here"
        exit 0
    }
}

# flat waves, each to its trial's stop time or short of it
set k 0
foreach {- tstop} $stops {- file names} $waves {
    if {$mode eq "one_wave" && $k > 0} {
        break
    }
    set end $tstop
    if {$mode eq "early" && $k == [llength $stops] / 2 - 1} {
        set end [expr {0.9 * $tstop}]
    }
    set out [open $file w]
    puts $out "time [join $names]"
    for {set i 0} {$i <= 100} {incr i} {
        set row [format %.8e [expr {$end * $i / 100.0}]]
        foreach name $names {
            if {$mode eq "garbled" && $i == 50} {
                append row " 1.2.3"
            } else {
                append row " 0.0"
            }
        }
        puts $out $row
    }
    close $out
    incr k
}
if {$mode eq "timestep"} {
    puts "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 2.5e-19: trouble with node \"q\""
}
exit 0
