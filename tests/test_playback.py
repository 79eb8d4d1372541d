"""Choices of the playback bench that need no simulation."""

import importlib.util
import math
import sys

import pytest

from conftest import TESTS
from ecglitchwatch import playback
from ecglitchwatch.errors import RunError, UsageError


def model(count, inflexion=None, tau=None, breaks=()):
    charges = [20 * 2 ** (index / 4) for index in range(count + 1)]
    edges = [inflexion, *breaks, charges[-1]]
    pieces = [{"lower_fc": low, "upper_fc": high, "k_fc": 0.1, "tau_ps": tau} for low, high in zip(edges, edges[1:])] if tau else []
    return {"output": "Y", "when": "!A", "charges_fc": charges, "widths_ps": [float(index) for index in range(count + 1)],
            "inflexion_fc": inflexion, "tau_ps": tau, "k_fc": 0.1 if tau else None, "segments": pieces}


def test_intervals_without_fit():
    assert playback.intervals(model(12)) == [0, 4, 8, 11]


def test_intervals_with_fit_put_two_above_the_inflexion():
    found = model(12, inflexion=20 * 2 ** (6 / 4), tau=5.7)
    chosen = playback.intervals(found)
    assert chosen[0] == 0 and chosen[-1] == 11 and len(chosen) == 4
    above = [index for index in chosen if found["charges_fc"][index] >= found["inflexion_fc"]]
    assert len(above) >= 3


def test_intervals_strike_every_segment():
    charges = model(16)["charges_fc"]
    found = model(16, inflexion=charges[2], tau=5.7, breaks=(charges[7], charges[12]))
    chosen = playback.intervals(found)
    # the middle interval inside each segment: [2, 7), [7, 12) and [12, 16)
    assert chosen == [0, 4, 9, 14, 15]
    for low, high in ((2, 7), (7, 12), (12, 16)):
        assert any(low <= index < high for index in chosen)


def test_fit_width_from_the_segment_that_holds_the_charge():
    found = {"segments": [{"lower_fc": 20.0, "upper_fc": 80.0, "k_fc": 2.0, "tau_ps": 6.0},
                          {"lower_fc": 80.0, "upper_fc": 320.0, "k_fc": 0.5, "tau_ps": 9.0}]}
    assert playback.fit_width(found, 40.0) == pytest.approx(6.0 * math.log(20.0))
    assert playback.fit_width(found, 160.0) == pytest.approx(9.0 * math.log(320.0))
    assert playback.fit_width(found, 19.0) is None and playback.fit_width({"segments": []}, 40.0) is None


def test_fit_width_at_a_break_takes_the_lower_segment_and_ends_at_the_top():
    found = {"segments": [{"lower_fc": 20.0, "upper_fc": 80.0, "k_fc": 2.0, "tau_ps": 6.0},
                          {"lower_fc": 80.0, "upper_fc": 320.0, "k_fc": 0.5, "tau_ps": 9.0}]}
    assert playback.fit_width(found, 80.0) == 6.0 * math.log(40.0)
    assert playback.fit_width(found, 320.0) == 9.0 * math.log(640.0)
    assert playback.fit_width(found, 320.5) is None


def test_intervals_of_short_tables():
    assert playback.intervals(model(1)) == [0]
    assert playback.intervals(model(3)) == [0, 1, 2]


def row(table, fit, qcrit):
    return {"table_error_ratio": table, "fit_error_ratio": fit, "qcrit_error_pct": qcrit}


def test_worst_in_both_orders():
    first, second = row(0.2, 0.9, 0.0), row(0.7, 0.1, 0.4)
    for rows in ([first, second], [second, first]):
        assert playback.worst(rows) == {"table_error_ratio": 0.7, "fit_error_ratio": 0.9, "qcrit_error_pct": 0.4}
    assert playback.worst([row(0.3, None, 0.0), row(0.1, 0.5, 0.0)])["fit_error_ratio"] == 0.5


def test_worst_refuses_nothing_to_judge():
    with pytest.raises(RunError):
        playback.worst([])
    with pytest.raises(RunError, match="fit"):
        playback.worst([row(0.3, None, 0.0)])


def bench_module():
    spec = importlib.util.spec_from_file_location("playback_bench", TESTS.parent / "benches" / "playback.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def set_signoff_corner(monkeypatch, tmp_path, kit_name, library, corner="tt", vdd="1.8", temp="25", **changed):
    """The environment and command line that signoff gives the bench, with some variables changed."""
    header = tmp_path / "header.spice"
    header.write_text(f".temp {temp}\n")
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path), **changed}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["playback.py", "--kit", kit_name, str(library)])
    # the bench puts the project on sys.path as it loads
    monkeypatch.setattr(sys, "path", list(sys.path))


@pytest.mark.parametrize("vdd, temp, refused", [("1.9", "25", True), ("1.8", "27", True), ("1.8", "25", False)])
def test_bench_refuses_a_corner_unlike_the_kit(tmp_path, monkeypatch, capsys, vdd, temp, refused):
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", tmp_path / "corner.lib", vdd=vdd, temp=temp)
    played = []
    monkeypatch.setattr(playback, "play", lambda *arguments: played.append(arguments) or ([], {}))

    code = bench_module().main()
    if refused:
        assert code == 2 and played == []
        assert f"signoff runs it at {vdd} V {temp} C" in capsys.readouterr().err
    else:
        assert code == 0 and len(played) == 1


@pytest.mark.parametrize("name, value, message", [("SIGNOFF_VDD", "1.8V", "could not convert"), ("SIGNOFF_TEMP", "", "not set"),
                                                  ("SIGNOFF_HEADER", "/nonexistent/header.spice", "No such file")])
def test_bench_refuses_a_garbled_corner(tmp_path, monkeypatch, capsys, name, value, message):
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", tmp_path / "corner.lib", **{name: value})
    monkeypatch.setattr(playback, "play", lambda *arguments: pytest.fail("played a garbled corner"))
    assert bench_module().main() == 2
    assert message in capsys.readouterr().err


def test_bench_refuses_garbled_segments_with_exit_2(tmp_path, monkeypatch, capsys):
    import json

    from ecglitchwatch import files, kits, liberty
    from test_liberty import CASE, line_of, segmented

    path = files.write(tmp_path / "corner.lib", liberty.fragment(segmented(json.loads(CASE.read_text())), kits.HD))
    text = path.read_text()
    path.write_text(text.replace("0.0123456 0.0125000", "0.0123456 x"))
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", path)
    assert bench_module().main() == 2
    assert f"playback: {path}:{line_of(text, 'fit_segments : ')}: " in capsys.readouterr().err


@pytest.mark.parametrize("kit_name, refused", [("sky130_fd_sc_hdll", False), ("sky130_fd_sc_hd", True)])
def test_bench_resolves_hdll_ss_through_its_own_kit(tmp_path, monkeypatch, capsys, kit_name, refused):
    # signoff runs hdll's ss at 1.44 V and -40 C (finding 23); hd's ss is 1.60 V and 100 C
    set_signoff_corner(monkeypatch, tmp_path, kit_name, tmp_path / "corner.lib", corner="ss", vdd="1.44", temp="-40")
    played = []
    monkeypatch.setattr(playback, "play", lambda *arguments: played.append(arguments) or ([], {}))
    code = bench_module().main()
    if refused:
        assert code == 2 and played == []
        assert "corner ss of sky130_fd_sc_hd is 1.6 V 100 C here, but signoff runs it at 1.44 V -40 C" in capsys.readouterr().err
    else:
        assert code == 0 and len(played) == 1
        corner, kit = played[0][1], played[0][5]
        assert kit.name == "sky130_fd_sc_hdll" and (corner.name, corner.vdd, corner.temp) == ("ss", 1.44, -40)


@pytest.mark.parametrize("argv", [["--kit", "nokit", "corner.lib"], ["corner.lib"], ["--kit", "sky130_fd_sc_hd"]])
def test_bench_refuses_an_unknown_or_missing_kit(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setattr(sys, "argv", ["playback.py", *argv])
    monkeypatch.setattr(sys, "path", list(sys.path))
    monkeypatch.setattr(playback, "play", lambda *arguments: pytest.fail("played without a kit"))
    assert bench_module().main() == 2
    err = capsys.readouterr().err
    assert ("unknown kit 'nokit' (known: sky130_fd_sc_hd, sky130_fd_sc_hdll, sg13g2_stdcell)" in err) if "nokit" in argv else ("usage:" in err)


# the receiver's group, on a stub bench

RECEIVER_CELL = "sky130_fd_sc_hd__inv_1"


def receiver_models(tmp_path):
    """The states of the receiver case as read_glitch gives them: !A with a second table and fit, A filtered up to 512 fC."""
    import json

    from ecglitchwatch import files, kits, liberty

    result = json.loads((TESTS / "cases" / "propagation_inv_8_tt.json").read_text())
    path = files.write(tmp_path / "inv_8.lib", liberty.fragment(result, kits.HD))
    return path, liberty.read_glitch(path)["sky130_fd_sc_hd__inv_8"]


def stage(threshold, model, scale=None):
    """A stage that reaches Vdd/2 from threshold on, with the model's table width inside its table (times scale(charge) where given)."""
    def glitch(charge):
        distance = (threshold - charge) / 100
        if charge < threshold:
            return 0.0, distance
        charges = model["charges_fc"]
        inside = charges and charges[0] <= charge <= charges[-1]
        width = playback.interpolate(list(zip(charges, model["widths_ps"])), charge) if inside else 1.0
        return width * (scale(charge) if scale else 1.0), distance
    return glitch


class StubBench:
    """strike() of two stages, the struck output's and the receiver's, each a distance from Vdd/2 and a width."""

    def __init__(self, first, second):
        from types import SimpleNamespace

        self.cell, self.vdd = SimpleNamespace(name="sky130_fd_sc_hd__inv_8"), 1.8
        self.first, self.second, self.struck = first, second, []

    def strike(self, state, output, level, charge):
        from ecglitchwatch.strike import OPPOSITE, Glitch

        self.struck.append(charge)
        width, distance = self.first(charge)
        second_width, second_distance = self.second(charge)
        sign = {"high": 1, "low": -1}
        return Glitch(charge, width, self.vdd / 2 + sign[level] * distance, 1000.0, (), second_width,
                      self.vdd / 2 + sign[OPPOSITE[level]] * second_distance)


def judged(model, second_threshold, scale=None):
    bench = StubBench(stage(model["qcrit_fc"], model), stage(second_threshold, model["propagation"], scale))
    return bench, playback.judge_state(bench, model, ["A"])


def test_rise_interval_in_both_orders():
    for widths, chosen in (([0.0, 10.0, 40.0, 45.0, 46.0], 1), ([0.0, 30.0, 40.0, 45.0, 46.0], 0)):
        model = {"charges_fc": [40.0, 45.0, 54.0, 64.0, 76.0], "widths_ps": widths, "fit_start_fc": 64.0}
        assert playback.rise_interval(model) == chosen


def test_rise_interval_stays_below_the_fit_start():
    model = {"charges_fc": [40.0, 45.0, 54.0, 64.0, 76.0], "widths_ps": [0.0, 10.0, 12.0, 13.0, 90.0], "fit_start_fc": 64.0}
    assert playback.rise_interval(model) == 0
    assert playback.rise_interval({**model, "fit_start_fc": 76.0}) == 3
    assert playback.rise_interval({**model, "fit_start_fc": None}) == 3
    assert playback.rise_interval({**model, "fit_start_fc": 40.0}) is None


def test_a_receiver_state_adds_only_its_qcrit2_margins_and_the_rise_strike(tmp_path):
    _, (model, _) = receiver_models(tmp_path)
    second = model["propagation"]
    bench, row = judged(model, second["qcrit_fc"])
    alone = StubBench(stage(model["qcrit_fc"], model), stage(second["qcrit_fc"], second))
    playback.judge_state(alone, {**model, "propagation": None}, ["A"])
    rise = playback.between(45.2548, 53.8174, playback.SHARE)  # 13.41 to 54.03 ps, the greatest rise below 76.1093 fC
    assert bench.struck == alone.struck + [pytest.approx(0.99 * 44.4031), pytest.approx(1.01 * 44.4031), pytest.approx(rise)]
    assert row["propagation"] == {"qcrit_error_pct": 0.0, "table_error_ratio": pytest.approx(0.0, abs=1e-9),
                                  "fit_error_ratio": row["propagation"]["fit_error_ratio"], "filtered_fc": None}
    assert row["propagation"]["fit_error_ratio"] is not None


def test_the_rise_strike_is_judged_on_the_second_table(tmp_path):
    _, (model, _) = receiver_models(tmp_path)
    second = model["propagation"]
    bench, row = judged(model, second["qcrit_fc"], scale=lambda charge: 1.2 if 45.2548 < charge < 53.8174 else 1.0)
    assert [charge for charge in bench.struck if 45.2548 < charge < 53.8174] == [bench.struck[-1]]
    table = playback.interpolate(list(zip(second["charges_fc"], second["widths_ps"])), bench.struck[-1])
    assert row["propagation"]["table_error_ratio"] == pytest.approx(playback.error_ratio(table, 1.2 * table), rel=1e-9)
    assert row["propagation"]["table_error_ratio"] > 3 and row["table_error_ratio"] < 1


@pytest.mark.parametrize("shift, searched", [(0.992, False), (1.008, False), (0.988, True), (1.012, True)])
def test_qcrit2_margin_strikes(tmp_path, shift, searched):
    _, (model, _) = receiver_models(tmp_path)
    qcrit = model["propagation"]["qcrit_fc"]
    bench, row = judged(model, qcrit * shift)
    error = row["propagation"]["qcrit_error_pct"]
    if searched:
        assert error == pytest.approx(abs(shift - 1) * 100, rel=0.02)
        assert len(bench.struck) > 3 + len(judged(model, qcrit)[0].struck)
    else:
        assert error == 0.0


def test_a_filtered_state_is_struck_once(tmp_path):
    _, (_, model) = receiver_models(tmp_path)
    bench, row = judged(model, 600.0)
    alone = StubBench(stage(model["qcrit_fc"], model), stage(600.0, model["propagation"]))
    playback.judge_state(alone, {**model, "propagation": None}, ["A"])
    assert bench.struck == alone.struck + [512.0]
    assert row["propagation"] == {"qcrit_error_pct": 0.0, "table_error_ratio": None, "fit_error_ratio": None, "filtered_fc": 512.0}


def test_a_filtered_state_that_passes_is_its_error(tmp_path):
    _, (_, model) = receiver_models(tmp_path)
    _, row = judged(model, 300.0)
    assert row["propagation"]["qcrit_error_pct"] == pytest.approx((512.0 - 300.0) / 512.0 * 100, rel=1e-3)


def test_a_fresh_qcrit2_search_that_finds_the_receiver_filtering_fails(tmp_path):
    _, (model, _) = receiver_models(tmp_path)
    with pytest.raises(RunError, match=r"a fresh Qcrit2 search finds the receiver filtering up to 512 fC"):
        judged(model, 5000.0)


def both(generation, propagation):
    return {**row(*generation), "propagation": {**row(*propagation), "filtered_fc": None}}


def test_worst_over_both_groups_in_both_orders():
    first, second = both((0.2, 0.9, 0.0), (0.7, 0.1, 0.4)), both((0.6, 0.3, 0.5), (0.1, 0.95, 0.2))
    for rows in ([first, second], [second, first]):
        assert playback.worst(rows) == {
            "generation_table_error_ratio": 0.6, "generation_fit_error_ratio": 0.9, "generation_qcrit_error_pct": 0.5,
            "propagation_table_error_ratio": 0.7, "propagation_fit_error_ratio": 0.95, "propagation_qcrit_error_pct": 0.4,
            "table_error_ratio": 0.7, "fit_error_ratio": 0.95, "qcrit_error_pct": 0.5}


def test_worst_skips_filtered_states_but_takes_their_qcrit_error():
    filtered = {**row(0.1, 0.1, 0.0), "propagation": {**row(None, None, 2.5), "filtered_fc": 512.0}}
    found = playback.worst([both((0.2, 0.3, 0.0), (0.4, 0.5, 0.1)), filtered])
    assert (found["propagation_table_error_ratio"], found["propagation_qcrit_error_pct"], found["qcrit_error_pct"]) == (0.4, 2.5, 2.5)
    with pytest.raises(RunError, match="no fresh strike landed inside the table of a glitch_propagation group"):
        playback.worst([filtered])
    with pytest.raises(RunError, match="no fresh strike landed above the fit's start of a glitch_propagation group"):
        playback.worst([both((0.2, 0.3, 0.0), (0.4, None, 0.1))])


def test_describe_keeps_the_capacitor_line_and_adds_the_propagation_group():
    capacitor = {"cell": "sky130_fd_sc_hd__inv_8", "output": "Y", "when": "!A", **row(0.25, None, 0.0)}
    assert playback.describe(capacitor) == "* sky130_fd_sc_hd__inv_8 Y !A: table 0.2500 fit - qcrit 0.0000 %"
    assert playback.describe({**capacitor, "propagation": {**row(0.5, 0.125, 1.5), "filtered_fc": None}}) == (
        "* sky130_fd_sc_hd__inv_8 Y !A: table 0.2500 fit - qcrit 0.0000 %, propagation table 0.5000 fit 0.1250 qcrit 1.5000 %")
    assert playback.describe({**capacitor, "propagation": {**row(None, None, 0.0), "filtered_fc": 512.0}}) == (
        "* sky130_fd_sc_hd__inv_8 Y !A: table 0.2500 fit - qcrit 0.0000 %, propagation filtered up to 512 fC qcrit 0.0000 %")


def project_with_receiver(tmp_path, kit):
    netlist = tmp_path / "project" / kit.extracted.format(cell=kit.receiver)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f".subckt {kit.receiver} A VGND VNB VPB VPWR Y\n.ends\n")
    return tmp_path / "project", netlist


def test_bench_setup_of_a_receiver_library(tmp_path):
    from ecglitchwatch import kits, strike

    path, models = receiver_models(tmp_path)
    project, netlist = project_with_receiver(tmp_path, kits.HD)
    assert playback.bench_setup(path, kits.HD, "sky130_fd_sc_hd__inv_8", models, project) == strike.Setup(
        load_ff=2.0, receiver=strike.Receiver(RECEIVER_CELL, str(netlist), load_ff=2.0))
    capacitor = [{**model, "load": None, "propagation": None} for model in models]
    assert playback.bench_setup(path, kits.HD, "sky130_fd_sc_hd__inv_8", capacitor, project) is strike.DEFAULT_SETUP


def test_bench_setup_refuses_another_kits_receiver_two_loads_and_a_missing_netlist(tmp_path):
    from ecglitchwatch import kits

    path, models = receiver_models(tmp_path)
    project, netlist = project_with_receiver(tmp_path, kits.HD)
    with pytest.raises(UsageError, match=rf"cell sky130_fd_sc_hd__inv_8 names receiver {RECEIVER_CELL}, not "
                                         r"sky130_fd_sc_hdll's receiver sky130_fd_sc_hdll__inv_1"):
        playback.bench_setup(path, kits.HDLL, "sky130_fd_sc_hd__inv_8", models, project)
    other = [models[0], {**models[1], "load": {**models[1]["load"], "receiver_load_ff": 3.0}}]
    with pytest.raises(UsageError, match=r"names two loads, .* receiver_load 2 fF in Y !A and .* receiver_load 3 fF in Y A"):
        playback.bench_setup(path, kits.HD, "sky130_fd_sc_hd__inv_8", other, project)
    netlist.unlink()
    with pytest.raises(UsageError, match=rf"missing extracted netlist .*{RECEIVER_CELL}.spice \(run: signoff extract signoff/hd.toml"):
        playback.bench_setup(path, kits.HD, "sky130_fd_sc_hd__inv_8", models, project)


def test_play_opens_each_bench_with_its_receiver(tmp_path, monkeypatch):
    from ecglitchwatch import kits, strike

    path, _ = receiver_models(tmp_path)
    project, netlist = project_with_receiver(tmp_path, kits.HD)
    opened = []

    class Pool:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def map(self, function, arguments):
            return [function(argument) for argument in arguments]

    class Opened:
        def __init__(self, cell, corner, kit, folder, header, netlist_path, setup):
            opened.append(setup)
            self.cell = cell

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

    monkeypatch.setattr(playback, "ProcessPoolExecutor", Pool)
    monkeypatch.setattr(playback, "Bench", Opened)
    monkeypatch.setattr(playback.cells, "load", lambda kit, name, netlist_path: type("Cell", (), {"name": name, "inputs": ("A",)}))
    monkeypatch.setattr(playback, "judge_state", lambda bench, model, inputs: both((0.1, 0.2, 0.0), (0.3, 0.4, 0.0)))
    rows, figures = playback.play(path, kits.HD.corner("tt"), "", "cells.spice", tmp_path / "run", kits.HD, project, workers=1)
    assert opened == [strike.Setup(load_ff=2.0, receiver=strike.Receiver(RECEIVER_CELL, str(netlist), load_ff=2.0))]
    assert len(rows) == 2 and figures["fit_error_ratio"] == 0.4


def test_bench_prints_today_lines_for_a_capacitor_library(tmp_path, monkeypatch, capsys):
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", tmp_path / "corner.lib")
    rows = [{"cell": "sky130_fd_sc_hd__inv_8", "output": "Y", "when": "!A", **row(0.25, 0.125, 0.0)},
            {"cell": "sky130_fd_sc_hd__inv_8", "output": "Y", "when": "A", **row(0.5, None, 0.75)}]
    monkeypatch.setattr(playback, "play", lambda *arguments: (rows, playback.worst(rows)))
    assert bench_module().main() == 0
    assert capsys.readouterr().out == ("* sky130_fd_sc_hd__inv_8 Y !A: table 0.2500 fit 0.1250 qcrit 0.0000 %\n"
                                       "* sky130_fd_sc_hd__inv_8 Y A: table 0.5000 fit - qcrit 0.7500 %\n"
                                       "table_error_ratio = 0.5\nfit_error_ratio = 0.125\nqcrit_error_pct = 0.75\n")


def test_bench_prints_each_group_and_the_worst_over_both(tmp_path, monkeypatch, capsys):
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", tmp_path / "corner.lib")
    rows = [{"cell": "sky130_fd_sc_hd__inv_8", "output": "Y", "when": "!A", **both((0.25, 0.125, 0.0), (0.5, 0.75, 1.5))}]
    played = []
    monkeypatch.setattr(playback, "play", lambda *arguments: played.append(arguments) or (rows, playback.worst(rows)))
    assert bench_module().main() == 0
    assert capsys.readouterr().out.splitlines()[1:] == [
        "generation_table_error_ratio = 0.25", "generation_fit_error_ratio = 0.125", "generation_qcrit_error_pct = 0",
        "propagation_table_error_ratio = 0.5", "propagation_fit_error_ratio = 0.75", "propagation_qcrit_error_pct = 1.5",
        "table_error_ratio = 0.5", "fit_error_ratio = 0.75", "qcrit_error_pct = 1.5"]
    assert played[0][6] == TESTS.parent
