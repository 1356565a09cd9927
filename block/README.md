# kv_presc64_79: the 64..79 prescaler

The block divides its input clock by 64 + P. The 4/5 (`kv_div45_1`) runs on CLK, and four
divide-by-2 stages ripple on its output and count its cycles. A mode-control term from kit
gates, registered on the 4/5's rising output edge, makes P of every 16 cycles of the 4/5
count 5 instead of 4. The last counter stage is retimed to CLK in two steps. The block has
no reset and no clock tree. The netlist is written by hand (`block/kv_presc64_79.v`) and
placed and routed by OpenROAD (`make block`).

## Ports

| port | direction | meaning |
|---|---|---|
| CLK | input | input clock, straight into the 4/5 and the second retimer stage (no clock tree) |
| P[3:0] | input | program: ratio = 64 + P |
| EN | input | low forces MC low, so the ratio is 64 |
| OUT | output | the divided clock, retimed to CLK |
| VDD, VSS | supply | |

## Roles

| instance | cell | role |
|---|---|---|
| div45 | kv_div45_1 | the 4/5 core on CLK; its Q (!Q1) rises on the edge into state 001 or 000 |
| cnt1..cnt4 | kv_tspc_div2_1 | ripple counter on the 4/5's output; each stage is clocked by the Q_N of the one before, so it counts up |
| mc_and, mc_mux3, mc_mux2, mc_mux1 | sg13g2_and2_1, sg13g2_mux2_1 | the mode-control term MC = P3.!Q1 + P2.Q1.!Q2 + P1.Q1.Q2.!Q3 + P0.Q1.Q2.Q3.!Q4, as a chain of multiplexers with one select per counter stage |
| mcreg | kv_tspc_dffand2_1 | registers the term AND EN on the 4/5's rising output edge and drives the 4/5's MC |
| ret1 | kv_tspc_dff_1 | on the 4/5's output, captures Q4 |
| ret2 | kv_tspc_dff_1 | on CLK, retimes ret1's output to OUT |

## Timing

Signoff does not time the block, so we time it with OpenSTA. `tools/sta/block.tcl` reads
the kavel and kit Liberty of one corner, the routed netlist and the SPEF that OpenROAD
extracts, and writes `build/block/sta/<corner>.txt`. It is run once per corner:

    BLOCK_CORNER=typ_1p20V_25C sta -no_init -no_splash -exit tools/sta/block.tcl
    BLOCK_CORNER=slow_1p08V_125C sta -no_init -no_splash -exit tools/sta/block.tcl

CLK is driven with a 20 ps edge (20-80 %), as in the rate benches. The 4/5's output edges
come 4 or 5 input periods apart and the counter stages are clocked by data nets, so one
generated clock cannot describe the block. We time it path by path instead: the script sums
OpenSTA's arc delays (dmp_ceff_elmore on the SPEF) along each path and compares the sum
with a budget counted in input periods (T) from the 4/5's state cycle. The run fails when a
budget is missed at the binding rate (2.5 GHz typical, 1.5 GHz slow). Figures at the 4/5's
fmax (4.127 GHz typical, 2.687 GHz slow, from its CLK min_period) are reported, not judged.
`tests/block_sta.test` checks the MC window terms with no wire against the Liberty tables
interpolated by hand.

Every figure below comes from these two runs (OpenSTA 3.1.0) in `make block` of the CI run
on commit 269c618. Times are in ns unless given in T.

### MC window

MC is registered on the rising edge of the 4/5's output, the edge into state 001 (MC=1) or
000 (MC=0). The 4/5 samples MC at the edge that leaves state 110, 3 input periods later with
MC=0 and 4 with MC=1. So MC must arrive within 3 T:

    4/5 CLK-to-Q + register CLK-to-Q (each at its routed load) + 4/5 MC setup <= 3 T

| term | typical | slow |
|---|---|---|
| 4/5 CLK-to-Q (Q rising) | 0.1792 | 0.2834 |
| register CLK-to-Q, MC rising / falling | 0.0822 / 0.1140 | 0.1331 / 0.1851 |
| wires q45 and mc | 0.0015 | 0.0015 |
| 4/5 MC setup, MC rising / falling | 0.0647 / 0.0810 | 0.1010 / 0.1305 |
| sum, MC falling (the worse) | 0.3757 | 0.6004 |
| sum at the binding rate | 0.939 T | 0.901 T |
| sum at the 4/5's fmax | 1.551 T | 1.613 T |

The capture edge itself also samples MC (it leaves 101 with MC=1 and 100 with MC=0), so the
new MC must come after the 4/5's MC hold. It comes 0.233 ns (typical) and 0.377 ns (slow)
after the hold ends.

MC arrival budget: 0.293 ns

This is the typical-corner sum of the 4/5's CLK-to-Q and the register's CLK-to-Q at their
routed loads, with MC falling (the slower). The typical corner is used because the Icarus
models carry the typical Liberty's delays. The wires (0.0015 ns) are left out because the
models have none.

### Retimer

ret2, clocked by CLK, sees its D change one 4/5 CLK-to-Q plus one ret1 CLK-to-Q (and the
wires) after a CLK edge. The change must stay clear of the setup-hold window of every later
edge.

| | typical | slow |
|---|---|---|
| D change after the CLK edge, rising / falling | 0.2624 / 0.2928 | 0.4167 / 0.4661 |
| ret2 setup, D rising / falling | 0.0389 / 0.0620 | 0.0656 / 0.1015 |
| ret2 hold, D rising / falling | 0.0289 / -0.0377 | 0.0403 / -0.0614 |
| change at the binding rate | 0.656 / 0.732 T | 0.625 / 0.699 T |
| setup and hold margin at the binding rate | 0.045, 0.233 | 0.099, 0.376 |
| change at the 4/5's fmax | 1.083 / 1.209 T | 1.120 / 1.252 T |
| setup and hold margin at the 4/5's fmax | 0.130, -0.009 | 0.177, 0.004 |
| input rates with the change inside the window | 2.819-3.025 and 3.320-4.127 GHz | 1.762-1.896 and 2.073-2.656 GHz |

Both binding rates lie below the first band. Inside a band ret2 can capture either value or
go metastable, so an OUT edge can move by one input period. The typical band reaches the 4/5's
fmax. A noise-free simulation cannot show these bands.

### Counter ripple and MC term

The counter and the MC term settle from one rising output edge of the 4/5 to the next, one
whole cycle of the 4/5 (4 T at the shortest). Each figure is the latest arrival plus the
setup of the flop that captures it.

| endpoint | typical | at 2.5 GHz | at 4.127 GHz | slow | at 1.5 GHz | at 2.687 GHz |
|---|---|---|---|---|---|---|
| mcreg/D1, through cnt1..cnt4, mc_and, mc_mux3..mc_mux1 | 1.1485 | 2.871 T | 4.740 T | 1.8502 | 2.775 T | 4.971 T |
| ret1/D, through cnt1..cnt4 | 0.7046 | 1.761 T | 2.908 T | 1.1405 | 1.711 T | 3.064 T |

The MC term misses 4 T at the 4/5's fmax. It fits up to 3.48 GHz typical and 2.16 GHz slow
(4 T over its figure), both above the first retimer band. That path is the topological worst. Note that cnt4
toggles only as cnt3 falls, which switches mc_mux3 to P1, so the counter's states may never
sensitise it. We have not timed the sensitised paths. The hold margins at the same edge are
0.184 ns (mcreg/D1) and 0.593 ns (ret1/D) typical, 0.295 ns and 0.955 ns slow.

### CLK slew

The block needs a CLK slew of at most 0.269 ns at the CLK port, the lowest CLK
max_transition of the cells on it (ret2's `kv_tspc_dff_1`; the 4/5's is 0.306 ns, both from
`make block` on commit 3a0d821). Both
Liberty files state these limits alike. They hold with typical, slow and fast transistors at
1.08 V and 1.2 V, 25 C and 125 C, and fast transistors at 1.2 V and 125 C set them. The bench
`slew_kv_presc64_79` runs the extracted block with this slew there at 250 MHz. Every kavel
CLK pin inside the block must also stay within its own max_transition: the timing report
lists each pin's slew against it and fails the run on any excess. The minimum pulse width
grows with the slew, so at the binding rates the pulses fit half a period only up to a slew
of 0.118 ns typical and 0.190 ns slow at the CLK port. The MC window and the retimer budget
above hold for a 20 ps edge.

### Lowest input rate

Each stage's clock is the input divided by 5 (at the most) at the 4/5 and by 2 more per
counter stage: 1 for div45 and ret2, 5 for mcreg, ret1 and cnt1, 10, 20 and 40 for cnt2,
cnt3 and cnt4. With the slow Liberty's fmin (div45 0.206 MHz, dff 0.221 MHz, dffand2
0.192 MHz, div2 0.1 MHz), cnt4 sets the lowest input rate at 4 MHz. The div2's fmin is the
rate bench's floor, so 4 MHz is an upper bound and the block may work lower. This holds at
the slow corner. With fast transistors, hot, the 4/5 and the toggle fail at the rates that a
4 MHz input gives them, so the block's lowest input rate there is higher and is not stated.
The 4/5's output is high for 3 of 5 input periods, which this estimate does not account for.

## Routed loads

Every kavel output's routed load (pin capacitance plus SPEF wire) must not exceed the
largest load of its cell's rate bench (design review DR22). `tools/sta/block.tcl` fails the
run on any excess, on a missing or unreadable SPEF or bench file, and on a net the SPEF
leaves without parasitics.

| pin | typical (fF) | slow (fF) | bench (fF) |
|---|---|---|---|
| div45/Q | 17.846 | 17.245 | 32 |
| cnt1/Q | 6.828 | 6.420 | 8 |
| cnt1/Q_N | 5.807 | 5.588 | 8 |
| cnt2/Q | 7.067 | 6.658 | 8 |
| cnt2/Q_N | 6.080 | 5.860 | 8 |
| cnt3/Q | 6.755 | 6.346 | 8 |
| cnt3/Q_N | 6.459 | 6.239 | 8 |
| cnt4/Q | 3.830 | 3.752 | 8 |
| cnt4/Q_N | 3.339 | 3.162 | 8 |
| mcreg/Q | 2.724 | 2.630 | 5 |
| ret1/Q | 2.344 | 2.266 | 5 |
| ret2/Q | 2.681 | 2.681 | 5 |

The Q_N of mcreg, ret1 and ret2 are unconnected. The load of ret2/Q holds only the wire to
the OUT pin, so whatever OUT drives outside the block must fit in the rest of 5 fF.

## Gate-level proof

`make sim-block` runs Icarus on the routed netlist with the kit's and kavel's Verilog models,
at an input period of 0.4 ns (the typical binding rate, whose Liberty the models' delays
come from). The flops have no reset, so the testbench (`tb/presc_tb.v`) restarts the block
from 16 start states: all 0, all 1, each of the seven other states of the 4/5, and each
other flop alone at 1 (`tb/presc_start.vh`). From each start P steps through all 16 settings; after one
settling output period the ratio is counted over four output periods. Any ratio other than
64 + P prints "wrong ratio", and an X or Z on OUT, or no OUT edge within a fixed count of
input periods, fails the run.

Icarus ignores `$setuphold`, so the proof shows function with Liberty delays, not margin. The
margin is the timing above. In the extracted block the start also needs y low in the stages
whose clock starts high (cnt1 to cnt4, mcreg, ret1), or the counter starts at 1111.
