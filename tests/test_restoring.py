"""Restoring transistors from the operating point, the length edit, and the study's verdicts and pick."""

import re
import subprocess
import tomllib

import pytest

from conftest import CASES
from ecglitchwatch import cells, cli, diff, files, kits, restoring, strike
from ecglitchwatch.bounds import Bounds
from ecglitchwatch.errors import RunError, UsageError

KIT = kits.HD
CORNER = KIT.corner("tt")
NETLIST = CASES / "restoring_cells.spice"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
PORTS = {"restoring_inv": ("A",), "restoring_nand2": ("A", "B"), "restoring_pullup": ("A",)}
VDD = 1.8


def case_cell(name):
    inputs = PORTS[name]
    return cells.Cell(name, (*inputs, *SUPPLIES, "Y"), inputs, ("Y",), SUPPLIES, 1.0)


def held_by(bench, name, state):
    found = restoring.transistors(NETLIST, name, KIT)
    level = bench.held_levels(state)["Y"]
    nets = sorted({net for transistor in found for net in (transistor.drain, transistor.gate, transistor.source)})
    volts = bench.node_voltages(state, nets)
    return level, [transistor.name for transistor in restoring.restoring(found, volts, "Y", KIT.rail(level), VDD, bench.cell.ports)]


def open_case(name, folder):
    return strike.Bench(case_cell(name), CORNER, KIT, folder, kits.header(KIT, CORNER), NETLIST)


def test_restoring_transistors_of_an_inverter_and_a_nand(tmp_path):
    # the nand's A PMOS has two fingers; with A low and B high, XNB is on but leads only to XNA, which is off
    expected = {
        "restoring_inv": {"!A": ("high", ["XP"]), "A": ("low", ["XN"])},
        "restoring_nand2": {"!A&!B": ("high", ["XPA1", "XPA2", "XPB"]), "!A&B": ("high", ["XPA1", "XPA2"]),
                            "A&!B": ("high", ["XPB"]), "A&B": ("low", ["XNA", "XNB"])},
    }
    for name, states in expected.items():
        with open_case(name, tmp_path / name) as bench:
            for when, answer in states.items():
                assert held_by(bench, name, cells.parse_when(when, PORTS[name])) == answer, (name, when)


def test_an_output_held_by_no_transistor_fails(tmp_path):
    with open_case("restoring_pullup", tmp_path / "pullup") as bench:
        with pytest.raises(RunError, match="no transistor conducts between Y and VPWR at the operating point"):
            held_by(bench, "restoring_pullup", {"A": 0})


def test_transistors_as_written():
    found = restoring.transistors(NETLIST, "restoring_nand2", KIT)
    assert [(t.name, t.kind, t.drain, t.gate, t.source, t.length_um) for t in found] == [
        ("XPA1", "pfet", "Y", "A", "VPWR", 0.15), ("XPA2", "pfet", "VPWR", "A", "Y", 0.15), ("XPB", "pfet", "Y", "B", "VPWR", 0.15),
        ("XNA", "nfet", "Y", "A", "mid", 0.15), ("XNB", "nfet", "mid", "B", "VGND", 0.15)]
    assert [t.name for t in restoring.transistors(NETLIST, "restoring_pullup", KIT)] == ["XN"]


@pytest.mark.parametrize("body, message", [
    ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65", "needs one l=, not 0"),
    ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 l=0.3", "needs one l=, not 2"),
    ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=short", "not a number"),
    ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=-0.15", "must be positive"),
    ("XN Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "needs drain, gate, source and body"),
    ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=0.65 l=0.15", "continuation lines"),
    ("Rpull Y VPWR 20k", "has no transistor"),
    ("XL Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15", "XL is not one of the kit's transistors"),
    ("XS Y A VGND VNB sky130_fd_pr__nfet_01v8 w = 0.65 l = 0.15", "XS is not one of the kit's transistors"),
    ("MN Y A VGND VNB nfet w=0.65 l=0.15", "MN is not one of the kit's transistors"),
])
def test_garbled_transistors_fail(tmp_path, body, message):
    netlist = files.write(tmp_path / "case.spice", f".subckt case A VGND VNB VPB VPWR Y\n{body}\n.ends\n")
    with pytest.raises(UsageError, match=message):
        restoring.transistors(netlist, "case", KIT)


def test_missing_subcircuit_or_end_fails(tmp_path):
    with pytest.raises(UsageError, match="has no subcircuit nokit_inv"):
        restoring.transistors(NETLIST, "nokit_inv", KIT)
    netlist = files.write(tmp_path / "case.spice", ".subckt case A VGND VNB VPB VPWR Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n")
    with pytest.raises(UsageError, match="has no .ends"):
        restoring.transistors(netlist, "case", KIT)


def test_rail_of_each_level():
    assert (KIT.rail("high"), KIT.rail("low")) == ("VPWR", "VGND")
    with pytest.raises(UsageError, match="has no rail for the level 'mid'"):
        KIT.rail("mid")


def transistor(name, kind, drain, gate, source):
    return restoring.Transistor(name, kind, drain, gate, source, 0.15)


def test_gate_drive_just_past_half_vdd():
    n = transistor("XN", "nfet", "Y", "G", "S")
    p = transistor("XP", "pfet", "Y", "G", "S")
    # the drive is taken against the lower end of an NMOS and the upper end of a PMOS, whichever is drain
    for drain, source in ((0.3, 0.5), (0.5, 0.3)):
        assert restoring.conducts(n, {"Y": drain, "G": 1.201, "S": source}, VDD)
        assert not restoring.conducts(n, {"Y": drain, "G": 1.199, "S": source}, VDD)
    for drain, source in ((1.2, 1.0), (1.0, 1.2)):
        assert restoring.conducts(p, {"Y": drain, "G": 0.299, "S": source}, VDD)
        assert not restoring.conducts(p, {"Y": drain, "G": 0.301, "S": source}, VDD)
    with pytest.raises(RunError, match="no operating-point voltage for net 'G' of XN"):
        restoring.conducts(n, {"Y": 0.0, "S": 0.0}, VDD)


def test_paths_through_stacks_fingers_and_ports():
    ports = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    found = [
        transistor("X1", "pfet", "Y", "A", "inner"), transistor("X2", "pfet", "inner", "A", "VPWR"),
        transistor("X3", "pfet", "VPWR", "A", "Y"), transistor("X4", "pfet", "Y", "A", "stub"),
        transistor("X5", "nfet", "Y", "B", "VGND"), transistor("X6", "pfet", "Y", "A", "B"),
        transistor("X7", "pfet", "inner", "VPWR", "VPWR"), transistor("X8", "pfet", "B", "A", "VPWR"),
    ]
    volts = {"A": 0.0, "B": 0.0, "Y": 1.8, "inner": 1.8, "stub": 1.8, "VPWR": 1.8, "VGND": 0.0}
    # X4 leads to a dead end, X6 and X8 reach VPWR only through the input B, X5 and X7 are off
    assert [t.name for t in restoring.restoring(found, volts, "Y", "VPWR", VDD, ports)] == ["X1", "X2", "X3"]
    with pytest.raises(RunError, match="no transistor conducts between Y and VGND"):
        restoring.restoring(found, volts, "Y", "VGND", VDD, ports)


def test_doubling_touches_only_the_named_lengths():
    text = NETLIST.read_text()
    doubled = restoring.scale_lengths(text, "restoring_nand2", ["XPA2", "XNB"], 2.0)
    changed = [(old, new) for old, new in zip(text.split("\n"), doubled.split("\n")) if old != new]
    assert changed == [("XPA2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "XPA2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3"),
                       ("XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3")]
    assert doubled.count("\n") == text.count("\n")

    # XN of the inverter has the same name as the pull-up's and stays as it is
    only = restoring.scale_lengths(text, "restoring_pullup", ["XN"], 2.0)
    assert only.count("l=0.3") == 1 and only.index("l=0.3") > text.index(".subckt restoring_pullup")


def test_doubling_a_missing_length_or_name_fails():
    with pytest.raises(UsageError, match="XN of case needs one l=, not 0"):
        restoring.scale_lengths(".subckt case A Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ends\n", "case", ["XN"], 2.0)
    with pytest.raises(UsageError, match="l= of transistor XN of case is not a number"):
        restoring.scale_lengths(".subckt case A Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=short\n.ends\n", "case", ["XN"], 2.0)
    with pytest.raises(UsageError, match="has no transistor XQ"):
        restoring.scale_lengths(NETLIST.read_text(), "restoring_inv", ["XP", "XQ"], 2.0)


def parsed_states(rows):
    return {"path": "made-up.txt", "states": {(corner, output, state): {"level": level, "qcrit_fC": qcrit, "line": number}
                                              for number, (corner, output, state, level, qcrit) in enumerate(rows, 1)}}


def test_least_state_in_both_orders():
    rows = [("tt", "Y", "!A&!B", "high", 9.0), ("tt", "Y", "!A&B", "high", 8.5), ("ss", "Y", "A&!B", "high", 7.0),
            ("tt", "Y", "A&!B", "high", 8.6), ("tt", "Y", "A&B", "low", 10.0)]
    assert restoring.least_states(parsed_states(rows)) == {("Y", "high"): ("!A&B", 8.5), ("Y", "low"): ("A&B", 10.0)}
    rows[1], rows[3] = ("tt", "Y", "!A&B", "high", 8.6), ("tt", "Y", "A&!B", "high", 8.5)
    assert restoring.least_states(parsed_states(rows))[("Y", "high")] == ("A&!B", 8.5)
    with pytest.raises(UsageError, match="has no state at ff"):
        restoring.least_states(parsed_states(rows), "ff")


def job_row(before, after, cell="sky130_fd_sc_hd__xor2_1"):
    return {"cell": cell, "output": "X", "level": "high", "state": "A&!B", "transistors": [["X0", "pfet", 0.15]],
            "qcrit_before_fc": before, "qcrit_after_fc": after, "runs": 20, "seconds": 5.0}


def test_shift_just_past_the_bound():
    for sign in (1, -1):
        at = restoring.judge(job_row(8.0, 8.0 + sign * 0.05), 8.0, 0.05)
        assert at["shift_fc"] == pytest.approx(sign * 0.05) and not at["beyond"]
        past = restoring.judge(job_row(8.0, 8.0 + sign * 0.0501), 8.0, 0.05)
        assert past["shift_fc"] == pytest.approx(sign * 0.0501) and past["beyond"]


def test_a_shift_counts_only_beyond_the_baseline_too():
    # past the bound from the fresh Qcrit but not from the baseline, and the other way round
    assert not restoring.judge(job_row(7.95, 8.01), 8.0, 0.05)["beyond"]
    assert not restoring.judge(job_row(8.04, 8.07), 8.0, 0.05)["beyond"]
    assert restoring.judge(job_row(8.04, 8.0901), 8.0, 0.05)["beyond"]


def test_a_fresh_qcrit_off_its_baseline_fails():
    assert restoring.judge(job_row(8.05, 7.0), 8.0, 0.05)["qcrit_baseline_fc"] == 8.0
    for before in (8.0501, 7.9499):
        with pytest.raises(RunError, match="past the charge bound"):
            restoring.judge(job_row(before, 7.0), 8.0, 0.05)


def test_pick_is_the_least_shift_beyond_the_bound_in_both_orders():
    rows = [restoring.judge(job_row(8.0, after, cell), 8.0, 0.05)
            for after, cell in ((7.5, "first"), (8.2, "second"), (8.03, "inside"), (7.0, "third"))]
    assert restoring.pick(rows)["cell"] == "second"
    assert restoring.pick(list(reversed(rows)))["cell"] == "second"
    rows[0] = restoring.judge(job_row(8.0, 7.85, "first"), 8.0, 0.05)
    assert restoring.pick(rows)["cell"] == "first" and restoring.pick(list(reversed(rows)))["cell"] == "first"
    assert restoring.pick([rows[2]]) is None


def test_patch_and_document_of_the_pick(tmp_path):
    project = tmp_path / "project"
    relative = KIT.extracted.format(cell="restoring_nand2")
    files.write(project / relative, NETLIST.read_text())
    row = restoring.judge({**job_row(8.0, 7.5, "restoring_nand2"), "output": "Y", "state": "A&!B",
                           "transistors": [["XPB", "pfet", 0.15]]}, 8.0, 0.05)
    bounds = Bounds(0.05, 0.1, 0.01, 0.02, "a made-up bound run", "bounds.toml")
    record = {"commit": "0000000", "jobs": 1, "workers": 1, "runs": 20, "seconds": 60.0, "job_seconds": 5.0}

    assert restoring.write(KIT, project, [row], bounds, record) == row
    patch = (project / restoring.PATCH).read_text()
    assert patch.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--batch", "-d", str(project), "-i", str(project / restoring.PATCH)], check=True, capture_output=True)
    assert (project / relative).read_text() == restoring.scale_lengths(NETLIST.read_text(), "restoring_nand2", ["XPB"], 2.0)

    document = (project / restoring.DOCUMENT).read_text()
    assert "| nand2 | Y | high | A&!B | XPB (PMOS) | 0.15 to 0.3 | 8.0000 | 8.0000 | 7.5000 | -0.5000 | -6.2 | yes |" \
        .replace("nand2", "restoring_nand2") in document
    assert "moves Qcrit least (-0.5000 fC, 10.0 times the bound)" in document


def test_a_study_without_bounds_or_netlists_fails(tmp_path):
    project = tmp_path / "project"
    with pytest.raises(UsageError, match="missing bounds"):
        restoring.run(KIT, project, tmp_path / "out", 1)

    source = CASES.parent.parent / "baselines" / "hd"
    for path in source.glob("*"):
        files.write(project / "baselines" / "hd" / path.name, path.read_text())
    with pytest.raises(RunError, match="the restoring-length study failed: .*missing extracted netlist"):
        restoring.run(KIT, project, tmp_path / "out", 2, progress=lambda line: None)


def test_the_command_fails_when_no_row_is_beyond_the_bound(tmp_path, monkeypatch, capsys):
    row = restoring.judge(job_row(8.0, 8.03), 8.0, 0.05)
    bounds = Bounds(0.05, 0.1, 0.01, 0.02, "a made-up bound run", "bounds.toml")
    record = {"commit": "0000000", "jobs": 1, "workers": 1, "runs": 20, "seconds": 60.0, "job_seconds": 5.0}
    monkeypatch.setattr(restoring, "run", lambda *arguments: ([row], bounds, record))
    monkeypatch.chdir(tmp_path)
    files.write(tmp_path / restoring.PATCH, "an older pick\n")

    assert cli.main(["study", "restoring-length", "--out", str(tmp_path / "build")]) == 1
    assert "no row moves Qcrit beyond the charge bound" in capsys.readouterr().err
    assert "No row moves Qcrit beyond the charge bound" in (tmp_path / restoring.DOCUMENT).read_text()
    assert not (tmp_path / restoring.PATCH).exists()


def test_the_fault_entry_plants_and_checks_the_committed_pick():
    # the check of the fault's entry must strike the cell and state that the study's patch changes
    project = CASES.parent.parent
    header = (project / restoring.PATCH).read_text()
    state = re.search(r"hold \w+ (?:high|low) in state (\S+),", header)[1]
    cell = re.search(r"extracted netlist of (\S+),", header)[1]
    entries = tomllib.loads((project / "signoff" / "hd.toml").read_text())["fault"]
    entry = next(entry for entry in entries if entry["name"] == restoring.FAULT)
    assert entry["patch"] == restoring.PATCH
    assert f"check --cell {cell} --corner {restoring.CORNER} --state '{state}'" in entry["command"]


class LevelBench:
    def __init__(self, level):
        self.level = level

    def held_levels(self, state):
        return {"Y": self.level}


def test_a_state_held_at_the_other_level_fails_the_study():
    restoring._held(LevelBench("high"), {"A": 0}, "Y", "high", "inv.spice")
    with pytest.raises(RunError, match="Y is held low in !A with inv.spice, where the baseline holds it high"):
        restoring._held(LevelBench("low"), {"A": 0}, "Y", "high", "inv.spice")


# SG13G2's transistors, lengths in SPICE numbers

FIXTURES = CASES.parent / "fixtures"
SG13G2 = kits.SG13G2
INVERTER = FIXTURES / "sg13g2_inv_8.spice"
AND_OR_INVERTER = FIXTURES / "sg13g2_a21oi_1.spice"


def test_sg13g2_transistors_as_extracted():
    found = restoring.transistors(INVERTER, "sg13g2_inv_8", SG13G2)
    assert [(t.name, t.kind, t.drain, t.gate, t.source) for t in found] == [
        ("X0", "nfet", "VSS", "A", "Y"), ("X1", "pfet", "VDD", "A", "Y"), ("X2", "nfet", "Y", "A", "VSS"), ("X3", "pfet", "Y", "A", "VDD")]
    found += restoring.transistors(AND_OR_INVERTER, "sg13g2_a21oi_1", SG13G2)
    assert len(found) == 10 and all(t.length_um == pytest.approx(0.13, abs=1e-12) for t in found)


def test_sg13g2_restoring_transistors_of_each_level():
    ports = cells.subckt_ports(AND_OR_INVERTER, "sg13g2_a21oi_1")
    found = restoring.transistors(AND_OR_INVERTER, "sg13g2_a21oi_1", SG13G2)
    # Y high with A1 high, A2 and B1 low: through X3 and X5, and X4 is off
    high = {"A1": 1.2, "A2": 0.0, "B1": 0.0, "Y": 1.2, "net1": 0.0, "net2": 1.2, "VDD": 1.2, "VSS": 0.0}
    assert [t.name for t in restoring.restoring(found, high, "Y", SG13G2.rail("high"), 1.2, ports)] == ["X3", "X5"]
    # Y low with A1 and A2 high, B1 low: the stack X1 and X2
    low = {"A1": 1.2, "A2": 1.2, "B1": 0.0, "Y": 0.0, "net1": 0.0, "net2": 0.0, "VDD": 1.2, "VSS": 0.0}
    assert [t.name for t in restoring.restoring(found, low, "Y", SG13G2.rail("low"), 1.2, ports)] == ["X1", "X2"]

    inverter = restoring.transistors(INVERTER, "sg13g2_inv_8", SG13G2)
    volts = {"A": 0.0, "Y": 1.2, "VDD": 1.2, "VSS": 0.0}
    assert [t.name for t in restoring.restoring(inverter, volts, "Y", "VDD", 1.2, ("Y", "A", "VDD", "VSS"))] == ["X1", "X3"]
    volts = {"A": 1.2, "Y": 0.0, "VDD": 1.2, "VSS": 0.0}
    assert [t.name for t in restoring.restoring(inverter, volts, "Y", "VSS", 1.2, ("Y", "A", "VDD", "VSS"))] == ["X0", "X2"]


def test_doubling_an_sg13g2_length_keeps_its_suffix():
    text = INVERTER.read_text()
    doubled = restoring.scale_lengths(text, "sg13g2_inv_8", ["X1"], 2.0)
    changed = [(old, new) for old, new in zip(text.split("\n"), doubled.split("\n")) if old != new]
    assert changed == [("X1 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2184p ps=1.51u w=1.12u l=0.13u pre_layout=0",
                        "X1 VDD A Y VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2184p ps=1.51u w=1.12u l=0.26u pre_layout=0")]
    assert doubled.count("\n") == text.count("\n")


def test_a_netlist_without_the_kits_devices_is_refused(tmp_path):
    with pytest.raises(UsageError, match=r"instance XP is not one of the kit's transistors \(sg13_lv_nmos, sg13_lv_pmos\)"):
        restoring.transistors(NETLIST, "restoring_inv", SG13G2)
    with pytest.raises(UsageError, match=r"instance X0 is not one of the kit's transistors \(sky130_fd_pr__nfet_01v8, "):
        restoring.transistors(INVERTER, "sg13g2_inv_8", KIT)
    netlist = files.write(tmp_path / "case.spice", ".subckt case Y A VDD VSS\nCw0 A Y 6.7146e-16\n.ends case\n")
    with pytest.raises(UsageError, match="case has no transistor of the models sg13_lv_nmos, sg13_lv_pmos"):
        restoring.transistors(netlist, "case", SG13G2)


@pytest.mark.parametrize("text, micrometres, number, suffix", [
    ("0.15", 0.15, 0.15, ""), ("0.13u", 0.13, 0.13, "u"), ("130n", 0.13, 130.0, "n"), ("0.13um", 0.13, 0.13, "um"),
    ("1e-1u", 0.1, 0.1, "u"),
])
def test_spice_lengths(text, micrometres, number, suffix):
    found = restoring.spice_length(text)
    assert found == (pytest.approx(micrometres, rel=1e-12), number, suffix)


@pytest.mark.parametrize("text", ["short", "0.13x", ""])
def test_a_length_that_is_no_spice_number_is_refused(text):
    with pytest.raises(ValueError):
        restoring.spice_length(text)


def test_a_scaled_length_keeps_its_suffix():
    assert [restoring.scaled_length(text, 2.0) for text in ("0.13u", "0.15", "130n", "0.13um")] == ["0.26u", "0.3", "260n", "0.26um"]
