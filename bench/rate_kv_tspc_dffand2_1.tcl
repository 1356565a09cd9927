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
