kv_div45_1_before.lef is lef/kv_div45_1.lef as committed at ffed219, before the cells were
drawn for the router.

Every other file in this folder is made up for tests/route_cells.test and stands for no
cell of the library. kv_probe_1.lef is a small cell with one input, one output and internal
Metal2, and kv_probe_1_cuts.txt gives its two Via1 cuts (the test writes them to a GDS, the
second in a subcell). The other LEFs are kv_probe_1 with one change each:

| file | change |
|---|---|
| kv_probe_1_cut_open.lef | the Metal1 obstruction over the second cut is left out |
| landing_0205.lef, landing_0210.lef | pin A is exactly one Via1 Metal1 pad, with Metal2 obstructions 0.205 um and 0.210 um from its best Via1 Metal2 pads |
| edge_0425.lef, edge_0430.lef | Metal2 obstructions 0.425 um and 0.430 um from the bottom and top edges |
| pin_metal2.lef, pin_gatpoly.lef | pin A lists a Metal2 or a GatPoly shape |
| garbled.lef | a RECT of pin A has three numbers |

openroad_pin_access.txt, drc_two.rpt and the result_*.txt files are written in the form of
the OpenROAD log, the detailed router's DRC report and route_cell.tcl's result file.
