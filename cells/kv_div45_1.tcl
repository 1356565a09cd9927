namespace eval ::cell::kv_div45_1 {
    variable name kv_div45_1

    # A composite has no device of its own: its sizes are those of its flops.
    variable sizes {}

    # Ports in the subcircuit's order: name direction use.
    variable ports {
        {CLK input  signal}
        {MC  input  signal}
        {Q   output signal}
        {VDD inout  power}
        {VSS inout  ground}
    }

    # What Liberty and the Verilog model state: a statetable over the three flops' states,
    # read from the X lines below (lib/kavel/compose.tcl). nodes names, for each state, the
    # X line that holds it, the net of the extracted netlist that stores it and that net's
    # level when the state is 1: each flop's s holds the complement of its state. No reset:
    # start is the power-up state, 000, the state 0 of Liberty and the Verilog model's
    # initial value; from any other state the divider enters its cycle by itself.
    variable function {
        kind        statetable
        clocked_on  CLK
        nodes       {IQ1 {X1 x1_s 0} IQ2 {X2 x2_s 0} IQ3 {X3 x3_s 0}}
        start       {0 0 0}
    }

    # The structure, as the 4/5 paper's synchronous divider with its AND gates merged into
    # the flops: D1 = Q2, D2 = !Q1 & !Q3, D3 = Q1 & MC. The complements come from the flops'
    # Q_N, so no inverter sits in the loop. The output is !Q1: high three input cycles and
    # low two with MC = 1, high two and low two with MC = 0. It comes from a stage of its
    # own on flop 1's Q, so that the block's clock pins load that stage and not the loop.
    variable spice {
.subckt kv_div45_1 CLK MC Q VDD VSS
X1 CLK q2 q1 q1n VDD VSS kv_tspc_dff_1
X4 q1 Q VDD VSS kv_div45_1_output
X3 CLK q1 MC q3 q3n VDD VSS kv_tspc_dffand2_1
X2 CLK q1n q3n q2 q2n VDD VSS kv_tspc_dffand2_1
.ends
}
}

# The layout: the cells of the X lines side by side in their order (12 + 5 + 13 + 13 sites),
# wired on Metal2 over them, one track a net, with a Via1 onto each pin. The ports sit on the
# subcells' own pins: CLK on X1's, MC on X3's D2 and Q on X4's Y, each with a landing for a
# router's Via1 that the wiring keeps clear. X4 sits beside X1, so that q1 stays short, and
# X2 after X3, so that q3n joins neighbours and passes no port.
proc ::cell::kv_div45_1::draw {sizes} {
    namespace path ::kavel::draw
    set row [place_row]
    wire_nets $row
    port_on $row CLK 0 input signal
    port_on $row MC 1 input signal
    port_on $row Q 2 output signal
    supply_pins [dict get $row width] 3
    finish [dict get $row width]
}
