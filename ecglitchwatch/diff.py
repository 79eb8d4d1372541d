"""A run's baselines against the committed ones: shifts, histograms and the rows beyond the bounds.

Qcrit is held to the charge bound. Widths are held to the width bound at the grid charges that
lie at least a quarter octave above both the old and the new Qcrit, because closer to Qcrit the
width follows Qcrit itself. The inflexion, k, tau_fit and the node model are reported only.
"""

import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .bounds import Bounds
from .errors import UsageError
from .sweep import POINTS_PER_OCTAVE

QUARTER_OCTAVE = 2.0 ** 0.25
# the baselines print charges to 4 decimals
GRID_TOLERANCE_FC = 6e-5
BINS_PER_BOUND = 4
BINS_EACH_SIDE = 8
SAME = 1e-9


def grid_charge(charge_fc):
    """The grid charge 2^(n/4) fC that a baseline charge was printed from, or None if it is not one."""
    if not charge_fc > 0:
        raise ValueError(f"a charge must be positive, not {charge_fc}")
    exact = 2.0 ** (round(POINTS_PER_OCTAVE * math.log2(charge_fc)) / POINTS_PER_OCTAVE)
    return exact if abs(charge_fc - exact) <= GRID_TOLERANCE_FC else None


def compared(points, floor_fc):
    """{charge: width} of the table rows at grid charges from floor_fc up, judged on the exact grid value.

    The charges are those read from the baseline, which are the keys of its 'lines'.
    """
    found = {}
    for charge, width, held, _ in points:
        exact = None if held else grid_charge(charge)
        if exact is not None and exact >= floor_fc * (1 - 1e-12):
            found[charge] = width
    return found


def local_slope(points, charge_fc):
    """dW/d(ln Q) of a curve's table rows at one of its charges, in ps per unit of ln Q.

    The neighbours on each side give a central difference, and the end rows a one-sided one.
    Rows held out of the table are not used.
    """
    table = [(charge, width) for charge, width, held, _ in points if not held]
    place = next((index for index, (charge, _) in enumerate(table) if abs(charge - charge_fc) <= GRID_TOLERANCE_FC), None)
    if place is None or len(table) < 2:
        raise ValueError(f"no table row at {charge_fc:.4f} fC with a neighbour")
    low, high = table[max(place - 1, 0)], table[min(place + 1, len(table) - 1)]
    return (high[1] - low[1]) / math.log(high[0] / low[0])


def explained_shift(points, charge_fc, qcrit_old, qcrit_new):
    """The width shift at charge_fc that the Qcrit shift alone explains, in ps.

    A curve that moves along ln Q with its Qcrit moves right when Qcrit rises, so the width at
    a fixed charge falls by the local slope times the change in ln Qcrit.
    """
    if not (qcrit_old > 0 and qcrit_new > 0):
        raise ValueError(f"Qcrit must be positive, not {qcrit_old} and {qcrit_new}")
    return -local_slope(points, charge_fc) * math.log(qcrit_new / qcrit_old)


def beyond(shift, limit):
    return abs(shift) > limit + SAME


def _shift(new, old, decimals):
    if new is None or old is None:
        return None
    return round(new - old, decimals)


def _percent(new, old):
    if new is None or old is None or old == 0:
        return None
    return 100.0 * (new - old) / abs(old)


@dataclass
class StateShift:
    cell: str
    key: tuple
    level: str
    qcrit_old: float
    qcrit_new: float
    qcrit_shift: float
    reported: dict
    fit: tuple
    widths: list = field(default_factory=list)
    level_new: str = None
    line: str = ""
    segments: tuple = (0, 0, ())

    @property
    def name(self):
        return f"{self.cell} {' '.join(self.key)}"


@dataclass
class WidthShift:
    cell: str
    key: tuple
    charge_fc: float
    old_ps: float
    new_ps: float
    shift_ps: float
    line: str
    explained_ps: float = None


@dataclass
class Comparison:
    bounds: Bounds
    states: list = field(default_factory=list)

    def widths(self):
        return [width for state in self.states for width in state.widths]

    def faults(self):
        """Lines for every state and width beyond its bound, and every state whose level changed."""
        found = []
        for state in self.states:
            if state.level_new is not None:
                found.append(f"{state.name}: held {state.level} in the baseline and {state.level_new} in the run")
            if beyond(state.qcrit_shift, self.bounds.charge_fc):
                found.append(f"{state.name}: Qcrit {state.qcrit_old:.4f} -> {state.qcrit_new:.4f} fC, shift {state.qcrit_shift:+.4f} fC "
                             f"beyond the charge bound of {self.bounds.charge_fc:g} fC ({state.line})")
        for width in self.widths():
            if beyond(width.shift_ps, self.bounds.width_ps):
                found.append(f"{width.cell} {' '.join(width.key)}: width at {width.charge_fc:.4f} fC {width.old_ps:.3f} -> {width.new_ps:.3f} ps, "
                             f"shift {width.shift_ps:+.3f} ps beyond the width bound of {self.bounds.width_ps:g} ps, "
                             f"of which the Qcrit shift explains {width.explained_ps:+.3f} ps ({width.line})")
        return found

    def worst_state(self):
        return max(self.states, key=lambda state: abs(state.qcrit_shift), default=None)

    def worst_width(self):
        return max(self.widths(), key=lambda width: abs(width.shift_ps), default=None)


def compare_cell(cell, old, new, bounds, corners, chosen=None, comparison=None):
    """Add one cell's shifts to comparison: old is the committed baseline, new the run's, both parsed.

    The baseline's states at the given corners (and, where chosen is given, in those input
    states) must be exactly the run's. A missing or extra state, or a grid charge that one side
    lacks, is an error that names the file and line.
    """
    comparison = comparison or Comparison(bounds)
    expected = {key: row for key, row in old["states"].items() if key[0] in corners and (chosen is None or key[2] in chosen)}
    for key, row in new["states"].items():
        if key not in expected:
            raise UsageError(f"{new['path']}:{row['line']}: state {' '.join(key)} is not in the baseline {old['path']}")
    for key, row in expected.items():
        if key not in new["states"]:
            raise UsageError(f"{old['path']}:{row['line']}: state {' '.join(key)} is missing from the run's {new['path']}")

    for key in sorted(expected, key=lambda key: expected[key]["line"]):
        before, after = expected[key], new["states"][key]
        reported = {
            "inflexion_fC": _shift(after["q_inflexion_fC"], before["q_inflexion_fC"], 4),
            "k_pct": _percent(after["k_fC"], before["k_fC"]),
            "tau_fit_ps": _shift(after["tau_fit_ps"], before["tau_fit_ps"], 4),
            "r_pct": _percent(after["r_kohm"], before["r_kohm"]),
            "c_pct": _percent(after["c_fF"], before["c_fF"]),
            "r_diode_pct": _percent(after["r_diode_kohm"], before["r_diode_kohm"]),
            "u_V": _shift(after["u_V"], before["u_V"], 4),
            "t_max_ps": _shift(after["t_max_ps"], before["t_max_ps"], 4),
            "q_min_fC": _shift(after["q_min_fC"], before["q_min_fC"], 4),
        }
        state = StateShift(cell, key, before["level"], before["qcrit_fC"], after["qcrit_fC"],
                           _shift(after["qcrit_fC"], before["qcrit_fC"], 4), reported, (before["fit"], after["fit"]),
                           level_new=None if after["level"] == before["level"] else after["level"], line=f"{old['path']}:{before['line']}")
        state.segments = segment_shifts(old.get("segments", {}).get(key, []), new.get("segments", {}).get(key, []))
        state.widths = _widths(cell, key, old, new, max(before["qcrit_fC"], after["qcrit_fC"]) * QUARTER_OCTAVE)
        for width in state.widths:
            # adding 0.0 turns a rounded -0.0 into 0.0
            width.explained_ps = round(explained_shift(old["curves"][key], width.charge_fc, before["qcrit_fC"], after["qcrit_fC"]), 3) + 0.0
        comparison.states.append(state)
    return comparison


def segment_shifts(before, after):
    """(segments before, segments after, [(number, k shift %, tau shift ps)] of each segment that both sides have)."""
    shifts = [(number, _percent(new["k_fC"], old["k_fC"]), _shift(new["tau_ps"], old["tau_ps"], 4))
              for number, (old, new) in enumerate(zip(before, after), 1)]
    return len(before), len(after), tuple(shifts)


def render_segments(states):
    """Lines of the segments of every state with more than one on either side, and of every change of count."""
    lines = []
    for state in states:
        old, new, shifts = state.segments
        if max(old, new) <= 1:
            continue
        count = f"{old}" if old == new else f"{old}->{new}"
        lines.append(f"  {state.name}: {count} segments" + "".join(
            f", {number}: k {_cell_format(k, '+.2f')}% tau {_cell_format(tau, '+.4f')} ps" for number, k, tau in shifts))
    counts = {}
    for state in states:
        counts[state.segments[1]] = counts.get(state.segments[1], 0) + 1
    changed = sum(1 for state in states if state.segments[0] != state.segments[1])
    head = (f"Eq. 17 segments, not gated: in the run {', '.join(f'{count} states with {number}' for number, count in sorted(counts.items()))}; "
            f"{changed} states changed their count. A state with one segment on both sides shifts as its k and tau_fit above")
    return [head] + lines


def _widths(cell, key, old, new, floor_fc):
    """Width shifts at every grid charge from floor_fc up; each must be a row on both sides."""
    sides = [compared(parsed["curves"][key], floor_fc) for parsed in (old, new)]
    shifts = []
    for charge in sorted(set(sides[0]) | set(sides[1])):
        for side, parsed, other in ((0, old, new), (1, new, old)):
            if charge not in sides[side]:
                raise UsageError(f"{parsed['path']}:{parsed['states'][key]['line']}: {' '.join(key)} has no table row at grid charge "
                                 f"{charge:.4f} fC, which {other['path']}:{other['lines'][(key, charge)]} has")
        shift = round(sides[1][charge] - sides[0][charge], 3)
        shifts.append(WidthShift(cell, key, charge, sides[0][charge], sides[1][charge], shift,
                                 f"{old['path']}:{old['lines'][(key, charge)]}"))
    return shifts


def bin_index(value, width):
    """Bin of value: (i w, (i+1) w] above zero, [i w, (i+1) w) below it, and zero in bin 0.

    So a shift exactly at a bound that is a whole number of bins falls inside the bound.
    """
    share = value / width
    if abs(share - round(share)) < 1e-9:
        share = round(share)
    if value > 0:
        return math.ceil(share) - 1
    if value < 0:
        return math.floor(share)
    return 0


def nice_width(values):
    """A bin width of 1, 2 or 5 times a power of ten that puts every value within eight bins of zero."""
    largest = max((abs(value) for value in values), default=0.0)
    if largest == 0:
        return 0.01
    power = 10.0 ** math.floor(math.log10(largest / BINS_EACH_SIDE))
    for factor in (1, 2, 5, 10):
        if largest <= BINS_EACH_SIDE * factor * power * (1 + 1e-12):
            return factor * power
    return 10 * power


def histogram(values, width):
    """Counts per bin from -8 to 7 bin widths, with the values below and above that range apart.

    Returns (below, counts, above) where counts[i] is bin i - 8.
    """
    counts = [0] * (2 * BINS_EACH_SIDE)
    below = above = 0
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"a shift of {value} can't be binned")
        index = bin_index(value, width)
        if index < -BINS_EACH_SIDE:
            below += 1
        elif index >= BINS_EACH_SIDE:
            above += 1
        else:
            counts[index + BINS_EACH_SIDE] += 1
    return below, counts, above


def render_histogram(title, unit, values, limit=None, decimals=3, noun="values"):
    """A histogram for the terminal; a bound, where given, sets the bins to a quarter of it and is marked."""
    width = limit / BINS_PER_BOUND if limit else nice_width(values)
    # enough decimals that every bin edge differs from the next
    decimals = max(decimals, -math.floor(math.log10(width) + 1e-9))
    below, counts, above = histogram(values, width)
    scale = max([1, below, above] + counts)
    bar = (lambda count: "#" * math.ceil(40 * count / scale)) if scale > 40 else (lambda count: "#" * count)
    lines = [f"{title} ({unit}), {len(values)} {noun}" + (f", bound {limit:g} {unit}" if limit else ", not gated")]
    if values:
        lines[0] += f", median {statistics.median(values):+.{decimals}f}, least {min(values):+.{decimals}f}, greatest {max(values):+.{decimals}f}"
    edge = BINS_EACH_SIDE * width
    lines.append(f"  {'below ' + format(-edge, f'+.{decimals}f'):>27} {below:5d} {bar(below)}")
    for position, count in enumerate(counts):
        index = position - BINS_EACH_SIDE
        low, high = index * width, (index + 1) * width
        if limit and index == -BINS_PER_BOUND:
            lines.append(f"  {'-' * 10} bound {-limit:+.{decimals}f} {unit}")
        shape = "[{:+.{d}f}, {:+.{d}f}]" if index == 0 else ("({:+.{d}f}, {:+.{d}f}]" if index > 0 else "[{:+.{d}f}, {:+.{d}f})")
        lines.append(f"  {shape.format(low, high, d=decimals):>27} {count:5d} {bar(count)}")
        if limit and index == BINS_PER_BOUND - 1:
            lines.append(f"  {'-' * 10} bound {limit:+.{decimals}f} {unit}")
    lines.append(f"  {'above ' + format(edge, f'+.{decimals}f'):>27} {above:5d} {bar(above)}")
    return "\n".join(lines)


def _cell_format(value, spec):
    return "-" if value is None else format(value, spec)


def render(comparison, title, conditions_block="", changed=()):
    """The diff's terminal report: the bounds, the conditions, a row per state, the histograms, the worst rows and the faults.

    changed names the conditions that differ, for the verdict line.
    """
    bounds = comparison.bounds
    lines = [title,
             f"bounds from {bounds.path}: charge {bounds.charge_fc:g} fC on Qcrit, width {bounds.width_ps:g} ps at the grid charges "
             f"a quarter octave above both Qcrits ({bounds.run})", ""]
    if conditions_block:
        lines += [conditions_block.rstrip("\n"), ""]
    header = ("cell corner output state level qcrit_old_fC qcrit_new_fC qcrit_shift_fC widths worst_width_shift_ps "
              "worst_width_explained_ps tau_fit_shift_ps inflexion_shift_fC k_shift_pct r_shift_pct c_shift_pct r_diode_shift_pct u_shift_V t_max_shift_ps "
              "q_min_shift_fC fit")
    lines.append(header)
    for state in comparison.states:
        worst = max(state.widths, key=lambda width: abs(width.shift_ps), default=None)
        fit = state.fit[0] if state.fit[0] == state.fit[1] else f"{state.fit[0]}->{state.fit[1]}"
        reported = state.reported
        lines.append(" ".join([
            state.cell, *state.key, state.level if state.level_new is None else f"{state.level}->{state.level_new}",
            f"{state.qcrit_old:.4f}", f"{state.qcrit_new:.4f}", f"{state.qcrit_shift:+.4f}", str(len(state.widths)),
            "-" if worst is None else f"{worst.shift_ps:+.3f}@{worst.charge_fc:.4f}",
            "-" if worst is None or worst.explained_ps is None else f"{worst.explained_ps:+.3f}",
            _cell_format(reported["tau_fit_ps"], "+.4f"), _cell_format(reported["inflexion_fC"], "+.4f"),
            _cell_format(reported["k_pct"], "+.2f"), _cell_format(reported["r_pct"], "+.3f"), _cell_format(reported["c_pct"], "+.3f"),
            _cell_format(reported["r_diode_pct"], "+.3f"), _cell_format(reported["u_V"], "+.4f"), _cell_format(reported["t_max_ps"], "+.4f"),
            _cell_format(reported["q_min_fC"], "+.4f"), fit]))
    lines.append("")
    lines += render_segments(comparison.states)
    lines.append("")
    lines.append(render_histogram("Qcrit shift", "fC", [state.qcrit_shift for state in comparison.states], bounds.charge_fc, 4, "states"))
    lines.append("")
    lines.append(render_histogram("width shift", "ps", [width.shift_ps for width in comparison.widths()], bounds.width_ps, 3, "widths"))
    lines.append("")
    tau = [state.reported["tau_fit_ps"] for state in comparison.states if state.reported["tau_fit_ps"] is not None]
    lines.append(render_histogram("tau_fit shift", "ps", tau, None, 4, "states"))
    unfitted = len(comparison.states) - len(tau)
    if unfitted:
        lines.append(f"  {unfitted} states without an Eq. 17 fit on one side or both are not in this histogram")
    lines.append("")
    worst = comparison.worst_state()
    if worst is not None:
        lines.append(f"worst Qcrit shift: {worst.name}, {worst.qcrit_shift:+.4f} fC")
    widest = comparison.worst_width()
    lines.append("worst width shift: " + ("none compared" if widest is None else
                                          f"{widest.cell} {' '.join(widest.key)} at {widest.charge_fc:.4f} fC, {widest.shift_ps:+.3f} ps, "
                                          f"of which the Qcrit shift explains {widest.explained_ps:+.3f} ps"))
    faults = comparison.faults()
    for fault in faults:
        lines.append(f"beyond a bound: {fault}")
    verdict = (f"diff: {len(faults)} rows beyond a bound" if faults else
               f"diff: {len(comparison.states)} states and {len(comparison.widths())} widths within the bounds")
    lines.append(verdict + (f"; changed: {', '.join(changed)}" if changed else "; same conditions"))
    return "\n".join(lines) + "\n"
