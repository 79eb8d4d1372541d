"""Our own solver against the closed form of Eq. 4 and against ngspice on the same equivalent circuit."""

import pytest

from conftest import VDD, eq5_width_ps, exact_qcrit
from ecglitchwatch import node as node_model
from ecglitchwatch import solver

R, C = 4e3, 25e-15


def width_error(charge, steps, method, level="high"):
    (width, _), = solver.glitches(solver.Node(R, C, VDD, level), [charge], steps=steps, method=method)
    exact = eq5_width_ps(charge, R, C)
    return abs(width - exact) / exact


@pytest.mark.parametrize("level", ["high", "low"])
def test_rc_node_against_eq4(level):
    qcrit = exact_qcrit(R, C)
    for charge in (1.2 * qcrit, 2.5 * qcrit, 10 * qcrit):
        assert width_error(charge, solver.STEPS, "trap", level) < 0.001, charge
        assert width_error(charge, solver.STEPS, "euler", level) < 0.01, charge


def test_error_falls_as_the_step_count_doubles():
    charge = 1.2 * exact_qcrit(R, C)
    for method in ("trap", "euler"):
        errors = [width_error(charge, steps, method) for steps in (2500, 5000, 10000)]
        assert errors[0] > errors[1] > errors[2], (method, errors)
    # second order against first order
    trap = [width_error(charge, steps, "trap") for steps in (2500, 5000)]
    assert trap[0] / trap[1] > 3


def test_levels_mirror():
    charges = [40.0, 90.0]
    for diode in (None, 0.8):
        high = solver.Node(R, C, VDD, "high", 60.0 if diode else None, diode)
        low = solver.Node(R, C, VDD, "low", 60.0 if diode else None, diode)
        for (width_high, extreme_high), (width_low, extreme_low) in zip(solver.glitches(high, charges), solver.glitches(low, charges)):
            assert width_high == pytest.approx(width_low, rel=1e-12)
            assert VDD - extreme_high == pytest.approx(extreme_low, rel=1e-12)


def test_diode_clamps_the_excursion():
    charges = [20.0, 200.0]
    plain = solver.glitches(solver.Node(R, C, VDD, "low"), charges)
    clamped = solver.glitches(solver.Node(R, C, VDD, "low", 40.0, 0.7), charges)
    # 20 fC stays below Vdd + u, so the diode never conducts
    assert clamped[0] == pytest.approx(plain[0], rel=1e-12)
    assert plain[1][1] > 6.0 and clamped[1][1] < plain[1][1] - 3.0
    assert clamped[1][0] < plain[1][0]


# made-up values, none of them from an extraction or a fit
CIRCUITS = [
    (1.5e3, 12e-15, 40.0, 0.9),
    (6e3, 5e-15, 150.0, 0.55),
]
CHARGES = [13.0, 29.0, 71.0, 230.0]


@pytest.mark.parametrize("values", CIRCUITS)
@pytest.mark.parametrize("level", ["high", "low"])
@pytest.mark.parametrize("diode", [False, True])
def test_solver_against_ngspice(tmp_path, values, level, diode):
    r, c, r_diode, u = values
    node = solver.Node(r, c, VDD, level, r_diode, u) if diode else solver.Node(r, c, VDD, level)
    ours = solver.glitches(node, CHARGES)
    with node_model.NodeDeck(node, tmp_path / "deck") as deck:
        theirs = deck.glitches(CHARGES)
    assert any(width > 0 for width, _ in theirs)
    for charge, (width, _), (reference, _) in zip(CHARGES, ours, theirs):
        assert node_model.solver_ratio(width, reference) <= 1, (charge, width, reference)


def test_solver_ratio_limits():
    # 1% of 101 ps is 1.01 ps
    assert node_model.solver_ratio(100.0, 101.0) < 1 < node_model.solver_ratio(99.98, 101.0)
    # 0.2 ps below 20 ps
    assert node_model.solver_ratio(10.19, 10.0) < 1 < node_model.solver_ratio(10.21, 10.0)
    assert node_model.solver_ratio(9.79, 10.0) > 1


def test_bad_inputs_fail():
    node = solver.Node(R, C, VDD, "high")
    with pytest.raises(ValueError, match="step count must be a positive whole number, not 0"):
        solver.glitches(node, [40.0], steps=0)
    with pytest.raises(ValueError, match="step count"):
        solver.waveforms(node, [40.0], steps=2.5)
    with pytest.raises(ValueError, match="c_f must be a positive number"):
        solver.Node(R, -C, VDD, "high")
    with pytest.raises(ValueError, match="level must be high or low"):
        solver.Node(R, C, VDD, "middle")
    with pytest.raises(ValueError, match="needs both r_diode_ohm and u_v"):
        solver.Node(R, C, VDD, "high", 50.0)
    with pytest.raises(ValueError, match="node model parameter c_f is missing"):
        solver.node_from({"r_ohm": R, "r_diode_ohm": 50.0, "u_v": 0.8}, VDD, "high")
    with pytest.raises(ValueError, match="node model parameter u_v is missing"):
        solver.node_from({"r_ohm": R, "c_f": C, "r_diode_ohm": 50.0, "u_v": None}, VDD, "high")
    with pytest.raises(ValueError, match="charges must be positive"):
        solver.glitches(node, [40.0, -1.0])
    with pytest.raises(ValueError, match="method"):
        solver.glitches(node, [40.0], method="gear")


def test_no_return_fails():
    slow = solver.Node(1e9, 10e-15, VDD, "high")
    with pytest.raises(solver.NoReturn):
        solver.glitches(slow, [60.0], steps=2000)


def test_a_charge_keeps_its_step_when_another_charges_window_doubles():
    # hdll's xor2_1 at ss, X held high in !A&B: the RC node at 512 fC needs a window of 4,000 ps, and 7.025 fC
    # solved beside it at that window's step gave 8.88 ps against ngspice's 9.86 ps
    node = solver.Node(63778.44784517427, 9.33201189100694e-15, 1.44, "high")
    (small, _), (large, _) = solver.glitches(node, [7.025, 512.0])
    assert small == solver.glitches(node, [7.025])[0][0] and large == solver.glitches(node, [512.0])[0][0]
    assert small == pytest.approx(9.86, abs=0.2) and large > 2000
    with pytest.raises(solver.NoReturn):
        solver.glitches(node, [7.025, 512.0], extensions=2)
