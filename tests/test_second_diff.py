"""The diff of the second stage on made-up baselines: its own bounds, filtered states, worst rows and a side without it."""

import pytest

from conftest import CASES
from ecglitchwatch import baseline, bounds, cli, diff, files
from ecglitchwatch.errors import UsageError

CELL = "sky130_fd_sc_hd__inv_8"
SECOND = bounds.Bounds(0.1, 0.5, 0.04, 0.2, "made up for the second stage", "bounds.toml")
BOUNDS = bounds.Bounds(0.05, 0.3, 0.02, 0.15, "made up for the tests", "bounds.toml", SECOND)
CORNERS = {"tt", "ss"}
TOML = ("charge_bound_fC = 0.05\nwidth_bound_ps = 0.3\nqcrit_spread_fC = 0.02\nwidth_spread_ps = 0.15\nrun = \"made up\"\n")


def made(tmp_path, name, *changes, source="diff_second.txt"):
    """The made-up baseline with each (old line start, new line or None) change applied, parsed."""
    lines = (CASES / source).read_text().splitlines()
    for start, replacement in changes:
        hits = [index for index, line in enumerate(lines) if line.startswith(start)]
        assert len(hits) == 1, start
        if replacement is None:
            del lines[hits[0]]
        else:
            lines[hits[0]] = replacement
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return baseline.parse(path)


def second_row(key, qcrit2):
    """A change of the Qcrit2 of a found second-stage row."""
    start = f"{' '.join(key)} "
    found = [line for line in (CASES / "diff_second.txt").read_text().splitlines()
             if line.startswith(start) and len(line.split()) == len(baseline.SECOND_STATE_COLUMNS)]
    words = found[0].split()
    words[4] = f"{qcrit2:.4f}"
    return f"{start}{words[3]} ", " ".join(words)


def run(tmp_path, *changes, old_changes=(), used=BOUNDS):
    old = made(tmp_path, "old.txt", *old_changes)
    new = made(tmp_path, "new.txt", *changes)
    return diff.compare_cell(CELL, old, new, used, CORNERS)


def test_same_second_stage_has_no_fault(tmp_path):
    comparison = run(tmp_path)
    assert comparison.faults() == []
    assert [state.key for state in comparison.second] == [("tt", "Y", "!A"), ("tt", "Y", "A"), ("ss", "Y", "!A"), ("ss", "Y", "A")]
    # tt !A (Qcrit2 32) compares from 38.05 fC on, never the held-out 34.9 or the table's 32
    assert [width.charge_fc for width in comparison.second[0].widths] == [38.0546, 45.2548, 53.8174, 64.0]
    text = diff.render(comparison, "made up")
    assert "\nsecond-stage bounds from bounds.toml: charge 0.1 fC on Qcrit2, width 0.5 ps" in text
    assert f"\n{CELL} tt Y A high filtered filtered - 0 - - - - - none\n" in text
    assert "\nQcrit2 shift (fC), 3 states, bound 0.1 fC," in text and "\nsecond-stage width shift (ps), 8 widths, bound 0.5 ps," in text
    assert (f"\nsecond stage filtered on both sides, so compared by nothing: {CELL} tt Y A up to 512 -> 512 fC, "
            "extreme 0.9000 -> 0.9000 V\n") in text
    assert text.endswith("diff: 4 states and 11 widths within the bounds, and 3 second-stage states and 8 second-stage widths "
                         "within the second stage's; same conditions\n")


@pytest.mark.parametrize("qcrit2, faults", [(32.1, 0), (31.9, 0), (32.1001, 1), (31.8999, 1)])
def test_qcrit2_shift_against_the_second_charge_bound(tmp_path, qcrit2, faults):
    comparison = run(tmp_path, second_row(("tt", "Y", "!A"), qcrit2))
    found = comparison.faults()
    assert len(found) == faults
    if faults:
        assert f"Qcrit2 32.0000 -> {qcrit2:.4f} fC" in found[0] and "beyond the second-stage charge bound of 0.1 fC" in found[0]
        number = (tmp_path / "old.txt").read_text().splitlines().index("tt Y !A low 32.0000 45.2548 1.000000e-01 6.0000 1.000 - - fitted") + 1
        assert found[0].endswith(f"old.txt:{number})")


@pytest.mark.parametrize("width, faults", [("14.500", 0), ("13.500", 0), ("14.501", 1), ("13.499", 1)])
def test_second_width_shift_against_the_second_width_bound(tmp_path, width, faults):
    comparison = run(tmp_path, ("ss Y !A 38.0546 ", f"ss Y !A 38.0546 {width} 0"))
    found = comparison.faults()
    assert len(found) == faults
    if faults:
        assert "second-stage width at 38.0546 fC 14.000 ->" in found[0] and "beyond the second-stage width bound of 0.5 ps" in found[0]


def test_each_stage_is_held_to_its_own_bound(tmp_path):
    # a Qcrit2 shift of 0.08 fC lies past the first stage's 0.05 fC and inside the second stage's 0.1 fC
    assert run(tmp_path, second_row(("ss", "Y", "A"), 40.08)).faults() == []
    # and a Qcrit shift of 0.08 fC is a fault of the first stage whatever the second stage's bound
    first = "tt Y A low 30.0800 - - - - 0.500000 16.0000 0.040000 0.9300 6.0000 25.0000 none"
    found = run(tmp_path, ("tt Y A low", first)).faults()
    assert len(found) == 1 and "beyond the charge bound of 0.05 fC" in found[0]
    # a second width shift of 0.4 ps passes the second stage's 0.5 ps, and a first width shift of 0.4 ps fails the first's 0.3 ps
    assert run(tmp_path, ("ss Y !A 38.0546 ", "ss Y !A 38.0546 14.400 0")).faults() == []
    found = run(tmp_path, ("ss Y !A 22.6274 ", "ss Y !A 22.6274 12.400 0 -")).faults()
    assert len(found) == 1 and "beyond the width bound of 0.3 ps" in found[0]


@pytest.mark.parametrize("first, second, worst", [(0.03, -0.04, ("ss", "Y", "A")), (0.04, -0.03, ("tt", "Y", "!A"))])
def test_worst_qcrit2_row_in_both_orders(tmp_path, first, second, worst):
    comparison = run(tmp_path, second_row(("tt", "Y", "!A"), 32 + first), second_row(("ss", "Y", "A"), 40 + second))
    assert comparison.worst_second_state().key == worst
    assert f"\nworst Qcrit2 shift: {CELL} {' '.join(worst)}, " in diff.render(comparison, "made up")


@pytest.mark.parametrize("first, second, worst", [("16.200", "14.250", ("ss", "Y", "!A")), ("16.250", "14.200", ("tt", "Y", "!A"))])
def test_worst_second_width_row_in_both_orders(tmp_path, first, second, worst):
    comparison = run(tmp_path, ("tt Y !A 45.2548 16.000", f"tt Y !A 45.2548 {first} 0"), ("ss Y !A 38.0546 ", f"ss Y !A 38.0546 {second} 0"))
    assert comparison.worst_second_width().key == worst
    assert comparison.worst_width().shift_ps == 0.0


FILTERED_SS_A = "ss Y A high - - - - - 0.8500 512.0000 none"
SS_A_CURVES = [(f"ss Y A {charge} ", None) for charge in ("40.0000", "45.2548", "53.8174", "64.0000")]


@pytest.mark.parametrize("filtered_in", ["run", "baseline"])
def test_filtered_on_one_side_and_found_on_the_other_is_a_fault(tmp_path, filtered_in):
    changes = [("ss Y A high", FILTERED_SS_A), *SS_A_CURVES]
    comparison = run(tmp_path, *changes) if filtered_in == "run" else run(tmp_path, old_changes=changes)
    found = comparison.faults()
    other = "baseline" if filtered_in == "run" else "run"
    assert found == [f"{CELL} ss Y A: the receiver filtered the glitch up to 512 fC (extreme 0.8500 V) in the {filtered_in} "
                     f"and passed it from Qcrit2 40.0000 fC in the {other} ({tmp_path / 'old.txt'}:53)"]
    text = diff.render(comparison, "made up")
    assert "\ndiff: 1 rows beyond a bound; same conditions\n" in text


def test_filtered_on_both_sides_is_compared_by_nothing(tmp_path):
    comparison = run(tmp_path, ("tt Y A high", "tt Y A high - - - - - 0.9500 512.0000 none"))
    assert comparison.faults() == [] and comparison.worst_second_state().key != ("tt", "Y", "A")
    assert "tt Y A up to 512 -> 512 fC, extreme 0.9000 -> 0.9500 V" in diff.render(comparison, "made up")


@pytest.mark.parametrize("side, why", [("old", "the baseline holds none"), ("new", "the run holds none")])
def test_a_side_without_a_second_stage_says_so_in_one_line(tmp_path, side, why):
    parsed = {"old": made(tmp_path, "old.txt"), "new": made(tmp_path, "new.txt")}
    parsed[side] = baseline.parse(CASES / "diff_baseline.txt")
    first_only = bounds.Bounds(0.05, 0.3, 0.02, 0.15, "made up for the tests", "bounds.toml")
    comparison = diff.compare_cell(CELL, parsed["old"], parsed["new"], first_only, CORNERS)
    assert comparison.second == [] and comparison.faults() == []
    text = diff.render(comparison, "made up")
    assert [line for line in text.splitlines() if "second" in line] == [f"second stage not compared in {CELL}, because {why}"]
    plain = diff.render(diff.compare_cell(CELL, *[baseline.parse(CASES / "diff_baseline.txt")] * 2, first_only, CORNERS), "made up")
    assert text.replace(f"second stage not compared in {CELL}, because {why}\n", "") == plain


def test_both_sides_with_a_second_stage_need_its_bounds(tmp_path):
    first_only = bounds.Bounds(0.05, 0.3, 0.02, 0.15, "made up for the tests", "bounds.toml")
    with pytest.raises(UsageError, match=r"bounds.toml: no second-stage bounds, which the second stage of .*old.txt and .*new.txt needs "
                                         r"\(run: ecglitchwatch bound --receiver\)"):
        run(tmp_path, used=first_only)


def test_a_missing_second_grid_row_is_an_error(tmp_path):
    with pytest.raises(UsageError, match=r"new.txt:\d+: ss Y A has no table row at grid charge 53.8174 fC, which .*old.txt:\d+ has"):
        run(tmp_path, ("ss Y A 53.8174 ", None))


def test_a_capacitor_diff_renders_as_before(tmp_path):
    old = baseline.parse(CASES / "diff_baseline.txt")
    lines = []
    for line in (CASES / "diff_baseline.txt").read_text().splitlines():
        if line.startswith("tt Y !A high"):
            line = line.replace("20.0000", "20.0600", 1)
        if line.startswith("tt Y !A 32.0000 "):
            line = "tt Y !A 32.0000 20.400 0 -"
        if line.startswith("ss Y A 38.0546 "):
            line = "ss Y A 38.0546 13.900 0 -"
        lines.append(line)
    path = tmp_path / "new.txt"
    path.write_text("\n".join(lines) + "\n")
    comparison = diff.compare_cell(CELL, old, baseline.parse(path), bounds.Bounds(0.05, 0.3, 0.02, 0.15, "made up for the tests", "bounds.toml"),
                                   CORNERS)
    text = diff.render(comparison, "made up", "Conditions: same conditions\n", ())
    assert text.replace(str(CASES), "CASES").replace(str(tmp_path), "RUN") == (CASES / "diff_rendered.txt").read_text()


def test_the_command_exits_2_without_second_bounds_and_1_past_them(tmp_path, capsys):
    committed, out = tmp_path / "committed", tmp_path / "out"
    files.write(committed / f"{CELL}.txt", (CASES / "diff_second.txt").read_text())
    files.write(committed / "bounds.toml", TOML)
    moved = (CASES / "diff_second.txt").read_text().replace("ss Y A high 40.0000", "ss Y A high 40.2000")
    files.write(out / "baselines" / "hd" / f"{CELL}.txt", moved)
    cli.record_run(out, [CELL], ["tt", "ss"], None, "done")
    assert cli.main(["diff", "--out", str(out), "--baselines", str(committed)]) == 2
    assert f"{committed / 'bounds.toml'}: no second-stage bounds" in capsys.readouterr().err

    files.write(committed / "bounds.toml", TOML + "\n[second_stage]\n" + TOML.replace("0.05\n", "0.1\n").replace("0.02", "0.04"))
    assert cli.main(["diff", "--out", str(out), "--baselines", str(committed)]) == 1
    assert "ss Y A: Qcrit2 40.0000 -> 40.2000 fC, shift +0.2000 fC beyond the second-stage charge bound of 0.1 fC" in capsys.readouterr().out
