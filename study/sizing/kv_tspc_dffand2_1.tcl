# the source's sizes, where phase 1 starts
start source

# Clock devices, then read and hold at 0.5 to 1.0 of the best clock width, then the series
# nmos of the AND, then the output inverters. The drawing refuses a clock pmos narrower than
# 0.665 um or wider than 1.055 um, and a read pmos of 1.00 um, so the ratio 1.0 is not
# drawn at a 1.00 um clock pmos.
phase widths {wn_clk wp_clk} c {{0.50 0.70} {0.60 0.85} {0.70 1.00}}
phase ratio {read hold} r {0.5 0.75 1.0}
phase widths {wn_and} a {0.45 0.60 0.70}
phase widths {wn_out wp_out} o {{0.50 0.80} {0.60 1.00} {0.70 1.20}}

# table columns
column {wn/wp clock} wn_clk wp_clk
column {wn/wp read} wn_read wp_read
column {wn and} wn_and
column {wn/wp hold} wn_hold wp_hold
column {wn/wp out} wn_out wp_out

# divide-by-2 of the rate bench: D1 high, D2 from Q_N
point {
XDUT clk vdd qn q qn vdd 0 kv_tspc_dffand2_1
.ic v(xdut.s)=0
}

# The plain flop with the kit's AND gate in front of D, both extracted, in a wrapper with
# the merged flop's ports. B drives the kit gate's nmos next to VSS, as D2 does in the
# merged flop.
comparison kv_tspc_dff_1_and2 {
    label "kv_tspc_dff_1 + sg13g2_and2_1"
    parts {
        XFLOP cell kv_tspc_dff_1 {CLK CLK D and_out Q Q Q_N Q_N VDD VDD VSS VSS}
        XAND kit sg13g2_and2_1 {A D1 B D2 X and_out VDD VDD VSS VSS}
    }
    start {xdut.xflop.s 0}
    point {
XDUT clk vdd qn q qn vdd 0 kv_tspc_dff_1_and2
.ic v(xdut.xflop.s)=0
    }
}
