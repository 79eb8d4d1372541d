"""Node model: Eqs. 8 and 9 against worked values, r, c, r' and u from circuits of known values, and the figures of one state."""

import math

import pytest

from conftest import CASES, CORNER, HEADER, VDD, case_cell, case_params, open_bench
from ecglitchwatch import kits, node as node_model, solver, strike
from ecglitchwatch.errors import RunError
from ecglitchwatch.fit import diode_line

HELD = {"A": 0}


def test_eq8_eq9_against_worked_values():
    # The package's own tau_alpha and tau_beta (5 ps and 1 ps) are used, so swapped values fail here.
    # rc = 20 ps: t_max = 20 * 5 / (5 - 20) * ln(5 / 20) = 9.24196 ps
    # Q_min = 10 fF * 1.8 V / 2 * (5 - 1) ps * exp(5 / (5 - 20) * ln(5 / 20)) / 5 ps = 11.42929 fC
    assert node_model.t_max_ps(2000.0, 10e-15) == pytest.approx(9.24196, rel=1e-5)
    assert node_model.q_min_fc(2000.0, 10e-15, 1.8) == pytest.approx(11.42929, rel=1e-5)
    # rc = 2 ps: t_max = 2 * 5 / 3 * ln(2.5) = 3.05430 ps, Q_min = 4 fF * 0.9 V * 4 ps * 2.5^(5/3) / 5 ps = 13.26251 fC
    assert node_model.t_max_ps(500.0, 4e-15) == pytest.approx(3.05430, rel=1e-5)
    assert node_model.q_min_fc(500.0, 4e-15, 1.8) == pytest.approx(13.26251, rel=1e-5)


def test_eq8_eq9_where_rc_equals_tau_alpha():
    # t_max tends to tau_alpha and Q_min to Vdd (tau_alpha - tau_beta) e / (2 r)
    for share in (1 - 1e-6, 1.0, 1 + 1e-6):
        c = share * 5e-12 / 1000.0
        assert node_model.t_max_ps(1000.0, c) == pytest.approx(5.0, rel=1e-5)
        assert node_model.q_min_fc(1000.0, c, 1.8) == pytest.approx(1.8 * 4e-12 * 2.718281828 / 2000 * 1e15, rel=1e-5)


def test_eq9_is_the_charge_whose_eq6_peak_is_half_vdd():
    # Eq. 6 alone, without the tau_beta term, peaks at t_max and reaches Vdd/2 at Q_min
    r, c = 2000.0, 10e-15
    rc, alpha = r * c, 5e-12
    ipeak = node_model.q_min_fc(r, c, 1.8) * 1e-15 / 4e-12
    t = node_model.t_max_ps(r, c) * 1e-12
    peak = ipeak * alpha * r / (alpha - rc) * (math.exp(-t / alpha) - math.exp(-t / rc))
    assert peak == pytest.approx(0.9, rel=1e-9)


def test_eq8_eq9_refuse_bad_values():
    with pytest.raises(ValueError, match="positive"):
        node_model.t_max_ps(-1.0, 10e-15)
    with pytest.raises(ValueError, match="positive"):
        node_model.q_min_fc(1000.0, 0.0, 1.8)


def test_r_and_c_of_a_known_node(tmp_path):
    params = case_params("rc_node_high")
    with open_bench("rc_node_high", tmp_path / "run") as bench:
        found = node_model.extract(bench, HELD, "Y", "high")
    assert found["r_ohm"] == pytest.approx(params["rnode"], rel=0.01)
    assert found["c_f"] == pytest.approx(params["cnode"], rel=0.01)


def test_c_includes_the_load(tmp_path):
    params = case_params("rc_node_high")
    bench = strike.Bench(case_cell("rc_node_high"), CORNER, kits.HD, tmp_path / "run", HEADER, CASES / "rc_node_high.spice", strike.Setup(load_ff=5))
    with bench:
        found = node_model.extract(bench, HELD, "Y", "high")
    assert found["c_f"] == pytest.approx(params["cnode"] + 5e-15, rel=0.01)


@pytest.mark.parametrize("name, level", [("rc_diode_high", "high"), ("diode_low", "low")])
def test_all_four_parameters_of_a_known_node(tmp_path, name, level):
    params = case_params(name)
    with open_bench(name, tmp_path / "run") as bench:
        assert bench.held_levels(HELD)["Y"] == level
        found = node_model.extract(bench, HELD, "Y", level)
        u, r_diode = diode_line(*bench.far_rail_sweep(HELD, "Y", level, VDD))
    assert found["r_ohm"] == pytest.approx(params["rnode"], rel=0.01)
    assert found["c_f"] == pytest.approx(params["cnode"], rel=0.01)
    assert u == pytest.approx(params["u"], rel=0.05)
    assert r_diode == pytest.approx(params["rdiode"], rel=0.05)


def test_node_without_capacitance_fails(tmp_path):
    with open_bench("pin_cap", tmp_path / "run") as bench:
        with pytest.raises(RunError, match="no capacitive part"):
            node_model.extract(bench, HELD, "Y", "high")


class StubBench:
    """Stands in for a Bench whose forced output returns the given current."""

    vdd = 1.8

    def __init__(self, current):
        self.current = current
        self.cell = case_cell("stub")

    def forced_current(self, state, output, volts):
        return self.current

    def output_admittance(self, state, output, frequency):
        return complex(1e-4, 1e-4)


def test_current_away_from_the_held_rail_fails():
    assert node_model.extract(StubBench(1e-4), HELD, "Y", "high")["r_ohm"] == pytest.approx(9000.0)
    assert node_model.extract(StubBench(-1e-4), HELD, "Y", "low")["r_ohm"] == pytest.approx(9000.0)
    for current, level in ((-1e-4, "high"), (1e-4, "low"), (0.0, "high")):
        with pytest.raises(RunError, match="no restoring current"):
            node_model.extract(StubBench(current), HELD, "Y", level)


def assessed(tmp_path, widths):
    node = solver.Node(1.5e3, 12e-15, VDD, "low", 40.0, 0.9)
    return node_model.assess(node, 20.0, widths, tmp_path / "node")


def test_assess_reports_the_worst_point_in_both_orders(tmp_path):
    model = {charge: width for charge, (width, _) in zip((25.0, 60.0, 150.0),
                                                            solver.glitches(solver.Node(1.5e3, 12e-15, VDD, "low", 40.0, 0.9), [25.0, 60.0, 150.0]))}
    first = assessed(tmp_path / "first", {25.0: model[25.0] + 6.0, 60.0: model[60.0] + 1.0, 150.0: model[150.0] - 3.0})
    assert first["node_worst_fc"] == 25.0
    assert first["node_error_ps"] == pytest.approx(6.0, abs=1e-6)
    assert first["node_error_ratio"] == pytest.approx(6.0 / max(0.05 * (model[25.0] + 6.0), 2.0), rel=1e-6)
    last = assessed(tmp_path / "last", {25.0: model[25.0] + 1.0, 60.0: model[60.0] - 3.0, 150.0: model[150.0] + 6.0})
    assert last["node_worst_fc"] == 150.0
    assert last["node_error_ps"] == pytest.approx(6.0, abs=1e-6)
    assert first["solver_ratio"] <= 1 and last["solver_ratio"] <= 1
    assert first["q_min_ratio"] == pytest.approx(node_model.q_min_fc(1.5e3, 12e-15, VDD) / 20.0)
    assert [point[0] for point in first["points"]] == [25.0, 60.0, 150.0]


def test_assess_needs_held_out_points(tmp_path):
    with pytest.raises(ValueError, match="no held-out charges"):
        assessed(tmp_path, {})


def test_assess_picks_the_worst_solver_point_in_both_orders(tmp_path, monkeypatch):
    node = solver.Node(1.5e3, 12e-15, VDD, "low", 40.0, 0.9)
    charges = [25.0, 60.0, 150.0]
    ours = {"rc": [width for width, _ in solver.glitches(node.without_diode(), charges)],
            "diode": [width for width, _ in solver.glitches(node, charges)]}
    for offsets, worst, index in (([0.5, 0.1, 0.0], "rc at 25 fC", 0), ([0.0, 0.1, 0.5], "rc at 150 fC", 2)):
        def planted(deck, charges_fc, offsets=offsets):
            kind = "diode" if deck.node.diode else "rc"
            return [(width + (offset if kind == "rc" else 0.0), 0.0) for width, offset in zip(ours[kind], offsets)]

        monkeypatch.setattr(node_model.NodeDeck, "glitches", planted)
        found = node_model.assess(node, 20.0, dict(zip(charges, ours["diode"])), tmp_path / worst.replace(" ", "_"))
        assert found["solver_worst"] == worst
        assert found["solver_error_ps"] == pytest.approx(0.5, abs=1e-9)
        assert found["solver_ratio"] == pytest.approx(node_model.solver_ratio(ours["rc"][index], ours["rc"][index] + 0.5), rel=1e-9)


# hdll's a21oi_1 at ss, Y held high in A1&!A2&!B1, from the run of make KIT=sky130_fd_sc_hdll at 5d2932f: at 6.442 fC the
# RC node peaks about 0.1 mV past Vdd/2, and at the plain steps the solver and ngspice parted by 1.98 ps (ratio 9.9)
THRESHOLD_NODE = solver.Node(63778.44784517427, 8.56446012160595e-15, 1.44, "high", 90.30051388351683, 0.9846225673575241)


def test_a_charge_at_the_rc_nodes_own_threshold_is_solved_again_at_fine_steps(tmp_path):
    found = node_model.assess(THRESHOLD_NODE, 5.587351585654918, {6.441961327: 86.29326862369253, 7.336032346: 152.4838897012427},
                              tmp_path / "node")
    assert found["solver_fine_fc"] == [6.441961327]
    assert found["solver_ratio"] <= 1, found["solver_worst"]
    # the RC widths at the threshold charge, solver and ngspice, both near the 1.81 ps of a 0.005 ps ngspice run
    rc_solver, rc_ngspice = found["points"][0][4], found["points"][0][5]
    assert rc_solver == pytest.approx(1.81, abs=0.05) and rc_ngspice == pytest.approx(1.81, abs=0.05)


@pytest.mark.parametrize("distance_v, refined", [(0.00199, True), (-0.00199, True), (0.00201, False), (-0.00201, False)])
def test_the_fine_steps_take_the_charges_inside_the_band_alone(tmp_path, monkeypatch, distance_v, refined):
    node = solver.Node(1.5e3, 12e-15, VDD, "low", 40.0, 0.9)
    calls = []

    def planted(node, charges, folder, title, setup, fine=1):
        calls.append((list(charges), fine))
        # the second charge peaks at distance_v from Vdd/2 in ngspice's RC run alone
        rows = [[(10.0 + fine, VDD / 4) for _ in charges] for _ in range(4)]
        if fine == 1:
            rows[2][1] = (10.0, VDD / 2 + distance_v)
        return rows

    monkeypatch.setattr(node_model, "both_circuits", planted)
    found = node_model.assess(node, 20.0, {25.0: 10.0, 60.0: 10.0, 150.0: 10.0}, tmp_path)
    assert calls[0] == ([25.0, 60.0, 150.0], 1)
    if refined:
        assert calls[1:] == [([60.0], node_model.FINE)] and found["solver_fine_fc"] == [60.0]
        assert found["points"][1][4] == 10.0 + node_model.FINE and found["points"][0][4] == 11.0
    else:
        assert calls[1:] == [] and found["solver_fine_fc"] == []
