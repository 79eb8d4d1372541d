"""Baseline text rendered from a result and read back, and the errors of garbled baselines."""

import json
import re

import pytest

from conftest import CASES
from ecglitchwatch import baseline, cli, files
from ecglitchwatch.errors import UsageError

CELL = "sky130_fd_sc_hd__inv_8"


@pytest.fixture
def result():
    return json.loads((CASES / "result_inv_8_tt.json").read_text())


@pytest.fixture
def rendered(result, tmp_path):
    path = tmp_path / f"{CELL}.txt"
    files.write(path, baseline.render(CELL, [result]))
    return path


def test_round_trip(result, rendered):
    parsed = baseline.parse(rendered)
    assert set(parsed["states"]) == {("tt", "Y", "!A"), ("tt", "Y", "A")}

    for state in result["states"]:
        key = ("tt", state["output"], state["when"])
        row = parsed["states"][key]
        assert row["level"] == state["level"]
        assert row["fit"] == "fitted"
        assert row["qcrit_fC"] == pytest.approx(state["qcrit_fc"], abs=5e-5)
        assert row["q_inflexion_fC"] == pytest.approx(state["q_inflexion_fc"], abs=5e-5)
        assert row["k_fC"] == pytest.approx(state["fit"]["k_fc"], abs=5e-7)
        assert row["tau_fit_ps"] == pytest.approx(state["fit"]["tau_ps"], abs=5e-5)
        assert row["fit_error_pct"] == pytest.approx(state["fit"]["fit_error_pct"], abs=5e-4)
        assert row["r_diode_kohm"] == pytest.approx(state["r_diode_ohm"] / 1000, abs=5e-7)
        assert row["u_V"] == pytest.approx(state["u_v"], abs=5e-5)
        node = state["node"]
        assert row["r_kohm"] == pytest.approx(node["r_ohm"] / 1000, abs=5e-7)
        assert row["c_fF"] == pytest.approx(node["c_f"] * 1e15, abs=5e-5)
        assert row["t_max_ps"] == pytest.approx(node["t_max_ps"], abs=5e-5)
        assert row["q_min_fC"] == pytest.approx(node["q_min_fc"], abs=5e-5)

        expected = sorted([(row[0], row[1], False) for row in state["table"]]
                          + [(held[0], held[1], True) for held in state["held_out"]])
        points = parsed["curves"][key]
        assert len(points) == len(expected)
        for (charge, width, held, other), (charge_in, width_in, held_in) in zip(points, expected):
            assert charge == pytest.approx(charge_in, abs=5e-5)
            assert width == pytest.approx(width_in, abs=5e-4)
            assert held is held_in
            assert other is None


def read_lines(path):
    return path.read_text().splitlines()


def rewrite(path, lines):
    path.write_text("\n".join(lines) + "\n")


def first_row(lines, section):
    """Index of the first data row of a section: two lines past its title."""
    return lines.index(f"[{section}]") + 2


def expect_line_error(path, index):
    with pytest.raises(UsageError) as caught:
        baseline.parse(path)
    assert f"{path}:{index + 1}:" in str(caught.value)
    return str(caught.value)


def test_garbled_number(rendered):
    lines = read_lines(rendered)
    index = first_row(lines, "states")
    words = lines[index].split()
    words[4] = "24.6x77"
    lines[index] = " ".join(words)
    rewrite(rendered, lines)
    assert "qcrit_fC" in expect_line_error(rendered, index)


@pytest.mark.parametrize("column", ["r_kohm", "c_fF", "t_max_ps", "q_min_fC", "u_V"])
def test_missing_node_value(rendered, column):
    lines = read_lines(rendered)
    index = first_row(lines, "states") + 1
    words = lines[index].split()
    words[baseline.STATE_COLUMNS.index(column)] = "-"
    lines[index] = " ".join(words)
    rewrite(rendered, lines)
    assert f"{column} is missing" in expect_line_error(rendered, index)


def test_short_row(rendered):
    lines = read_lines(rendered)
    index = first_row(lines, "curves") + 3
    lines[index] = " ".join(lines[index].split()[:-1])
    rewrite(rendered, lines)
    expect_line_error(rendered, index)


@pytest.mark.parametrize("upper, refused", [("76.1094", False), ("76.1093", True), ("76.1092", True)])
def test_a_segment_must_rise_from_its_lower_to_its_upper_charge(rendered, upper, refused):
    lines = read_lines(rendered)
    index = first_row(lines, "segments")
    words = lines[index].split()
    assert words[4] == "76.1093"
    words[5] = upper
    lines[index] = " ".join(words)
    rewrite(rendered, lines)
    if refused:
        assert "must start where the one before ends and rise" in expect_line_error(rendered, index)
    else:
        assert baseline.parse(rendered)["segments"][("tt", "Y", "!A")][0]["upper_fC"] == 76.1094


def test_repeated_state(rendered):
    lines = read_lines(rendered)
    index = first_row(lines, "states")
    lines.insert(index + 1, lines[index])
    rewrite(rendered, lines)
    assert "twice" in expect_line_error(rendered, index + 1)


def test_wrong_header(rendered):
    lines = read_lines(rendered)
    index = first_row(lines, "states") - 1
    lines[index] = lines[index].replace("qcrit_fC", "qcrit_fc")
    rewrite(rendered, lines)
    expect_line_error(rendered, index)


def test_unknown_section(rendered):
    lines = read_lines(rendered)
    index = lines.index("[curves]")
    lines[index] = "[extras]"
    rewrite(rendered, lines)
    assert "[extras]" in expect_line_error(rendered, index)


def without_curves(path, state):
    """The made-up diff baseline at path with every [curves] row of state dropped; returns the line of its [states] row."""
    lines = (CASES / "diff_baseline.txt").read_text().splitlines()
    kept = [line for line in lines if not (line.startswith(f"{state} ") and len(line.split()) == len(baseline.CURVE_COLUMNS))]
    assert len(lines) - len(kept) > 1
    path.parent.mkdir(parents=True, exist_ok=True)
    rewrite(path, kept)
    return kept.index(next(line for line in kept if line.startswith(f"{state} "))) + 1


def test_state_without_curves(tmp_path):
    path = tmp_path / "baseline.txt"
    number = without_curves(path, "tt Y A")
    with pytest.raises(UsageError) as caught:
        baseline.parse(path)
    assert f"{path}:{number}: state tt Y A has no [curves] rows" in str(caught.value)


def test_diff_of_a_run_state_without_curves(tmp_path):
    committed = tmp_path / "committed"
    committed.mkdir()
    (committed / f"{CELL}.txt").write_text((CASES / "diff_baseline.txt").read_text())
    (committed / "bounds.toml").write_text("charge_bound_fC = 0.05\nwidth_bound_ps = 0.3\nqcrit_spread_fC = 0.02\n"
                                           "width_spread_ps = 0.15\nrun = \"made up\"\n")
    out = tmp_path / "out"
    path = out / "baselines" / "hd" / f"{CELL}.txt"
    number = without_curves(path, "ss Y A")
    cli.record_run(out, [CELL], ["tt", "ss"], None, "done")
    with pytest.raises(UsageError) as caught:
        cli.run_diff(out, committed, lambda text, end="": None)
    assert f"{path}:{number}: state ss Y A has no [curves] rows" in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(UsageError) as caught:
        baseline.parse(path)
    assert str(path) in str(caught.value)


def test_rendered_layout(rendered):
    lines = read_lines(rendered)
    assert lines[first_row(lines, "states") - 1].split() == list(baseline.STATE_COLUMNS)
    assert lines[first_row(lines, "curves") - 1].split() == list(baseline.CURVE_COLUMNS)
    assert all(re.fullmatch(r"tt Y !?A \S+ \S+ [01] -", line) for line in lines[first_row(lines, "curves"):])


def two_output_result(result):
    """The inv_8 case as if the cell had a second output Z: one table point and one held-out point flipped it."""
    result = json.loads(json.dumps(result))
    result["outputs"] = ["Y", "Z"]
    state = result["states"][0]
    state["table"][2][3] = ["Z"]
    state["held_out"][0][7] = ["Z"]
    return result, state


def test_other_flipped_round_trip(result, tmp_path):
    changed, state = two_output_result(result)
    path = tmp_path / "two.txt"
    files.write(path, baseline.render(CELL, [changed]))
    points = baseline.parse(path)["curves"][("tt", "Y", state["when"])]
    flipped = {round(charge, 4) for charge, _, _, other in points if other == ("Z",)}
    assert flipped == {round(state["table"][2][0], 4), round(state["held_out"][0][0], 4)}
    assert all(other in (("Z",), ()) for _, _, _, other in points)


@pytest.mark.parametrize("word", ["z", "Y", "Z,", "yes", ""])
def test_garbled_other_flipped(result, tmp_path, word):
    changed, _ = two_output_result(result)
    path = tmp_path / "two.txt"
    files.write(path, baseline.render(CELL, [changed]))
    lines = read_lines(path)
    index = first_row(lines, "curves")
    words = lines[index].split()
    words[6] = word
    lines[index] = " ".join(words)
    rewrite(path, lines)
    expect_line_error(path, index)


def test_curves_of_a_state_that_states_lacks(tmp_path):
    lines = (CASES / "diff_baseline.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("ss Y A low")]
    path = tmp_path / "baseline.txt"
    rewrite(path, kept)
    number = kept.index("ss Y A 25.0000 0.000 0 -") + 1
    with pytest.raises(UsageError, match=rf"baseline.txt:{number}: \[curves\] rows of ss Y A, which \[states\] does not have"):
        baseline.parse(path)
