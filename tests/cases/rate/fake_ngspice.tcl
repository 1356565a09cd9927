lassign $argv mode - deck
set f [open $deck r]
set text [read $f]
close $f
regexp {\.param per=(\S+)} $text -> period
regexp -line {^tran \S+ (\S+)} $text -> tstop
set waves [regexp -all -line -inline {^wrdata (\S+) (.*)$} $text]
set vdd 1.08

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

# output toggling a quarter period after each edge, or stuck low
proc value {mode net t} {
    global period vdd
    set k [expr {int(floor(($t - 0.75 * $period) / $period)) + 1}]
    set level [expr {$k < 1 ? 0 : $k % 2}]
    set freq [expr {1.0 / $period}]
    if {$mode in {stuck stops_after_fail}
        || ($mode eq "gap" && (($freq > 2e6 && $freq < 5e6) || $freq > 5e9))} {
        set level 0
    }
    if {$net eq "v(qn)"} {
        set level [expr {1 - $level}]
    }
    return [expr {$level * $vdd}]
}

set end $tstop
if {$mode eq "stops_after_fail"} {
    set end [expr {5.2 * $period}]
} elseif {$mode eq "stops_early"} {
    set end [expr {0.4 * $period}]
}
foreach {- file names} $waves {
    set out [open $file w]
    puts $out "time [join $names]"
    set n 2000
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$end * $i / double($n)}]
        set row [format %.8e $t]
        foreach name $names {
            if {$name eq "v(clk)"} {
                append row " 0.0"
            } elseif {$mode eq "garbage" && $i == 7} {
                append row " 1.2.3"
            } else {
                append row " [format %.6e [value $mode $name $t]]"
            }
        }
        puts $out $row
    }
    close $out
}
if {$mode in {stops_after_fail stops_early}} {
    puts "doAnalyses: TRAN:  Timestep too small; time = $end, timestep = 2.5e-19: trouble with node \"qn\""
    puts "tran simulation(s) aborted"
}
exit 0
