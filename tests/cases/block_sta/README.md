kv_presc64_79.v is a copy of block/kv_presc64_79.v (commit a3df409, working tree), so that
the loads and delays the tests expect do not move when the block's netlist changes.
tests/block_sta.test writes its SPEF files and bench folders from it in a temp folder.

garbled_spef.txt is made up for tests/block_sta.test: a SPEF of the net q45 whose *CAP line
has a fourth field.
