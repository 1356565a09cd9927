# A stand-in for the cell source in tests/datasheet.test, with the ports and function of the
# toggle cell; the datasheet reads only those.
namespace eval ::cell::kv_tspc_div2_1 {
    variable name kv_tspc_div2_1

    variable sizes {
        wn_clk  0.70   wp_clk  1.00
        wn_read 0.525  wp_read 0.75
        wn_hold 0.525  wp_hold 0.75
        wn_out  0.70   wp_out  1.20
        l       0.13
    }

    variable ports {
        {CLK input  signal}
        {Q   output signal}
        {Q_N output signal}
        {VDD inout  power}
        {VSS inout  ground}
    }

    # s high holds Q low, the state 0
    variable function {
        kind        ff
        clocked_on  CLK
        next_state  IQN
        outputs     {Q IQ Q_N IQN}
        start       {s 1}
    }

    variable spice {
.subckt kv_tspc_div2_1 CLK Q Q_N VDD VSS
* stage 1: x = !Q_N while CLK is low
XMP1 a1 Q_N VDD VDD sg13_lv_pmos w=${wp_read}u l=${l}u
XMP2 x CLK a1 VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN1 x Q_N VSS VSS sg13_lv_nmos w=${wn_read}u l=${l}u
* stage 2: y precharged while CLK is low, y = !x after the rising edge
XMP3 y CLK VDD VDD sg13_lv_pmos w=${wp_clk}u l=${l}u
XMN2 y x b1 VSS sg13_lv_nmos w=${wn_read}u l=${l}u
XMN3 b1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* stage 3: s = !y while CLK is high
XMP4 s y VDD VDD sg13_lv_pmos w=${wp_hold}u l=${l}u
XMN4 s y c1 VSS sg13_lv_nmos w=${wn_hold}u l=${l}u
XMN5 c1 CLK VSS VSS sg13_lv_nmos w=${wn_clk}u l=${l}u
* outputs
XMP5 Q s VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN6 Q s VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
XMP6 Q_N Q VDD VDD sg13_lv_pmos w=${wp_out}u l=${l}u
XMN7 Q_N Q VSS VSS sg13_lv_nmos w=${wn_out}u l=${l}u
.ends
}
}
