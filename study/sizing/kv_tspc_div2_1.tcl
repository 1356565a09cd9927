# the source's sizes, where phase 1 starts
start source

# Clock devices, then read and hold at 0.5 to 1.0 of the best clock width, then the output
# inverters, which drive the load only: stage 1 reads s. The drawing refuses a clock or hold
# pmos wider than 1.01 um.
phase widths {wn_clk wp_clk} c {{0.40 0.60} {0.50 0.70} {0.60 0.85} {0.70 1.00}}
phase ratio {read hold} r {0.5 0.75 1.0}
phase widths {wn_out wp_out} o {{0.50 0.80} {0.60 1.00} {0.70 1.20}}

# table columns
column {wn/wp clock} wn_clk wp_clk
column {wn/wp read} wn_read wp_read
column {wn/wp hold} wn_hold wp_hold
column {wn/wp out} wn_out wp_out

# The deck starts s low, not high as the rate bench does, so that Q changes at the same
# edges as in the flop's deck and the same measurements apply.
point {
XDUT clk q qn vdd 0 kv_tspc_div2_1
.ic v(xdut.s)=0
}
