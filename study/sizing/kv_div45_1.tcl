# the cell as drawn: its sizes are those of its flops
start source

# The 4/5 dividing by 5 (MC high) from the state 000. Q falls after edges 2 and 7 and
# rises after edges 4 and 9, and five edges make one cycle of Q.
variable divide_by_5 {
.param clk_rise=9 q_rise=2 clk_fall=7 q_fall=2 cycles=5
* point.sp loads qn, which the 4/5 lacks
VQN qn 0 0
}

point "
XDUT clk vdd q vdd 0 kv_div45_1
.ic v(xdut.x1_s)={vdd} v(xdut.x2_s)={vdd} v(xdut.x3_s)={vdd}
$divide_by_5"

# The same 4/5 from the kit's cells, as the 4/5 paper's conventional divider: three
# sg13g2_dfrbp_1 (RESET_B high) and two separate sg13g2_nand2_1. Each NAND gives the
# complement of its flop's literal, so flops 2 and 3 store !Q2 and !Q3 and their Q_N
# give Q2 and Q3. B drives the NAND's nmos next to VSS, as D2 does in the merged flops.
# The state 000 is set on each flop's slave latch, the kit netlist's net5 (which Q
# follows) and net2 (its complement), here under the names Magic gives them.
variable kit_start {
    xdut.xf1.a_1583_191# 0       xdut.xf1.a_1840_334# {{vdd}}
    xdut.xf2.a_1583_191# {{vdd}} xdut.xf2.a_1840_334# 0
    xdut.xf3.a_1583_191# {{vdd}} xdut.xf3.a_1840_334# 0
}

comparison kv_div45_1_kit [list \
    label "3 sg13g2_dfrbp_1 + 2 sg13g2_nand2_1" \
    parts {
        XF1 kit sg13g2_dfrbp_1 {CLK CLK D q2 RESET_B VDD Q q1 Q_N Q VDD VDD VSS VSS}
        XF2 kit sg13g2_dfrbp_1 {CLK CLK D d2_n RESET_B VDD Q q2_n Q_N q2 VDD VDD VSS VSS}
        XF3 kit sg13g2_dfrbp_1 {CLK CLK D d3_n RESET_B VDD Q q3_n Q_N q3 VDD VDD VSS VSS}
        XN2 kit sg13g2_nand2_1 {A Q B q3_n Y d2_n VDD VDD VSS VSS}
        XN3 kit sg13g2_nand2_1 {A q1 B MC Y d3_n VDD VDD VSS VSS}
    } \
    start $kit_start \
    point "
XDUT clk vdd q vdd 0 kv_div45_1_kit
[join [lmap {node level} $kit_start {string cat ".ic v($node)=$level"}] \n]
$divide_by_5"]
