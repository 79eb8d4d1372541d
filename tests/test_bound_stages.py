"""The bounds of both stages: the bounds file's [second_stage] table, the second stage's spreads and a receiver's bound run."""

import json

import pytest

from conftest import CASES, TESTS
from ecglitchwatch import baseline, bound, bounds, characterise, kits, strike
from ecglitchwatch.errors import UsageError

CELL = "sky130_fd_sc_hd__inv_8"
RECEIVER = strike.receiver_setup("sky130_fd_sc_hd__inv_1", "build/extracted/sky130_fd_sc_hd__inv_1.spice")
FIRST = ("charge_bound_fC = 0.05\nwidth_bound_ps = 0.2\nqcrit_spread_fC = 0.0069\nwidth_spread_ps = 0.062\nrun = \"made up\"\n")
SECOND = ("[second_stage]\ncharge_bound_fC = 0.1\nwidth_bound_ps = 0.5\nqcrit_spread_fC = 0.04\nwidth_spread_ps = 0.21\n"
          "run = \"made up\"\n")


def written(tmp_path, text):
    path = tmp_path / "bounds.toml"
    path.write_text(text)
    return path


def test_the_second_stage_table_is_read_and_a_file_without_it_still_reads(tmp_path):
    read = bounds.read_bounds(written(tmp_path, FIRST + "\n" + SECOND))
    assert (read.charge_fc, read.width_ps, read.run) == (0.05, 0.2, "made up")
    assert (read.second.charge_fc, read.second.width_ps, read.second.qcrit_spread_fc, read.second.width_spread_ps) == (0.1, 0.5, 0.04, 0.21)
    assert read.second.second is None
    assert bounds.read_bounds(written(tmp_path, FIRST)).second is None


@pytest.mark.parametrize("table, message", [
    (SECOND.replace("width_bound_ps = 0.5\n", ""), "\\[second_stage\\] width_bound_ps must be a number at least 0, not None"),
    (SECOND.replace("run = \"made up\"\n", ""), "\\[second_stage\\] run must name the bound run"),
    (SECOND.replace("0.04", "\"0.04\""), "\\[second_stage\\] qcrit_spread_fC must be a number at least 0"),
    (SECOND.replace("charge_bound_fC = 0.1", "charge_bound_fC = 0.05"), "\\[second_stage\\] charge_bound_fC is 0.05 where the rule gives 0.1"),
    (SECOND.replace("width_bound_ps = 0.5", "width_bound_ps = 0.6"), "\\[second_stage\\] width_bound_ps is 0.6 where the rule gives 0.5"),
    (SECOND + "qcrit2_spread_fC = 0.04\n", "\\[second_stage\\] has unknown keys qcrit2_spread_fC"),
    (SECOND.replace("[second_stage]", "[second_stages]"), "unknown table \\[second_stages\\]"),
    ("second_stage = 0.1\n", "second_stage must be a table of the second stage's bounds"),
])
def test_a_garbled_second_stage_table_fails(tmp_path, table, message):
    text = FIRST + "\n" + table if table.startswith("[") else table + FIRST
    with pytest.raises(UsageError, match=f"bounds.toml: {message}"):
        bounds.read_bounds(written(tmp_path, text))


@pytest.mark.parametrize("path", sorted((TESTS.parent / "baselines").glob("*/bounds.toml")), ids=lambda path: path.parent.name)
def test_the_committed_bounds_are_written_back_as_they_are(tmp_path, path):
    read = bounds.read_bounds(path)
    assert read.second is None
    again, *_ = bound.write_bounds(tmp_path / "bounds.toml", {"qcrit": (read.qcrit_spread_fc,), "width": (read.width_spread_ps,)}, read.run)
    assert again.read_text() == path.read_text()


def variant(tmp_path, name, qcrit=20.0, width=20.0, qcrit2=32.0, width2=16.0, ss_a=None):
    """The made-up baseline with a second stage: tt !A's Qcrit, its width at 32 fC, its Qcrit2 and its second width at 45.2548 fC set.

    ss_a, where given, replaces the second-stage row of ss A, whose curves go where it is filtered.
    """
    lines = []
    for line in (CASES / "diff_second.txt").read_text().splitlines():
        words = line.split()
        if line.startswith("tt Y !A high"):
            words[4] = f"{qcrit:.4f}"
            line = " ".join(words)
        elif line.startswith("tt Y !A 32.0000 20.000"):
            line = f"tt Y !A 32.0000 {width:.3f} 0 -"
        elif line.startswith("tt Y !A low"):
            words[4] = f"{qcrit2:.4f}"
            line = " ".join(words)
        elif line.startswith("tt Y !A 45.2548 16.000"):
            line = f"tt Y !A 45.2548 {width2:.3f} 0"
        elif ss_a and line.startswith("ss Y A high"):
            line = ss_a
        elif ss_a and line.startswith("ss Y A ") and len(words) == 6:
            continue
        lines.append(line)
    path = tmp_path / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return {CELL: baseline.parse(path)}


@pytest.mark.parametrize("order", [0, 1])
def test_second_spreads_are_measured_apart_in_both_orders(tmp_path, order):
    made = {"first": variant(tmp_path, "first"),
            "second": variant(tmp_path, "second", qcrit2=32.012, width2=16.05),
            "third": variant(tmp_path, "third", qcrit2=31.995, width2=15.92)}
    names = ["first", "second", "third"] if order == 0 else ["first", "third", "second"]
    measured = bound.measure({name: made[name] for name in names}, "first")

    assert measured["qcrit"][0] == 0.0 and measured["width"][0] == 0.0
    second = measured["second"]
    # expected: Qcrit2 32.012 less 31.995, width 16.05 less 15.92 at 45.2548 fC
    assert second["qcrit"][0] == pytest.approx(0.017, abs=1e-9) and second["qcrit"][2] == ("tt", "Y", "!A")
    assert second["width"][0] == pytest.approx(0.13, abs=1e-9) and second["width"][3] == 45.2548
    assert second["per_variant"]["second"]["qcrit"].qcrit_shift == pytest.approx(0.012)
    assert second["per_variant"]["third"]["width"].shift_ps == pytest.approx(-0.08)
    # tt A is filtered in every variant, so it has no spread of its own
    assert set(second["corners"]) == {"tt", "ss"}
    assert bound.stage_bounds(second) == (pytest.approx(0.05), pytest.approx(0.3))


@pytest.mark.parametrize("huge", ["second", "first"])
def test_a_stage_never_widens_the_other(tmp_path, huge):
    if huge == "second":
        other = variant(tmp_path, "other", qcrit=20.01, width=20.1, qcrit2=35.0, width2=21.0)
    else:
        other = variant(tmp_path, "other", qcrit=23.0, width=25.0, qcrit2=32.01, width2=16.1)
    measured = bound.measure({"first": variant(tmp_path, "first"), "other": other}, "first")
    path, charge, width = bound.write_bounds(tmp_path / "bounds.toml", measured, "made up", "a made-up load")
    read = bounds.read_bounds(path)
    small, large = ((read.charge_fc, read.width_ps), (read.second.charge_fc, read.second.width_ps))[::1 if huge == "second" else -1]
    # 0.01 fC and 0.1 ps give 0.05 fC and 0.2 ps; 3 fC and 5 ps give 6 fC and 10 ps
    assert small == (pytest.approx(0.05), pytest.approx(0.2))
    assert large == (pytest.approx(6.0), pytest.approx(10.0))
    assert (charge, width) == (read.charge_fc, read.width_ps)
    text = path.read_text()
    assert text.index("# both stages measured with every struck output driving a made-up load") < text.index("charge_bound_fC")
    assert text.count("run = \"made up\"") == 2


def test_a_state_filtered_in_some_variants_only_has_no_spread(tmp_path):
    filtered = "ss Y A high - - - - - 0.8500 512.0000 none"
    made = {"first": variant(tmp_path, "first"), "other": variant(tmp_path, "other", ss_a=filtered)}
    with pytest.raises(UsageError, match=f"second stage: {CELL} ss Y A is filtered in other and found in the other variants"):
        bound.measure(made, "first")
    made = {"first": variant(tmp_path, "first", ss_a=filtered), "other": variant(tmp_path, "other", ss_a=filtered)}
    assert list(bound.measure(made, "first")["second"]["corners"]) == ["tt", "ss"]


def test_a_variant_without_the_second_stage_is_refused(tmp_path):
    plain = {CELL: baseline.parse(CASES / "diff_baseline.txt")}
    with pytest.raises(UsageError, match=f"variant other of {CELL} holds no second stage, where others do"):
        bound.measure({"first": variant(tmp_path, "first"), "other": plain}, "first")
    assert bound.measure({"first": plain, "other": plain}, "first")["second"] is None


def bound_run(tmp_path, receiver):
    """A finished bound run of made-up variants under tmp_path/bound, with or without a receiver and its second stage."""
    root = tmp_path / "bound"
    labels = [options.label() for options in bound.VARIANTS]
    record = {"kit": kits.HD.name, "commit": "made-up", "variants": labels, "cells": [CELL], "corners": ["tt", "ss"], "workers": 2,
              "seconds": 600.0, "job_seconds": 1200.0, "strikes": 300,
              **bound.load_record(RECEIVER if receiver else strike.DEFAULT_SETUP)}
    (root / "made").mkdir(parents=True)
    (root / "run.json").write_text(json.dumps(record))
    for index, label in enumerate(labels):
        text = variant(root / "made", label, 20.0 + 0.001 * index, 20.0 - 0.01 * index, 32.0 + 0.01 * index, 16.0 + 0.02 * index)[CELL]["path"].read_text()
        if not receiver:
            text = text[:text.index("[second_states]")]
        (root / label / "results" / CELL).mkdir(parents=True)
        (root / label / f"{CELL}.txt").write_text(text)
        for corner in ("tt", "ss"):
            (root / label / "results" / CELL / f"{corner}.json").write_text(json.dumps({"counters": {"job_seconds": 75.0}}))
    return root


def test_a_capacitor_run_settles_as_before(tmp_path):
    root, project = bound_run(tmp_path, False), tmp_path / "project"
    bound.settle(root, project)
    assert (project / "doc" / "charge_bound.md").read_text() == (CASES / "charge_bound_capacitor.md").read_text()
    assert "[second_stage]" not in (project / bound.bounds_file(kits.HD)).read_text()


def test_a_receiver_run_settles_both_stages(tmp_path):
    root, project = bound_run(tmp_path, True), tmp_path / "project"
    measured, charge, width = bound.settle(root, project, setup=RECEIVER)
    # Qcrit from 20.000 to 20.015 and Qcrit2 from 32.00 to 32.15; widths from 20.00 to 19.85 and from 16.00 to 16.30
    assert (charge, width) == (pytest.approx(0.05), pytest.approx(0.3))
    assert bound.stage_bounds(measured["second"]) == (pytest.approx(0.3), pytest.approx(0.6))
    read = bounds.read_bounds(project / bound.bounds_file(kits.HD))
    assert (read.charge_fc, read.width_ps, read.second.charge_fc, read.second.width_ps) == (0.05, 0.3, 0.3, 0.6)
    text = (project / "doc" / "charge_bound.md").read_text()
    assert ("Every struck output drives sky130_fd_sc_hd__inv_1 through 2 fF with 2 fF on its output, so the first stage's bounds hold "
            "under that load") in text
    assert "| Qcrit2 | 0.1500 fC | inv_8 tt Y !A | 0.30 fC |" in text
    assert "| second-stage width | 0.300 ps | inv_8 tt Y !A at 45.2548 fC | 0.6 ps |" in text
    assert "### Second stage, shift of each variant from the first" in text and text.count("| 150 |") == 32


def test_settle_refuses_a_run_of_the_other_load(tmp_path):
    root, project = bound_run(tmp_path, True), tmp_path / "project"
    with pytest.raises(UsageError, match="is a bound run with every output driving sky130_fd_sc_hd__inv_1 through 2 fF with 2 fF on its "
                                         "output, and the command asks for a 5 fF capacitor"):
        bound.settle(root, project)
    root = bound_run(tmp_path / "plain", False)
    with pytest.raises(UsageError, match="is a bound run with every output driving a 5 fF capacitor, and the command asks for "
                                         "sky130_fd_sc_hd__inv_1 through 2 fF"):
        bound.settle(root, project, setup=RECEIVER)
    assert not (project / bound.bounds_file(kits.HD)).exists()


def test_settle_refuses_a_receiver_run_whose_baselines_lack_the_second_stage(tmp_path):
    root = bound_run(tmp_path, False)
    record = json.loads((root / "run.json").read_text())
    (root / "run.json").write_text(json.dumps({**record, **bound.load_record(RECEIVER)}))
    with pytest.raises(UsageError, match="holds a bound run with a receiver, whose baselines hold no second stage"):
        bound.settle(root, tmp_path / "project", setup=RECEIVER)


def test_the_run_takes_the_setup_and_records_its_receiver(tmp_path, monkeypatch):
    asked = []

    def fake_run(*arguments, setup=None, **keywords):
        asked.append(setup)
        return [], []

    monkeypatch.setattr(characterise, "run_all", fake_run)
    variants = bound.VARIANTS[:2]
    assert bound.run(kits.HD, tmp_path, tmp_path / "bound", 1, variants, setup=RECEIVER) == []
    assert asked == [RECEIVER, RECEIVER]
    record = json.loads((tmp_path / "bound" / "run.json").read_text())
    assert record["receiver"] == {"cell": "sky130_fd_sc_hd__inv_1", "load_ff": 2.0} and record["load_ff"] == 2.0

    asked.clear()
    assert bound.run(kits.HD, tmp_path, tmp_path / "plain", 1, variants) == []
    assert asked == [strike.DEFAULT_SETUP] * 2
    record = json.loads((tmp_path / "plain" / "run.json").read_text())
    assert record["receiver"] is None and record["load_ff"] == 5.0
