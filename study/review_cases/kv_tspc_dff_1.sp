* kv_tspc_dff_1 subcircuit, emitted by study/review_cases/emit.tcl from cells/kv_tspc_dff_1.tcl
* sizes (um): wn_clk 0.70 wp_clk 1.00 wn_read 0.35 wp_read 0.50 wn_hold 0.35 wp_hold 0.50 wn_out 0.50 wp_out 0.80 l 0.13
.subckt kv_tspc_dff_1 CLK D Q Q_N VDD VSS
* stage 1: x = !D while CLK is low
XMP1 a1 D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMP2 x CLK a1 VDD sg13_lv_pmos w=1.00u l=0.13u
XMN1 x D VSS VSS sg13_lv_nmos w=0.35u l=0.13u
* stage 2: y precharged while CLK is low, y = !x after the rising edge
XMP3 y CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMN2 y x b1 VSS sg13_lv_nmos w=0.35u l=0.13u
XMN3 b1 CLK VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* stage 3: s = !y while CLK is high; s holds the state while CLK is low
XMP4 s y VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN4 s y c1 VSS sg13_lv_nmos w=0.35u l=0.13u
XMN5 c1 CLK VSS VSS sg13_lv_nmos w=0.70u l=0.13u
* outputs
XMP5 Q s VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMN6 Q s VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP6 Q_N Q VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XMN7 Q_N Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends
