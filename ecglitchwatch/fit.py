"""Eq. 17 fit above the inflexion, and the Fig. 5 line of the drain diode."""

import math
from dataclasses import dataclass

import numpy as np

from . import TAU_ALPHA_PS

LEAST_POINTS = 5
LEAST_SPAN_OCTAVES = 1.0
BASELINE_SPAN_V = 0.15
KNEE_SHARE = 0.10
LEAST_LINE_POINTS = 5


@dataclass
class Eq17:
    k_fc: float
    tau_ps: float
    fit_error_pct: float
    points: int

    @property
    def tau_error_pct(self):
        return (self.tau_ps - TAU_ALPHA_PS) / TAU_ALPHA_PS * 100

    def width(self, charge_fc):
        return self.tau_ps * math.log(charge_fc / self.k_fc)

    def charge(self, width_ps):
        return self.k_fc * math.exp(width_ps / self.tau_ps)


def fit_eq17(points):
    """Least squares of ln Q = ln k + tw/tau_fit over (charge fC, width ps) points.

    Returns (fit, None), or (None, reason) where there are fewer than five points or they span
    less than an octave.
    """
    points = sorted(points)
    for charge, width in points:
        if not (charge > 0 and math.isfinite(charge) and math.isfinite(width)):
            raise ValueError(f"bad fit point ({charge}, {width})")
    if len(points) < LEAST_POINTS:
        return None, f"{len(points)} points above the inflexion, fewer than {LEAST_POINTS}"
    span = math.log2(points[-1][0] / points[0][0])
    if span < LEAST_SPAN_OCTAVES:
        return None, f"points above the inflexion span {span:.2f} octaves, less than {LEAST_SPAN_OCTAVES:g}"
    widths = np.array([width for _, width in points])
    logs = np.log([charge for charge, _ in points])
    slope, intercept = np.polyfit(widths, logs, 1)
    if not slope > 0:
        return None, f"charge does not rise with width above the inflexion (slope {slope:.4g} per ps)"
    fit = Eq17(float(math.exp(intercept)), float(1 / slope), 0.0, len(points))
    fit.fit_error_pct = float(np.mean([abs(fit.charge(width) - charge) / charge for charge, width in points]) * 100)
    return fit, None


def residual_ratio(fit, points, error_ratio):
    """Worst width error of the fit at its own points, against the same bound as the held-out points."""
    if not points:
        raise ValueError("no fit points")
    return max(error_ratio(fit.width(charge), width) for charge, width in points)


def kept(state):
    """A fit is written only when it meets the bound at its held-out points and at its own points.

    The fit's own points are not counted in its reported error, but a residual past the bound
    there is a charge inside the fit's range where the written model is known to be wrong.
    """
    ratios = (state.get("fit_error_ratio"), state.get("fit_residual_ratio"))
    return state.get("fit") is not None and all(ratio is not None and ratio <= 1 for ratio in ratios)


def diode_line(overdrive_v, extra_a):
    """u (V) and r' (ohm) of the Fig. 5 line, from a DC sweep of the output past its far rail.

    The restoring branch's own slope, taken over the first 0.15 V where the diode is off, is
    removed first. The line is then fitted to the points whose diode current is at least 10%
    of its value at the end of the sweep.
    """
    overdrive = np.asarray(overdrive_v, float)
    extra = np.asarray(extra_a, float)
    if overdrive.shape != extra.shape or overdrive.size < 10 or not np.all(np.isfinite(extra)) or not np.all(np.isfinite(overdrive)):
        raise ValueError("garbled diode sweep")
    if np.any(np.diff(overdrive) <= 0):
        raise ValueError("diode sweep overdrive must rise")
    early = overdrive <= BASELINE_SPAN_V
    if early.sum() < 3:
        raise ValueError(f"diode sweep has fewer than 3 points below {BASELINE_SPAN_V} V")
    slope, offset = np.polyfit(overdrive[early], extra[early], 1)
    diode = extra - (slope * overdrive + offset)
    # rounding leaves about 1e-20 A on a sweep with no diode at all
    if not diode[-1] > 1e-6 * np.abs(extra).max():
        raise ValueError("no diode current at the end of the sweep")
    knee = int(np.argmax(diode >= KNEE_SHARE * diode[-1]))
    upper = np.arange(diode.size) >= knee
    if upper.sum() < LEAST_LINE_POINTS:
        raise ValueError(f"fewer than {LEAST_LINE_POINTS} points above the knee")
    conductance, intercept = np.polyfit(overdrive[upper], diode[upper], 1)
    if not conductance > 0:
        raise ValueError("the diode line does not rise")
    return float(-intercept / conductance), float(1 / conductance)
