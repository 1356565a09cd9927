# kavel: CI budget

The plan gives CI 60 minutes on a 2-core machine; the first step's aim is under 30 minutes.
Figures are wall-clock seconds as `.ci/run` prints them on its last line, and the seconds
that `signoff run` prints for each check group (groups run in parallel, so they overlap).

## Runs

- Run A: `bash .ci/run` in a fresh clone of commit 21f2667, `HOME` an empty folder,
  `CI=true`, on this 8-core machine, 2026-12-19.
- Run B: the same clone and commit, the build folder removed, the whole of `.ci/run` pinned
  to two cores with `taskset -c 0,1`, 2026-12-19.
- Run C: `bash .ci/run` in a fresh clone of commit 258e016 under `env -i` with PATH,
  PDK_ROOT, PYTHON_EXE, `CI=true` and an empty HOME folder, the locked files' folder beside
  the clone, on this 8-core machine, 2026-12-19: `lock` passed there.
- Run D (not timed): the same clone again, build folder removed, under `env -i` with PATH,
  `HOME=` (empty) and `CI=true` only: it ended SIGNOFF OPEN and exited 0.

In runs A and B, the folder of locked files did not lie beside the clone, so signoff's `lock` check
printed "not applicable"; in CI it lies there and the check runs (`signoff lock` passes in
the work tree).

## Parts

| part | run A, 8 cores (s) | run B, 2 cores (s) | run C, 8 cores (s) |
|---|---|---|---|
| `make test` (37 tests) | 6 | 6 | 5 |
| `make cells` (one cell) | 1 | 1 | 2 |
| `signoff run signoff/kavel.toml` | 23 | 43 | 19 |
| whole of `.ci/run` | 30 | 51 | 26 |

## signoff groups, run B (2 cores)

| check | s |
|---|---|
| abutment | 38 |
| drc | 27 |
| faults (one planted fault built and judged) | 4 |
| lvs | 2 |
| pex | 2 |
| lef, original, rebuilt, logic, liberty, arcs, spec, routed | 0 each (most items are pending: no file yet) |

No rate bench, characterisation or block runs in CI yet; their seconds come with the steps
that build them.
