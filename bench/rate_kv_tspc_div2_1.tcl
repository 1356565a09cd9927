# Both searches clock the toggle as it is: it has no data input for a source to drive.
set fixture {
    cell    kv_tspc_div2_1
    nets    {CLK clk Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s "{vdd}"}
    check   toggle
}
