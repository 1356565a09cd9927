Every file in this folder is made up for tests/block_spice.test and stands for no block of
the library. The netlist, DEF and block LEF follow what OpenROAD writes
(`write_verilog -include_pwr_gnd`, `write_def`, `write_abstract_lef`), as seen on a trial
run of OpenROAD on two kit cells and a kavel flop: supplies as ports, fill cells with no
connections, unconnected pins left out, escaped names such as `\x[1] ` in the netlist and
`g2\[0\]` in the DEF.

| file | what it is |
|---|---|
| cells/kv_probe_1.spice, cells/kv_probe_1.lef | a made-up flop (CLK D Q Q_N VDD VSS) with six transistors |
| cells/kv_empty_1.spice, cells/kv_empty_1.lef | a made-up cell with supply pins and no devices |
| cells/kv_probe_2.spice | kv_probe_2, which holds kv_probe_1 and kv_empty_1, and kv_empty_2, which holds only kv_empty_1 |
| kv_probe_block.v | the small block: a kit nand3 and inverter, kv_empty_1, kv_probe_1 with Q_N open, three fill cells, a bus P[1:0] and an escaped net and instance |
| kv_probe_block_body.txt | the netlist that tools/block_spice.tcl must write for kv_probe_block.v, below its title line |
| kv_probe_block_def.txt | the DEF of the small block |
| kv_probe_block.lef | the block's abstract LEF, supplies first |
| def_extra.txt | the DEF with one more inverter, g3 |
| def_missing.txt | the DEF without the component g1 |
| def_other_cell.txt | the DEF with g1 as sg13g2_nand3b_1 |
| def_no_components.txt | the DEF without its COMPONENTS section |
| def_garbled.txt | the DEF with g1's cell left out |
| def_unknown_cell.txt | the DEF with gap as kv_nocell_1, which no netlist defines |
| unknown_cell.v | kv_probe_block.v with gap as kv_nocell_1 |
| garbled.v | kv_probe_block.v with a connection's closing parenthesis left out |
| open_input.v | kv_probe_block.v with the inverter's input A left out |
