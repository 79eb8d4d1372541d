"""The receiver behind the struck output: its deck, the Qcrit2 search, the second table and a second simulation."""

import math
import re

import numpy as np
import pytest

from conftest import PACKAGE, patched_copy, run_against_own_deck
from ecglitchwatch import characterise, cli, kits, search, strike, sweep
from ecglitchwatch.errors import RunError, UsageError

PROJECT = PACKAGE.parent
HD = "sky130_fd_sc_hd__"


class Stub:
    """A bench of known glitches: both widths follow the square-root form above their own critical charges."""

    def __init__(self, qcrit, qcrit2, vdd=1.8, level="high", scale=40.0, second_scale=30.0):
        self.vdd, self.level = vdd, level
        self.qcrit, self.qcrit2 = qcrit, qcrit2
        self.scale, self.second_scale = scale, second_scale
        self.charges = []

    def glitch(self, charge):
        self.charges.append(charge)
        half = self.vdd / 2
        # extremes move smoothly through Vdd/2 at each critical charge
        extreme = half * (self.qcrit / charge) if self.level == "high" else self.vdd - half * (self.qcrit / charge)
        second = None
        if self.qcrit2 is not None:
            reached = half * (charge / self.qcrit2)
            second = reached if self.level == "high" else self.vdd - reached
        elif self.level == "high":
            second = 0.2
        else:
            second = self.vdd - 0.2
        width = self.scale * math.sqrt(math.log(charge / self.qcrit)) if charge > self.qcrit else 0.0
        second_width = (self.second_scale * math.sqrt(math.log(charge / self.qcrit2))
                        if self.qcrit2 is not None and charge > self.qcrit2 else 0.0)
        return strike.Glitch(charge, width, extreme, 150.0, (), second_width, second)


def test_qcrit2_below_qcrit_gives_a_second_table_below_qcrit():
    stub = Stub(qcrit=20.0, qcrit2=10.0)
    first = search.find_qcrit(lambda charge: stub.glitch(charge).extreme_v - stub.vdd / 2)
    second = characterise.second_stage(stub, {"A": 0}, "Y", "high", stub.glitch, inflexion=64.0)
    assert second["qcrit_fc"] == pytest.approx(10.0, rel=2e-3)
    assert first.qcrit_fc == pytest.approx(20.0, rel=2e-3)
    assert second["qcrit_fc"] < first.qcrit_fc
    below = [row[0] for row in second["table"][1:] if row[0] < first.qcrit_fc]
    # the grid charges 2^(n/4) from 11.31 to 19.03 fC
    assert [round(charge, 2) for charge in below] == [11.31, 13.45, 16.0, 19.03]
    assert second["level"] == "low" and second["filtered_fc"] is None
    # the second fit starts at the first table charge at or above both the inflexion and Qcrit2
    assert second["fit_start_fc"] == 64.0
    early = characterise.second_stage(stub, {"A": 0}, "Y", "high", stub.glitch, inflexion=5.0)
    assert early["fit_start_fc"] == pytest.approx(2 ** 3.5)


def test_a_filtered_receiver_stops_at_512_fc():
    stub = Stub(qcrit=20.0, qcrit2=None)
    second = characterise.second_stage(stub, {"A": 0}, "Y", "high", stub.glitch, inflexion=64.0)
    assert stub.charges[:5] == [2.0, 8.0, 32.0, 128.0, 512.0]
    assert max(stub.charges) == 512.0
    assert (second["qcrit_fc"], second["filtered_fc"], second["table"]) == (None, 512.0, [])
    assert second["extreme_v"] == pytest.approx(0.2)
    assert second["fit_note"] == "filtered up to 512 fC"


def test_a_receiver_first_flipped_at_512_fc_gives_qcrit2_below_it():
    tried = []

    def objective(charge):
        tried.append(charge)
        return math.log(400.0 / charge)

    found = search.find_qcrit(objective, top_fc=512.0)
    assert tried[:5] == [2.0, 8.0, 32.0, 128.0, 512.0]
    assert found.filtered_fc is None
    assert found.qcrit_fc == pytest.approx(400.0, rel=1e-3) and found.qcrit_fc < 512.0
    assert max(tried) == 512.0


def test_the_bracket_cap_is_only_where_asked():
    # without a cap the search goes on past 512 fC as the first stage's does
    found = search.find_qcrit(lambda charge: math.log(1000.0 / charge))
    assert found.qcrit_fc == pytest.approx(1000.0, rel=1e-3) and found.filtered_fc is None
    # a cap just below the next step stops the bracket before it
    capped = search.find_qcrit(lambda charge: math.log(1000.0 / charge), top_fc=2047.0)
    assert capped.filtered_fc == 512.0 and capped.qcrit_fc is None


def _row(when, level, qcrit, qcrit2):
    counters = {"strikes": 1, "repeated": 0, "reruns": 0, "strike_seconds": 0.1, "load_seconds": 0.0, "job_seconds": 1.0}
    second = {"qcrit_fc": qcrit2, "search_runs": 9}
    return {"output": "Y", "when": when, "level": level, "qcrit_fc": qcrit, "search_runs": 8, "counters": dict(counters),
            "second": second}


def _head():
    counters = {"strikes": 0, "repeated": 0, "reruns": 0, "strike_seconds": 0.0, "load_seconds": 0.0, "job_seconds": 1.0}
    return {"cell": "cell", "corner": "tt", "inputs": ["A", "B"], "outputs": ["Y"], "counters": counters,
            "truth": {"Y": ["high", "high", "high", "low"]}, "receiver": {"cell": HD + "inv_1"}}


@pytest.mark.parametrize("values", [(30.0, 40.0), (40.0, 30.0)])
def test_the_least_qcrit2_over_states_in_both_orders(values):
    rows = [_row("!A&!B", "high", 10.0, values[0]), _row("!A&B", "high", 12.0, values[1]), _row("A&!B", "high", 11.0, None),
            _row("A&B", "low", 9.0, 25.0)]
    found = characterise.assemble(_head(), rows)
    least = "!A&!B" if values[0] < values[1] else "!A&B"
    assert found["least_second"]["Y"]["high"] == [least, 30.0]
    assert found["least_second"]["Y"]["low"] == ["A&B", 25.0]
    assert found["least"]["Y"]["high"] == ["!A&!B", 10.0]
    assert found["counters"]["second_searches"] == [9, 9, 9, 9]


def test_a_receiver_run_needs_every_second_stage():
    rows = [_row("!A&!B", "high", 10.0, 30.0), _row("!A&B", "high", 12.0, 31.0), _row("A&!B", "high", 11.0, 32.0),
            _row("A&B", "low", 9.0, 25.0)]
    del rows[2]["second"]
    with pytest.raises(Exception, match="without its second stage"):
        characterise.assemble(_head(), rows)


# finding 29: inv_8 with Y held low (A) at ss, Qcrit2 44.403 fC; the widths measured at the grid and inside its second interval
FINDING_29 = [(44.403, 0.0), (45.255, 13.41), (47.258, 27.15), (47.958, 30.83), (49.351, 37.67), (51.613, 46.3), (53.817, 54.03),
              (64.0, 63.21)]


def finding_29_strike(charge):
    """A glitch whose second width follows the measured points, straight in ln Q between them and Eq. 17-like above 64 fC."""
    if charge > 64.0:
        width = 63.21 + 9.0 * math.log(charge / 64.0)
    else:
        logs = [math.log(q) for q, _ in FINDING_29]
        width = float(np.interp(math.log(charge), logs, [w for _, w in FINDING_29]))
    return strike.Glitch(charge, 0.0, 0.0, 150.0, (), width, 1.0)


def test_the_second_table_refines_a_quarter_point_below_the_fit_start():
    table, held = sweep.build_table(44.403, finding_29_strike, width=sweep.second_width, quartered=sweep.below_start(64.0))
    low, high = sweep._key(2 ** 5.5), sweep._key(2 ** 5.75)
    quarter = sweep._key(sweep.between(low, high, 0.25))
    assert quarter == pytest.approx(47.258, abs=1e-3)
    assert quarter in table
    # the first stage's rule holds out only the midpoint of that interval, which passes, so nothing is refined there
    plain, plain_held = sweep.build_table(44.403, finding_29_strike, width=sweep.second_width)
    middle = sweep._key(sweep.between(low, high, 0.5))
    assert quarter not in plain and quarter not in plain_held
    widths = sweep.table_widths(plain, sweep.second_width)
    assert sweep.error_ratio(sweep.interpolate(widths, middle), plain_held[middle].second_width_ps) < 1
    assert sweep.error_ratio(sweep.interpolate(widths, quarter), finding_29_strike(quarter).second_width_ps) > 1


def test_the_quartered_intervals_end_at_the_fit_start():
    charges = [44.403, 45.255, 53.817, 64.0, 76.1, 90.5]
    assert sweep.below_start(60.0)(charges) == [0, 1, 2]
    assert sweep.below_start(64.0)(charges) == [0, 1, 2]
    assert sweep.below_start(64.1)(charges) == [0, 1, 2, 3]
    assert sweep.below_start(None)(charges) == [0, 1, 2, 3, 4]
    assert sweep.below_start(100.0)(charges) == [0, 1, 2, 3, 4]
    assert sweep.first_interval(charges) == [0]


def test_receiver_names_and_netlists(tmp_path):
    assert [entry.receiver for entry in kits.KITS.values()] == [HD + "inv_1", "sky130_fd_sc_hdll__inv_1", "sg13g2_inv_1"]
    assert kits.receiver(kits.HDLL) == "sky130_fd_sc_hdll__inv_1"
    with pytest.raises(UsageError, match=r"'nokit_inv_1' is no kit's receiver \(known receivers: sky130_fd_sc_hd__inv_1"):
        kits.receiver(kits.HD, "nokit_inv_1")
    with pytest.raises(UsageError, match="is the receiver of sky130_fd_sc_hd, not of sg13g2_stdcell"):
        kits.receiver(kits.SG13G2, HD + "inv_1")
    missing = tmp_path / "build" / "extracted" / "sg13g2_inv_1.spice"
    with pytest.raises(UsageError, match=re.escape(f"missing extracted netlist {missing} (run: signoff extract signoff/sg13g2.toml sg13g2_inv_1)")):
        characterise.receiver_setup(kits.SG13G2, tmp_path)
    setup = characterise.receiver_setup(kits.HD, PROJECT)
    assert (setup.load_ff, setup.receiver.load_ff, setup.receiver.cell) == (2.0, 2.0, HD + "inv_1")


def test_make_extracts_every_receiver():
    text = (PROJECT / "Makefile").read_text()
    rule = text.split("extract-receivers: setup\n", 1)[1].split("\n\n", 1)[0]
    for entry in kits.KITS.values():
        assert f"signoff extract {entry.configuration} {entry.receiver} " in rule
    assert re.search(r"^test: .*extract-receivers", text, re.M) and re.search(r"^characterise: .*extract-receivers", text, re.M)


def test_receiver_of_no_kit_exits_2(capsys):
    assert cli.main(["characterise", "--receiver", "nokit_inv_1", "--cells", HD + "inv_8", "--out", "/nonexistent"]) == 2
    assert "known receivers: sky130_fd_sc_hd__inv_1 (sky130_fd_sc_hd)" in capsys.readouterr().err


def test_a_setup_takes_a_receiver_or_a_fanout():
    receiver = strike.Receiver(HD + "inv_1", "x.spice")
    fanout = strike.Fanout(HD + "inv_1", "x.spice", 2)
    with pytest.raises(UsageError, match="a fan-out or a receiver, not both"):
        strike.Setup(load_ff=2.0, fanout=fanout, receiver=receiver)
    with pytest.raises(UsageError, match="must not be negative"):
        strike.Receiver(HD + "inv_1", "x.spice", -0.001)


def test_the_receiver_deck():
    kit = kits.HD
    netlist = kit.netlist(HD + "inv_8", PROJECT)
    from ecglitchwatch import cells

    cell = cells.load(kit, HD + "inv_8", netlist)
    receiver = cells.load(kit, HD + "inv_1", kit.netlist(HD + "inv_1", PROJECT))
    setup = characterise.receiver_setup(kit, PROJECT)
    deck = strike.build_deck(cell, kit.corner("tt"), "header.spice", netlist, kit, setup, load=receiver)
    assert "Cload_Y y 0 2f" in deck
    assert "Xreceiver_y_1 y vgnd vnb vpb vpwr receiver_y_1_y sky130_fd_sc_hd__inv_1" in deck
    assert "Creceiver_y_1_y receiver_y_1_y 0 2f" in deck
    assert "v(receiver_y_1_y)" in deck
    plain = strike.build_deck(cell, kit.corner("tt"), "header.spice", netlist, kit)
    assert "Cload_Y y 0 5f" in plain and "receiver" not in plain
    wide = cells.load(kit, HD + "nand2_1", kit.netlist(HD + "nand2_1", PROJECT))
    with pytest.raises(UsageError, match="must have the one input A and one output"):
        strike.build_deck(cell, kit.corner("tt"), "header.spice", netlist, kit, setup, load=wide)


# second simulation: our own deck of inv_8 held high in !A driving inv_1 through 2 fF, against the bench

OWN_DECK = """* inv_8 held high at tt driving inv_1 through 2 fF, 2 fF on inv_1's output, struck from its output to VNB
.include {header}
.include {netlist}
.include {receiver}
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
Vpwr vpwr 0 1.8
Vpb vpb 0 1.8
Vgnd vgnd 0 0
Vnb vnb 0 0
Va a 0 0
Xstruck a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
Cnet y 0 2f
Xreceiver y vgnd vnb vpb vpwr out sky130_fd_sc_hd__inv_1
Cout out 0 2f
* Eq. 1 from 50 ps, tau_beta 1 ps and tau_alpha 5 ps
Istrike y vnb EXP(0 {ipeak:.10e} 50p 1p 50p 5p)
.control
tran 0.1p 550p
wrdata glitch.txt v(y) v(out)
quit
.endc
.end
"""

BENCH_STRIKE = """
import json, sys
import ecglitchwatch
from ecglitchwatch import characterise, kits, strike
from ecglitchwatch.errors import BenchError

project, folder = sys.argv[1], sys.argv[2]
charges = [float(word) for word in sys.argv[3:]]
outcome = {"package": ecglitchwatch.__file__, "glitches": [], "error": ""}
try:
    setup = characterise.receiver_setup(kits.HD, project)
    *_, bench = characterise.open_bench(kits.HD.name, "sky130_fd_sc_hd__inv_8", "tt", project, folder, strike.DEFAULT_OPTIONS, setup)
    with bench:
        outcome["levels"] = bench.held_levels({"A": 0})
        for charge in charges:
            glitch = bench.strike({"A": 0}, "Y", "high", charge)
            outcome["glitches"].append([glitch.width_ps, glitch.second_width_ps, glitch.second_extreme_v])
except BenchError as error:
    outcome["error"] = f"{type(error).__name__}: {error}"
print(json.dumps(outcome))
"""

CHARGE_FC = 64.0
# the receiver filters the glitch of this charge
FILTERED_FC = 26.0


def crossings(times, volts, level):
    """Times of the crossings of 0.9 V, by linear interpolation between samples."""
    beyond = volts < 0.9 if level == "high" else volts > 0.9
    edges = np.flatnonzero(beyond[1:] != beyond[:-1])
    return [times[i] + (0.9 - volts[i]) * (times[i + 1] - times[i]) / (volts[i + 1] - volts[i]) for i in edges]


def own_widths(folder):
    data = np.loadtxt(folder / "glitch.txt")
    times, struck, receiver = data[:, 0], data[:, 1], data[:, 3]
    first, second = crossings(times, struck, "high"), crossings(times, receiver, "low")
    assert len(first) == 2 and len(second) == 2, f"{len(first)} and {len(second)} crossings of 0.9 V"
    return (first[1] - first[0]) * 1e12, (second[1] - second[0]) * 1e12


def test_both_widths_against_our_own_deck(tmp_path):
    (tmp_path / "header.spice").write_text(kits.header(kits.HD, kits.HD.corner("tt")))
    deck = OWN_DECK.format(header=tmp_path / "header.spice", netlist=kits.HD.netlist(HD + "inv_8", PROJECT),
                           receiver=kits.HD.netlist(HD + "inv_1", PROJECT), ipeak=CHARGE_FC * 1e-15 / 4e-12)
    roots = {"bench": PROJECT, "receiver left out": patched_copy(tmp_path / "left", "receiver_left_out.patch"),
             "second width at the struck output": patched_copy(tmp_path / "struck", "second_width_at_struck_output.patch")}
    own, outcomes = run_against_own_deck(tmp_path, deck, BENCH_STRIKE, roots,
                                         lambda name: [repr(CHARGE_FC)] + ([repr(FILTERED_FC)] if name == "bench" else []), PROJECT)
    assert outcomes["bench"]["error"] == "", outcomes["bench"]["error"]
    assert outcomes["bench"]["levels"] == {"Y": "high"}
    assert outcomes["second width at the struck output"]["error"] == ""

    first, second = own_widths(own)
    assert 25 < second < first < 50
    width, second_width, _ = outcomes["bench"]["glitches"][0]
    assert width == pytest.approx(first, abs=0.1)
    assert second_width == pytest.approx(second, abs=0.1)
    # a receiver output that never reaches Vdd/2 is a second width of 0 with its extreme
    _, filtered, extreme = outcomes["bench"]["glitches"][1]
    assert filtered == 0.0 and 0.0 < extreme < 0.9
    found_first, found_second, _ = outcomes["second width at the struck output"]["glitches"][0]
    assert found_first == pytest.approx(first, abs=0.1)
    assert abs(found_second - second) > 0.1, "the comparison does not see the second width read at the struck output"
    # with no gate on its input the receiver's output net is left floating, and the run stops before any width
    left = outcomes["receiver left out"]
    assert left["glitches"] == [] and "singular matrix" in left["error"] and "receiver_y_1_y" in left["error"]


@pytest.mark.parametrize("extra", [[], ["--alone", "--update-baselines"]])
def test_a_receiver_run_is_alone_and_never_updates_the_baselines(extra, capsys, tmp_path):
    arguments = ["characterise", "--receiver", "--cells", HD + "inv_8", "--out", str(tmp_path), *extra]
    assert cli.main(arguments) == 2
    assert "--receiver goes with --alone and without --update-baselines" in capsys.readouterr().err
    assert not (tmp_path / "run.json").exists()


def test_a_second_fit_miss_has_its_own_pending_key():
    from ecglitchwatch import pending

    line = "propagation_fit sky130_fd_sc_hd__inv_8 ss Y A: fit_error_ratio 1.020 fit_residual_ratio 0.500 with 1 Eq. 17 segments"
    assert pending.miss_key(line) == "glitch:propagation_fit:sky130_fd_sc_hd__inv_8/ss/Y/A"
    assert pending.miss_key(line.replace("propagation_fit", "fit", 1)) == "glitch:fit:sky130_fd_sc_hd__inv_8/ss/Y/A"
    with pytest.raises(UsageError, match="unparsed miss line"):
        pending.miss_key(line.replace("propagation_fit", "propagation", 1))


def test_the_conditions_name_the_receiver_and_both_loads():
    from ecglitchwatch import conditions

    netlist = kits.HD.netlist(HD + "inv_1", PROJECT)
    setup = strike.Setup(load_ff=2.0, receiver=strike.Receiver(HD + "inv_1", str(netlist), 3.0))
    found = dict(conditions.setup_conditions(setup))
    assert (found["load_fF"], found["receiver"], found["receiver_load_fF"]) == ("2", HD + "inv_1", "3")
    assert found[f"receiver netlist {HD}inv_1"] == f"sha256 {conditions.digest(netlist)}"
    assert not any(name.startswith("receiver") for name in dict(conditions.setup_conditions(strike.DEFAULT_SETUP)))


def test_a_qcrit2_at_the_top_of_the_grid_fails_its_job():
    stub = Stub(qcrit=20.0, qcrit2=None)
    stub.cell = type("Cell", (), {"name": "stub"})()

    def glitch(charge):
        # the receiver passes the glitch from 512 fC on, and never below it
        found = stub.glitch(charge)
        found.second_extreme_v = 0.2 if charge < 512.0 else 1.0
        return found

    with pytest.raises(RunError, match=r"stub Y !A: second table: no grid charge lies between Qcrit2? 512 fC and 512 fC"):
        characterise.second_stage(stub, {"A": 0}, "Y", "high", glitch, inflexion=64.0)


def test_the_report_gives_the_least_qcrit2_and_the_filtered_states():
    from ecglitchwatch import report

    def second(qcrit2, ratio):
        return {"qcrit_fc": qcrit2, "filtered_fc": None if qcrit2 else 512.0, "table_error_ratio": ratio, "fit_error_ratio": None,
                "fit": None}

    states = [{"output": "Y", "level": "high", "second": second(40.0, 0.5)}, {"output": "Y", "level": "high", "second": second(None, None)},
              {"output": "Y", "level": "low", "second": second(None, None)}]
    result = {"cell": HD + "inv_8", "corner": "ss", "outputs": ["Y"], "states": states, "least_second": {"Y": {"high": ["!A", 40.0]}}}
    lines = report.second_summary([result]).splitlines()
    assert lines[2] == "| inv_8 | ss | Y | high | 40.000 | !A | 1 of 2 | 0.500 | - | 0 of 2 |"
    assert lines[3] == "| inv_8 | ss | Y | low | - | - | 1 of 1 | - | - | 0 of 1 |"
