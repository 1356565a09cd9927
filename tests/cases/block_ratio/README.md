Every file in this folder is made up for tests/block_ratio.test and stands for no run of the
block. The waves are in the form the study's ngspice deck writes (wrdata with wr_singlescale
and wr_vecnames) at 1.2 V: CLK of 1 ns, high from 0.6 ns in each period and sampled every
0.25 ns, and OUT high for 2 ns after each of its rising edges.

| file | what it is |
|---|---|
| ratio_right.txt | OUT rising after CLK edges 1, 5 and 9 (counting from 0), two periods of 4 |
| ratio_short.txt | OUT rising after CLK edges 1, 5 and 8, the second period one edge short |
| ratio_long.txt | OUT rising after CLK edges 1, 6 and 10, the first period one edge long |
| two_edges.txt | OUT rising after CLK edges 1 and 5 only |
| garbled.txt | ratio_right.txt with line 16 short of its v(xdut.mc) field |
| no_start_node.txt | a kv_presc64_79 subcircuit of capacitors on every node the deck names except xret2_s |
