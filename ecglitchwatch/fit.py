"""Eq. 17 fit above the inflexion, and the Fig. 5 line of the drain diode."""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from . import TAU_ALPHA_PS

LEAST_POINTS = 5
LEAST_SPAN_OCTAVES = 1.0
# table charges are written to nine digits, so a span of exactly one octave can land a hair below it
SPAN_SLACK = 1e-9
MOST_SEGMENTS = 3
BASELINE_SPAN_V = 0.15
KNEE_SHARE = 0.10
LEAST_LINE_POINTS = 5


def tau_error_pct(tau_fit_ps, tau_alpha_ps=TAU_ALPHA_PS):
    """The paper's tau error of Table 1: (tau_fit - tau_alpha) / tau_alpha, in percent."""
    return (tau_fit_ps - tau_alpha_ps) / tau_alpha_ps * 100


@dataclass
class Eq17:
    k_fc: float
    tau_ps: float
    fit_error_pct: float
    points: int

    @property
    def tau_error_pct(self):
        return tau_error_pct(self.tau_ps)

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
    if span < LEAST_SPAN_OCTAVES - SPAN_SLACK:
        return None, f"points above the inflexion span {span:.2f} octaves, less than {LEAST_SPAN_OCTAVES:g}"
    widths = np.array([width for _, width in points])
    logs = np.log([charge for charge, _ in points])
    slope, intercept = np.polyfit(widths, logs, 1)
    if not slope > 0:
        return None, f"charge does not rise with width above the inflexion (slope {slope:.4g} per ps)"
    fit = Eq17(float(math.exp(intercept)), float(1 / slope), 0.0, len(points))
    fit.fit_error_pct = float(np.mean([abs(fit.charge(width) - charge) / charge for charge, width in points]) * 100)
    return fit, None


@dataclass(frozen=True)
class Segment:
    """One Eq. 17 line over the table points from lower_fc to upper_fc, both included.

    own_ratio is its worst width error at those points and held_ratio at the held-out points
    inside its range (None where there are none), both against max(5%, 2 ps).
    """

    lower_fc: float
    upper_fc: float
    fit: Eq17
    own_ratio: float
    held_ratio: float | None

    @property
    def worst_ratio(self):
        return max(self.own_ratio, self.held_ratio or 0.0)

    def holds(self, charge_fc):
        return self.lower_fc * (1 - SPAN_SLACK) <= charge_fc <= self.upper_fc * (1 + SPAN_SLACK)


@dataclass(frozen=True)
class Split:
    segments: tuple

    @property
    def worst_ratio(self):
        return max(segment.worst_ratio for segment in self.segments)

    @property
    def valid(self):
        return self.worst_ratio <= 1

    @property
    def breaks(self):
        return tuple(segment.upper_fc for segment in self.segments[:-1])

    def segment(self, charge_fc):
        """The segment whose range holds charge_fc, the lower one at a break, or None."""
        return next((segment for segment in self.segments if segment.holds(charge_fc)), None)


def split_eq17(points, held, error_ratio, most=MOST_SEGMENTS):
    """Eq. 17 in one to most segments over the table points at and above the inflexion.

    points are the (charge fC, width ps) table points, held the held-out points above the
    inflexion. A break lies on a table charge, which both neighbours share, and each segment is
    fitted on its own points alone. A split is valid when every segment has at least five points
    over at least an octave and meets the bound at its own points and at the held-out points in
    its range. We take the fewest segments with a valid split, then the longest first segment,
    then the least worst ratio, then the lower break charges.

    Returns (chosen, best): chosen is the valid Split or None, and best the split of least worst
    ratio over every one that could be fitted, which is what a miss reports. Both are None where
    no split can be fitted at all.
    """
    points = sorted(points)
    held = sorted(held)
    fits = {}

    def segment(first, last):
        if (first, last) not in fits:
            chosen = points[first:last + 1]
            fit, _ = fit_eq17(chosen)
            if fit is None:
                fits[(first, last)] = None
            else:
                lower, upper = chosen[0][0], chosen[-1][0]
                inside = [error_ratio(fit.width(charge), width) for charge, width in held if lower <= charge <= upper]
                fits[(first, last)] = Segment(lower, upper, fit, residual_ratio(fit, chosen, error_ratio), max(inside) if inside else None)
        return fits[(first, last)]

    best = None
    for count in range(1, most + 1):
        valid = []
        for inner in itertools.combinations(range(1, len(points) - 1), count - 1):
            bounds = (0, *inner, len(points) - 1)
            found = [segment(first, last) for first, last in zip(bounds, bounds[1:])]
            if any(entry is None for entry in found):
                continue
            split = Split(tuple(found))
            if best is None or split.worst_ratio < best.worst_ratio:
                best = split
            if split.valid:
                valid.append(split)
        if valid:
            return pick(valid), best
    return None, best


def pick(splits):
    """Of splits with as many segments, the one whose first segment reaches furthest, then the least worst ratio,
    then the lower break charges."""
    return min(splits, key=lambda split: (-split.segments[0].upper_fc, split.worst_ratio, split.breaks))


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
