# Both searches clock the toggle as it is: it has no data input for a source to drive.
# Each output carries no load, then 8 fF: in the prescaler block's ripple chain a Q_N
# drives the next stage's CLK (5.4 fF) and a Q a multiplexer's select (5.1 fF), with wire.
# The block's routed load must not exceed it.
set fixture {
    cell    kv_tspc_div2_1
    nets    {CLK clk Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 8e-15}
    start   {xdut.s "{vdd}"}
    check   toggle
}
