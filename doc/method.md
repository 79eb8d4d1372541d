# Method

We characterise the C-extracted netlist of each cell, the one that `signoff extract signoff/hd.toml` writes to `build/extracted/CELL.spice` from the kit's layout. It carries the drain areas and perimeters that set the drain junction diode, and the wiring capacitance of the output node. The models are the corner's section of `libs.tech/combined/sky130.lib.spice`, written out as plain `.include` lines so that ngspice loads them once per job in well under a second.

## Strike testbench

Every output-state (one output of one cell at one corner, in one static input state) is a job of its own, and so are the truth table and pin capacitance of each cell at each corner. A job runs in one interactive ngspice session (`ngspice -p`, one thread) with its own run folder, and loads the models once. Jobs start longest first, by the transistor count of the cell, so that fa_1's 48 output-states do not leave the other cores idle at the end of a run. Each finished job prints one line to stderr, with the jobs done of the total, the cell, corner, output and state, its strikes, how many of them were run again on a longer window, its strike seconds and its seconds.

The deck template is `ecglitchwatch/decks/strike.sp`. Inputs are held by DC sources at 0 V or Vdd, VPWR and VPB sit at Vdd, VGND and VNB at 0 V, and every output carries a 5 fF load. That is about two inv_1 inputs: an eighth of the 19.2 fF that we measure on inv_8's input at tt is 2.4 fF. Every output also carries its own pair of strike sources, which stay at zero gain unless that output is struck.

The strike is a VCCS driven by one unit shape, `EXP(0 1 td tau_beta td tau_alpha)`, which is exactly e^(-t/tau_alpha) - e^(-t/tau_beta) after td. Its gain is Ipeak, so a strike is set by altering one gain. The load and both taus form the bench's strike setup (`strike.Setup`), which fills the template's load and source lines, converts charge to Ipeak, drives the node model and is recorded in the run's conditions. A study can set it, and a tau_beta that is not above 0 and below tau_alpha is refused. An output held high is struck from the output to VNB, and one held low from VPB into the output. Every session opens with a check of its sources, both of every output. One strike of 1 fC from each source, run to td + 20 tau_alpha (150 ps), where Eq. 1's current has fallen below 1e-8 of its peak, must integrate to +1 fC within 0.5%, with its current peaking where Eq. 1 puts it, tau_alpha tau_beta ln(tau_alpha/tau_beta)/(tau_alpha - tau_beta) after td (2.01 ps for our taus), within 0.15 ps. A wrong sign, charge or shape stops the session. `tests/test_two_outputs.py` plants a reversed source on fa_1's second output (SUM) alone in a copy of the package, and the check refuses it.

| Parameter | Value | Reason |
|---|---|---|
| tau_alpha | 5 ps | the paper's value ("Soft error generation analysis in combinational logic circuits", Section 4) |
| tau_beta | 1 ps | see below |
| td | 50 ps | well after the operating point |
| window | a rung of the ladder 150, 200, 300, 400, 550, 1,050 and 2,050 ps (td included), the least that is long enough (see Strike window) | past the last rung the run fails |
| step | `.tran 0.1p`, which also caps the internal step at 0.1 ps | |
| options | `method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6` | ngspice's defaults, written out so that a baseline names them. `--option` and `--step-ps` change the options and the step (see Regression scenarios) |

We chose tau_beta = 1 ps because the paper's analysis needs tau_beta much smaller than tau_alpha (Eq. 6 drops the tau_beta term). At 1 ps the tau_beta term is below 1% of the tau_alpha term 5.8 ps after td, the current peaks 2.01 ps after td, and the 0.1 ps step puts 20 points on the rising edge. A smaller tau_beta would need a finer step for the same edge. What the choice does to Qcrit, the inflexion and tau_fit is measured by the tau-beta study (see Studies below), whose report `doc/studies/tau_beta.md` ends with the reason drawn from its figures.

Each strike writes the output waveform with `wrdata`, and Python measures it. The width is the time between the first crossing of Vdd/2 away from the held rail and the crossing back, each interpolated linearly between samples. The extreme voltage is the minimum for a high output and the maximum for a low one. No crossing is a width of zero, which the extreme confirms. One crossing with no return at the last rung of the window, or more than two crossings, is an error. ngspice's `meas` is not used for crossings, because it reports a missing crossing as an error, and below Qcrit a missing crossing is the expected result.

In a cell with two outputs (fa_1), the output that is not struck keeps its load and is measured in the same run, with the same rules. A strike whose glitch also takes the other output past Vdd/2 names it in the baseline's `other_flipped` column, because two wrong outputs from one strike is the case a user of a full adder cares about. The column is `none` when the other output held, and `-` for a cell with one output.

### Strike window

Most of a strike's cost is its transient, and most of a 550 ps transient comes after the glitch has returned. ngspice starts a transient with a tenth of the lesser of the step and a hundredth of the stop, and caps its internal step at the lesser of the step and a fiftieth of the stop. For any stop of 100 steps or more (10 ps at our 0.1 ps) both follow the step alone, so a run that stops earlier computes the same time points as a longer one, up to its stop. Only the last point differs, because ngspice places it on the stop itself.

So each strike stops on a rung of a fixed ladder, 150, 200, 300, 400, 550, 1,050 and 2,050 ps from the start of the run (td included), and takes the least rung that is long enough. A window is long enough when all of these hold:

- the source has decayed (td + 10 tau_alpha, 100 ps for our taus);
- every output that crossed Vdd/2 has crossed back;
- no output crosses Vdd/2 in the last step, and the struck output's extreme is not on the last point, because a longer rung does not share that point;
- over the last 20 ps every output, from each sample to the next, stays within 10% of its held rail or moves towards it.

The last condition guards against a second event that starts at the end of the window, and a flat step outside the 10% band does not count as moving towards the rail. A window that is too short is run again on the next rung. At the last rung there is no longer rung to match, so its last point counts like any other, and a window still too short there fails the strike (NoReturn, exit 3). More than two crossings stays an error. A rung shorter than td + 10 tau_alpha or than 100 steps is never used.

The first strike of an output in an input state starts on 550 ps. Once a strike is accepted, its waveform is cut at each lower rung and judged again, which gives the least rung that it needed. A later strike of the same output and state starts on the rung that the nearest charge at or below it needed, and never above the rung of a higher charge already struck. The search and the table sweep mostly rise in charge and the need rises with charge, so a strike either fits its start rung or climbs one rung. For example, charges struck in the order 2, 8, 0.5, 32 and 16 fC, which need 200, 300, 150, 400 and 300 ps, start on 550, 200, 200, 300 and 300 ps (`tests/test_window.py` works this out by hand). The playback bench, the studies and `check` all strike through `Bench.strike`, so they follow the same rule. The breaks study traces the inner nets of the same strikes over the strike's rung but never less than 550 ps, because the rule judges the outputs alone.

The rule looks only at the outputs up to the stop. An output that drifts away from its rail inside the 10% band at the stop and only then leaves the band is taken as settled, so a second output that crosses Vdd/2 after the stop would not be named in `other_flipped`. A synthetic case of that kind stands in `signoff/pending` as the listed miss `tests:window_band_drift`. No strike of the six cells at the three corners showed one, because the full run below wrote every row as before.

The last-step condition was found by that run. At commit 2498aca, which did not have it, fa_1's SUM at ff in !A&!B&CIN returned between 149.928 and 150 ps at 53.82 fC, so the 150 ps rung took its crossing from the point on the stop. The width came out 98.584381 ps against 98.584387 ps at 550 ps, and the state's k moved from 4.101600e-06 to 4.101604e-06 fC. Every other row was equal.

Each job counts its strikes, the strikes that were run again on a longer rung, the runs that this added, and its strike seconds. The progress line, `characterise.md` (a table per cell and corner) and the run record `run.json` give them.

`make ARGS="--update-baselines --jobs 6"` on a clean clone of commit 3abe107 wrote every state, curve and segment row of the six baselines and every Liberty fragment and merged library exactly as committed, and changed only the commit named in each baseline's header. It ran on six cores beside the two-worker sample runs below and took 23.5 minutes of wall time, 7,820 s of CPU time (user and system, from `/usr/bin/time`) and 7,771 s of job time. It made 7,665 strikes over the 138 output-states, of which 168 were run again on a longer rung, in 175 more runs. The strikes took 2,735 s, 0.357 s a strike and 19.8 s an output-state. The run before it at commit 659dd43 made the same 7,665 strikes as 7,665 runs of 550 ps, so none of them had needed a longer window, but its time was not written down. The last full run whose time was, at commit 12f0999, took 17.9 minutes on eight cores and 8,365 s of job time. The side-by-side figures are therefore those of the sample and of CI below, each measured on this host in one sitting, the one after the other.

`ecglitchwatch characterise` of the CI sample at tt and ss, with six workers on six otherwise idle cores, on commit f06e7dc (main's head before the ladder) and then on 3abe107. Both runs wrote the same baselines and Liberty fragments. The runs before are the strikes of the old code, each a run of 550 ps, and none was extended.

| Cell | Corner | Output-states | Strikes | Runs before | Runs after | Strikes run again | s a strike, before | after | s an output-state, before | after | Strike time, after over before |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | tt | 2 | 91 | 91 | 91 | 0 | 0.617 | 0.212 | 28.07 | 9.65 | 0.34 |
| inv_8 | ss | 2 | 96 | 96 | 96 | 0 | 0.732 | 0.240 | 35.13 | 11.50 | 0.33 |
| nand3_4 | tt | 8 | 382 | 382 | 384 | 2 | 1.289 | 0.361 | 61.57 | 17.26 | 0.28 |
| nand3_4 | ss | 8 | 398 | 398 | 404 | 6 | 1.110 | 0.391 | 55.21 | 19.46 | 0.35 |
| xor2_1 | tt | 4 | 239 | 239 | 255 | 13 | 0.552 | 0.299 | 32.98 | 17.84 | 0.54 |
| xor2_1 | ss | 4 | 250 | 250 | 267 | 17 | 0.491 | 0.359 | 30.67 | 22.45 | 0.73 |
| all | | 28 | 1,456 | 1,456 | 1,497 | 38 | 0.903 | 0.342 | 46.97 | 17.76 | 0.38 |

xor2_1 held high at ss gains least, because its glitches need the longest windows. Its two states took 37.5 s and 31.4 s of strikes before (!A&B and A&!B) and 32.6 s and 27.2 s after, with 7 and 5 strikes run again. The whole command, timing jobs included, took 467 s of wall time and 2,239 s of CPU before, and 355 s and 1,406 s after (0.76 and 0.63). An earlier pair on two cores, whose before run shared the machine with the full run above and whose after run did so only for its first minutes, gave 0.34 for the strike time and is not used.

The whole `.ci/run` was timed on clean clones with an empty HOME, main's head before the ladder (f06e7dc) and then after it, the one after the other on this host. The playback is signoff's `spec` check, from the run's `report.json`. Every run ended in SIGNOFF PASS, and every diff found the 42 states and 790 widths within the bounds.

| Cores | Else on the machine | Before | After | After over before | Playback before | Playback after |
|---|---|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | nothing | 2,746 s | 1,633 s (9875781) | 0.59 | 516 s | 260 s |
| 8 | nothing | 1,019 s | 781 s (987ebbd) | 0.77 | 164 s | 87 s |
| 2 (`taskset -c 0,1`) | a full characterisation on the other six cores for most of each run | 2,896 s | 1,712 s (69eb054) | 0.59 | 527 s | 300 s |

On two cores signoff's `logic` and `arcs` checks, which the ladder does not touch, also fell from 412 s and 417 s to 222 s and 226 s. signoff runs its checks side by side, so they shared the two cores with a shorter playback, but we have not measured them apart. The unit tests took 227 s before and 153 s after, and every bench's source check now stops at 150 ps rather than 550 ps. This host ran main's head in 2,746 s, where the host that timed 1760d0b took 1,457 s on the same work (f06e7dc adds only a locked limits file). That is 1.88 times slower, a little more than the factor of 1.8 between hosts that the plan allows for. On this host the change brings two-core CI to 1,633 s, 27.2 of the specification's 60 minutes.

## Critical charge

Qcrit is the least charge whose glitch reaches Vdd/2. The search follows g(Q), the distance of the extreme voltage from Vdd/2, which is positive while Vdd/2 is not reached and moves smoothly with charge. It starts at 2 fC for every state, multiplies or divides by 4 until g changes sign (at most 10 steps), and then closes the bracket by regula falsi on ln Q in its Illinois form. An end kept twice in a row has its g halved, and a bisection step is taken only when an end has been kept three times. The search stops when the ends differ by less than 0.1% (at most 20 closing runs) and reports the upper end, a charge that was seen to cross. For each output we also report the least Qcrit over its states held high and over its states held low.

## Charge table, held-out points and Eq. 17

Every cell and corner uses one grid, 2^(n/4) fC up to 512 fC. A state's table is the point (Qcrit, 0) and every grid charge above Qcrit. Between table points the width is the square root of a straight line in (ln Q, width squared). Just above Qcrit the width rises as the square root of ln(Q/Qcrit), which this form follows exactly.

The midpoints of the table intervals in ln Q, and the quarter and three-quarter points of the first interval, are held out. They never enter the table or the fit and only measure the model's error, as the ratio abs(tw_model - tw_ngspice) / max(5% of tw_ngspice, 2 ps). A held-out point whose ratio is above 1 moves into the table and new points are held out on both sides, at most three times over. In the run below no held-out point needed that. A new point within 1e-9 of a charge already struck is taken as that charge. A midpoint and a three-quarter point can reach the same charge along two float paths, and in the first bound run (commit 73ef10a) xor2_1 in state A&!B under gear had one held-out charge struck twice and its row written twice, which the baseline parser refused.

The inflexion is where the glitch passes its far rail by u and the drain diode conducts (Section 3.2 of the paper). We take u and r' from a DC sweep of the output, forced through a 1 milliohm branch, from the far rail to one Vdd past it in 10 mV steps, in the held state. The restoring branch's own slope over the first 0.15 V is removed, and the straight line of the paper's Fig. 5 is fitted to the points whose remaining current is at least 10% of its value at the end of the sweep. u is the line's intercept and r' its inverse slope. Past the far rail the off transistor also conducts in reverse, so r' is that of the whole clamp, not of the junction alone. The inflexion charge is the least table charge whose extreme voltage passes the rail by more than u.

Eq. 17, ln Q = ln k + tw/tau_fit, is fitted by least squares to the table points at and above the inflexion. A state with fewer than five such points, or points spanning less than an octave, gets no fit and the reason is written down. The fit error is the mean of abs(Q_fit - Q)/Q over those points, as in the paper's Table 1, and the fit's width error is the same ratio as the table's, over the held-out points above the inflexion. A fit is written to the Liberty only when it also meets the bound at its own points, the table points above the inflexion. Those residuals are not counted in the reported fit ratio, because the fit has seen them, but a residual past the bound is a charge inside the fit's range where the written model is known to be wrong. Where a curve is not one exponential, the fit misses first at the ends of its range. On mux2_2 at ss (state !A0&A1&!S) the held-out points gave 0.984, while the residual at 512 fC was 1.436 and the playback found 1.005 at a fresh charge near the inflexion. A state whose fit misses either way is kept in the baseline, its fit is left out of the Liberty, and it stands on `signoff/pending`. A cell whose table misses at a corner is left out of that corner's Liberty and listed the same way.

### Eq. 17 in segments

One Eq. 17 line does not hold over the whole curve in every state. fa_1's SUM held low follows one exponential from its inflexion to about 180 fC at tt, and its width then rises many times faster with ln Q, so a single line through all of it misses at both ends. The fit step therefore takes one to three segments over the table points at and above the inflexion. A break lies on a table charge, which both neighbouring segments share, and each segment is fitted by least squares on its own table points alone. A split is valid when every segment holds at least five table points over at least an octave and meets max(5%, 2 ps) at its own points and at every held-out point inside its range. We try every break and every pair of breaks, take the fewest segments that give a valid split, and among those the split whose first segment reaches furthest, then the least worst ratio, then the lower break charges. The first segment must reach as far as it can, because it is the paper's fit. Were the least worst ratio to come first, a21oi_1 at ss in A1&A2&!B1 would report a one-octave knee above its inflexion with tau_fit 29.4 ps. One segment is the plain fit of every point, so a state that met the bound with one line keeps its k, tau_fit and fit error exactly.

The first segment's k and tau_fit are the state's `fit_k` and `fit_tau`, its row in the baseline and the figures of the Table 1 study. A state with more than one segment also gets `fit_segments` in the Liberty, a string of `upper_charge k tau` per segment in fC, fC and ns, and the baseline's `[segments]` section has a row per segment of every fitted state (corner, output, state, segment number, lower and upper charge, k, tau, points and worst ratio). The Liberty reader of the playback bench refuses a `fit_segments` that is garbled, that does not rise from the inflexion to the table's last charge, or whose first segment is not `fit_k` and `fit_tau`, with its file and line. A state that misses with three segments keeps its closest split in the baseline (the one of least worst ratio), its fit is left out of the Liberty, and it stays on `signoff/pending` with its count and worst ratio.

`make ARGS=--update-baselines` at commit 659dd43 (on six workers beside a CI run, 7,665 strikes) gave these counts, and the `signoff run` on its libraries gave the worst fit ratio of the playback bench at fresh charges, which strikes inside every segment of a state in the Liberty:

| Corner | One segment | Two segments | Three segments | Misses | Worst playback fit ratio |
|---|---|---|---|---|---|
| tt | 40 | 6 | 0 | 0 | 0.699 (fa_1 SUM in !A&!B&!CIN, two segments) |
| ss | 36 | 7 | 0 | 3 | 0.657 (nand3_4 in A&B&!C, one segment); 0.554 in two segments (fa_1 SUM in A&B&!CIN) |
| ff | 41 | 5 | 0 | 0 | 0.672 (fa_1 SUM in !A&!B&!CIN, two segments) |

The 117 states that met the bound with one line kept their state rows to the last written digit, and every curve row is as before. 18 of the 21 states that missed with one line now hold with two segments. Every one of them breaks at 256 fC, the lowest break that leaves its top segment an octave, with a first segment of tau_fit 6.64 to 13.09 ps and a top segment of 5.26 to 53.82 ps. fa_1's SUM held low at tt in !A&!B&!CIN, for example, has tau_fit 7.62 ps from its inflexion at 26.9 fC to 256 fC, where one line gave 16.38 ps, and 48.17 ps above. a21oi_1 at ss in A1&A2&!B1 gets 13.09 ps below 256 fC. Of its 11 valid two-segment splits, the least worst ratio (0.289) would have picked a break at 45.3 fC and a first segment of 29.41 ps. No state needs three segments. The three that still miss are fa_1's SUM held low at ss in !A&!B&!CIN, !A&B&CIN and A&!B&CIN. Their best split has two segments too, and its top segment misses at its own point at 256 fC (worst ratios 1.402, 1.019 and 1.017), because the octave from 256 to 512 fC is too convex for one line. A split with three segments cannot mend that, since the top segment can be no shorter than an octave. They stay on `signoff/pending`.

What the cell does at a break was read with `ecglitchwatch study breaks`, which strikes a state again at every table charge from the one below its inflexion to 512 fC with every net saved (`doc/studies/breaks.md`, the run at commit 2edc538). At the extreme of each strike it reads which transistors conduct by the restoring study's gate-drive rule, which inner nets pass Vdd/2 and how far each diffusion net is driven past its rail. In fa_1's SUM held low at tt in !A&!B&!CIN the output is driven by X23 (PMOS) and X10 (NMOS), whose gates are the inner net a_995_47, held high.

| Charge (fC) | Where | SUM's peak (V) | a_995_47 past Vdd (V) | Starts conducting |
|---|---|---|---|---|
| 22.6 | below the inflexion | 2.50 | 0.26 | |
| 26.9 | inflexion | 2.81 | 0.33 | |
| 38.1 | first segment | 3.25 | 0.39 | X23, in reverse from SUM to VPWR |
| 215.3 | below the break | 8.73 | 0.90 | |
| 256.0 | break | 9.89 | 0.99 | X24, in reverse from a_995_47 to a_738_413 |
| 304.4 | above the break | 11.25 | 1.09 | |

At the inflexion SUM's drain junctions pass u (SUM is 1.01 V past Vdd at 26.9 fC, against u = 0.876 V), as the inflexion's definition says. Above it the strike also lifts a_995_47 past Vdd through its coupling to SUM, by 0.26 V at 22.6 fC and 0.99 V at 256 fC. At 256 fC the gate drive of X24, a PMOS with its gate on a_76_199 (held at Vdd) and a_995_47 at one end, passes Vdd/2, so X24 starts to conduct from a_995_47. That is the only change of conduction between the rows on both sides of the break, and the width's rise per table step grows from 1.97 ps (181 to 215 fC) to 3.18 ps (215 to 256 fC) and 4.55 ps (256 to 304 fC). No inner net passes Vdd/2 at any charge up to 512 fC. In xor2_1's X held low at tt in !A&!B, also broken at 256 fC, nothing starts or stops between 215 and 304 fC. Its one change of conduction is X0 at 38 fC, inside the first segment, and across the break only the forward bias grows (a_35_297, the gate of X0 and X6, from 0.80 to 0.98 V past Vdd). So in fa_1's SUM the break charge is also where X24 starts to conduct, and in xor2_1 no device starts or stops at its break.

## Node model, Eqs. 8 and 9

The paper explains the curve with two equivalent circuits of the struck node: r and c alone (Eq. 3, Fig. 4), and the same node with the forward-biased drain diode as a line of slope 1/r' beyond Vdd + u (Eq. 12, Fig. 6). We extract all four values for every output-state, in the same job as its table.

| Parameter | Extraction |
|---|---|
| r | the output forced to Vdd/2 through the 1 milliohm branch in the held state, one operating point, r = (Vdd/2)/I |
| c | a current source on the output with zero DC and an AC magnitude of 1 A, one AC run at 1 GHz at the held operating point, c = Im(1/V)/(2 pi f), with the 5 fF load included |
| r', u | the Fig. 5 line of the far-rail sweep described above, the same sweep and not a second one |

Note that r is a large-signal figure, the restoring current at the switching threshold, while c is the small-signal capacitance at the rail. Eq. 8 gives t_max and Eq. 9 gives Q_min from r, c, tau_alpha and tau_beta. We compute Eq. 9 in the equivalent form Vdd (tau_alpha - tau_beta) / (2r) (tau_alpha/rc)^(rc/(tau_alpha - rc)), and both equations take their limits where rc equals tau_alpha. r, c, t_max and Q_min fill the baseline's columns `r_kohm`, `c_fF`, `t_max_ps` and `q_min_fC`. `build/reports/node_model.md` gives one row per output-state with Q_min/Qcrit beside them. None of these is gated.

### Our own solver

`ecglitchwatch/solver.py` integrates both circuits with backward Euler or with the trapezoidal rule, over 20,000 equal steps of a 500 ps window from the start of the strike. A glitch that has not returned by the end doubles the window with the same step count, at most three times, and then fails. The diode branch is the paper's piecewise line, so each implicit step is solved exactly. The step is solved with the diode off, and solved again with it on only when that result lies past Vdd + u. The node is integrated as its excursion from the held rail and mirrored onto a falling output for the high level. Widths and extremes are measured by the strike bench's own routine.

The same circuits run in ngspice from `ecglitchwatch/decks/node.sp`. That deck holds r to the held rail, c to ground, the strike VCCS with the same EXP shape and the diode as a behavioural current source, `max(V - Vdd - u, 0)/r'` for a low output and its mirror for a high one. It runs with a 0.1 ps step, the trapezoidal rule and reltol 1e-4. The solver's width must agree with ngspice's within max(1%, 0.2 ps).

| Check | Bound | Measured |
|---|---|---|
| trapezoidal rule against the roots of Eq. 5 on the RC node (4 kohm, 25 fF, at 1.2, 2.5 and 10 times its Qcrit, both levels) | 0.1% | 0.004% at worst |
| backward Euler, the same points | 1% | 0.036% at worst |
| error at 2,500, 5,000 and 10,000 steps, at 1.2 times Qcrit | falls as the count doubles | trapezoidal 0.245%, 0.061%, 0.015%, backward Euler 0.49%, 0.19%, 0.079% |
| solver against ngspice on two made-up circuits, both circuits, both levels, four charges | max(1%, 0.2 ps) | in `tests/test_solver.py` |
| solver against ngspice in the run, both circuits, at every held-out charge of every output-state | max(1%, 0.2 ps) | 0.058 ps at worst (ratio 0.291) |
| r and c of test circuits of known values, with and without the load | 1% | in `tests/test_node.py` |
| r' and u of test circuits of known values, high and low | 5% | in `tests/test_node.py` |
| Eqs. 8 and 9 | a hand calculation at two points | in `tests/test_node.py` |

The run's comparison of the solver with ngspice is a gate. A state past the bound is written to the run's misses as `solver CELL CORNER OUTPUT STATE`, and that key (`node:solver:...`) can never stand on `signoff/pending`, so CI fails. The node model's own width against the transistor-level width, at the same held-out charges, is reported and not gated. `python -m ecglitchwatch plot` draws both against the table and the fit.

### Results

These figures come from the run of `make ARGS="--update-baselines"` on a clean clone of commit 8e6c172, which wrote the committed baselines. Each row gives the range over the cell's output-states at that corner, and the worst of each width error. The node model's error is the worst over the held-out charges of abs(tw_node - tw_cell).

| Cell | Corner | r (kohm) | c (fF) | Q_min/Qcrit | Solver against ngspice, worst (ps) | Node model against the cell, worst (ps) |
|---|---|---|---|---|---|---|
| inv_8 | tt | 0.428 to 1.030 | 15.77 to 18.85 | 0.760 to 0.880 | 0.0028 | 9.22 |
| inv_8 | ss | 0.652 to 1.408 | 16.65 to 19.51 | 0.798 to 0.898 | 0.0072 | 13.55 |
| inv_8 | ff | 0.305 to 0.935 | 14.82 to 18.22 | 0.726 to 0.871 | 0.0024 | 7.76 |
| nand3_4 | tt | 0.687 to 2.060 | 16.76 to 22.12 | 0.856 to 0.910 | 0.0170 | 48.69 |
| nand3_4 | ss | 0.938 to 3.396 | 17.71 to 22.92 | 0.886 to 0.935 | 0.0321 | 65.85 |
| nand3_4 | ff | 0.623 to 1.870 | 16.11 to 21.36 | 0.834 to 0.897 | 0.0038 | 41.30 |
| a21oi_1 | tt | 2.132 to 16.296 | 7.13 to 8.85 | 0.779 to 0.868 | 0.0340 | 83.39 |
| a21oi_1 | ss | 3.345 to 23.329 | 7.32 to 9.14 | 0.799 to 0.882 | 0.0467 | 132.05 |
| a21oi_1 | ff | 1.481 to 13.524 | 6.94 to 8.56 | 0.759 to 0.862 | 0.0211 | 62.47 |
| mux2_2 | tt | 1.711 to 4.120 | 7.50 to 8.32 | 0.737 to 0.830 | 0.0054 | 13.76 |
| mux2_2 | ss | 2.606 to 5.631 | 7.69 to 8.45 | 0.764 to 0.837 | 0.0073 | 19.40 |
| mux2_2 | ff | 1.221 to 3.741 | 7.28 to 8.17 | 0.712 to 0.829 | 0.0048 | 12.20 |
| xor2_1 | tt | 3.422 to 16.296 | 7.67 to 8.75 | 0.768 to 0.858 | 0.0583 | 92.20 |
| xor2_1 | ss | 5.212 to 23.329 | 7.96 to 8.98 | 0.791 to 0.870 | 0.0206 | 133.29 |
| xor2_1 | ff | 2.441 to 13.524 | 7.38 to 8.53 | 0.746 to 0.854 | 0.0092 | 65.62 |
| fa_1 | tt | 3.422 to 8.240 | 6.65 to 7.13 | 0.751 to 0.819 | 0.0069 | 39.29 |
| fa_1 | ss | 5.212 to 11.261 | 6.79 to 7.26 | 0.770 to 0.826 | 0.0113 | 68.47 |
| fa_1 | ff | 2.441 to 7.482 | 6.49 to 7.02 | 0.732 to 0.817 | 0.0147 | 28.23 |

Q_min/Qcrit lies between 0.71 and 0.93 (median 0.82) over the 138 output-states, so Eq. 9 always falls short of the measured Qcrit. The restoring current grows more slowly than the excursion, so below Vdd/2 the cell restores more than the straight line through its current at Vdd/2, and beyond Vdd/2 it restores less. Eq. 9 also drops the tau_beta term of Eq. 4, which lowers Q_min a little more. Beyond Vdd/2 the weaker restoring current of the cell makes the node model's glitches too short. The node model's width lies below the cell's at 3,229 of the 3,404 held-out points with a nonzero width, the worst error of a state has a median of 23.7 ps, and no state meets max(5%, 2 ps). The error grows with rc, from 5.9 ps on inv_8 at ff (rc 4.5 ps) to 133 ps on xor2_1 at ss in state !A&B, where two series transistors hold the output (rc 210 ps). Above the inflexion the node model's width rises by 5.59 to 7.11 ps per e-fold of charge (median 5.66 ps), close to tau_alpha as the paper predicts, while the cell's own tau_fit spreads from 5.58 to 27.10 ps.

## Pin capacitance

Each input is ramped over a full swing in 100 ps, with the other inputs in the first state in which the ramp moves an output, and the charge drawn from its source is integrated over 1.5 ns. Capacitance is that charge over the swing, for a rising and a falling swing, and the Liberty gives both and their mean. It is therefore the capacitance of a receiver whose output switches, its gate-to-drain charge counted. A receiver whose other inputs hold its output still draws less, and Liberty carries one capacitance per pin, so OpenSTA times a net that drives such receivers slow: the 10% of the timed paths holds where every receiver on a net switches with it.

## Results

The committed Liberty comes from one run of `make ARGS="--update-baselines"` on a clean clone of commit 5ed801c, which characterised the six cells at the three corners in 156 jobs on eight cores. Every figure below is that run's own, from its JSON results. The run at commit 8e6c172, which added the node model and wrote the committed baselines, gave the same glitch figures to the last written digit and the same Liberty fragments. Qcrit is the least over the output's states held at that level, and tau_fit gives the range over those states. The ratios are the worst width errors against the bound of max(5%, 2 ps): the table's and the fit's at the held-out points, and the fit's residual at its own points. A ratio above 1 is a miss.

| Cell | Corner | Output | Level | Least Qcrit (fC) | State | tau_fit (ps) | Table ratio | Fit ratio | Fit residual | Fits kept |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | tt | Y | high | 24.677 | !A | 5.72 | 0.259 | 0.057 | 0.090 | 1 of 1 |
| inv_8 | tt | Y | low | 35.213 | A | 5.68 | 0.179 | 0.044 | 0.073 | 1 of 1 |
| inv_8 | ss | Y | high | 20.321 | !A | 5.72 | 0.342 | 0.056 | 0.085 | 1 of 1 |
| inv_8 | ss | Y | low | 25.890 | A | 5.71 | 0.316 | 0.074 | 0.116 | 1 of 1 |
| inv_8 | ff | Y | high | 27.147 | !A | 5.76 | 0.204 | 0.061 | 0.097 | 1 of 1 |
| inv_8 | ff | Y | low | 45.568 | A | 5.69 | 0.091 | 0.036 | 0.062 | 1 of 1 |
| nand3_4 | tt | Y | high | 19.261 | !A&B&C | 5.67 to 8.82 | 0.552 | 0.339 | 0.641 | 7 of 7 |
| nand3_4 | tt | Y | low | 21.198 | A&B&C | 5.76 | 0.451 | 0.045 | 0.070 | 1 of 1 |
| nand3_4 | ss | Y | high | 16.349 | !A&B&C | 5.70 to 16.03 | 0.751 | 0.696 | 0.955 | 7 of 7 |
| nand3_4 | ss | Y | low | 17.067 | A&B&C | 5.89 | 0.632 | 0.040 | 0.060 | 1 of 1 |
| nand3_4 | ff | Y | high | 20.919 | !A&B&C | 5.70 to 6.70 | 0.459 | 0.116 | 0.206 | 7 of 7 |
| nand3_4 | ff | Y | low | 25.405 | A&B&C | 5.72 | 0.620 | 0.047 | 0.076 | 1 of 1 |
| a21oi_1 | tt | Y | high | 7.831 | !A1&A2&!B1 | 5.70 to 5.87 | 0.965 | 0.080 | 0.125 | 3 of 3 |
| a21oi_1 | tt | Y | low | 9.051 | A1&A2&!B1 | 5.61 to 8.75 | 0.573 | 0.386 | 0.859 | 5 of 5 |
| a21oi_1 | ss | Y | high | 6.776 | !A1&A2&!B1 | 5.80 to 6.76 | 0.781 | 0.105 | 0.121 | 3 of 3 |
| a21oi_1 | ss | Y | low | 7.430 | A1&A2&!B1 | 5.58 to 10.92 | 0.651 | 0.516 | 1.105 | 4 of 5 |
| a21oi_1 | ff | Y | high | 8.545 | !A1&A2&!B1 | 5.73 to 5.80 | 0.726 | 0.067 | 0.108 | 3 of 3 |
| a21oi_1 | ff | Y | low | 10.684 | A1&A2&!B1 | 5.61 to 7.93 | 0.648 | 0.313 | 0.532 | 5 of 5 |
| mux2_2 | tt | X | high | 10.024 | A0&A1&S | 7.17 to 7.48 | 0.531 | 0.083 | 0.131 | 4 of 4 |
| mux2_2 | tt | X | low | 13.338 | !A0&!A1&S | 6.83 to 7.73 | 0.253 | 0.617 | 1.007 | 3 of 4 |
| mux2_2 | ss | X | high | 8.419 | A0&A1&!S | 7.93 to 8.64 | 0.416 | 0.091 | 0.180 | 4 of 4 |
| mux2_2 | ss | X | low | 10.206 | !A0&!A1&S | 7.79 to 9.42 | 0.488 | 0.984 | 1.436 | 2 of 4 |
| mux2_2 | ff | X | high | 10.957 | A0&A1&S | 6.43 to 6.50 | 0.230 | 0.123 | 0.181 | 4 of 4 |
| mux2_2 | ff | X | low | 16.664 | !A0&!A1&S | 6.51 to 7.14 | 0.152 | 0.480 | 0.824 | 4 of 4 |
| xor2_1 | tt | X | high | 8.295 | A&!B | 5.58 to 5.65 | 0.752 | 0.032 | 0.044 | 2 of 2 |
| xor2_1 | tt | X | low | 9.533 | A&B | 8.39 to 10.79 | 0.499 | 0.835 | 1.218 | 1 of 2 |
| xor2_1 | ss | X | high | 7.240 | A&!B | 5.73 to 5.74 | 0.766 | 0.026 | 0.036 | 2 of 2 |
| xor2_1 | ss | X | low | 7.915 | A&B | 10.58 to 14.66 | 0.901 | 1.397 | 1.547 | 1 of 2 |
| xor2_1 | ff | X | high | 8.973 | A&!B | 5.68 to 5.68 | 0.888 | 0.032 | 0.044 | 2 of 2 |
| xor2_1 | ff | X | low | 11.138 | A&B | 8.18 to 9.56 | 0.542 | 0.793 | 1.164 | 1 of 2 |
| fa_1 | tt | COUT | high | 7.834 | !A&B&CIN | 6.06 to 6.93 | 0.620 | 0.082 | 0.124 | 4 of 4 |
| fa_1 | tt | COUT | low | 9.667 | A&!B&!CIN | 6.67 to 7.57 | 0.294 | 0.394 | 0.763 | 4 of 4 |
| fa_1 | tt | SUM | high | 7.905 | !A&!B&CIN | 6.99 to 7.82 | 0.680 | 0.077 | 0.147 | 4 of 4 |
| fa_1 | tt | SUM | low | 9.791 | A&B&!CIN | 11.61 to 16.38 | 0.403 | 3.525 | 3.840 | 0 of 4 |
| fa_1 | ss | COUT | high | 6.705 | !A&B&CIN | 6.87 to 8.15 | 0.902 | 0.059 | 0.092 | 4 of 4 |
| fa_1 | ss | COUT | low | 7.718 | A&!B&!CIN | 7.47 to 8.75 | 0.338 | 0.644 | 1.126 | 2 of 4 |
| fa_1 | ss | SUM | high | 6.769 | !A&!B&CIN | 8.60 to 10.89 | 0.818 | 0.414 | 0.696 | 4 of 4 |
| fa_1 | ss | SUM | low | 7.809 | A&B&!CIN | 17.43 to 27.10 | 0.335 | 6.050 | 6.570 | 0 of 4 |
| fa_1 | ff | COUT | high | 8.526 | !A&B&CIN | 5.68 to 6.06 | 0.436 | 0.067 | 0.095 | 4 of 4 |
| fa_1 | ff | COUT | low | 11.646 | A&!B&!CIN | 6.42 to 7.09 | 0.157 | 0.326 | 0.686 | 4 of 4 |
| fa_1 | ff | SUM | high | 8.599 | !A&!B&CIN | 5.94 to 6.34 | 0.443 | 0.070 | 0.099 | 4 of 4 |
| fa_1 | ff | SUM | low | 11.800 | A&B&!CIN | 9.94 to 13.30 | 0.265 | 2.868 | 3.149 | 0 of 4 |

All 138 output-states have a table that meets the bound, so every cell is in every corner's Liberty. All 138 have an Eq. 17 fit, and 117 of those meet the bound at both their held-out and their own points, with tau_fit from 5.58 to 16.03 ps (median 6.19 ps, 24% above the paper's 5 ps). The 21 fits that miss with one line were left out of the Liberty and stood on `signoff/pending` by name with both ratios. Since the fit is made in segments (see "Eq. 17 in segments"), 18 of them hold with two segments, and only three fa_1 SUM states at ss stay on the list. Thirteen of them miss at the held-out points as well as at their own. Twelve are fa_1's SUM held low, in all four of its states held low, at every corner (ratios 1.33 to 6.05), whose curves follow one exponential up to 150 to 260 fC, after which the width's slope in ln Q grows 5 to 20 times. The thirteenth is xor2_1 in state !A&!B at ss (1.397). The other eight miss only at their own points. Seven of them miss at 512 fC, where the width turns up the same way: xor2_1 in state !A&!B at tt and ff, mux2_2 in state !A0&A1&!S at tt and ss and in A0&!A1&S at ss, and fa_1's COUT at ss in states !A&!B&CIN and !A&B&!CIN. The eighth, a21oi_1 in state A1&A2&!B1 at ss, misses at its inflexion (22.6 fC). nand3_4's state A&B&!C (tau_fit 8.82 ps at tt and 16.03 ps at ss) has the same shape and still meets the bound. u comes out at 0.77 to 1.02 V, and the inflexion charge lies between 22.6 and 108 fC.

No strike on fa_1 took its other output past Vdd/2, in any state, at any corner, up to 512 fC (the `other_flipped` column of its baseline is `none` in every row). In the extracted netlist each output is driven by its own inverter and drives no gate inside the cell, so a strike on one output has no path to the other.

The run's counters: 138 Qcrit searches took 8.22 runs on average and 10 at worst, bracketing included. The run made 7,665 strikes at 0.96 s each on average with eight jobs on eight cores (0.35 to 0.39 s on a21oi_1, 1.43 to 1.49 s on fa_1), and a job's models loaded in about 0.42 s. The 156 jobs took 7,940 s together, and the characterisation took 16.6 minutes from the end of extraction to the written reports. inv_8 and nand3_4 came out with the same numbers and the same fragments as the first slice's runs. The run at 8e6c172 took 18.6 minutes and 8,919 s of job time, 12% more than the run at 5ed801c, for the node model's extraction and its equivalent circuits in the solver and in ngspice.

## Timing

Every arc from an input to an output gets `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` tables over input transition (index_1) and output load (index_2), measured on our own timing deck (`ecglitchwatch/decks/timing.sp`). The switching input is a straight ramp from rail to rail whose 20% to 80% time is the table's input transition, so the whole ramp lasts the transition over 0.6. The other inputs are held at a side state, and every output carries the table's load as a capacitor. Delay runs from 50% of the input to 50% of the output, and slew is the output's 20% to 80% time, as the library header declares. The deck runs in the same kind of ngspice session as the strikes, with the models loaded once per job, one job per arc and one run folder per job. A run with any ngspice error fails its job, and a waveform that does not cross 50% once in the expected direction, or ends short of 80%, is never given a value.

### Side states and sense

The side states of an arc come from our own truth table, which the timing job measures with one operating point per input state. A side state is used only if changing the input changes the output there, and its sense is positive when the output follows the input. An arc is positive or negative unate when all its side states agree, and non-unate otherwise (xor2_1's A and B, mux2_2's S and fa_1's inputs to SUM). Each entry of a table is the largest value over every side state and input edge that gives the table's output edge, so a non-unate arc has one timing group whose `cell_rise` holds, at each point, the slower of its rising-input and falling-input side states. The side state that set each entry is kept in the results (`set_by`). a21oi_1's B1 has three side states, fa_1's inputs have four to SUM and two to COUT, and the whole library has 37 side states in 18 arcs per corner.

An arc with more than one side state also gets a conditional timing group per side state, whose `when` and `sdf_cond` name the state (`when : "!B"`), whose sense is that state's, and whose tables hold that state alone. These are the 31 side states of the 12 arcs that have several, and they come from the same runs as the default tables, because every side state is run at every grid point anyway. A path through a tied side input is then timed with the tied state's own delays (see "Timed paths"). The conditional groups of an arc are written ahead of its default group, for the SDF reason given there. The between-point check and its added index points cover the conditional tables like the default ones, and an arc is kept only when all of its tables pass. In the run of `make ARGS="--update-baselines --jobs 8"` at commit ddb6404 (see "Results"), the worst conditional table had a between-point ratio of 0.877 at tt (a21oi_1 B1 to Y, `cell_fall` when !A1&A2) and 0.958 at ss (xor2_1 B to X, `cell_fall` when A). An arc can leave its conditional groups out while keeping its default group, and it does so when the pending list holds a `timing:when:CELL/CORNER/OUTPUT/RELATED` row for it. signoff's `reference` check compares each conditional table with the kit's table of the whole arc, because the kit ships no conditional tables, and the kit's tables follow the slowest side state as our default groups do. At tt the median is 7.32% over 13,520 entries with every conditional arc. At ss it is 10.32% over 14,316 entries with every one, past the specification's 10%, and 9.41% over 5,652 with none (signoff's `reference` check on the libraries of that run, written again with every conditional arc). So at ss the arcs are left out one at a time, furthest first by the median of their conditional tables in signoff's `models/reference.ss.csv`, until the corner passes. a21oi_1's B1 to Y is the furthest (15.76%) and is kept. Its default group's delays lie 11.7% above those of its fastest side state, A1 and A2 low, at the median entry and up to 84% above, so a path through that state would be timed about a quarter slow without its conditional group (see "Timed paths"). Without fa_1's B to SUM (13.09%) the median is 10.03%, and without it and mux2_2's A1 to X (12.11%) 9.94% over 12,780 entries, so these two are left out, and fa_1's CIN to SUM (11.99%), next in line, keeps its conditional groups. mux2_2's A1 loses little, because both of its side states lie within 0.2% of its default group's delays at the median and 9.6% at most. A tied path through fa_1's B to SUM at ss is not timed for one sense.

### Grid

Our grid has 8 points per axis in geometric progression, rounded to four significant digits, from the first to the last index point of the kit's own tables of that arc at that corner. Only those two ends are read from the kit's Liberty, and where the kit's tables of one arc differ, the range that they all cover is used. The kit's grids have 7 points, so our interior points are our own. Signoff's `reference` check compares each of our entries that lies inside a kit table of the same arc, so the whole grid is compared. Each output pin's `max_capacitance` is the last load point of its arcs, and each arc has its own table template of its own size, because ABC refuses a table whose index differs in size from its template's.

### Between-point check

After the grid is run, every grid cell's centre (halfway along both axes) is run afresh, with every side state, and compared with the bilinear value of the table as written. A default table holds the slowest side state at each grid point, so where two side states cross inside a grid cell the slowest bends there, and the bilinear value rises above it most at the bend, away from the centre. So where different side states set the corners of a grid cell, each two of them are also run where their difference, taken as linear between the ends, changes sign on the cell's four edges and its two centre lines, at four significant digits. A point misses when the table and the fresh run differ by more than max(5%, 2 ps). For each miss at a centre, the midpoints of the cell's edges along each axis are also run, and the midpoint of the interval is added as an index point on the axis whose edge midpoints miss more, or on both when both miss. A miss at a crossing adds the crossing itself as an index point on the axis of its line, one per interval and axis in a round, that of the largest error ratio. The new rows and columns are run, the table is checked again, and this happens at most three times. An arc with a table that still misses is left out of the Liberty, all four of its tables, and stands on `signoff/pending` as `timing:between:CELL/CORNER/OUTPUT/RELATED`. Every arc of the six cells passed within those three rounds.

### Window and step

A run's window and step follow the input transition and the load. At each load the fastest input transition is run first. The first such run, at the lightest load, starts with 100 ps after the ramp, doubled up to six times until the output has settled, and each heavier load starts from the next lighter one's delay plus slew, twice over and scaled by the load ratio. Every other run at that load ends twice that load's fast delay plus slew after its ramp. The step is a twentieth of the output slew expected (the fast run's at that load), but the window holds at least 200 steps. A run whose measured output slew spans fewer than 20 steps is run again with 0.8 of the step that it needed, up to three times. ngspice places its own time points at the ramp's corners, so the ramp itself needs no finer step.

A fine-step reference checks this rule at three points of every cell and corner (the fastest transition with the lightest load, the middle of the grid, and the slowest transition with the heaviest load), on the first side state of the cell's first arc, with a step ten times finer over the same window. A shift of more than 0.5% in delay or slew fails the job. In the run below the largest shift was 0.082% (xor2_1 at ff, 1500 ps and 106 fF, delay).

### Results

The timing figures are those of the run of `make ARGS="--update-baselines --jobs 8"` on a clean clone at commit ddb6404, the first with the crossings of side states in the between-point check. It took 6.9 minutes on eight cores, the clone's set-up and extraction included, and every glitch figure and group came out as committed. It made 39,970 timing runs at 0.040 s each on average, and added 74 index points over the 54 arcs, 14 of them at crossings (thirteen in xor2_1's arcs at the three corners and one in fa_1's CIN to COUT at ss) and the rest at midpoints. The committed libraries are those of the same command at commit 9886e6a, with the same timing tables and fa_1's CIN to SUM conditional groups written at ss (see "Side states and sense").

| Cell | Corner | Timing runs | s per run | Added index points | Worst between-point ratio |
|---|---|---|---|---|---|
| a21oi_1 | tt | 1368 | 0.015 | 1 | 0.877 |
| a21oi_1 | ss | 1570 | 0.022 | 3 | 0.947 |
| a21oi_1 | ff | 1928 | 0.018 | 6 | 0.928 |
| mux2_2 | tt | 1988 | 0.027 | 0 | 0.810 |
| mux2_2 | ss | 1920 | 0.030 | 0 | 0.791 |
| mux2_2 | ff | 1962 | 0.026 | 0 | 0.689 |
| fa_1 | tt | 5784 | 0.051 | 0 | 0.595 |
| fa_1 | ss | 6307 | 0.060 | 3 | 0.906 |
| fa_1 | ff | 5914 | 0.049 | 0 | 0.833 |
| nand3_4 | tt | 723 | 0.038 | 0 | 0.972 |
| nand3_4 | ss | 1032 | 0.062 | 6 | 0.927 |
| nand3_4 | ff | 1319 | 0.046 | 12 | 0.951 |
| xor2_1 | tt | 1948 | 0.014 | 6 | 0.690 |
| xor2_1 | ss | 1863 | 0.017 | 5 | 0.958 |
| xor2_1 | ff | 2304 | 0.016 | 8 | 0.855 |
| inv_8 | tt | 545 | 0.052 | 6 | 0.950 |
| inv_8 | ss | 874 | 0.099 | 11 | 0.777 |
| inv_8 | ff | 621 | 0.058 | 7 | 0.816 |

The libraries before that run, of the centres alone, missed where xor2_1's side states cross: at ss, B to X's `rise_transition` read 209.0 ps at 0.4732 ns and 3.443 fF against 196.8 ps in ngspice (1.23 times the bound), and its `cell_fall` 460.4 ps at 10 ps and 41.92 fF against 430.1 ps (1.41 times). The crossings found both in that run, and the committed tables read 201.5 and 429.3 ps there (0.48 and 0.04 times), which `test_xor2_ss_between_its_index_points` in `tests/test_timing.py` runs again.

The `signoff run` of `.ci/run` on a clean clone of commit 12f0999 with an empty HOME judged every delay and slew table of the libraries (the sample afresh, the other cells from their committed fragments) and printed the figures below. Its `arcs` check simulated one grid point and one between point of each table, 72 of each at tt and ss and 16 at ff, and all 365 of its items passed. The error columns are the table against ngspice's value at the worst such point of the corner (for a delay, the slowest side state's). The kit median is signoff's, over every entry that lies inside a kit table of the same arc, and we split it into delays and slews from its `models/reference.CORNER.csv`.

| Corner | Kit median error | Delays | Slews | Entries compared | Worst grid point | Worst between point |
|---|---|---|---|---|---|---|
| tt | 7.22% | 6.90% | 7.78% | 4,928 | nand3_4 A to Y slew, rise: 203.9 against 205.1 ps (-0.59%) | a21oi_1 B1 to Y delay, fall: 179.4 against 186.1 ps (-3.62%) |
| ss | 9.62% | 12.56% | 8.37% | 5,448 | inv_8 A to Y slew, fall: 1154.6 against 1168.7 ps (-1.21%) | xor2_1 B to X slew, rise: 242.4 against 232.2 ps (+4.40%) |
| ff | 8.49% | 8.45% | 8.57% | 1,716 | nand3_4 A to Y slew, rise: 1524.7 against 1529.1 ps (-0.28%) | nand3_4 B to Y delay, fall: 28.0 against 29.4 ps (-1.38 ps) |

The whole `.ci/run` on that clone took 599 s on eight cores, and 1,666 s under `taskset -c 0,1` on two cores, inside the specification's 60 minutes. On two cores the unit tests and the sample's characterisation with its timing took 19.4 minutes from the end of extraction to the written reports, and signoff's `logic`, `arcs` and `spec` checks took 268 s, 270 s and 343 s.

At ff the kit's tables are far from ours for the four cells with the smallest transistors, by 17.6% (mux2_2) to 28.6% (fa_1) at the median. A `signoff run --only liberty,arcs,reference` on the libraries of the run above, before those cells' timing was left out, put the corner's median at 16.7% and failed. Those tables follow the older discrete models of the kit (`libs.tech/ngspice`), not the combined models that we and signoff's `arcs` check simulate with. On xor2_1's A to X at 10 ps and 0.5 fF, 122.5 ps and 6.2 fF, and 650.7 ps and 33.2 fF, our timing bench with the discrete ff models gave rising delays of 51.4, 122.4 and 348.8 ps where the kit's table gives 53.9, 127.1 and 362.6 ps, while the combined models gave 63.6, 160.9 and 502.6 ps. That comparison was a one-off run of the bench with the other model header and is not part of the project. The four cells keep their pins and glitch groups at ff, their timing is left out of the ff library, and each stands on `signoff/pending` as `timing:kit:CELL/ff` with its measured error. `ecglitchwatch characterise` reads those rows and writes the cells' ff fragments without timing, so OpenSTA at ff finds no arc through them. Nothing else measures that error again, so a row is judged afresh by removing it, running `make` and then `signoff run signoff/hd.toml --only reference`. At ss the median passes, although nand3_4 (17.6%) and inv_8 (14.8%) are faster than the kit there.

### Kit medians of the three kits

signoff's `reference` check compares every entry of our delay and slew tables that lies inside a kit table of the same arc, and the median error of a corner must be at most 10% (extracted netlists). The figures below come from `make signoff` of each kit on the libraries of its run of `make ARGS=--update-baselines` at commit ddb6404, the first with the crossings of side states in the between-point check, and hd's from its run at 9886e6a, which wrote the same tables with fa_1's CIN to SUM conditional arcs at ss (see "Results" above, "The hdll twins" and "SG13G2"). A cell or arc that a corner's Liberty leaves out is not compared there, so hd's and hdll's ff medians are those of inv_8 and nand3_4 alone, and hd's ss median leaves out the conditional tables of fa_1's B to SUM and mux2_2's A1.

| Corner | hd | hdll | SG13G2 |
|---|---|---|---|
| tt | 7.32% over 13,520 entries | 6.93% over 6,352 | 3.27% over 6,560 |
| ss | 9.94% over 12,780 | 9.58% over 6,608 | 2.68% over 6,464 |
| ff | 8.49% over 1,716 | 5.90% over 1,268 | 3.57% over 6,592 |

The corners share their names only. hd's ss is 1.60 V at 100 C and hdll's 1.44 V at -40 C, hd's ff 1.95 V at -40 C and hdll's 1.95 V at 100 C, and SG13G2's corners are 1.20, 1.08 and 1.32 V. hdll's figures are those of its sign-off in "The hdll twins" to the last written digit. The table under "Results" came before the conditional arcs, with 4,928 entries at tt and 9.62% at ss. SG13G2's medians are the lowest of the three kits at every corner, and its whole library is compared at ff too. No SG13G2 cell is past 7% at any corner (inv_8 is furthest, at 5.28% to 6.95%), where hd's nand3_4 is at 17.6% at ss and hdll's a21oi_1 at 15.5% at ss.

## Playback

`signoff run signoff/hd.toml` plays each corner's Liberty back through `benches/playback.py`, for all six cells. Each state is struck at 0.99 and 1.01 of its Qcrit, and at fresh charges a third of the way along table intervals in ln Q: the first, the last and some between, four in all where the table has them. With a plain fit the intervals between are the first above the inflexion and one halfway from there to the last. With a fit in segments they are the middle interval inside each segment, so every segment is struck. Without a fit they lie a third and two thirds of the way along the table. The fit's ratio at a fresh charge is taken from the segment that holds it. These are neither table points nor held-out points. In CI the sample (inv_8, nand3_4 and xor2_1) is characterised afresh and merged with the committed fragments of the other three cells. The `signoff run` of `.ci/run` on a clean clone of commit eacc27e with an empty HOME played back 46 output-states at each corner and printed:

| Corner | table_error_ratio | fit_error_ratio | qcrit_error_pct |
|---|---|---|---|
| tt | 0.626 | 0.493 | 0 |
| ss | 0.847 | 0.657 | 0 |
| ff | 0.693 | 0.399 | 0 |

That run ended in SIGNOFF PASS, and the whole of `.ci/run` took 526 s on eight cores. The run before it, on commit 326fd85, still wrote the fits that miss only at their own points, and its playback found mux2_2's fit in state !A0&A1&!S at ss 0.5% past the bound (fit_error_ratio 1.00472), which is how that rule came in.

## Mapping

Yosys maps three small designs of ours (`tests/cases/compare4.v`, a 4-bit magnitude comparator, `add2.v`, a 2-bit adder with carry in and out, and `select_parity.v`, a 4-bit 2:1 selector with the parity of both words) onto each corner's written library, and proves the mapped netlist equal to the source with a miter and `sat -prove`. The cells' functions in that proof are read from the written library, so they are our own truth tables.

ABC cannot map with the six cells on its own (`abc -liberty`), because its mappers need a two-input NAND or AND among the cells, and we have none. So full adders are extracted first (`extract_fa`) and become fa_1, ABC maps the rest to Yosys's NAND, XOR, MUX and AOI3 gates (`abc -g`), and `tests/cases/hd_gates_map.v` binds those to nand3_4, xor2_1, mux2_2 and a21oi_1, with inv_8 for NOT. NAND2 is nand3_4 with C tied high, so that each input switches alone as in its characterised arc. Only gates whose cell the corner's library holds are offered to ABC, and any cell of another kind left in the netlist fails the test. Between them the three designs use all six cells. The plain `abc -liberty` mapping is kept in `tests/test_mapping.py` as an expected failure, and stands on `signoff/pending` as `plan:abc_liberty`.

Each hdll library is mapped the same way through its own binding file, `tests/cases/hdll_gates_map.v`. hdll has no full adder, so `add2` maps through `abc -g` alone, and every design of the three is proved equal to its source at tt, ss and ff. At ff the library holds xor2_1, a21oi_1 and mux2_2 without timing (see "The hdll twins"), and they are still mapped by their function.

Each SG13G2 library is mapped through `tests/cases/sg13g2_gates_map.v`, which binds the NAND to nand3_1 (SG13G2's only three-input NAND) with C tied high. SG13G2 has no full adder either, and every design of the three is proved equal to its source at tt, ss and ff. The test takes each gate's cell by its function within the kit (nand3 is hd's and hdll's nand3_4 and SG13G2's nand3_1), so the same test runs for every kit.

## Timed paths

`signoff` judges single arcs, so a whole path is ours to check. `ecglitchwatch paths --kit KIT` times a chain of the kit's cells in OpenSTA on the written Liberty and runs the same chain in ngspice at transistor level, and each path must agree within 10% (abs(sta - ngspice) / ngspice) in every kit. This is an accuracy gate. It never stands on `signoff/pending`, and CI fails when it is missed.

### The chain

Each kit's chain is a fixed list of stages in `ecglitchwatch/paths.py`, each driving the next one's input. Side inputs are tied to a constant in the netlist, so that the edge passes. hd's chain has seventeen stages.

| Instance | Cell | Arc | Side inputs | Sense | Net (fF) |
|---|---|---|---|---|---|
| u0 | inv_8 | A to Y | | negative | 12 |
| u1 | nand3_4 | A to Y | B=1, C=1 | negative | 6 |
| u2 | xor2_1 | A to X | B=1 | negative | 4 |
| u3 | mux2_2 | A0 to X | A1=1, S=0 | positive | 3 |
| u4 | mux2_2 | S to X | A0=1, A1=0 | negative | 5 |
| u5 | a21oi_1 | A1 to Y | A2=1, B1=0 | negative | 4 |
| u6 | fa_1 | A to SUM | B=1, CIN=0 | negative | 3 |
| u7 | fa_1 | CIN to COUT | A=1, B=0 | positive | 6 |
| u8 | nand3_4 | B to Y | A=1, C=1 | negative | 8 |
| u9 | inv_8 | A to Y | | negative | 10 |
| u10 | nand3_4 | C to Y | A=1, B=1 | negative | 4 |
| u11 | xor2_1 | B to X | A=0 | positive | 10 |
| u12 | inv_8 | A to Y | | negative | 8 |
| u13 to u16 | a21oi_1 | B1 to Y | A1=0, A2=0 | negative | 37.5 each |

The last four stages tie a21oi_1's A inputs low, its fastest side state for B1, and each net carries what two inv_8 inputs would (18.74 fF each at ss), so that a tied side input that departs far from the default group is timed at every corner. hdll's chain is hd's first thirteen stages without the two fa_1 stages, because hdll has no full adder. Its eleven stages are numbered u0 to u10 in their order, with hd's net capacitances, so hdll's u6 is hd's u8 (nand3_4 B to Y). SG13G2's chain has the same eleven stages on SG13G2's cells, with nand3_1 in place of nand3_4. SG13G2's tables start at an input transition of 18.6 ps (hd's and hdll's at 10 ps), and inv_8 drove nand3_1 with 16.9 ps at tt and 15.0 ps at ff on hd's 12 fF, and with 18.86 ps at ff on 30 fF, 1.4% inside the index. So the two inv_8 stages that drive nand3_1 carry 60 fF (u0) and 25 fF (u7), where hd's carry 12 and 10 fF, and every other SG13G2 net is as in hdll. The least margin of any SG13G2 stage is then 28% (u5's input slew at ff, 23.86 ps), against 61% in hdll (u9's load at tt) and 40.5% in hd (u16's input slew at tt, 891.9 ps).

Each corner's chain is its kit's list less the stages whose arc the corner's library does not hold, and a non-unate arc also needs the conditional arc of its tied state. Instances and nets keep their names, so u8 is the same stage at every corner of a kit. The other output of each fa_1 drives a net of 2 fF and nothing else. The input is a straight ramp whose 20% to 80% time is 50 ps, as `set_input_transition 0.05` tells OpenSTA, and the output port carries 5 fF (`set_load`). A chain with fewer than six stages, or with no conditional arc, is written to the run's misses as `paths SHORT/CORNER stages` or `paths SHORT/CORNER non_unate`, and must stand on the pending list as `paths:stages:SHORT/CORNER` or `paths:non_unate:SHORT/CORNER`. The side inputs of a chain are tied to the kit's own rails, VPWR and VGND in hd and hdll and VDD and VSS in SG13G2, and `tests/test_paths.py` checks every tie of SG13G2's deck.

### Conditional arcs

An arc with more than one side state has a conditional timing group for each, with `when` and `sdf_cond` naming the state, ahead of its default group (see "Side states and sense"). OpenSTA takes the tied inputs of the netlist as constants, and then times only the conditional arc whose `when` holds, so a stage through xor2_1 with B tied high is timed by xor2_1's B arc and not by the slower of its two states. A non-unate arc whose conditional arcs the library does not hold leaves the chain, because its default group holds both senses.

### Net capacitances and the index check

Our SPEF gives one lumped capacitance per net, placed on the driver's pin, with every reader joined to it by a resistor of zero. OpenSTA ignores the capacitance of a net whose pins are not all joined in its resistor network, so the zero resistors are needed, and `report_parasitic_annotation` must then find every driver but the input port annotated. ngspice gets a capacitor of the same value on each net, and the output load on the output net. The capacitances were picked so that each stage's total load (net plus fan-out pin) and input slew lie inside its arc's index at tt, ss and ff. OpenSTA extrapolates past an index with no warning, so the check reads the load and slew of every stage from `report_checks -fields {cap slew input_pin}` and fails a stage outside them.

### SDF

The first OpenSTA run (`paths/chain.tcl`) writes the chain's SDF with `write_sdf -digits 6`. A second run reads it with `read_sdf` and times the same two paths, and every arc delay must come back within the printed rounding (1 fs). A conditional arc is written as a COND IOPATH and the default arc as a plain one. OpenSTA writes the IOPATHs of a pin pair in the reverse order of the Liberty's groups, and its SDF reader applies a plain IOPATH to every arc of the pair, conditional ones included. That is why the default group comes last in our Liberty. Written first, its IOPATH would come last in the SDF and overwrite every COND delay on reading, which is what the design review saw with the kit's tables. Beside the round trip, our own reader takes each stage's IOPATH from the SDF text (the COND of its tied state, or the plain one) and compares it with the first run's arc delay. A round-trip change is a miss that may stand on the pending list as `paths:sdf:CORNER`, while an IOPATH that is missing or wrong in the SDF text fails the check. Any OpenSTA warning or error fails the run.

### ngspice

`ecglitchwatch/chain_bench.py` builds the chain from the C-extracted netlists that `signoff extract` writes, with the corner's models, the kit's supplies and a tie to the kit's high or low rail for each tied input, and runs it in one ngspice session with one thread (in SG13G2, with the kit's OSDI files loaded as in every other session). The delay runs from 50% of the input to 50% of the output. The window and step follow the timing deck's rule: the window first ends twice OpenSTA's delay after the ramp and doubles until the output has settled, and the step is at most a twentieth of the input transition and a 200th of the window, cut again where the output's slew spans fewer than 20 steps. On a four-stage chain of inv_8 and nand3_4 at tt, a step ten times finer moved the delay by at most 0.014% (`tests/test_chain_bench.py`), and one stage of inv_8 gave the timing deck's delay and slew exactly. The same second simulation runs on one stage of sg13g2_inv_8 at tt (40 ps and 15 fF), whose chain deck must hold VDD and VSS and no sky130 supply. It gave the timing deck's delay and slew exactly (27.44 and 14.67 ps for a rising input, 29.12 and 17.84 ps for a falling one), where the test allows 0.5%.

A planted bug in `tests/faults/paths_edge_swapped.patch` makes the bench measure the other input edge, so that OpenSTA's rise path is compared with ngspice's fall path. `tests/test_paths.py` applies it to a copy of the package and runs a two-stage path (nand3_4 into 60 fF, then inv_8) whose rise and fall delays differ by more than 10%. The gate fails both edges on the copy and passes on the package.

### Results

These figures come from `ecglitchwatch paths --liberty liberty --update` on a clean clone of commit 9886e6a, whose libraries were written by `make ARGS="--update-baselines --jobs 6"` on the same clone. One worker a corner on eight cores took 10.6 s at tt, 16.5 s at ss and 1.5 s at ff. They are those of the libraries of 0519bd6's run but for OpenSTA's tt fall, 0.02 ps longer with xor2_1's added index points.

| Corner | Stages | Input edge | OpenSTA (ps) | From SDF (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|---|
| tt | 17 | rise | 4144.31 | 4144.31 | 4103.26 | 1.00% |
| tt | 17 | fall | 4872.49 | 4872.49 | 4789.46 | 1.73% |
| ss | 17 | rise | 6603.57 | 6603.57 | 6561.75 | 0.64% |
| ss | 17 | fall | 7732.60 | 7732.60 | 7617.02 | 1.52% |
| ff | 6 | rise | 302.51 | 302.51 | 300.68 | 0.61% |
| ff | 6 | fall | 318.79 | 318.79 | 321.70 | 0.90% |

Every stage lay inside its arc's index, every arc came back from the SDF within the rounding, and the SDF text gave each stage's arc delay. The tt and ss chains hold all seventeen stages, ten of them timed by a conditional arc (u2, u3, u4, u6, u7, u11 and the four a21oi_1 stages from B1). The ff chain has six stages of inv_8 and nand3_4, the only cells with timing at ff, and no non-unate arc, so it stands on the pending list as `paths:non_unate:hd/ff`. The four a21oi_1 stages alone, on 37.5 fF nets from a 50 ps ramp (`test_a_path_through_tied_side_inputs_at_ss` in `tests/test_paths.py`), took 3241.96 ps in OpenSTA against 2624.09 ps in ngspice for a rising input (+23.55%) and +25.18% for a falling one on the ss library of commit 7ddd2b6, which timed B1 by its default group, and +1.69% and +5.21% on the ss library of commit 0519bd6's run, which holds it.

CI runs the same command on the libraries that it has just merged, with the CI sample afresh. In the two-core run of commit 63786fb below it gave the figures above to the last digit, in 10.6 s at tt, 16.9 s at ss and 1.4 s at ff, one worker a corner, and signoff's kit medians of hd to the last digit of "Kit medians of the three kits". With the conditional arcs at tt and ss, signoff's `arcs` check judges 813 items of hd's libraries, where it judged 613 with none at ss. Clean clones with an empty HOME under `taskset -c 0,1` ran `.ci/run` the one after the other on one host: that commit in 777 s, main's head before the change (b59dd96) in 740 s and 4157026 in 584 s. The change takes 1.33 times 4157026, against the ceiling of 1.5, and 1.05 times main's head. In its run the unit tests took 81 s, and hd's `logic`, `arcs` and `spec` checks took 99 s, 99 s and 98 s and its faults 29 s, every sign-off ending in SIGNOFF PASS. The round of an earlier session had taken 2,153 s for a5cc233, 2,137 s for ea4b80c and 1,590 s for 4157026, which is why the ceiling is a ratio.

hdll's chain comes from `ecglitchwatch paths --kit sky130_fd_sc_hdll --liberty liberty` at commit 64f79e6, and SG13G2's from the same command on the commit that set its net capacitances of 60 and 25 fF (the child of 5573ddf), both on the committed libraries (hdll's of the run at ba22d83, SG13G2's of the run at 6ac6997). hdll's took 18 s of wall time (28 s of CPU) and SG13G2's 18 s (44 s of CPU) on eight cores, one worker a corner, and hd's 15 s.

| Kit | Corner | Stages | Input edge | OpenSTA (ps) | From SDF (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|---|---|
| hdll | tt | 11 | rise | 1909.84 | 1909.84 | 1936.61 | 1.38% |
| hdll | tt | 11 | fall | 2109.94 | 2109.94 | 2077.21 | 1.58% |
| hdll | ss | 11 | rise | 6106.06 | 6106.07 | 6086.64 | 0.32% |
| hdll | ss | 11 | fall | 6353.73 | 6353.73 | 6303.02 | 0.80% |
| hdll | ff | 6 | rise | 376.75 | 376.75 | 368.37 | 2.28% |
| hdll | ff | 6 | fall | 348.29 | 348.29 | 356.00 | 2.17% |
| SG13G2 | tt | 11 | rise | 1138.04 | 1138.04 | 1121.09 | 1.51% |
| SG13G2 | tt | 11 | fall | 1366.78 | 1366.78 | 1336.51 | 2.26% |
| SG13G2 | ss | 11 | rise | 1806.95 | 1806.96 | 1785.88 | 1.18% |
| SG13G2 | ss | 11 | fall | 2215.61 | 2215.62 | 2166.52 | 2.27% |
| SG13G2 | ff | 11 | rise | 740.42 | 740.42 | 731.08 | 1.28% |
| SG13G2 | ff | 11 | fall | 901.19 | 901.19 | 880.06 | 2.40% |

The worst path of each kit is hd's tt fall (1.73%), hdll's ff rise (2.28%) and SG13G2's ff fall (2.40%), all against the limit of 10%. hdll's tt and ss chains and every SG13G2 chain hold all eleven stages, four of them timed by a conditional arc (u2, u4 and u9 non-unate, and mux2_2's A0 in u3). hdll's ss library holds every conditional arc, because its median passes with them (9.58%, see "The hdll twins") and no `timing:when` row stands for hdll. hdll's ff chain has the six stages of inv_8 and nand3_4, the only hdll cells with timing at ff, and no non-unate arc, so it stands on the pending list as `paths:non_unate:hdll/ff`. Every stage lay inside its arc's index, every arc came back from the SDF within the rounding (hdll's ss rise and SG13G2's ss edges move by 0.01 ps in the table, one unit in the last written digit), and the SDF text gave each stage's arc delay. In SG13G2 OpenSTA's path is the longer in all six, by 1.18% to 2.40%.

The check does not cover interconnect resistance, which the lumped SPEF leaves out, crosstalk between nets, a path that branches or reconverges, or any constraint or clock. It times the max delay of one path per edge.

## Regression diff

`ecglitchwatch diff` reads the baselines that a run wrote under `build/baselines/hd/` and the committed ones in `baselines/hd/`, and matches their rows by corner, output, input state and grid charge. The run's own record (`build/run.json`) says which cells, corners and states were run, and every committed state in that scope must be in the run and the other way round. A run whose record says it failed is not diffed.

Qcrit is held to the charge bound. The width is held to the width bound at the grid charges 2^(n/4) fC that lie a quarter octave or more above both Qcrits of the state. Closer to Qcrit the width rises as the square root of ln(Q/Qcrit) and moves steeply with Qcrit itself, so a width there would only count the Qcrit shift a second time. Held-out points and the table points added by refinement are not compared, because their charges follow Qcrit. A state whose held level changed is a fault of its own. The shifts of the inflexion charge, k, tau_fit, r, c and Q_min are printed and not gated.

Every baseline header holds the conditions of its run, one `# name: value` line each, below the line `# conditions of the run, one name: value each`. The diff compares the run's conditions with the baseline's for the cells and corners it ran and prints every one that differs, or "same conditions", before the shifts. A condition that the baseline lacks is reported as missing, never as the same. The conditions are:

| Name | Value |
|---|---|
| `ngspice` | the version that `ngspice -v` prints |
| `session` | our own `.spiceinit` lines (`set num_threads=1`, `set ng_nomodcheck` and `set ngbehavior=hsa`, which moves the ff PMOS current at Vdd/2 by 3%) |
| `option NAME` | every option of our table, as ngspice's `option` listing holds it after the first operating point |
| `step_ps`, `load_fF`, `tau_alpha_ps`, `tau_beta_ps` | the strike deck's step, load and taus |
| `netlist kind`, `netlist CELL` | how the netlist was extracted, and a SHA-256 of the extracted file |
| `pdk` | open_pdks, sky130_fd_pr and sky130_fd_sc_hd versions from the PDK's `.config/nodeinfo.json` |
| `models CORNER` | the corner's section, the count of model files it reads and a SHA-256 over their list in read order |
| `model CORNER FILE` | a SHA-256 of each model file that the corner's section reads, directly or through an include, in the order ngspice first reads it |

The last line of the diff names the changed conditions (an option by its name, every model file of a corner as `models tt`). The corner of a run is all that a model condition is compared for, so a check at tt does not report the ss files.

Beside each width shift the diff prints the part that the state's own Qcrit shift explains. A curve that moves along ln Q with its Qcrit moves right when Qcrit rises, so that part is minus the local slope dW/d(ln Q) of the committed curve times the change in ln Qcrit. The slope is the central difference between the table rows on either side of the charge (one-sided at the ends). This is information only. A width shift that the Qcrit shift explains in full is still beyond the width bound when it is larger than the bound.

The histograms have bins a quarter of the bound wide, eight on each side of zero, so the bound lies four bins out and is marked. A bin above zero holds (low, high] and one below it [low, high), so a shift exactly at the bound lands inside it. The tau_fit histogram has no bound and takes a bin width of 1, 2 or 5 times a power of ten that spans its largest shift. The values beyond eight bins are counted apart.

The two bounds come from `ecglitchwatch bound`, which characterises the CI sample at tt, ss and ff under all 16 combinations of method (trap, gear), reltol (1e-3, 1e-4), abstol (1e-12, 1e-13) and transient step (0.1 ps, 0.05 ps). The spread of a state at a corner is the greatest value less the least over the 16 variants. The charge bound is the least positive multiple of 0.05 fC that is at least twice the largest Qcrit spread over the states of every corner, and the width bound the least positive multiple of 0.1 ps that is at least twice the largest width spread. `doc/charge_bound.md` has every variant's largest shift from the first and the largest spread at each corner, and `baselines/hd/bounds.toml` keeps the bounds with their spreads. The diff refuses a bounds file whose bound is not the rule's value for its recorded spread, so a bound raised without its spread is caught. A spread and a bound changed together are not.

The bound run at commit 36eae64 took 112.8 minutes on seven workers (34,190 strikes, 47,172 s of job time), and for its first 48 minutes it shared the eight cores with a characterisation on four workers. The largest spreads at each corner were:

| Corner | Qcrit spread (fC) | Where | Width spread (ps) | Where |
|---|---|---|---|---|
| tt | 0.0038 | inv_8 Y A | 0.047 | xor2_1 X A&!B at 11.31 fC |
| ss | 0.0021 | inv_8 Y A | 0.062 | xor2_1 X A&!B at 11.31 fC |
| ff | 0.0069 | inv_8 Y A | 0.042 | xor2_1 X A&B at 90.51 fC |

So the charge bound stays at 0.05 fC, and the width bound goes from 0.1 ps (the tt-only run at commit bb6b867, whose largest width spread was the same 0.047 ps) to 0.2 ps, set by the ss spread of xor2_1 in state A&!B at its first compared charge. That is the state whose slope the review found steepest at ss (273 ps per unit of ln Q), and its first compared charge is where the slope is greatest. abstol moved nothing again. Against the first variant, a 0.05 ps step moved a width by at most 0.062 ps and Qcrit by at most 0.0026 fC, gear moved Qcrit by at most 0.0058 fC (inv_8 at ff in state A), and reltol 1e-4 moved a width by at most 0.040 ps. The first variant is the setting of every other run, and its baselines equal the committed ones in all 42 states of the sample at the three corners.

hdll's bounds are its own, from `ecglitchwatch bound --kit sky130_fd_sc_hdll` at commit 5d2932f on hdll's sample (inv_8) at its three corners: 4,448 strike runs in 5.3 minutes on six workers, 1,887 s of job time. The largest spreads were 0.0046 fC of Qcrit (inv_8 Y A at ff) and 0.013 ps of width (inv_8 Y !A at ss, at 32 fC), so the charge bound is 0.05 fC and the width bound 0.1 ps, kept in `baselines/hdll/bounds.toml` (see `doc/charge_bound.md`).

## Regression scenarios

The bench exists to show what three changes do to a cell's sensitivity: a model drop, an ngspice option and a corner switch. Each is named on the command line or found by the conditions, and the diff reports both the change and its shifts. We ran each on inv_8 at tt (states !A and A) at commit cee0a3b, with two workers and the bounds of that commit (0.05 fC and 0.1 ps). The width bound of 0.2 ps that the bound run later set leaves every verdict as it was, because each width of the model drop beyond the old bound moved 0.314 ps or more.

| Change | Command | Conditions block | Qcrit shift (fC) | Worst width shift (ps) | Exit |
|---|---|---|---|---|---|
| model drop | `PDK_ROOT=DROPPED check --cell sky130_fd_sc_hd__inv_8 --corner tt` | `models tt` and `model tt libs.tech/combined/continuous/parameters_fet_tt.spice` | A -0.3872 (35.2126 to 34.8254), !A 0.0000 | A +0.438 at 64 fC, of which the Qcrit shift explains +0.255, and 14 more widths of A past the bound. !A +0.067 at 64 fC | 1 (16 rows) |
| `reltol=1e-2` | `check ... --option reltol=1e-2` | `option reltol: 0.001 -> 0.01` | !A +0.0890 (24.6772 to 24.7662), A +0.0181 | !A -0.019 at 32 fC (explained -0.143), A +0.016 at 64 fC | 1 (1 row) |
| 0.5 ps step | `check ... --step-ps 0.5` | `step_ps: 0.1 -> 0.5` | !A -0.0143, A +0.0036 | A +0.092 at 512 fC, !A +0.090 at 512 fC | 0 |
| tt to ss | `diff --corners tt ss` | none (the two corners of the committed baselines) | !A -4.3567 (-17.65%), A -9.3223 (-26.47%) | !A +17.336 at 45.25 fC (explained +7.283), A +13.153 at 53.82 fC (explained +7.841) | 0 |

DROPPED is a PDK root of symbolic links to the real one, except for `parameters_fet_tt.spice`, whose `sw_vth0` of sky130_fd_pr__nfet_01v8 is raised from 0 to 0.005 (about +15 mV on the NMOS threshold). Only state A moves, because in state A the struck output is held low by the NMOS. The Conditions block names the changed file by its digest, and the verdict reads `diff: 16 rows beyond a bound; changed: models tt`. The `tests/test_scenarios.py` run of CI makes the same drop and checks state A, and also checks the same models through links, which must give "same conditions" and exit 0.

reltol moves the Qcrit of state !A past the charge bound, while its widths barely move. The explained part of the width shift (-0.143 ps) is larger than the shift itself, so the search's own stopping point moved more than the curve did. The 0.5 ps step stays within both bounds, and each strike ran about three times as fast (the check took 12 s against 40 s). The corner switch moves every figure, and inv_8 keeps the same least-Qcrit state for each level at both corners. Less than half of each worst width shift is explained by the Qcrit shift, so at ss the glitch is also wider at the same charge above Qcrit.

Without `--option` and `--step-ps` a run gives the committed baselines. `make ARGS=--update-baselines` at commit d634d93, which added the conditions, wrote every state and curve row and every Liberty file as committed before and changed only the headers.

## The hdll twins

sky130_fd_sc_hdll holds twins of five of our six cells (a21oi_1, mux2_2, nand3_4, xor2_1 and inv_8, the kit has no full adder). They use hd's devices and the same sections of `libs.tech/combined/sky130.lib.spice`, at the corners of the hdll kit's own Liberty: tt (1.80 V, 25 C), ss (1.44 V, -40 C) and ff (1.95 V, 100 C). The kit row names sky130A as the folder of the models and sky130_fd_sc_hdll as the folder of the cell views (the merged LEF and the gzipped Liberty of each corner). Every run reads `nom_voltage` and `nom_temperature` from the header of each corner's kit Liberty and refuses a corner whose values differ, before the index ranges are read. The netlists come from `signoff extract signoff/hdll.toml`, C-extracted like hd's. The search, grid, window, fit, node model and timing rules are hd's, and so is the bound rule (the bounds themselves are measured per kit, see `doc/charge_bound.md`).

The extracted twins differ from hd's cells in their PMOS. Every PMOS of the five hdll netlists is 0.18 um long where hd's are 0.15 um, with the same widths, and every NMOS is as in hd.

### Characterisation

The committed baselines and Liberty of hdll are those of `make KIT=sky130_fd_sc_hdll ARGS="--update-baselines --jobs 3"` on a clean clone at commit ddb6404, the first with the crossings of side states in the between-point check. It ran 141 jobs in 8.4 minutes on three workers beside hd's and SG13G2's runs of the same kind, with 19,906 timing runs, and wrote every baseline row as the run at ba22d83 did. That run, of `make KIT=sky130_fd_sc_hdll ARGS="--update-baselines --jobs 6"`, ran 141 jobs in 8.5 minutes on six workers (2,809 s of job time), with 4,997 strikes over 90 output-states (1,183 s striking, 0.237 s a strike) and 16,954 timing runs. Two runs before it, at commits 5d2932f and dd5ae7f, wrote the same baseline rows. They found the two faults of the solver check and the ff median described below.

| Cell | tt high | tt low | ss high | ss low | ff high | ff low |
|---|---|---|---|---|---|---|
| a21oi_1 | 7.89 | 9.10 | 5.58 | 6.65 | 8.91 | 10.19 |
| mux2_2 | 10.11 | 13.41 | 6.55 | 9.39 | 11.59 | 15.06 |
| nand3_4 | 19.55 | 21.56 | 12.72 | 15.33 | 22.53 | 23.97 |
| xor2_1 | 8.50 | 9.71 | 6.10 | 7.17 | 9.50 | 10.77 |
| inv_8 | 25.10 | 35.67 | 14.74 | 23.74 | 29.87 | 40.63 |

The table gives the least Qcrit in fC over the input states of each output and held level. hdll's ss is its coldest and lowest-voltage corner, and every least Qcrit there is below tt's.

Of the 90 output-states, 89 keep their Eq. 17 fit (26, 27 and 27 with one segment at tt, ss and ff, the rest with two). xor2_1's X held low in !A&!B at ss misses with two segments. Its top segment, the octave from 256 to 512 fC, reaches a worst ratio of 1.159 at its own points, like fa_1's SUM states at hd's ss. It stands on `signoff/pending` as a `glitch:fit` row and its fit is left out of the Liberty. All 36 timing arcs pass the between-point check (worst ratio 0.994, mux2_2 at tt), with 47 index points added in all in the run at ddb6404, 10 of them where two side states cross (nine in xor2_1's arcs, one in mux2_2's A1 at tt).

The first run found two faults in the check of our solver against ngspice on the node model's circuits, in four states of a21oi_1 and xor2_1 at ss and one of xor2_1 at tt (worst ratio 9.9). The solver doubled the window for every charge of a call when one glitch had not returned, so hdll's xor2_1 at ss, whose RC node at 512 fC needs 4,000 ps, solved 7.025 fC at a 0.2 ps step (8.88 ps against ngspice's 9.86 ps). Only the charges that have not returned now run again on the longer window, as each charge does in the ngspice deck. The second fault is a held-out charge whose RC glitch peaks about 0.1 mV past Vdd/2 (a21oi_1 at ss, 6.442 fC), where the width turns on less than ngspice's own error at its 0.1 ps step (2.015 ps at 0.1 ps, 1.808 ps at 0.005 ps). A charge whose glitch peaks within 2 mV of Vdd/2 in either circuit is now solved again at steps five times shorter in both. The run at ba22d83 has no solver miss.

### Sign-off

`make signoff KIT=sky130_fd_sc_hdll` on the libraries of that run ended in SIGNOFF PASS. Its `arcs` check passed 468 items and its kit medians and playback figures were:

| Corner | Kit median error | Delays | Slews | Entries | table_error_ratio | fit_error_ratio | qcrit_error_pct |
|---|---|---|---|---|---|---|---|
| tt | 6.93% | 7.94% | 5.57% | 6,352 | 0.584 | 0.393 | 0 |
| ss | 9.58% | 8.11% | 10.44% | 6,608 | 0.625 | 0.499 | 0 |
| ff | 5.90% | 4.85% | 8.00% | 1,268 | 0.328 | 0.516 | 0 |

At ff the medians come from inv_8 and nand3_4 alone. With the timing of all five cells (the libraries of dd5ae7f) the ff median was 13.05% over 6,724 entries, with xor2_1 at 18.6%, a21oi_1 at 15.3% and mux2_2 at 11.9%, while the `arcs` check passed all 636 of its items. Those three cells keep their pins and glitch groups at ff, their timing is left out of the ff library, and each stands on `signoff/pending` as `timing:kit:CELL/ff` with its measured error. At ss the median passes although a21oi_1 (15.5%) and xor2_1 (13.3%) are past 10% on their own.

As at hd's ff, the kit's hdll ff tables follow the older discrete models of `libs.tech/ngspice`. The hdll kit's Liberty declares `slew_derate_from_library : 0.75`, where hd's kit and our own libraries declare 1. A one-off run of our timing bench with each model set in turn, at index points of the kit's own conditional tables of xor2_1 A to X (both side states, from 10 ps and 0.5 fF to 1,500 ps and 70.7 fF) and a21oi_1 A1 to Y (A2 high and B1 low, at 68.7 fF), with the input ramps scaled by that derate, gave delays 2.7% to 11.3% under the kit's tables with the discrete models and 5.5% to 32.5% over them with the combined models. That run was not part of the project. Our bench reads the kit's index as plain 20% to 80% input transitions, which only sets the range of our own grid. How signoff's reference check treats the kit's derate was not examined.

### CI

CI characterises hdll's sample (inv_8) afresh at the three corners with its timing, diffs it against `baselines/hdll/`, compares the committed twins with `diff --kits`, and runs `signoff run signoff/hdll.toml` whole on the library that it has just merged. nand3_4 left hd's sample at the same time, and the restoring-length fault still checks it at tt, clean and planted. Clean clones with an empty HOME under `taskset -c 0,1` ran `.ci/run` the one after the other on one host: 4157026 in 1,307 s, main's head before this change (bb9ccd8) in 1,193 s and the change (e0b23a1) in 1,193 s, which ended in SIGNOFF PASS for both kits. The change takes 0.91 times 4157026, against the ceiling of 1.5, and 1.00 times main's head. The first two runs shared the host with a characterisation and a bound run on the other six cores, and the third with lighter work. From the times of the files that the change's run wrote, its 19.9 minutes split as below.

| CI item on 2 cores, commit e0b23a1 | Wall time |
|---|---|
| installs and extraction of both kits' netlists | 0.9 min |
| unit tests | 2.5 min |
| hd: sample inv_8 and xor2_1 at 3 corners, diffs, timed paths, `signoff run` on six cells (4.6 min) | 11.6 min |
| hdll: sample inv_8 at 3 corners (2.8 min), diff, `diff --kits`, `signoff run` on five cells (2.0 min) | 4.9 min |
| total | 19.9 min |

### hd against hdll

`ecglitchwatch diff --kits sky130_fd_sc_hd sky130_fd_sc_hdll` on the committed baselines (hd's of its own runs, hdll's of the run at ba22d83) compares 30 twin states at tt and 614 widths. fa_1 is reported as having no twin. Every state holds the same level in both kits.

| Cell | States | Qcrit shift (fC) | Qcrit shift | tau_fit shift (ps), median | Worst width shift (ps) | Where |
|---|---|---|---|---|---|---|
| a21oi_1 | 8 | +0.049 to +0.063 | +0.52% to +0.78% | +0.021 | +34.50 | Y high in A1&!A2&!B1 at 512 fC |
| mux2_2 | 8 | +0.076 to +0.092 | +0.57% to +0.91% | +0.282 | +6.60 | X high in A0&!A1&!S at 512 fC |
| nand3_4 | 8 | +0.290 to +0.483 | +1.48% to +1.72% | +0.058 | +11.87 | Y high in A&B&!C at 512 fC |
| xor2_1 | 4 | +0.177 to +0.208 | +1.69% to +2.50% | +0.057 | +42.52 | X high in !A&B at 512 fC |
| inv_8 | 2 | +0.418 to +0.457 | +1.30% to +1.69% | +0.022 | +3.59 | Y high in !A at 512 fC |

Every twin needs a little more charge to upset at tt, 0.52% to 2.50% (median +0.91%). The width shifts have a median of +3.40 ps, and the largest lie at the top of the grid in states held high, where the output is restored through the PMOS. At 512 fC xor2_1's X held high in !A&B widens from 281.86 to 324.38 ps, of which the Qcrit shift explains -0.13 ps. tau_fit moves by -1.10 to +2.15 ps (median +0.05 ps).

## SG13G2

IHP's sg13g2_stdcell is the first kit of another process. Its five cells are a21oi_1, mux2_2, nand3_1, xor2_1 and inv_8 (it has no full adder, and nand3_1 is its only three-input NAND), at the corners of its own Liberty: tt (1.20 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C). The netlists come from `signoff extract signoff/sg13g2.toml`, C-extracted by Magic like hd's. Each transistor is an `X` instance of the subcircuit `sg13_lv_nmos` or `sg13_lv_pmos`, which wraps a PSP 103 model, and its length is written with a scale suffix (`l=0.13u`). The search, grid, window, fit, node model, bound and timing rules are hd's.

### Models and session

ngspice runs PSP from the kit's compiled OSDI files. Every session's start-up file loads the four files of `libs.tech/ngspice/osdi` (mosvar, psp103, psp103_nqs and r3_cmc, in that order) before the deck is read, as the decks that `signoff` writes under `build/signoff/` do. The header then expands section mos_tt, mos_ss or mos_ff of `libs.tech/ngspice/models/cornerMOSlv.lib`, which sets the corner's parameters and includes `sg13g2_moslv_mod.lib` and, from it, `sg13g2_moslv_parm.lib`. `signoff`'s decks also load the kit's high-voltage MOS, resistor, capacitor, HBT and diode sections and the bond pad models. The extracted cells use none of those devices, so our header loads the low-voltage MOS section alone. The playback bench runs on `signoff`'s own header, so it strikes the cells with that whole set. The conditions of a run record the three model files and a SHA-256 of each OSDI file, and a replaced compiled model shows as a changed condition in the diff.

SG13G2 has only VDD and VSS, and every transistor's body is on its own rail. The kit row names VDD and VSS as its power and ground pins and, apart from them, the node each strike source returns to. A source on an output held high returns to VSS and one held low to VDD, and the Liberty has primary_power and primary_ground pins and no well pins. The option read-back and the strike-source check run in a PSP session unchanged and pass at every corner. Our session sets `ngbehavior=hsa`, where `signoff`'s does not. A one-off script struck inv_8 in !A at tt at 26.5, 40 and 200 fC with and without that setting and got the same widths (2.4344, 14.6011 and 31.4273 ps) and extremes (0.58639, 0.10442 and -1.019 V). That script was not part of the project.

### Characterisation

The glitch figures of SG13G2 come from `make KIT=sg13g2_stdcell ARGS="--update-baselines --jobs 6"` at commit 8bd2dc5. It ran 105 jobs in 7.4 minutes on six workers (2,660 s of job time), with 5,172 strikes over 90 output-states (2,079 s striking, 0.402 s a strike, where hdll's run at ba22d83 took 0.237 s) and 41 strikes run again on a longer rung. The committed baselines and Liberty are those of the first run with timing tables (see "Timing" below), which wrote every baseline row and glitch group of that run again.

| Cell | tt high | tt low | ss high | ss low | ff high | ff low |
|---|---|---|---|---|---|---|
| a21oi_1 | 6.22 | 6.75 | 5.22 | 5.47 | 7.53 | 8.21 |
| mux2_2 | 9.90 | 11.42 | 7.73 | 8.44 | 13.09 | 14.83 |
| nand3_1 | 7.85 | 7.00 | 6.45 | 5.87 | 9.79 | 8.24 |
| xor2_1 | 6.35 | 6.76 | 5.32 | 5.48 | 7.71 | 8.21 |
| inv_8 | 26.07 | 30.58 | 19.44 | 21.49 | 36.16 | 41.66 |

The table gives the least Qcrit in fC over the input states of each output and held level. The least Qcrit ranges from 5.22 fC (a21oi_1 held high at ss) to 41.66 fC (inv_8 held low at ff). SG13G2's ss is its hottest and lowest-voltage corner, and every least Qcrit there is below tt's.

All 90 output-states keep their Eq. 17 fit, each with one segment. tau_fit lies between 5.34 ps (xor2_1 in !A&B at ss) and 8.42 ps (xor2_1 in !A&!B at ss). The worst table ratio at the held-out points is 0.946 (nand3_1 held low in A&B&C at ss), and the worst fit ratio 0.246 (nand3_1 held high at tt). Our solver agrees with ngspice on the node model's circuits within 0.012 ps in every state. The run wrote no miss.

### Timing

SG13G2's cells get the timing tables of hd's rules: one timing group per related pin with the slowest side state, a conditional group per side state where an arc has more than one (13 side states in 6 arcs per corner, a21oi_1's B1, mux2_2's three inputs and xor2_1's two), written ahead of the default group, and 8 index points per axis inside the range of the kit's own tables of each arc. The kit's Liberty of each corner (`lib/sg13g2_stdcell_CORNER.lib` under `libs.ref/sg13g2_stdcell`, read for its header and its index ranges only) runs from an input transition of 18.6 to 2,507 ps at every corner, and to a load of 300 fF (a21oi_1, nand3_1 and xor2_1), 600 fF (mux2_2) or 2,400 fF (inv_8), from 1 fF. The timing deck runs in the same PSP session as the strikes, with the kit's OSDI files loaded.

The committed baselines and Liberty are those of `make KIT=sg13g2_stdcell ARGS="--update-baselines --jobs 3"` on a clean clone at commit ddb6404, the first with the crossings of side states in the between-point check (see "Between-point check" under "Timing"). It ran 141 jobs in 11.5 minutes on three workers beside hd's and hdll's runs of the same kind, the clone's set-up and extraction included, with 17,360 timing runs, and every baseline row and Liberty file came out as at 6ac6997 but for the timing of xor2_1 at ff. The run at 6ac6997 (`--jobs 7` on a clean clone) had taken 11.0 minutes on seven workers (4,255 s of job time), with 5,172 strikes (0.338 s a strike) and 14,352 timing runs (1,984 s, 0.138 s a run). Every baseline row is that of the run at 8bd2dc5. The table is that of the run at ddb6404, whose seconds per run were measured beside the other two runs.

| Cell | Corner | Timing runs | s per run | Added index points | Worst between-point ratio |
|---|---|---|---|---|---|
| a21oi_1 | tt | 1251 | 0.035 | 0 | 0.771 |
| a21oi_1 | ss | 1224 | 0.035 | 0 | 0.753 |
| a21oi_1 | ff | 1291 | 0.045 | 0 | 0.778 |
| mux2_2 | tt | 2100 | 0.068 | 0 | 0.440 |
| mux2_2 | ss | 2089 | 0.057 | 0 | 0.692 |
| mux2_2 | ff | 2089 | 0.085 | 0 | 0.432 |
| nand3_1 | tt | 723 | 0.028 | 0 | 0.796 |
| nand3_1 | ss | 724 | 0.024 | 0 | 0.769 |
| nand3_1 | ff | 725 | 0.035 | 0 | 0.973 |
| xor2_1 | tt | 1375 | 0.041 | 1 | 0.773 |
| xor2_1 | ss | 1228 | 0.036 | 0 | 0.879 |
| xor2_1 | ff | 1425 | 0.054 | 1 | 0.967 |
| inv_8 | tt | 357 | 0.182 | 2 | 0.978 |
| inv_8 | ss | 351 | 0.114 | 2 | 0.997 |
| inv_8 | ff | 408 | 0.136 | 3 | 0.961 |

All 36 arcs pass the between-point check, with 9 index points added in all (inv_8's loads, whose kit range spans 1 to 2,400 fF, one transition of xor2_1's B at tt, and one load of xor2_1's B at ff where its two side states cross). inv_8 at ss is closest to its bound (0.997, after two load points were added). The fine-step reference moved no delay or slew by more than 0.091% (mux2_2 at tt), against the 0.5% limit.

### Sign-off

`make signoff KIT=sg13g2_stdcell` on the libraries of the run at ddb6404 above ended in SIGNOFF PASS. Its `logic` check passed 15 items, `liberty` 57, `rebuilt` 18, `reference` 3, `arcs` 660 and the restoring-length fault 1. The `arcs` check compared each delay and slew table with ngspice at one grid point, one between point and its sharp bends (every pin capacitance within its factor of 1.35 too), and its worst between point was 0.650 of max(5%, 2 ps) at tt (a21oi_1 B1 to Y slew when !A1&A2, 225.7 against 233.3 ps), 0.719 at ss (a21oi_1 B1 to Y slew when !A1&!A2, 525.8 against 545.3 ps) and 0.758 at ff (inv_8's rising delay, 37.8 against 39.3 ps). The kit medians and their split into delays and slews (from `models/reference.CORNER.csv`) were:

| Corner | Kit median error | Delays | Slews | Entries | Furthest cell |
|---|---|---|---|---|---|
| tt | 3.27% | 3.44% | 3.01% | 6,560 | inv_8, 6.95% |
| ss | 2.68% | 3.15% | 2.11% | 6,464 | inv_8, 5.28% |
| ff | 3.57% | 3.46% | 3.72% | 6,592 | inv_8, 6.29% |

No SG13G2 cell, arc or corner misses, so none is left out of the Liberty and none stands on `signoff/pending`. The other cells' medians lie between 1.86% (xor2_1 at ss) and 4.76% (a21oi_1 at ff). The playback bench gave the figures of the sign-off at 398f35e again:

| Corner | table_error_ratio | fit_error_ratio | qcrit_error_pct |
|---|---|---|---|
| tt | 0.508 | 0.285 | 0 |
| ss | 0.978 | 0.221 | 0 |
| ff | 0.377 | 0.273 | 0 |

At every corner the worst table error is nand3_1 held low in A&B&C and the worst fit error nand3_1 held high in !A&B&!C. At ss that table error is 0.978 of its bound, which leaves little margin. The characterisation's own held-out points gave that state 0.946 at ss. The first sign-off of the whole library, at 398f35e, had no timing to judge (`reference` was not applicable, and `arcs` passed 36 pin-capacitance items).

SG13G2's whole library is signed off by this command, which is run in every change that rewrites SG13G2's committed fragments. CI signs off the sample alone, as below.

### Bound

`ecglitchwatch bound --kit sg13g2_stdcell` at commit 8bd2dc5 ran inv_8 at the three corners under the 16 variants in 14.1 minutes on six workers (5,034 s of job time). Its largest spreads are 0.0139 fC (inv_8 held low at ff) and 0.012 ps, so the rule gives a charge bound of 0.05 fC and a width bound of 0.1 ps. The Qcrit spread at 1.2 V is 2.01 times hd's and 3.02 times hdll's at 1.8 V, and its width spread 0.19 and 0.92 times theirs. So the spreads differ, but the bounds are those of hdll, and hd's width bound (0.2 ps, set by xor2_1) is wider. `doc/charge_bound.md` has the section.

### Restoring length

`ecglitchwatch study restoring-length --kit sg13g2_stdcell` at commit cdde421 looks for `sg13_lv_nmos` and `sg13_lv_pmos` instances and doubles their `l=` with its suffix (0.13u to 0.26u). It wrote `doc/restoring_length_sg13g2.md` from 10 jobs and 162 strike runs (100 s of job time). Every row moves Qcrit beyond the 0.05 fC bound, by -3.73 fC (inv_8 held high) to +0.39 fC (nand3_1 held low). As in hd, the three stacks that hold an output low through two or three series NMOS (a21oi_1, nand3_1 and xor2_1) get a higher Qcrit when doubled. The study picks a21oi_1 held high in !A1&A2&!B1 (X3 and X4 doubled, 6.2208 to 6.1306 fC), the least shift beyond the bound at 1.8 times it, and writes `tests/faults/restoring_length_sg13g2.patch`. Both SG13G2 configurations carry the fault, and its check of that state took 70 s in the sample's sign-off.

### CI

CI characterises SG13G2's sample (inv_8) afresh at the three corners, with its timing tables, diffs it against `baselines/sg13g2/`, compares the committed baselines with hd's by `diff --kits`, and runs `signoff run signoff/sg13g2_sample.toml`, whose `arcs` and `reference` checks judge inv_8's tables alone. It also merges the sample's fresh fragments with the committed fragments of the other four cells into whole libraries under `build/sg13g2/whole/` (`merge --liberty`), and times SG13G2's chain on those (see "Timed paths"). That configuration includes the same locked limits file and lists inv_8 alone, and it signs off libraries that hold the sample's fresh fragments only (`characterise --alone`), because `signoff` judges every cell of a library that it is given. SG13G2 is narrowed in CI and hd and hdll are not, because a strike in a PSP session costs about twice one on sky130's models (0.402 s a strike in the run above, 0.237 s in hdll's run at ba22d83), and the CI budget of "ecglitchwatch architecture" ("Budgets") holds SG13G2's sample and not its whole library. The whole library is signed off by `make signoff KIT=sg13g2_stdcell` instead, as above.

### CI with three kits

Clean clones with an empty HOME under `taskset -c 0,1` ran `.ci/run` the one after the other on one host, in two rounds. In the second round nothing else ran on the host. In the first the other six cores ran SG13G2's characterisation, bound, restoring-length study, sign-off and unit tests during 4157026's and main's head's runs, and nothing during the change's.

| Round | 4157026 | main's head before this change (46e274a) | the change | change against 4157026 | change against main's head |
|---|---|---|---|---|---|
| second | 1,307 s | 1,210 s | 1,415 s (d06bebe) | 1.08 | 1.17 |
| first | 1,669 s | 1,307 s | 1,676 s (398f35e) | 1.00 | 1.28 |

Every run was green, and the change's ended in SIGNOFF PASS for hd, hdll and SG13G2's sample. d06bebe differs from 398f35e only in documents. The ceiling is 1.5 times 4157026. The first round's 4157026 was slowed by the work beside it, so its ratios are the less fair, and the change's two runs differ by 261 s with nothing beside either, which is this host's spread between runs. From the times of the files that the second round's change wrote, its 23.6 minutes split as below, with main's head's beside them.

| CI item on 2 cores | d06bebe | 46e274a |
|---|---|---|
| installs and extraction of every kit's netlists | 1.1 min | 0.9 min |
| unit tests | 2.2 min | 2.4 min |
| hd: sample inv_8 and xor2_1 at 3 corners, diffs, timed paths, `signoff run` on six cells | 11.8 min | 12.0 min |
| hdll: sample inv_8 at 3 corners, diff, `diff --kits`, `signoff run` on five cells | 5.4 min | 4.9 min |
| SG13G2: sample inv_8 at 3 corners (1.8 min), diff, `diff --kits`, `signoff run` on the sample (1.3 min) | 3.2 min | |
| total | 23.6 min | 20.2 min |

With its extraction (0.15 min of the first row) SG13G2's share is 3.3 minutes, as the plan gives it.

### CI with SG13G2's timing

SG13G2's timing step adds the timing of its sample (inv_8 at tt, ss and ff, 1,116 timing runs), the merge of its whole libraries, the timed paths of hdll and SG13G2, the `arcs` and `reference` checks of the sample's sign-off, and the new unit tests. Clean clones with an empty HOME under `taskset -c 0,1` ran `.ci/run` the one after the other on one host in two rounds, the second in the reverse order. Nothing else ran on the host, apart from about a minute of unit tests on the other cores early in the second round's first run.

| Round | 4157026 | main's head before this change (29045a2) | the change (64f79e6) | change against 4157026 | change against main's head |
|---|---|---|---|---|---|
| first | 1,215 s | 1,290 s | 1,764 s | 1.45 | 1.37 |
| second | 1,435 s | 1,509 s | 1,830 s | 1.28 | 1.21 |

The ceiling is 1.5 times 4157026, and both rounds are under it. The change and main's head were green, with SIGNOFF PASS for hd, hdll and SG13G2's sample. 4157026's runs failed only `signoff`'s lock check, because `../shared/lock` now holds `sg13g2.limits.toml`, which the project copied in at d6bce61, after 4157026. Every other check of those runs passed, and each ran to its end, so their times count the whole of their work. The host was slower during the first round's change than during the rest of that round: the same hd and hdll jobs took 14% to 34% longer there than in main's head's run just before (hdll's inv_8 timing at tt 88 s against 62 s). So the first round's ratio is the less fair, and the second round's order puts the change first. The commits after 64f79e6 drop the kit row's `timed` field, rename a helper, raise two net capacitances of SG13G2's chain (see "The chain") and change documents. They add no CI job or ngspice run, and SG13G2's chain took the same 9 ngspice runs with either set of capacitances. From the times of the files that the second round's runs wrote, the 1,830 s of the change split as below, with main's head's beside them.

| CI item on 2 cores, second round | 64f79e6 | 29045a2 |
|---|---|---|
| installs and extraction of every kit's netlists | 1.1 min | 1.2 min |
| unit tests | 3.0 min | 2.7 min |
| hd: sample inv_8 and xor2_1 at 3 corners, corner diff | 7.8 min | 7.4 min |
| hdll: sample inv_8 at 3 corners | 3.0 min | 3.0 min |
| SG13G2: sample inv_8 at 3 corners with its timing, whole libraries | 5.1 min | 1.4 min |
| diffs and timed paths of every kit | 1.1 min | 0.4 min |
| `signoff run` of hd, hdll and SG13G2's sample | 9.3 min | 9.2 min |
| total | 30.5 min | 25.2 min |

The change costs 321 s on this host in the second round, 0.22 of 4157026, where the plan gave SG13G2's timing step about 0.2. Of it, SG13G2's sample takes 224 s more (its three timing jobs 332 s of job time on two workers), the paths of hdll and SG13G2 39 s and the unit tests 20 s. The plan's remaining step, the second stage, is planned at about 0.15, which the first round's ratio would not leave room for. If it does not fit, the saving comes first, in the timing runs, as "ecglitchwatch architecture" ("Budgets") says.

### hd against SG13G2

`ecglitchwatch diff --kits sky130_fd_sc_hd sg13g2_stdcell` on the committed baselines (hd's of its own runs, SG13G2's of the run at 8bd2dc5) compares 30 states at tt and 615 widths. nand3_4 has no namesake in SG13G2 and is matched with nand3_1 by function, drive 4 against 1. fa_1 is reported as having no counterpart. Every state holds the same level in both kits.

| Cell | States | Qcrit shift (fC) | Qcrit shift | tau_fit shift (ps), median | Worst width shift (ps) | Where |
|---|---|---|---|---|---|---|
| a21oi_1 | 8 | -2.716 to -1.443 | -25.37% to -18.25% | -0.246 | -128.57 | Y high in A1&!A2&!B1 at 512 fC |
| mux2_2 | 8 | -1.917 to -0.094 | -14.37% to -0.94% | -0.345 | -24.17 | X high in A0&A1&!S at 26.91 fC |
| nand3_4 against nand3_1 | 8 | -18.525 to -11.408 | -66.99% to -59.23% | -0.457 | +100.14 | Y low in A&B&C at 26.91 fC |
| xor2_1 | 4 | -2.773 to -1.941 | -29.08% to -23.37% | -0.428 | -141.28 | X high in !A&B at 430.54 fC |
| inv_8 | 2 | -4.628 to +1.390 | -13.14% to +5.63% | -0.187 | -13.57 | Y high in !A at 53.82 fC |

At 1.2 V an SG13G2 cell needs less charge to upset than its hd counterpart at 1.8 V in 29 of 30 states, with a median shift of -22.0%. The one exception is inv_8 held high, whose Qcrit rises from 24.68 to 26.07 fC. mux2_2 held high moves least (-0.94% to -1.20%), and the same cell held low moves -14.2% to -14.4%. nand3_1 against nand3_4 moves most, -59% to -67%, which is the drive difference as well as the process. The widths shrink in most states (median -4.87 ps), and the largest shifts lie at the top of the grid in states held high (xor2_1 X in !A&B from 280.97 to 139.69 ps at 430.54 fC). tau_fit moves by -3.36 to +0.74 ps (median -0.31 ps), and SG13G2's tau_fit of 5.34 to 8.42 ps over its three corners lies closer to the paper's 5.13 to 5.19 ps than hd's 5.58 to 16.03 ps.

## Second stage

A glitch matters when the next gate passes it on, so the strike runs can put a real receiver behind the struck output and measure the glitch at its output too. The receiver is the kit's smallest inverter (sky130_fd_sc_hd__inv_1, sky130_fd_sc_hdll__inv_1 or sg13g2_inv_1), C-extracted by `signoff extract` like the library's cells, on the struck cell's supplies with its input A on the struck net. A 2 fF net capacitor takes the place of the 5 fF load, and the receiver's output carries 2 fF. Every output of a multi-output cell gets its own receiver. The run's conditions name the receiver, the digest of its netlist and both capacitances, so the diff's Conditions block shows a change of load. `characterise`, `check` and `bound` take `--receiver`, and without it a run is exactly today's. No kit runs with its receiver yet, because switching one kit alone would make `diff --kits` compare unlike loads.

Each strike gives two widths at Vdd/2 from one waveform file, the first stage's at the struck output and the second stage's at the receiver's output, which swings the other way. The window rule treats every receiver output as one more output of the run, held at the level opposite its driver's, and the operating point of each state must show it there.

| Figure | First stage | Second stage |
|---|---|---|
| node | struck output | receiver output |
| critical charge | Qcrit | Qcrit2, searched up to 512 fC |
| table | (Qcrit, 0) and every grid charge above | (Qcrit2, 0) and every grid charge above |
| held-out points | every midpoint, and the quarter points of the first interval | every midpoint, and the quarter points of the first interval and of every interval that ends at or below the fit's start |
| fit | Eq. 17 from the inflexion, in segments where needed | the same rule from the first table charge at or above both the inflexion and Qcrit2 |
| baseline | `[states]`, `[segments]`, `[curves]` | `[second_states]`, `[second_segments]`, `[second_curves]` |
| bounds | top keys of `bounds.toml` | `[second_stage]` of `bounds.toml` |
| Liberty | `glitch_generation` | `glitch_propagation`, beside it with the same `when` and `output_level` |

The Qcrit2 search has Qcrit's start, bracketing and stopping rule, with the receiver output's extreme as its objective. It brackets no higher than 512 fC, and a receiver output that has not reached Vdd/2 at 512 fC is written as "filtered up to 512 fC" with its extreme and no second table. A charge that the first stage has already struck in the same state is taken from that run, so the search's first steps (2, 8 and 32 fC) cost nothing. Nothing assumes that Qcrit2 lies above Qcrit, and both tables come from the same runs. The second table holds out the quarter points of every interval below the fit's start because the width squared is not a straight line in ln Q over the receiver's switching range (finding 29 of the review, row 42 of `doc/design_review.rst`).

In the Liberty both groups of a receiver library name their load with `net_capacitance` and `receiver_load` (in pF) and `receiver`. The propagation group has `critical_charge` (Qcrit2), `fit_start_charge`, the fit and the second table, or `filtered_up_to_charge` and `receiver_extreme_voltage`. Every attribute is declared with `define` and the group with `define_group`. A capacitor library is written exactly as before. The reader refuses a propagation group without its load or with another load than its generation group's, and `merge` refuses fragments of two loads in one library. The playback bench takes both groups' widths from the same fresh strikes and adds only the strikes at 0.99 and 1.01 of Qcrit2 and one a third of the way along the interval below the second fit's start where the second width rises most. It prints each group's worst figures apart and the worst over both under the figure names of the locked rows.

### Trial runs

Every kit's CI sample was characterised at its three corners with and without its receiver, strike jobs only, by a script over `characterise.run_all` with six workers on the working tree of this change. These runs were not committed.

| Kit, cell, corner | Qcrit (fC) | Qcrit2 (fC) | Qcrit2 / Qcrit | second table, worst held-out ratio | second fit, worst held-out ratio |
|---|---|---|---|---|---|
| hd inv_8 tt | 23.526 to 34.159 | 46.491 to 54.668 | 1.60 to 1.98 | 0.536 | 0.441 |
| hd inv_8 ss | 19.290 to 24.939 | 39.731 to 44.403 | 1.78 to 2.06 | 0.864 | 0.450 |
| hd inv_8 ff | 25.958 to 44.430 | 50.798 to 65.088 | 1.46 to 1.96 | 0.321 | 0.283 |
| hd xor2_1 tt | 7.290 to 9.721 | 12.056 to 15.076 | 1.51 to 1.78 | 0.577 | 0.592 |
| hd xor2_1 ss | 6.314 to 7.782 | 10.918 to 13.273 | 1.65 to 1.88 | 0.558 | 0.573 |
| hd xor2_1 ff | 7.945 to 11.703 | 12.674 to 16.516 | 1.38 to 1.69 | 0.847 | 0.522 |
| hdll inv_8 tt | 24.090 to 34.903 | 46.940 to 56.070 | 1.61 to 1.95 | 0.581 | 0.310 |
| hdll inv_8 ss | 13.871 to 22.862 | 30.663 to 40.076 | 1.75 to 2.21 | 0.611 | 0.105 |
| hdll inv_8 ff | 28.986 to 39.928 | 54.251 to 62.654 | 1.57 to 1.87 | 0.959 | 0.320 |
| SG13G2 inv_8 tt | 25.414 to 29.854 | 43.475 to 47.666 | 1.60 to 1.71 | 0.642 | 0.063 |
| SG13G2 inv_8 ss | 18.804 to 20.808 | 34.884 to 36.654 | 1.76 to 1.86 | 0.553 | 0.053 |
| SG13G2 inv_8 ff | 35.535 to 40.944 | 55.858 to 61.463 | 1.50 to 1.57 | 0.306 | 0.060 |

No state was filtered up to 512 fC, and every second fit was kept. In these samples Qcrit2 always lies above Qcrit, at 1.38 to 2.21 times it. hd's inv_8 with Y held low in A at ss gave Qcrit 24.939 fC and Qcrit2 44.403 fC, the state of finding 29, and its second table was refined on the quarter point and passed at 0.864. The Qcrit2 search took 7 to 11 runs per state, the shared first steps included.

The receiver moves the first stage too. Against the committed baselines, with the 2 fF net and the receiver's gate in place of 5 fF, Qcrit falls by 0.62 to 1.19 fC (1.7% to 5.9%) on inv_8 in every kit and by 0.79 to 1.03 fC (7.3% to 12.8%) on xor2_1. The widths compared by the diff rise near Qcrit and fall higher up. On inv_8 they move by -6.46 ps (-5.7%, hdll at ss, 53.82 fC) to +3.91 ps (+12.1%, hdll at ss, 19.03 fC). On hd's xor2_1 they move by -43.46 ps (-13.4%, ss, 22.63 fC) to +21.88 ps (+35.1%, ss, 9.51 fC).

| Kit | output-states | strikes per job, capacitor / receiver | runs per job | strike seconds per job |
|---|---|---|---|---|
| hd (inv_8, xor2_1) | 18 | 55.3 / 72.9 | 57.7 / 76.7 | 13.9 / 25.7 |
| hdll (inv_8) | 6 | 46.3 / 68.8 | 46.7 / 70.3 | 13.2 / 24.5 |
| SG13G2 (inv_8) | 6 | 46.0 / 64.2 | 46.0 / 64.2 | 25.7 / 42.7 |

A job is one output-state, and its runs are its strikes and the strikes run again on a longer rung. The receiver costs 1.6 to 1.9 times the strike seconds. The strikes per job rise by 32% to 49%, for the Qcrit2 search and the second table's own points, and each strike takes 19% to 40% longer (0.252 to 0.352 s in hd, 0.285 to 0.356 s in hdll and 0.559 to 0.665 s in SG13G2), for the larger deck and the longer windows that the receiver's output needs (hd's strikes run again on a longer rung rose from 38 to 64).

hd's sample was also characterised with its timing by `characterise --receiver --alone --out build/receiver --jobs 6 --cells sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xor2_1` and signed off by `signoff run signoff/hd_receiver.toml`, which includes hd's locked limits file. OpenSTA and Yosys read the libraries with their `glitch_propagation` groups with no warning (liberty, 30 of 30 items), and signoff's arcs check passed 97 of 97 items and noted that it does not simulate `glitch_propagation`. The playback printed:

| Corner | generation table | generation fit | generation Qcrit (%) | propagation table | propagation fit | propagation Qcrit2 (%) |
|---|---|---|---|---|---|---|
| tt | 0.649 | 0.649 | 0 | 0.675 | 0.556 | 0 |
| ss | 0.553 | 0.331 | 0 | 0.816 | 0.573 | 0 |
| ff | 0.152 | 0.442 | 0 | 0.751 | 0.449 | 0 |

The run ended in SIGNOFF FAIL, because the reference check at ss found a kit median of 10.089% over the 1,272 entries of the two cells alone, with inv_8 furthest at 14.8%. The timing groups of these libraries are those of the committed fragments to the last digit, because the timing deck has no receiver, so the figure belongs to the sample's two cells and not to the second stage. The whole hd library gives 9.87% at ss (see "Kit medians of the three kits"). This configuration is a trial and not part of CI.

### CI with the second stage's machinery

CI runs no strike with a receiver, so the step adds only its tests and the extraction of the three receivers (about 2 s each). Clean clones of 4157026, of main's head dd4bb27 and of this change at 3a13351 ran `.ci/run` one after the other on one host under `taskset -c 0,1` with an empty HOME, and took 1,486 s, 1,850 s and 1,809 s. The change is 1.22 times 4157026 and 0.98 times main's head, under the ceiling of 1.5. Its test suite took 204 s (1,126 passed and 11 xfailed) against main's head's 194 s (936 passed), so the change's shorter run is the host's own drift. 4157026 failed only signoff's lock check, because the shared lock holds `sg13g2.limits.toml`, which came after it, and it ran to its end.

## Studies

`ecglitchwatch study NAME` runs a study of the method. Each characterises its cells at tt for the study alone, writes nothing to the Liberty or the baselines, and writes a short report that names its run. CI runs only their unit tests (`tests/test_restoring.py`, `tests/test_studies.py` and `tests/test_breaks.py`). The breaks study, which reads what a cell does at a break of its Eq. 17 segments, is described under "Eq. 17 in segments".

### Restoring length

`ecglitchwatch study restoring-length` measures how far Qcrit moves when the transistors that hold a struck output are made twice as long, in every cell at tt. For each output and level it takes the state of least Qcrit in the committed baseline, and finds the restoring transistors from that state's operating point. A transistor conducts when its gate drive is more than Vdd/2, taken against its lower end for an NMOS and its upper end for a PMOS. The restoring transistors are those on a path of conducting transistors from the output to VPWR (held high) or VGND (held low) that passes through no other port. That is one transistor in fa_1, two in series in a21oi_1 and xor2_1, the two parallel fingers of mux2_2's output stage and the eight of inv_8, the four A fingers of nand3_4 held high, and all twelve NMOS of its three-high stack held low. Their `l=` is doubled in a copy of the extracted netlist, and Qcrit is searched on both netlists with the search of every characterisation. `tests/test_restoring.py` checks the search for restoring transistors in ngspice on an inverter and a two-input NAND of our own (`tests/cases/restoring_cells.spice`), in every state.

The command writes `doc/restoring_length.md`, whose table is the run at commit 28bd01c, and the fault's patch. The first run, at commit 5a33f0c, gave the same table and the same patch. Every one of the 14 rows moves Qcrit beyond the 0.05 fC charge bound, by 0.17 to 3.07 fC (0.8% to 8.7%). Thirteen shifts are negative, as a weaker restoring current predicts. The fourteenth is nand3_4 held low in state A&B&C, where Qcrit rises by 0.1666 fC when all twelve NMOS of the stack are doubled. The longer channels add gate charge at the output as well as weakening the stack. The fault's check of that state (below) reported r up 51.8% (1.99 to 3.02 kohm) and c up 22.7% (18.49 to 22.70 fF). With rc at 37 ps before and 69 ps after, against a tau_alpha of 5 ps, the struck node's capacitance weighs more than its restoring current, so Qcrit goes up. The study picks this row for the fault because it moves Qcrit least of all the rows beyond the bound.

With `--kit sg13g2_stdcell` the study runs on SG13G2's five cells and writes `doc/restoring_length_sg13g2.md` and its own patch (see "Restoring length" under "SG13G2").

### tau_beta

`ecglitchwatch study tau-beta` characterises the CI sample at tt (inv_8, nand3_4 and xor2_1 at the time of its run) with tau_beta of 0.5, 1 and 2 ps and the method otherwise unchanged. It writes `doc/studies/tau_beta.md`, whose tables are the run at commit a327cde (2,134 strike runs, 5.3 minutes on eight workers, 2,361 s of CPU time).

Qcrit rises with tau_beta in all 14 output-states, by 0.47% to 5.83% per picosecond of tau_beta (median 1.83%). inv_8 held low moves most, from 34.48 fC at 0.5 ps to 37.56 fC at 2 ps. In the 11 states whose fit error at 1 ps is below 4%, tau_fit rises by 0.19 to 0.30 ps per picosecond of tau_beta. In the three whose fit error is 12% to 18% (nand3_4 in A&B&!C, xor2_1 in !A&!B and A&B) it moves by -0.60 to +0.15 ps per picosecond. At 0.5 ps the median distance of tau_fit from tau_alpha is 0.74 ps against 0.89 ps at 1 ps, so a shorter tau_beta closes only a small part of the gap between our tau_fit and the paper's. The same 13 of 14 fits meet the accuracy bound at every tau_beta. The run at 1 ps gave all 614 tt rows of the three committed baselines (states and curves) to the last written digit, as they stood before the fit was made in segments. The report now compares against the baselines written at commit 659dd43, where 613 match and the one that differs is xor2_1's !A&!B state, whose fit became two segments. The study's fits are those of one line, because its run came before the segments.

### Table 1 and Fig. 8

`ecglitchwatch study table-1` repeats the paper's Table 1 ("Soft error generation analysis in combinational logic circuits", Section 4) with the kit's inv_1 at fan-outs 2, 4 and 8, inv_2 and inv_4 at fan-out 2, and nand2_1 and nor2_1 at fan-out 2. Their netlists come from `signoff extract signoff/hd.toml CELL ...` (`make extract-studies`). The paper loads its smallest inverter with "two inverters of the same size", so fan-out N is N copies of the struck cell from the same extracted netlist. Input A of each copy is on the struck net, and its other inputs are tied to the rail of their non-controlling level. The study takes that level from our own DC truth table as the one side state in which A moves the output, which makes nand2_1's B high and nor2_1's B low. Each copy's output carries 1 fF, and the struck net has no capacitor of its own. The gates are part of the strike setup (`strike.Fanout`), so the run's conditions name them with the digest of their netlist. The report, `doc/studies/table_1.md`, sets each row beside the paper's, and the paper's size 3 inverter beside inv_4. It is the run at commit 880c4dd (2,058 strike runs, 1.2 minutes on eight workers, 445 s of CPU time).

With gates as the load our tau_fit is 5.85 to 18.76 ps over the rows and levels, where the paper's is 5.13 to 5.19 ps. An output held high gives the larger figures (median 9.14 ps, against 6.11 ps held low), and the gap grows with the fan-out. inv_1 gives 8.81, 12.44 and 18.76 ps at fan-outs 2, 4 and 8 held high, and 6.05, 6.76 and 11.06 ps held low. Every fit meets the accuracy bound at its held-out points (worst ratio 0.406).

Each row of Table 1 also runs with a capacitor of N times the cell's own input capacitance in place of the gates, the load that the study used until commit 880c4dd (2.42 fF per fan-out on inv_1), and the report keeps those as extra rows beside the gate-loaded ones. The capacitor gives a lower tau_fit in all 14 rows and levels, by 0.07 to 12.19 ps (median 2.27 ps), and a glitch 10.8% to 27.0% wider at the gates' inflexion (median 13.6%). inv_1 held high at fan-out 2 is typical. It gives tau_fit 8.81 ps with two gates and 5.64 ps with 4.846 fF, and 88.95 against 102.32 ps at 22.63 fC. So a capacitor of the fan-out's pin capacitance is not the load that a glitch sees, and rows loaded that way are not the paper's.

The second simulation of `tests/test_studies.py` checks the gate load. Its own deck, written without the study's code, holds inv_1 with A low driving two inv_1, each with 1 fF on its output, and is struck at 40 fC. The width from its waveform, 94.8317 ps, agrees with the study's bench within 1e-6 ps, and the test allows 0.1 ps. Two planted patches applied to a copy of the package (`fanout_left_out.patch` and `fanout_wrong_pin.patch`, the second putting the gates on the struck cell's input net) give 43.99 ps, and the test fails on each.

The study also draws the paper's Fig. 8 from the gate-loaded rows, charge divided by drive strength against width for inv_1 to inv_8 each driving two copies of itself, as `build/plots/fig8_charge_over_size.png`. Above the inflexion the four curves fall together within the width bound (worst ratio 0.85 held high, 0.90 held low). Below it they do not. inv_1 parts from the others there (worst ratio 4.95 held high, 1.29 held low), and held high inv_2, inv_4 and inv_8 also miss, by 1.20 at 11.31 fC over size.

## Planted faults

Each fault of the specification is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, whose first lines say that it is a deliberate test bug. A narrow command of ours must pass on the project and fail on the planted copy.

| Fault | Patch | Caught by |
|---|---|---|
| `charge_in_pc` | each Qcrit written to the baseline in pC under its fC column | `ecglitchwatch check` of inv_8 at tt in state A, beyond the charge bound |
| `tau_swap_in_source` | tau_alpha and tau_beta swapped in the EXP line of the strike deck | the strike source check that opens every session, run by `tests/test_rc_node.py::test_strike_charge` |
| `tau_swap_values` | the values of tau_alpha and tau_beta swapped where they are defined | the strike setup, which refuses a tau_beta not below tau_alpha when the package is loaded, so `test_eq8_eq9_against_worked_values` stops at its import |
| `restoring_length` | the twelve restoring NMOS of nand3_4 in state A&B&C doubled in length, in the copy's extracted netlist under `build/` | `ecglitchwatch check` of nand3_4 at tt in state A&B&C, beyond the charge bound |
| `restoring_length` of both SG13G2 configurations | the two restoring PMOS of sg13g2_a21oi_1 in state !A1&A2&!B1 doubled in length (0.13u to 0.26u), in the copy's extracted netlist | `ecglitchwatch check --kit sg13g2_stdcell` of that state at tt, beyond the charge bound |
| `merge_thresholds` | 10% to 90% slew thresholds in the merged library header | the `rebuilt` check of `signoff run` |

The swapped values need a fault of their own. Ipeak = Q/(tau_alpha - tau_beta) and the unit EXP shape both change sign, so the strike current of Eq. 1 is the same and the strike source check alone would pass. Eq. 8 uses tau_alpha alone, and at rc = 20 ps it gives 3.153 ps instead of 9.242 ps, which is how the fault was caught until the taus became the strike setup's values. Since commit a327cde the setup refuses the swapped values before any test runs, and the fault's `says` is that refusal. We ran each command once on a copy of commit 5a33f0c with its patch applied, before the faults were in `signoff/hd.toml`, and the table below is that run.

| Fault | What the command printed |
|---|---|
| `charge_in_pc` | Qcrit 35.2126 -> 0.0352 fC, shift -35.1774 fC, exit 1 |
| `tau_swap_values` | the test failed with t_max 3.1534 ps. In the same copy every session's strike source check passed, and the strike runs of `tests/test_rc_node.py` still agreed with Eqs. 4 and 5. `test_strike_charge` failed too, on its own check of the sign of Ipeak |
| `restoring_length` | Qcrit 21.1980 -> 21.3646 fC, shift +0.1666 fC, and 18 widths beyond the width bound, exit 1 |

The Qcrit of 21.3646 fC that the check found with the whole characterisation is the study's own figure for that row, so the study's search and the check agree at that point. The same check on an unpatched copy found every shift within the bounds. A check took 32 s (inv_8) and 52 s (nand3_4) with two workers.

SG13G2's fault was run by `signoff run signoff/sg13g2_sample.toml` at commit 398f35e. On the planted copy the check printed Qcrit 6.2208 -> 6.1306 fC (-0.0902 fC) and 25 widths beyond the width bound (the widest +79.91 ps at 512 fC, 122.09 to 201.99 ps), 26 rows beyond a bound in all, with the changed netlist named as a condition. On the clean copy it found every shift within the bounds. The fault took 70 s.

## Not built yet

Leakage and energy and the release command are not built yet. The second stage's machinery is built, but no kit runs with its receiver until all three switch in one step. Each has its row in `signoff/pending`.
