# A stand-in for the cell source in tests/datasheet.test, with the ports and function of the
# merged-AND flop; the datasheet reads only those.
namespace eval ::cell::kv_tspc_dffand2_1 {
    variable name kv_tspc_dffand2_1

    variable sizes {
        wn_clk  0.70   wp_clk  1.00
        wn_and  0.70   wp_read 0.75
        wn_read 0.525
        wn_hold 0.525  wp_hold 0.75
        wn_out  0.70   wp_out  1.20
        l       0.13
    }

    variable ports {
        {CLK input  signal}
        {D1  input  signal}
        {D2  input  signal}
        {Q   output signal}
        {Q_N output signal}
        {VDD inout  power}
        {VSS inout  ground}
    }

    variable function {
        kind        ff
        clocked_on  CLK
        next_state  "D1&D2"
        outputs     {Q IQ Q_N IQN}
    }

    variable spice {
.subckt kv_tspc_dffand2_1 CLK D1 D2 Q Q_N VDD VSS
* stage 1: x = !(D1 & D2) while CLK is low
XMP1 a1 D1 VDD VDD sg13_lv_pmos w=${wp_read}u l=${l}u
XMP2 a1 D2 VDD VDD sg13_lv_pmos w=${wp_read}u l=${l}u
XMP3 x CLK a1 VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN1 x D1 e1 VSS sg13_lv_nmos w=${wn_and}u l=${l}u
XMN2 e1 D2 VSS VSS sg13_lv_nmos w=${wn_and}u l=${l}u
* stage 2: y precharged while CLK is low, y = !x after the rising edge
XMP4 y CLK VDD VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN3 y x b1 VSS sg13_lv_nmos w=${wn_read}u l=${l}u
XMN4 b1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* stage 3: s = !y while CLK is high
XMP5 s y VDD VDD sg13_lv_pmos w=${wp_hold}u l=${l}u
XMN5 s y c1 VSS sg13_lv_nmos w=${wn_hold}u l=${l}u
XMN6 c1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* outputs
XMP6 Q s VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN7 Q s VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
XMP7 Q_N Q VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN8 Q_N Q VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
.ends
}
}
