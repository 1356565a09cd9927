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

- Run G (not pinned): the same as run F on commit b458647, on this 8-core machine, under
  `env -i` with PATH, `CI=true` and an empty HOME folder only, 2026-12-19. It ended SIGNOFF
  OPEN and exited 0: tests 112 s, `make lib` 52 s, signoff 59 s, 226 s in all.
- Run H: as run F, on commit 9eba065, the first with `kv_tspc_dffand2_1` and
  `kv_tspc_div2_1`, 2026-12-19. It ended SIGNOFF OPEN and exited 0. A sizing study ran on
  the other six cores at the same time, so its seconds are high.
- Run I: as run F, on commit 7530112, 2026-12-20, with nothing else running on the machine.
  It ended SIGNOFF OPEN with every failure on the pending list, exited 0, and `lock`
  passed.

- Run M: as run F, on commit 8d1d23b, the first with `kv_div45_1`, 2026-12-20. Another
  `make lib` ran on the other six cores during part of it. It ended SIGNOFF OPEN with every
  failure on the pending list and no pending row unused, exited 0, and `lock` passed.

- Run Q: as run F, on commit b0b4306, the first with the 4/5's output stage and `make
  route-cells`, 2026-12-20, with the rest of the machine's work kept off the two cores. It
  ended SIGNOFF OPEN with every failure on the pending list and no pending row unused,
  exited 0, and `lock` passed.

- Run R: as run F, on commit af8c8d7, the first with the routed block (`make block` and
  `make sim-block`), 2026-12-20. Another whole `.ci/run` (on the same commit) ran on the
  other six cores during its first 17 minutes, through its `make lib`. It ended SIGNOFF
  OPEN with every failure on the pending list, exited 0, and `lock` passed.

- Run S: as run F, on commit b95dac1, the first with CLK's `max_transition` from slew-limit
  runs at twelve corners and the slew benches in signoff, 2026-12-21, with nothing else on
  its two cores. It ended SIGNOFF OPEN with every failure on the pending list, exited 0,
  and `lock` passed.

In runs A and B the folder of locked files did not lie beside the clone, so signoff's `lock`
check printed "not applicable".

## Parts

| part | run A, 8 cores (s) | run B, 2 cores (s) | run C, 8 cores (s) | run E, 2 cores (s) | run F, 2 cores (s) | run H, 2 cores (s) | run I, 2 cores (s) | run M, 2 cores (s) | run Q, 2 cores (s) | run R, 2 cores (s) | run S, 2 cores (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `make test` | 6 (37 tests) | 6 (37 tests) | 5 (37 tests) | 61 (92 tests) | 109 (342 tests) | 141 (427 tests) | 153 (465 tests) | 264 (663 tests) | 191 (701 tests) | 177 (845 tests) | 336 (882 tests) |
| `make cells` | 1 (one cell) | 1 | 2 | 1 | 1 | 3 (three cells) | 3 | 4 (four cells) | 61 (four cells and the part, with `make route-cells`) | 50 (the same) | 90 (the same) |
| `make block` and `make sim-block` | | | | | | | | | | 7 | 17 |
| `make extract` | | | | | 2 | 6 | 6 | 8 | 6 | 5 | 8 |
| `make lib` (both corners) | | | | | 153 (one cell) | 471 (three cells) | 539 (three cells) | 1332 (four cells) | 812 (four cells) | 1035 (four cells) | 1702 (four cells, slew limits at twelve corners) |
| `make verilog` and `git diff` | | | | | 0 | 1 | 1 | 1 | 0 | 1 | 0 |
| `signoff run signoff/kavel.toml` | 23 | 43 | 19 | 65 | 77 | 154 | 156 | 832 | 536 | 691 | 1298 |
| whole of `.ci/run` | 30 | 51 | 26 | 128 | 342 | 776 | 858 | 2441 | 1606 | 1966 | 3451 |

Run S took 57.5 minutes, 2.5 under the budget. Every part took longer than in run R, also
those this change did not touch: `make test` 336 s against 177 s for 4% more tests, and the
jobs of `make lib` other than the slew limits 2696 job-seconds against 2069 for Liberty
figures that did not move. So the two cores most likely ran slower in run S than in run R,
and the margin depends on the machine.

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

The 304 job-seconds ran in 153 s of wall time.

In run I the three cells took 1078 job-seconds in 539 s: `kv_tspc_dff_1` 300,
`kv_tspc_dffand2_1` 647 (a delay, an input and four constraint jobs for each of its two data
inputs) and `kv_tspc_div2_1` 131 (no constraints). The constraint jobs took 468 of the 1078.
Taking the cells still to come as like these (`kv_tspc_dff_2` and `kv_div2_rst_1` as the flop,
`kv_tspc_dffand2_2` and `kv_sdffand2_1` as the merged-AND flop, `kv_modctl_1` as the toggle,
the 4/5 at three times the flop), the library comes to about 4000 job-seconds, or 34 minutes
on two cores. The plan's aim of about 20 minutes is not met as built (*kavel: review table*,
finding C3), and with tests and signoff growing too, the 60-minute CI budget would be close.

In run M the four cells took 2660 job-seconds in 1331 s: `kv_tspc_dff_1` 369,
`kv_tspc_dffand2_1` 631, `kv_tspc_div2_1` 130 and `kv_div45_1` 1529, of which its four
constraint jobs took 484 and its two fmin searches 252. The 4/5 costs about four times the
flop, not the three assumed above. With the five cells still to come taken as before, the
library comes to about 4800 job-seconds, or 40 minutes on two cores. Run M as a whole took
41 minutes; with the library and the signoff checks of five more cells, CI would pass the
60-minute budget. No remedy was tried in this step.

In run Q, with nothing else on its two cores, the four cells took 1621 job-seconds in 811 s:
`kv_tspc_dff_1` 172, `kv_tspc_dffand2_1` 386, `kv_tspc_div2_1` 97 and `kv_div45_1` 967, of
which its slow-corner fmin search took 109, its two delay jobs at the typical corner 110 and
its slew-limit job there 52. The flops' Liberty is unchanged since run M, so the second
`make lib` beside run M most likely made most of the difference. `make cells` and `make
route-cells` took 61 s together, where `make cells` alone took 4 s in run M.

In run R the four cells took 2069 job-seconds in 1035 s: `kv_tspc_dff_1` 261,
`kv_tspc_dffand2_1` 457, `kv_tspc_div2_1` 103 and `kv_div45_1` 1249. Every cell took 20 to
50% longer than in run Q, the toggle (whose rate bench now loads 8 fF) least, and another
whole CI run shared the machine during this part, so most of the rise is most likely that
run's load and not the design.

In run S the four cells took 3383 job-seconds in 1701 s: `kv_tspc_dff_1` 429,
`kv_tspc_dffand2_1` 689, `kv_tspc_div2_1` 175 and `kv_div45_1` 2090. Of these, the 48
slew-limit jobs (each cell at twelve corners) took 687, against about 70 for the 8 jobs of
run R. The 4/5 at the four corners where it stops below 640 ps took 75 to 91 s a job; a job
at a corner where the cell works at 640 ps is one step, 2 to 13 s.

## signoff checks on two cores

| check | run B (s) | run E (s) | run F (s) | run I (s) | run M (s) | run Q (s) | run R (s) | run S (s) |
|---|---|---|---|---|---|---|---|---|
| spec (run E: the rate bench `rate_kv_tspc_dff_1` at the slow corner, both searches and the grid between them; from run F also the period benches at both corners; run I: three cells; run M: four; run S also the five slew benches) | 0 | 60 | 62 | 123 | 648 | 410 | 572 | 1069 |
| arcs (run F: `kv_tspc_dff_1` at both corners; run I: three cells; run M: four) | 0 | 0 to 1 | 68 | 139 | 580 | 297 | 520 | 781 |
| logic (from run F) | 0 to 1 | 0 to 1 | 22 | 102 | 384 | 208 | 441 | 653 |
| drc | 27 | 32 | 65 | 98 | 90 | 40 | 64 | 80 |
| abutment | 38 | 43 | 54 | 44 | 184 | 50 | 145 | 62 |
| faults (run F: two planted faults built and judged; run I: three; run M: four) | 4 | 3 | 7 | 16 | 181 | 125 | 118 | 227 |
| lvs | 2 | 1 | 1 | 3 | 4 | 3 | 96 | 31 |
| pex | 2 | 1 | 1 | 3 | 4 | 3 | 96 | 31 |
| routed (run R: the routed block's DRC and LVS) | 0 to 1 | 0 to 1 | 0 to 1 | 0 to 1 | 0 to 1 | 0 to 1 | 131 | 135 |
| lef, original, rebuilt, lock, liberty | 0 to 1 each | 0 to 1 each | 0 to 1 each | 0 to 1 each | 0 to 2 each | 0 to 1 each | 0 to 2 each | 0 to 2 each |

Checks run in parallel, so these seconds overlap, and their sum is more than the whole
signoff run (77 s in run F, 156 s in run I, 832 s in run M, 536 s in run Q, 691 s in run
R, 1298 s in run S). In run R `routed` took 131 s (DRC and LVS of the routed block), and `logic` and `arcs`
grew because `logic` now simulates the whole extracted block at both corners (it stays on
the pending list).

## The extracted block in ngspice

The ratio bench of the full block will simulate the extracted prescaler, so one run at each
corner was measured outside CI (`study/block_ratio/run.tcl`, on the block that `make block`
routed on commit 269c618 and `signoff extract` extracted, 184 devices). P = 5 (ratio 69),
EN high, no load on OUT, a PWL clock with 20 ps edges, `.save` of CLK, OUT and MC only, one
ngspice thread on one core each, both corners at the same time, 2026-12-20. The run covers
3 x 69 + 6 input periods, three rising OUT edges from the start state, and counts the two
whole output periods between them.

| corner | input rate | simulated | wall (s) | peak memory | ratios counted |
|---|---|---|---|---|---|
| typ_1p20V_25C | 2.5 GHz | 85.4 ns | 67.0 | 28.7 MB | 69, 69 (right) |
| slow_1p08V_125C | 1.5 GHz | 142.4 ns | 73.6 | 29.0 MB | 69, 69 (right) |

That is about 0.31 s (typical) and 0.34 s (slow) of wall time for each input period. Other
runs shared the machine (load about 6.7 on 8 cores), and repeats moved by up to 25%. The
start sets each storage node s high and, in the six stages whose clock starts high (the
counter, the MC register and the first retimer stage), y low. With s alone the operating
point leaves y high, the counter starts at 1111 and the first counted period is 38 at both
corners (the ratios after it were 69 and 69).

A ratio bench that counts all 16 P, with one settling period and two counted periods each,
simulates about 16 x 3 x 72 = 3,500 input periods, or 18 to 20 minutes a corner on one
core. That does not fit CI's budget on two cores as one run: the bench must run the 16
settings as parallel decks, count fewer periods, or start each setting from its own state.
