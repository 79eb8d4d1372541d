"""The tau-beta and Table 1 studies: their figures against hand calculations, their limits and their refusals."""

import hashlib
import json
import math
import sys

import numpy as np
import pytest

from conftest import PACKAGE, patched_copy, probe_bench, run_against_own_deck
from ecglitchwatch import cells, cli, conditions, kits, studies, strike
from ecglitchwatch import fit as fitting
from ecglitchwatch.errors import RunError, UsageError

# ln Q off the line by +d or -d, a pattern orthogonal to 1 and to tw = 0..7, so the fit stays the line
PATTERN = (1, -1, -1, 1, -1, 1, 1, -1)


def curve(k_fc, tau_ps, offset=0.0):
    return [(k_fc * math.exp(width / tau_ps + offset * sign), width) for width, sign in zip(range(0, 80, 10), PATTERN)]


def test_table_one_figures_by_hand():
    exact = studies.curve_figures(curve(2.0, 5.15))
    assert exact["tau_fit_ps"] == pytest.approx(5.15, rel=1e-9)
    # (5.15 - 5) / 5
    assert exact["tau_error_pct"] == pytest.approx(3.0, abs=1e-9)
    assert exact["fit_error_pct"] == pytest.approx(0.0, abs=1e-9)

    # each point off by a factor e^(+-0.02): mean of 1 - e^-0.02 and e^0.02 - 1 is sinh(0.02) = 2.000133%
    scattered = studies.curve_figures(curve(2.0, 5.15, 0.02))
    assert scattered["tau_fit_ps"] == pytest.approx(5.15, rel=1e-9)
    assert scattered["fit_error_pct"] == pytest.approx(2.000133, abs=1e-6)

    # a shorter tau_fit gives a negative tau error
    assert fitting.tau_error_pct(4.9) == pytest.approx(-2.0)


def test_figures_of_a_state():
    state = {"output": "Y", "when": "!A", "level": "high", "qcrit_fc": 3.2, "q_inflexion_fc": 9.5,
             "fit": {"k_fc": 0.1, "tau_ps": 5.15, "fit_error_pct": 2.5, "points": 20},
             "fit_error_ratio": 0.4, "fit_residual_ratio": 0.6, "fit_note": ""}
    found = studies.figures(state)
    assert found["tau_error_pct"] == pytest.approx(3.0)
    assert found["fit_error_pct"] == 2.5 and found["kept"]
    assert studies.figures({**state, "fit": None, "fit_error_ratio": None, "fit_residual_ratio": None})["tau_error_pct"] is None


def test_too_short_a_curve_has_no_figures():
    with pytest.raises(ValueError, match="fewer than 5"):
        studies.curve_figures(curve(2.0, 5.15)[:4])


def test_fanout_load():
    assert studies.fanout_load_ff(4, 1.7) == pytest.approx(6.8)
    assert studies.fanout_load_ff(1, 2.35) == pytest.approx(2.35)
    for fanout in (0, -2, 2.0, True, None):
        with pytest.raises(UsageError, match="fan-out must be a whole number of at least 1"):
            studies.fanout_load_ff(fanout, 1.7)
    for pin in (0.0, -1.7, math.nan, math.inf, None):
        with pytest.raises(UsageError, match="input capacitance must be a positive number"):
            studies.fanout_load_ff(2, pin)


def test_input_capacitance_is_the_mean_of_rise_and_fall():
    head = {"cell": "sky130_fd_sc_hd__inv_1", "pins": {"A": {"rise_ff": 2.2, "fall_ff": 2.6, "when": ""}}}
    assert studies.input_capacitance_ff(head) == pytest.approx(2.4)
    with pytest.raises(RunError, match="no measured capacitance of pin B"):
        studies.input_capacitance_ff(head, "B")


def test_expected_peak_against_the_formula_by_hand():
    # tau_alpha tau_beta ln(tau_alpha / tau_beta) / (tau_alpha - tau_beta), worked out for tau_alpha = 5 ps
    for tau_beta, worked in ((0.5, 2.5 * 2.302585 / 4.5), (1.0, 5 * 1.609438 / 4), (2.0, 10 * 0.916291 / 3)):
        assert strike.Setup(tau_beta_ps=tau_beta).peak_ps() == pytest.approx(worked, abs=1e-5)
    assert strike.Setup(tau_beta_ps=0.5).peak_ps() == pytest.approx(1.2792, abs=1e-4)
    assert strike.Setup(tau_beta_ps=2.0).peak_ps() == pytest.approx(3.0543, abs=1e-4)


def test_source_limits_follow_the_taus():
    setup = strike.Setup(tau_beta_ps=2.0)
    expected = setup.peak_ps()
    assert strike.source_problems(1.0, expected + 0.149, 1.0, setup) == []
    assert strike.source_problems(1.0, expected - 0.149, 1.0, setup) == []
    late = strike.source_problems(1.0, expected + 0.151, 1.0, setup)
    early = strike.source_problems(1.0, expected - 0.151, 1.0, setup)
    assert len(late) == 1 and "peaks 3.21 ps after td, not 3.05 ps" in late[0]
    assert len(early) == 1 and "not 3.05 ps" in early[0]
    # the fixed 2.0 ps of the first bench refused every strike at 2 ps, and 2.0 ps is now refused there
    assert strike.source_problems(1.0, 2.0, 1.0, setup)
    assert strike.source_problems(1.0, 2.0, 1.0, strike.DEFAULT_SETUP) == []

    assert strike.source_problems(1.0049, expected, 1.0, setup) == []
    assert strike.source_problems(0.9951, expected, 1.0, setup) == []
    for charge in (1.0051, 0.9949):
        problems = strike.source_problems(charge, expected, 1.0, setup)
        assert len(problems) == 1 and "where 1 fC was asked" in problems[0]


def test_source_at_other_taus_in_ngspice(tmp_path):
    for tau_beta in (0.5, 2.0):
        outcome = probe_bench(PACKAGE.parent, "rc_node_high", tmp_path / f"run_{tau_beta}", tau_beta)
        assert outcome["error"] is None, outcome["message"]

    late = probe_bench(patched_copy(tmp_path / "late", "strike_peak_late_020.patch"), "rc_node_high", tmp_path / "run_late", 2.0)
    assert late["error"] == "RunError"
    assert "not 3.05 ps" in late["message"] and "tau_beta 2 ps" in late["message"] and "delivers" not in late["message"]


def test_setup_refuses_taus_and_loads():
    for tau_beta in (0.0, -0.5, 5.0, 6.0):
        with pytest.raises(UsageError, match=r"tau_beta must lie above 0 and below tau_alpha \(5 ps\)"):
            strike.Setup(tau_beta_ps=tau_beta)
    for value in (math.nan, math.inf, True, "1"):
        with pytest.raises(UsageError, match="tau_beta_ps must be a number"):
            strike.Setup(tau_beta_ps=value)
    with pytest.raises(UsageError, match="tau_alpha must be above 0"):
        strike.Setup(tau_alpha_ps=0.0, tau_beta_ps=-1.0)
    with pytest.raises(UsageError, match="load must not be negative"):
        strike.Setup(load_ff=-0.1)
    assert strike.Setup(tau_beta_ps=4.99).tau_beta_ps == 4.99
    assert strike.Setup(tau_beta_ps=0.01).tau_beta_ps == 0.01
    assert strike.Setup(load_ff=0.0).load_ff == 0.0


def test_tau_beta_values():
    assert studies.tau_betas([2, 0.5, 1, 1.0]) == [0.5, 1.0, 2.0]
    with pytest.raises(UsageError, match="needs the committed tau_beta of 1 ps"):
        studies.tau_betas([0.5, 2])
    with pytest.raises(UsageError, match="tau_beta must lie above 0"):
        studies.tau_betas([0, 1])
    with pytest.raises(UsageError, match="at least two"):
        studies.tau_betas([1])


def test_unknown_study_name(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["study", "nostudy"])
    assert stopped.value.code == 2
    assert "invalid choice: 'nostudy'" in capsys.readouterr().err


@pytest.mark.parametrize("values, message", [(["0", "1"], "tau_beta must lie above 0"), (["1", "5"], "below tau_alpha (5 ps)"),
                                             (["1", "-2"], "tau_beta must lie above 0")])
def test_study_refuses_a_tau_beta(values, message, capsys):
    assert cli.main(["study", "tau-beta", "--tau-beta", *values]) == 2
    assert message in capsys.readouterr().err


def test_study_without_the_extracted_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study", "table-1", "--out", str(tmp_path / "build")]) == 2
    told = capsys.readouterr().err
    assert "missing extracted netlist" in told
    assert "build/extracted/sky130_fd_sc_hd__inv_1.spice (run: signoff extract signoff/hd.toml sky130_fd_sc_hd__inv_1)" in told
    assert not (tmp_path / "doc").exists()

    assert cli.main(["study", "table-1", "--reuse", "--out", str(tmp_path / "build")]) == 2
    assert "missing study results" in capsys.readouterr().err
    assert cli.main(["study", "restoring-length", "--reuse"]) == 2


def test_fig8_spread_picks_the_worst():
    even = [(1.0, 0.0), (2.0, 10.0), (4.0, 20.0), (8.0, 30.0)]
    wider = [(1.0, 0.0), (2.0, 12.0), (4.0, 20.0), (8.0, 30.0)]
    for tables in ({1: even, 2: wider}, {1: wider, 2: even}):
        ratio, charge, widths, count = studies.fig8_spread(tables)
        # at 2 fC the widths are 10 and 12 ps, 2 ps apart against max(5% of 10 ps, 2 ps)
        assert ratio == pytest.approx(1.0) and charge == pytest.approx(2.0) and count == 13
        assert sorted(widths.values()) == pytest.approx([10.0, 12.0])
    past = [(1.0, 0.0), (2.0, 12.1), (4.0, 20.0), (8.0, 30.0)]
    assert studies.fig8_spread({1: even, 2: past})[0] == pytest.approx(1.05)

    # between its points a curve is interpolated as the Liberty's tables are: at 2^(1/2) fC the second lies halfway
    # in ln Q, at sqrt(100 / 2) ps, where the first has a point at 5 ps
    low = studies.fig8_spread({1: [(1.0, 0.0), (2.0, 10.0), (2.0 ** 0.5, 5.0)], 2: [(1.0, 0.0), (2.0, 10.0)]})
    assert low[0] == pytest.approx((math.sqrt(50) - 5) / 2) and low[1] == pytest.approx(2.0 ** 0.5)

    with pytest.raises(ValueError, match="at least two curves"):
        studies.fig8_spread({1: even})
    with pytest.raises(ValueError, match="share no grid charge"):
        studies.fig8_spread({1: [(1.1, 0.0), (1.15, 3.0)], 2: [(1.12, 0.0), (1.16, 2.0)]})


def state(when, level, qcrit):
    return {"output": "Y", "when": when, "level": level, "qcrit_fc": qcrit, "q_inflexion_fc": None, "fit": None,
            "fit_error_ratio": None, "fit_residual_ratio": None, "fit_note": "no table point passes the far rail by u"}


def test_level_figures_take_the_least_qcrit():
    for order in ((8.1, 7.9), (7.9, 8.1)):
        result = {"states": [state("!A&!B", "high", order[0]), state("!A&B", "high", order[1]), state("A&B", "low", 9.0)]}
        found = studies.level_figures(result)
        assert list(found) == ["high", "low"]
        assert found["high"]["qcrit_fc"] == 7.9 and found["high"]["when"] == ("!A&B" if order[0] > order[1] else "!A&!B")


def variant(cell, tau_beta, states):
    return {"label": f"{cell} {tau_beta}", "cell": cell, "setup": {"load_ff": 5.0, "tau_alpha_ps": 5.0, "tau_beta_ps": tau_beta},
            "result": {"states": states}}


def test_tau_rows_and_their_slope():
    data = {"variants": [variant("inv", 0.5, [state("!A", "high", 10.0)]), variant("inv", 1.0, [state("!A", "high", 10.5)]),
                         variant("inv", 2.0, [state("!A", "high", 12.0)])]}
    (cell, output, when, level, by_tau), = studies.tau_rows(data)
    assert (cell, output, when, level) == ("inv", "Y", "!A", "high")
    # (12 - 10) fC over 1.5 ps
    assert studies.per_ps(by_tau, "qcrit_fc") == pytest.approx(4 / 3)
    assert studies.per_ps(by_tau, "tau_fit_ps") is None

    with pytest.raises(UsageError, match="no run of inv at the committed tau_beta"):
        studies.tau_rows({"variants": data["variants"][::2]})
    with pytest.raises(RunError, match="held at another level"):
        studies.tau_rows({"variants": data["variants"][:2] + [variant("inv", 2.0, [state("!A", "low", 12.0)])]})
    with pytest.raises(UsageError, match="missing at some tau_beta"):
        studies.tau_rows({"variants": data["variants"][:2] + [variant("inv", 2.0, [state("A", "low", 12.0)])]})


def test_drive_strength_from_the_name():
    assert [studies.drive(cell) for cell in studies.FIGURE_CELLS] == [1, 2, 4, 8]
    with pytest.raises(UsageError, match="no drive strength"):
        studies.drive("sky130_fd_sc_hd__inv")


def test_garbled_results_fail(tmp_path, capsys):
    folder = tmp_path / "build" / "study" / "tau-beta"
    folder.mkdir(parents=True)
    (folder / "results.json").write_text('{"record": {"study": "tau-beta"}, "variants": [')
    assert cli.main(["study", "tau-beta", "--reuse", "--out", str(tmp_path / "build")]) == 2
    assert "results.json" in capsys.readouterr().err


def test_the_baseline_check_compares_state_and_curve_rows_alone(tmp_path):
    import copy
    import json

    from conftest import CASES
    from ecglitchwatch import baseline

    result = json.loads((CASES / "result_inv_8_tt.json").read_text())
    result["run"]["commit"] = "abc1234"
    folder = tmp_path / "baselines" / "hd"
    folder.mkdir(parents=True)
    (folder / f"{result['cell']}.txt").write_text(baseline.render(result["cell"], [result]))
    # a run saved before the segments existed has none, and its state and curve rows still match
    older = copy.deepcopy(result)
    for state in older["states"]:
        del state["segments"]
    data = {"variants": [{"cell": result["cell"], "setup": {"tau_beta_ps": 1.0}, "result": older},
                         {"cell": result["cell"], "setup": {"tau_beta_ps": 2.0}, "result": {}}]}
    rows = len(result["states"]) + sum(len(state["table"]) + len(state["held_out"]) for state in result["states"])
    assert studies.baseline_check(data, tmp_path) == (rows, rows, None, ["abc1234"])

    older["states"][1]["qcrit_fc"] += 1e-3
    equal, compared, first, _ = studies.baseline_check(data, tmp_path)
    assert (equal, compared) == (rows - 1, rows) and first[0].startswith("tt Y A low 35.2126") and first[1].startswith("tt Y A low 35.2136")

    (folder / f"{result['cell']}.txt").unlink()
    with pytest.raises(UsageError, match="missing baseline"):
        studies.baseline_check(data, tmp_path)


# fan-out as real gates

PROJECT = PACKAGE.parent
HD = "sky130_fd_sc_hd__"
TRUTH = {"inv_1": (["A"], ["high", "low"]), "nand2_1": (["A", "B"], ["high", "high", "high", "low"]),
         "nor2_1": (["A", "B"], ["high", "low", "low", "low"])}


def head(name, inputs=None, levels=None):
    found = TRUTH.get(name, (inputs, levels))
    return {"cell": HD + name, "inputs": found[0], "truth": {"Y": found[1]}}


def test_side_levels_from_the_truth_table():
    assert studies.side_levels(head("inv_1")) == ()
    assert studies.side_levels(head("nand2_1")) == (("B", 1),)
    assert studies.side_levels(head("nor2_1")) == (("B", 0),)
    # xor2's A moves Y whatever B is, and a buffer of B never moves with A
    with pytest.raises(UsageError, match="moves an output in 2 side states"):
        studies.side_levels(head("xor2", ["A", "B"], ["low", "high", "high", "low"]))
    with pytest.raises(UsageError, match="moves an output in 0 side states"):
        studies.side_levels(head("buf", ["A", "B"], ["low", "high", "low", "high"]))
    with pytest.raises(UsageError, match="needs 4 levels of high or low"):
        studies.side_levels(head("nand", ["A", "B"], ["high", "high", "low"]))
    with pytest.raises(UsageError, match=r"A is not an input \(B\)"):
        studies.side_levels(head("inv", ["B"], ["high", "low"]))


def fanout_deck(name, count):
    kit = kits.HD
    netlist = kit.netlist(HD + name, PROJECT)
    cell = cells.load(kit, HD + name, netlist)
    setup = studies.gate_setup(kit, PROJECT, HD + name, count, head(name))
    deck = strike.build_deck(cell, kit.corner("tt"), "header.spice", netlist, kit, setup, strike.DEFAULT_OPTIONS,
                             strike.fanout_cell(kit, setup))
    return cell, deck.splitlines()


@pytest.mark.parametrize("name, count, tied", [("inv_1", 2, {}), ("inv_1", 8, {}), ("nand2_1", 2, {"B": "vpwr"}),
                                               ("nor2_1", 2, {"B": "vgnd"})])
def test_the_fanout_deck_holds_n_gates_on_the_struck_net(name, count, tied):
    cell, lines = fanout_deck(name, count)
    gates = [line.split() for line in lines if line.startswith("Xfanout_")]
    assert len(gates) == count and [line for line in lines if line.startswith("Xdut ")]
    outputs = set()
    for words in gates:
        assert words[-1] == HD + name
        wired = dict(zip(cell.ports, words[1:-1]))
        assert wired["A"] == "y"
        assert {pin: wired[pin] for pin in tied} == tied
        assert all(wired[pin] == pin.lower() for pin in cell.supplies)
        outputs.add(wired["Y"])
        assert f"C{wired['Y']} {wired['Y']} 0 1f" in lines
    assert len(outputs) == count and "y" not in outputs
    # the gates are the whole load, so the struck net's own capacitor is zero
    assert [line for line in lines if line.startswith("Cload_")] == ["Cload_Y y 0 0f"]
    assert lines.count(f".include {kits.HD.netlist(HD + name, PROJECT)}") == 1


def test_a_fanout_of_no_gates_or_fewer_is_refused():
    for count in (0, -1, 2.0, True):
        with pytest.raises(UsageError, match="fan-out must be a whole number of at least 1"):
            studies.gate_setup(kits.HD, PROJECT, HD + "inv_1", count, head("inv_1"))
    assert strike.Fanout(HD + "inv_1", "x.spice", 1).count == 1
    for load in (-1e-9, math.nan, True):
        with pytest.raises(UsageError, match="fan-out's output load must"):
            strike.Fanout(HD + "inv_1", "x.spice", 2, load_ff=load)
    assert strike.Fanout(HD + "inv_1", "x.spice", 2, load_ff=0.0).load_ff == 0.0
    with pytest.raises(UsageError, match="a fan-out must be a Fanout"):
        strike.Setup(fanout=2)


def test_a_fanout_ties_each_other_input_once():
    for tied in ((("A", 1),), (("B", 1), ("B", 0)), (("B", 2),), (("B", True),)):
        with pytest.raises(UsageError, match="must name each other input once"):
            strike.Fanout(HD + "nand2_1", "x.spice", 2, tied=tied)
    kit = kits.HD
    netlist = kit.netlist(HD + "nand2_1", PROJECT)
    cell = cells.load(kit, HD + "nand2_1", netlist)
    with pytest.raises(UsageError, match=r"must tie each input but A \(B\), not none"):
        strike.fanout_lines(cell, cell, kit, strike.Fanout(cell.name, str(netlist), 2))
    with pytest.raises(UsageError, match="has no input Y"):
        strike.fanout_lines(cell, cell, kit, strike.Fanout(cell.name, str(netlist), 2, pin="Y", tied=(("A", 1), ("B", 1))))
    with pytest.raises(UsageError, match="needs the Cell of its gates"):
        strike.build_deck(cell, kit.corner("tt"), "header.spice", netlist, kit, strike.Setup(fanout=strike.Fanout(cell.name, str(netlist), 2,
                                                                                                                 tied=(("B", 1),))))


def test_a_missing_fanout_netlist_fails_with_its_path(tmp_path):
    missing = tmp_path / "nowhere" / "sky130_fd_sc_hd__inv_1.spice"
    setup = strike.Setup(load_ff=0.0, fanout=strike.Fanout(HD + "inv_1", str(missing), 2))
    with pytest.raises(UsageError, match=f"missing netlist {missing} of the fan-out's sky130_fd_sc_hd__inv_1"):
        strike.fanout_cell(kits.HD, setup)
    with pytest.raises(UsageError, match=f"missing extracted netlist {tmp_path}/build/extracted/sky130_fd_sc_hd__inv_1.spice"):
        studies.gate_setup(kits.HD, tmp_path, HD + "inv_1", 2, head("inv_1"))


def test_the_setup_conditions_name_the_gates_and_their_netlist():
    assert conditions.setup_conditions(strike.DEFAULT_SETUP) == [("load_fF", "5"), ("tau_alpha_ps", "5"), ("tau_beta_ps", "1")]
    netlist = kits.HD.netlist(HD + "nand2_1", PROJECT)
    setup = studies.gate_setup(kits.HD, PROJECT, HD + "nand2_1", 2, head("nand2_1"))
    assert conditions.setup_conditions(setup) == [
        ("load_fF", "0"), ("tau_alpha_ps", "5"), ("tau_beta_ps", "1"),
        ("fanout", "2 x sky130_fd_sc_hd__nand2_1, A on the struck net, B tied high, 1 fF on each output"),
        ("fanout netlist sky130_fd_sc_hd__nand2_1", f"sha256 {hashlib.sha256(netlist.read_bytes()).hexdigest()}")]
    # the pins job's conditions of the default setup give way to the variant's, in their place
    recorded = [["ngspice", "ngspice-45"], ["load_fF", "5"], ["tau_alpha_ps", "5"], ["tau_beta_ps", "1"], ["netlist kind", "x"]]
    placed = studies._with_setup(recorded, conditions.setup_conditions(setup))
    assert [name for name, _ in placed] == ["ngspice", "load_fF", "tau_alpha_ps", "tau_beta_ps", "fanout",
                                            "fanout netlist sky130_fd_sc_hd__nand2_1", "netlist kind"]
    assert placed[1] == ["load_fF", "0"]
    for garbled in (recorded[:1] + recorded[2:], recorded + [["load_fF", "5"]]):
        with pytest.raises(RunError, match="hold load_fF"):
            studies._with_setup(garbled, conditions.setup_conditions(setup))


def test_width_at_a_charge_of_a_state():
    found = {"table": [[8.0, 0.0, 0.1, []], [16.0, 40.0, -0.2, []], [32.0, 60.0, -0.5, []]]}
    assert studies.width_at(found, 7.9) == 0.0
    assert studies.width_at(found, 16.0) == 40.0
    # halfway in ln Q between 16 and 32 fC, the square root of the mean of 40^2 and 60^2
    assert studies.width_at(found, 16.0 * 2 ** 0.5) == pytest.approx(math.sqrt((1600 + 3600) / 2))
    with pytest.raises(ValueError, match="outside the table"):
        studies.width_at(found, 33.0)


def test_the_load_sentence_by_hand():
    def fitted(tau, inflexion, table):
        return {"output": "Y", "when": "!A", "level": "high", "qcrit_fc": table[0][0], "q_inflexion_fc": inflexion, "table": table,
                "fit": {"k_fc": 0.1, "tau_ps": tau, "fit_error_pct": 2.0}, "fit_error_ratio": 0.1, "fit_residual_ratio": 0.1,
                "fit_note": ""}

    gates = fitted(9.0, 16.0, [[8.0, 0.0], [16.0, 80.0]])
    capacitor = fitted(6.0, 16.0, [[8.0, 0.0], [16.0, 92.0]])
    wider = fitted(9.5, 16.0, [[8.0, 0.0], [16.0, 88.0]])
    for loads in ([(None, "high", 4.8, gates, capacitor), (None, "high", 4.8, gates, wider)],
                  [(None, "high", 4.8, gates, wider), (None, "high", 4.8, gates, capacitor)]):
        sentence, = studies.load_discussion(loads)
        # tau_fit shifts of -3.0 and +0.5 ps; widths 92 and 88 ps against 80 ps, +15% and +10%
        assert "moves by -3.00 to +0.50 ps (median -1.25 ps) and is lower in 1 of 2" in sentence
        assert "by +10.0% to +15.0% (median +12.5%)" in sentence
    assert "cannot be compared" in studies.load_discussion([(None, "high", 4.8, gates, {**capacitor, "fit": None})])[0]


def test_a_run_without_its_load_is_refused():
    data = {"variants": [{"label": "inv_1 FO2", "load": "gates"}, {"label": "inv_1 FO2 capacitor"}]}
    row = studies.ROWS[0]
    assert studies._variant(data, row, studies.GATES)["label"] == "inv_1 FO2"
    with pytest.raises(UsageError, match="is not loaded by capacitor"):
        studies._variant(data, row, studies.CAPACITOR)
    with pytest.raises(UsageError, match="has no run of inv_1 FO4"):
        studies._variant(data, studies.ROWS[1], studies.GATES)


# second simulation: our own deck of inv_1 held high driving two inv_1, against the study's bench

STUDY_STRIKE = """
import json, sys
import ecglitchwatch
from ecglitchwatch import characterise, kits, studies, strike
from ecglitchwatch.errors import BenchError

project, folder, charge = sys.argv[1], sys.argv[2], float(sys.argv[3])
name = "sky130_fd_sc_hd__inv_1"
outcome = {"package": ecglitchwatch.__file__, "width_ps": None, "error": ""}
try:
    head = {"cell": name, "inputs": ["A"], "truth": {"Y": ["high", "low"]}}
    setup = studies.gate_setup(kits.HD, project, name, 2, head)
    *_, bench = characterise.open_bench(kits.HD.name, name, "tt", project, folder, strike.DEFAULT_OPTIONS, setup)
    with bench:
        outcome["width_ps"] = bench.strike({"A": 0}, "Y", "high", charge).width_ps
except BenchError as error:
    outcome["error"] = f"{type(error).__name__}: {error}"
print(json.dumps(outcome))
"""

OWN_DECK = """* inv_1 held high at tt driving two inv_1, struck from its output to VNB
.include {header}
.include {netlist}
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
Vpwr vpwr 0 1.8
Vpb vpb 0 1.8
Vgnd vgnd 0 0
Vnb vnb 0 0
Va a 0 0
Xstruck a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
Xgate1 y vgnd vnb vpb vpwr out1 sky130_fd_sc_hd__inv_1
Xgate2 y vgnd vnb vpb vpwr out2 sky130_fd_sc_hd__inv_1
Cout1 out1 0 1f
Cout2 out2 0 1f
* Eq. 1 from 50 ps, tau_beta 1 ps and tau_alpha 5 ps
Istrike y vnb EXP(0 {ipeak:.10e} 50p 1p 50p 5p)
.control
tran 0.1p 550p
wrdata glitch.txt v(y)
quit
.endc
.end
"""

# 40 fC lies above the inflexion of this state (22.63 fC in the study's run)
CHARGE_FC = 40.0


def own_width_ps(folder):
    """Width at 0.9 V of the glitch in our own deck's waveform, from its two crossings."""
    times, volts = np.loadtxt(folder / "glitch.txt", usecols=(0, 1), unpack=True)
    below = volts < 0.9
    edges = np.flatnonzero(below[1:] != below[:-1])
    assert len(edges) == 2, f"{len(edges)} crossings of 0.9 V"
    crossings = [times[i] + (0.9 - volts[i]) * (times[i + 1] - times[i]) / (volts[i + 1] - volts[i]) for i in edges]
    return (crossings[1] - crossings[0]) * 1e12


def test_the_gate_load_against_our_own_deck(tmp_path):
    (tmp_path / "header.spice").write_text(kits.header(kits.HD, kits.HD.corner("tt")))
    deck = OWN_DECK.format(header=tmp_path / "header.spice", netlist=kits.HD.netlist(HD + "inv_1", PROJECT),
                           ipeak=CHARGE_FC * 1e-15 / 4e-12)
    roots = {"study": PROJECT, "left out": patched_copy(tmp_path / "left", "fanout_left_out.patch"),
             "wrong pin": patched_copy(tmp_path / "wrong", "fanout_wrong_pin.patch")}
    own, outcomes = run_against_own_deck(tmp_path, deck, STUDY_STRIKE, roots, lambda name: [repr(CHARGE_FC)], PROJECT)
    for name, outcome in outcomes.items():
        assert outcome["error"] == "", f"{name}: {outcome['error']}"

    expected = own_width_ps(own)
    assert 60 < expected < 150
    assert outcomes["study"]["width_ps"] == pytest.approx(expected, abs=0.1)
    for name in ("left out", "wrong pin"):
        assert abs(outcomes[name]["width_ps"] - expected) > 0.1, f"{name}: the comparison does not see the planted bug"


def load_data(capacitor_states):
    def run(label, load, states):
        return {"label": label, "load": load, "setup": {"load_ff": 4.846, "fanout": None}, "result": {"states": states}}

    def held(when, level, qcrit):
        return {**state(when, level, qcrit), "table": [[qcrit, 0.0], [2 * qcrit, 50.0]]}

    gates = [held("!A", "high", 6.7), held("A", "low", 8.7)]
    variants = []
    for row in studies.ROWS:
        if row.paper is not None:
            variants += [run(row.label, studies.GATES, gates), run(f"{row.label} capacitor", studies.CAPACITOR, capacitor_states(held))]
    return {"variants": variants}


def test_the_loads_are_compared_in_one_state():
    rows = studies.load_rows(load_data(lambda held: [held("A", "low", 9.4), held("!A", "high", 7.7)]))
    assert len(rows) == 14
    row, level, capacitor_ff, gates, capacitor = rows[0]
    assert (row.label, level, capacitor_ff) == ("inv_1 FO2", "high", 4.846)
    assert (gates["when"], gates["qcrit_fc"], capacitor["when"], capacitor["qcrit_fc"]) == ("!A", 6.7, "!A", 7.7)
    with pytest.raises(UsageError, match="capacitor has no single state Y !A"):
        studies.load_rows(load_data(lambda held: [held("A", "low", 9.4)]))
    with pytest.raises(RunError, match="!A is held low with a capacitor and high with gates"):
        studies.load_rows(load_data(lambda held: [held("!A", "low", 7.7), held("A", "low", 9.4)]))
