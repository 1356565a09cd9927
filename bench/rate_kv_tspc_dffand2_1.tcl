# fmax: the flop as a divide-by-2, D2 from Q_N and D1 tied to vdd. D2 drives the series nmos
# next to VSS, which must discharge e1 as well as x, so it is the slower input and the figure
# holds for both. fmin: D1 from a source that changes 100 ps after each CLK edge starts, as
# the flop's fixture drives D, and D2 tied to vdd; the divide-by-2 loop turns a leaking node
# into a ring that stops ngspice.
set fixture {
    cell    kv_tspc_dffand2_1
    nets    {CLK clk D1 vdd D2 qn Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s 0}
    check   toggle
    fmin_nets    {CLK clk D1 d D2 vdd Q q Q_N qn VDD vdd VSS 0}
    fmin_sources {VD d 0 PULSE(0 {vdd} {per/2+100p} {ramp} {ramp} {per-ramp} {2*per})}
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
