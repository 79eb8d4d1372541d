Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements, the plan and
the reference paper. Each finding below was shown with a failing case, and the plan was fixed
before it was built. The last rows come from a second reading of the plan, taken along with the
first slice.

A part that is not built yet names the part that will cover the row. Each such part has its own
row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Table charges that follow Qcrit break the regression diff. With Qcrit at 19.5 fC on inv_8
       at tt, the top table point sits at 19.5 x 2^4.5 = 441 fC and moves 22.6 times as far as
       Qcrit does, so rows keyed by charge stop matching after any small shift.
     - high
     - One fixed grid of 2^(n/4) fC for every cell and corner. The charge bound applies to Qcrit
       alone, and widths are compared at grid charges a quarter octave above both Qcrits.
     - ``tests/test_sweep.py`` (grid points, a Qcrit on a grid point), ``tests/test_diff.py``
       (a width shift less than a quarter octave above Qcrit is not compared, and a Qcrit shift
       inside the bound moves the first compared charge only along the grid), and the diff of
       the CI sample against the baselines in ``.ci/run``.
   * - 2
     - The planted tau swap is not caught. Eq. 1 is symmetric in tau_alpha and tau_beta, so
       swapping the two constants gives the same current, while swapping the arguments of the
       EXP source reverses it and the search crashes instead of catching anything.
     - high
     - Every session opens with a strike-source check (+Q within 0.5%, peak where Eq. 1 puts it
       after td, 2.01 ps for our taus). The value swap is its own fault. The search starts at a
       fixed 2 fC.
     - ``tests/test_rc_node.py`` (swapped source refused, 1.006 refused and 1.004 accepted), the
       sign-off fault ``tau_swap_in_source`` for the swapped arguments, and the sign-off fault
       ``tau_swap_values`` for the swapped values. The Eq. 8 hand calculation in
       ``tests/test_node.py`` caught that one until row 25, and the strike setup now refuses the
       swapped values when the package is loaded.
   * - 3
     - The CI budget left out playback and the fault copies, which together took it to 40 to 52
       minutes on 2 cores before installs and tests.
     - high
     - Each fault runs a narrow check, and one playback bench strikes each state about six times
       in one session per corner.
     - The CI run's wall time, given in ``doc/method.md``. The sign-off faults ``charge_in_pc``
       and ``restoring_length`` each run ``ecglitchwatch check`` on one state of one cell at tt,
       and ``tau_swap_values`` runs one test.
   * - 4
     - Locked per-cell playback rows cannot survive a missed cell: a cell left out of a corner's
       Liberty leaves its row nothing to print, and a locked row can't be listed as pending.
     - medium
     - One ``playback`` bench judges the cells present in each corner's Liberty and prints the
       worst over them. A missed cell stands only as its ``present`` row.
     - ``benches/playback.py`` in ``signoff run``.
   * - 5
     - A failed crossing measure voids every run below Qcrit, because ngspice's ``meas ... when``
       reports a missing crossing as an error, and below Qcrit that is the expected result.
     - medium
     - Widths and extremes are measured in Python from the run's ``wrdata`` waveform. A width of
       zero needs the extreme to show that Vdd/2 was not reached.
     - ``tests/test_measure.py``.
   * - 6
     - Linear interpolation near Qcrit misses the 2 ps floor. On an Eq. 4 node the width rises as
       the square root of ln(Q/Qcrit), and after three refinements the first-interval midpoint
       still missed by a ratio of 1.07.
     - medium
     - Widths are interpolated as the square root of a straight line in (ln Q, width squared),
       and the first interval also holds out its quarter points.
     - ``tests/test_sweep.py`` (exact on a square-root rise), and the ``glitch_table`` playback
       row at every corner.
   * - 7
     - The search rule needed about 30 runs, past its own cap of 20, because regula falsi on
       ln Q kept landing below Qcrit and an early bisection stopped the Illinois step.
     - medium
     - Illinois halving after an end is kept twice, bisection only after three.
     - ``tests/test_search.py`` (at most 12 runs on RC nodes), and the run counters in
       ``doc/method.md``.
   * - 8
     - The rebuilt tolerance was tighter than the search's own scatter: a release started from
       Eq. 9 and a CI rebuild started from 2 fC could differ by more than 0.5 ps in the first
       table point.
     - medium
     - A fixed start and a fixed grid, so a rebuild on the same code takes the same path. The
       bracket's end is not a table point.
     - ``[[rebuilt]]`` in ``signoff run``.
   * - 9
     - CI signed off the committed merged Liberty, not the one the current code writes. A change
       to the merge step (say 10% to 90% slew thresholds, or a lost ``define``) left the fresh
       fragments equal to the committed ones, so every check read the old merged file and passed.
     - high
     - CI merges the fresh fragments, with the committed fragments of cells not built afresh,
       using the current code, into ``build/liberty/``. The corners of ``signoff/hd.toml`` point
       at those files, and a second ``[[rebuilt]]`` pair compares them with the committed merged
       files.
     - ``signoff run`` in CI, and the sign-off fault ``merge_thresholds``.
   * - 10
     - The plan's mapping cannot work with the six cells. ``abc -liberty`` fails on them, because
       ABC's mappers need a two-input NAND or AND among the cells. ``&nf`` and ``amap`` crash, and
       ``map`` stops with "Could not match both phases". The kit's own Liberty cut down to the
       same six cells fails the same way, so missing timing is not the cause.
     - high
     - Full adders become fa_1 (``extract_fa``), ABC maps the rest to Yosys's NAND, XOR, MUX and
       AOI3 gates, and ``tests/cases/hd_gates_map.v`` binds those to our cells. NAND2 is nand3_4
       with C tied high. ``abc -liberty`` alone stays a listed miss with its own pending row.
     - ``tests/test_mapping.py`` (three designs at three corners, and the reason of the miss in
       ABC's words), pending row ``plan:abc_liberty``.

The rows below come from a review of the mapping change in row 10, by a reviewer who had the
requirements, the plan and the change with its files, and no part in it. Each fault but row 14 was
shown by running Yosys on a copy. Row 14 is the reviewer's arithmetic, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Unmapped gates passed. With a binding file that held only the NAND rule, the netlist kept
       five ``$_AOI3_``, one ``$_MUX_``, ten ``$_NOT_`` and two ``$_XOR_`` cells and every
       mapping test passed, because the cell count only looked at names starting with sky130.
     - high
     - ``select -assert-none`` on every cell that is not in the library, and the cell list of
       ``stat`` is compared whole.
     - ``test_unmapped_gate_fails``.
   * - 12
     - The proof checks a cell's written function only at the input states that the designs
       reach. A nand3_4 written as ``!A|!B`` passed, because its C was always joined to B.
     - high
     - No change to the mapping test. Every written function is checked against the transistors
       over every input vector by the ``logic`` check of ``signoff run``. With C now tied high,
       the designs reach only the states with C at 1.
     - ``logic`` in ``signoff run``.
   * - 13
     - fa_1 was never used, so a wrong COUT function passed.
     - medium
     - Full adders are extracted and bound to fa_1 before ABC runs.
     - ``test_mapped_design_uses_our_cells_and_equals_the_source`` (add2 must use two fa_1).
   * - 14
     - nand3_4 with B and C joined switches two PMOS together, which no characterised arc
       describes. With the rise delay halved by the two PMOS in parallel, a three-stage path
       would be timed about 20% slow against the transistors, past the 10% bound of timed paths.
     - medium
     - C is tied high, so each input switches alone as in its arc.
     - ``tests/cases/hd_gates_map.v``.
   * - 15
     - The gate set was fixed, so a corner whose library left out a cell that missed could not
       be mapped at all.
     - medium
     - The gates given to ABC follow the cells that the corner's library holds. inv_8 and
       nand3_4 are required, and their absence fails the test.
     - ``test_a_library_with_two_cells_still_maps``, ``test_missing_library_fails``.
   * - 16
     - The expected failure of ``abc -liberty`` accepted any failure, a missing Yosys included.
     - low
     - The expected failure accepts only a failed assertion, and a second test requires ABC's
       own message.
     - ``test_reason_of_the_abc_liberty_miss``.
   * - 17
     - A checkout path with a space broke the Yosys script.
     - low
     - Every path in the script is quoted.
     - ``test_path_with_a_space``.

Row 18 comes from the first sign-off run with all six cells, whose playback failed at ss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A fit that met the bound at every held-out point missed at a fresh charge. mux2_2 in state
       !A0&A1&!S at ss had a worst held-out ratio of 0.984, and the playback found 1.005 at a
       charge a third of the way into the first interval above the inflexion. The fit's own
       points showed it beforehand, with residuals of 1.031 at the inflexion and 1.436 at 512 fC,
       but only held-out points were judged.
     - high
     - A fit is written only when it also meets the bound at its own points. The reported fit
       ratio still counts held-out points alone.
     - ``tests/test_fit.py`` (residual by hand, the rule on both sides of 1), ``tests/test_liberty.py``,
       and the ``glitch_fit`` playback row at every corner.

Rows 19 to 21 are findings 10, 11 and 15 of the review of the plan's third part (the three user
changes, timed paths and studies), in "Design review of the architecture". Rows 22 to 24 below
are its findings on the timed paths, and row 25 its finding 13 on the studies.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The width gate, not the charge bound, limits Qcrit, and its bound was measured at tt
       only. xor2_1 at tt in state !A&B has its first compared width at 11.31 fC on a slope of
       about 200 ps per unit of ln Q, so a Qcrit shift of 0.005 fC moves it 0.12 ps, past the
       0.1 ps width bound. At ss the slopes are steeper, and no spread was measured there.
     - high
     - No gate changes. The bound run characterises the CI sample at tt, ss and ff, and each
       bound is the rule's value for the largest spread over the corners. The diff prints beside
       each width shift the part that the state's own Qcrit shift explains, as information.
     - The bound run named in ``doc/charge_bound.md`` (largest spread at each corner),
       ``test_the_largest_spread_over_the_corners_sets_each_bound`` in ``tests/test_bound.py``,
       and ``test_explained_width_shift_by_hand`` in ``tests/test_diff.py``.
   * - 20
     - ngspice takes an unknown option in silence. ``reltoll=1e-4`` would run at reltol 1e-3
       while the conditions showed reltol changed, and ``method=gearx`` runs trapezoidal with
       only "unsupported integration method" in its output.
     - high
     - Each option name and value is checked against our own table of ngspice options before
       anything runs. After the first operating point of every session, ngspice's ``option``
       listing is read back, and a value not taken fails the run with its name. "unsupported"
       and "not allowed" are among the session's error patterns.
     - ``tests/test_options.py`` (each limit and just past it, a value ngspice changes in
       silence, a missing or garbled listing), ``test_an_option_is_refused_before_any_run`` in
       ``tests/test_commands.py``, and ``test_an_option_change_is_named_and_moves_qcrit`` in
       ``tests/test_scenarios.py``, which CI runs.
   * - 21
     - Corner-comparison histograms would put every state in an overflow bin. The diff's bins
       are a quarter of the bound, eight on each side (0.1 fC in all), while tt to ss moves inv_8
       Y !A from 24.677 to 20.321 fC.
     - low
     - ``diff --corners`` uses the ungated bin widths of the tau_fit histogram, and adds a
       histogram of the Qcrit shift in percent.
     - ``tests/test_corners.py`` (shifts by hand, both orders, a state at one corner only, a
       garbled row) and ``test_render_on_every_committed_baseline``.

Rows 22 to 24 are findings 9, 12 and 14 of the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Reading the SDF back changes the delays of non-unate arcs. With the kit's tt Liberty, whose
       non-unate arcs carry no conditions, ``write_sdf`` gave plain ``IOPATH A X`` lines, and after
       ``read_sdf`` xor2_1's fall delay went from 143.9 to 203.3 ps with no warning. The default
       three digits also round every arc to 1 ps.
     - high
     - An arc with several side states gets a conditional timing group per side state (``when``
       and ``sdf_cond``), and the chain's side inputs are tied, so OpenSTA times and writes the
       tied state's arc as a COND IOPATH. The SDF is written with ``-digits 6``, read back by a
       second OpenSTA run and compared arc by arc. The default group is written after its
       conditional groups, because OpenSTA writes the IOPATHs in reverse order and a plain
       IOPATH read last would overwrite every COND one. Our own check of the SDF text against
       the first run's arc delays runs beside the round trip.
     - ``test_sdf_round_trip_keeps_both_senses_of_a_non_unate_arc`` and
       ``test_conditional_arc_is_picked_where_it_differs_from_the_default`` in
       ``tests/test_paths.py``, and ``ecglitchwatch paths`` in ``.ci/run``, which fails on an
       arc that the SDF text does not give and lists one that the round trip changes.
   * - 23
     - The path gate breaks when a cell or arc is left out of a corner's Liberty. A model drop
       that drops a21oi_1 from the tt Liberty leaves a fixed chain that no longer links, and CI
       fails for an item that may stay open.
     - medium
     - Each corner's chain is the fixed list of stages less those whose arc the corner's Liberty
       does not hold. A chain with fewer than six stages, or with no conditional arc, stands on
       ``signoff/pending`` by corner. Instances and nets keep their names at every corner.
     - ``test_library_without_a_cell_still_gives_a_chain`` in ``tests/test_paths.py`` (mux2_2
       left out at tt, and the gate still passes), and the ff chain of ``ecglitchwatch paths``,
       which holds only inv_8 and nand3_4.
   * - 24
     - A load outside the Liberty's index is extrapolated in silence. a21oi_1 driving 150 fF, past
       its 74.2 fF index at tt, gave a 2.9 ns slew with no warning, and a net's SPEF value plus its
       fan-out pin capacitance can pass the index when the SPEF value alone does not.
     - medium
     - The net capacitances are chosen so that each stage's total load and input slew lie inside
       its arc's index at every corner, and the check reads both from ``report_checks -fields
       {cap slew input_pin}`` and fails a stage outside them.
     - ``test_a_stage_just_past_its_index_fails_and_one_just_inside_passes`` in
       ``tests/test_paths.py``, and every run of ``ecglitchwatch paths``.

Row 25 is finding 13 of the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The tau-beta study stops at the strike-source check. The check wanted the current's peak
       2.0 ps after td within 0.15 ps, but Eq. 1 peaks at 1.28 ps for tau_beta = 0.5 ps and at
       3.05 ps for 2 ps, and tau_beta was a package constant that no command could set.
     - medium
     - The load and both taus form one strike setup, which passes through the bench, the deck,
       the charge conversion, the node model and the run's conditions. The source check takes
       its expected peak from the setup's taus, tau_alpha tau_beta ln(tau_alpha/tau_beta) /
       (tau_alpha - tau_beta), with the same 0.15 ps and 0.5% limits. A tau_beta that is not
       above 0 and below tau_alpha is refused.
     - ``test_expected_peak_against_the_formula_by_hand``, ``test_source_limits_follow_the_taus``
       and ``test_source_at_other_taus_in_ngspice`` (0.5 and 2 ps accepted, a source 0.2 ps late
       at 2 ps refused) in ``tests/test_studies.py``, and ``ecglitchwatch study tau-beta``, whose
       sessions at 0.5 and 2 ps passed the check.

Rows 26 and 27 are findings 18 and 20 of the review of the plan's fourth part (Eq. 17 in
segments, more kits, second stage, power, release and the three-kit budget).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - No release can ever be cut. A release is refused while any row stands on the pending list,
       the four ``timing:kit:*/ff`` rows come from the kit's own tables and may never clear, and
       three fa_1 SUM states at ss still miss with three segments (worst ratios 1.40, 1.02 and
       1.02), because the top octave from 256 to 512 fC is too convex for one line.
     - high
     - The rule stands: no release is cut while the list holds a row. The states that miss with
       three segments stay on the list with their segment count and worst ratio.
     - The ``glitch:fit`` rows of ``signoff/pending`` after the run of Eq. 17 in segments (see
       "Eq. 17 in segments" in ``doc/method.md``), and ``plan:release``, which stands until the
       release command is built.
   * - 27
     - The segment tie-break turns a knee into the paper's fit. a21oi_1 at ss, Y held low in
       A1&A2&!B1: every two-segment split with a break between 45.3 and 256 fC meets the bound,
       and the least worst ratio picks 45.3 fC, so the first segment covers a one-octave knee
       with tau_fit 29.4 ps.
     - medium
     - Among the splits with the fewest segments, the one whose first segment reaches furthest
       wins, then the least worst ratio, then the lower break charges.
     - ``test_the_longest_first_segment_wins``, ``test_then_the_least_worst_ratio`` and
       ``test_then_the_lower_charges`` in ``tests/test_segments.py`` (each in both orders), and
       the run of Eq. 17 in segments, which breaks that state at 256 fC with a first segment of
       tau_fit 13.09 ps.

Row 28 is finding 21 of the review of the plan's fifth part (the strike window, the measured CI
budget and the hdll step). Row 29 is its finding 22, and row 30 its finding 24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The first window rule makes the kept sample dearer. The length a strike needs rises at
       every step up in charge (xor2_1 held high at ss in !A&B from 349 ps at 7.3 fC to 839 ps
       at 512 fC), so starting each strike from what the lower charge needed repeats nearly every
       strike, and asking every output to settle within 10% of its rail pushed xor2_1 past the
       old 550 ps that its return did not need.
     - high
     - Lengths come from a fixed ladder (150, 200, 300, 400, 550, 1,050 and 2,050 ps). A strike
       starts on the least rung that its state's nearest lower charge was long enough at, read
       from that charge's own waveform cut at each rung, never above a higher charge's rung, and
       takes the next rung while the window is too short. A window is long enough when the
       source has decayed, every crossing has returned, and over the last 20 ps every output
       stays within 10% of its rail or moves towards it. The full run added one more condition:
       no crossing in the last step and no struck extreme on the last point, because ngspice
       places that point on the stop and a longer rung does not share it.
     - ``tests/test_window.py`` (the rule on cut waveforms, the start rungs of 2, 8, 0.5, 32 and
       16 fC worked by hand, the last rung on both sides of a return, a second output of fa_1
       that has not returned, and inv_8 at tt and xor2_1 at ss struck in ngspice through the
       rule and at the old 550 ps with the same width and extreme, fa_1's SUM at ff among them
       with its return in the last step of 150 ps), and the full run of
       ``make ARGS=--update-baselines`` at commit 3abe107 that wrote every committed row and
       Liberty file again (see "Strike window" in ``doc/method.md``). An output that drifts
       inside its band at the stop is the listed miss ``tests:window_band_drift``.
   * - 29
     - A 35-minute plan misses 60 minutes on the slower host, because two hosts of one kind
       differ by 1.79 times on the same work.
     - high
     - The plan is 33 minutes on the faster host, and each change's cost is measured as a ratio
       against main's head, on the same host, one run after the other.
     - The two ``.ci/run`` pairs of the strike window, on two cores and on eight (see "Strike
       window" in ``doc/method.md``).
   * - 30
     - The Table 1 study compares unlike loads. The paper loads its inverter with two inverters of
       the same size, and the study used a capacitor of N times the cell's input capacitance.
       inv_1 held high at tt gives 103.53 ps at 26.91 fC and a slope of 5.74 ps per unit of ln Q
       with 4.846 fF, and 90.86 ps and 8.90 ps driving two inv_1.
     - medium
     - Fan-out N is N copies of the struck cell from the same extracted netlist, A on the struck
       net, the other inputs at the non-controlling level of our own truth table and 1 fF on each
       output. The capacitor rows stay in the report as labelled extras.
     - ``tests/test_studies.py`` (the deck's gates for inv_1 at fan-outs 2 and 8, nand2_1 and
       nor2_1, the refused counts and ties, a missing netlist, and a deck of its own of inv_1
       driving two inv_1 against the study's bench within 0.1 ps, which fails on the planted
       patches ``fanout_left_out`` and ``fanout_wrong_pin``), and the study's run at commit
       880c4dd (see "Table 1 and Fig. 8" in ``doc/method.md``).

Row 31 is finding 19 of the review of the plan's fourth part, and rows 32 and 33 are two of its
lesser faults. Its third lesser fault (OSDI files loaded outside the recorded model files) is row
35, and row 36 is the SG13G2 part of row 33. Row 34 is finding 23 of the review of the plan's fifth
part, and row 37 is the SG13G2 part of its finding 22. Rows 38 to 40 are findings 25, 26 and 28 of
the review of the plan's sixth part, and row 41 is its finding 27.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The three-kit CI budget passes 60 minutes on 2 cores. ``.ci/run`` took about 39 minutes
       on 2 cores at the ratio then measured, an SG13G2 strike costs 1.1 to 1.6 s against hd's
       0.65 s, and the planned total reached about 60 minutes before the second stage.
     - medium
     - The budget uses measured figures, nand3_4 leaves hd's CI sample when the second kit
       arrives, a cheaper strike run comes before any further cut, and each kit's share is
       measured under ``taskset -c 0,1`` when it lands.
     - The ``.ci/run`` runs of 4157026 (1,307 s), bb9ccd8 (1,193 s) and e0b23a1 (1,193 s), the
       one after the other on one host, and each kit's share from the times of the files the
       last one wrote (see "The hdll twins" in ``doc/method.md``). SG13G2's share, 3.3 minutes,
       is from the runs of 4157026 (1,307 s), 46e274a (1,210 s) and d06bebe (1,415 s) the one
       after the other on one host (see "CI with three kits" in ``doc/method.md``).
   * - 32
     - The merge read every fragment of a corner's name, so an hdll fragment at ss (1.44 V,
       -40 C) would have entered hd's ss library (1.60 V, 100 C).
     - low
     - Fragments lie under ``liberty/cells/SHORT/CORNER/``, and each kit's libraries are named by
       its short name.
     - ``test_two_kits_at_a_corner_of_one_name_merge_into_a_library_each`` and
       ``test_a_fragment_in_the_other_kits_folder_is_refused`` in ``tests/test_kits.py``.
   * - 33
     - The model header expander took ``.lib`` sections written in lower case and cards at the
       start of a line only, and the kit row had one PDK folder, where hdll's cell views lie in
       another folder than its models.
     - low
     - The expander reads ``.lib`` and ``.LIB``, ``.endl`` and ``.ENDL`` and indented cards, and
       keeps continuation lines. A kit row names the folder of its models and that of its cell
       views (sky130A and sky130_fd_sc_hdll for hdll).
     - ``test_the_expander_reads_upper_case_sections_and_indented_cards`` and
       ``test_a_missing_section_fails_naming_it`` in ``tests/test_kits.py``, on model files of
       our own in ``tests/cases/``.
   * - 34
     - The playback bench played hdll's corners with hd's values. signoff runs hdll's ss at
       1.44 V and -40 C, and the bench looked the corner up in hd's row (1.60 V, 100 C), so it
       exited 2, and ``playback.play()`` would also have refused hdll's cell names.
     - medium
     - The bench takes the kit on its command line in ``signoff/KIT.toml`` and resolves the
       corner, the cells and the supplies through that kit's row.
     - ``test_bench_resolves_hdll_ss_through_its_own_kit`` (hdll's row passes, hd's row is
       refused) and ``test_bench_refuses_an_unknown_or_missing_kit`` in
       ``tests/test_playback.py``, and the playback rows of ``signoff run signoff/hdll.toml``
       at all three corners (see "hd against hdll" in ``doc/method.md``).
   * - 35
     - OSDI files were loaded outside the recorded model files, so a replaced ``psp103.osdi``
       would have gone unseen by the diff.
     - low
     - Every session's start-up file loads the kit's OSDI files before the deck, and the run's
       conditions record a SHA-256 of each beside the model files' digests. A missing OSDI file
       is exit 2 with its path.
     - ``test_the_osdi_files_are_recorded_in_load_order``,
       ``test_one_changed_byte_of_an_osdi_file_changes_its_condition_alone``,
       ``test_a_missing_osdi_file_fails_with_its_path`` and
       ``test_an_sg13g2_bench_loads_its_osdi_files`` in ``tests/test_conditions.py``, and the four
       digests in every SG13G2 baseline of the run at commit 8bd2dc5.
   * - 36
     - The model header expander rejected SG13G2's ``.LIB`` sections and indented cards.
     - low
     - The expander of row 33 reads them, and follows the section's ``.include`` of
       ``sg13g2_moslv_mod.lib`` and that file's ``.include`` of ``sg13g2_moslv_parm.lib``.
     - Row 33's tests, ``test_one_changed_byte_of_an_osdi_file_changes_its_condition_alone`` (the
       whole conditions of sg13g2_inv_8 at tt, on the kit's ``cornerMOSlv.lib``), and the run at
       commit 8bd2dc5, whose baselines record the three model files of each corner.
   * - 37
     - A 35-minute plan misses 60 minutes on the slower host (finding 22), and SG13G2's PSP
       runs cost about twice hd's.
     - high
     - SG13G2's CI signs off the library of its sample alone, and its whole library is signed off
       by ``make signoff KIT=sg13g2_stdcell`` in every change that rewrites it.
     - ``signoff/sg13g2_sample.toml`` on libraries written by ``characterise --alone``
       (``test_alone_leaves_the_committed_fragments_out`` in ``tests/test_merge.py``), the
       whole-library sign-off at commit 398f35e (SIGNOFF PASS) and the CI times of the change
       (see "SG13G2" and "CI with three kits" in ``doc/method.md``).
   * - 38
     - SG13G2's bodies are its rails, and the kit row could not say so. ``kit.rail("high")`` found
       no rail, the Liberty writer made VDD an nwell pin and found no primary_power, and the
       strike's return nodes came from the same fields.
     - medium
     - The kit row names its power and ground pins and, apart from them, the node each strike
       source returns to. A body that is a rail is that rail's pin in the Liberty.
     - ``test_sg13g2_holds_and_strikes_against_its_rails``,
       ``test_the_sg13g2_liberty_has_rail_pins_and_no_wells`` and
       ``test_the_strike_sources_return_to_the_kit_bodies`` (hd and SG13G2) in
       ``tests/test_kits.py``, and the whole-library sign-off at commit 398f35e.
   * - 39
     - The restoring-length study could not read SG13G2's lengths: ``l=0.13u`` was refused as
       not a number, so neither the study nor the fault's patch could be made.
     - medium
     - Lengths are read and written as SPICE numbers with their scale suffix (0.13u doubled is
       0.26u).
     - ``test_sg13g2_transistors_as_extracted``, ``test_sg13g2_restoring_transistors_of_each_level``,
       ``test_doubling_an_sg13g2_length_keeps_its_suffix``, ``test_spice_lengths`` and
       ``test_a_netlist_without_the_kits_devices_is_refused`` in ``tests/test_restoring.py``, on
       lines copied from the extracted netlists into ``tests/fixtures/``, and the study at commit
       cdde421 (``doc/restoring_length_sg13g2.md``).
   * - 40
     - SG13G2's libraries would have been named ``ecglitchwatch_stdcell_tt`` from the last word
       of the kit's name, and signoff would have found no library.
     - low
     - Each kit row has a short name (hd, hdll, sg13g2) for its libraries, fragment and baseline
       folders and configurations.
     - ``test_library_names_carry_the_short_name`` in ``tests/test_kits.py``, and the
       whole-library sign-off at commit 398f35e on ``ecglitchwatch_sg13g2_CORNER.lib``.
   * - 41
     - The CI ceiling assumed a host factor of 1.8, and the timing step had no budget line. The
       slower host took 2,746 s where the faster took 1,457 s on the same work (1.885 times), so
       the planned 31 minutes left under a minute, and SG13G2's sample timing (inv_8 at three
       corners, 1,116 runs) and every kit's timed paths had no line.
     - high
     - The ceiling is a ratio against a fixed commit on the same host: a change's ``.ci/run`` on
       2 cores takes at most 1.5 times that of 4157026, the one run after the other. SG13G2's
       timing step lands only under it, and where the sum passes it the first saving is a cheaper
       timing run that writes the same tables.
     - The ``.ci/run`` runs of 4157026, 29045a2 and 64f79e6, the one after the other on one host
       under ``taskset -c 0,1`` in two rounds (1,215, 1,290 and 1,764 s, then 1,435, 1,509 and
       1,830 s), which put SG13G2's timing step and the timed paths of all three kits at 1.45 and
       1.28 times 4157026 (see "CI with SG13G2's timing" in ``doc/method.md``).
   * - 42
     - The second table's held-out points miss the receiver's switching range. On inv_8 with Y
       held low (A) at ss, Qcrit 24.939 fC and Qcrit2 44.403 fC, the table reads 29.41 ps at
       47.258 fC against 27.15 ps measured (ratio 1.13) while the interval's held-out midpoint
       passes (0.846), so nothing is refined and the playback never strikes there.
     - high
     - In the second table every interval that ends at or below the second fit's start holds out
       its quarter and three-quarter points beside its midpoint, and is refined on all three. The
       playback also strikes the interval below the second fit's start where the second width
       rises most.
     - ``test_the_second_table_refines_a_quarter_point_below_the_fit_start`` and
       ``test_the_quartered_intervals_end_at_the_fit_start`` in ``tests/test_receiver.py``,
       ``test_rise_interval_in_both_orders`` and ``test_rise_interval_stays_below_the_fit_start``
       in ``tests/test_playback.py``, and the trial runs of the CI samples (see "Second stage" in
       ``doc/method.md``), where the same state gave Qcrit 24.939 and Qcrit2 44.403 fC again and its
       refined table passed at 0.864.
   * - 43
     - A mixed state compares unlike loads without saying so. With hd behind a receiver and hdll
       still on 5 fF, ``diff --kits`` reports inv_8's Qcrit shift in !A at tt as +1.569 fC where
       the layout alone gives +0.418 fC.
     - high
     - ``diff --kits`` and ``diff --corners`` compare the load conditions of both sides (load, net
       capacitance, receiver) and exit with 2 naming both loads where they differ. No kit is
       switched alone. ``liberty.merge`` refuses a library of fragments of two loads, and
       ``characterise --receiver`` needs ``--alone`` while the committed fragments are loaded by
       the capacitor.
     - ``test_twins_of_unlike_loads_exit_2_in_both_orders`` and
       ``test_a_receiver_against_a_capacitor_exits_2_naming_both_loads`` in
       ``tests/test_kits_diff.py``, ``test_a_receiver_against_a_capacitor_exits_2_naming_both`` in
       ``tests/test_corners.py``, and
       ``test_merge_refuses_a_receiver_fragment_beside_a_capacitor_one`` in
       ``tests/test_propagation_liberty.py``.
   * - 44
     - The second stage's playback and extra strikes had no budget line. Fresh strikes for a second
       group in every state would double hd's playback.
     - high
     - The playback takes both groups' widths from the same fresh strikes and adds only the
       strikes at 0.99 and 1.01 of Qcrit2 and the one interval of finding 42. The Qcrit2 search
       takes the first stage's runs where they share a charge. The cost of the receiver is
       measured on the CI samples now and goes into the CI budget when the kits switch.
     - ``test_a_receiver_state_adds_only_its_qcrit2_margins_and_the_rise_strike`` in
       ``tests/test_playback.py``, and the strike counts with and without the receiver in "Second
       stage" in ``doc/method.md``. No CI job runs a receiver yet.
   * - 45
     - "Filtered up to 512 fC" conflicted with the search rule, whose bracket goes from 512 to
       2,048 fC and then closes above the grid or runs past its count.
     - low
     - The Qcrit2 search brackets no higher than 512 fC. A receiver output that has not reached
       Vdd/2 at 512 fC is the measured result "filtered up to 512 fC", written with its extreme
       voltage in the baseline and the Liberty.
     - ``test_a_filtered_receiver_stops_at_512_fc``,
       ``test_a_receiver_first_flipped_at_512_fc_gives_qcrit2_below_it`` and
       ``test_the_bracket_cap_is_only_where_asked`` in ``tests/test_receiver.py``. No state of the
       trial runs was filtered.
   * - 46
     - hd's ss library lacked conditional arcs, so four a21oi_1 B1 stages with A1 and A2 low
       timed 25% slow.
     - high
     - Arcs leave one at a time, furthest from the kit first, keeping a21oi_1's B1.
     - ``test_a_path_through_tied_side_inputs_at_ss``
   * - 47
     - The between-point check ran cell centres only, missing bends where side states cross
       (xor2_1 B to X at ss, 1.23 times the bound).
     - high
     - Crossings on cell edges and centre lines are run; a miss adds its crossing.
     - ``test_xor2_ss_between_its_index_points``
   * - 48
     - Pin capacitance is a switching receiver's, and no document said that a net driving receivers
       held still is timed slow.
     - medium
     - README's "Timed paths" and the method's "Pin capacitance" say so, and where the 10% holds.
     - None; documents only.
