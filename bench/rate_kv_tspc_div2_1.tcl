# Both searches clock the toggle as it is: it has no data input for a source to drive.
set fixture {
    cell    kv_tspc_div2_1
    nets    {CLK clk Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s "{vdd}"}
    check   toggle
}

# Q changes at every judged edge, and Q_N is its complement.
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
