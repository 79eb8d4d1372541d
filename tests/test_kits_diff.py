"""The twin comparison of two kits at tt on made-up baselines and fragments."""

import dataclasses
import itertools
import math
import re
import shutil

import pytest

from conftest import CASES
from ecglitchwatch import cli, kits, twins

HD, HDLL, SG13G2 = kits.HD.name, kits.HDLL.name, kits.SG13G2.name
XOR_A, XOR_B = f"{HD}__xor2_1", f"{HDLL}__xor2_1"
INV_B = f"{HDLL}__inv_8"
NAND_HD, NAND_SG13G2 = f"{HD}__nand3_4", "sg13g2_nand3_1"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """The made-up project of tests/cases/twins, with hd's fa_1 and both kits' xor2_1 and inv_8 as the kits' cells."""
    root = tmp_path / "project"
    shutil.copytree(CASES / "twins", root)
    monkeypatch.setitem(kits.KITS, HD, dataclasses.replace(kits.HD, cells=tuple(f"{HD}__{name}" for name in ("xor2_1", "fa_1", "inv_8"))))
    monkeypatch.setitem(kits.KITS, HDLL, dataclasses.replace(kits.HDLL, cells=(XOR_B, INV_B)))
    monkeypatch.chdir(root)
    return root


def set_qcrit(project, state, qcrit, path=None, output="X"):
    """Set the Qcrit of one state row of hdll's made-up xor2_1, or of the baseline at path."""
    path = path or project / "baselines" / "hdll" / f"{XOR_B}.txt"
    lines = path.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(f"tt {output} {state} ") and len(line.split()) == 16]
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


def test_twins_by_name_print_no_pair_by_function(project, capsys):
    twins_found, _ = twins.pair(kits.kit(HD), kits.kit(HDLL), project)
    assert [twin.matched for twin in twins_found] == ["name", "name"]
    assert [(twin.drive_a, twin.drive_b) for twin in twins_found] == [(None, None), (None, None)]
    assert cli.main(["diff", "--kits", HD, HDLL]) == 0
    assert "matched by function" not in capsys.readouterr().out


# hd against SG13G2, whose only three-input NAND is nand3_1

@pytest.fixture
def sg13g2_project(tmp_path, monkeypatch):
    """The made-up project of tests/cases/twins_sg13g2, with hd's fa_1, nand3_4 and xor2_1 and SG13G2's nand3_1, xor2_1 and inv_8."""
    root = tmp_path / "project"
    shutil.copytree(CASES / "twins_sg13g2", root)
    monkeypatch.setitem(kits.KITS, HD, dataclasses.replace(kits.HD, cells=tuple(f"{HD}__{name}" for name in ("fa_1", "nand3_4", "xor2_1"))))
    monkeypatch.setitem(kits.KITS, SG13G2, dataclasses.replace(kits.SG13G2, cells=tuple(f"sg13g2_{name}" for name in ("nand3_1", "xor2_1", "inv_8"))))
    monkeypatch.chdir(root)
    return root


def compare_sg13g2(project):
    return twins.compare(kits.kit(HD), kits.kit(SG13G2), project)


def fragment(project, kit, cell):
    return project / "liberty" / "cells" / kit.short / "tt" / f"{cell}.lib"


def test_nand3_4_and_nand3_1_pair_by_function_with_their_drives(sg13g2_project, capsys):
    found, alone = twins.pair(kits.kit(HD), kits.kit(SG13G2), sg13g2_project)
    assert [(twin.name, twin.cell_a, twin.cell_b, twin.matched, twin.drive_a, twin.drive_b) for twin in found] == [
        ("nand3_4/nand3_1", NAND_HD, NAND_SG13G2, "function", 4, 1),
        ("xor2_1", XOR_A, "sg13g2_xor2_1", "name", None, None),
    ]
    assert [(one.cell, one.kit) for one in alone] == [(f"{HD}__fa_1", HD), ("sg13g2_inv_8", SG13G2)]

    assert cli.main(["diff", "--kits", HD, SG13G2]) == 0
    text = capsys.readouterr().out
    assert ("\ncells without a twin\n"
            f"{HD}__fa_1 of {HD}: no twin in {SG13G2}\n"
            f"sg13g2_inv_8 of {SG13G2}: no twin in {HD}\n\n"
            f"nand3_4 of {HD} against nand3_1 of {SG13G2}: matched by function, drive 4 against 1\n\n") in text
    assert text.endswith("kits: 5 twin states at tt in hd and sg13g2, 13 widths compared, 0 states at one kit only, "
                         "2 cells without a twin (fa_1 inv_8), 1 twins matched by function, not gated\n")

    assert cli.main(["diff", "--kits", SG13G2, HD]) == 0
    text = capsys.readouterr().out
    assert f"\nnand3_1 of {SG13G2} against nand3_4 of {HD}: matched by function, drive 1 against 4\n" in text
    assert "\nnand3_1/nand3_4 Y A&B&C low 5.3000 21.2000 +15.9000 +300.00 " in text


def test_qcrit_and_width_shift_of_a_pair_by_function_by_hand(sg13g2_project):
    state = shift_of(compare_sg13g2(sg13g2_project), "nand3_4/nand3_1", "A&B&C")
    # 21.2 -> 5.3 fC is -15.9 fC, -15.9 / 21.2 = -75.00%
    assert (state.qcrit_a, state.qcrit_b, state.qcrit_shift) == (21.2, 5.3, -15.9)
    assert state.qcrit_pct == pytest.approx(-75.0)

    # floor 21.2 * 2^(1/4) = 25.21 fC, so 22.6274 fC is left out
    assert [width.charge_fc for width in state.widths] == [26.9087, 32.0, 38.0546]
    worst = state.widths[0]
    assert (worst.width_a_ps, worst.width_b_ps, worst.shift_ps) == (8.0, 36.0, 28.0)
    # hd slope at 26.9087 fC (13.000 - 3.000) ps / ln(32 / 22.6274) = 10 / (ln 2 / 2) ps, times -ln(5.3 / 21.2) = 2 ln 2, is +40 ps
    assert worst.explained_ps == pytest.approx(40.0, abs=1e-3)
    line = (sg13g2_project / "baselines" / "sg13g2" / f"{NAND_SG13G2}.txt").read_text().splitlines().index("tt Y A&B&C 26.9087 36.000 0 -") + 1
    assert worst.line == f"{sg13g2_project / 'baselines' / 'sg13g2' / NAND_SG13G2}.txt:{line}"

    text = twins.render(compare_sg13g2(sg13g2_project), "made up")
    assert "\nnand3_4/nand3_1 Y A&B&C low 21.2000 5.3000 -15.9000 -75.00 3 +28.000@26.9087 +40.000 - none\n" in text
    assert "\nleast Qcrit shift: nand3_4/nand3_1 Y A&B&C, 21.2000 -> 5.3000 fC, -15.9000 fC (-75.00%)\n" in text


@pytest.mark.parametrize("first, second, greatest, least", [
    (20.5, 3.0, "!A&B&C", "A&!B&C"),
    (2.9, 21.0, "A&!B&C", "!A&B&C"),
])
def test_greatest_and_least_qcrit_shift_of_a_pair_by_function_in_both_orders(sg13g2_project, first, second, greatest, least):
    # from hd's 19.2 and 19.5 fC, with A&B&C (-15.9 fC) and xor2_1's -12.4 and -7.6 fC between them
    path = sg13g2_project / "baselines" / "sg13g2" / f"{NAND_SG13G2}.txt"
    set_qcrit(sg13g2_project, "!A&B&C", first, path, "Y")
    set_qcrit(sg13g2_project, "A&!B&C", second, path, "Y")
    comparison = compare_sg13g2(sg13g2_project)
    assert comparison.states.greatest_shift().key == ("Y", greatest)
    assert comparison.states.least_shift().key == ("Y", least)
    text = twins.render(comparison, "made up")
    assert f"\ngreatest Qcrit shift: nand3_4/nand3_1 Y {greatest}," in text and f"\nleast Qcrit shift: nand3_4/nand3_1 Y {least}," in text


def test_a_cell_of_b_paired_by_name_is_not_taken_by_function(sg13g2_project, monkeypatch):
    # hd's inv_1 comes first and does what SG13G2's inv_8 does, but inv_8 has its namesake in hd
    monkeypatch.setitem(kits.KITS, HD, dataclasses.replace(kits.HD, cells=(f"{HD}__inv_1", f"{HD}__inv_8")))
    monkeypatch.setitem(kits.KITS, SG13G2, dataclasses.replace(kits.SG13G2, cells=("sg13g2_inv_8",)))
    text = fragment(sg13g2_project, kits.SG13G2, "sg13g2_inv_8").read_text()
    for cell in ("inv_1", "inv_8"):
        fragment(sg13g2_project, kits.HD, f"{HD}__{cell}").write_text(text.replace("sg13g2_inv_8", f"{HD}__{cell}"))
    found, alone = twins.pair(kits.kit(HD), kits.kit(SG13G2), sg13g2_project)
    assert [(twin.cell_a, twin.cell_b, twin.matched) for twin in found] == [(f"{HD}__inv_8", "sg13g2_inv_8", "name")]
    assert [one.cell for one in alone] == [f"{HD}__inv_1"]


@pytest.mark.parametrize("folder, cell", [("sg13g2", NAND_SG13G2), ("sg13g2", "sg13g2_xor2_1"), ("hd", NAND_HD)])
def test_a_missing_baseline_of_a_pair_with_sg13g2_fails_with_its_path(sg13g2_project, capsys, folder, cell):
    (sg13g2_project / "baselines" / folder / f"{cell}.txt").unlink()
    assert cli.main(["diff", "--kits", HD, SG13G2]) == 2
    assert f"missing baseline {sg13g2_project / 'baselines' / folder / cell}.txt" in capsys.readouterr().err


def test_a_missing_fragment_of_a_cell_tried_by_function_fails_with_its_path(sg13g2_project, capsys):
    # fa_1 is tried against nand3_1 and then inv_8, which no cell of hd has by name
    path = fragment(sg13g2_project, kits.SG13G2, "sg13g2_inv_8")
    path.unlink()
    assert cli.main(["diff", "--kits", HD, SG13G2]) == 2
    assert f"missing Liberty fragment {path}" in capsys.readouterr().err


@pytest.mark.parametrize("kit, cell, change, minterm", [
    (kits.SG13G2, NAND_SG13G2, ("!(A&B&C)", "!(A&B&C)&(A|B|C)"), (0, 0, 0)),
    (kits.HD, NAND_HD, ("!A|!B|!C", "(!A|!B|!C)&(A|!B|C)"), (0, 1, 0)),
])
def test_functions_one_minterm_apart_are_not_paired_by_function(sg13g2_project, capsys, kit, cell, change, minterm):
    path = fragment(sg13g2_project, kit, cell)
    path.write_text(path.read_text().replace(*change))
    levels = list(itertools.product((0, 1), repeat=3))
    before, after = (twins.truth_table(function, ["A", "B", "C"], path) for function in change)
    assert [levels[index] for index in range(len(levels)) if before[index] != after[index]] == [minterm]

    assert cli.main(["diff", "--kits", HD, SG13G2]) == 0
    text = capsys.readouterr().out
    assert ("\ncells without a twin\n"
            f"{HD}__fa_1 of {HD}: no twin in {SG13G2}\n"
            f"{NAND_HD} of {HD}: no twin in {SG13G2}\n"
            f"{NAND_SG13G2} of {SG13G2}: no twin in {HD}\n"
            f"sg13g2_inv_8 of {SG13G2}: no twin in {HD}\n\n") in text
    assert "matched by function" not in text and "\nnand3_4/nand3_1 " not in text
    assert text.endswith("kits: 2 twin states at tt in hd and sg13g2, 6 widths compared, 0 states at one kit only, "
                         "4 cells without a twin (fa_1 nand3_4 nand3_1 inv_8), not gated\n")


def receiver_lines(kit, size="1"):
    return f"# load_fF: 2\n# receiver: {kit}__inv_{size}\n# receiver_load_fF: 2"


def load_with(project, folder, cell, lines):
    path = project / "baselines" / folder / f"{cell}.txt"
    text = path.read_text()
    assert text.count("# load_fF: 5\n") == 1
    path.write_text(text.replace("# load_fF: 5", lines) if lines else text.replace("# load_fF: 5\n", ""))
    return path


@pytest.mark.parametrize("folder", ["hd", "hdll"])
def test_a_receiver_against_a_capacitor_exits_2_naming_both_loads(project, capsys, folder):
    kit = HD if folder == "hd" else HDLL
    load_with(project, folder, f"{kit}__inv_8", receiver_lines(kit))
    assert cli.main(["diff", "--kits", HD, HDLL]) == 2
    loads = {"hd": "a 5 fF capacitor", "hdll": "a 5 fF capacitor", folder: f"{kit}__inv_1 through 2 fF with 2 fF on its output"}
    assert (f"{HD}__inv_8 at tt: the baseline of hd is loaded by {loads['hd']} and that of hdll by {loads['hdll']}; loads must be equal "
            f"({project / 'baselines' / 'hd' / HD}__inv_8.txt, {project / 'baselines' / 'hdll' / INV_B}.txt)") in capsys.readouterr().err


def test_receivers_of_one_kind_in_both_kits_pass(project, capsys):
    for folder, kit, cells in (("hd", HD, (f"{HD}__inv_8", XOR_A)), ("hdll", HDLL, (INV_B, XOR_B))):
        for cell in cells:
            load_with(project, folder, cell, receiver_lines(kit))
    assert cli.main(["diff", "--kits", HD, HDLL]) == 0
    assert cli.main(["diff", "--kits", HDLL, HD]) == 0
    capsys.readouterr()

    # a receiver of another kind in one twin
    path = project / "baselines" / "hdll" / f"{XOR_B}.txt"
    path.write_text(path.read_text().replace(f"{HDLL}__inv_1", f"{HDLL}__inv_2"))
    assert cli.main(["diff", "--kits", HD, HDLL]) == 2
    assert (f"{XOR_A} at tt: the baseline of hd is loaded by {HD}__inv_1 through 2 fF with 2 fF on its output and that of hdll by "
            f"{HDLL}__inv_2 through 2 fF") in capsys.readouterr().err


@pytest.mark.parametrize("receiver_first", [True, False])
def test_twins_of_unlike_loads_exit_2_in_both_orders(project, capsys, receiver_first):
    # both kits' xor2_1 on receivers and both inv_8 on capacitors, or the other way round
    cells = ((XOR_A, XOR_B) if receiver_first else (f"{HD}__inv_8", INV_B))
    load_with(project, "hd", cells[0], receiver_lines(HD))
    load_with(project, "hdll", cells[1], receiver_lines(HDLL))
    assert cli.main(["diff", "--kits", HD, HDLL]) == 2
    loads = ("a 5 fF capacitor", f"{HD}__inv_1 through 2 fF with 2 fF on its output")[::1 if receiver_first else -1]
    assert (f"{HD}__inv_8 at tt: its baselines are loaded by {loads[0]} and those of {XOR_A} by {loads[1]}; loads must be equal"
            in capsys.readouterr().err)


@pytest.mark.parametrize("folder, cell", [("hd", XOR_A), ("hdll", INV_B)])
def test_a_kit_baseline_without_a_load_exits_2_naming_it(project, capsys, folder, cell):
    path = load_with(project, folder, cell, None)
    assert cli.main(["diff", "--kits", HD, HDLL]) == 2
    assert f"{path}: no load_fF condition in its header" in capsys.readouterr().err


@pytest.mark.parametrize("other", [HDLL, SG13G2])
def test_the_committed_kits_carry_one_load(monkeypatch, capsys, other):
    monkeypatch.chdir(CASES.parent.parent)
    assert cli.main(["diff", "--kits", HD, other]) == 0
    assert "not gated" in capsys.readouterr().out


def test_a_receiver_against_a_capacitor_with_sg13g2_exits_2(sg13g2_project, capsys):
    load_with(sg13g2_project, "sg13g2", "sg13g2_xor2_1", "# load_fF: 2\n# receiver: sg13g2_inv_1\n# receiver_load_fF: 2")
    assert cli.main(["diff", "--kits", HD, SG13G2]) == 2
    assert (f"{XOR_A} at tt: the baseline of hd is loaded by a 5 fF capacitor and that of sg13g2 by sg13g2_inv_1 through 2 fF "
            "with 2 fF on its output; loads must be equal") in capsys.readouterr().err
    for cell in (NAND_HD, XOR_A):
        load_with(sg13g2_project, "hd", cell, receiver_lines(HD))
    load_with(sg13g2_project, "sg13g2", NAND_SG13G2, "# load_fF: 2\n# receiver: sg13g2_inv_1\n# receiver_load_fF: 2")
    assert cli.main(["diff", "--kits", HD, SG13G2]) == 0
