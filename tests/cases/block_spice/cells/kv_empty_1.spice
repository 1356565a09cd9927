* kv_empty_1: a made-up cell without devices
.subckt kv_empty_1 VDD VSS
.ends kv_empty_1
