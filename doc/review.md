# kavel: the project's review table

One row for each finding of the design review of the plan (DR1..DR12), naming the test or
run that shows its fix and the result so far. "Not built yet" means the step of the plan's
order of work that holds the fix has not been reached; the checks it guards stand on
`signoff/pending`. The second review's cases are in `doc/design_review.rst`.

| id | finding, in short | shown by | result so far |
|---|---|---|---|
| DR1 | block ratio bench too slow for CI | measured seconds of `presc_ratios` on a 2-core run (plan, step 8) | not built yet |
| DR2 | `[[rebuilt]]` on Liberty, and make writing into committed folders | `tests/make.test`: `make -n cells` in a clean copy starts no ngspice; `make cells` there leaves every tracked file unchanged and writes only under build/; only `make views` copies into lef/; `[[rebuilt]]` names LEF only | passes (`make test`, see `doc/ci_budget.md` for the run); the Liberty re-run and checksum tests of step 3: not built yet |
| DR3 | rate benches void on a failed measure, print their floor, run for hours | bench tests at a failing rate, a passing rate, and an unbracketed search (plan, step 2) | not built yet |
| DR4 | MC registered on the wrong 4/5 edge; MC held constant in the bench | 4/5 rate bench with MC toggling (step 5); tcltest on MC's arrival phase for all 16 P (step 6) | not built yet |
| DR5 | locked `routed` pending rows that never match | `signoff run signoff/kavel.toml` ends SIGNOFF OPEN with the locked rows (`kavel:routed:run` and `kavel:routed:*CELL*` for undrawn cells); `signoff lock` passes | the CI run of this step ends OPEN with no unlisted failure; the routed rows are judged for real only from step 6 |
| DR6 | complements for the 4/5 without inverters in its loop | `kv_tspc_dff_1` offers Q and Q_N (ports checked against its subcircuit by the loader, `tests/loader.test`); the enumeration test over all 8 start states (step 5) | Q_N exists; the enumeration test: not built yet |
| DR7 | MC fault invisible to Icarus | signoff `faults` item `div45_mc_inverted` caught (step 5) | not built yet; on `signoff/pending` |
| DR8 | the block as a signoff cell has no views | tcltest comparing the block SPICE with the DEF's COMPONENTS; `signoff extract ... kv_presc64_79` (step 8) | not built yet; `signoff/kavel.toml` already lists the block's paths under build/block |
| DR9 | sizing study after characterisation | `doc/sizing.md` naming its run (step 2) before any characterisation (step 3) | not built yet; the cell's sizes sit in one dict so that the study can pass others |
| DR10 | R7c search too long | `doc/presc_rate.md` naming its runs (step 8) | not built yet |
| DR11 | `runAllTests` returns normally on failures | `tests/all_exit.test`: a one-line failing test planted in a copy makes `make test` there exit non-zero, and a passing one exits 0 | passes (`make test`) |
| DR12 | fmin measured at the mildest leakage | datasheet of `kv_tspc_dff_1` with the slow-hot and fast-hot fmin and their runs (step 3) | not built yet |
