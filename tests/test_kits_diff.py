"""The twin comparison of two kits at tt on made-up baselines and fragments."""

import dataclasses
import math
import re
import shutil

import pytest

from conftest import CASES
from ecglitchwatch import cli, kits, twins

HD, HDLL = kits.HD.name, kits.HDLL.name
XOR_A, XOR_B = f"{HD}__xor2_1", f"{HDLL}__xor2_1"
INV_B = f"{HDLL}__inv_8"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The made-up project of tests/cases/twins, with hd's fa_1 and both kits' xor2_1 and inv_8 as the kits' cells."""
    root = tmp_path / "project"
    shutil.copytree(CASES / "twins", root)
    monkeypatch.setitem(kits.KITS, HD, dataclasses.replace(kits.HD, cells=tuple(f"{HD}__{name}" for name in ("xor2_1", "fa_1", "inv_8"))))
    monkeypatch.setitem(kits.KITS, HDLL, dataclasses.replace(kits.HDLL, cells=(XOR_B, INV_B)))
    monkeypatch.chdir(root)
    return root


def set_qcrit(project, state, qcrit):
    """Set the Qcrit of one state row of hdll's made-up xor2_1."""
    path = project / "baselines" / "hdll" / f"{XOR_B}.txt"
    lines = path.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(f"tt X {state} ") and len(line.split()) == 16]
    assert len(hits) == 1
    words = lines[hits[0]].split()
    words[4] = f"{qcrit:.4f}"
    lines[hits[0]] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def compare(project):
    return twins.compare(kits.kit(HD), kits.kit(HDLL), project)


def shift_of(comparison, cell, state):
    return next(shift for shift in comparison.states.states if shift.cell == cell and shift.key[1] == state)


def test_qcrit_and_width_shift_by_hand(project):
    comparison = compare(project)
    state = shift_of(comparison, "xor2_1", "!A&!B")
    # 20.0 -> 21.0 fC is +1.0 fC, +1.0 / 20.0 = +5.00%
    assert (state.qcrit_a, state.qcrit_b, state.qcrit_shift) == (20.0, 21.0, 1.0)
    assert state.qcrit_pct == pytest.approx(5.0)
    assert state.tau_fit_shift == pytest.approx(0.3)

    # floor 21 * 2^(1/4) = 24.97 fC, so 22.6274 fC is left out
    assert [width.charge_fc for width in state.widths] == [26.9087, 32.0, 38.0546, 45.2548]
    at_32 = next(width for width in state.widths if width.charge_fc == 32.0)
    assert (at_32.width_a_ps, at_32.width_b_ps, at_32.shift_ps) == (14.0, 12.5, -1.5)
    # hd slope at 32 fC (20.000 - 8.000) ps / ln(38.0546 / 26.9087) = 34.6247 ps, times -ln(21 / 20) = -0.0487902
    assert at_32.explained_ps == pytest.approx(-12.0 / math.log(38.0546 / 26.9087) * math.log(21.0 / 20.0))
    assert at_32.explained_ps == pytest.approx(-1.6893, abs=1e-4)
    line = (project / "baselines" / "hdll" / f"{XOR_B}.txt").read_text().splitlines().index("tt X !A&!B 32.0000 12.500 0 -") + 1
    assert at_32.line == f"{project / 'baselines' / 'hdll' / XOR_B}.txt:{line}"

    text = twins.render(comparison, "made up")
    assert "\nkit hdll against kit hd, not gated\n" in text
    assert "\nxor2_1 X !A&!B low 20.0000 21.0000 +1.0000 +5.00 4 -2.000@38.0546 -1.549 +0.3000 fitted\n" in text
    assert f"\nstates at one kit only\nxor2_1 hd X A&B low 24.0000 fC ({project / 'baselines' / 'hd' / XOR_A}.txt:9)\n" in text


@pytest.mark.parametrize("first, second, greatest, least, largest", [
    (22.0, 10.5, "!A&!B", "!A&B", "!A&!B"),
    (18.5, 14.5, "!A&B", "!A&!B", "!A&B"),
    (21.5, 9.0, "!A&!B", "!A&B", "!A&B"),
    (17.0, 13.2, "!A&B", "!A&!B", "!A&!B"),
])
def test_greatest_least_and_largest_qcrit_shift_in_both_orders(project, first, second, greatest, least, largest):
    # from hd's 20 and 12 fC, with A&!B (+0.9 fC) and inv_8's +0.5 and -0.2 fC between them
    set_qcrit(project, "!A&!B", first)
    set_qcrit(project, "!A&B", second)
    states = compare(project).states
    assert states.greatest_shift().key == ("X", greatest)
    assert states.least_shift().key == ("X", least)
    assert states.largest_shift().key == ("X", largest)
    text = twins.render(compare(project), "made up")
    assert f"\ngreatest Qcrit shift: xor2_1 X {greatest}," in text and f"\nleast Qcrit shift: xor2_1 X {least}," in text


def test_a_cell_without_a_twin_is_reported_and_exits_0(project, capsys):
    assert cli.main(["diff", "--kits", HD, HDLL]) == 0
    text = capsys.readouterr().out
    assert f"\ncells without a twin\n{HD}__fa_1 of {HD}: no twin in {HDLL}\n" in text
    assert text.endswith("kits: 5 twin states at tt in hd and hdll, 15 widths compared, 1 states at one kit only, "
                         "1 cells without a twin (fa_1), not gated\n")

    assert cli.main(["diff", "--kits", HDLL, HD]) == 0
    text = capsys.readouterr().out
    assert "\nkit hd against kit hdll, not gated\n" in text
    assert f"\ncells without a twin\n{HD}__fa_1 of {HD}: no twin in {HDLL}\n" in text
    assert "\nxor2_1 X !A&!B low 21.0000 20.0000 -1.0000 -4.76 " in text


@pytest.mark.parametrize("folder, cell", [("hd", f"{HD}__inv_8"), ("hdll", INV_B)])
def test_a_missing_kit_baseline_fails_with_its_path(project, capsys, folder, cell):
    (project / "baselines" / folder / f"{cell}.txt").unlink()
    assert cli.main(["diff", "--kits", HD, HDLL]) == 2
    assert f"missing baseline {project / 'baselines' / folder / cell}.txt" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (('"(A&!B)|(!A&B)"', '"!(A&B)"'), f"{XOR_B} is no twin of {XOR_A}: output X is !\\(A&B\\) in .*{XOR_B}.lib"),
    (("pin (X)", "pin (Y)"), f"{XOR_B} is no twin of {XOR_A}: outputs Y in .*{XOR_B}.lib, X in "),
    (("(A&!B)|(!A&B)", "(A&!B)|(!A&"), f"{XOR_B}.lib: garbled function"),
])
def test_a_pair_whose_functions_differ_is_refused(project, capsys, change, message):
    path = project / "liberty" / "cells" / "hdll" / "tt" / f"{XOR_B}.lib"
    path.write_text(path.read_text().replace(*change))
    assert cli.main(["diff", "--kits", HD, HDLL]) == 2
    assert re.search(message, capsys.readouterr().err)


def test_a_missing_fragment_fails_with_its_path(project, capsys):
    (project / "liberty" / "cells" / "hdll" / "tt" / f"{INV_B}.lib").unlink()
    assert cli.main(["diff", "--kits", HD, HDLL]) == 2
    assert f"missing Liberty fragment {project / 'liberty' / 'cells' / 'hdll' / 'tt' / INV_B}.lib" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--kits", HD, "nokit"], f"unknown kit 'nokit' (known: {', '.join(kits.KITS)})"),
    (["--kits", "nokit", HDLL], f"unknown kit 'nokit' (known: {', '.join(kits.KITS)})"),
    (["--kits", HD, HD], f"kit {HD} can't be compared with itself"),
    (["--kits", HD, HDLL, "--corners", "tt", "ss"], "--kits goes with neither --corners nor --from-run"),
    (["--kits", HD, HDLL, "--from-run"], "--kits goes with neither --corners nor --from-run"),
])
def test_unknown_kit_and_refused_options_exit_2(project, capsys, arguments, message):
    assert cli.main(["diff", *arguments]) == 2
    assert message in capsys.readouterr().err
