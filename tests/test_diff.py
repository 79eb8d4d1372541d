"""The regression diff on made-up baselines: bounds, compared charges, worst rows, histograms and broken inputs."""

import json
import math

import pytest

from conftest import CASES
from ecglitchwatch import baseline, bounds, cli, diff
from ecglitchwatch.errors import RunError, UsageError

CELL = "sky130_fd_sc_hd__inv_8"
BOUNDS = bounds.Bounds(0.05, 0.3, 0.02, 0.15, "made up for the tests", "bounds.toml")
CORNERS = {"tt", "ss"}


def copy(tmp_path, name, *changes):
    """The made-up baseline with each (old line start, new line) change applied, as a parsed baseline."""
    lines = (CASES / "diff_baseline.txt").read_text().splitlines()
    for start, replacement in changes:
        hits = [index for index, line in enumerate(lines) if line.startswith(start)]
        assert len(hits) == 1, start
        if replacement is None:
            del lines[hits[0]]
        else:
            lines[hits[0]] = replacement
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def state_line(key, qcrit, level=None):
    corner, output, when = key
    found = [line for line in (CASES / "diff_baseline.txt").read_text().splitlines() if line.startswith(f"{corner} {output} {when} ")
             and len(line.split()) == len(baseline.STATE_COLUMNS)]
    words = found[0].split()
    words[4] = f"{qcrit:.4f}"
    if level:
        words[3] = level
    return " ".join(words)


def run(tmp_path, *changes, corners=CORNERS, chosen=None):
    old = baseline.parse(CASES / "diff_baseline.txt")
    new = baseline.parse(copy(tmp_path, "new.txt", *changes))
    return diff.compare_cell(CELL, old, new, BOUNDS, corners, chosen)


def test_same_baseline_has_no_fault(tmp_path):
    comparison = run(tmp_path)
    assert comparison.faults() == []
    assert len(comparison.states) == 4
    # tt !A (Qcrit 20) compares from 23.78 fC on: 26.9, 32, 38.1 and 45.3, never the held-out 24.7
    assert [width.charge_fc for width in comparison.states[0].widths] == [26.9087, 32.0, 38.0546, 45.2548]


@pytest.mark.parametrize("qcrit, faults", [(20.05, 0), (19.95, 0), (20.0501, 1), (19.9499, 1)])
def test_qcrit_shift_against_the_charge_bound(tmp_path, qcrit, faults):
    comparison = run(tmp_path, ("tt Y !A high", state_line(("tt", "Y", "!A"), qcrit)))
    found = comparison.faults()
    assert len(found) == faults
    if faults:
        assert "Qcrit 20.0000 ->" in found[0] and "beyond the charge bound of 0.05 fC" in found[0]


@pytest.mark.parametrize("width, faults", [("20.300", 0), ("19.700", 0), ("20.301", 1), ("19.699", 1)])
def test_width_shift_against_the_width_bound(tmp_path, width, faults):
    comparison = run(tmp_path, ("tt Y !A 32.0000 ", f"tt Y !A 32.0000 {width} 0 -"))
    found = comparison.faults()
    assert len(found) == faults
    if faults:
        assert "width at 32.0000 fC" in found[0] and "diff_baseline.txt:" in found[0]


def test_widths_close_to_qcrit_are_not_compared(tmp_path):
    # 22.6 fC lies less than a quarter octave above Qcrit (20 fC), so a 5 ps shift there is Qcrit's business
    comparison = run(tmp_path, ("tt Y !A 22.6274 ", "tt Y !A 22.6274 14.000 0 -"), ("tt Y !A 21.2732 ", "tt Y !A 21.2732 1.000 1 -"))
    assert comparison.faults() == []

    # a Qcrit that rises inside the bound moves the floor to 20.04 * 2^(1/4) = 23.83 fC, still below 26.9 fC
    comparison = run(tmp_path, ("tt Y !A high", state_line(("tt", "Y", "!A"), 20.04)))
    assert [width.charge_fc for width in comparison.states[0].widths][0] == 26.9087

    # and the A state's first grid charge, 32 fC, is below 30 * 2^(1/4) = 35.7 fC
    comparison = run(tmp_path, ("tt Y A 32.0000 ", "tt Y A 32.0000 9.000 0 -"))
    assert comparison.faults() == []


@pytest.mark.parametrize("first, second, worst", [(0.03, -0.04, ("tt", "Y", "A")), (0.04, -0.03, ("tt", "Y", "!A"))])
def test_worst_qcrit_row_in_both_orders(tmp_path, first, second, worst):
    comparison = run(tmp_path, ("tt Y !A high", state_line(("tt", "Y", "!A"), 20 + first)),
                     ("tt Y A low", state_line(("tt", "Y", "A"), 30 + second)))
    assert comparison.worst_state().key == worst
    assert comparison.faults() == []


@pytest.mark.parametrize("first, second, worst", [("20.200", "10.750", ("ss", "Y", "A")), ("20.250", "10.200", ("tt", "Y", "!A"))])
def test_worst_width_row_in_both_orders(tmp_path, first, second, worst):
    comparison = run(tmp_path, ("tt Y !A 32.0000 ", f"tt Y !A 32.0000 {first} 0 -"), ("ss Y A 32.0000 ", f"ss Y A 32.0000 {second} 0 -"))
    widest = comparison.worst_width()
    assert widest.key == worst and widest.charge_fc == 32.0


def test_level_change_is_a_fault(tmp_path):
    comparison = run(tmp_path, ("ss Y A low", state_line(("ss", "Y", "A"), 25.0, "high")))
    assert comparison.faults() == [f"{CELL} ss Y A: held low in the baseline and high in the run"]


def test_missing_and_extra_states_name_file_and_line(tmp_path):
    missing = [("ss Y A low", None)] + [(f"ss Y A {charge} ", None) for charge in ("25.0000", "26.9087", "32.0000", "38.0546")]
    with pytest.raises(UsageError, match=r"diff_baseline.txt:17: state ss Y A is missing from the run's"):
        run(tmp_path, *missing)

    extra = copy(tmp_path, "extra.txt", ("ss Y A 38.0546 ", "ss Y A 38.0546 14.000 0 -\nss Y B 25.0000 0.000 0 -"),
                 ("ss Y A low", state_line(("ss", "Y", "A"), 25.0) + "\nss Y B low 25.0000 - - - - 0.650000 16.5000 0.041000 0.8400 7.0000 21.0000 none"))
    with pytest.raises(UsageError, match=r"extra.txt:18: state ss Y B is not in the baseline"):
        diff.compare_cell(CELL, baseline.parse(CASES / "diff_baseline.txt"), baseline.parse(extra), BOUNDS, CORNERS)


def test_states_out_of_scope_are_not_missing(tmp_path):
    # a check of tt alone, in one input state
    changes = [(line, None) for line in ("tt Y A low", "ss Y !A high", "ss Y A low")]
    changes += [(f"tt Y A {charge} ", None) for charge in ("30.0000", "32.0000", "38.0546", "41.4989", "45.2548", "53.8174")]
    changes += [(f"ss Y !A {charge} ", None) for charge in ("18.0000", "19.0273", "22.6274", "26.9087")]
    changes += [(f"ss Y A {charge} ", None) for charge in ("25.0000", "26.9087", "32.0000", "38.0546")]
    comparison = run(tmp_path, *changes, corners={"tt"}, chosen=["!A"])
    assert [state.key for state in comparison.states] == [("tt", "Y", "!A")]


def test_missing_grid_row_is_an_error(tmp_path):
    with pytest.raises(UsageError, match=r"new.txt:\d+: tt Y !A has no table row at grid charge 38.0546 fC, which .*diff_baseline.txt:27 has"):
        run(tmp_path, ("tt Y !A 38.0546 ", None))


def test_garbled_line_and_missing_file(tmp_path):
    with pytest.raises(UsageError, match=r"new.txt:26: column width_ps is not a number"):
        run(tmp_path, ("tt Y !A 32.0000 ", "tt Y !A 32.0000 2O.000 0 -"))
    with pytest.raises(UsageError, match=r"missing baseline .*nothere.txt"):
        baseline.parse(tmp_path / "nothere.txt")


def test_bin_index_keeps_a_bound_inside():
    assert diff.bin_index(0.05, 0.0125) == 3 and diff.bin_index(-0.05, 0.0125) == -4
    assert diff.bin_index(0.0501, 0.0125) == 4 and diff.bin_index(-0.0501, 0.0125) == -5
    assert diff.bin_index(0.45, 0.05) == 8 and diff.bin_index(0.0, 0.05) == 0


def test_histogram_counts():
    shifts = [0.0, 0.01, 0.0125, 0.013, -0.0125, -0.05, 0.05, 0.0501, 0.5, -0.2, -0.1001]
    below, counts, above = diff.histogram(shifts, 0.0125)
    assert (below, above) == (2, 1)
    expected = [0] * 16
    for index, count in {8: 3, 9: 1, 7: 1, 4: 1, 11: 1, 12: 1}.items():
        expected[index] = count
    assert counts == expected
    with pytest.raises(ValueError):
        diff.histogram([float("nan")], 0.0125)


def test_histogram_marks_the_bound():
    text = diff.render_histogram("Qcrit shift", "fC", [0.05, 0.06], 0.05, 4, "states")
    lines = text.splitlines()
    assert lines[0].startswith("Qcrit shift (fC), 2 states, bound 0.05 fC")
    marks = [index for index, line in enumerate(lines) if "bound +0.0500 fC" in line]
    assert len(marks) == 1
    assert lines[marks[0] - 1].split()[-2:] == ["1", "#"] and "(+0.0375, +0.0500]" in lines[marks[0] - 1]
    assert "(+0.0500, +0.0625]" in lines[marks[0] + 1] and lines[marks[0] + 1].split()[-2:] == ["1", "#"]


def test_nice_width():
    assert diff.nice_width([0.0]) == 0.01
    assert diff.nice_width([0.3, -0.05]) == pytest.approx(0.05)
    assert diff.nice_width([-1.7]) == pytest.approx(0.5)


@pytest.mark.parametrize("spread, step, expected", [(0.05, 0.05, 0.10), (0.025, 0.05, 0.05), (0.0251, 0.05, 0.10), (0.0, 0.05, 0.05),
                                                    (0.15, 0.1, 0.3), (0.1501, 0.1, 0.4), (0.35, 0.05, 0.70)])
def test_bound_rule(spread, step, expected):
    assert bounds.rule(spread, step) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("spread", [-0.01, float("nan"), float("inf")])
def test_bound_rule_refuses_bad_spreads(spread):
    with pytest.raises(ValueError):
        bounds.rule(spread, 0.05)


def bounds_text(charge="0.05", width="0.3", qcrit="0.0200", spread="0.150", run='"made up"'):
    return f"charge_bound_fC = {charge}\nwidth_bound_ps = {width}\nqcrit_spread_fC = {qcrit}\nwidth_spread_ps = {spread}\nrun = {run}\n"


@pytest.mark.parametrize("text, message", [
    (bounds_text(charge="0.10"), "charge_bound_fC is 0.1 where the rule gives 0.05"),
    (bounds_text(width="0.4"), "width_bound_ps is 0.4 where the rule gives 0.3"),
    (bounds_text(qcrit="-1"), "qcrit_spread_fC must be a number"),
    (bounds_text(run='""'), "run must name"),
    (bounds_text().replace("width_bound_ps = 0.3\n", ""), "width_bound_ps must be a number"),
    ("charge_bound_fC = = 1\n", "bounds.toml"),
])
def test_read_bounds_refuses(tmp_path, text, message):
    path = tmp_path / "bounds.toml"
    path.write_text(text)
    with pytest.raises(UsageError, match=message):
        bounds.read_bounds(path)
    with pytest.raises(UsageError, match="missing bounds"):
        bounds.read_bounds(tmp_path / "none.toml")


def test_read_bounds(tmp_path):
    path = tmp_path / "bounds.toml"
    path.write_text(bounds_text())
    read = bounds.read_bounds(path)
    assert (read.charge_fc, read.width_ps, read.run) == (0.05, 0.3, "made up")


def layout(tmp_path, status="done", *changes, states=None):
    committed = tmp_path / "committed"
    committed.mkdir(parents=True)
    (committed / f"{CELL}.txt").write_text((CASES / "diff_baseline.txt").read_text())
    (committed / "bounds.toml").write_text(bounds_text())
    out = tmp_path / "out"
    (out / "baselines" / "hd").mkdir(parents=True)
    copy(out / "baselines" / "hd", f"{CELL}.txt", *changes)
    cli.record_run(out, [CELL], ["tt", "ss"], states, status, [(CELL, "tt", RunError("ngspice exited"))] if status == "failed" else [])
    return out, committed


def test_run_diff_exit_codes(tmp_path):
    out, committed = layout(tmp_path / "same")
    printed = []
    assert cli.run_diff(out, committed, lambda text, end="": printed.append(text)) == 0
    assert "diff: 4 states and 11 widths within the bounds" in printed[0]
    assert "bounds from" in printed[0] and "charge 0.05 fC on Qcrit, width 0.3 ps" in printed[0]

    out, committed = layout(tmp_path / "moved", "done", ("tt Y !A high", state_line(("tt", "Y", "!A"), 20.06)))
    printed = []
    assert cli.run_diff(out, committed, lambda text, end="": printed.append(text)) == 1
    assert "beyond a bound:" in printed[0] and printed[0].rstrip().endswith("diff: 1 rows beyond a bound; same conditions")


def test_run_diff_refuses_a_failed_or_missing_run(tmp_path):
    out, committed = layout(tmp_path / "failed", "failed")
    with pytest.raises(RunError, match="failed, so there is nothing to diff: .*ngspice exited") as caught:
        cli.run_diff(out, committed)
    assert caught.value.exit_code == 3

    with pytest.raises(UsageError, match="missing run record"):
        cli.run_diff(tmp_path / "nothing", committed)

    (out / "run.json").write_text(json.dumps({"status": "done"}))
    with pytest.raises(UsageError, match="garbled run record"):
        cli.run_diff(out, committed)

    out, committed = layout(tmp_path / "unbound", "done")
    (committed / "bounds.toml").unlink()
    assert cli.main(["diff", "--out", str(out), "--baselines", str(committed)]) == 2


def test_a_grid_charge_exactly_a_quarter_octave_up_is_compared(tmp_path):
    # Qcrit 19.0273 fC (2^4.25) on both sides puts the floor on 22.6274 fC (2^4.5) exactly
    moved = [("ss Y !A high", state_line(("ss", "Y", "!A"), 19.0273)), ("ss Y !A 18.0000 ", None),
             ("ss Y !A 19.0273 ", "ss Y !A 19.0273 0.000 0 -")]
    old = baseline.parse(copy(tmp_path, "old.txt", *moved))
    new = baseline.parse(copy(tmp_path, "new.txt", *moved, ("ss Y !A 22.6274 ", "ss Y !A 22.6274 12.301 0 -")))
    comparison = diff.compare_cell(CELL, old, new, BOUNDS, CORNERS)
    assert [width.charge_fc for width in comparison.states[2].widths] == [22.6274, 26.9087]
    assert len(comparison.faults()) == 1 and "width at 22.6274 fC" in comparison.faults()[0]


@pytest.mark.parametrize("old_qcrit, new_qcrit", [(20.0, 22.7), (22.7, 20.0)])
def test_the_floor_follows_the_greater_qcrit_in_both_orders(tmp_path, old_qcrit, new_qcrit):
    # 22.7 * 2^(1/4) = 27.0 fC, so 26.9087 fC drops out whichever side holds the greater Qcrit
    old = baseline.parse(copy(tmp_path, "old.txt", ("tt Y !A high", state_line(("tt", "Y", "!A"), old_qcrit))))
    new = baseline.parse(copy(tmp_path, "new.txt", ("tt Y !A high", state_line(("tt", "Y", "!A"), new_qcrit))))
    comparison = diff.compare_cell(CELL, old, new, BOUNDS, CORNERS)
    assert [width.charge_fc for width in comparison.states[0].widths] == [32.0, 38.0546, 45.2548]


def test_held_out_and_refined_rows_are_not_compared(tmp_path):
    # a refined table row off the grid, and a grid charge held out, each shifted by 5 ps
    old = baseline.parse(copy(tmp_path, "old.txt", ("tt Y !A 38.0546 ", "tt Y !A 34.8962 22.000 0 -\ntt Y !A 38.0546 25.000 0 -"),
                              ("tt Y !A 45.2548 ", "tt Y !A 45.2548 30.000 1 -")))
    new = baseline.parse(copy(tmp_path, "new.txt", ("tt Y !A 38.0546 ", "tt Y !A 34.8962 27.000 0 -\ntt Y !A 38.0546 25.000 0 -"),
                              ("tt Y !A 45.2548 ", "tt Y !A 45.2548 35.000 1 -")))
    comparison = diff.compare_cell(CELL, old, new, BOUNDS, CORNERS)
    assert [width.charge_fc for width in comparison.states[0].widths] == [26.9087, 32.0, 38.0546]
    assert comparison.faults() == []


def test_a_charge_of_zero_is_refused_with_its_line(tmp_path):
    with pytest.raises(UsageError, match=r"new.txt:21: a charge must be positive"):
        run(tmp_path, ("tt Y !A 20.0000 ", "tt Y !A 0.0000 0.000 0 -"))


def test_committed_baseline_missing_or_garbled(tmp_path):
    out, committed = layout(tmp_path / "missing")
    (committed / f"{CELL}.txt").unlink()
    assert cli.main(["diff", "--out", str(out), "--baselines", str(committed)]) == 2

    out, committed = layout(tmp_path / "garbled")
    copy(committed, f"{CELL}.txt", ("ss Y A 26.9087 ", "ss Y A 26.9087 6.000 2 -"))
    with pytest.raises(UsageError, match=rf"committed/{CELL}.txt:40: garbled curve row"):
        cli.run_diff(out, committed)


def test_a_crash_is_exit_3_and_not_a_bound(tmp_path, monkeypatch):
    out, committed = layout(tmp_path)

    def crash(*arguments, **keywords):
        raise ZeroDivisionError("a made-up crash")

    monkeypatch.setattr(diff, "compare_cell", crash)
    assert cli.main(["diff", "--out", str(out), "--baselines", str(committed)]) == 3


def test_a_run_record_with_states_that_are_not_a_list(tmp_path):
    out, committed = layout(tmp_path)
    record = json.loads((out / "run.json").read_text())
    record["states"] = "!A"
    (out / "run.json").write_text(json.dumps(record))
    with pytest.raises(UsageError, match="garbled run record"):
        cli.run_diff(out, committed)


@pytest.mark.parametrize("new_qcrit, expected", [
    # slope at 32 fC from its neighbours 26.9087 and 38.0546 fC: 10 ps / ln(2^0.5) = 28.8539 ps
    (20.4, -0.5714),  # -28.8539 x ln(20.4 / 20) = -28.8539 x 0.019803
    (19.6, +0.5829),  # -28.8539 x ln(19.6 / 20) = -28.8539 x -0.020203
])
def test_explained_width_shift_by_hand(tmp_path, new_qcrit, expected):
    old = baseline.parse(CASES / "diff_baseline.txt")
    assert diff.explained_shift(old["curves"][("tt", "Y", "!A")], 32.0, 20.0, new_qcrit) == pytest.approx(expected, abs=1e-4)
    new = baseline.parse(copy(tmp_path, "new.txt", ("tt Y !A high", state_line(("tt", "Y", "!A"), new_qcrit))))
    comparison = diff.compare_cell(CELL, old, new, BOUNDS, {"tt", "ss"})
    width = next(width for width in comparison.widths() if width.key == ("tt", "Y", "!A") and width.charge_fc == 32.0)
    assert width.explained_ps == pytest.approx(expected, abs=1e-3)


def test_explained_shift_at_the_last_row_and_refusals():
    old = baseline.parse(CASES / "diff_baseline.txt")
    points = old["curves"][("tt", "Y", "!A")]
    # last row, one-sided: 5 ps / ln(45.2548 / 38.0546) = 28.8539 ps
    assert diff.local_slope(points, 45.2548) == pytest.approx(28.8539, abs=1e-4)
    # a held-out row is no neighbour: 22.6274 fC takes 20 and 26.9087 fC
    assert diff.local_slope(points, 22.6274) == pytest.approx(15 / math.log(26.9087 / 20), abs=1e-4)
    with pytest.raises(ValueError, match="no table row at 21.2732"):
        diff.local_slope(points, 21.2732)
    with pytest.raises(ValueError, match="Qcrit must be positive"):
        diff.explained_shift(points, 32.0, 0.0, 20.0)


def test_small_ungated_bins_keep_distinct_edges():
    # tau_fit shifts of a few tenths of a femtosecond take bins of 0.00005 ps, past the four decimals asked for
    text = diff.render_histogram("tau_fit shift", "ps", [-0.0003, -0.0002], None, 4, "states")
    edges = [line.split()[0] for line in text.splitlines()[2:-1]]
    assert len(set(edges)) == len(edges) == 16 and "[-0.00030, -0.00025)" in text


def test_segment_shifts_and_a_change_of_count_are_reported_not_gated(tmp_path):
    two = copy(tmp_path, "two.txt", ("tt Y !A 1 ", "tt Y !A 1 38.0546 42.0000 1.000000e-01 5.7000 2 0.5000\n"
                                                   "tt Y !A 2 42.0000 45.2548 2.000000e-01 9.0000 2 0.4000"))
    for old, new, count in ((two, CASES / "diff_baseline.txt", "2->1"), (CASES / "diff_baseline.txt", two, "1->2")):
        comparison = diff.compare_cell(CELL, baseline.parse(old), baseline.parse(new), BOUNDS, CORNERS)
        assert comparison.faults() == []
        text = diff.render(comparison, "title")
        assert f"  {CELL} tt Y !A: {count} segments, 1: k +0.00% tau +0.0000 ps" in text
        assert "1 states changed their count" in text
    # k 0.1 -> 0.11 is +10%, tau 5.7 -> 5.75 is +0.05 ps
    moved = copy(tmp_path, "moved.txt", ("tt Y !A 1 ", "tt Y !A 1 38.0546 42.0000 1.100000e-01 5.7500 2 0.5000\n"
                                                     "tt Y !A 2 42.0000 45.2548 2.000000e-01 9.0000 2 0.4000"))
    text = diff.render(diff.compare_cell(CELL, baseline.parse(two), baseline.parse(moved), BOUNDS, CORNERS), "title")
    assert f"  {CELL} tt Y !A: 2 segments, 1: k +10.00% tau +0.0500 ps, 2: k +0.00% tau +0.0000 ps" in text
    assert "0 states changed their count" in text
