# kavel: characterisation

`make lib` characterises every drawn cell at both locked corners and writes
`build/views/liberty/kavel_typ_1p20V_25C.lib` and `kavel_slow_1p08V_125C.lib`. It runs
ngspice on exactly the netlist that signoff simulates (`build/extracted/CELL.spice`, made by
`make extract` with `signoff extract`), under a header with the kit's `cornerMOSlv.lib`
section, temperature and supply of the corner. CI runs it on every landing, and signoff's
`rebuilt` check compares the result with the committed files in `liberty/`. `make views`
copies them there, makes the Verilog models from them again and regenerates the planted
`min_period` fault.

The code is the Tcl package `kavel::char` (`lib/char`): deck text and settings in
`decks.tcl`, the measurements in `measure.tcl`, the job pool in `pool.tcl` and the Liberty
text in `liberty.tcl`. `tools/char.tcl` lists the jobs and writes the files, and
`tools/char_job.tcl` runs one job in a child process.

## Jobs

Each cell has a fixed list of jobs at each corner, made from its source's function. A
flop gets a delay, an input and four constraint jobs for each data input; that input moves
while the others stand at levels that let it set the next state alone (for D1 AND D2, the
other input high). A toggle cell (next state IQN, no data input) gets one delay and one
input job, starts from the power-up nodes its source states, and has no setup or hold. A
job runs in its own folder under `build/char/CORNER/CELL/JOB/`, with the kit's `.spiceinit`
beside its decks and one ngspice thread. The pool starts `nproc` jobs at a time, longest
first, and a job that needs a delay job's tables waits for it.

| job | what one ngspice run sweeps | gives |
|---|---|---|
| `delay_PIN` (a toggle: `delay`) | 7 CLK slews by 7 loads (`alterparam`, `reset`, `tran`) | CLK-to-Q and CLK-to-Q_N delays and slews, energy of each output edge |
| `setup_rise_PIN`, `setup_fall_PIN`, `hold_rise_PIN`, `hold_fall_PIN` | the 3 x 3 grid of data slew by CLK slew, one bisection step a run | setup and hold of each data edge |
| `width_high`, `width_low` | 3 CLK slews, storing 0 and 1 (a toggle: the bit its sequence stores), one bisection step a run | `min_pulse_width` of CLK |
| `inputs_PIN` (a toggle: `inputs`) | 7 slews, thirteen input events each (a toggle: eight CLK edges) | pin capacitance of CLK and the data input, energy of input edges that move no output |
| `leakage` | one instance for each state of CLK, the data inputs and Q | leakage of each state |
| `fmax`, `fmin` | the rate bench's searches at this corner | `min_period`, and the lowest rate for the header |
| `slew_limit` | the rate bench's fixture with slow CLK edges, the step at most a twentieth of the ramp; a flop also with its data from a source | the highest CLK slew at which the cell still works, at one corner of the slew-limit set below |

The slew-limit job does not run at the two Liberty corners alone. It runs once for each
cell at every corner of typical, slow and fast transistors at each supply and temperature of
the locked corners (1.08 V and 1.2 V, 25 C and 125 C), twelve in all, and both files take
their CLK `max_transition` from the same runs. A TSPC stage relies on a fast CLK edge: while
a slow edge crosses the middle of the supply, its clocked nMOS and pMOS conduct together and
the stage can pass its input on. Fast transistors conduct over more of the ramp, so the
cells stop at the lowest slew there (ff, 1.2 V, 125 C).

Where a flop has more than one data input, its delay and slew tables are the slowest of
its delay jobs at each entry, because signoff wants the slowest side state, and its energy
tables their mean.

A job that fails, prints an error, leaves a waveform missing, garbled or short, or finds an
output that never reaches its level, is named with its message. `make lib` then exits
non-zero and the corner's file is written without that cell.

## Definitions

The driver is a straight ramp whose 20%-80% time is the table's slew. Delays run from 50%
of CLK to 50% of the output, and slews are the output's 20%-80% times, both taken from the
waveform by linear interpolation between time points. Every output carries the table's load
at once, so CLK-to-Q_N includes Q's load as well. An output must stand within 10% of its
rail at the end of every trial; otherwise the job fails.

| figure | how it is measured |
|---|---|
| delay and slew tables | Three CLK edges a spacing apart store 0, 1 and 0; D moves a quarter spacing before the second and third, with a 20 ps slew. Axes: CLK slews 10, 20, 40, 80, 160, 320, 640 ps and loads 0.5 to 32 fF, doubling. |
| setup, hold | The time from D's 50% point to CLK's (setup) or from CLK's to D's (hold) at which CLK-to-Q is 10% longer than with D moved a quarter spacing away, and every output ends at its level. Bisection from -1 to +2 times the delay table's CLK-to-Q at that CLK slew and the lightest load, five steps after both ends are tried (a failing end is widened at most three times). The passing end is stated. Grid: 20, 80, 320 ps for both slews, load 0.5 fF. |
| `min_pulse_width` | The same rule for the width of a CLK high pulse that ends, or a CLK low pulse that starts, an edge storing a new bit. The wider of storing 0 and 1. The bisection starts at the pulse's own ramp, which is the stated width where the cell works there. |
| capacitance | Charge drawn from the input's source over the edge's spacing, over the swing, at the first slew. `rise_capacitance` and `fall_capacitance` are means over the events of that edge, and `capacitance` their mean. |
| leakage | A transient sets each state, and the DC operating point from its last node voltages gives the supply's power. A floating dynamic node settles there where its leakage balances. Where the operating point loses an output level, the figure is the power of the state the cell settles into with the same inputs, and the header names those states. `cell_leakage_power` is the mean over the states. |
| internal energy | Energy from VDD over the edge's spacing, less leakage over that time, less half of CV2 for each switching output's load. An edge that moves both outputs has its energy split in half between Q's and Q_N's tables. Input pins carry the energy of edges that move no output. A toggle's rising CLK edge always moves the outputs, so CLK's rise_power there is a table of zeros. |
| `min_period` | 1/fmax of the rate bench's fmax search at this corner, on the extracted netlist, rounded up at the printed precision (0.1 ps). The bench `period_CELL` clocks the cell at exactly this period at both corners. |
| `max_transition` | On CLK, the lowest over the twelve slew-limit corners of the highest CLK slew at which the cell still worked there, and never above the tables' last slew, 640 ps. At each corner the job tries 640 ps, then the tables' slews downward to the first that passes, then bisects on a log scale between it and the next in four steps; a cell that fails at every slew of the tables fails the job. A step passes when the rate bench's strobes and bands hold with the fixture's loads: a flop is run with its data from a source that changes a quarter period after each CLK edge in the cycle 0, 1, 1, 0, then as a divide-by-2. On the data inputs, the tables' last slew. The header names each corner where a cell stops below 640 ps, with the slews that passed and failed there. |
| fmin | The rate bench's fmin search at this corner. Liberty has no attribute for it, so it is written in the header's comment. |

The largest time step follows the output's own edge, a fifth of about 25 ps plus 3 ps a fF
of load, within 1 and 10 ps. With it tied to the input slew, as first planned, the light-load
slews came out 7% to 9% long against a 1 ps run. Bisection trials compare a delay with a
reference run at the same step, so they take 10 ps and a shorter spacing.

## The 4/5 and other composite cells

`kv_div45_1` holds only X lines of flops. `lib/kavel/compose.tcl` reads its state machine
from those lines and the flops' own functions: one state node a flop, the next state of
each node over MC and the nodes, and the output as one node or its complement (Q is !IQ1).
Liberty states it as a `statetable` with a row for each level of MC and each of the eight
states at a rising CLK, generated from the same machine. Every deck starts from a state
set by `.ic` lines on the flops' storage nets (`x1_s`, `x2_s`, `x3_s` of the extracted
netlist; each holds the complement of its flop's state), so no deck walks the divider
there through clock cycles. The states used are the first, in the order reached from the
power-up state 000, that show what each job needs.

| job | start state and stimulus | gives |
|---|---|---|
| `delay_MC0`, `delay_MC1` | 010, MC tied low or high, three CLK edges; the first stores IQ1 = 1 (Q falls), the third IQ1 = 0 (Q rises) | the delay and slew tables of Q, the slower of the two jobs at each entry |
| `setup_rise_MC` and the other three | 110: MC stands at the other level through the first edge (to 100 or 101), and the second is the edge that sets the count, where MC decides IQ3 and Q rises | setup and hold of MC, judged on flop 3's Q (`q3`) with the push-out rule, and every flop's Q at its level at the end |
| `width_high`, `width_low` | 000 (Q falls at the judged edge) and 110 (Q rises), MC tied low, one deck with the `.ic` levels as parameters | `min_pulse_width` of CLK; a trial passes only when all three flops end in the right state |
| `inputs_MC` | 000; MC moves only while CLK is low | capacitance of CLK and MC, energy of MC's edges and of CLK's fall |
| `leakage` | each of the six states reachable from 000, with CLK low (set by `.ic`) and CLK high (stored by an edge), and MC at both levels: 24 states, each with its own operating point | `leakage_power` with `when` over CLK, MC and IQ1 to IQ3 |

MC's effect does not show on Q at the edge that takes it, so its setup and hold are judged
on the internal node it decides. signoff cannot judge them on Q either, and says so in its
`arcs` notes. The rate bench exercises MC's setup at half a clock period in its fixed
pattern (section on the rate bench in the README).

Its slew limit needed a finer step than the rate bench's own. With a step of a fiftieth of
the period the 4/5 failed at a 1 ns CLK slew at the typical corner, and with 50, 20 and
5 ps steps it worked there; the slew-limit job therefore caps the step at a twentieth of
the ramp.

## What signoff found

`signoff run` re-simulates the Liberty in its `arcs` check and reads it with OpenSTA and
Yosys in `liberty`. In the signoff run inside run F of *kavel: CI budget* (commit d33312e),
every delay, slew, setup, hold, pulse-width, capacitance, energy and leakage item of the
extracted `kv_tspc_dff_1` passed at both corners, and each constraint was shown to work at
its stated value and to be disturbed 30% short of it. `logic` passed for Liberty and Verilog
at both corners, and `period_kv_tspc_dff_1` gave 1 at both.

The first leakage figures were transient means 20 ns to 40 ns after each state was set. In
`signoff run --only liberty,arcs,logic,rebuilt` on the working tree before commit 004d309,
signoff's DC operating point gave 207.8 nW at the typical corner in the state CLK=0, D=0,
Q=0, where the transient gave 1.03 nW. With the clock held low, the dynamic storage node
settles part way between the rails and the output inverter draws current while Q still
reads 0. The DC figure is the one that lasts, so the job now takes it. The states that the
operating point loses kept their transient figures at first, and one came out at -67 pW at
the typical corner, a mean of capacitive currents rather than leakage; they now take the DC
figure of the state they settle into. The datasheets show the resulting spread over the
states at each corner.

In the signoff run inside run M of *kavel: CI budget* (commit 8d1d23b) every `arcs`,
`liberty` and `logic` item of `kv_div45_1` passed at both corners, and so did those of the
three flops. signoff notes that it did not simulate the 4/5's setup and hold of MC, nor
CLK's energy, since no input sequence shows them on Q. Those figures are compared in
`tests/char.test` (char-sim-div45-1, -2) with the merged-AND flop's D2 setup and hold and
with the sum of the three flops' CLK fall energies, within 0.75 to 1.35; the first
characterisation gave ratios of 0.94 to 1.21.

## Cost

`build/char/seconds.txt` lists each job's seconds after every run. Figures for the whole of
`make lib` on two cores are in *kavel: CI budget*.
