"""Charge grid, width interpolation, error bound and table building with a stand-in strike."""

import math
from types import SimpleNamespace

import pytest

from ecglitchwatch import sweep

QCRIT = 25.0
SLOPE_PS = 20.0


def root_rise(charge):
    """w = a sqrt(ln(Q/Qcrit)), the shape of the width just above Qcrit."""
    return SLOPE_PS * math.sqrt(max(math.log(charge / QCRIT), 0.0))


def relative(value, reference):
    return abs(value - reference) / abs(reference)


class Recorder:
    """Stand-in for a strike: widths from a curve, every charge kept in call order."""

    def __init__(self, curve):
        self.curve = curve
        self.charges = []

    def __call__(self, charge):
        self.charges.append(charge)
        return SimpleNamespace(width_ps=self.curve(charge))


# grid

def test_grid_points():
    for qcrit in (0.3, 2.0 ** 0.1, 24.677161508881948, 100.0, 500.0):
        grid = sweep.grid_above(qcrit)
        assert grid, qcrit
        for charge in grid:
            steps = 4 * math.log2(charge)
            assert abs(steps - round(steps)) < 1e-9
            assert charge > qcrit
        assert grid[-1] == 512.0
        assert grid[0] / 2 ** 0.25 <= qcrit
        for low, high in zip(grid, grid[1:]):
            assert high / low == pytest.approx(2 ** 0.25)


def test_qcrit_on_a_grid_point_is_excluded():
    for qcrit in (32.0, 2.0 ** (19 / 4), 2.0 ** (7 / 4)):
        grid = sweep.grid_above(qcrit)
        assert grid[0] == pytest.approx(qcrit * 2 ** 0.25)
        assert all(charge > qcrit for charge in grid)


def test_grid_stops_at_an_off_grid_top():
    # 600 fC lies between 2^(36/4) = 512 and 2^(37/4) = 609
    assert sweep.grid_above(25.0, top_fc=600.0)[-1] == 512.0


def test_grid_refuses_bad_qcrit():
    for qcrit in (0.0, -1.0, math.nan, math.inf):
        with pytest.raises(ValueError):
            sweep.grid_above(qcrit)


# interpolation

def test_interpolation_exact_on_root_rise():
    charges = [QCRIT] + sweep.grid_above(QCRIT)
    table = [(charge, root_rise(charge)) for charge in charges]
    first = (charges[0] * charges[1]) ** 0.5 * 0.99
    middle = charges[8] * 1.07
    last = charges[-1] / 1.03
    for charge in (first, middle, last, charges[0] * 1.0001):
        assert relative(sweep.interpolate(table, charge), root_rise(charge)) < 1e-9, charge


def test_interpolation_by_hand():
    table = [(40.0, 9.0), (10.0, 0.0), (80.0, 15.0), (20.0, 7.0)]

    def by_hand(charge, q0, w0, q1, w1):
        share = math.log(charge / q0) / math.log(q1 / q0)
        return math.sqrt(w0 ** 2 + share * (w1 ** 2 - w0 ** 2))

    assert sweep.interpolate(table, 13.0) == pytest.approx(by_hand(13.0, 10.0, 0.0, 20.0, 7.0), rel=1e-12)
    assert sweep.interpolate(table, 30.0) == pytest.approx(by_hand(30.0, 20.0, 7.0, 40.0, 9.0), rel=1e-12)
    assert sweep.interpolate(table, 70.0) == pytest.approx(by_hand(70.0, 40.0, 9.0, 80.0, 15.0), rel=1e-12)
    # 13 fC: share ln(1.3)/ln(2) = 0.3785116, width sqrt(49 * 0.3785116) = 4.306631 ps
    assert sweep.interpolate(table, 13.0) == pytest.approx(4.306631, abs=1e-6)


def test_interpolation_at_table_ends():
    table = [(10.0, 0.0), (20.0, 7.0), (40.0, 9.0), (80.0, 15.0)]
    assert sweep.interpolate(table, 10.0) == 0.0
    assert sweep.interpolate(table, 80.0) == 15.0
    assert sweep.interpolate(table, 20.0) == pytest.approx(7.0)


def test_interpolation_outside_table():
    table = [(10.0, 0.0), (20.0, 7.0), (40.0, 9.0), (80.0, 15.0)]
    with pytest.raises(ValueError):
        sweep.interpolate(table, 10.0 * (1 - 1e-9))
    with pytest.raises(ValueError):
        sweep.interpolate(table, 80.0 * (1 + 1e-9))


# error bound

def test_error_ratio_floor_at_10ps():
    assert sweep.error_ratio(12.0, 10.0) == pytest.approx(1.0)
    assert sweep.error_ratio(12.02, 10.0) > 1
    assert sweep.error_ratio(11.98, 10.0) < 1
    assert sweep.error_ratio(7.98, 10.0) > 1
    assert sweep.error_ratio(8.02, 10.0) < 1


def test_error_ratio_share_at_100ps():
    assert sweep.error_ratio(105.0, 100.0) == pytest.approx(1.0)
    assert sweep.error_ratio(105.05, 100.0) > 1
    assert sweep.error_ratio(104.95, 100.0) < 1
    assert sweep.error_ratio(94.95, 100.0) > 1
    assert sweep.error_ratio(95.05, 100.0) < 1


# tables

def expected_held(charges):
    """ln-Q midpoints of every interval and the quarter points of the first."""
    found = [math.sqrt(low * high) for low, high in zip(charges, charges[1:])]
    found += [charges[0] ** 0.75 * charges[1] ** 0.25, charges[0] ** 0.25 * charges[1] ** 0.75]
    return sorted(found)


def test_table_on_root_rise():
    recorder = Recorder(root_rise)
    table, held = sweep.build_table(QCRIT, recorder)
    charges = sorted(table)

    assert charges[0] == QCRIT and table[charges[0]] is None
    assert sweep.table_widths(table)[0] == (QCRIT, 0.0)
    assert len(charges) == 1 + len(sweep.grid_above(QCRIT))
    for charge, grid in zip(charges[1:], sweep.grid_above(QCRIT)):
        assert relative(charge, grid) < 1e-9
        assert table[charge].width_ps == pytest.approx(root_rise(charge))

    wanted = expected_held(charges)
    assert len(held) == len(wanted)
    for charge, hand in zip(sorted(held), wanted):
        assert relative(charge, hand) < 1e-9

    assert len(recorder.charges) == len(charges) - 1 + len(held)
    assert QCRIT not in recorder.charges


def counted_rounds(monkeypatch):
    """One entry per table round, by wrapping the candidate finder that each round calls once."""
    rounds = []
    original = sweep._candidates

    def counting(charges, *rest):
        rounds.append(len(charges))
        return original(charges, *rest)

    monkeypatch.setattr(sweep, "_candidates", counting)
    return rounds


def test_missed_interval_is_refined(monkeypatch):
    rounds = counted_rounds(monkeypatch)
    middle = math.sqrt(64.0 * 2 ** (25 / 4))

    def bumped(charge):
        # 3 ps at the middle of (64, 76.1) fC only: past the 2 ps floor there, under it once the middle is in the table
        return root_rise(charge) + (3.0 if abs(math.log(charge / middle)) < 1e-6 else 0.0)

    table, held = sweep.build_table(QCRIT, Recorder(bumped))
    added = [charge for charge in table if charge != QCRIT and all(relative(charge, grid) > 1e-9 for grid in sweep.grid_above(QCRIT))]
    assert len(added) == 1 and relative(added[0], middle) < 1e-9
    assert table[added[0]].width_ps == pytest.approx(root_rise(middle) + 3.0)
    assert all(relative(charge, middle) > 1e-9 for charge in held)
    assert len(rounds) == 2
    assert max(row[3] for row in sweep.held_out_errors(table, held)) <= 1


def test_refinement_stops_after_three_rounds(monkeypatch):
    rounds = counted_rounds(monkeypatch)
    middle = math.sqrt(64.0 * 2 ** (25 / 4))

    def spike(charge):
        # 30 ps narrow spike: every split next to it misses again
        return root_rise(charge) + (30.0 if abs(math.log(charge / middle)) < 1e-6 else 0.0)

    table, held = sweep.build_table(QCRIT, Recorder(spike))
    assert len(rounds) == sweep.REFINEMENTS + 1 == 4
    assert any(row[3] > 1 for row in sweep.held_out_errors(table, held))


def test_same_inputs_same_table():
    first_table, first_held = sweep.build_table(QCRIT, Recorder(root_rise))
    second_table, second_held = sweep.build_table(QCRIT, Recorder(root_rise))
    assert sweep.table_widths(first_table) == sweep.table_widths(second_table)
    assert sorted(first_held) == sorted(second_held)
    assert [held.width_ps for _, held in sorted(first_held.items())] == [held.width_ps for _, held in sorted(second_held.items())]


def test_a_candidate_equal_to_a_held_point_is_not_struck_again():
    # xor2_1 at tt in state A&!B under gear: once the first interval's quarter and middle points
    # had missed, the middle of (8.8834, 9.5137) fC came out 1e-10 away from the held 3/4 point
    qcrit = 8.294895546
    first, middle = sweep.between(qcrit, 2 ** 3.25, 0.25), sweep.between(qcrit, 2 ** 3.25, 0.5)

    def bumped(charge):
        rise = 20.0 * math.sqrt(max(math.log(charge / qcrit), 0.0))
        return rise + (3.0 if min(abs(math.log(charge / first)), abs(math.log(charge / middle))) < 1e-6 else 0.0)

    recorder = Recorder(bumped)
    table, held = sweep.build_table(qcrit, recorder)
    struck = sorted(recorder.charges)
    assert all(relative(high, low) > 1e-9 for low, high in zip(struck, struck[1:]))
    charges = sorted(held)
    assert all(relative(high, low) > 1e-9 for low, high in zip(charges, charges[1:]))
    assert any(relative(charge, 9.1931288) < 1e-9 for charge in held)


def test_known_charge_on_both_sides_of_its_limit():
    table, held = {1.0: None}, {2.0: None}
    assert sweep._known(1.0 + 0.5e-9, table, held) == 1.0
    assert sweep._known(2.0 * (1 - 0.5e-9), table, held) == 2.0
    assert sweep._known(1.0 + 2e-9, table, held) == 1.0 + 2e-9
    assert sweep._known(2.0 * (1 + 2e-9), table, held) == 2.0 * (1 + 2e-9)
