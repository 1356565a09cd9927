The files in kv_tspc_dff_1/ are the flop's results as its sizing study left them in
build/study/sizing/ALTERNATIVE/result.txt, one a file. kv_tspc_dff_1_table.md is the flop's
table in the sizing note, which the study wrote from them. tests/sizing.test builds the
flop's phases and table again from these results and compares.

The other files are made up for tests/sizing.test and stand for no cell: a netlist in the
form Magic's ext2spice writes, a LEF with two macros, limits files with a row missing or
garbled, and ngspice's output of the energy and delay deck (ngspice_point*.txt) with every
figure, with one measurement failed, and with a start on a node the netlist lacks.
