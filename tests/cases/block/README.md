Every file in this folder is made up for tests/sim_block.test and tests/mc_arrival.test.

The patches plant a fault in the hand netlist block/kv_presc64_79.v. The tests apply each to a
copy in their temp folder, never to the netlist itself.

| file | what it is |
|---|---|
| p2_tied.patch | P[2] tied low at the mux mc_mux2, so every P with bit 2 set divides by 4 too few |
| out_stuck.patch | the second retimer stage reads a constant 0, so OUT has no edge |
| out_unknown.patch | the second retimer stage reads r1 through a kit mux with an open input, so OUT is x from P=8 on |
| out_open.patch | the second retimer stage's D is left open, so OUT is z from the start |
| mcreg_falling.patch | the MC register clocked on the falling output edge through a kit inverter (design review DR4 and DR25) |
| events_late_first.txt | two 4/5 cycles in the form tb/mc_arrival_tb.v writes, the first with the later MC change and the smaller setup slack |
| events_late_last.txt | the same two cycles in the other order |
| readme_budget.md | a stand-in for block/README.md with the placeholder budget line `MC arrival budget: 0.350 ns` |
| readme_two_budgets.md | two budget lines |
| readme_garbled.md | a budget line without the space before its unit |
| readme_no_budget.md | the budget in a sentence, not in its line |
| div45_setup_missing.v | the 4/5 model's specify block without the setup line of a falling MC |
| div45_setup_garbled.v | the same block with a setup that is not a number |
