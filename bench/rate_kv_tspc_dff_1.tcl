# The flop as a divide-by-2 (D from Q_N). Outputs are loaded with nothing, then with the
# datasheet load of 5 fF; s starts low so that the first edge sees a full level.
set fixture {
    cell    kv_tspc_dff_1
    nets    {CLK clk D qn Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s 0}
    check   toggle
}

# Q must change at every judged edge, and Q_N must be its complement.
proc toggle {levels} {
    set q [dict get $levels q]
    set qn [dict get $levels qn]
    set k 0
    foreach a $q b $qn {
        if {$a == $b} {
            return "Q and Q_N are both $a at judged edge [expr {$k + 1}]"
        }
        if {$k > 0 && $a == [lindex $q [expr {$k - 1}]]} {
            return "Q stays $a at judged edge [expr {$k + 1}]"
        }
        incr k
    }
    return ""
}
