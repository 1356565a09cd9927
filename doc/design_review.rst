===========================================================
Second design review: four cases simulated on kv_tspc_dff_1
===========================================================

Four cases came from a second review of the plan (*kavel: architecture*). The reviewers
simulated nothing, and any of the cases could have been wrong. This note records what was
simulated to test each case, using the parts that exist now, and what each part must do
when it is built. The first review (*kavel: design review of the plan*) is cited by its
finding ids (DR1 to DR12).

Where each case stands
======================

.. list-table::
   :header-rows: 1

   * - case
     - result of the runs below
     - status
   * - 1, output retimer
     - holds (stand-ins at the slow corner)
     - not built yet: the rule is on the block's ratio row of the pending list
   * - 2, dip at each CLK rise
     - the dip is on ``s`` only; Q and Q_N stay inside 20%/80%
     - handled by the flop's static output inverters; the band rule is on the rate-bench
       rows of the pending list
   * - 3, hold at low rates
     - wrong as stated: the outputs held through the low phase; the flop fails first while
       CLK is high
     - the two-strobe rule is on the rate-bench rows of the pending list
   * - 4, setup by a fixed window
     - holds
     - not built yet: the rule is on the characteriser's rows of the pending list

What exists now, and so what was simulated
===========================================

* The flop ``kv_tspc_dff_1`` as its **schematic** subcircuit. The cell's layout was drawn
  in the same step, but these runs did not use it or its extraction.
  ``study/review_cases/emit.tcl`` sources the cell file
  ``cells/kv_tspc_dff_1.tcl`` and writes ``study/review_cases/kv_tspc_dff_1.sp`` with the
  sizes from its ``sizes`` dict substituted: clock devices n 0.70 / p 1.00 um, read n 0.35 /
  p 0.50, hold n 0.35 / p 0.50, output inverters n 0.50 / p 0.80, all L = 0.13 um. Node
  names below follow the cell's comments: ``x`` (stage 1), ``y`` (stage 2, precharged while
  CLK is low), ``s`` (stage 3, the storage node), then ``Q = !s`` and ``Q_N = !Q``.
* ngspice-45 with the kit's PSP OSDI models and ``cornerMOSlv.lib``. The corners used are
  slow ``mos_ss`` at 1.08 V and 125 C (the corner of the specification), typical ``mos_tt``
  at 1.20 V and 25 C, and fast ``mos_ff`` at 1.20 V and 125 C. The fast-hot corner is the
  leaky one and lies beyond the specification.
* Clock edges are 20 ps from 20% to 80%, given as 33.3 ps linear ramps. Runs use one thread
  and involve no randomness.
* The 4/5, the toggle cell, the ripple counter, the block and the characteriser are not
  built. Where a case needs one of them, it is stood in for by ``kv_tspc_dff_1`` instances,
  as each case says.

Decks, all in ``study/review_cases/``: ``case1_ss.sp``, ``case1_bandf_ss.sp``,
``case1_bandr_ss.sp`` (body ``case1_body.inc``); ``case2_ss.sp``, ``case2_tt.sp``
(``case2_body.inc``); ``case3_ss.sp``, ``case3_ff.sp`` (``case3_body.inc``); and
``case4_ss.sp`` (``case4_body.inc``). ``run.sh`` does the following:

* re-emits the subcircuit;
* runs every deck in its own folder under ``/tmp/kavel_review``, four at a time;
* writes each deck's ``RESULT`` lines to ``study/review_cases/results.txt``.

Every figure below comes from that file, and the deck that produced it is named beside it.
A full rerun takes about 3 minutes on 4 cores.

Case 1: the output retimer samples a ripple-counter bit
========================================================

**The case.** The plan, section 11, retimes the block's output with ``kv_tspc_dff_1``
clocked by CLK, and that flop samples Q4, the last stage of the ripple counter. Q4 changes
a fixed delay *d* after a CLK edge: one 4/5 delay plus four toggle delays. That delay is
the same at every input rate. At any rate where *d* falls close to a whole number of input
periods, Q4 changes inside the retimer's sampling window. The fix the case suggests is to
capture Q4 first in a flop clocked by the 4/5 output, then retime that flop's output with
CLK.

**What was run** (slow corner only):

* Stand-ins in ``case1_body.inc``:

  * ``X0`` is a ``kv_tspc_dff_1`` toggling on CLK (D = its own Q_N) in place of the 4/5's
    output flop. Its Q_N (``n0``) is the "4/5 output", because the 4/5's output is also a
    Q_N pin (!Q1, the plan, section 10).
  * ``X1`` to ``X4`` are ``kv_tspc_dff_1`` toggle stages. Each is clocked by the previous
    stage's Q, and ``q4`` is Q4.
  * Each stage output carries 1 fF for the MC logic and wiring.
  * ``XR`` is the plan's retimer (D = Q4, clocked by CLK).
  * ``XC`` followed by ``XR2`` is the suggested fix (``XC`` clocked by ``n0``, D = Q4;
    ``XR2`` clocked by CLK).

* Each run lasts 100 input cycles. The second rise and the second fall of Q4 are traced
  back stage by stage to the CLK edge that caused them.
* Rates:

  * ``case1_ss.sp``: 0.25, 0.5, 0.75, 1.0, 1.25 and 1.5 GHz.
  * ``case1_bandf_ss.sp``: periods of 1000, 990, 980, 970 and 960 ps.
  * ``case1_bandr_ss.sp``: periods of 920, 905, 890, 875 and 860 ps.

  The last two decks cover the two bands that the first deck points to.

**Results.** Q4's delay after the CLK edge (``case1_ss.sp``):

.. list-table::
   :header-rows: 1

   * - input rate
     - Q4 rising: *d* (ps)
     - Q4 falling: *d* (ps)
   * - 1.5 GHz
     - 900
     - 913
   * - 1.0 GHz
     - 900
     - 917
   * - 0.75 GHz
     - 906
     - 963
   * - 0.5 GHz
     - 914
     - 975
   * - 0.25 GHz
     - 957
     - 1035

At 1.5 GHz the delay splits as follows for a rising Q4 (``case1_ss.sp``). The 4/5 stand-in
takes 243 ps from CLK to ``n0``. The stages from Q1 to Q4 take 179, 163, 162 and 152 ps.
A falling Q4's last stage takes 183 ps. So *d* is about 0.9 ns. That is longer than the
top rate's period (667 ps) and shorter than 1 ns, which means *d* equals one input period
at some rate between 1.0 and 1.5 GHz.

Near that rate the plain retimer ``XR`` behaves as follows (``case1_bandf_ss.sp`` and
``case1_bandr_ss.sp``; the normal CLK-to-Q of ``XR`` is 102 ps for a rising output and
160 ps for a falling one):

.. list-table::
   :header-rows: 1

   * - period (ps)
     - Q4 edge
     - Q4 change relative to the nearest CLK edge (ps)
     - XR captures it after (cycles)
     - XR CLK-to-Q (ps)
   * - 1000
     - falling
     - -82.5
     - 1
     - **363**
   * - 990
     - falling
     - -73.0
     - 2
     - 156
   * - 920
     - rising
     - -20.0
     - 1
     - **305**
   * - 905
     - rising
     - -6.0
     - 2
     - 94

Read this way:

* A falling Q4 reaches the output one input period later once the period drops from 1000
  to 990 ps (about 1.00 to 1.01 GHz). A rising Q4 does the same between 920 and 905 ps
  (about 1.09 to 1.10 GHz).
* At the edge of each band the retimer's CLK-to-Q grows 2.3 to 3 times. Both the push-out
  and the change of capturing edge lie inside one step of these runs (10 to 15 ps of
  period).
* Between the two bands (periods of 920 to 990 ps) the output's falling edge is one input
  period later, relative to its rising edge, than at other rates. That changes the duty
  cycle but not the period, so a count of output periods cannot see it.
* The hold side is benign. Across every run in the three decks, ``XR`` held its old level
  to within 1.5% of VDD even when Q4 changed up to 56 ps after an edge.

The simulation has no noise or jitter, so it cannot show cycle-to-cycle variation. Near a
band edge, the case's claim that noise chooses between two sampling edges (so output periods
vary by one input period) is an inference from the push-out and from how narrow the bands
are. It was not simulated.

The suggested fix (same decks):

* ``qc`` changes 393 to 420 ps (rising) and 462 to 494 ps (falling) after the CLK edge, at
  every rate from 0.25 to 1.5 GHz.
* ``XR2``'s CLK-to-Q stayed at 101 to 109 ps (rising) and 158 to 169 ps (falling) in every
  run, including the band rates where ``XR`` was pushed out.
* At 1.5 GHz (``case1_ss.sp``), the period minus ``qc``'s delay is 273 ps (rising) and
  203 ps (falling). Taking away the setup found in case 4 (rule 1: 18 ps for a rising D and
  82 ps for a falling D) leaves about 255 ps and 120 ps of slack.
* The capture flop has far more room. Q4 arrives 656 to 672 ps after the ``n0`` edge
  (``case1_ss.sp``, 1.5 GHz). The real 4/5 output period is at least 4 input periods,
  2667 ps at 1.5 GHz, which leaves about 1.9 ns. This margin is a hand calculation: the
  stand-in clocks ``XC`` every 2 input periods.
* ``qc``'s change would reach the next CLK edge's window only for periods below about
  463 + 83 = 546 ps (about 1.8 GHz, a hand calculation). That is outside the range.

**Verdict: holds** for the stand-ins at the slow corner, schematic level. The bands lie
below the top rate, as the case said.

The block's timing note (the plan, section 11) must use the two-flop retimer:

* capture Q4 on the 4/5 output edge;
* retime with CLK;
* budget (4/5 output delay + capture flop CLK-to-Q + retimer setup) < one input period at
  the top rate. Here that is 463 + 83 = 546 ps of 667 ps, before extraction, so it must be
  re-checked on extracted cells.

A rate search on a 100 MHz grid (the plan, section 12) is unlikely to find this fault.
Near 1 GHz the grid steps about 90 to 100 ps of period at a time, while each band lies
inside a 10 to 15 ps step here. In a noise-free simulation the fault shows only as
push-out and a shifted duty cycle, not as a wrong ratio. The fix has to come from the
structure, not from a search.

Not run: the real 4/5 (merged-AND flops, MC load), the real toggle cell, the typical
corner, extraction, and noise or jitter.

Case 2: dip on a held-high storage node at each CLK rise
=========================================================

**The case.** While CLK is low, stage 2 precharges ``y`` high. When the flop holds a 0,
``s`` should stay high. At the next CLK rise, stage 3's clocked nmos turns on while ``y``
is still high, so ``s`` is pulled down until ``y`` has discharged. A deep enough dip would
put an extra edge on an output that clocks the next stage. A strobe in the middle of the
phase cannot see it.

**What was run:**

* D held low, with the clock at 1 GHz and at 3 GHz.
* A load of 1 fF and of 5 fF on both Q and Q_N.
* Six cycles. The first two let the start settle.
* For each rise from the 3rd to the 6th, the minimum or maximum of ``s``, Q and Q_N over a
  window from a quarter period before the rise to a quarter period before the next rise.
  The windows tile the run.
* ``case2_ss.sp`` (slow corner) and ``case2_tt.sp`` (typical corner).

**Results** (every rise from the 3rd to the 6th gives the same figures to within 0.001%):

.. list-table::
   :header-rows: 1

   * - deck
     - clock
     - load
     - ``s`` min (V, dip as % VDD)
     - Q max (% VDD)
     - Q_N min (dip as % VDD)
   * - case2_ss.sp
     - 1 GHz
     - 1 fF
     - 0.647 (40.1%)
     - 1.9%
     - 0.55%
   * - case2_ss.sp
     - 1 GHz
     - 5 fF
     - 0.649 (39.9%)
     - 1.0%
     - 0.19%
   * - case2_ss.sp
     - 3 GHz
     - 1 fF
     - 0.672 (37.8%)
     - 1.7%
     - 0.55%
   * - case2_ss.sp
     - 3 GHz
     - 5 fF
     - 0.674 (37.6%)
     - 0.9%
     - 0.19%
   * - case2_tt.sp
     - 1 GHz
     - 1 fF
     - 0.745 (37.9%)
     - 1.8%
     - 0.52%
   * - case2_tt.sp
     - 3 GHz
     - 5 fF
     - 0.760 (36.7%)
     - 1.0%
     - 0.20%

The dip is real and deep. ``s`` loses 37 to 40% of VDD at every rise, reaching its minimum
44 to 46 ps (slow corner) or 29 to 31 ps (typical corner) after CLK crosses 50%. Even so, the
outputs never leave their 20%/80% bands, in all 8 settings. Q stays below 1.9% and Q_N
above 99.4% of VDD. The output inverter absorbs the dip. The lowest ``s``, 0.647 V at the
slow corner, is 0.107 V above VDD/2. The inverter's actual switching point was not
simulated.

**Verdict: does not hold for this flop's pins.** The 4/5 takes its outputs from Q and Q_N,
which are inverters on ``s``, so it never sees ``s`` itself. The case would hold for a cell
that exposed ``s`` or ``y``, or used either to clock something.

The remaining margin on ``s`` is small and comes from schematic sizes, so the rule stays
for the rate benches (the plan, section 8): **fail any step where a held output leaves its
20%/80% band between expected edges**, at the lightest load and at the datasheet load.
This means min/max windows between expected edges, not only strobes. The rule costs a few
``meas`` lines and would catch the dip on extracted or merged-AND cells, where ``y``
discharges more slowly.

Not run: the fast corner, the extracted cell, and D patterns other than held low.

Case 3: hold at low clock rates
===============================

**The case.** With D changing every cycle, the middle of an output phase is the falling
CLK edge. That is where the plan's rate bench strobes (the plan, section 8). The storage
node ``s`` floats while CLK is low, so it may leak away by the next rising edge, after the
strobe has already passed. The case asks for a second strobe just before the next rise.

**What was run:**

* D toggling every cycle, changing 100 ps after each CLK rise, as a divider's D does one
  CLK-to-Q after the edge.
* A 1 fF load.
* Clock rates of 100, 30, 10, 3, 1, 0.3 and 0.1 MHz.
* Six rises per run, with ``.tran`` TMAX = T/50. The first rise settles the start. Rises 2
  to 5 capture 1, 0, 1 and 0.
* Strobes on ``s``, Q, Q_N (and ``x``, ``y``) at the falling edge's 50% point and 1 ps
  before the next rise starts.
* Pass means a full level: Q past 80% (or below 20%) and Q_N the opposite.
* ``case3_ss.sp`` (slow corner, hot) and ``case3_ff.sp`` (fast corner at 1.20 V, hot,
  beyond the specification).

**Results** (each held value passed or failed the same way in both of its cycles):

.. list-table::
   :header-rows: 1

   * - deck
     - clock
     - captured 1: falling-edge strobe / end strobe
     - captured 0: falling-edge strobe / end strobe
   * - case3_ss.sp
     - 100 MHz to 1 MHz
     - pass / pass
     - pass / pass (``s`` at the end 0.95 V at 100 MHz, down to 0.88 V at 1 MHz)
   * - case3_ss.sp
     - 0.3 MHz
     - **fail** (Q 0.025 V, ``s`` 0.64 V) / **fail** (Q 0.28 V)
     - pass / pass (``s`` 0.86 V at the end)
   * - case3_ss.sp
     - 0.1 MHz
     - **fail** (Q 0.00 V) / **fail**
     - pass / pass (``s`` 0.91 V, then **0.71 V** at the end; Q 0.003 V)
   * - case3_ff.sp
     - 100 and 30 MHz
     - pass / pass
     - pass / pass
   * - case3_ff.sp
     - 10 MHz
     - **fail** (Q 0.003 V) / **fail**
     - pass / pass
   * - case3_ff.sp
     - 3 MHz
     - **fail** / **fail**
     - pass / pass (``s`` 0.83 V at the end)
   * - case3_ff.sp
     - 1 MHz
     - **fail** / **fail**
     - **fail** (Q 1.20 V) / **fail** (Q 1.12 V)
   * - case3_ff.sp
     - 0.3 and 0.1 MHz
     - **fail** / **fail**
     - **fail** (Q 1.20 V) / *pass* (Q 0.009 and 0.001 V)

The ``x`` and ``y`` strobes in the same decks show where these failures start. They start
while CLK is **high**, not while it is low:

* **Captured 1, D falls after the edge.** ``x`` floats low and leaks up through the clocked
  pmos of stage 1 (1.00 um wide) against the off read nmos (0.35 um). ``MN2`` starts to
  conduct and discharges ``y``, which is floating high, so ``s`` rises and Q falls.
  Examples: at the slow corner and 0.3 MHz, ``y`` is 0.44 to 0.54 V at the falling edge
  instead of 1.08 V. At the fast corner and 0.1 MHz, ``x`` is 1.18 V.
* **Captured 0, D rises after the edge.** ``y`` floats low and leaks up through the clocked
  pmos of stage 2 (1.00 um) against ``MN2`` (0.35 um). At the fast corner and 1 MHz, ``y``
  is 1.05 V at the falling edge instead of 0 V.

The case's own mechanism was also seen. At the slow corner a high ``s`` droops while CLK is
low:

* at 1 MHz, from 1.075 V at the falling edge to 0.88 V at the end;
* at 0.1 MHz, from 0.91 V (``y`` had already leaked up to 0.52 V while CLK was high) to
  0.71 V at the end of the 5 us low phase.

That takes ``s`` out of its 80% band, but Q stayed at a full level at every end strobe
where the falling-edge strobe had passed.

The opposite happened twice: at the fast corner, 0.3 and 0.1 MHz, captured 0. The
falling-edge strobe shows the wrong output, and the end strobe shows the right one, because
``s`` leaked back during the low phase. An end strobe alone would have passed that cycle.

**Verdict: does not hold for this flop as stated.** The low-phase leak of ``s`` exists,
but it did not reach Q or Q_N at any rate run. The flop fails first in the CLK-high phase,
which the plan's falling-edge strobe sees. Still, the two strobes catch different failures,
and together they cost two ``meas`` lines per output and phase. The rule for the rate
benches: **strobe each output at the falling CLK edge and just before the next rising
edge, for both held values, and require a full level (20%/80%) at both.**

These runs also bracket the flop's low-rate limit, with D toggling every cycle:

* slow corner, hot: passes 1 MHz, fails 0.3 MHz;
* fast corner, hot: passes 30 MHz, fails 10 MHz.

That limit is well above the 0.1 MHz that the plan, section 16 measured for a plain TSPC
divide-by-2 with other sizes (nmos 0.5, pmos 0.8). This flop's clock pmos to read nmos
width ratio is 1.00 to 0.35.

A hand calculation from the bracket, not simulated: the counter's last stage is clocked at
about f_in / 36. At a 0.25 GHz input (the low end of the range in case 1) that is about
7 MHz. That is below the 10 MHz at which the fast-hot runs already fail, but above the
slow-hot bracket.

Not run: D held constant, other loads, bisection inside the brackets, the typical corner.

Case 4: setup and hold by a fixed pass window
=============================================

**The case.** The plan, section 7 bisects setup and hold with "pass = output strobed at
the right level within a fixed window". CLK-to-Q can then grow almost up to the window, so
the Liberty setup is optimistic compared with the delay tables. The case proposes setup
and hold at 10% CLK-to-Q push-out, with a full output level.

**What was run** (``case4_ss.sp``, slow corner, one point):

* CLK and D edges of 20 ps (20-80%), 2 fF on Q and Q_N.
* A first CLK rise stores the opposite value. The second rise (50% point at ``tc``) is the
  sampled edge.
* Setup: D moves to the new value at ``tc - tsu``.
* Hold: D is at the new value from ``tc - 600 ps`` and leaves it at ``tc + th``.
* 14-step bisections between a failing and a passing end, both tried first, under three
  rules:

  * rule 1: Q crosses 50% no later than 1.1 x the early-data CLK-to-Q, and Q is past
    80%/20% 400 ps after the edge;
  * rule 2: Q past 50% at 400 ps (a fixed window);
  * rule 3: Q past 80%/20% at 400 ps.

**Results.** The early-data CLK-to-Q is 101.4 ps for Q rising and 160.9 ps for Q falling.
A second simulation with other stimulus gives the same figure and the same sense: the plain
retimer of case 1 shows 102 ps rising and 160 ps falling (``case1_ss.sp``).

.. list-table::
   :header-rows: 1

   * - figure
     - rule 1 (10% push-out)
     - rule 2 (400 ps window, 50%)
     - rule 3 (400 ps window, full level)
     - rule 1 minus rule 2
   * - setup, capture 1
     - 18.0 ps (CLK-to-Q 111.6)
     - -9.4 ps (CLK-to-Q **396.8**, Q at 400 ps **50.6%**)
     - -7.7 ps (CLK-to-Q 282.7)
     - 27.4 ps
   * - setup, capture 0
     - 82.5 ps (CLK-to-Q 176.9)
     - 63.0 ps (CLK-to-Q **399.8**)
     - 63.9 ps (CLK-to-Q 369.7)
     - 19.4 ps
   * - hold, capture 1
     - -59.6 ps (Q at 400 ps 80.7%)
     - -60.3 ps (CLK-to-Q 112.7, Q at 400 ps **50.4%**)
     - -59.6 ps
     - 0.7 ps
   * - hold, capture 0
     - 41.5 ps (CLK-to-Q 176.9)
     - 26.6 ps (CLK-to-Q **399.3**)
     - 28.3 ps (CLK-to-Q 327.0)
     - 14.8 ps

**Verdict: holds for this flop.**

* The fixed-window setup is 19 to 27 ps shorter than the 10% push-out setup.
* At the window's boundary, CLK-to-Q is 2.5 to 3.9 times the early-data value. The delay
  tables would never show that.
* A 50% strobe also accepts an output left at mid-rail. At the rule 2 boundaries Q sits at
  50.6% and 50.4% of VDD 400 ps after the edge: stage 2 stopped part way, and ``s`` holds
  an intermediate level.
* In the hold case for capture 1, Q crosses 50% at 113 ps but is only at 50.4% at
  400 ps. A push-out rule without a level check would pass it. This is why rule 1 also
  needs the full level.

The rule for the characteriser (the plan, section 7): **setup and hold at 10% CLK-to-Q
push-out over the early-data value at the same slew and load, and the output at a full
level (past 80%/20%) at the strobe.**

Not run: the other points of the 3 x 3 table, the typical corner, and how far Q keeps
sagging after 400 ps in the partial captures.

What the results suggest for the flop
=====================================

These are suggestions from schematic runs. None of the changes was simulated.

1. **The low-rate limit is set in the CLK-high phase.** ``x`` and ``y`` float there and
   leak through the 1.00 um clock pmos against 0.35 um read nmos (case 3). Ways to lower
   the limit include a smaller ``wp_clk``/``wn_read`` ratio, a longer or stacked clock
   pmos on those nodes, and a keeper. The sizing study (the plan, section 12) should run
   fmin with D toggling every cycle: the case 3 failures needed D to change right after
   the edge, as in the toggle cell. It should compare the result with the binding fmin
   before the sizes are fixed.
2. **The dip on ``s``** is 37 to 40% of VDD at every rise with a held 1 (case 2), leaving
   0.107 V above mid-rail at the slow corner before extraction. A weaker stage 3 nmos
   stack relative to ``y``'s discharge path would reduce it. Neither Q nor Q_N glitches
   anywhere near 50%: the largest excursions are 1.9% on Q and 0.55% on Q_N.
3. **Partial captures** near setup and hold leave ``s``, and so Q, at an intermediate held
   level (case 4). This is inherent to the TSPC stage. It is why the characteriser and the
   rate benches must require full levels.
