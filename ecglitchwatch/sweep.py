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


def first_interval(charges):
    """The intervals that hold out their quarter points as well as their midpoint: the first alone."""
    return [0]


def fit_start(charges, threshold_fc):
    """The least table charge at or above threshold_fc, or None where there is no threshold or no such charge."""
    above = [charge for charge in charges if threshold_fc is not None and charge >= threshold_fc * (1 - 1e-12)]
    return min(above) if above else None


def below_start(threshold_fc):
    """The intervals that hold out their quarter points: the first and every one that ends at or below the fit's start.

    The start is the table's least charge at or above threshold_fc, taken afresh from each
    round's table. Without a start every interval does.
    """
    def chosen(charges):
        start = fit_start(charges, threshold_fc)
        ends = [index for index, charge in enumerate(charges[1:]) if start is None or charge <= start * (1 + 1e-12)]
        return sorted({0, *ends})

    return chosen


def _candidates(charges, quartered=first_interval):
    """Midpoints of every interval in ln Q, and the quarter points of those that quartered picks."""
    found = [between(q0, q1, 0.5) for q0, q1 in zip(charges, charges[1:])]
    for index in quartered(charges):
        found += [between(charges[index], charges[index + 1], 0.25), between(charges[index], charges[index + 1], 0.75)]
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


def first_width(glitch):
    return glitch.width_ps


def second_width(glitch):
    """The width at the receiver's output."""
    return glitch.second_width_ps


def build_table(qcrit_fc, strike, top_fc=TOP_FC, refinements=REFINEMENTS, width=first_width, quartered=first_interval):
    """Table and held-out points for one state.

    strike(charge) returns a glitch, and width(glitch) the width in ps that the table holds
    (the first stage's, or the second's at the receiver). The table is (Qcrit, 0) and every grid
    charge above Qcrit. Every interval holds out its midpoint, and those that quartered picks
    their quarter points too. Held-out points that miss max(5%, 2 ps) are moved into the table
    and new points are held out on both sides, at most refinements times over.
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
        widths = _widths(table, width)
        misses = []
        for candidate in map(_key, _candidates(charges, quartered)):
            charge = _known(candidate, table, held)
            if charge not in held and charge not in table:
                held[charge] = strike(charge)
            if charge in held and charge not in misses and error_ratio(interpolate(widths, charge), width(held[charge])) > 1:
                misses.append(charge)
        if not misses or round_number == refinements:
            break
        for charge in misses:
            table[charge] = held.pop(charge)
    return table, held


def _widths(table, width=first_width):
    return [(charge, 0.0 if glitch is None else width(glitch)) for charge, glitch in sorted(table.items())]


def table_widths(table, width=first_width):
    return _widths(table, width)


def held_out_errors(table, held, width=first_width):
    """(charge, measured width, table width, ratio) for every held-out point, against the final table."""
    widths = _widths(table, width)
    rows = []
    for charge, glitch in sorted(held.items()):
        model = interpolate(widths, charge)
        rows.append((charge, width(glitch), model, error_ratio(model, width(glitch))))
    return rows
