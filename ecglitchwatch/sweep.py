"""Charge grid, charge tables with held-out points, and interpolation of the width between table points."""

import math

POINTS_PER_OCTAVE = 4
TOP_FC = 512.0
REFINEMENTS = 3
WIDTH_FLOOR_PS = 2.0
WIDTH_SHARE = 0.05
SAME_CHARGE = 1e-9


def grid_above(qcrit_fc, top_fc=TOP_FC, per_octave=POINTS_PER_OCTAVE):
    """Every grid charge 2^(n/4) fC above qcrit_fc, up to top_fc."""
    if not qcrit_fc > 0 or not math.isfinite(qcrit_fc):
        raise ValueError(f"critical charge must be positive, not {qcrit_fc}")
    first = math.floor(per_octave * math.log2(qcrit_fc)) + 1
    last = math.floor(per_octave * math.log2(top_fc) + 1e-9)
    return [2.0 ** (n / per_octave) for n in range(first, last + 1) if 2.0 ** (n / per_octave) > qcrit_fc]


def interpolate(table, charge_fc):
    """Width at charge_fc, as the square root of a straight line in (ln Q, width squared).

    Just above Qcrit the width rises as the square root of ln(Q/Qcrit), which this form follows
    exactly. A charge outside the table is an error.
    """
    points = sorted(table)
    if len(points) < 2:
        raise ValueError("a table needs two points")
    low, high = points[0][0], points[-1][0]
    if not low * (1 - 1e-12) <= charge_fc <= high * (1 + 1e-12):
        raise ValueError(f"charge {charge_fc:.6g} fC lies outside the table ({low:.6g} to {high:.6g} fC)")
    for (q0, w0), (q1, w1) in zip(points, points[1:]):
        if charge_fc <= q1:
            share = (math.log(charge_fc) - math.log(q0)) / (math.log(q1) - math.log(q0))
            share = min(max(share, 0.0), 1.0)
            return math.sqrt(max(w0 * w0 + share * (w1 * w1 - w0 * w0), 0.0))
    return points[-1][1]


def error_ratio(model_ps, measured_ps):
    """A modelled time (a width, a delay or a slew) against the measured one, in units of max(5%, 2 ps); above 1 is a miss."""
    return abs(model_ps - measured_ps) / max(WIDTH_SHARE * abs(measured_ps), WIDTH_FLOOR_PS)


def between(q0, q1, share):
    return math.exp(math.log(q0) + share * (math.log(q1) - math.log(q0)))


def _candidates(charges):
    """Midpoints of every interval in ln Q, and the quarter points of the first."""
    found = [between(q0, q1, 0.5) for q0, q1 in zip(charges, charges[1:])]
    found += [between(charges[0], charges[1], 0.25), between(charges[0], charges[1], 0.75)]
    return sorted(found)


def _key(charge):
    return float(f"{charge:.9e}")


def _known(charge, *tables):
    """The charge already in one of the tables within 1e-9 of charge, else charge.

    A midpoint and a quarter point can be the same charge reached along two float paths, which
    the rounding of _key does not always join.
    """
    for table in tables:
        for existing in table:
            if abs(existing - charge) <= SAME_CHARGE * charge:
                return existing
    return charge


def build_table(qcrit_fc, strike, top_fc=TOP_FC, refinements=REFINEMENTS):
    """Table and held-out points for one state.

    strike(charge) returns a glitch with width_ps. The table is (Qcrit, 0) and every grid
    charge above Qcrit. Held-out points that miss max(5%, 2 ps) are moved into the table and
    new points are held out on both sides, at most refinements times over.
    Returns (table, held): dicts of charge to glitch, with None for the Qcrit point.
    """
    table = {_key(qcrit_fc): None}
    for charge in grid_above(qcrit_fc, top_fc):
        table[_key(charge)] = strike(charge)
    if len(table) < 2:
        raise ValueError(f"no grid charge lies between Qcrit {qcrit_fc:.6g} fC and {top_fc:g} fC")
    held = {}
    for round_number in range(refinements + 1):
        charges = sorted(table)
        widths = _widths(table)
        misses = []
        for candidate in map(_key, _candidates(charges)):
            charge = _known(candidate, table, held)
            if charge not in held and charge not in table:
                held[charge] = strike(charge)
            if charge in held and charge not in misses and error_ratio(interpolate(widths, charge), held[charge].width_ps) > 1:
                misses.append(charge)
        if not misses or round_number == refinements:
            break
        for charge in misses:
            table[charge] = held.pop(charge)
    return table, held


def _widths(table):
    return [(charge, 0.0 if glitch is None else glitch.width_ps) for charge, glitch in sorted(table.items())]


def table_widths(table):
    return _widths(table)


def held_out_errors(table, held):
    """(charge, measured width, table width, ratio) for every held-out point, against the final table."""
    widths = _widths(table)
    rows = []
    for charge, glitch in sorted(held.items()):
        model = interpolate(widths, charge)
        rows.append((charge, glitch.width_ps, model, error_ratio(model, glitch.width_ps)))
    return rows
