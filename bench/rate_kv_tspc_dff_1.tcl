# fmax: the flop as a divide-by-2 (D from Q_N). fmin: D from a source that changes 100 ps
# after each CLK edge starts, as a 4/5's data does one CLK-to-Q after the edge; the
# divide-by-2 loop turns a leaking node into a ring that stops ngspice. Slow CLK edges: the
# divide-by-2, then D from a source that changes a quarter period after a CLK edge starts in
# the cycle 0, 1, 1, 0. Storing a 0 again, Q rises out of its band at a lower CLK slew than
# any edge of the divide-by-2.
set fixture {
    cell    kv_tspc_dff_1
    nets    {CLK clk D qn Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s 0}
    check   toggle
    fmin_nets    {CLK clk D d Q q Q_N qn VDD vdd VSS 0}
    fmin_sources {VD d 0 PULSE(0 {vdd} {per/2+100p} {ramp} {ramp} {per-ramp} {2*per})}
    slow_nets    {CLK clk D d Q q Q_N qn VDD vdd VSS 0}
    slow_sources {VD d 0 PULSE(0 {vdd} {per*3/4} 33.3p 33.3p {2*per-33.3p} {4*per})}
    slow_levels  {q {0 1 1 0} qn {1 0 0 1}}
}
