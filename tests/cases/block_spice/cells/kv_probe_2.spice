* kv_probe_2 holds kv_probe_1 and so has devices; kv_empty_2 holds only kv_empty_1
.subckt kv_probe_2 CLK D Q VDD VSS
X1 VDD VSS kv_empty_1
X2 CLK D Q qn VDD VSS kv_probe_1
.ends kv_probe_2
.subckt kv_empty_2 VDD VSS
X1 VDD VSS kv_empty_1
.ends kv_empty_2
