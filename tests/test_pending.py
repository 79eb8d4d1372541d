"""The pending list: accuracy gates refused, misses of a run required, garbled rows refused."""

import pytest

from ecglitchwatch import kits, pending
from ecglitchwatch.errors import UsageError


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_plain_rows_pass(tmp_path):
    rows = write(tmp_path, "pending", "# note\n\nhd:liberty:sky130_fd_sc_hd__fa_1/*/present   not characterised yet\nplan:timing   no tables yet\n")
    assert pending.check(rows) == []


@pytest.mark.parametrize("key", ["hd:spec:glitch_table", "hd:spec:glitch_fit:tt", "hd:arcs", "hd:arcs:sky130_fd_sc_hd__inv_8/tt/capacitance/A",
                                 "hd:reference:tt", "glitch:held_out:inv_8", "plan:timed_paths"])
def test_accuracy_rows_fail(tmp_path, key):
    rows = write(tmp_path, "pending", f"plan:timing   no tables yet\n{key}   waiting\n")
    problems = pending.check(rows)
    assert len(problems) == 1 and key in problems[0] and ":2:" in problems[0]


def test_misses_must_be_listed(tmp_path):
    rows = write(tmp_path, "pending", "glitch:fit:sky130_fd_sc_hd__nand3_4/ss/Y/!A&B&C   fit_error_ratio 1.2\n")
    misses = write(tmp_path, "misses.txt", "fit sky130_fd_sc_hd__nand3_4 ss Y !A&B&C: fit_error_ratio 1.200\n"
                                           "table sky130_fd_sc_hd__inv_8 tt: ratio 1.01\n")
    problems = pending.check(rows, misses)
    assert len(problems) == 1 and "hd:liberty:sky130_fd_sc_hd__inv_8/tt/present" in problems[0]

    rows.write_text(rows.read_text() + "hd:liberty:sky130_fd_sc_hd__inv_8/*/present   table misses at tt\n")
    assert pending.check(rows, misses) == []


def test_a_fit_missing_at_its_own_points_must_be_listed(tmp_path):
    rows = write(tmp_path, "pending", "plan:timing   no tables yet\n")
    misses = write(tmp_path, "misses.txt", "fit sky130_fd_sc_hd__mux2_2 ss X !A0&A1&!S: fit_error_ratio 0.984 fit_residual_ratio 1.436\n")
    problems = pending.check(rows, misses)
    assert len(problems) == 1 and "glitch:fit:sky130_fd_sc_hd__mux2_2/ss/X/!A0&A1&!S" in problems[0]


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(UsageError, match=":1:"):
        pending.check(write(tmp_path, "pending", "plan:timing\n"))
    with pytest.raises(UsageError, match=":2:"):
        pending.check(write(tmp_path, "pending2", "plan:timing   no tables\nnokey   reason\n"))
    with pytest.raises(UsageError, match="missing pending list"):
        pending.check(tmp_path / "absent")
    rows = write(tmp_path, "pending3", "plan:timing   no tables\n")
    with pytest.raises(UsageError, match="unparsed miss"):
        pending.check(rows, write(tmp_path, "misses.txt", "something odd happened\n"))
    with pytest.raises(UsageError, match="missing misses report"):
        pending.check(rows, tmp_path / "no_misses.txt")


def test_a_solver_miss_can_never_be_listed(tmp_path):
    key = "node:solver:sky130_fd_sc_hd__inv_8/tt/Y/!A"
    misses = write(tmp_path, "misses.txt", "solver sky130_fd_sc_hd__inv_8 tt Y !A: solver_ratio 1.300, 0.260 ps, rc at 28 fC\n")
    problems = pending.check(write(tmp_path, "pending", "plan:timing   no tables yet\n"), misses)
    assert len(problems) == 1 and key in problems[0]

    problems = pending.check(write(tmp_path, "pending2", f"plan:timing   no tables yet\n{key}   waiting\n"), misses)
    assert len(problems) == 1 and "accuracy gate" in problems[0]


def test_a_timing_miss_must_be_listed(tmp_path):
    rows = write(tmp_path, "pending", "plan:power   no leakage yet\n")
    misses = write(tmp_path, "misses.txt", "timing sky130_fd_sc_hd__inv_8 ss Y A: between-point error ratio 2.913 in cell_fall\n")
    problems = pending.check(rows, misses)
    assert len(problems) == 1 and "timing:between:sky130_fd_sc_hd__inv_8/ss/Y/A" in problems[0]

    rows.write_text(rows.read_text() + "timing:between:sky130_fd_sc_hd__inv_8/ss/Y/A   ratio 2.913 after three rounds\n")
    assert pending.check(rows, misses) == []


def test_timing_left_out_rows(tmp_path):
    rows = write(tmp_path, "pending", "plan:power   no leakage yet\n"
                                      "timing:kit:sky130_fd_sc_hd__fa_1/ff   kit median error 28.6%\n"
                                      "timing:kit:sky130_fd_sc_hd__xor2_1/ff   kit median error 18.3%\n")
    assert pending.timing_left_out(rows, kits.HD) == {("sky130_fd_sc_hd__fa_1", "ff"), ("sky130_fd_sc_hd__xor2_1", "ff")}
    misses = write(tmp_path, "misses.txt", "kit sky130_fd_sc_hd__fa_1 ff: timing left out of the Liberty\n"
                                           "kit sky130_fd_sc_hd__inv_8 ff: timing left out of the Liberty\n")
    problems = pending.check(rows, misses)
    assert len(problems) == 1 and "timing:kit:sky130_fd_sc_hd__inv_8/ff" in problems[0]

    for garbled in ("timing:kit:sky130_fd_sc_hd__fa_1   no corner\n", "timing:kit:fa_1/ff/A   one too many\n"):
        rows.write_text(garbled)
        with pytest.raises(UsageError, match="one cell and one corner"):
            pending.timing_left_out(rows, kits.HD)
    with pytest.raises(UsageError, match="missing pending list"):
        pending.timing_left_out(tmp_path / "none", kits.HD)


def test_conditions_left_out(tmp_path):
    rows = write(tmp_path, "pending", "timing:when:sky130_fd_sc_hd__fa_1/ss/SUM/B   median 13.1%\n"
                                      "timing:kit:sky130_fd_sc_hd__fa_1/ff   median 28.6%\n"
                                      "timing:when:sky130_fd_sc_hdll__xor2_1/ss/X/A   median 11%\n")
    assert pending.conditions_left_out(rows, kits.HD) == {("sky130_fd_sc_hd__fa_1", "ss", "SUM", "B")}
    assert pending.conditions_left_out(rows, kits.HDLL) == {("sky130_fd_sc_hdll__xor2_1", "ss", "X", "A")}
    misses = write(tmp_path, "misses.txt", "when sky130_fd_sc_hd__fa_1 ss SUM B: conditional arcs left out of the Liberty\n"
                                           "when sky130_fd_sc_hd__fa_1 ss SUM A: conditional arcs left out of the Liberty\n"
                                           "when sky130_fd_sc_hd__fa_1 tt SUM B: conditional arcs left out of the Liberty\n")
    problems = pending.check(rows, misses)
    assert len(problems) == 2 and "timing:when:sky130_fd_sc_hd__fa_1/ss/SUM/A" in problems[0]
    assert "timing:when:sky130_fd_sc_hd__fa_1/tt/SUM/B" in problems[1]
    for garbled in ("timing:when:hd/ss   the kit's corner alone\n", "timing:when:sky130_fd_sc_hd__fa_1/ss/SUM   no related pin\n",
                    "timing:when:sky130_fd_sc_hd__fa_1/ss/SUM/B/C   one too many\n", "timing:when:sky130_fd_sc_hd__fa_1/ss/SUM/!B   not a pin\n"):
        with pytest.raises(UsageError, match="names one arc of a cell at a corner"):
            pending.conditions_left_out(write(tmp_path, "pending2", garbled), kits.HD)
    with pytest.raises(UsageError, match="nokit_inv_1 is a cell of no kit"):
        pending.conditions_left_out(write(tmp_path, "pending3", "timing:when:nokit_inv_1/ss/Y/A   no such kit\n"), kits.HD)
    with pytest.raises(UsageError, match="unknown corner 'fff'"):
        pending.conditions_left_out(write(tmp_path, "pending4", "timing:when:sky130_fd_sc_hdll__xor2_1/fff/X/A   typo\n"), kits.HD)


def test_timing_rows_of_another_kit_are_its_own(tmp_path):
    rows = write(tmp_path, "pending", "timing:kit:sky130_fd_sc_hd__fa_1/ff   median 28.6%\n"
                                      "timing:kit:sky130_fd_sc_hdll__xor2_1/ss   median 12%\n")
    assert pending.timing_left_out(rows, kits.HD) == {("sky130_fd_sc_hd__fa_1", "ff")}
    assert pending.timing_left_out(rows, kits.HDLL) == {("sky130_fd_sc_hdll__xor2_1", "ss")}
    for garbled, message in (("timing:kit:sky130_fd_sc_hd__fa_2/ff   typo\n", "cell of no kit"),
                             ("timing:kit:sky130_fd_sc_hdll__fa_1/ff   no twin\n", "cell of no kit"),
                             ("timing:kit:sky130_fd_sc_hdll__inv_8/fff   typo\n", "unknown corner")):
        rows.write_text(garbled)
        with pytest.raises(UsageError, match=message):
            pending.timing_left_out(rows, kits.HD)


def test_path_misses_are_keyed_by_kit_corner_and_kind(tmp_path):
    rows = write(tmp_path, "pending", "paths:non_unate:hdll/ff   no non-unate arc at ff\n")
    misses = write(tmp_path, "misses.txt", "paths hdll/ff non_unate: no stage\npaths sg13g2/ss sdf: u2/X rise: 1 ps became 2 ps\n"
                                           "paths hd/ff non_unate: no stage\n")
    assert [pending.miss_key(line) for line in misses.read_text().splitlines()] == [
        "paths:non_unate:hdll/ff", "paths:sdf:sg13g2/ss", "paths:non_unate:hd/ff"]
    other = write(tmp_path, "other.txt", "")
    problems = pending.check(rows, [other, misses])
    assert len(problems) == 2 and "paths:sdf:sg13g2/ss" in problems[0] and "paths:non_unate:hd/ff" in problems[1]


@pytest.mark.parametrize("line, message", [
    ("paths ff non_unate: no stage", "as paths SHORT/CORNER"),
    ("paths nokit/ff non_unate: no stage", "as paths SHORT/CORNER"),
    ("paths hd/ff/x stages: too few", "as paths SHORT/CORNER"),
    ("paths sg13g2/fff stages: too few", "unknown corner"),
], ids=["no-kit", "unknown-kit", "three-parts", "unknown-corner"])
def test_a_path_miss_without_its_kit_and_corner_fails(line, message):
    with pytest.raises(UsageError, match=message):
        pending.miss_key(line)
