"""Delay and slew tables: measurement, grid, interpolation, senses and the kit's ranges."""

import math
import types

import numpy as np
import pytest

from conftest import CASES, CORNER, HEADER, TESTS, VDD, bisect, case_cell, case_params
from ecglitchwatch import cells, kits, liberty, timing
from ecglitchwatch.errors import RunError, UsageError
from ecglitchwatch.sweep import error_ratio

PS = 1e-12
KIT_TABLES = (CASES / "kit_tables.lib").read_text()


def ramp_through_rc(slew_ps, load_ff):
    """(delay, slew) in ps of a 20% to 80% ramp of slew_ps through the RC stage loaded by load_ff."""
    ramp = slew_ps / (timing.SLEW_HIGH - timing.SLEW_LOW) * PS
    tau = case_params("rc_stage")["rstage"] * load_ff * 1e-15

    def volts(t):
        if t <= ramp:
            return VDD / ramp * (t - tau * (1 - math.exp(-t / tau)))
        return VDD - VDD / ramp * tau * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)

    def crossing(share):
        return bisect(lambda t: volts(t) - share * VDD, 0.0, ramp + 50 * tau)

    return (crossing(0.5) - ramp / 2) / PS, (crossing(0.8) - crossing(0.2)) / PS


def open_stage(folder):
    return timing.TimingBench(case_cell("rc_stage"), CORNER, kits.HD, folder, HEADER, CASES / "rc_stage.spice")


# A falling edge through the RC stage mirrors the rising one, so one closed form serves both.
@pytest.mark.parametrize("edge", timing.EDGES)
def test_edge_against_ramp_through_rc(tmp_path, edge):
    rstage = case_params("rc_stage")["rstage"]
    with open_stage(tmp_path / "run") as bench:
        for slew, load, ramp_shorter in ((12.0, 5.0, True), (120.0, 2.0, False)):
            ramp, tau = slew / 0.6, rstage * load * 1e-3
            assert (ramp < tau) == ramp_shorter
            times, vin, vout = bench.run("A", edge, {}, "Y", slew, load, timing.START_PS + ramp + 12 * tau, 0.2)
            found = timing.measure(times, vin, vout, VDD, edge, edge)
            assert found == pytest.approx(ramp_through_rc(slew, load), rel=0.005), (slew, load)


@pytest.mark.parametrize("edge", timing.EDGES)
def test_series_picks_its_own_window(tmp_path, edge):
    with open_stage(tmp_path / "run") as bench:
        series = timing.Series(bench, "A", {}, "positive", edge, "Y", 10.0)
        assert series.out_edge == edge
        for slew, load in ((10.0, 5.0), (150.0, 5.0), (150.0, 1.0)):
            found = series.at(slew, load)
            assert (found.delay_ps, found.slew_ps) == pytest.approx(ramp_through_rc(slew, load), rel=0.005), (slew, load)
            assert found.step_ps <= found.slew_ps / timing.STEPS_PER_EDGE


# Synthetic waveforms: input 50% at 150 ps; output 20%, 50%, 80% at 190, 250, 310 ps
TIMES = np.arange(401) * PS
VIN = np.interp(TIMES, [100 * PS, 200 * PS], [0.0, VDD])


def output(*corners):
    return np.interp(TIMES, [t * PS for t, _ in corners], [volts for _, volts in corners])


RISING = output((150, 0.0), (350, VDD))


def test_measure_synthetic_edges():
    assert timing.measure(TIMES, VIN, RISING, VDD, "rise", "rise") == pytest.approx((100.0, 120.0))
    assert timing.measure(TIMES, VDD - VIN, VDD - RISING, VDD, "fall", "fall") == pytest.approx((100.0, 120.0))
    assert timing.measure(TIMES, VIN, VDD - RISING, VDD, "rise", "fall") == pytest.approx((100.0, 120.0))


@pytest.mark.parametrize("vout, out_edge, error, message", [
    (VDD - RISING, "rise", RunError, "starts at 1.8 V"),
    (RISING, "fall", RunError, "starts at 0 V"),
    (output((150, 0.0), (350, 0.45 * VDD)), "rise", timing.Unsettled, "never crosses 50%"),
    (output((150, 0.0), (200, VDD), (250, 0.3 * VDD), (300, VDD)), "rise", RunError, "crosses 50% 2 times"),
    (output((150, 0.0), (350, 0.78 * VDD)), "rise", timing.Unsettled, "short of 80%"),
], ids=["fall-as-rise", "rise-as-fall", "no-crossing", "two-crossings", "short-of-80"])
def test_measure_refuses_wrong_edges(vout, out_edge, error, message):
    assert issubclass(timing.Unsettled, RunError)
    with pytest.raises(RunError, match=message) as caught:
        timing.measure(TIMES, VIN, vout, VDD, "rise", out_edge)
    assert type(caught.value) is error


@pytest.mark.parametrize("times, vin, vout", [
    (np.concatenate([TIMES[:200], TIMES[201:202], TIMES[200:201], TIMES[202:]]), VIN, RISING),
    (TIMES, VIN, np.where(TIMES == 300 * PS, np.nan, RISING)),
    (TIMES, VIN[:-1], RISING),
    (TIMES.reshape(1, -1), VIN.reshape(1, -1), RISING.reshape(1, -1)),
], ids=["times-fall-back", "nan", "short-input", "two-dimensions"])
def test_measure_refuses_garbled_waveforms(times, vin, vout):
    with pytest.raises(RunError, match="garbled waveform"):
        timing.measure(times, vin, vout, VDD, "rise", "rise")


# Bilinear interpolation
SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 3.0, 7.0]
VALUES = [[5.0, 6.0, 8.0],
          [7.0, 9.0, 12.0],
          [10.0, 13.0, 19.0]]


def test_bilinear_by_hand():
    # u = 0.2, v = 0.75 on the corners 5, 7, 6, 9
    first = 0.8 * 0.25 * 5 + 0.2 * 0.25 * 7 + 0.8 * 0.75 * 6 + 0.2 * 0.75 * 9
    assert first == pytest.approx(6.3)
    assert timing.bilinear(SLEWS, LOADS, VALUES, 12.0, 2.5) == pytest.approx(first)
    # last interval of both axes: u = 0.25, v = 0.75 on the corners 9, 13, 12, 19
    last = 0.75 * 0.25 * 9 + 0.25 * 0.25 * 13 + 0.75 * 0.75 * 12 + 0.25 * 0.75 * 19
    assert last == pytest.approx(12.8125)
    assert timing.bilinear(SLEWS, LOADS, VALUES, 25.0, 6.0) == pytest.approx(last)


def test_bilinear_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert timing.bilinear(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


@pytest.mark.parametrize("slew, load", [(10 - 1e-9, 3.0), (40 + 1e-9, 3.0), (20.0, 1 - 1e-9), (20.0, 7 + 1e-9)])
def test_bilinear_refuses_points_outside(slew, load):
    with pytest.raises(UsageError, match="lies outside the table"):
        timing.bilinear(SLEWS, LOADS, VALUES, slew, load)


def test_bilinear_refuses_a_table_that_does_not_fit():
    with pytest.raises(UsageError, match="does not fit its index of 3 by 3"):
        timing.bilinear(SLEWS, LOADS, [row[:2] for row in VALUES], 20.0, 3.0)
    with pytest.raises(UsageError, match="does not fit"):
        timing.bilinear(SLEWS, LOADS, VALUES[:2], 20.0, 3.0)


# Slowest side state
def test_slowest():
    assert timing.slowest([3.0, 5.0]) == (1, 5.0)
    assert timing.slowest([5.0, 3.0]) == (0, 5.0)
    assert timing.slowest([2.0, 4.0, 4.0]) == (1, 4.0)
    with pytest.raises(UsageError, match="no side state"):
        timing.slowest([])
    for values in ([1.0, math.nan], [math.nan, 1.0]):
        with pytest.raises(UsageError, match="not a number"):
            timing.slowest(values)


# Truth tables, in the order of cells.states, first input most significant
INV = ["high", "low"]
A21OI = ["high", "low", "high", "low", "high", "low", "low", "low"]
MUX2 = ["low", "low", "low", "high", "high", "low", "high", "high"]
XOR2 = ["low", "high", "high", "low"]


def sense_of(inputs, levels, pin):
    sides = timing.side_states(inputs, levels, pin)
    return timing.timing_sense([sense for _, sense in sides]), sides


def test_inverter_sense():
    assert sense_of(("A",), INV, "A") == ("negative_unate", [({}, "negative")])


def test_a21oi_senses():
    sense, sides = sense_of(("A1", "A2", "B1"), A21OI, "B1")
    assert sense == "negative_unate"
    assert sides == [({"A1": 0, "A2": 0}, "negative"), ({"A1": 0, "A2": 1}, "negative"), ({"A1": 1, "A2": 0}, "negative")]
    assert sense_of(("A1", "A2", "B1"), A21OI, "A1") == ("negative_unate", [({"A2": 1, "B1": 0}, "negative")])


def test_mux2_sense():
    assert sense_of(("A0", "A1", "S"), MUX2, "A0") == ("positive_unate", [({"A1": 0, "S": 0}, "positive"), ({"A1": 1, "S": 0}, "positive")])


def test_xor2_sense():
    sense, sides = sense_of(("A", "B"), XOR2, "A")
    assert sense == "non_unate"
    assert [(timing.side_name(side), found) for side, found in sides] == [("!B", "positive"), ("B", "negative")]


def test_input_that_never_propagates():
    assert timing.side_states(("A",), ["low", "low"], "A") == []
    with pytest.raises(UsageError, match="no side state propagates"):
        sense_of(("A",), ["low", "low"], "A")


# Grid, midpoints and the error ratio
@pytest.mark.parametrize("low, high, count, message", [
    (10.0, 1500.0, 1, "at least two points, not 1"),
    (-0.5, 180.0, 7, "above zero"),
    (0.0, 180.0, 7, "above zero"),
    (10.0, 10.0, 7, "up to a larger one"),
    (10.0, 5.0, 7, "up to a larger one"),
])
def test_grid_refuses(low, high, count, message):
    with pytest.raises(UsageError, match=message):
        timing.grid(low, high, count)


@pytest.mark.parametrize("low, high, count", [(10.0, 1500.0, 7), (0.5, 181.28, 7), (1.335165, 96.3, 9)])
def test_grid(low, high, count):
    points = timing.grid(low, high, count)
    assert len(points) == count
    assert all(b > a for a, b in zip(points, points[1:]))
    assert low <= points[0] and points[-1] <= high
    assert all(float(f"{point:.4g}") == point for point in points)
    for a, b in zip(points, points[1:]):
        assert a < timing.midpoint(a, b) < b


def test_midpoint_with_no_room_at_four_digits():
    with pytest.raises(UsageError, match="no index point"):
        timing.midpoint(1.0, 1.001)


@pytest.mark.parametrize("table, measured, inside", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (11.99, 10.0, True), (12.01, 10.0, False), (8.01, 10.0, True), (7.99, 10.0, False),
])
def test_error_ratio_limits(table, measured, inside):
    assert (timing.error_ratio(table, measured) <= 1) == inside


# The kit's ranges
def test_kit_ranges_intersect_the_timing_groups():
    assert timing.kit_ranges(KIT_TABLES, "stage_ab") == {("Y", "A"): (0.02, 1.0, 0.001, 0.15), ("Y", "B"): (0.01, 1.5, 0.0005, 0.18)}


@pytest.mark.parametrize("cell, message", [
    ("stage_garbled", 'cell stage_garbled pin Y related A cell_fall: garbled index line \'("0.0100000000, 0.0x50000000, 1.5000000000");\''),
    ("stage_flat", "cell stage_flat pin Y related A cell_rise: no index_2"),
    ("stage_absent", "kit_tables.lib has no cell stage_absent"),
])
def test_kit_ranges_refuses(cell, message):
    with pytest.raises(UsageError) as caught:
        timing.kit_ranges(KIT_TABLES, cell, "kit_tables.lib")
    assert message in str(caught.value)


def test_arc_grid_in_ps_and_ff():
    slews, loads = timing.arc_grid(timing.kit_ranges(KIT_TABLES, "stage_ab")[("Y", "A")])
    assert (len(slews), slews[0], slews[-1]) == (timing.GRID, 20.0, 1000.0)
    assert (len(loads), loads[0], loads[-1]) == (timing.GRID, 1.0, 150.0)
    assert (slews, loads) == (timing.grid(20.0, 1000.0), timing.grid(1.0, 150.0))


# Fine-step reference
@pytest.mark.parametrize("delay, slew, missed", [
    (0.499, 0.1, False), (0.501, 0.1, True), (0.1, 0.499, False), (0.1, 0.501, True),
])
def test_fine_misses(delay, slew, missed):
    row = {"delay_shift_pct": delay, "slew_shift_pct": slew}
    assert timing.fine_misses([row]) == ([row] if missed else [])


# Refinement on analytic series, without ngspice
def characterised(monkeypatch, delay):
    def at(series, slew_ps, load_ff):
        return timing.Edge(delay(slew_ps, load_ff), 5.0 + 0.1 * slew_ps + 0.2 * load_ff, 1.0, 1.0)

    monkeypatch.setattr(timing.Series, "at", at)
    bench = types.SimpleNamespace(cell=cells.Cell("stage", ("A", "Y"), ("A",), ("Y",), (), 1.0))
    return timing.Arc(bench, {"Y": INV}, "Y", "A", [10.0, 100.0, 1000.0], [1.0, 50.0, 100.0]).characterise()


def test_refinement_adds_loads_only(monkeypatch):
    found = characterised(monkeypatch, lambda slew, load: 20.0 + 0.3 * slew + 0.02 * load ** 2)
    assert found["index_1_ps"] == [10.0, 100.0, 1000.0] and found["added"]["index_1_ps"] == []
    assert found["added"]["index_2_ff"] and set(found["index_2_ff"]) == {1.0, 50.0, 100.0, *found["added"]["index_2_ff"]}
    assert 1 <= found["rounds"] <= timing.REFINEMENTS
    assert found["kept"] and found["between_ratio"] <= 1


def test_refinement_stops_after_its_rounds(monkeypatch):
    found = characterised(monkeypatch, lambda slew, load: 20.0 + 0.3 * slew + 1e-12 * load ** 8)
    assert found["rounds"] == timing.REFINEMENTS
    assert found["index_1_ps"] == [10.0, 100.0, 1000.0] and found["added"]["index_1_ps"] == []
    assert len(found["index_2_ff"]) > 3
    assert not found["kept"] and found["between_ratio"] > 1


def test_linear_table_needs_no_point(monkeypatch):
    found = characterised(monkeypatch, lambda slew, load: 20.0 + 0.3 * slew + 0.5 * load)
    assert (found["index_1_ps"], found["index_2_ff"], found["rounds"]) == ([10.0, 100.0, 1000.0], [1.0, 50.0, 100.0], 0)
    assert found["added"] == {"index_1_ps": [], "index_2_ff": []}
    assert found["kept"]


# Thresholds of the output's start and end
def edge_between(first, last):
    return output((150, first * VDD), (350, last * VDD))


@pytest.mark.parametrize("out_edge, first, last, error, message", [
    ("rise", 0.199, 1.0, None, None),
    ("rise", 0.201, 1.0, RunError, "starts at"),
    ("fall", 0.801, 0.0, None, None),
    ("fall", 0.799, 0.0, RunError, "starts at"),
    ("rise", 0.0, 0.801, None, None),
    ("rise", 0.0, 0.799, timing.Unsettled, "short of 80%"),
    ("fall", 1.0, 0.199, None, None),
    ("fall", 1.0, 0.201, timing.Unsettled, "short of 20%"),
])
def test_measure_at_the_slew_thresholds(out_edge, first, last, error, message):
    vout = edge_between(first, last)
    if error is None:
        delay, slew = timing.measure(TIMES, VIN, vout, VDD, "rise", out_edge)
        assert delay > 0 and slew > 0
        return
    with pytest.raises(RunError, match=message) as caught:
        timing.measure(TIMES, VIN, vout, VDD, "rise", out_edge)
    assert type(caught.value) is error


@pytest.mark.parametrize("vin", [
    np.interp(TIMES, [100 * PS, 150 * PS, 200 * PS], [0.0, VDD, 0.0]),
    np.interp(TIMES, [50 * PS, 100 * PS, 150 * PS, 200 * PS], [0.0, VDD, 0.0, VDD]),
], ids=["there-and-back", "twice-rising"])
def test_measure_refuses_an_input_crossing_twice(vin):
    with pytest.raises(RunError, match="the input does not cross 50% once, on its rise"):
        timing.measure(TIMES, vin, RISING, VDD, "rise", "rise")


# Window and step of one point, on answers chosen here
STAGE = cells.Cell("stage", ("A", "Y"), ("A",), ("Y",), (), 1.0)
SLEW_PS, SETTLE_PS, GUESS_PS = 60.0, 100.0, 20.0  # a first step of 1 ps, under the window's share


def answered(monkeypatch, answer):
    """A series whose edge is answer(stop_ps, step_ps), and the (stop, step) of each run."""
    runs = []

    def edge(series, slew_ps, load_ff, stop_ps, step_ps):
        runs.append((stop_ps, step_ps))
        return answer(stop_ps, step_ps)

    monkeypatch.setattr(timing.Series, "edge", edge)
    bench = types.SimpleNamespace(cell=STAGE, corner=CORNER, vdd=VDD)
    return timing.Series(bench, "A", {}, "positive", "rise", "Y", 10.0), runs


@pytest.mark.parametrize("spans, count", [(19.9, 2), (20.0, 1)])
def test_step_cut_where_the_slew_spans_too_few_steps(monkeypatch, spans, count):
    series, runs = answered(monkeypatch, lambda stop, step: timing.Edge(30.0, spans, stop, step))
    found = series._measured(SLEW_PS, 5.0, SETTLE_PS, GUESS_PS)
    assert runs[0][1] == 1.0 and len(runs) == count
    assert found.step_ps == runs[-1][1]
    if count == 2:
        assert runs[1] == (runs[0][0], pytest.approx(timing.STEP_MARGIN * spans / timing.STEPS_PER_EDGE))


def test_window_doubles_until_it_gives_up(monkeypatch):
    def unsettled(stop, step):
        raise timing.Unsettled("still moving")

    series, runs = answered(monkeypatch, unsettled)
    with pytest.raises(RunError, match="has not settled") as caught:
        series._measured(SLEW_PS, 5.0, SETTLE_PS, GUESS_PS)
    assert type(caught.value) is RunError
    assert f"{runs[-1][0]:.6g} ps into the run" in str(caught.value)
    ramp = SLEW_PS / (timing.SLEW_HIGH - timing.SLEW_LOW)
    settles = [stop - timing.START_PS - ramp for stop, _ in runs]
    assert settles == pytest.approx([SETTLE_PS * 2 ** extension for extension in range(timing.EXTENSIONS + 1)])


def test_step_retries_run_out(monkeypatch):
    series, runs = answered(monkeypatch, lambda stop, step: timing.Edge(30.0, 19.9 * step, stop, step))
    with pytest.raises(RunError, match=f"stays under {timing.STEPS_PER_EDGE} time steps"):
        series._measured(SLEW_PS, 5.0, SETTLE_PS, GUESS_PS)
    assert len(runs) == timing.STEP_RETRIES + 1
    assert len({stop for stop, _ in runs}) == 1
    assert all(b < a for (_, a), (_, b) in zip(runs, runs[1:]))


# The slowest side state of a table entry
@pytest.mark.parametrize("delays, setter", [({"!B": 30.0, "B": 40.0}, "B"), ({"!B": 40.0, "B": 30.0}, "!B")])
def test_value_names_the_slowest_side_state(monkeypatch, delays, setter):
    monkeypatch.setattr(timing.Series, "at", lambda series, slew_ps, load_ff: timing.Edge(delays[series.name], 5.0, 1.0, 1.0))
    bench = types.SimpleNamespace(cell=cells.Cell("stage", ("A", "B", "Y"), ("A", "B"), ("Y",), (), 1.0))
    arc = timing.Arc(bench, {"Y": XOR2}, "Y", "A", [10.0, 100.0], [1.0, 50.0])
    for out_edge, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        assert [series.name for series in arc.of(out_edge)] == ["!B", "B"]
        assert arc.value(table, 10.0, 1.0) == (40.0, setter)


def test_refinement_adds_slews_only(monkeypatch):
    found = characterised(monkeypatch, lambda slew, load: 20.0 + 2e-4 * slew ** 2 + 0.5 * load)
    assert found["index_2_ff"] == [1.0, 50.0, 100.0] and found["added"]["index_2_ff"] == []
    assert found["added"]["index_1_ps"] and set(found["index_1_ps"]) == {10.0, 100.0, 1000.0, *found["added"]["index_1_ps"]}


def test_refinement_adds_on_both_axes(monkeypatch):
    found = characterised(monkeypatch, lambda slew, load: 20.0 + 2e-4 * slew ** 2 + 0.02 * load ** 2)
    assert found["added"]["index_1_ps"] and found["added"]["index_2_ff"]
    assert len(found["index_1_ps"]) > 3 and len(found["index_2_ff"]) > 3


# Fine-step shift of a delay near zero
@pytest.mark.parametrize("coarse, fine, shift", [(0.5, 0.49, 0.5), (0.01, 0.0, 0.5), (100.4, 100.0, 0.4)])
def test_fine_delay_shift_floor(monkeypatch, coarse, fine, shift):
    monkeypatch.setattr(timing.Series, "fine", lambda series, slew_ps, load_ff: (
        timing.Edge(coarse, 20.0, 100.0, 1.0), timing.Edge(fine, 20.0, 100.0, 0.1)))
    arc = timing.Arc(types.SimpleNamespace(cell=STAGE), {"Y": INV}, "Y", "A", [10.0, 100.0], [1.0, 50.0])
    (row,) = arc.fine_check([(0, 0)])
    assert row["delay_shift_pct"] == pytest.approx(shift)
    assert row["slew_shift_pct"] == 0.0


# Float noise at the kit's range ends, and what kit_ranges refuses
def test_arc_grid_ends_without_float_noise():
    assert 0.0041 * 1000 != 4.1
    slews, loads = timing.arc_grid((0.01, 1.5, 0.0041, 0.15))
    assert (slews[0], slews[-1], loads[0], loads[-1]) == (10.0, 1500.0, 4.1, 150.0)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "kit_tables.lib does not give times in 1ns and loads in 1pf"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");',
     "kit_tables.lib does not give times in 1ns and loads in 1pf"),
    ('related_pin : "B";', "", "cell stage_ab pin Y: a timing group without related_pin"),
    ('index_1("0.0100000000, 0.1000000000, 1.5000000000");', 'index_1("1.6000000000, 1.7000000000, 1.8000000000");',
     "cell stage_ab arc B to Y: its tables share no range"),
], ids=["time-unit", "load-unit", "no-related-pin", "no-shared-range"])
def test_kit_ranges_refuses_edited_text(old, new, message):
    assert old in KIT_TABLES
    with pytest.raises(UsageError) as caught:
        timing.kit_ranges(KIT_TABLES.replace(old, new, 1), "stage_ab", "kit_tables.lib")
    assert message in str(caught.value)


# Conditional tables of an arc with several side states
def xor_arc(monkeypatch, delay):
    """An xor2_1 arc from A whose series answer delay(side state, slew, load), every output slew its own."""
    monkeypatch.setattr(timing.Series, "at", lambda series, slew_ps, load_ff: timing.Edge(
        delay(series.name, slew_ps, load_ff), 5.0 + 0.1 * slew_ps + 0.2 * load_ff, 1.0, 1.0))
    bench = types.SimpleNamespace(cell=cells.Cell("stage", ("A", "B", "X"), ("A", "B"), ("X",), (), 1.0))
    return timing.Arc(bench, {"X": XOR2}, "X", "A", [10.0, 100.0, 1000.0], [1.0, 50.0, 100.0])


def test_conditional_tables_hold_each_side_state_and_the_default_the_slowest(monkeypatch):
    found = xor_arc(monkeypatch, lambda side, slew, load: (30.0 if side == "!B" else 20.0) + 0.3 * slew + 0.5 * load).characterise()
    assert [(entry["when"], entry["sense"]) for entry in found["conditional"]] == [("!B", "positive_unate"), ("B", "negative_unate")]
    by_side = {entry["when"]: entry["tables"] for entry in found["conditional"]}
    assert by_side["!B"]["cell_rise"]["values_ps"][1][2] == 30.0 + 30.0 + 50.0
    assert by_side["B"]["cell_rise"]["values_ps"][1][2] == 20.0 + 30.0 + 50.0
    assert found["tables"]["cell_rise"]["values_ps"][1][2] == 30.0 + 30.0 + 50.0
    assert found["tables"]["cell_rise"]["set_by"][1][2] == "!B"
    assert set(by_side["B"]) == set(timing.TABLES) and found["kept"] and found["rounds"] == 0


def test_an_arc_with_one_side_state_has_no_conditional_table(monkeypatch):
    assert characterised(monkeypatch, lambda slew, load: 20.0 + 0.3 * slew + 0.5 * load)["conditional"] == []


@pytest.mark.parametrize("bent", ["!B", "B"])
def test_a_conditional_table_that_misses_adds_index_points(monkeypatch, bent):
    def delay(side, slew, load):
        return 400.0 + 0.3 * slew + 0.5 * load + (0.02 * load ** 2 if side == bent else 0.0)

    found = xor_arc(monkeypatch, lambda side, slew, load: delay(side, slew, load) - (300.0 if side == bent else 0.0)).characterise()
    assert found["added"]["index_2_ff"] and found["added"]["index_1_ps"] == []
    assert any(label.endswith(f"when {bent}") for label in found["between"])
    assert found["kept"]


# Two side states that cross inside a grid cell
def crossing_arc(monkeypatch, delay, index_1, index_2):
    """An xor2_1 arc from A on index_1 and index_2, its series answering delay(side state, slew, load)."""
    monkeypatch.setattr(timing.Series, "at", lambda series, slew_ps, load_ff: timing.Edge(
        delay(series.name, slew_ps, load_ff), 5.0 + 0.1 * slew_ps + 0.2 * load_ff, 1.0, 1.0))
    bench = types.SimpleNamespace(cell=cells.Cell("stage", ("A", "B", "X"), ("A", "B"), ("X",), (), 1.0))
    return timing.Arc(bench, {"X": XOR2}, "X", "A", index_1, index_2)


def centres_alone(arc, tables, table):
    """The worst ratio of table over the grid cells' centres alone."""
    values = tables[(None, table)][0]
    return max(error_ratio(timing.bilinear(arc.index_1, arc.index_2, values, slew, load), arc.value(table, slew, load)[0])
               for slew, load, _, _ in arc.centres())


# The steep side state crosses the flat one at 190 on the swept axis, a tenth into the interval from 100 to 1000: the slowest
# bends there, 24.3 ps under the bilinear value (2.75 times the bound), while at the centre it is 13.5 ps under (0.84 times).
@pytest.mark.parametrize("steep", ["!B", "B"])
@pytest.mark.parametrize("axis", [1, 2])
def test_side_states_crossing_away_from_the_centre_add_their_crossing(monkeypatch, steep, axis):
    def delay(side, slew, load):
        swept, other = (slew, load) if axis == 1 else (load, slew)
        return (0.4 * swept + 100.0 if side == steep else 0.1 * swept + 157.0) + 0.02 * other

    index = {1: ([10.0, 100.0, 1000.0], [1.0, 50.0, 100.0]), 2: ([1.0, 50.0, 100.0], [10.0, 100.0, 1000.0])}[axis]
    arc = crossing_arc(monkeypatch, delay, *index)
    tables = arc.tables()
    assert centres_alone(arc, tables, "cell_rise") == pytest.approx(13.5 / (0.05 * (320.0 + 0.02 * 25.5)))
    worst, misses, _ = arc.check(tables)
    assert worst["cell_rise"]["ratio"] == pytest.approx(24.3 / (0.05 * (176.0 + 0.02 * 1.0)))
    assert worst["cell_rise"][{1: "slew_ps", 2: "load_ff"}[axis]] == 190.0
    assert {adding for _, _, _, _, adding, _ in misses} == {(axis, 190.0)}
    found = crossing_arc(monkeypatch, delay, *index).characterise()
    assert found["added"] == {"index_1_ps": [190.0] if axis == 1 else [], "index_2_ff": [190.0] if axis == 2 else []}
    assert found["rounds"] == 1 and found["kept"] and found["between_ratio"] < 1e-9


# The same bend 24.3 ps under the bilinear value, both side states raised so that it is just past the bound or just inside
@pytest.mark.parametrize("offset, ratio, added", [(305.0, 24.3 / (0.05 * 481.02), [190.0]), (315.0, 24.3 / (0.05 * 491.02), [])])
def test_a_crossing_just_past_the_bound_adds_its_point(monkeypatch, offset, ratio, added):
    def delay(side, slew, load):
        return offset + (0.4 * slew + 100.0 if side == "!B" else 0.1 * slew + 157.0) + 0.02 * load

    arc = crossing_arc(monkeypatch, delay, [10.0, 100.0, 1000.0], [1.0, 50.0, 100.0])
    assert arc.check(arc.tables())[0]["cell_rise"]["ratio"] == pytest.approx(ratio)
    found = crossing_arc(monkeypatch, delay, [10.0, 100.0, 1000.0], [1.0, 50.0, 100.0]).characterise()
    assert found["added"] == {"index_1_ps": added, "index_2_ff": []} and found["kept"]


# By hand: the difference of !B and B at (100, 10), (500, 10), (100, 30) and (500, 30) is 10, -30, 20 and -20 ps. Along
# index_1 it is zero a quarter in at 10 fF (200 ps), halfway at 30 fF (300 ps), and 15 to -25 at the centre load gives 0.375
# (250 ps at 20 fF). Along index_2 it keeps its sign at 100 ps and at 500 ps, and at 300 ps it runs from -10 to 0.
# Transposed, 10, 20, -30 and -20 ps, it crosses along index_2 alone: at 15 fF (100 ps), 17.5 fF (300 ps) and 20 fF (500 ps).
@pytest.mark.parametrize("differences, setters, crossings", [
    ({(100.0, 10.0): 10.0, (500.0, 10.0): -30.0, (100.0, 30.0): 20.0, (500.0, 30.0): -20.0}, [["!B", "!B"], ["B", "B"]],
     [(200.0, 10.0, 0, 0, 1, 200.0), (250.0, 20.0, 0, 0, 1, 250.0), (300.0, 30.0, 0, 0, 1, 300.0)]),
    ({(100.0, 10.0): 10.0, (500.0, 10.0): 20.0, (100.0, 30.0): -30.0, (500.0, 30.0): -20.0}, [["!B", "B"], ["!B", "B"]],
     [(100.0, 15.0, 0, 0, 2, 15.0), (300.0, 17.5, 0, 0, 2, 17.5), (500.0, 20.0, 0, 0, 2, 20.0)]),
], ids=["along-index-1", "along-index-2"])
def test_crossings_by_hand(monkeypatch, differences, setters, crossings):
    arc = crossing_arc(monkeypatch, lambda side, slew, load: 200.0 + (differences[(slew, load)] if side == "!B" else 0.0),
                       [100.0, 500.0], [10.0, 30.0])
    found = arc.tables()[(None, "cell_rise")][1]
    assert found == setters
    assert sorted(arc.crossings("cell_rise", found)) == crossings


# A side state that sets every corner, a tie at a corner and a crossing with no room at DIGITS significant digits add nothing
@pytest.mark.parametrize("differences", [
    {(100.0, 10.0): 10.0, (500.0, 10.0): 30.0, (100.0, 30.0): 20.0, (500.0, 30.0): 20.0},
    {(100.0, 10.0): -10.0, (500.0, 10.0): -30.0, (100.0, 30.0): -20.0, (500.0, 30.0): -20.0},
    {(100.0, 10.0): 0.0, (500.0, 10.0): -30.0, (100.0, 30.0): 0.0, (500.0, 30.0): -20.0},
    {(100.0, 10.0): 1e-5, (500.0, 10.0): -30.0, (100.0, 30.0): 1e-5, (500.0, 30.0): -20.0},
], ids=["!B-everywhere", "B-everywhere", "tie", "no-room"])
def test_no_crossing(monkeypatch, differences):
    arc = crossing_arc(monkeypatch, lambda side, slew, load: 200.0 + (differences[(slew, load)] if side == "!B" else 0.0),
                       [100.0, 500.0], [10.0, 30.0])
    assert arc.crossings("cell_rise", arc.tables()[(None, "cell_rise")][1]) == []


# Side states that do not fit the grid, or that the table's edge has not, are refused
@pytest.mark.parametrize("setters, message", [
    ([["!B", "!B"]], "side states of 1 rows do not fit the grid of 2 by 2"),
    ([["!B", "!B"], ["B"]], "side states of 2 rows do not fit the grid of 2 by 2"),
    ([["!B", "!B"], ["B", "C"]], "C is no side state of the table's rise edge"),
    ([["!B", None], ["B", "B"]], "None is no side state of the table's rise edge"),
], ids=["rows", "row-length", "unknown", "none"])
def test_crossings_refuse_garbled_side_states(monkeypatch, setters, message):
    arc = crossing_arc(monkeypatch, lambda side, slew, load: 200.0, [100.0, 500.0], [10.0, 30.0])
    with pytest.raises(UsageError, match=message):
        arc.crossings("cell_rise", setters)


# One crossing per interval and axis, the worst, in both orders; a centre's miss adds no crossing
@pytest.mark.parametrize("order", [1, -1])
def test_added_crossings_take_the_worst_of_an_interval(order):
    misses = [(None, "cell_fall", 0, 5, (2, 41.35), 1.2), (None, "cell_fall", 3, 5, (2, 44.18), 1.4),
              (None, "rise_transition", 4, 1, (1, 429.8), 1.03), (None, "cell_rise", 2, 5, (2, 40.0), 1.1),
              ("A", "cell_rise", 1, 2, None, 3.0), (None, "cell_rise", 2, 6, (2, 80.0), 1.01)][::order]
    assert timing.added_crossings(misses) == {1: [429.8], 2: [44.18, 80.0]}


def test_added_crossings_keep_the_first_on_a_tie():
    misses = [(None, "cell_fall", 0, 5, (2, 41.35), 1.2), (None, "cell_rise", 3, 5, (2, 44.18), 1.2)]
    assert timing.added_crossings(misses) == {1: [], 2: [41.35]}
    assert timing.added_crossings(misses[::-1]) == {1: [], 2: [44.18]}


def test_a_conditional_table_has_no_crossing(monkeypatch):
    arc = crossing_arc(monkeypatch, lambda side, slew, load: 0.4 * slew + 100.0 if side == "B" else 0.1 * slew + 157.0,
                       [10.0, 100.0, 1000.0], [1.0, 50.0, 100.0])
    tables = arc.tables()
    assert arc.crossings("cell_rise", tables[(None, "cell_rise")][1])
    for side in ("!B", "B"):
        assert arc.crossings("cell_rise", tables[(side, "cell_rise")][1]) == []
    assert all(label == "cell_rise" or "when" not in label or row["slew_ps"] != 190.0 for label, row in arc.check(tables)[0].items())


@pytest.mark.parametrize("out_edge, start", [("rise", 0.2), ("fall", 0.8)])
def test_an_output_starting_exactly_at_its_slew_threshold_is_refused(out_edge, start):
    vdd = 1.8
    times = np.linspace(0, 1e-9, 101)
    vin = np.clip((times - 0.2e-9) / 0.2e-9, 0, 1) * vdd
    final = vdd if out_edge == "rise" else 0.0
    vout = start * vdd + (final - start * vdd) * np.clip((times - 0.3e-9) / 0.3e-9, 0, 1)
    with pytest.raises(RunError, match=f"the output starts at {start * vdd:.4g} V"):
        timing.measure(times, vin, vout, vdd, "rise", out_edge)


def test_the_fine_step_reference_takes_the_corners_and_the_middle_of_the_grid():
    # the slowest, heaviest corner of an 8 by 8 grid is (7, 7)
    assert timing.fine_points(8, 8) == [(0, 0), (4, 4), (7, 7)]
    assert timing.fine_points(7, 5) == [(0, 0), (3, 2), (6, 4)]


# Between points of committed tables against fresh runs on the timing deck: where xor2_1's two side states cross at ss
XOR2_SS_POINTS = [("sky130_fd_sc_hd__xor2_1", "ss", "X", "B", "rise_transition", 473.2, 3.443),
                  ("sky130_fd_sc_hd__xor2_1", "ss", "X", "B", "cell_fall", 10.0, 41.92)]


def committed_against_ngspice(folder, cell_name, corner_name, output, related, table, slew_ps, load_ff):
    """(table, slowest side state in ngspice) in ps at one point of a default table of the committed hd library."""
    kit = kits.HD
    corner = kit.corner(corner_name)
    arcs = liberty.read_timing(TESTS.parent / "liberty" / f"{liberty.library_name(kit, corner)}.lib")
    index_1, index_2, values = arcs[cell_name][(output, related)][table]
    written = 1000 * timing.bilinear(index_1, index_2, values, slew_ps / 1000, load_ff / 1000)
    netlist = kit.netlist(cell_name, TESTS.parent)
    with timing.TimingBench(cells.load(kit, cell_name, netlist), corner, kit, folder, kits.header(kit, corner), netlist) as bench:
        arc = timing.Arc(bench, bench.truth(), output, related, [1000 * value for value in index_1], [1000 * value for value in index_2])
        measured, _ = arc.value(table, slew_ps, load_ff)
    return written, measured


@pytest.mark.parametrize("point", XOR2_SS_POINTS, ids=["rise_transition", "cell_fall"])
def test_xor2_ss_between_its_index_points(tmp_path, point):
    written, measured = committed_against_ngspice(tmp_path, *point)
    assert error_ratio(written, measured) <= 1, f"{written:.1f} ps written against {measured:.1f} ps in ngspice"
