* kv_probe_1: a made-up flop for tests/block_spice.test
.subckt kv_probe_1 CLK D Q Q_N VDD VSS
XMP1 x D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMN1 x CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP2 Q x VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMN2 Q x VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP3 Q_N Q VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMN3 Q_N Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends kv_probe_1
