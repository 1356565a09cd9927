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

- Run F: `bash .ci/run` in a fresh clone of commit d33312e under `env -i` with PATH,
  PDK_ROOT, PYTHON_EXE, `CI=true` and an empty HOME folder, the locked files' folder beside
  the clone, pinned to two cores with `taskset -c 0,1`, 2026-12-19. It ended SIGNOFF OPEN
  with every failure on the pending list, exited 0, and `lock` passed. This is the first run
  that characterises (`make extract`, `make lib`, `make verilog`).

In runs A and B the folder of locked files did not lie beside the clone, so signoff's `lock`
check printed "not applicable".

## Parts

| part | run A, 8 cores (s) | run B, 2 cores (s) | run C, 8 cores (s) | run E, 2 cores (s) | run F, 2 cores (s) |
|---|---|---|---|---|---|
| `make test` | 6 (37 tests) | 6 (37 tests) | 5 (37 tests) | 61 (92 tests) | 109 (342 tests) |
| `make cells` (one cell) | 1 | 1 | 2 | 1 | 1 |
| `make extract` | | | | | 2 |
| `make lib` (one cell, both corners) | | | | | 153 |
| `make verilog` and `git diff` | | | | | 0 |
| `signoff run signoff/kavel.toml` | 23 | 43 | 19 | 65 | 77 |
| whole of `.ci/run` | 30 | 51 | 26 | 128 | 342 |

Most of run E's test time is `tests/rate.test`, which runs ngspice on the flop's schematic
(two full searches and a few single steps). In run F `tests/char.test` adds about 35 s of
single-point characterisation and second simulations.

## Characterisation on two cores

Seconds of each job of `make lib` in run F (`build/char/seconds.txt`), two workers:

| job | typical (s) | slow (s) |
|---|---|---|
| `delay` (49 points) | 23.0 | 21.6 |
| `setup_rise`, `setup_fall`, `hold_rise`, `hold_fall` | 18.0, 16.2, 17.8, 19.5 | 16.7, 17.2, 16.6, 15.2 |
| `width_high`, `width_low` | 8.5, 7.5 | 6.2, 7.3 |
| `inputs` | 9.4 | 8.9 |
| `leakage` | 2.2 | 3.3 |
| `fmax`, `fmin`, `slew_limit` | 9.4, 8.1, 8.9 | 7.1, 26.9, 8.3 |
| all jobs | 148.5 | 155.3 |

The 304 job-seconds ran in 153 s of wall time. The plan aims at the whole library, both
corners, in about 20 minutes on two cores. Eight cells like this one and the 4/5 at three
times its devices come to about 3340 job-seconds, or 28 minutes on two cores, so the aim is
not met as built (*kavel: review table*, finding C3).

## signoff checks on two cores

| check | run B (s) | run E (s) | run F (s) |
|---|---|---|---|
| spec (run E: the rate bench `rate_kv_tspc_dff_1` at the slow corner, both searches and the grid between them; run F: also `period_kv_tspc_dff_1` at both corners) | 0 | 60 | 62 |
| arcs (`kv_tspc_dff_1` at both corners) | 0 | 0 to 1 | 68 |
| drc | 27 | 32 | 65 |
| abutment | 38 | 43 | 54 |
| logic (`kv_tspc_dff_1` at both corners, from run F) | 0 to 1 | 0 to 1 | 22 |
| faults (run F: two planted faults built and judged) | 4 | 3 | 7 |
| lvs | 2 | 1 | 1 |
| pex | 2 | 1 | 1 |
| lef, original, rebuilt, lock, liberty, routed | 0 to 1 each | 0 to 1 each | 0 to 1 each |

Checks run in parallel, so these seconds overlap, and the sum is more than the 77 s that the
whole signoff run took in run F. The block does not run in CI yet; its seconds come with the
step that builds it.
