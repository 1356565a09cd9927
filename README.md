# kavel

kavel is a small cell library for IHP SG13G2, written in Tcl. Its purpose is one circuit:
a programmable dual-modulus prescaler (a true-single-phase-clock divide-by-4/5 with merged
AND gates, and the divide-by-64..79 block around it) that sits in ordinary digital rows next
to `sg13g2_stdcell` and runs as fast as the kit's 1.2 V devices (`sg13_lv_nmos`,
`sg13_lv_pmos`) allow.

Each cell comes from one Tcl source, `cells/<cell>.tcl`: its transistor sizes, its
hand-written SPICE subcircuit and the Magic procedure that draws it. Cells are 3.78 um high
on the kit's 0.48 um `CoreSite`, keep rails and pins on Metal1 and carry their own well and
substrate ties under the rails, as the kit's cells do; the row figures are fixed in
`tech/kavel.tcl` and read from the kit's own cells by `tech/kit_figures.py`.

## What exists

| cell | what it is | state |
|---|---|---|
| `kv_tspc_dff_1` | TSPC D flip-flop, positive edge, Q and Q_N, 12 sites | drawn; clean in sign-off's drc, abutment, lvs, pex, lef, original (the CI runs named in `doc/ci_budget.md`) |

Every other cell of the library, the block and the characterised views are not built yet;
each of their checks stands on `signoff/pending` with its reason.

## Tools

- Magic 8.3 with the kit's `ihp-sg13g2.magicrc` (drawing, GDS, LEF)
- ngspice 45 with the kit's PSP models (benches and characterisation, later steps)
- KLayout's Python module, through `$PYTHON_EXE` (reading the kit's cells)
- OpenROAD and OpenSTA (the routed block and its timing, later steps)
- Icarus Verilog (the divider's proof, later steps)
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

    make views    # copies built views into the committed folders (lef/)
    make signoff  # signoff run signoff/kavel.toml
    bash .ci/run  # what CI runs: tools, make test, make cells, signoff, the pending list

Nothing but `make views` writes into a committed folder; everything else writes under
`build/`, which is never committed, nor are GDS, Magic or extraction files.

## Layout of the repository

    cells/        one Tcl source a cell
    lib/kavel/    Tcl package kavel: kit lookup, cell loader, Magic drawing helpers
    tech/         row figures (kavel.tcl) and the script that reads them from the kit
    tools/        Magic entry script, SPICE writer, kit check
    lef/          committed LEF, written by Magic through `make views`
    signoff/      kavel.toml, the locked kavel.limits.toml, and pending
    tests/        tcltest suites and tests/faults/*.patch (planted faults, deliberate test bugs)
    doc/          the project's review table, CI budget, design-review cases
    study/        short simulation studies with their decks
