Every file in this folder is made up for tests/block_pnr.test and stands for no cell or
block of the library. The DEF cases end in .def.txt, because .gitignore keeps *.def out of
the repository; the test copies each to a .def name, which KLayout's reader needs.

| file | what it is |
|---|---|
| kv_probe_1.lef | a copy of tests/cases/route_cells/kv_probe_1.lef, the macro that the DEF cases place |
| probe.def.txt | a routed block kv_probe_block: kv_probe_1 between two kit fill cells, pins A and Y on Metal2 |
| probe_cut.def.txt | probe.def.txt cut off after its COMPONENTS |
| probe_miscount.def.txt | probe.def.txt with COMPONENTS counting 4 entries of 3 |
| probe_unplaced_pin.def.txt | probe.def.txt with pin Y given a shape but no place |
| result_clean.txt | block/pnr.tcl's result file of a clean block |
| result_drc_1.txt, result_antenna_1.txt | one detailed-route violation, one antenna violation |
| result_unrouted.txt | one unrouted net (q45) |
| result_generated_via.txt | one via that is not in the tech LEF (Via1_gen_probe) |
| result_garbled.txt | a line that is no count and no listed name |
| result_no_end.txt | no end line |
| result_no_antenna.txt | no antenna count |
| result_no_number.txt | the antenna count without its number |
| result_miscount.txt | two unrouted nets counted, one listed |
