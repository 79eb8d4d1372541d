"""The corner comparison on made-up baselines and on the committed ones."""

import re
import shutil

import pytest

from conftest import CASES, TESTS
from ecglitchwatch import baseline, corners
from ecglitchwatch.errors import UsageError

XOR = "sky130_fd_sc_hd__xor2_1"
INV = "sky130_fd_sc_hd__inv_8"
COMMITTED = TESTS.parent / "baselines" / "hd"


def copy(tmp_path, *changes, source="corners_xor2.txt", name=f"{XOR}.txt"):
    """The made-up baseline with each (old line start, new line) change applied, written under tmp_path."""
    lines = (CASES / source).read_text().splitlines()
    for start, replacement in changes:
        hits = [index for index, line in enumerate(lines) if line.startswith(start)]
        assert len(hits) == 1, start
        lines[hits[0]] = replacement
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def qcrit_change(corner, state, qcrit):
    """A change that sets the Qcrit of one state row of the made-up xor2."""
    start = f"{corner} X {state} "
    found = [line for line in (CASES / "corners_xor2.txt").read_text().splitlines()
             if line.startswith(start) and len(line.split()) == len(baseline.STATE_COLUMNS)]
    words = found[0].split()
    words[4] = f"{qcrit:.4f}"
    return start + words[3], " ".join(words)


def run(tmp_path, *changes, corner_a="tt", corner_b="ss"):
    return corners.compare({XOR: baseline.parse(copy(tmp_path, *changes))}, corner_a, corner_b)


def shift_of(comparison, state):
    return next(shift for shift in comparison.states if shift.key == ("X", state))


def test_qcrit_shift_percent_and_tau_by_hand(tmp_path):
    comparison = run(tmp_path)
    assert [shift.key[1] for shift in comparison.states] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    first = shift_of(comparison, "!A&!B")
    assert (first.qcrit_a, first.qcrit_b, first.qcrit_shift) == (20.0, 18.0, -2.0)
    # 20.0 -> 18.0 fC is -2.0 / 20.0 = -10.00%
    assert first.qcrit_pct == pytest.approx(-10.0)
    # 12.0 -> 11.0 fC is -1.0 / 12.0 = -8.33%
    assert shift_of(comparison, "!A&B").qcrit_pct == pytest.approx(-8.3333, abs=1e-4)

    # tau_fit 5.8 -> 6.0 ps, and none where either corner has no fit
    assert first.tau_fit_shift == pytest.approx(0.2)
    assert shift_of(comparison, "A&!B").tau_fit_shift is None
    assert shift_of(comparison, "A&B").tau_fit_shift is None

    text = corners.render(comparison, "made up")
    assert f"{XOR} X !A&!B low 20.0000 18.0000 -2.0000 -10.00 3 +4.000@26.9087 +2.736 +0.2000 fitted" in text
    assert "states at one corner only: none" in text
    assert text.endswith("corners: 4 states at both tt and ss, 12 widths compared, 0 states at one corner only, not gated\n")


def test_explained_width_shift_by_hand(tmp_path):
    widths = shift_of(run(tmp_path), "!A&!B").widths
    at_32 = next(width for width in widths if width.charge_fc == 32.0)
    assert (at_32.width_a_ps, at_32.width_b_ps, at_32.shift_ps) == (14.0, 17.5, 3.5)
    # tt slope at 32 fC from its neighbours (20.000 - 8.000) ps / ln(38.0546 / 26.9087) = 12 / 0.346574 = 34.6247 ps
    # Qcrit 20 -> 18 fC gives -34.6247 * ln(18 / 20) = 34.6247 * 0.105361 = +3.6481 ps
    assert at_32.explained_ps == pytest.approx(3.6481, abs=1e-4)


def test_grid_charge_in_one_table_only_is_not_compared(tmp_path):
    comparison = run(tmp_path)
    # floor 20 * 2^(1/4) = 23.78 fC, 45.2548 fC only at tt and 53.8174 fC only at ss
    assert [width.charge_fc for width in shift_of(comparison, "!A&!B").widths] == [26.9087, 32.0, 38.0546]
    # floor 12 * 2^(1/4) = 14.27 fC, 19.0273 fC held out of the ss table
    assert [width.charge_fc for width in shift_of(comparison, "!A&B").widths] == [16.0, 22.6274, 26.9087]


@pytest.mark.parametrize("first, second, greatest, least, largest", [
    (21.0, 9.5, "!A&!B", "!A&B", "!A&B"),
    (17.5, 13.0, "!A&B", "!A&!B", "!A&!B"),
    (23.0, 10.0, "!A&!B", "!A&B", "!A&!B"),
    (18.0, 15.0, "!A&B", "!A&!B", "!A&B"),
])
def test_greatest_least_and_largest_qcrit_shift_in_both_orders(tmp_path, first, second, greatest, least, largest):
    # +1.0 and -2.5 fC or +3.0 and -2.0 fC either way round, from tt 20 and 12 fC, with A&!B (-1.2 fC) and A&B (-0.6 fC) between them
    comparison = run(tmp_path, qcrit_change("ss", "!A&!B", first), qcrit_change("ss", "!A&B", second))
    assert comparison.greatest_shift().key == ("X", greatest)
    assert comparison.least_shift().key == ("X", least)
    assert comparison.largest_shift().key == ("X", largest)
    text = corners.render(comparison, "made up")
    assert f"greatest Qcrit shift: {XOR} X {greatest}," in text and f"largest Qcrit shift: {XOR} X {largest}," in text


@pytest.mark.parametrize("first, second, worst, shift", [
    ("12.000", "12.500", ("!A&!B", 26.9087), 4.0),
    ("11.000", "14.500", ("!A&B", 16.0), 4.5),
    ("11.000", "4.500", ("!A&B", 16.0), -5.5),
    ("2.000", "12.500", ("!A&!B", 26.9087), -6.0),
])
def test_worst_width_shift_in_both_orders(tmp_path, first, second, worst, shift):
    comparison = run(tmp_path, ("ss X !A&!B 26.9087 ", f"ss X !A&!B 26.9087 {first} 0 -"),
                     ("ss X !A&B 16.0000 ", f"ss X !A&B 16.0000 {second} 0 -"))
    widest = comparison.worst_width()
    assert (widest.key[1], widest.charge_fc, widest.shift_ps) == (*worst, shift)


@pytest.mark.parametrize("high_tt, high_ss, low_tt, low_ss, expected", [
    (12.0, 11.0, 24.0, 23.4, ("!A&B", "!A&B", "!A&!B", "!A&!B")),
    (16.0, 14.0, 19.0, 17.0, ("A&!B", "A&!B", "A&B", "A&B")),
    (16.0, 11.0, 24.0, 17.0, ("A&!B", "!A&B", "!A&!B", "A&B")),
])
def test_least_qcrit_state_per_output_and_level_in_both_orders(tmp_path, high_tt, high_ss, low_tt, low_ss, expected):
    # the other high state holds 15.0 fC at tt and 13.8 fC at ss, the other low state 20.0 and 18.0 fC
    comparison = run(tmp_path, qcrit_change("tt", "!A&B", high_tt), qcrit_change("ss", "!A&B", high_ss),
                     qcrit_change("tt", "A&B", low_tt), qcrit_change("ss", "A&B", low_ss))
    found = tuple(comparison.least[(XOR, "X", level, corner)].state for level in ("high", "low") for corner in ("tt", "ss"))
    assert found == expected
    high = comparison.least[(XOR, "X", "high", "tt")]
    assert high.qcrit == (high_tt if expected[0] == "!A&B" else 15.0)

    low_tt, low_ss = (comparison.least[(XOR, "X", "low", corner)] for corner in ("tt", "ss"))
    moved = "same" if low_tt.state == low_ss.state else "moved"
    text = corners.render(comparison, "made up")
    assert f"\n{XOR} X low {low_tt.state} {low_tt.qcrit:.4f} {low_ss.state} {low_ss.qcrit:.4f} {moved}\n" in text


def test_state_at_one_corner_only_is_listed_apart(tmp_path):
    # ff has no A&B row
    comparison = run(tmp_path, corner_a="tt", corner_b="ff")
    assert [shift.key[1] for shift in comparison.states] == ["!A&!B", "!A&B", "A&!B"]
    assert [(one.corner, one.key, one.qcrit) for one in comparison.one_sided] == [("tt", ("X", "A&B"), 24.0)]
    assert comparison.one_sided[0].line.endswith(f"{XOR}.txt:10")

    swapped = run(tmp_path, corner_a="ff", corner_b="tt")
    assert [(one.corner, one.key) for one in swapped.one_sided] == [("tt", ("X", "A&B"))]
    text = corners.render(swapped, "made up")
    assert f"states at one corner only\n{XOR} tt X A&B low 24.0000 fC (" in text
    assert "1 states at one corner only" in text


def test_level_change_is_shown_and_not_gated(tmp_path):
    start, line = qcrit_change("ss", "A&B", 23.4)
    comparison = run(tmp_path, (start, line.replace(" low ", " high ")))
    assert (shift_of(comparison, "A&B").level_a, shift_of(comparison, "A&B").level_b) == ("low", "high")
    text = corners.render(comparison, "made up")
    assert f"\n{XOR} X A&B low->high 24.0000 23.4000 " in text
    assert text.endswith(", 1 held at another level, not gated\n")


def test_unknown_corner_and_missing_corner(tmp_path):
    both = {XOR: baseline.parse(CASES / "corners_xor2.txt"), INV: baseline.parse(CASES / "corners_inv.txt")}
    with pytest.raises(UsageError, match=r"unknown corner sf, the baselines hold tt ss ff"):
        corners.compare(both, "tt", "sf")
    with pytest.raises(UsageError, match=r"unknown corner fs,"):
        corners.compare(both, "fs", "tt")
    with pytest.raises(UsageError, match=rf"corners_inv.txt: {INV} has no states at corner ff"):
        corners.compare(both, "tt", "ff")
    with pytest.raises(UsageError, match=r"corner tt can't be compared with itself"):
        corners.compare(both, "tt", "tt")
    with pytest.raises(UsageError, match=r"no baselines to compare"):
        corners.compare({}, "tt", "ss")
    assert len(corners.compare(both, "tt", "ss").states) == 6


def test_garbled_or_missing_baseline_fails_with_file_and_line(tmp_path):
    copy(tmp_path, ("ss X !A&B 16.0000 ", "ss X !A&B 16.0000 l2.500 0 -"))
    number = (tmp_path / f"{XOR}.txt").read_text().splitlines().index("ss X !A&B 16.0000 l2.500 0 -") + 1
    with pytest.raises(UsageError, match=rf"{XOR}.txt:{number}: column width_ps is not a number"):
        corners.compare(corners.load(tmp_path, [XOR]), "tt", "ss")

    copy(tmp_path, qcrit_change("tt", "A&!B", 0.0))
    with pytest.raises(UsageError, match=rf"{XOR}.txt:9: Qcrit 0.0 of tt X A&!B is not above 0 fC"):
        corners.compare(corners.load(tmp_path, [XOR]), "tt", "ss")

    shutil.copy(CASES / "corners_xor2.txt", tmp_path / f"{XOR}.txt")
    with pytest.raises(UsageError, match=rf"missing baseline .*{INV}.txt"):
        corners.load(tmp_path, [XOR, INV])
    with pytest.raises(UsageError, match=r"no cells to compare"):
        corners.load(tmp_path, [])


def test_inv_8_tt_against_ss_on_the_committed_baseline():
    comparison = corners.compare(corners.load(COMMITTED, [INV]), "tt", "ss")
    state = next(shift for shift in comparison.states if shift.key == ("Y", "!A"))
    # 24.6772 -> 20.3205 fC is -4.3567 fC, -4.3567 / 24.6772 = -17.655%
    assert (state.qcrit_a, state.qcrit_b, state.qcrit_shift) == (24.6772, 20.3205, -4.3567)
    assert state.qcrit_pct == pytest.approx(-17.6548, abs=1e-4)
    assert comparison.least[(INV, "Y", "high", "ss")].state == "!A"


def test_render_on_every_committed_baseline():
    cells = sorted(path.stem for path in COMMITTED.glob("*.txt"))
    assert len(cells) == 6
    parsed = corners.load(COMMITTED, cells)
    comparison = corners.compare(parsed, "tt", "ss")
    held = sum(1 for one in parsed.values() for key in one["states"] if key[0] == "tt")
    assert len(comparison.states) == held and comparison.widths()

    text = corners.render(comparison, "ecglitchwatch corners: baselines/hd, ss against tt")
    for cell in cells:
        assert f"\n{cell} " in text
    for histogram in ("Qcrit shift (fC)", "Qcrit shift (%)", "width shift (ps)", "tau_fit shift (ps)"):
        assert f"\n{histogram}, " in text
    assert "bound" not in text
    assert text.endswith(f"corners: {held} states at both tt and ss, {len(comparison.widths())} widths compared, "
                         f"0 states at one corner only, not gated\n")


def test_the_command_exits_0_and_fails_only_on_a_missing_or_garbled_input(tmp_path, monkeypatch, capsys):
    from ecglitchwatch import cli

    assert cli.main(["diff", "--corners", "tt", "ff", "--baselines", str(COMMITTED)]) == 0
    assert "ecglitchwatch diff --corners: " in capsys.readouterr().out
    assert cli.main(["diff", "--corners", "tt", "sf", "--baselines", str(COMMITTED)]) == 2
    assert "unknown corner 'sf'" in capsys.readouterr().err

    folder = tmp_path / "baselines"
    shutil.copytree(COMMITTED, folder)
    (folder / f"{XOR}.txt").unlink()
    assert cli.main(["diff", "--corners", "tt", "ss", "--baselines", str(folder)]) == 2
    assert f"missing baseline {folder / XOR}.txt" in capsys.readouterr().err

    assert cli.main(["diff", "--corners", "tt", "ss", "--from-run", "--out", str(tmp_path / "none")]) == 2
    assert "missing run record" in capsys.readouterr().err
    assert cli.main(["diff", "--from-run", "--out", str(tmp_path / "none")]) == 2
    assert "--from-run goes with --corners" in capsys.readouterr().err


def test_the_command_reads_a_run_that_holds_both_corners(tmp_path, capsys):
    from ecglitchwatch import cli

    out = tmp_path / "build"
    (out / "baselines" / "hd").mkdir(parents=True)
    shutil.copy(COMMITTED / f"{INV}.txt", out / "baselines" / "hd" / f"{INV}.txt")
    cli.record_run(out, [INV], ["tt", "ss"], None, "done")
    assert cli.main(["diff", "--corners", "tt", "ss", "--from-run", "--out", str(out)]) == 0
    assert f"{INV} Y !A high 24.6772 20.3205 -4.3567" in capsys.readouterr().out
    assert cli.main(["diff", "--corners", "tt", "ff", "--from-run", "--out", str(out)]) == 2
    assert "has no corner ff (it ran tt, ss)" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("tt X !A&B 1 ", "tt X !A&B 1 22.6274 26.9087 2.000000e-02 6.2000 2"), "9 columns where \\[segments\\] has 10"),
    (("tt X !A&B 1 ", "tt X !A&B 1 22.6274 26.9087 2.000000e-02 6.2000 2 0.5000 x"), "11 columns where \\[segments\\] has 10"),
    (("tt X !A&!B 1 ", "tt Y !A&!B 1 32.0000 45.2548 1.000000e-01 5.8000 3 0.5000"), "\\[segments\\] rows of tt Y !A&!B, which \\[states\\] does not have"),
    (("tt X !A&B 1 ", "tt X !A&B 2 22.6274 26.9087 2.000000e-02 6.2000 2 0.5000"), "segment '2' of tt X !A&B where segment 1 belongs"),
    (("tt X !A&B 1 ", "tt X !A&B 1 22.6274 26.9087 garbled 6.2000 2 0.5000"), "column k_fC is not a number"),
    (("tt X !A&B 1 ", "tt X !A&B 1 22.6274 26.9087 2.000000e-02 6.2000 2.5 0.5000"), "column points is not a whole number"),
    (("tt X !A&B 1 ", "tt X !A&B 1 26.9087 22.6274 2.000000e-02 6.2000 2 0.5000"), "segment 1 of tt X !A&B must start where"),
    (("tt X !A&B 1 ", "tt X !A&B 1 22.6274 24.6754 2.000000e-02 6.2000 2 0.5000\n"
                      "tt X !A&B 2 25.0000 26.9087 3.000000e-02 9.0000 2 0.5000"), "segment 2 of tt X !A&B must start where"),
])
def test_a_broken_segment_row_exits_2_with_its_file_and_line(tmp_path, capsys, change, message):
    from ecglitchwatch import cli

    out = tmp_path / "build"
    (out / "baselines" / "hd").mkdir(parents=True)
    path = copy(out / "baselines" / "hd", change)
    cli.record_run(out, [XOR], ["tt", "ss"], None, "done")
    number = next(index for index, line in enumerate(path.read_text().splitlines(), 1)
                  if line.startswith(change[1].split("\n")[-1][:12]))
    assert cli.main(["diff", "--corners", "tt", "ss", "--from-run", "--out", str(out)]) == 2
    told = capsys.readouterr().err
    assert f"{path}:{number}: " in told and re.search(message, told), told


RECEIVER_LINES = "# load_fF: 2\n# receiver: sky130_fd_sc_hd__inv_1\n# receiver_load_fF: 2"
CAPACITOR = "a 5 fF capacitor"
RECEIVER = "sky130_fd_sc_hd__inv_1 through 2 fF with 2 fF on its output"


def loaded(folder, cell, lines):
    """Put lines in place of the load condition of a cell's baseline under folder."""
    path = folder / f"{cell}.txt"
    text = path.read_text()
    assert text.count("# load_fF: 5\n") == 1
    path.write_text(text.replace("# load_fF: 5", lines) if lines else text.replace("# load_fF: 5\n", ""))
    return path


@pytest.mark.parametrize("receivers, first, second", [
    (["sky130_fd_sc_hd__a21oi_1"], RECEIVER, CAPACITOR),
    (["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__mux2_2", "sky130_fd_sc_hd__nand3_4"],
     RECEIVER, CAPACITOR),
    (["sky130_fd_sc_hd__fa_1"], CAPACITOR, RECEIVER),
])
def test_a_receiver_against_a_capacitor_exits_2_naming_both(tmp_path, capsys, receivers, first, second):
    from ecglitchwatch import cli

    folder = tmp_path / "baselines"
    shutil.copytree(COMMITTED, folder)
    for cell in receivers:
        loaded(folder, cell, RECEIVER_LINES)
    assert cli.main(["diff", "--corners", "tt", "ss", "--baselines", str(folder)]) == 2
    told = capsys.readouterr().err
    assert f"the baseline of sky130_fd_sc_hd__a21oi_1 is loaded by {first} and that of " in told
    assert f" by {second}; loads must be equal ({folder / 'sky130_fd_sc_hd__a21oi_1.txt'}, " in told

    for cell in sorted(path.stem for path in COMMITTED.glob("*.txt")):
        if cell not in receivers:
            loaded(folder, cell, RECEIVER_LINES)
    assert cli.main(["diff", "--corners", "tt", "ss", "--baselines", str(folder)]) == 0


def test_both_orders_of_a_mixed_pair_fail_in_a_made_up_comparison(tmp_path):
    for receiver, other in ((XOR, INV), (INV, XOR)):
        shutil.copy(CASES / "corners_xor2.txt", tmp_path / f"{XOR}.txt")
        shutil.copy(CASES / "corners_inv.txt", tmp_path / f"{INV}.txt")
        loaded(tmp_path, receiver, RECEIVER_LINES)
        with pytest.raises(UsageError) as caught:
            corners.compare(corners.load(tmp_path, [XOR, INV]), "tt", "ss")
        loads = {receiver: RECEIVER, other: CAPACITOR}
        assert str(caught.value).startswith(f"the baseline of {XOR} is loaded by {loads[XOR]} and that of {INV} by {loads[INV]}; "
                                            "loads must be equal")


@pytest.mark.parametrize("lines, message", [
    ("", "no load_fF condition in its header, so its load can't be compared"),
    ("# load_fF: 2\n# receiver: sky130_fd_sc_hd__inv_1", "a receiver's baseline records both receiver and receiver_load_fF"),
    ("# load_fF: 5x", "condition load_fF must be a capacitance in fF, not '5x'"),
    ("# load_fF: 2\n# receiver: sky130_fd_sc_hd__inv_1\n# receiver_load_fF: -2", "condition receiver_load_fF must be a capacitance"),
])
def test_a_baseline_without_a_sound_load_fails_with_its_file(tmp_path, capsys, lines, message):
    from ecglitchwatch import cli

    folder = tmp_path / "baselines"
    shutil.copytree(COMMITTED, folder)
    path = loaded(folder, INV, lines)
    assert cli.main(["diff", "--corners", "tt", "ss", "--baselines", str(folder)]) == 2
    assert f"{path}: {message}" in capsys.readouterr().err


def test_the_run_check_compares_the_loads_of_its_cells(tmp_path, capsys):
    from ecglitchwatch import cli

    out = tmp_path / "build"
    folder = out / "baselines" / "hd"
    folder.mkdir(parents=True)
    for cell in (INV, XOR):
        shutil.copy(COMMITTED / f"{cell}.txt", folder / f"{cell}.txt")
    cli.record_run(out, [INV, XOR], ["tt", "ss"], None, "done")
    assert cli.main(["diff", "--corners", "tt", "ss", "--from-run", "--out", str(out)]) == 0
    capsys.readouterr()
    loaded(folder, XOR, RECEIVER_LINES)
    assert cli.main(["diff", "--corners", "tt", "ss", "--from-run", "--out", str(out)]) == 2
    assert (f"the baseline of {INV} is loaded by {CAPACITOR} and that of {XOR} by {RECEIVER}; loads must be equal"
            in capsys.readouterr().err)
