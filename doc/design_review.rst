====================
kavel: review table
====================

Every finding of the reviews of the plan (*kavel: architecture*) has one row below. The
first review (DR1 to DR12) and its round 2 (DR13 to DR20) are in *kavel: design review of
the plan*. Cases 1 to 4 came from a second review, and the runs that tested them on
``kv_tspc_dff_1`` are written up in *Second design review: four cases simulated on
kv_tspc_dff_1*, beside their decks.

Each row names the test or run that covers the fix and its result so far. Steps are those
of the plan's order of work (*kavel: architecture*, section 15), and sections named in the
fix column are the plan's. "Not built yet" means the step that holds the fix has not been
reached, and the checks it guards stand on ``signoff/pending``. Results named "step 2 run"
come from ``signoff run signoff/kavel.toml`` on commit cfc645d, which ended SIGNOFF OPEN
with every failure on the pending list. Results named "step 3 run" come from the signoff run
inside run F of *kavel: CI budget*, "step 4 run" from the one inside its run H, and "step 5
run" from the one inside its run M; all ended SIGNOFF OPEN.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - DR1
     - The block ratio bench takes about 150 CPU-minutes a signoff run, over CI's 60-minute
       aim on 2 cores.
     - serious
     - The block stretch row is removed from the lock, and the bench steps P through all 16
       settings in one run per corner point. The R7c search moved to ``make study``.
     - Measured seconds of ``presc_ratios`` on a 2-core run (step 8). Not built yet.
   * - DR2
     - A ``[[rebuilt]]`` entry on committed Liberty fails in CI, which never characterises,
       and make writing into committed folders would cascade a fault's build into
       characterisation.
     - serious
     - Targets write under ``build/`` only and ``make views`` copies. ``[[rebuilt]]``
       covers LEF and Verilog, and Liberty is held by an ``arcs`` re-run and a checksum of
       the extracted netlist.
     - ``tests/make.test`` (``make -n cells`` starts no ngspice, ``make cells`` writes only
       under ``build/``) passes in ``make test`` (*kavel: CI budget*, Runs). The plan
       changed after this review: CI now characterises on every landing (section 7), so
       ``[[rebuilt]]`` covers Liberty too and no checksum is needed. ``rebuilt`` passes on
       both Liberty files and the Verilog model (step 3 run), and ``.ci/run`` checks with
       ``git diff --exit-code`` that its build changed no tracked file.
   * - DR3
     - A failed ``meas`` voids a rate bench, an unbracketed fmin search prints its floor as
       a figure, and a fixed 2 ps step makes a 100 kHz run take hours.
     - serious
     - Decisions come from strobes that always exist, and both ends are tried before
       bisecting, with no figure if unbracketed. TMAX = T/50, and fmin is bisected on a log
       scale from 0.1 MHz.
     - ``tests/rate.test`` (a passing rate, a failing rate, an unbracketed search printing
       no figure, a dead or garbled ngspice run failing) and signoff's spec items
       ``kv_tspc_dff_1_fmax`` and ``kv_tspc_dff_1_fmin`` at the slow corner. Both pass
       (step 2 run: 3.355 GHz and 0.221 MHz), and ``tests/rate.test`` passes in
       ``make test``. The largest step is T/50 but never above 10 ns, because longer steps
       let ngspice stop on a leaking node.
   * - DR4
     - MC registered on the wrong 4/5 edge is late in every cycle, so ratios come right
       again above a failing band, and a bench with MC held constant never exercises MC's
       setup.
     - serious
     - MC is registered on the edge that leaves three input periods before the deciding
       edge. Searches sweep upward on a fixed grid, and the 4/5 bench toggles MC.
     - ``rate_kv_div45_1`` toggles MC by the pattern 1, 1, 0, 0, half a clock period before
       each deciding edge, and judges Q after every edge against the levels of the cell's
       state machine (``tests/rate.test`` for the pattern and its check); fmax and fmin of
       the step 5 run. ``tests/mc_arrival.test`` runs the block's netlist for all 16 P and
       checks every MC change against the window and the budget line of
       ``block/README.md``; the netlist with the MC register on the falling output edge
       (``tests/cases/block/mcreg_falling.patch``) fails it, while ``make sim-block``
       still counts right ratios on that copy (setup slack 0.018 ns).
   * - DR5
     - Locked pending rows ``routed:uses/CELL`` never match the item signoff reports for an
       undrawn cell, so CI would end SIGNOFF FAIL from the first routed block.
     - serious
     - Lock rows are ``kavel:routed:*CELL*``, with their spacing fixed and parsed before
       commit. Every row cell has a stated top-level role.
     - ``signoff run signoff/kavel.toml`` ends SIGNOFF OPEN with no unlisted failure in
       step 1's CI run. From step 6 the block is routed: signoff names the item of an
       undrawn cell by the cell alone (``kv_tspc_dff_2``, no layout), not ``uses/CELL``,
       and the pending list narrows each locked row to that item.
   * - DR6
     - The 4/5 needs complements (!Q1, !Q3) that Q-only flops lack, and a bench checking
       "high three, low two" on Q1 fails a right divider.
     - serious
     - Flops offer Q and Q_N, the output pin is !Q1, and the enumeration test asserts run
       lengths on the output pin.
     - ``kv_tspc_dff_1`` has Q_N, its ports checked by the loader (``tests/loader.test``).
       ``tests/div45.test`` runs the machine of the 4/5's X lines from all 8 start states in
       both modes: every state enters the 5-cycle 000, 010, 110, 101, 001 (MC=1) or the
       4-cycle 000, 010, 110, 100 (MC=0), and Q is high 3 and low 2, or high 2 and low 2.
   * - DR7
     - Patching the SPICE of ``kv_div45_1`` leaves its Verilog, made from Liberty,
       unchanged, so Icarus prints the right ratio and the MC fault is not caught.
     - serious
     - The netlist of ``kv_div45_1`` holds only X lines, and its Verilog structure is
       generated from them. The patch moves flop 3's input from MC to its complement.
     - ``tests/sim_div45.test`` applies the patch to a copy: ``make verilog`` then ``make
       sim-div45`` prints "wrong ratio" (ratio 4 with MC=1, 5 with MC=0); signoff's
       ``faults`` item ``div45_mc_inverted`` in the step 5 run.
   * - DR8
     - The block as a signoff ``[[cell]]`` has no views that signoff can find, and a
       hand-written netlist would miss the router's ties, buffers and fill.
     - serious
     - ``make block`` writes ``final.v``, a block SPICE netlist generated from it and an
       abstract LEF, and the ``[[cell]]`` names these paths.
     - A tcltest comparing the block SPICE with the DEF's COMPONENTS, and ``signoff extract``
       on ``kv_presc64_79`` (step 8). Not built yet, though ``signoff/kavel.toml`` already
       names the block's paths under ``build/block``.
   * - DR9
     - The sizing study came after characterisation and routing of the first four cells,
       so its sizes would force all of that to be redone.
     - serious
     - The rate bench and the sizing study (step 2) come before characterisation (step 3).
     - ``doc/sizing.md`` names its run (``make study-sizing``), and the chosen sizes are in
       the cell, drawn clean (step 2 run).
   * - DR10
     - The R7c search (bisection, 2 corners, 16 ratios, full extracted block) takes 7 to
       18 core-hours.
     - serious
     - An upward sweep on a fixed grid with P stepped inside one run, a resumable CSV and
       one corner an issue if needed.
     - ``doc/presc_rate.md`` naming its runs (step 8). Not built yet.
   * - DR11
     - tcltest's ``runAllTests`` returns normally when tests fail, so ``make test`` exits 0
       and CI lands failing tests.
     - serious
     - ``tests/all.tcl`` exits non-zero when any test fails.
     - ``tests/all_exit.test`` (a planted failing test in a copy makes ``make test`` exit
       non-zero, a passing one exits 0) passes in ``make test``.
   * - DR12
     - The specification measures fmin at the slow corner, hot, where leakage is about 48
       times lower than at the fast corner, hot, so the required figure is the mildest
       case.
     - serious
     - The slow-hot figures stand, and the datasheet adds the fast-hot fmin from the same
       bench, marked as beyond the specification.
     - The fast-hot fmin is recorded in ``doc/sizing.md`` beside the slow-hot one, for every
       alternative. The datasheet of ``kv_tspc_dff_1`` will print both (step 3, not built
       yet).

Second review
=============

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - case 1
     - The output retimer samples Q4, which changes a fixed delay after a CLK edge, so at
       some rates Q4 changes inside the retimer's sampling window.
     - serious (judged here)
     - A flop clocked by the 4/5 output captures Q4 first, and a flop clocked by CLK
       retimes it (section 11).
     - Stand-in decks ``case1_*.sp`` at the slow corner show the push-out near 1.0 and
       1.1 GHz and none with the fix (*Second design review: four cases simulated on
       kv_tspc_dff_1*, Case 1). The block's ratio bench is not built yet, and the rule is
       on its pending row.
   * - case 2
     - At each CLK rise the storage node ``s`` dips while ``y`` discharges, which could put
       an extra edge on an output where a mid-phase strobe cannot see it.
     - minor (judged here)
     - None in the flop, because Q and Q_N are inverters on ``s`` and stayed in band. The
       rate bench still fails any step where an output leaves its 20%/80% band.
     - ``case2_ss.sp`` and ``case2_tt.sp`` show a 37 to 40% dip on ``s`` with Q and Q_N in
       band (*Second design review: four cases simulated on kv_tspc_dff_1*, Case 2). The
       rate bench checks every output over the whole window from its first in-band instant
       to the strobe (``tests/rate.test``, rate-window cases), and the flop passes it up to
       fmax (step 2 run).
   * - case 3
     - At low rates ``s`` floats through the CLK-low phase and may leak away after the
       plan's falling-edge strobe has passed.
     - minor (judged here)
     - None for the case as stated, because the flop fails first while CLK is high. The
       bench strobes just before the next active edge, and the falling-edge strobe is used
       only in the fmin search (DR13).
     - ``case3_ss.sp`` and ``case3_ff.sp`` bracket fmin between 0.3 and 1 MHz slow-hot and
       between 10 and 30 MHz fast-hot (*Second design review: four cases simulated on
       kv_tspc_dff_1*, Case 3). The rate bench's fmin search finds the flop losing a stored 1
       while CLK is high, after x leaks up through the clock pmos, and a leak-time deck
       agrees within 25% (``tests/rate.test``, rate-flop-6). Step 2 run: fmin 0.221 MHz.
   * - case 4
     - Setup and hold bisected against a fixed pass window let CLK-to-Q grow almost to the
       window, so the Liberty setup is optimistic.
     - serious (judged here)
     - Setup and hold are taken at 10% CLK-to-Q push-out with a full output level
       (section 7).
     - ``case4_ss.sp`` gives a fixed-window setup 19 to 27 ps shorter than at 10% push-out
       (*Second design review: four cases simulated on kv_tspc_dff_1*, Case 4). The
       characteriser takes setup, hold and pulse widths by this rule (*kavel:
       characterisation*, Definitions), and signoff's ``arcs`` items pass (step 3 run).

Round 2
=======

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - DR13
     - The falling-edge strobe adopted from case 3 caps fmax near 1/(2 CLK-to-Q). A TSPC
       divide-by-2 right at 4 GHz failed it at 3 GHz at the slow corner, under the locked
       3.0 GHz row.
     - serious
     - Each output is strobed just before the next active edge and held in band from its
       first in-band instant until then. The falling-edge strobe is used only in the fmin
       search (section 8).
     - ``tests/rate.test`` (a passing rate, a failing rate, an unbracketed search printing
       no figure, a dead or garbled ngspice run failing) and signoff's spec items
       ``kv_tspc_dff_1_fmax`` and ``kv_tspc_dff_1_fmin`` at the slow corner. Both pass
       (step 2 run), and ``tests/rate.test`` tests the falling-edge strobe in fmin mode
       only (rate-window-10 to 12).
   * - DR14
     - Setup and hold at 10% push-out may not be disturbed 30% short, as signoff's ``arcs``
       requires. A probe found hold at 36.6 ps (10% push-out) while 25.6 ps still stored the right
       level.
     - serious
     - Step 3 runs ``signoff run --only liberty,arcs`` on ``kv_tspc_dff_1`` first and
       settles the definition or the capture edge there, with the reason in this row. No
       check is turned off (section 7).
     - Settled with no change to the definition. signoff counts a constraint as disturbed
       when CLK-to-Q grows by more than 1% or the value is lost, and a limit taken at 10%
       push-out is always followed by more push-out 30% earlier. In
       ``signoff run --only liberty,arcs,logic,rebuilt``, run on ``kv_tspc_dff_1`` before
       anything else, every setup, hold and pulse-width item worked at its stated value and
       was disturbed 30% short of it at both corners (for example hold, D rising, typical:
       stated 54.98 ps, works at 58.34 ps, disturbed at 38.49 ps). The step 3 run repeats
       it.
   * - DR15
     - The MC fault's ``build = "make verilog"`` would redraw, extract and re-characterise
       the patched cell, which is a crash, not a catch.
     - serious
     - Verilog is made from the X lines and the committed Liberty only (section 6).
     - ``tests/make.test`` runs ``make -n verilog sim-div45`` after touching
       ``cells/kv_div45_1.tcl`` and finds no Magic, ``signoff extract``, ngspice or
       characteriser command; ``faults`` item ``div45_mc_inverted`` in the step 5 run.
   * - DR16
     - The plan's 90 s a cell and corner is not credible, because naive constraint
       bisections put the library near 45 core-minutes. A test checking ``make lib`` would
       also characterise twice.
     - serious
     - Brackets come from the delay tables, with about five steps and 3 x 3 grids or
       smaller, aiming at 20 minutes on 2 cores. CI runs ``git diff --exit-code`` after its
       own ``make lib`` (section 7).
     - Brackets of -1 to +2 times the delay table's CLK-to-Q, five steps, 3 x 3 grids.
       ``make lib`` took 153 s for ``kv_tspc_dff_1`` at both corners on two cores (run F)
       and 539 s for the three drawn cells (run I). Scaled to the library, that is about 34
       minutes, over the 20-minute aim: see finding C3. The 4/5's decks start from ``.ic``
       states on its flops' storage nets (*kavel: characterisation*); its 26 jobs take about
       1450 job-seconds at both corners. ``tests/char.test`` characterises only at single
       points.
   * - DR17
     - A ``[[rebuilt]]`` entry for Liberty before any Liberty is committed fails as "no
       file", and no pending row covers it.
     - minor
     - Each ``[[rebuilt]]`` entry is added in the step that first commits its view
       (section 6).
     - ``rebuilt`` passes with the Liberty and Verilog entries, added with the first
       committed files (step 3 run).
   * - DR18
     - The ``min_period`` patch holds a characterised number, so a moved figure makes the
       patch fail to apply and the fault crash.
     - minor
     - ``make views`` regenerates the patch with the Liberty, and a tcltest applies it with
       ``patch --dry-run`` to a copy (section 13).
     - ``tests/views.test`` applies the committed patch with ``patch --dry-run -p1`` to
       a copy. ``faults`` caught ``liberty_min_period_halved`` by
       ``spec:kv_tspc_dff_1_min_period`` (0 at the typical corner) in the step 3 run.
   * - DR19
     - ``kv_tspc_dffand2_1`` had no role in the full block, so its ``routed`` item would
       fail with no locked row to cover it.
     - minor
     - Every row cell has a stated top-level role in the full block (section 11).
     - ``routed`` passes with no cell's row left (step 8). Not built yet.
   * - DR20
     - The second retimer stage sees its data change one 4/5 CLK-to-Q plus one retimer
       CLK-to-Q after a CLK edge, so a band of input rates (about 2.3 to 3.3 GHz, slow
       corner) falls in its setup-hold window.
     - minor
     - The block's timing note states the retimer budget in input periods and names any
       such band beside the block's rates (section 11).
     - That timing note (step 6) and the block's ratio rows (step 8). Not built yet.

Round 3
=======

The plan changed after four landings to build the first routed block with its gate-level
proof, to draw every row cell for the router, to hold CI to a two-core budget and to
compare kit cells like with like on the datasheets (*kavel: design review of the plan*,
round 3). Results named "step 6 run" come from the signoff run on the tree committed as
9ed5d9b, which ended SIGNOFF OPEN with every failure on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - DR21
     - The gate-level proof goes to X for good: the flop models start unknown, and an X
       that the MC register captures before its D settles spreads to every later cycle.
     - serious
     - Every reset-less instance gets a start state, the testbench runs from a fixed set
       of them and fails on any X on OUT after one settling period (section 11).
     - ``make sim-block`` in CI on the routed netlist: 16 start states (all 0, all 1, the
       seven other states of the 4/5, each other flop alone at 1), all 16 P each, at a 0.4 ns
       input period; every ratio right. ``tests/sim_block.test``: P[2] tied prints
       "wrong ratio", OUT stuck, x or z fails, a missing netlist fails. The block's
       ``[[cell]]`` names the all-0 state for SPICE; its ``logic`` stays pending, because
       the block's Verilog cannot start the flops that have no power-up state (B7).
   * - DR22
     - The 4/5's output was X1's ``Q_N``, inside its own loop, and the block hangs 15 to
       33 fF of clock pins on it. The rate bench on the extracted cell at the slow corner
       passed 3.2 GHz with 5 fF and failed 2.5 GHz with 20 fF.
     - serious
     - ``kv_div45_1`` takes Q from a stage of its own, the part ``kv_div45_1_output``
       (an inverter of three fingers, 3 x 0.70 um nmos and 3 x 1.20 um pmos) on X1's
       ``Q``, placed beside X1 so that the loop carries one gate and a short wire. Its rate
       and period benches load Q with 32 fF, the tables' last load, which the block's
       routed load must not exceed. One finger less (two) gave 2.55 GHz at 32 fF on the
       same bench. The loop alone now stops between 2.83 and 2.97 GHz at the slow corner
       (3.25 GHz failed before too), because X1's ``Q`` drives the stage's gate.
     - ``rate_kv_div45_1`` at 32 fF in the step 6 run: fmax 2.687 GHz and fmin
       0.206 MHz at the slow corner; ``period_kv_div45_1`` right at its
       ``min_period`` at both corners (0.3722 ns slow, 0.2423 ns typical). ``make block``
       checks every kavel output's routed load against its rate bench (``tools/sta``,
       ``tests/block_sta.test`` with a case just past the limit): the 4/5's Q carries
       17.8 fF typical against 32 fF.
   * - DR23
     - fmin in the Liberty header cannot take signoff's values, and a changed header fmin
       passes ``rebuilt``.
     - serious
     - fmin stands in neither the Liberty nor its header, and ``make lib`` runs no fmin
       search (section 7).
     - The budget repair. Not built yet.
   * - DR24
     - The CI budget lines cannot be met as cut: four cells are about 2300 job-seconds
       without any fmin search, and signoff's ``spec`` took 648 s in run M.
     - minor
     - The budget table is re-cut from a clean pinned run, and benches confirm a committed
       figure in two runs before they search (section 14).
     - A pinned ``.ci/run`` in *kavel: CI budget* (the budget repair). Not built yet.
   * - DR25
     - "MC settles three input periods before the deciding edge" named no edge; on the
       wrong output edge the window is one period.
     - minor
     - The MC register takes the rising output edge, and the window is written as a sum
       of delays at the routed loads, at most 3 T (section 11).
     - ``tests/mc_arrival.test`` (see DR4): the budget line of ``block/README.md``,
       0.293 ns, is the typical 4/5 CLK-to-Q plus register CLK-to-Q at the routed loads;
       the window's sum with the MC setup is 0.376 ns typical (0.94 T at 2.5 GHz) and
       0.600 ns slow (0.90 T at 1.5 GHz), from ``make block``'s OpenSTA run. The hand
       netlist's Icarus run gives MC at most 0.285 ns after the capture edge.
   * - DR26
     - The datasheet set the kit's own setup, hold and capacitance beside ours, measured by
       another method and at other loads.
     - minor
     - Kit columns come from the kit cell's extracted netlist through the same
       characteriser or bench, or are left out (section 7).
     - The datasheet repair. Not built yet.

Step 2 findings
===============

Faults found while the rate bench and the sizing study were built. They come from runs,
not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - S1
     - The flop as a divide-by-2 at 0.1 MHz, slow and hot: once a leaking node flips it,
       ngspice stopped with "timestep too small" at ``qn`` in probes with trapezoidal and
       gear integration and largest steps from T/50 down to 5 ns.
     - serious
     - The fmin search drives D from a source that changes 100 ps after each edge. A run
       that stops short is judged up to where it stopped, and one that shows no wrong level
       by then is an error, never a pass.
     - ``tests/rate.test`` (rate-run-5, rate-run-7, rate-deck-2). Sweeps of 0.1 to 10 MHz on
       four extracted alternatives ran to the end.
   * - S2
     - At the fast-hot corner some alternatives pass at 1 MHz, fail from 2 to 8 MHz and
       pass at 10 MHz, so a bisection reports a lower limit with failing rates above it.
     - serious
     - After both searches the bench tries eight rates on a log grid between fmin and
       fmax, and prints neither figure if one fails.
     - ``tests/rate.test`` (rate-figures-1). The step 2 run passed the grid at the slow
       corner. The sizing table marks such results.
   * - S3
     - The flop's drawing accepted a clock pmos up to 1.27 um, which put the CLK contact on
       the VDD rail (a CLK-VDD short in extraction), and p devices up to 1.27 um, which
       broke pSD.i + pSD.d1 above 1.24 um in Magic's rule check. A read pmos of 0.75 um
       broke M1.b at the D pin there too.
     - serious
     - The drawing refuses the first two and keeps the D pin clear of the VDD contacts.
     - ``tests/draw.test`` (a case on each side of each limit) passes.

Step 3 findings
===============

Faults found while the characteriser, the views and the datasheet were built. They come
from runs and from reading the code, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - C1
     - Leakage taken as the supply's mean 20 ns to 40 ns after each state was set gave
       1.03 nW for CLK=0, D=0, Q=0 at the typical corner. signoff's DC operating point gave
       207.8 nW there, with Q still at 0: with the clock held low the storage node settles
       part way between the rails and the output inverter conducts.
     - serious
     - The leakage job takes the DC operating point from the transient's last node
       voltages. For a state that the operating point loses (an output leaves its level)
       the figure is that of the state the cell settles into, since a transient mean gave
       -67 pW for one of them; the Liberty header names those states.
     - signoff's ``arcs`` leakage items pass at both corners (step 3 run), and
       ``tests/char.test`` compares one kept state with a 200 ns transient.
   * - C2
     - A largest time step tied to the input slew (10 ps above 40 ps slews) made light-load
       output slews 7% to 9% long against a 1 ps run, past signoff's 5% or 2 ps.
     - serious
     - The step follows the output's own edge (a fifth of 25 ps plus 3 ps a fF, within 1 and
       10 ps), with gear integration, ``trtol=1`` and ``reltol=1e-4``.
     - ``tests/char.test`` compares the chosen step with a 1 ps run at one point. signoff's
       delay and slew items pass at both corners (step 3 run).
   * - C3
     - ``make lib`` takes 153 s for one flop at both corners on two cores (304 job-seconds,
       run F), and 539 s for the three drawn cells (1078 job-seconds, run I). Scaled to the
       library, that is about 34 minutes, over the 20-minute aim. The constraint jobs take
       468 of the 1078 job-seconds, at about 0.15 s a trial. With the 4/5 (1529 of 2660
       job-seconds, run M) the estimate is 40 minutes, and run M as a whole took 41 minutes
       on two cores, so the library would pass the 60-minute CI budget.
     - serious
     - None yet. The ways to meet it are fewer trials a bisection (trying only the upper
       end before bisecting), a 3 x 2 grid, and setup and hold of one D edge in one run.
       Each must keep the ``arcs`` items passing, and is not tried here.
     - The seconds of each job in *kavel: CI budget*, runs F, I and M.
   * - C4
     - The datasheet's energy per clock cycle added CLK's rise_power to the outputs'
       entries, which already hold the rising edge that changes the state.
     - minor
     - Only CLK's fall_power is added, and the page says why.
     - ``tests/datasheet.test`` (datasheet-page-7) checks the sum by hand.
   * - C5
     - The divide-by-2 stops working at a CLK slew between 2.15 and 2.56 ns at the slow
       corner and between 1.08 and 1.28 ns at the typical corner, beyond the tables' last
       slew.
     - minor
     - ``max_transition`` is the tables' last slew, 640 ps, and the header states the slew
       that stops the cell.
     - The ``slew_limit`` job in every ``make lib``.

Step 4 findings
===============

Faults found while ``kv_tspc_dffand2_1`` and ``kv_tspc_div2_1`` were drawn, sized and
characterised. They come from runs and from reading the code, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - F1
     - The flop's drawing accepted a clock pmos under 0.665 um and a gate length over
       0.13 um, and drew them with Magic rule errors (Gat.b between the CLK bus and the x
       contact, M1.b in the channel).
     - minor
     - The drawing refuses both, naming the size. The committed sizes draw as before.
     - ``tests/draw.test`` (draw-6b, draw-6c), a case on each side of each limit.
   * - F2
     - The merged-AND flop's stage 1 cannot be as fast as the flop's in 13 sites: the n row
       takes at most 0.70 um, so the series nmos stack is weaker than the flop's single
       read nmos.
     - minor
     - None in this cell. Its fmax is 5.2% under the flop's, inside the 15% aim; folding
       the stack would cost about two sites.
     - ``rate_kv_tspc_dffand2_1`` in the step 4 run: 3.179 GHz against the flop's 3.355 GHz.
   * - F3
     - The toggle cell misses the 5 GHz stretch aim at the slow corner: the output
       inverters set fmax, and doubling them gained only about 7% because the storage node
       then slows.
     - minor
     - None: a stretch row, printed and not binding. The specification's floor of 3.0 GHz
       is met.
     - ``kv_tspc_div2_1_fmax_slow_stretch`` printed as missed at 3.636 GHz in the step 4 run.
   * - F4
     - A flop with two data inputs has more than one side state for an output edge, and
       signoff compares a delay table with the slowest of them.
     - serious
     - The characteriser runs one delay job for each data input, the others at the levels
       that let it set the next state alone, and takes the slowest delay and slew at each
       entry.
     - ``arcs`` items of ``kv_tspc_dffand2_1`` pass at both corners in the step 4 run.
   * - F5
     - A stopped clock costs standing power in the dynamic cells: with CLK held high and Q
       high the toggle cell's DC operating point draws 3.28 uW at the slow corner.
     - minor
     - None in the cells. The Liberty states it, and the datasheet names the highest state
       at each corner.
     - ``arcs`` leakage items in the step 4 run, and the datasheets.
   * - F6
     - Yosys's ``read_verilog -specify`` refuses the models' ``$setuphold`` lines. signoff
       reads the models with Icarus, and Yosys reads them without ``-specify``.
     - minor
     - Not mended: no flow here reads the models' timing with Yosys.
     - None.


Step 5 findings
===============

Faults found while ``kv_div45_1`` was drawn, modelled and characterised. They come from
runs and from reading the code, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - M1
     - The rate bench's clock was a PULSE, and at long time steps ngspice stepped over whole
       clock ramps. The 4/5 failed the grid rate 1.7607 MHz at the slow corner (edge 19, found
       in the sizing study's run of the 4/5) and passed at 1.76 MHz; the slew-limit job
       stopped it at a 562 ps CLK slew at the typical corner, which a first fix took as real
       and stated as a ``max_transition`` of 538 ps. With steps of 50, 20 and 5 ps the 4/5
       works at a 1 ns slew; with 5 ps it fails at 1.6 ns.
     - serious
     - The clock is PWL with each ramp in four pieces, each corner a breakpoint, so every
       edge has time points inside it. The slew-limit job caps the step at a twentieth of
       the ramp. It also bisects downward when the tables' last slew fails, and CLK's
       ``max_transition`` is then the highest slew that passed; no cell stops below 640 ps
       now. With the PWL clock the flops' fmax at the slow corner moved by about 1% (3.355
       to 3.320 GHz for ``kv_tspc_dff_1``, 3.179 to 3.144 GHz for ``kv_tspc_dffand2_1``).
     - ``tests/rate.test`` (rate-clock-1, the PWL against the PULSE by hand);
       ``tests/char.test`` (char-slew-limit-1 to -4, char-liberty-clock-limit-1); the
       step at 1.7607 MHz passes on the extracted 4/5; the header notes of both Liberty files.
   * - M2
     - The 4/5's energies came out negative (Q's rise plus fall -76.8 fJ at the typical
       corner, 10 ps and 32 fF; MC's -30.7 fJ at the slow corner). The mean leakage taken
       off over each edge's window was that of DC operating points that lose their state,
       up to 89 uW with CLK held high.
     - serious
     - Energies are taken less the least state's leakage over their window. The flops'
       energies moved by under 1%.
     - ``tests/char.test`` (char-liberty-6, char-liberty-quiet-1 with the states in both
       orders); ``arcs`` energy items of the step 5 run.
   * - M3
     - signoff's ``liberty`` check wants a ``specify`` path from CLK to Q in the 4/5's own
       model: "(CLK => Q) has no delay in Verilog". The structural model had only the flop
       models' delays.
     - serious
     - The model carries a ``specify`` block from its own Liberty group (the path and MC's
       ``$setuphold``, at the same entries as the flops'), with a notifier that makes the
       flop that reads MC unknown. Before the cell's first characterisation it has none.
     - ``tests/verilog.test`` (verilog-make-4); ``liberty`` of the step 5 run.
   * - M4
     - MC's setup and hold were first measured at the edge out of 110, which sets only
       IQ3 and leaves the count as it is, not at the edge out of 10x that decides a cycle
       of 5 or 4 and also moves Q.
     - minor
     - The constraint decks start in the first state after which MC's level changes the
       outputs of the edges that follow (110 for both of MC's edges).
     - ``tests/char.test`` (char-mode-1).
   * - M5
     - signoff does not simulate MC's setup and hold ("not simulated, since no allowed input
       sequence shows them": MC's effect is not on Q at the edge that takes it), nor CLK's
       energy of the 4/5.
     - serious
     - The characteriser judges MC on flop 3's Q with the push-out rule. Each figure is
       compared with a hand calculation from figures that signoff does simulate: MC's
       setup and hold with the merged-AND flop's D2 at the same entry, CLK's fall energy
       with the sum of its three flops'. The rate bench exercises MC's setup at half a
       period.
     - ``tests/char.test`` (char-sim-div45-1, -2).
   * - M6
     - Magic 8.3.629 saves the pSD mask hints of a cell to its ``.mag`` with no values, so
       a flop placed as a subcell wrote a different pSD in the 4/5's GDS.
     - serious
     - The drawing helpers record the hints, and ``tools/magic/draw_cell.tcl`` writes them
       into the saved ``.mag``. The flops' own GDS, LEF and extracted netlists are
       unchanged.
     - ``tests/draw.test`` (the saved ``.mag`` keeps its hints); ``drc`` of the 4/5 in the
       step 5 run.
   * - M7
     - The DC operating point loses 22 of the 4/5's 24 leakage states; with CLK held low
       they settle into the state 000, and with CLK held high into part-way levels that
       draw 27 to 89 uW.
     - minor
     - None, as for the flops (C1): the Liberty states the operating point's figure and
       lists the lost states in its header. A stopped clock is no operating condition of
       the prescaler.
     - ``arcs`` leakage items of the step 5 run (signoff skips lost states).
   * - M8
     - ``lib/kavel/compose.tcl`` took input and state levels other than 0 and 1 (MC=2
       counted as 1, a start state ``0 5 1``), and ignored a level too many.
     - minor
     - Every level is checked, and a state must give one level a node.
     - ``tests/div45.test`` (div45-refuse-13, -14, div45-start-1).

Step 6 findings
===============

Faults found while the cells were drawn for the router. The first four come from the
routing probe of the third review, the others from ``make route-cells`` and the runs of
this step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - R1
     - The committed ``kv_div45_1`` LEF failed OpenROAD's pin access on CLK (DRT-0085, no
       valid access pattern): its PIN listed GatPoly and Metal2 stubs, because Magic's
       ``lef write`` puts all of a pin's net into its PIN.
     - serious
     - Magic writes the LEF with ``-pinonly``, so PIN is the labelled Metal1 alone and
       the rest of the net is OBS.
     - ``tests/route_cells.test`` (the LEF as committed at ffed219, kept in
       ``tests/cases/route_cells``, fails pin access on CLK); ``make route-cells`` passes all
       four cells.
   * - R2
     - MC was boxed in by the 4/5's own Metal2, and its Via1 cuts and Metal2 came 0.175 um
       from the top edge, where a power grid's Metal2 over the rail comes within M2.b.
     - serious
     - Every signal port keeps a landing for a router's Via1: a square of the via's Metal2
       pad that the wiring keeps M2.b from. Internal Metal2 stays 0.43 um inside the top
       and bottom edges (half the rail and M2.b).
     - ``tests/route_cells.test`` (the ffed219 LEF fails routing on MC with Metal2 shorts
       and spacing to CLK's bar; landing 0.205 um fails and 0.21 um passes; Metal2 at
       0.425 um from an edge fails and 0.43 um passes); ``tests/draw.test`` (the drawn
       4/5's landings and edges).
   * - R3
     - The 4/5's Via1 cuts were in no LEF shape, so the router placed a Via1 over one.
     - serious
     - With ``-pinonly`` every internal Metal2 shape, and so every Via1 under it, is OBS.
       ``make route-cells`` checks that every Via1 cut of the GDS lies under the LEF's
       Metal1 and Metal2.
     - ``tests/route_cells.test`` (a cut whose Metal1 cover is left out of OBS fails);
       ``make route-cells`` in CI.
   * - R4
     - With the X lines in the order X1, X2, X3 the 4/5 had no wiring: q3n's track must
       reach X2's D2 at the top of its pin and then passes over X3's D2, where MC's
       landing must stay free.
     - serious
     - The X lines place X1, the output stage X4, X3 and X2 in that order, so q3n joins
       neighbours and q1 stays short. The wiring tries every order of the nets for each
       choice of landings.
     - ``make cells`` draws the 4/5 with Magic's rule count 0; ``drc`` and ``lvs`` of the
       4/5 in the step 6 run.
   * - R5
     - OpenROAD's pin access took 101 s on the 4/5 in the 14-row design, most of it on
       the GatPoly shapes that Magic writes into OBS.
     - minor
     - The LEF leaves GatPoly out of OBS, as the kit's cells do; no router uses that layer.
     - ``make route-cells`` on the four cells took 46 s on eight cores beside other jobs
       (this step's run), the 4/5 109 s alone before the change.
   * - R6
     - ``make route-cells`` stops the detailed router after six iterations, where ORFS's
       default is 64, to keep a cell that does not route to minutes.
     - minor
     - None: a cell clean within six iterations is clean at 64, so the check can only be
       stricter than the flow. A cell that needs more iterations fails and is redrawn.
     - ``make route-cells``: the four cells are clean by the third iteration.

Step 6 block findings
=====================

Faults found while the first block was placed, routed, timed and simulated. They come from
``make block`` and ``make sim-block`` on this step's tree and from runs of the rate bench
on the extracted toggle of the step 6 run; none is a finding of a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it (result so far)
   * - B1
     - A counter stage's ``Q_N`` drives the next stage's CLK, 5.38 fF of pin alone, over
       the 5 fF that the toggle's rate bench covered; with the MC term from NAND gates,
       Q1 drove two more gate inputs. With 12 fF on each output the toggle's bench gave
       2.617 GHz at the slow corner, under the 3.0 GHz row.
     - serious
     - The toggle's rate bench loads each output with 8 fF (3.109 GHz in a run of that
       bench alone, 3.285 GHz at 7 fF). The MC term is a chain of three ``sg13g2_mux2_1``
       and one ``sg13g2_and2_1``, so each counter output drives one pin: Q a select
       (5.05 fF), Q_N the next CLK. The toggle's ``min_period`` follows from the new
       fmax (0.3217 ns slow, 0.2101 ns typical).
     - ``make block``'s routed-load check: worst cnt2/Q, 7.07 fF typical against 8 fF;
       against the 5 fF bench six counter pins fail. ``rate_kv_tspc_div2_1`` in the
       signoff run of CI.
   * - B2
     - The longest counter path to the MC register, through all four stages and the mux
       chain, takes 4.74 T at the 4/5's typical fmax and 4.97 T at its slow fmax, over the
       whole 4/5 cycle of 4 T.
     - minor
     - None yet: the path is not sensitised (cnt4 toggles only as Q1 to Q3 fall, and Q1
       low selects P3 at the last multiplexer). At the binding rates the same sum is
       2.87 T typical and 2.78 T slow. The block's highest rate is for the ratio bench.
     - ``make block``'s OpenSTA report (``block/README.md``, counter ripple);
       ``proof:block_rate`` stays pending.
   * - B3
     - The second retimer stage sees its D change inside its setup-hold window for input
       rates of 2.819 to 3.025 and 3.320 to 4.127 GHz typical, 1.762 to 1.896 and 2.073 to
       2.656 GHz slow; an OUT edge can then move by one input period.
     - minor
     - None: both binding rates lie below the first band, and ``block/README.md`` states
       the bands beside the block's rates, as the plan asks.
     - ``make block``'s OpenSTA report.
   * - B4
     - OpenROAD's ``extract_parasitics`` reorders the routed wires and drops the router's
       minimum-area patches; a layout written after it had 13 M2.d and M3.d violations.
     - serious
     - ``block/pnr.tcl`` writes every layout file before it extracts. The SPEF lacks the
       patches, so its wire capacitance is a little low.
     - signoff's ``routed`` (``drc/KLayout``) and the block's ``drc`` pass.
   * - B5
     - Global placement with the default 2 x 2 bins stopped at iteration 0 with every cell
       in the middle of the core; 8 x 8 bins with an overflow target of 0.1 diverged
       (GPL-0305).
     - minor
     - ``block/pnr.tcl`` uses 8 x 8 bins and stops at an overflow of 0.2. A netlist that
       diverges fails ``make block``.
     - ``make block`` in CI; two runs in a row gave the same DEF and SPEF.
   * - B6
     - The block's OUT is ret2's Q, whose bench covers 5 fF; the wire to the pin takes
       2.68 fF, so a user's load outside the block must stay under about 2.3 fF.
     - minor
     - None in this block: ``block/README.md`` states it. The full block drives OUT from
       ``kv_tspc_dff_2``.
     - ``make block``'s routed-load check (ret2/Q).
   * - B7
     - The flop models took a clock's first known level for an edge. In the block the
       4/5's Q and each Q_N start high, so at power-up the models' counter toggled to 1111
       where the stated start is 0000. signoff's ``logic`` of the block agreed only
       because the extracted block started from s alone also lands at 1111 (B8).
     - serious
     - The models (``tools/verilog.tcl``) ignore the clock's first known level. The block's
       ``logic`` then never sees OUT at two known levels, since the models of
       ``kv_tspc_dff_1`` and ``kv_tspc_dffand2_1`` start unknown and the MC register's
       unknown state reaches the 4/5 (DR21); it stays on the pending list until the full
       block brings its own vectors and start.
     - ``tests/verilog.test`` (verilog-toggle-18: two toggles whose clocks start high keep
       state 0 until CLK rises); ``make sim-block`` and ``tests/mc_arrival.test`` on the
       new models.
   * - B8
     - The extracted block started from its storage nodes s alone does not start in state
       0: in the six stages whose clock starts high, s is driven from y, which the
       operating point leaves high, so the counter starts at 1111 and the first output
       period of a run at P = 5 is 38 input periods at both corners.
     - minor
     - The block's start (``[[cell]]`` in ``signoff/kavel.toml`` and the study's deck)
       also sets y low in those six stages (cnt1 to cnt4, mcreg, ret1).
     - ``study/block_ratio/run.tcl`` at both corners: 69, 69 with y set, 38, 69, 69 with s
       alone (*kavel: CI budget*, the extracted block).
   * - B9
     - At ff 1.2 V 125 C every cell failed at its 0.64 ns CLK max_transition; the block
       divided by 1.
     - serious
     - CLK max_transition from slew-limit runs at twelve corners.
     - ``slew_CELL``, ``slew_kv_presc64_79``; char-slew tests.
   * - B10
     - The lowest input rate read as a bound for any chip, and the models' first CLK edge
       went unstated.
     - minor
     - Both documents narrowed.
     - None: documents only.
