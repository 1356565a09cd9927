# sizes as first drawn, where phase 1 starts
start {
    wn_clk 0.70 wp_clk 1.00 wn_read 0.35 wp_read 0.50 wn_hold 0.35 wp_hold 0.50
    wn_out 0.50 wp_out 0.80 l 0.13
}

# Clock devices first, with the read and hold devices as drawn then; then read and hold at
# 0.25 to 1.0 of the best clock width; then the output inverters, which sit in the
# divide-by-2 loop and drive the load.
phase widths {wn_clk wp_clk} c {{0.40 0.60} {0.50 0.70} {0.60 0.85} {0.70 1.00} {0.70 1.05} {0.70 1.25}}
phase ratio {read hold} r {0.25 0.5 0.75 1.0}
phase widths {wn_out wp_out} o {{0.50 0.80} {0.60 1.00} {0.70 1.20} {0.70 1.25}}

# table columns
column {wn/wp clock} wn_clk wp_clk
column {wn/wp read} wn_read wp_read
column {wn/wp hold} wn_hold wp_hold
column {wn/wp out} wn_out wp_out

# divide-by-2 of the energy and CLK-to-Q deck
point {
XDUT clk qn q qn vdd 0 kv_tspc_dff_1
.ic v(xdut.s)=0
}
