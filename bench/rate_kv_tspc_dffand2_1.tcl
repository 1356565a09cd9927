# fmax: the flop as a divide-by-2, D2 from Q_N and D1 tied to vdd. D2 drives the series nmos
# next to VSS, which must discharge e1 as well as x, so it is the slower input and the figure
# holds for both. fmin: D1 from a source that changes 100 ps after each CLK edge starts, as
# the flop's fixture drives D, and D2 tied to vdd; the divide-by-2 loop turns a leaking node
# into a ring that stops ngspice. Slow CLK edges: the divide-by-2, then D1 as the flop's
# fixture drives D (the cycle 0, 1, 1, 0) with D2 tied to vdd; driving D2 instead passed
# and failed at the same four slews at ff 1.2 V 125 C.
set fixture {
    cell    kv_tspc_dffand2_1
    nets    {CLK clk D1 vdd D2 qn Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s 0}
    check   toggle
    fmin_nets    {CLK clk D1 d D2 vdd Q q Q_N qn VDD vdd VSS 0}
    fmin_sources {VD d 0 PULSE(0 {vdd} {per/2+100p} {ramp} {ramp} {per-ramp} {2*per})}
    slow_nets    {CLK clk D1 d D2 vdd Q q Q_N qn VDD vdd VSS 0}
    slow_sources {VD d 0 PULSE(0 {vdd} {per*3/4} 33.3p 33.3p {2*per-33.3p} {4*per})}
    slow_levels  {q {0 1 1 0} qn {1 0 0 1}}
}
