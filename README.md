# kavel

kavel is a small cell library for IHP SG13G2, written in Tcl. Its purpose is one circuit:
a programmable dual-modulus prescaler (a true-single-phase-clock divide-by-4/5 with merged
AND gates, and the divide-by-64..79 block around it) that sits in ordinary digital rows next
to `sg13g2_stdcell` and runs as fast as the kit's 1.2 V devices (`sg13_lv_nmos`,
`sg13_lv_pmos`) allow.

Each cell comes from one Tcl source, `cells/<cell>.tcl`: its transistor sizes, its
hand-written SPICE subcircuit and the Magic procedure that draws it. The 4/5 is a composite:
its subcircuit holds only X lines of three flops and of its output stage, which its drawing
places as Magic subcells and wires on Metal2, and from which its state machine, Liberty
statetable and Verilog model are read (`lib/kavel/compose.tcl`). The output stage is a
part, `cells/parts/kv_div45_1_output.tcl`: a small cell that only a composite places, with
no Liberty, LEF view or sign-off entry of its own. Cells are 3.78 um high
on the kit's 0.48 um `CoreSite`, keep rails and pins on Metal1 and carry their own well and
substrate ties under the rails, as the kit's cells do; the row figures are fixed in
`tech/kavel.tcl` and read from the kit's own cells by `tech/kit_figures.py`.

## What exists

| cell | what it is | state |
|---|---|---|
| `kv_tspc_dff_1` | TSPC D flip-flop, positive edge, Q and Q_N, 12 sites, sized as *kavel: sizing* states | through every check of its own: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt and its spec rows (fmax 3.320 GHz and fmin 0.221 MHz at the slow corner, hot, extracted; right at its `min_period` at both corners) |
| `kv_tspc_dffand2_1` | TSPC flop whose first stage takes D1 AND D2 (the 4/5 paper's merged-AND flip-flop), Q and Q_N, 13 sites | through every check of its own (fmax 3.144 GHz, fmin 0.192 MHz; right at its `min_period`); the planted D1/CLK swap is caught by `logic` |
| `kv_tspc_div2_1` | TSPC toggle cell (divide-by-2) with Q and Q_N, no reset (its storage node starts high), 11 sites | through every check of its own (fmax 3.109 GHz with 8 fF on each output, the load of the block's ripple chain, under the 5 GHz stretch aim; 3.636 GHz with 5 fF before; fmin at the search's floor, 0.1 MHz; right at its `min_period`) |
| `kv_div45_1` | synchronous divide-by-4/5: one `kv_tspc_dff_1` and two `kv_tspc_dffand2_1` placed as subcells with an output stage of its own on flop 1's Q (the part `kv_div45_1_output`, a three-finger inverter for the block's clock pins), wired on Metal2, MC=1 divides by 5, no reset (it enters its cycle from any state), 43 sites | through every check of its own (fmax 2.687 GHz with MC toggling and 32 fF on Q, over the 2 GHz row and under the 4 GHz stretch aim; 4.128 GHz at the typical corner, under the 6 GHz stretch aim; fmin 0.206 MHz; right at its `min_period`); `make sim-div45` divides by 5 and 4 in Icarus, and the planted MC inversion prints "wrong ratio" |

All four pass `make route-cells`: OpenROAD routes every signal pin from both sides in 14
rows with the platform's router settings and the kit's vias, with no violation.

The first block, `kv_presc64_79` (divide by 64 + P, `block/`), is built from these four and
kit gates. OpenROAD places and routes it on every CI run (`make block`), and its routed
netlist divides by every ratio from 64 to 79 in Icarus from each of 16 start states
(`make sim-block`). Its ports, roles, timing budget and routed loads are in
`block/README.md`. Signoff's `routed` check passes for the four drawn cells, and the block
passes drc, lvs, pex, lef and original as a cell of its own; its `logic` stays pending.

Each cell has a one-page datasheet in `doc/datasheets/`.

These results come from the signoff run on commit 3a0d821. Every item that failed in it
stands on the pending list. Every other cell of the library
and the block's ratio bench are not built yet; each of their checks stands on
`signoff/pending` with its reason.

## Tools

- Magic 8.3 with the kit's `ihp-sg13g2.magicrc` (drawing, GDS, LEF)
- ngspice 45 with the kit's PSP models (benches and characterisation)
- KLayout's Python module, through `$PYTHON_EXE` (reading the kit's cells)
- OpenROAD (`make route-cells`, `make block`) and OpenSTA (the block's timing)
- Icarus Verilog (the Verilog models' tests, the 4/5's proof `make sim-div45`, the block's
  `make sim-block`)
- `tclsh` 8.6 with tcltest and tcllib
- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict:
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is on
  `signoff/pending`, which lists every check of every cell not built yet.

`PDK_ROOT` names the folder that holds `ihp-sg13g2`; unset or empty, it defaults to this
machine's kit folder, `/opt/pdk`. A `PDK_ROOT` without the kit stops the build with the
path it looked at; no other kit is ever used in its place.

## Commands

    make          # builds every view of every cell that exists into build/
    make test     # the tcltest suites (tests/all.tcl); exits non-zero on any failure

and further:

    make route-cells   each row cell between kit cells in a small OpenROAD design: every
                       signal pin routed from both sides with the platform's router settings
                       and the kit's vias, the LEF's pin and Metal2 rules, and every Via1 cut
                       of the GDS under the LEF's Metal1 and Metal2 (build/route_cells/)
    make block         the 64..79 prescaler placed and routed by OpenROAD (block/pnr.tcl),
                       its GDS merged by KLayout, its SPICE netlist from final.v checked
                       against the DEF, OpenSTA at both corners with the routed-load check
                       (build/block/)
    make sim-block     Icarus runs the routed netlist from every start state through all 16
                       P; any miss prints "wrong ratio"
    make extract       signoff extract of every drawn cell (build/extracted/)
    make lib           characterises the extracted cells at both corners (build/views/liberty/)
    make verilog       Verilog models from the committed Liberty, and the 4/5's from its X
                       lines (build/views/verilog/)
    make sim-div45     Icarus runs the 4/5's model: MC=1 must divide by 5 (Q high three CLK
                       cycles, low two) and MC=0 by 4; any other run prints "wrong ratio"
    make datasheets SIGNOFF_RUN="signoff run on commit ..."
                       one page a cell with its layout picture (build/views/doc/)
    make views         copies LEF, Liberty, Verilog and datasheets into the committed folders
                       and regenerates the planted min_period fault
    make signoff       signoff run signoff/kavel.toml
    make study-sizing  the sizing studies of the drawn cells (long; rewrites their tables in
                       doc/sizing.md)
    bash .ci/run       what CI runs: tools, make test, make cells route-cells block sim-block
                       extract lib verilog, a check that no tracked file changed, signoff,
                       the pending list

## Rate benches

Each clocked cell has a rate bench, `rate_CELL`, that signoff runs on the extracted netlist
at the slow corner, hot (`bench/rate.tcl` with the cell's fixture `bench/rate_CELL.tcl`, on
the procedures of `lib/kavel/rate.tcl`). It clocks the cell with 20 ps edges for ten
cycles (a fixture may set another count) and judges all but the first two, with no load and
with the datasheet load of 5 fF on each output (the toggle: 8 fF, the 4/5: 32 fF, below). The clock is a PWL
source with each ramp in four straight pieces, so that ngspice takes time points inside
every edge at any rate. A step passes when every output, from its first instant inside its
20%/80% band
after an active edge, stays inside that band until it is strobed 1 ps before the next edge,
and the levels are the ones the cell must give. The fmin search also requires each output
to be in its band at the falling CLK edge. fmax is bisected from 1 to 10 GHz in eight steps
and fmin on a log scale from the 0.1 MHz floor to 10 MHz in six. A search whose ends do not
bracket its limit prints no figure, and so does a rate between the two limits (eight on a
log grid) that fails.

The flop is run as a divide-by-2 (D from Q_N) for fmax. For fmin its D comes from a source
that changes 100 ps after each edge, because the divide-by-2 loop made ngspice stop with
"timestep too small" once a leaking node flipped the flop.

The 4/5 (`bench/rate_kv_div45_1.tcl`) starts in its power-up state 000, set by `.ic` lines on
its flops' storage nodes, and runs 22 edges. MC changes half a clock period before each
deciding edge (the edge at which MC's level sets a cycle of 5 or 4), by the pattern 1, 1, 0,
0, so the cycles run 5, 5, 4, 4 and every transition of the cycle occurs, and MC's setup is
exercised at the rate under test. The level Q must show after each edge is computed from
the cell's state machine, read from its X lines; edges 3 to 22 are judged. Q is loaded with
no load and with 32 fF, the tables' last load, which stands for the clock pins and wire of
the prescaler block; the block's routed load on Q must not exceed it.

A second bench, `period_CELL` (`bench/period.tcl`), reads the cell's `min_period` from the
committed Liberty of the corner it runs at and clocks the cell at exactly that period with
the same strobes, cycles and loads. signoff runs it at both corners.

A third bench, `slew_CELL` (`bench/slew.tcl`), holds CLK's `max_transition` on fast
transistors, where a TSPC cell stops at the lowest CLK slew. It reads the figure from both
committed Liberty files and runs the characteriser's slew-limit step (below) at that slew
with ff transistors at 1.2 V 125 C, 1.2 V 25 C and 1.08 V 125 C. `slew_kv_presc64_79`
(`bench/slew_block.tcl`) drives the extracted block's CLK port at the lowest
`max_transition` of the cells on it, at ff 1.2 V 125 C and 250 MHz with P = 0 and 5 fF on
OUT, and requires every counted output period to be 64 input periods. Both print
`right_at_max_transition`. The locked corners hold no fast transistors, so signoff starts
each of them once, on a row of the typical corner, and the bench sets its own corners.

## Characterisation

`make lib` runs the project's own characteriser (`lib/char`, driven by `tools/char.tcl`) on
the extracted netlists, with a pool of `nproc` ngspice jobs. Its definitions, axes and
costs are in *kavel: characterisation*. CLK's `max_transition` comes from slew-limit runs
at twelve corners (typical, slow and fast transistors at 1.08 V and 1.2 V, 25 C and 125 C),
the same in both files. The Liberty follows the
kit's conventions (ns, pF, 50% delays, 20%-80% slews, straight-ramp inputs), and the Verilog
models take their `specify` delays, setup and hold from the committed typical Liberty. With
specify delays, the first rising CLK edge must come after the flops' CLK-to-Q path delays:
an earlier edge leaves the reset-less 4/5 unknown, and the unknown never leaves its loop.

Nothing but `make views` writes into a committed folder; everything else writes under
`build/`, which is never committed, nor are GDS, Magic or extraction files.

## Layout of the repository

    cells/        one Tcl source a cell; cells/parts/ the parts that composites place
    lib/kavel/    Tcl package kavel: kit lookup, cell loader, the composite's state machine,
                  Magic drawing helpers, rate bench procedures, Liberty reader
    lib/char/     Tcl package kavel::char: the characteriser
    tech/         row figures (kavel.tcl) and the script that reads them from the kit
    tools/        Magic entry script, SPICE writer, kit check, characteriser driver, Verilog
                  and datasheet writers, KLayout picture and merge scripts, fault patch
                  writer, the block's SPICE writer and MC arrival check, tools/sta/ (the
                  block's OpenSTA script)
    bench/        rate and period benches: the commands and one fixture a cell
    block/        the 64..79 prescaler: hand-written netlist, OpenROAD script, power grid
    tb/           the Icarus benches of the 4/5's model and of the block
    lef/ liberty/ verilog/
                  committed views, written through `make views`
    signoff/      kavel.toml, the locked kavel.limits.toml, and pending
    tests/        tcltest suites, tests/faults/*.patch (planted faults, deliberate test bugs),
                  tests/cases/ (inputs the tests use)
    doc/          the review table, CI budget, sizing study, characterisation, datasheets
    study/        simulation studies with their decks (review cases, sizing, the extracted
                  block's ratio run)
