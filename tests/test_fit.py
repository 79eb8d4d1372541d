"""Eq. 17 fit and the drain-diode line on synthetic data."""

import math

import numpy as np
import pytest

from ecglitchwatch.fit import Eq17, diode_line, fit_eq17, kept, residual_ratio
from ecglitchwatch.sweep import _key, error_ratio

K_FC = 0.08
TAU_PS = 5.7


def exact_points(count=8, low=80.0, high=512.0):
    charges = [low * (high / low) ** (index / (count - 1)) for index in range(count)]
    return [(charge, TAU_PS * math.log(charge / K_FC)) for charge in charges]


def test_fit_recovers_k_and_tau():
    fit, reason = fit_eq17(exact_points())
    assert reason is None
    assert fit.k_fc == pytest.approx(K_FC, rel=1e-3)
    assert fit.tau_ps == pytest.approx(TAU_PS, rel=1e-3)
    assert fit.fit_error_pct < 1e-6
    assert fit.points == 8
    assert fit.tau_error_pct == pytest.approx((TAU_PS - 5.0) / 5.0 * 100, rel=1e-3)


def test_fit_error_by_hand():
    noise = [0.3, -0.2, 0.5, -0.4, 0.1, 0.0, -0.3, 0.2]
    points = [(charge, width + shift) for (charge, width), shift in zip(exact_points(), noise)]
    fit, reason = fit_eq17(points)
    assert reason is None

    # least squares of ln Q on tw, then the mean of |k exp(tw/tau) - Q| / Q
    widths = [width for _, width in points]
    logs = [math.log(charge) for charge, _ in points]
    mean_width, mean_log = sum(widths) / len(widths), sum(logs) / len(logs)
    slope = sum((w - mean_width) * (y - mean_log) for w, y in zip(widths, logs)) / sum((w - mean_width) ** 2 for w in widths)
    k = math.exp(mean_log - slope * mean_width)
    error = sum(abs(k * math.exp(width * slope) - charge) / charge for charge, width in points) / len(points) * 100

    assert fit.k_fc == pytest.approx(k, rel=1e-9)
    assert fit.tau_ps == pytest.approx(1 / slope, rel=1e-9)
    assert fit.fit_error_pct == pytest.approx(error, rel=1e-9)
    assert fit.fit_error_pct > 1


def test_four_points_give_no_fit():
    fit, reason = fit_eq17(exact_points(count=4))
    assert fit is None
    assert "4 points" in reason and "fewer than 5" in reason


def test_five_points_over_an_octave_fit():
    fit, reason = fit_eq17(exact_points(count=5, low=100.0, high=200.0))
    assert reason is None and fit.points == 5
    fit, reason = fit_eq17(exact_points(count=5, low=100.0, high=400.0))
    assert reason is None and fit.points == 5


def test_five_points_short_of_an_octave_give_no_fit():
    fit, reason = fit_eq17(exact_points(count=5, low=100.0, high=100.0 * 2 ** 0.99))
    assert fit is None
    assert "0.99 octaves" in reason


def test_five_sweep_charges_a_hair_short_of_an_octave_fit():
    # the sweep's ten-digit key leaves these about 6.7e-10 octave short of one
    charges = [_key(2 ** (n / 4)) for n in range(27, 32)]
    assert 0 < 1 - math.log2(charges[-1] / charges[0]) < 1e-9
    fit, reason = fit_eq17([(charge, TAU_PS * math.log(charge / K_FC)) for charge in charges])
    assert reason is None and fit.points == 5


def test_five_points_just_past_the_span_slack_give_no_fit():
    fit, reason = fit_eq17(exact_points(count=5, low=100.0, high=200.0 * 2 ** -2e-9))
    assert fit is None and "less than 1" in reason


# diode line

R_OHM = 20e3
U_V = 0.7
R_DIODE_OHM = 30.0


def diode_sweep():
    overdrive = np.arange(181) * 0.01
    return overdrive, overdrive / R_OHM + np.maximum(0.0, overdrive - U_V) / R_DIODE_OHM


def test_diode_line_recovers_u_and_r():
    u, r_diode = diode_line(*diode_sweep())
    assert u == pytest.approx(U_V, rel=0.01)
    assert r_diode == pytest.approx(R_DIODE_OHM, rel=0.01)


def test_diode_line_includes_the_knee_point():
    # the knee at 0.7 V lies off the line (v - 0.6 V) / 30 ohm that the six points above it follow
    overdrive = np.arange(21) * 0.05
    diode = np.zeros(21)
    diode[14] = 2e-3
    diode[15:] = (overdrive[15:] - 0.6) / R_DIODE_OHM
    conductance, intercept = np.polyfit(overdrive[14:], diode[14:], 1)
    assert -intercept / conductance != pytest.approx(0.6, rel=0.01)

    u, r_diode = diode_line(overdrive, overdrive / R_OHM + diode)
    assert u == pytest.approx(-intercept / conductance, rel=1e-6)
    assert r_diode == pytest.approx(1 / conductance, rel=1e-6)


def garbled(kind):
    overdrive, extra = diode_sweep()
    if kind == "nan current":
        extra[90] = math.nan
    elif kind == "nan overdrive":
        overdrive[90] = math.nan
    elif kind == "lengths differ":
        extra = extra[:-1]
    elif kind == "too few points":
        overdrive, extra = overdrive[:9], extra[:9]
    elif kind == "falling overdrive":
        overdrive, extra = overdrive[::-1], extra[::-1]
    elif kind == "no diode current":
        extra = overdrive / R_OHM
    return overdrive, extra


@pytest.mark.parametrize("kind", ["nan current", "nan overdrive", "lengths differ", "too few points", "falling overdrive", "no diode current"])
def test_diode_line_refuses_garbled_sweeps(kind):
    with pytest.raises(ValueError):
        diode_line(*garbled(kind))


def test_residual_ratio_by_hand():
    # width = 5 ps ln(Q / 1 fC); the bound is max(5%, 2 ps) of the measured width
    fit = Eq17(1.0, 5.0, 0.0, 3)
    points = [(math.exp(2), 10.0), (math.exp(4), 21.0), (math.exp(6), 27.0)]
    # 0, then 1 ps over 2 ps, then 3 ps over 2 ps
    assert residual_ratio(fit, points, error_ratio) == pytest.approx(1.5)
    assert residual_ratio(fit, points[::-1], error_ratio) == pytest.approx(1.5)
    assert residual_ratio(fit, [(math.exp(6), 27.0), (math.exp(4), 19.0)], error_ratio) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        residual_ratio(fit, [], error_ratio)


@pytest.mark.parametrize("held, residual, expected", [
    (1.0, 1.0, True), (1.0001, 0.5, False), (0.5, 1.0001, False), (0.5, None, False), (None, 0.5, False)])
def test_fit_kept_only_within_the_bound_at_held_out_and_own_points(held, residual, expected):
    state = {"fit": {"k_fc": 1.0, "tau_ps": 5.0}, "fit_error_ratio": held, "fit_residual_ratio": residual}
    assert kept(state) is expected
    assert kept({**state, "fit": None}) is False
