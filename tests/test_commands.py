"""The characterise and check commands around their runs: the run record, the baselines they write and refuse to write."""

import copy
import json
from argparse import Namespace

import pytest

from conftest import CASES
from ecglitchwatch import baseline, characterise, cli, files, kits
from ecglitchwatch.errors import RunError, UsageError

CELL = "sky130_fd_sc_hd__inv_8"
RESULT = json.loads((CASES / "result_inv_8_tt.json").read_text())
BOUNDS = "charge_bound_fC = 0.05\nwidth_bound_ps = 0.3\nqcrit_spread_fC = 0.02\nwidth_spread_ps = 0.15\nrun = \"made up\"\n"


def every_corner():
    found = []
    for corner in kits.HD.corners:
        result = copy.deepcopy(RESULT)
        result.update(corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp)
        found.append(result)
    return found


def project_with_baseline(tmp_path):
    project = tmp_path / "project"
    files.write(project / "baselines" / "hd" / f"{CELL}.txt", baseline.render(CELL, every_corner()))
    files.write(project / "baselines" / "hd" / "bounds.toml", BOUNDS)
    files.write(project / "signoff" / "pending", "plan:power   no leakage yet\n")
    return project


def arguments(out, **extra):
    return Namespace(kit=kits.HD.name, cells=[CELL], corners=["tt", "ss", "ff"], jobs=1, out=str(out), update_baselines=True, option=[], step_ps=None, alone=False, **extra)


def test_a_failed_job_leaves_the_committed_baselines_untouched(tmp_path, monkeypatch, capsys):
    project = project_with_baseline(tmp_path)
    before = (project / "baselines" / "hd" / f"{CELL}.txt").read_bytes()
    failure = RunError("inv_8 ss Y #1: ngspice: Timestep too small")
    monkeypatch.setattr(characterise, "run_all", lambda *arguments, **keywords: (every_corner()[:1], [(CELL, "ss", failure)]))

    assert cli._characterise(kits.HD, arguments(project / "build"), project) == 3
    assert (project / "baselines" / "hd" / f"{CELL}.txt").read_bytes() == before
    assert not (project / "build" / "baselines").exists()
    assert "committed baselines were left as they were" in capsys.readouterr().err
    record = json.loads((project / "build" / "run.json").read_text())
    assert record["status"] == "failed" and "Timestep too small" in record["failures"][0]
    assert cli.main(["diff", "--out", str(project / "build"), "--baselines", str(project / "baselines" / "hd")]) == 3


def test_a_finished_run_rewrites_and_diffs(tmp_path, monkeypatch):
    project = project_with_baseline(tmp_path)
    moved = every_corner()
    moved[1]["states"][0]["qcrit_fc"] += 0.06
    monkeypatch.setattr(characterise, "run_all", lambda *arguments, **keywords: (moved, []))
    monkeypatch.setattr(cli, "merge", lambda *arguments, **keywords: None)

    options = arguments(project / "build")
    options.update_baselines = False
    assert cli._characterise(kits.HD, options, project) == 0
    record = json.loads((project / "build" / "run.json").read_text())
    assert record["status"] == "done"
    # the strikes of every corner's result, three copies of one with 91 strikes over 2 output-states
    assert record["counters"]["total"]["strikes"] == 3 * 91 and record["counters"]["total"]["output_states"] == 6
    assert [(entry["corner"], entry["repeated"], entry["reruns"]) for entry in record["counters"]["cells"]] == [("tt", 0, 0), ("ss", 0, 0), ("ff", 0, 0)]
    assert "| inv_8 | ss | 2 | 91 | 0 | 0 | 49.7 | 0.546 | 24.84 |" in (project / "build" / "reports" / "characterise.md").read_text()
    assert cli.run_diff(project / "build", project / "baselines" / "hd", lambda text, end="": None) == 1

    assert cli._characterise(kits.HD, arguments(project / "build"), project) == 0
    assert cli.run_diff(project / "build", project / "baselines" / "hd", lambda text, end="": None) == 0


def test_check_runs_the_chosen_states_and_diffs(tmp_path, monkeypatch, capsys):
    project = project_with_baseline(tmp_path)
    asked = {}

    def fake_run(kit_name, cells, corners, project_folder, run_root, workers, options=None, chosen=None, setup=None):
        asked.update(cells=cells, corners=corners, chosen=chosen)
        result = copy.deepcopy(RESULT)
        result["states"] = [state for state in result["states"] if state["when"] == "A"]
        result["states"][0]["qcrit_fc"] -= 0.0501
        return [result], []

    monkeypatch.setattr(characterise, "run_all", fake_run)
    check = Namespace(kit=kits.HD.name, cell=CELL, corner="tt", state=["A"], jobs=1, option=[], step_ps=None, out=str(project / "check"),
                      baselines=str(project / "baselines" / "hd"))
    assert cli._check(kits.HD, check, project) == 1
    assert asked == {"cells": [CELL], "corners": ["tt"], "chosen": ["A"]}
    printed = capsys.readouterr().out
    assert "at tt in A" in printed and "sky130_fd_sc_hd__inv_8 tt Y A: Qcrit" in printed and "beyond the charge bound of 0.05 fC" in printed


def never(*arguments, **keywords):
    raise AssertionError("a run started")


def check_line(project, *extra):
    return ["check", "--cell", CELL, "--corner", "tt", "--out", str(project / "check"),
            "--baselines", str(project / "baselines" / "hd"), *extra]


@pytest.mark.parametrize("setting, message", [
    ("reltoll=1e-4", "unknown ngspice option 'reltoll'"),
    ("method=gearx", "method must be trap or gear, not 'gearx'"),
    ("reltol", "an option is written NAME=VALUE, not 'reltol'"),
    ("reltol=1e-2x", "reltol must be a number above 0 and at most 1, written as a plain number"),
    ("temp=27", "the corner sets the temperature"),
])
def test_an_option_is_refused_before_any_run(tmp_path, monkeypatch, capsys, setting, message):
    project = project_with_baseline(tmp_path)
    monkeypatch.setattr(characterise, "run_all", never)
    assert cli.main(check_line(project, "--option", setting)) == 2
    assert message in capsys.readouterr().err
    assert not (project / "check").exists()
    assert cli.main(["characterise", "--out", str(project / "build"), "--option", setting]) == 2
    assert not (project / "build").exists()


def test_check_reads_the_baseline_and_bounds_before_any_run(tmp_path, monkeypatch, capsys):
    project = project_with_baseline(tmp_path)
    monkeypatch.setattr(characterise, "run_all", never)
    assert cli.main(check_line(project, "--state", "!B")) == 2
    assert "has no state '!B' at tt (it has !A A)" in capsys.readouterr().err
    (project / "baselines" / "hd" / "bounds.toml").unlink()
    assert cli.main(check_line(project)) == 2
    assert "missing bounds" in capsys.readouterr().err
    assert not (project / "check").exists()


def test_options_and_step_reach_the_run(tmp_path, monkeypatch):
    project = project_with_baseline(tmp_path)
    asked = {}

    def fake_run(*arguments, options=None, chosen=None, **keywords):
        asked["options"] = options
        return [], [(CELL, "tt", RunError("stopped after the options were taken"))]

    monkeypatch.setattr(characterise, "run_all", fake_run)
    assert cli.main(check_line(project, "--option", "reltol=1e-2", "--option", "gmin=1e-13", "--step-ps", "0.5")) == 3
    assert asked["options"].card() == "method=trap reltol=1e-2 abstol=1e-12 vntol=1e-6 gmin=1e-13"
    assert asked["options"].step_ps == 0.5
    assert cli.main(check_line(project, "--option", "reltol=1e-2", "--option", "reltol=1e-4")) == 2


def test_check_of_a_failed_run_fails(tmp_path, monkeypatch):
    project = project_with_baseline(tmp_path)
    monkeypatch.setattr(characterise, "run_all", lambda *arguments, **keywords: ([], [(CELL, "tt", RunError("ngspice exited"))]))
    check = Namespace(kit=kits.HD.name, cell=CELL, corner="tt", state=None, jobs=1, option=[], step_ps=None, out=str(project / "check"),
                      baselines=str(project / "baselines" / "hd"))
    assert cli._check(kits.HD, check, project) == 3
    assert json.loads((project / "check" / "run.json").read_text())["status"] == "failed"


def test_characterise_reads_the_pending_list_before_it_runs(tmp_path, monkeypatch):
    project = project_with_baseline(tmp_path)
    (project / "signoff" / "pending").unlink()

    def never(*arguments, **keywords):
        raise AssertionError("ran without a pending list")

    monkeypatch.setattr(characterise, "run_all", never)
    try:
        cli._characterise(kits.HD, arguments(project / "build"), project)
    except UsageError as error:
        assert "missing pending list" in str(error)
    else:
        raise AssertionError("characterise ran without a pending list")


def test_a_timing_row_naming_no_cell_of_the_kit_is_refused(tmp_path, monkeypatch):
    project = project_with_baseline(tmp_path)
    monkeypatch.setattr(characterise, "run_all", lambda *arguments, **keywords: (_ for _ in ()).throw(AssertionError("ran")))
    for row, message in (("timing:kit:sky130_fd_sc_hd__fa_2/ff   typo\n", "cell of no kit"), ("timing:kit:sky130_fd_sc_hd__fa_1/fff   typo\n", "unknown corner")):
        (project / "signoff" / "pending").write_text(row)
        try:
            cli._characterise(kits.HD, arguments(project / "build"), project)
        except UsageError as error:
            assert message in str(error)
        else:
            raise AssertionError(f"characterise ran with {row.strip()}")
