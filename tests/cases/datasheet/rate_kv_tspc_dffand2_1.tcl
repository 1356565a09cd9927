# A stand-in for the rate fixture in tests/datasheet.test; the datasheet reads only its loads.
set fixture {
    cell    kv_tspc_dffand2_1
    nets    {CLK clk D1 vdd D2 qn Q q Q_N qn VDD vdd VSS 0}
    outputs {q qn}
    loads   {0 5e-15}
    start   {xdut.s 0}
    check   toggle
}
