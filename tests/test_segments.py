"""Eq. 17 in segments: the search, its limits and its picks, on curves whose breaks are known."""

import math

import numpy as np
import pytest

from ecglitchwatch import fit as fitting
from ecglitchwatch.sweep import error_ratio

GRID = [2.0 ** (n / 4) for n in range(16, 37)]  # 16 to 512 fC, the charge grid


def piecewise(knees, taus, k_fc=0.5):
    """Width of a curve that is Eq. 17 with tau taus[i] between knees[i - 1] and knees[i], continuous at each knee."""
    def width(charge):
        found = taus[0] * math.log(min([charge, *knees[:1]]) / k_fc)
        for index, knee in enumerate(knees):
            if charge <= knee:
                break
            upper = knees[index + 1] if index + 1 < len(knees) else math.inf
            found += taus[index + 1] * math.log(min(charge, upper) / knee)
        return found
    return width


def curve(width, charges=GRID):
    points = [(charge, width(charge)) for charge in charges]
    held = [(math.sqrt(low * high), width(math.sqrt(low * high))) for low, high in zip(charges, charges[1:])]
    return points, held


def test_one_exponential_is_one_segment():
    points, held = curve(piecewise((), (6.0,), k_fc=0.5))
    chosen, best = fitting.split_eq17(points, held, error_ratio)
    assert len(chosen.segments) == 1 and best is chosen
    (segment,) = chosen.segments
    assert segment.fit.tau_ps == pytest.approx(6.0, rel=1e-9) and segment.fit.k_fc == pytest.approx(0.5, rel=1e-9)
    assert (segment.lower_fc, segment.upper_fc) == (16.0, 512.0) and segment.fit.points == 21
    # one segment is the plain fit of every point
    plain, _ = fitting.fit_eq17(points)
    assert (segment.fit.k_fc, segment.fit.tau_ps, segment.fit.fit_error_pct) == (plain.k_fc, plain.tau_ps, plain.fit_error_pct)


def test_two_exponentials_break_on_the_table_charge():
    points, held = curve(piecewise((64.0,), (6.0, 40.0)))
    chosen, _ = fitting.split_eq17(points, held, error_ratio)
    assert len(chosen.segments) == 2 and chosen.breaks == (64.0,)
    assert [segment.fit.tau_ps for segment in chosen.segments] == pytest.approx([6.0, 40.0], rel=1e-9)
    assert chosen.segments[0].fit.k_fc == pytest.approx(0.5, rel=1e-9)
    assert chosen.worst_ratio == pytest.approx(0.0, abs=1e-9)


def test_three_exponentials():
    knees = (2.0 ** (22 / 4), 128.0)
    points, held = curve(piecewise(knees, (6.0, 40.0, 5.0)))
    chosen, _ = fitting.split_eq17(points, held, error_ratio)
    assert len(chosen.segments) == 3 and chosen.breaks == pytest.approx(knees)
    assert [segment.fit.tau_ps for segment in chosen.segments] == pytest.approx([6.0, 40.0, 5.0], rel=1e-9)


def test_four_exponentials_are_a_miss():
    points, held = curve(piecewise((32.0, 64.0, 128.0), (6.0, 40.0, 6.0, 40.0)))
    chosen, best = fitting.split_eq17(points, held, error_ratio)
    assert chosen is None
    assert best.worst_ratio > 1 and len(best.segments) == 3


def test_five_points_over_one_octave_and_four_points():
    # the knee at 32 fC leaves exactly five grid points, one octave, below it
    points, held = curve(piecewise((32.0,), (6.0, 40.0)))
    chosen, _ = fitting.split_eq17(points, held, error_ratio)
    assert chosen.breaks == (32.0,) and chosen.segments[0].fit.points == 5
    assert math.log2(chosen.segments[0].upper_fc / chosen.segments[0].lower_fc) == pytest.approx(1.0)

    # a knee at 2^(4.75) fC leaves four points below it, too few for a segment of their own
    points, held = curve(piecewise((2.0 ** 4.75,), (6.0, 40.0)))
    chosen, best = fitting.split_eq17(points, held, error_ratio)
    assert chosen is None
    # the closest miss bends at 32 fC, the first charge with five points below it
    assert best.breaks == (32.0,) and best.segments[0].fit.points == 5 and best.worst_ratio > 1


@pytest.mark.parametrize("ratio, valid", [(1.0, True), (1.0 + 1e-9, False)])
def test_a_held_out_ratio_of_exactly_one_passes(ratio, valid):
    points, held = curve(piecewise((), (6.0,)))
    marked = held[5][1]

    def judged(model, measured):
        return ratio if measured == marked else 0.0

    chosen, best = fitting.split_eq17(points, held, judged, most=1)
    assert (chosen is not None) is valid
    assert best.worst_ratio == ratio


def split(first_upper, worst, second_upper=None):
    fit = fitting.Eq17(1.0, 6.0, 0.0, 5)
    segments = [fitting.Segment(16.0, first_upper, fit, worst, None)]
    if second_upper is not None:
        segments.append(fitting.Segment(first_upper, second_upper, fit, 0.0, None))
        segments.append(fitting.Segment(second_upper, 512.0, fit, 0.0, None))
    else:
        segments.append(fitting.Segment(first_upper, 512.0, fit, 0.0, None))
    return fitting.Split(tuple(segments))


def test_the_longest_first_segment_wins():
    short, long = split(45.3, 0.2), split(256.0, 0.9)
    assert fitting.pick([short, long]) is long and fitting.pick([long, short]) is long


def test_then_the_least_worst_ratio():
    worse, better = split(128.0, 0.8), split(128.0, 0.3)
    assert fitting.pick([worse, better]) is better and fitting.pick([better, worse]) is better


def test_then_the_lower_charges():
    lower, higher = split(64.0, 0.5, 128.0), split(64.0, 0.5, 181.0)
    assert fitting.pick([lower, higher]) is lower and fitting.pick([higher, lower]) is lower


def test_no_points_no_split():
    assert fitting.split_eq17([], [], error_ratio) == (None, None)
    points, held = curve(piecewise((), (6.0,)), GRID[:4])
    assert fitting.split_eq17(points, held, error_ratio) == (None, None)


def test_a_segment_holds_its_range():
    chosen = split(64.0, 0.1)
    assert chosen.segment(64.0) is chosen.segments[0] and chosen.segment(64.1) is chosen.segments[1]
    assert chosen.segment(15.9) is None and chosen.segment(512.0) is chosen.segments[1]


def committed_segments():
    from conftest import TESTS
    from ecglitchwatch import baseline

    parsed = baseline.parse(TESTS.parent / "baselines" / "hd" / "sky130_fd_sc_hd__fa_1.txt")
    key = ("tt", "SUM", "!A&!B&!CIN")
    table = [(charge, width) for charge, width, held, _ in parsed["curves"][key] if not held]
    return parsed["segments"][key], table


def refit(rows, table):
    """Each segment fitted again with numpy.polyfit on the committed table rows in its range: (points, tau, k)."""
    found = []
    for row in rows:
        inside = [(charge, width) for charge, width in table if row["lower_fC"] <= charge <= row["upper_fC"]]
        slope, intercept = np.polyfit([width for _, width in inside], [math.log(charge) for charge, _ in inside], 1)
        found.append((len(inside), 1 / slope, math.exp(intercept)))
    return found


def test_fa_1_sum_segments_cover_the_rows_they_were_fitted_on():
    rows, table = committed_segments()
    assert len(rows) == 2
    assert [points for points, _, _ in refit(rows, table)] == [row["points"] for row in rows]
    assert rows[0]["lower_fC"] == min(charge for charge, _ in table if charge >= rows[0]["lower_fC"])
    assert rows[-1]["upper_fC"] == table[-1][0]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the curve rows carry 0.1 aC and 1 fs, and the segment rows tau to 4 decimals, so a refit "
                          "from the rows misses the first segment's tau by 1.2e-5 and its k by 5.4e-5 of their value")
def test_fa_1_sum_segments_against_numpy_polyfit_on_the_committed_rows():
    rows, table = committed_segments()
    for row, (_, tau, k) in zip(rows, refit(rows, table)):
        assert tau == pytest.approx(row["tau_ps"], rel=1e-6) and k == pytest.approx(row["k_fC"], rel=1e-6)
