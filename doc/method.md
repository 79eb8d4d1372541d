# Method

We characterise the C-extracted netlist of each cell, the one that `signoff extract signoff/hd.toml` writes to `build/extracted/CELL.spice` from the kit's layout. It carries the drain areas and perimeters that set the drain junction diode, and the wiring capacitance of the output node. The models are the corner's section of `libs.tech/combined/sky130.lib.spice`, written out as plain `.include` lines so that ngspice loads them once per job in well under a second.

## Strike testbench

Each (cell, corner) job runs in one interactive ngspice session (`ngspice -p`, one thread). The deck template is `ecglitchwatch/decks/strike.sp`. Inputs are held by DC sources at 0 V or Vdd, VPWR and VPB sit at Vdd, VGND and VNB at 0 V, and every output carries a 5 fF load. That is about two inv_1 inputs: an eighth of the 19.2 fF that we measure on inv_8's input at tt is 2.4 fF.

The strike is a VCCS driven by one unit shape, `EXP(0 1 td tau_beta td tau_alpha)`, which is exactly e^(-t/tau_alpha) - e^(-t/tau_beta) after td. Its gain is Ipeak, so a strike is set by altering one gain and the time constants live only in the template's source line. An output held high is struck from the output to VNB, and one held low from VPB into the output. Every session opens with a check of its source. One strike of 1 fC from each source must integrate to +1 fC within 0.5%, with its current peaking 2.0 ps after td (within 0.15 ps). A wrong sign, charge or shape stops the session.

| Parameter | Value | Reason |
|---|---|---|
| tau_alpha | 5 ps | the paper's value ("Soft error generation analysis in combinational logic circuits", Section 4) |
| tau_beta | 1 ps | see below |
| td | 50 ps | well after the operating point |
| window | td + 500 ps, doubled at most twice until the output has returned past Vdd/2 | the run fails after that |
| step | `.tran 0.1p`, which also caps the internal step at 0.1 ps | |
| options | `method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6` | ngspice's defaults, written out so that a baseline names them |

We chose tau_beta = 1 ps because the paper's analysis needs tau_beta much smaller than tau_alpha (Eq. 6 drops the tau_beta term). At 1 ps the tau_beta term is below 1% of the tau_alpha term 5.8 ps after td, the current peaks 2.0 ps after td, and the 0.1 ps step puts 20 points on the rising edge. A smaller tau_beta would need a finer step for the same edge. What the choice costs in Qcrit and tau_fit is the tau-beta study, which is not run yet.

Each strike writes the output waveform with `wrdata`, and Python measures it. The width is the time between the first crossing of Vdd/2 away from the held rail and the crossing back, each interpolated linearly between samples. The extreme voltage is the minimum for a high output and the maximum for a low one. No crossing is a width of zero, which the extreme confirms. One crossing with no return after the last extension, or more than two crossings, is an error. ngspice's `meas` is not used for crossings, because it reports a missing crossing as an error, and below Qcrit a missing crossing is the expected result.

## Critical charge

Qcrit is the least charge whose glitch reaches Vdd/2. The search follows g(Q), the distance of the extreme voltage from Vdd/2, which is positive while Vdd/2 is not reached and moves smoothly with charge. It starts at 2 fC for every state, multiplies or divides by 4 until g changes sign (at most 10 steps), and then closes the bracket by regula falsi on ln Q in its Illinois form. An end kept twice in a row has its g halved, and a bisection step is taken only when an end has been kept three times. The search stops when the ends differ by less than 0.1% (at most 20 closing runs) and reports the upper end, a charge that was seen to cross. For each output we also report the least Qcrit over its states held high and over its states held low.

## Charge table, held-out points and Eq. 17

Every cell and corner uses one grid, 2^(n/4) fC up to 512 fC. A state's table is the point (Qcrit, 0) and every grid charge above Qcrit. Between table points the width is the square root of a straight line in (ln Q, width squared). Just above Qcrit the width rises as the square root of ln(Q/Qcrit), which this form follows exactly.

The midpoints of the table intervals in ln Q, and the quarter and three-quarter points of the first interval, are held out. They never enter the table or the fit and only measure the model's error, as the ratio abs(tw_model - tw_ngspice) / max(5% of tw_ngspice, 2 ps). A held-out point whose ratio is above 1 moves into the table and new points are held out on both sides, at most three times over. In the run below no held-out point needed that.

The inflexion is where the glitch passes its far rail by u and the drain diode conducts (Section 3.2 of the paper). We take u and r' from a DC sweep of the output, forced through a 1 milliohm branch, from the far rail to one Vdd past it in 10 mV steps, in the held state. The restoring branch's own slope over the first 0.15 V is removed, and the straight line of the paper's Fig. 5 is fitted to the points whose remaining current is at least 10% of its value at the end of the sweep. u is the line's intercept and r' its inverse slope. Past the far rail the off transistor also conducts in reverse, so r' is that of the whole clamp, not of the junction alone. The inflexion charge is the least table charge whose extreme voltage passes the rail by more than u.

Eq. 17, ln Q = ln k + tw/tau_fit, is fitted by least squares to the table points at and above the inflexion. A state with fewer than five such points, or points spanning less than an octave, gets no fit and the reason is written down. The fit error is the mean of abs(Q_fit - Q)/Q over those points, as in the paper's Table 1, and the fit's width error is the same ratio as the table's, over the held-out points above the inflexion. A state whose fit misses is kept in the baseline, its fit is left out of the Liberty, and it stands on `signoff/pending`. A cell whose table misses at a corner is left out of that corner's Liberty and listed the same way.

## Pin capacitance

Each input is ramped over a full swing in 100 ps, with the other inputs in the first state in which the ramp moves an output, and the charge drawn from its source is integrated over 1.5 ns. Capacitance is that charge over the swing, for a rising and a falling swing, and the Liberty gives both and their mean.

## Results

The figures below come from the characterisation inside `.ci/run` (`ecglitchwatch characterise --out build`, six jobs on eight cores) on a clean clone of commit 0869684 with an empty HOME. Every figure is the run's own, from the JSON results under `build/results/`, and the committed baselines are that run's. An earlier run of `make` on commit 0ee733b gave the same numbers to the last digit written. Qcrit is the least over the output's states held at that level. tau_fit gives the range over those states. The ratios are the worst held-out width errors, against the bound of max(5%, 2 ps).

| Cell | Corner | Level | Least Qcrit (fC) | State | tau_fit (ps) | Table ratio | Fit ratio |
|---|---|---|---|---|---|---|---|
| inv_8 | tt | high | 24.677 | !A | 5.72 | 0.259 | 0.057 |
| inv_8 | tt | low | 35.213 | A | 5.68 | 0.179 | 0.044 |
| inv_8 | ss | high | 20.321 | !A | 5.72 | 0.342 | 0.056 |
| inv_8 | ss | low | 25.890 | A | 5.71 | 0.316 | 0.074 |
| inv_8 | ff | high | 27.147 | !A | 5.76 | 0.204 | 0.061 |
| inv_8 | ff | low | 45.568 | A | 5.69 | 0.091 | 0.036 |
| nand3_4 | tt | high | 19.261 | !A&B&C | 5.67 to 8.82 | 0.552 | 0.339 |
| nand3_4 | tt | low | 21.198 | A&B&C | 5.76 | 0.451 | 0.045 |
| nand3_4 | ss | high | 16.349 | !A&B&C | 5.70 to 16.03 | 0.751 | 0.696 |
| nand3_4 | ss | low | 17.067 | A&B&C | 5.89 | 0.632 | 0.040 |
| nand3_4 | ff | high | 20.919 | !A&B&C | 5.70 to 6.70 | 0.459 | 0.116 |
| nand3_4 | ff | low | 25.405 | A&B&C | 5.72 | 0.620 | 0.047 |

Every one of the 30 output-states has an Eq. 17 fit, and tau_fit lies between 5.67 and 6.70 ps in 28 of them, 13% to 34% above the paper's 5 ps. The exception is nand3_4 in state A&B&!C, held high through the single PMOS of C, where tau_fit is 8.82 ps at tt and 16.03 ps at ss with fit errors of 14.5% and 19.6% in charge. Its widths still meet the bound (ratios 0.339 and 0.696), so its fit stays in the Liberty, but the curve above its inflexion is not one exponential. u comes out at 0.84 to 1.02 V, lower at ss and higher at ff, and the inflexion charge lies between 54 and 108 fC.

The run's counters, over its 30 Qcrit searches: 8.77 runs per search on average and 10 at worst, bracketing included. Strike runs took 0.46 s each on average with six jobs on eight cores (0.38 to 0.47 s on inv_8, 0.47 to 0.48 s on nand3_4), and a job's models loaded in about 0.35 s. The run made 1,415 strikes, and its six jobs took 677 s together, the longest 189 s (nand3_4 at ss). The whole of `.ci/run` took 242 s on eight cores. Held to two cores (`taskset -c 0,1`), `.ci/run` on a clean clone of commit 12dec25 took 503 s and 14.2 minutes of CPU, with the same figures, libraries and baselines.

## Playback

`signoff run signoff/hd.toml` plays each corner's Liberty back through `benches/playback.py`. Each state is struck at 0.99 and 1.01 of its Qcrit, and at fresh charges a third of the way along four of its table intervals in ln Q (the first, the last, and two between, two of them above the inflexion where there is a fit). These are neither table points nor held-out points. The `signoff run` of the same CI run, on the libraries it had just merged, printed:

| Corner | table_error_ratio | fit_error_ratio | qcrit_error_pct |
|---|---|---|---|
| tt | 0.292 | 0.328 | 0 |
| ss | 0.399 | 0.657 | 0 |
| ff | 0.138 | 0.143 | 0 |

## Not built yet

The node model (r and c, Eqs. 8 and 9) and our own solver, the regression diff and its bounds, the timing tables, mapping and timed paths, the studies, and the other four cells are not built yet. Each has its row in `signoff/pending`.
