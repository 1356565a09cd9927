# Both searches run the divider as it is, MC from its pattern's source. MC takes 1, 1, 0, 0
# over the edges at which its level decides a count of 5 or 4, so the cycles run 5, 5, 4, 4
# and every transition of the cycle occurs. The 22 edges hold the first deciding edge and
# the whole pattern after it. Q carries no load, then 32 fF: the clock pins and wire that
# the prescaler block hangs on it, which its routed load must not exceed.
set fixture {
    cell    kv_div45_1
    nets    {CLK clk MC mc Q q VDD vdd VSS 0}
    outputs {q}
    loads   {0 32e-15}
    edges   22
    pattern {MC {1 1 0 0}}
}
