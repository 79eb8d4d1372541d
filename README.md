# ecglitchwatch

ecglitchwatch measures how much collected charge it takes to upset the outputs of sky130_fd_sc_hd combinational cells, and tells us when a PDK model drop, an ngspice option or a corner moves that figure. It follows "Soft error generation analysis in combinational logic circuits": for every output and static input state it injects the double-exponential strike current of Eq. 1 at the output, finds the critical charge, sweeps glitch width against charge and fits Eq. 17 above the inflexion point. It also extracts the paper's node model (r, c, r' and u of the struck node), computes Eqs. 8 and 9 from it, and runs both equivalent circuits in our own solver and in ngspice. The results are written as a baseline text file per cell and as Liberty with one `glitch_generation` group per output-state. Where one Eq. 17 line does not hold over the whole curve above the inflexion, the fit is made of two or three segments, each fitted on its own table points. The Liberty then gives `fit_k` and `fit_tau` of the first segment, the paper's fit, and `fit_segments` with the upper charge, k and tau of every segment, and the baseline has a row per segment. The Liberty also holds each cell's combinational timing (`cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` over input transition and output load, one timing group per related pin), measured on our own timing deck, so that OpenSTA can time a path through the cells. An arc with more than one side state (xor2_1's inputs, for example) also gets one conditional timing group per side state, with `when` and `sdf_cond`, so that a path through a tied side input is timed and written to SDF with that state's own delays. An arc that `signoff/pending` names in a `timing:when` row keeps its default group alone (two of hd's arcs at ss, where every conditional group would take the corner's median against the kit past 10%).

It covers six cells of the specification at tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V, -40 C): sky130_fd_sc_hd__a21oi_1, mux2_2, fa_1, nand3_4, xor2_1 and inv_8. It also covers their five twins in sky130_fd_sc_hdll (a21oi_1, mux2_2, nand3_4, xor2_1 and inv_8, the kit has no full adder) at the corners of that kit's own Liberty: tt (1.80 V, 25 C), ss (1.44 V, -40 C) and ff (1.95 V, 100 C). The twins use hd's devices and model sections, so at tt they show what the denser layout alone does to a cell's sensitivity. IHP's sg13g2_stdcell is the third kit and the first of another process, with sg13g2_a21oi_1, mux2_2, nand3_1, xor2_1 and inv_8 at the corners of its own Liberty: tt (1.20 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C). Its transistors are PSP 103 models, which ngspice runs from the kit's compiled OSDI files. Its cells have the same timing tables and conditional arcs as hd's, and Yosys maps onto them like onto the other kits. Leakage, energy and everything else still to come are listed in `signoff/pending`.

## Kits

A kit is a row of the kit table in `ecglitchwatch/kits.py`, with a short name (hd, hdll, sg13g2) that names its libraries (`liberty/ecglitchwatch_hdll_tt.lib`), its fragment folders (`liberty/cells/hdll/tt/`), its baselines (`baselines/hdll/`) and its signoff configuration (`signoff/hdll.toml`). Every command takes `--kit` (default sky130_fd_sc_hd). Its run folder, committed baselines and cells then follow the kit, and a run of another kit than hd goes to `build/SHORT/` by default. `make` takes the kit as `KIT`:

    make KIT=sky130_fd_sc_hdll ARGS="--update-baselines"
    make signoff KIT=sky130_fd_sc_hdll

The first characterises the five twins at the three corners and rewrites hdll's committed baselines and Liberty, and the second signs off the libraries that it wrote under `build/hdll/liberty/`. The committed hdll files come from the run named in `doc/method.md` ("The hdll twins"), and SG13G2's from the run named in its section ("SG13G2").

A kit row also names the pins that hold an output high and low (VPWR and VGND in hd, VDD and VSS in SG13G2) and, apart from them, the node that each strike source returns to. In SG13G2 every transistor's body is on its own rail, so its strikes return to VSS and VDD and its Liberty has primary_power and primary_ground pins only. A kit with compiled device models lists its OSDI files, and every session loads them before the model library, as `signoff`'s own decks do.

CI signs off SG13G2's sample (inv_8) alone, on libraries that hold the sample's fresh fragments only (`characterise --alone`, `signoff/sg13g2_sample.toml`), because its PSP runs cost about twice hd's. The whole SG13G2 library is signed off by `make signoff KIT=sg13g2_stdcell` (`signoff/sg13g2.toml`), which is run in every change that rewrites SG13G2's committed fragments, and `doc/method.md` gives that run's verdict. No other kit is narrowed in CI: hd and hdll are signed off whole.

## Running it

On a fresh machine, this sets up the virtual environment, extracts the netlists, characterises the six cells at the three corners and writes baselines, Liberty fragments and the merged libraries under `build/`. The run whose timing tables are in the committed Liberty (commit 12f0999, 156 glitch jobs and 54 timing jobs) took 17.9 minutes on eight cores, and gave the committed baselines of commit 8e6c172 again, apart from the commit named in their header (see `doc/method.md`). The run at commit d634d93 (48 minutes with four workers, beside a bound run) wrote the same rows and Liberty again and added the conditions of the run to each baseline header. The run at commit 659dd43 added the Eq. 17 segments (a `[segments]` section in each baseline and `fit_segments` in the Liberty) and changed only the 21 states that had missed with one line. The run at commit 3abe107, the first with strike windows on a fixed ladder of lengths, wrote every baseline row and every Liberty file as committed again, with only the commit in the baseline headers changed, in 23.5 minutes on six workers (see "Strike window" in `doc/method.md`). The run at commit 0519bd6 (19.4 minutes on eight workers) wrote every baseline row and the tt and ff Liberty again, with only the commit in the baseline headers changed, and the ss fragments with the conditional arcs that `signoff/pending` does not leave out. Each finished job prints a progress line, which for a strike job gives its strikes, those run again on a longer window and its strike seconds:

    make

This runs the tests (it extracts the netlists of every kit's library first):

    make test

The run writes `build/reports/characterise.md` (with the strikes and strike seconds of each cell and corner, also kept in `build/run.json`), `build/reports/node_model.md` (one row per output-state, with the node model's parameters, Eqs. 8 and 9 and its width errors) and `build/reports/timing.md` (one row per timing arc, with its sense, side states, grid, added index points and worst between-point error). This draws every output-state's charge-versus-width curve, with its table, Eq. 17 fit and node model, as PNG under `build/plots/`:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch plot

## Diffing a run against the baselines

After a run, this compares the run's baselines under `build/` with the committed ones in `baselines/hd/`, prints the conditions that differ, a row per output-state with its shifts, histograms of the Qcrit, width and tau_fit shifts, and the rows beyond a bound:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch diff

Qcrit is held to the charge bound, and the width to the width bound at every grid charge a quarter octave or more above both the old and the new Qcrit. Beside each width shift the diff prints the part that the state's own Qcrit shift explains, which is not gated. The inflexion charge, k, tau_fit and the node model are shown with their shifts and are not gated either, and so are the k and tau of each Eq. 17 segment and a change in a state's count of segments. The command exits with 1 when a bound is exceeded, with 2 for a missing or garbled file, a missing or extra state or a missing table row, and with 3 when the run under `build/` failed. Every row beyond a bound names its line in the committed baseline. The bounds are measured per kit and live in `baselines/SHORT/bounds.toml`, which `ecglitchwatch bound --kit KIT` writes with that kit's section of `doc/charge_bound.md`. That command characterises the kit's CI sample at tt, ss and ff under 16 combinations of ngspice options (see `doc/charge_bound.md` for each kit's run and time). `diff --kit sky130_fd_sc_hdll` diffs a run of hdll under `build/hdll/` against `baselines/hdll/`.

Every baseline records the conditions of its run in its header, one `# name: value` line each. They are the ngspice version, our session's own settings (`ngbehavior=hsa` among them), every ngspice option as ngspice holds it, the step, load and strike taus, the netlist kind, a SHA-256 of each extracted netlist and of every model file that the corner reads, a SHA-256 of every compiled (OSDI) model file that the sessions load (SG13G2's four), and the PDK's version file. The diff prints a Conditions block before the shifts, with every condition that differs between the baseline and the run, old and new side by side, or "same conditions". A difference is reported and not failed, and the last line names the changed conditions (`diff: 1 rows beyond a bound; changed: models tt`).

For a quick look at one cell, this characterises inv_8 at tt alone (both states, about a minute with two workers) and diffs it:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch check --cell sky130_fd_sc_hd__inv_8 --corner tt

`--state` limits it to some input states, named as in the baselines (`--state '!A&B&C'`). Its files go to `build/check/` (for another kit, `build/SHORT/check/`). `check` reads the committed baseline and the bounds before its first strike, so a missing or garbled file stops it at once.

## Second stage

A glitch matters when the next gate passes it on. With `--receiver`, `characterise`, `check` and `bound` put the kit's smallest inverter (sky130_fd_sc_hd__inv_1, sky130_fd_sc_hdll__inv_1 or sg13g2_inv_1, named in its kit row) behind every struck output through a 2 fF net, in place of the 5 fF capacitor, with 2 fF on the receiver's output:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch characterise --receiver --alone --out build/receiver \
      --cells sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__xor2_1

Each strike then gives two widths from one waveform, the first stage's at the struck output and the second stage's at the receiver's output. The second stage has its own critical charge (Qcrit2, searched up to 512 fC, or "filtered up to 512 fC"), table, Eq. 17 fit, `[second_states]`, `[second_segments]` and `[second_curves]` sections in the baseline, bounds (`[second_stage]` in `bounds.toml`) and a `glitch_propagation` group beside each `glitch_generation` group in the Liberty, where both groups name their load. `make` and `make test` extract the three receivers (`make extract-receivers`). No kit runs with its receiver yet, so every committed baseline, Liberty file and bound is loaded by the capacitor, and `characterise --receiver` needs `--alone` and refuses `--update-baselines`, so that no library mixes the two loads. The characterise report gives each output and level its least Qcrit2 with its state. `diff --kits` and `diff --corners` exit with 2 where the two sides were loaded differently. `signoff/hd_receiver.toml` signs off the libraries of the run above. `doc/method.md` ("Second stage") gives the figures of the trial runs.

## Timed paths

A chain of our cells is timed by OpenSTA on the written Liberty and simulated by ngspice at transistor level, and every path must agree within 10%:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch paths
    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch paths --kit sg13g2_stdcell --liberty liberty

Every kit has a chain of its own cells. The command reads the kit's libraries under its run folder (`build/liberty/` for hd, `build/SHORT/liberty/` for another kit) or the folder given with `--liberty`, builds each corner's chain from the stages whose arcs that library holds, and writes its structural Verilog and SPEF under `build/paths/CORNER/` (`build/SHORT/paths/CORNER/`). `paths/chain.tcl` is the OpenSTA script. It times the rise and the fall path from `in` to `out`, writes the SDF with six digits, and a second OpenSTA run reads that SDF back. The report goes to the run folder's `reports/paths.md`. The command exits with 1 when a path misses the 10% bound, a stage's load or input slew lies outside its arc's index, or the SDF does not give an arc's delay, and with 2 or 3 when a tool, file or report line is missing or garbled. The chains of the committed libraries are committed as `paths/SHORT/chain_CORNER.v` and `paths/SHORT/chain_CORNER.spef`, written by `ecglitchwatch paths --kit KIT --liberty liberty --update`, which writes them only when every check has passed. `doc/method.md` describes the chain and gives the figures of a named run. Each input's Liberty capacitance is that of a receiver whose output switches, and a receiver whose other inputs hold its output still draws less, so a net that drives such receivers is timed slow: the 10% holds where every receiver on a net switches with it.

## The three changes we check

A model drop needs no flag. Point `PDK_ROOT` at the new PDK and run `check` or `make`, and the Conditions block names each model file whose digest changed.

An ngspice option or the transient step is set on `characterise` and `check` (and through `make ARGS="--option reltol=1e-2"`):

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch check --cell sky130_fd_sc_hd__inv_8 --corner tt --option reltol=1e-2 --step-ps 0.5

`--option NAME=VALUE` can be given more than once. It sets the `.options` card of the strike and timing decks, and `--step-ps` the strike deck's transient step (0.1 ps by default). Each name and value is checked against our own table of ngspice options (`ecglitchwatch/options.py`) before anything runs, because ngspice-45 takes an unknown option in silence. After the first operating point of every session, ngspice's own `option` listing is read back, and a value that ngspice does not hold fails the run with its name. Without these flags a run gives the committed baselines.

A corner switch is compared by `diff --corners`, from the committed baselines or, with `--from-run`, from the run under `--out`:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch diff --corners tt ss

For every output-state it prints the Qcrit shift of corner B against corner A in fC and in percent, the width shift at each grid charge that both corners compare with the part the Qcrit shift explains, and the tau_fit shift, with their histograms. It also gives the least-Qcrit state of each output and level at each corner, and the states held at one corner only. A corner switch is expected to move every figure, so the command exits with 0 unless a file is missing or garbled. `doc/method.md` gives the figures of a run of each change on inv_8 at tt.

The hdll twins are compared with hd's cells by `diff --kits`, from the committed baselines at each kit's tt:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch diff --kits sky130_fd_sc_hd sky130_fd_sc_hdll

Each twin pair is matched by cell name and function, and each state by its input state, and the report has the same columns and histograms as `diff --corners`. fa_1 is reported as having no twin. It is not gated, and exits with 0 unless a file is missing or garbled. `diff --kits sky130_fd_sc_hd sg13g2_stdcell` compares hd with SG13G2 the same way. A cell that has no namesake in the other kit is paired with the first cell there whose outputs have the same truth tables, and the report says so with both drives (hd's nand3_4 against SG13G2's nand3_1, drive 4 against 1).

## Studies

Four studies check the method itself. None of them writes to the Liberty or the baselines, and CI runs only their unit tests.

This runs the restoring-length study, which doubles the length of the transistors that hold each output in every cell at tt, writes the table to `doc/restoring_length.md` and the planted fault of the bench to `tests/faults/restoring_length.patch` (under a minute on eight cores). With `--kit sg13g2_stdcell` it writes `doc/restoring_length_sg13g2.md` and `tests/faults/restoring_length_sg13g2.patch`:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch study restoring-length

The tau-beta study characterises the CI sample at tt with tau_beta of 0.5, 1 and 2 ps (`--tau-beta` sets other values, and 1 ps must be among them) and writes `doc/studies/tau_beta.md`. The Table 1 study repeats the paper's Table 1 on inv_1, inv_2, inv_4, nand2_1 and nor2_1, each loaded by N copies of itself as the paper loads its inverter, and again by a capacitor of N times its own input capacitance for comparison, writes `doc/studies/table_1.md` and draws the paper's Fig. 8 as `build/plots/fig8_charge_over_size.png`. Its cells are not in the library, so their netlists are extracted first. `make studies` does both:

    make extract-studies
    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch study tau-beta
    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch study table-1

The breaks study strikes fa_1's SUM held low in !A&!B&!CIN and xor2_1's X held low in !A&!B at tt again at every table charge above the inflexion, with every net saved, and writes `doc/studies/breaks.md` with what starts and stops at each break of their Eq. 17 segments. It reads the segments from the committed baselines:

    PYTHONPATH=$PWD build/venv/bin/python -m ecglitchwatch study breaks

The tau-beta and Table 1 studies keep their results in `build/study/NAME/results.json`, and `--reuse` writes the report again from them without a run. The reports name the run that made them, with its CPU time.

`make ARGS="--update-baselines"` also rewrites the committed `baselines/` and `liberty/`, each file through a temporary file renamed over it, and only after every job of the run has succeeded. A run with a failed job leaves them as they were. The command itself is `python -m ecglitchwatch` inside `build/venv`, run from this folder with `PYTHONPATH` set to it (the Makefile does that). We never install the package, so every run and every copy of the project imports its own code. `python -m ecglitchwatch --help` lists the subcommands.

## Tools it needs

| Tool | Used for |
|---|---|
| ngspice (45) | every strike, timing run, operating point, DC sweep, AC run and pin-capacitance run, and the node model's equivalent circuits |
| `signoff` | extraction of the netlists (`signoff extract signoff/SHORT.toml`) and the project's sign-off (`signoff run signoff/SHORT.toml`, for each kit) |
| OpenSTA (`sta`) and Yosys | reading every Liberty file we write, in the tests and in sign-off; OpenSTA also times each kit's chain of `ecglitchwatch paths` with its SPEF and SDF, and Yosys maps three small designs onto the written cells of every kit in the tests |
| Python 3.11 with numpy, liberty-parser and matplotlib | the package, installed into `build/venv` by `make` (matplotlib only draws the plots) |
| the sky130A PDK and the sky130_fd_sc_hdll kit under `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`, for both kits), the cells' layout and LEF, and the kit's Liberty of each corner (gzipped for hdll), of which only the header's voltage and temperature and the ends of each arc's index are read, to check the corner and to set the range of our own grid |
| the ihp-sg13g2 PDK under `$PDK_ROOT` | SG13G2's models (`libs.tech/ngspice/models/cornerMOSlv.lib`, sections mos_tt, mos_ss and mos_ff, and the four OSDI files of `libs.tech/ngspice/osdi`), the layout and LEF of sg13g2_stdcell, and the header of its Liberty of each corner |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means everything that failed stands on `signoff/pending`. That list also holds every part of the plan that is not built yet and every Eq. 17 fit left out of the Liberty, and no release is cut while it holds a row.

## Where things are

| Path | Contents |
|---|---|
| `ecglitchwatch/` | the package; `decks/` holds the SPICE deck templates of the strike testbench, the timing testbench and the node model's equivalent circuits |
| `benches/playback.py` | the `playback` command bench that `signoff` runs at every corner |
| `signoff/` | each kit's `SHORT.limits.toml` (locked, copied from `../shared/lock`) and `SHORT.toml`, `sg13g2_sample.toml` (CI's sign-off of SG13G2's sample), and `pending` |
| `paths/` | `chain.tcl`, the OpenSTA script of the timed paths, and under `SHORT/` each corner's chain of the kit's committed libraries as Verilog and SPEF (generated) |
| `baselines/SHORT/` | one baseline file per cell of the kit, every corner in it, and `bounds.toml` with the diff's two bounds |
| `liberty/` | the committed merged library per kit and corner, and its per-cell fragments under `cells/SHORT/CORNER/` |
| `doc/` | the method, with its measured figures and the planted faults, the bound study (`charge_bound.md`, written by `ecglitchwatch bound`), the restoring-length study (`restoring_length.md`, written by `ecglitchwatch study restoring-length`), the tau-beta and Table 1 studies (`studies/`, written by `ecglitchwatch study tau-beta` and `study table-1`) and the design review table |
| `tests/` | unit tests; `cases/` holds inputs we wrote, `faults/` the patches for planted faults |
| `.ci/run` | what CI runs on every landing |

CI (`.ci/run`) installs what it uses and runs the tests. It characterises hd's sample (inv_8 and xor2_1) at the three corners afresh, glitch groups and timing tables both, and merges their fresh fragments with the committed ones of the other four cells into `build/liberty/`. It does the same for hdll's sample (inv_8) into `build/hdll/liberty/`, and for SG13G2's (inv_8) into libraries of its own (`build/sg13g2/liberty/`, see "Kits") and into whole libraries with the committed fragments of the other four cells (`build/sg13g2/whole/`, by `merge --liberty`). It diffs each sample against its kit's committed baselines, compares the committed baselines of the kits with `diff --kits`, times each kit's chain of `ecglitchwatch paths` at the three corners on the whole libraries just merged, and runs `signoff run signoff/hd.toml`, `signoff run signoff/hdll.toml` and `signoff run signoff/sg13g2_sample.toml` on the libraries just written. nand3_4 left hd's sample when hdll arrived, and the restoring-length fault still checks it at tt, clean and planted. CI then prints `signoff/pending` and fails if a diff or the timed paths of a kit failed, if a sign-off is neither PASS nor OPEN, if an accuracy gate stands on the list or if a miss of a fresh run is not listed.
