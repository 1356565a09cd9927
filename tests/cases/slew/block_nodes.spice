* kavel test case for bench/slew_block.tcl: the extracted block's subcircuit line and every
* node that the ratio deck names, with no devices.
.subckt kv_presc64_79 CLK EN OUT P[0] P[1] P[2] P[3] VDD VSS
Xnodes xdiv45_x1_s xdiv45_x2_s xdiv45_x3_s xcnt1_s xcnt2_s xcnt3_s xcnt4_s xmcreg_s xret1_s xret2_s xcnt1_y xcnt2_y xcnt3_y xcnt4_y xmcreg_y xret1_y mc nodes
.ends
