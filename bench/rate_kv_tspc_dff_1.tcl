# fmax: the flop as a divide-by-2 (D from Q_N). fmin: D from a source that changes 100 ps
# after each CLK edge starts, as a 4/5's data does one CLK-to-Q after the edge; the
# divide-by-2 loop turns a leaking node into a ring that stops ngspice.
set fixture {
    cell    kv_tspc_dff_1
    nets    {CLK clk D qn Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s 0}
    check   toggle
    fmin_nets    {CLK clk D d Q q Q_N qn VDD vdd VSS 0}
    fmin_sources {VD d 0 PULSE(0 {vdd} {per/2+100p} {ramp} {ramp} {per-ramp} {2*per})}
}
