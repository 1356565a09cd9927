# kavel: CI budget

The plan gives CI 60 minutes on a 2-core machine. Figures are wall-clock seconds as
`.ci/run` prints them on its last line, and the seconds that `signoff run` gives each check
in `report.json` (checks run in parallel, so they overlap).

## Runs

- Run A: `bash .ci/run` in a fresh clone of commit 21f2667, `HOME` an empty folder,
  `CI=true`, on this 8-core machine, 2026-12-19.
- Run B: the same clone and commit, the build folder removed, the whole of `.ci/run` pinned
  to two cores with `taskset -c 0,1`, 2026-12-19.
- Run C: `bash .ci/run` in a fresh clone of commit 258e016 under `env -i` with PATH,
  PDK_ROOT, PYTHON_EXE, `CI=true` and an empty HOME folder, the locked files' folder beside
  the clone, on this 8-core machine, 2026-12-19.
- Run D (not timed): the same clone again, build folder removed, under `env -i` with PATH,
  `HOME=` (empty) and `CI=true` only. It ended SIGNOFF OPEN and exited 0.
- Run E: `bash .ci/run` in a fresh clone of commit ed02199 under `env -i` with PATH,
  PDK_ROOT, PYTHON_EXE, `CI=true` and an empty HOME folder, the locked files' folder beside
  the clone, pinned to two cores with `taskset -c 0,1`, 2026-12-19. It ended SIGNOFF OPEN
  and exited 0, and `lock` passed.

In runs A and B the folder of locked files did not lie beside the clone, so signoff's `lock`
check printed "not applicable".

## Parts

| part | run A, 8 cores (s) | run B, 2 cores (s) | run C, 8 cores (s) | run E, 2 cores (s) |
|---|---|---|---|---|
| `make test` | 6 (37 tests) | 6 (37 tests) | 5 (37 tests) | 61 (92 tests) |
| `make cells` (one cell) | 1 | 1 | 2 | 1 |
| `signoff run signoff/kavel.toml` | 23 | 43 | 19 | 65 |
| whole of `.ci/run` | 30 | 51 | 26 | 128 |

Most of run E's test time is `tests/rate.test`, which runs ngspice on the flop's schematic
(two full searches and a few single steps).

## signoff checks on two cores

| check | run B (s) | run E (s) |
|---|---|---|
| spec (the rate bench `rate_kv_tspc_dff_1` at the slow corner: both searches and the grid between them) | 0 | 60 |
| abutment | 38 | 43 |
| drc | 27 | 32 |
| faults (one planted fault built and judged) | 4 | 3 |
| lvs | 2 | 1 |
| pex | 2 | 1 |
| lef, original, rebuilt, lock, logic, liberty, arcs, routed | 0 to 1 each | 0 to 1 each |

Characterisation and the block do not run in CI yet; their seconds come with the steps
that build them.
