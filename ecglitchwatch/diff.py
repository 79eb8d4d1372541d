"""A run's baselines against the committed ones: shifts, histograms and the rows beyond the bounds.

Qcrit is held to the charge bound. Widths are held to the width bound at the grid charges that
lie at least a quarter octave above both the old and the new Qcrit, because closer to Qcrit the
width follows Qcrit itself. The inflexion, k, tau_fit and the node model are reported only.
The second stage, where both sides hold it, is compared by the same rules against bounds of its
own, with Qcrit2 in place of Qcrit.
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
class SecondShift:
    """One state's second stage on both sides; a Qcrit2 is None on a side where the receiver filtered the glitch."""

    cell: str
    key: tuple
    level: str
    qcrit_old: float
    qcrit_new: float
    filtered: tuple
    extreme: tuple
    fit: tuple
    line: str
    level_new: str = None
    reported: dict = field(default_factory=dict)
    widths: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.cell} {' '.join(self.key)}"

    @property
    def found(self):
        return self.qcrit_old is not None and self.qcrit_new is not None

    @property
    def qcrit_shift(self):
        return round(self.qcrit_new - self.qcrit_old, 4) if self.found else None


@dataclass
class Comparison:
    bounds: Bounds
    states: list = field(default_factory=list)
    second: list = field(default_factory=list)
    # (cell, why) of each cell whose second stage one side lacks
    second_left: list = field(default_factory=list)

    def widths(self):
        return [width for state in self.states for width in state.widths]

    def second_found(self):
        return [state for state in self.second if state.found]

    def second_widths(self):
        return [width for state in self.second for width in state.widths]

    def faults(self):
        """Lines for every state and width beyond its bound, every state whose level changed, and the second stage's faults."""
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
        return found + self.second_faults()

    def second_faults(self):
        """Lines for every second-stage state filtered on one side only, and every Qcrit2 and second width beyond its bound."""
        found = []
        for state in self.second:
            sides = [("the baseline", state.qcrit_old, state.filtered[0], state.extreme[0]),
                     ("the run", state.qcrit_new, state.filtered[1], state.extreme[1])]
            if (state.qcrit_old is None) != (state.qcrit_new is None):
                (filtered_side, _, top, extreme), (found_side, qcrit, _, _) = sorted(sides, key=lambda side: side[1] is not None)
                found.append(f"{state.name}: the receiver filtered the glitch up to {top:g} fC (extreme {extreme:.4f} V) in {filtered_side} "
                             f"and passed it from Qcrit2 {qcrit:.4f} fC in {found_side} ({state.line})")
            elif state.found and beyond(state.qcrit_shift, self.bounds.second.charge_fc):
                found.append(f"{state.name}: Qcrit2 {state.qcrit_old:.4f} -> {state.qcrit_new:.4f} fC, shift {state.qcrit_shift:+.4f} fC "
                             f"beyond the second-stage charge bound of {self.bounds.second.charge_fc:g} fC ({state.line})")
        for width in self.second_widths():
            if beyond(width.shift_ps, self.bounds.second.width_ps):
                found.append(f"{width.cell} {' '.join(width.key)}: second-stage width at {width.charge_fc:.4f} fC {width.old_ps:.3f} -> "
                             f"{width.new_ps:.3f} ps, shift {width.shift_ps:+.3f} ps beyond the second-stage width bound of "
                             f"{self.bounds.second.width_ps:g} ps, of which the Qcrit2 shift explains {width.explained_ps:+.3f} ps ({width.line})")
        return found

    def worst_state(self):
        return max(self.states, key=lambda state: abs(state.qcrit_shift), default=None)

    def worst_width(self):
        return max(self.widths(), key=lambda width: abs(width.shift_ps), default=None)

    def worst_second_state(self):
        return max(self.second_found(), key=lambda state: abs(state.qcrit_shift), default=None)

    def worst_second_width(self):
        return max(self.second_widths(), key=lambda width: abs(width.shift_ps), default=None)


def stage(parsed):
    """The second stage of a parsed baseline as a baseline of its own, in the same file, or None where it holds none."""
    second = parsed.get("second")
    return {"path": parsed["path"], **second} if second else None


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
    _compare_second(cell, old, new, sorted(expected, key=lambda key: expected[key]["line"]), comparison)
    return comparison


def _compare_second(cell, old, new, keys, comparison):
    """The second stage of each state where both sides hold it; where one side lacks it, the reason goes into the comparison."""
    sides = stage(old), stage(new)
    if sides == (None, None):
        return
    if None in sides:
        comparison.second_left.append((cell, "the baseline holds none" if sides[0] is None else "the run holds none"))
        return
    bounds = comparison.bounds
    if bounds is not None and bounds.second is None:
        raise UsageError(f"{bounds.path}: no second-stage bounds, which the second stage of {old['path']} and {new['path']} needs "
                         "(run: ecglitchwatch bound --receiver)")
    before_stage, after_stage = sides
    for key in keys:
        before, after = before_stage["states"][key], after_stage["states"][key]
        state = SecondShift(cell, key, before["level"], before["qcrit2_fC"], after["qcrit2_fC"], (before["filtered_fC"], after["filtered_fC"]),
                            (before["extreme_V"], after["extreme_V"]), (before["fit"], after["fit"]), f"{old['path']}:{before['line']}",
                            level_new=None if after["level"] == before["level"] else after["level"])
        if state.found:
            state.reported = {
                "tau_fit_ps": _shift(after["tau_fit_ps"], before["tau_fit_ps"], 4),
                "fit_start_fC": _shift(after["fit_start_fC"], before["fit_start_fC"], 4),
                "k_pct": _percent(after["k_fC"], before["k_fC"]),
            }
            state.widths = _widths(cell, key, before_stage, after_stage, max(state.qcrit_old, state.qcrit_new) * QUARTER_OCTAVE)
            for width in state.widths:
                width.explained_ps = round(explained_shift(before_stage["curves"][key], width.charge_fc, state.qcrit_old, state.qcrit_new), 3) + 0.0
        comparison.second.append(state)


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
    lines += render_second(comparison)
    faults = comparison.faults()
    for fault in faults:
        lines.append(f"beyond a bound: {fault}")
    verdict = (f"diff: {len(faults)} rows beyond a bound" if faults else
               f"diff: {len(comparison.states)} states and {len(comparison.widths())} widths within the bounds")
    if comparison.second and not faults:
        verdict += (f", and {len(comparison.second_found())} second-stage states and {len(comparison.second_widths())} second-stage widths "
                    "within the second stage's")
    lines.append(verdict + (f"; changed: {', '.join(changed)}" if changed else "; same conditions"))
    return "\n".join(lines) + "\n"


def _qcrit2(value):
    return "filtered" if value is None else f"{value:.4f}"


def render_second(comparison):
    """Lines of the second stage: its bounds, a row per state, its histograms and worst rows, and the cells it was not compared in."""
    lines = []
    if comparison.second:
        bounds = comparison.bounds.second
        lines += ["", f"second-stage bounds from {bounds.path}: charge {bounds.charge_fc:g} fC on Qcrit2, width {bounds.width_ps:g} ps at the grid "
                      f"charges a quarter octave above both Qcrit2s ({bounds.run})", "",
                  "cell corner output state level qcrit2_old_fC qcrit2_new_fC qcrit2_shift_fC widths worst_width_shift_ps "
                  "worst_width_explained_ps tau_fit_shift_ps fit_start_shift_fC k_shift_pct fit"]
        for state in comparison.second:
            worst = max(state.widths, key=lambda width: abs(width.shift_ps), default=None)
            reported = state.reported
            lines.append(" ".join([
                state.cell, *state.key, state.level if state.level_new is None else f"{state.level}->{state.level_new}",
                _qcrit2(state.qcrit_old), _qcrit2(state.qcrit_new), _cell_format(state.qcrit_shift, "+.4f"), str(len(state.widths)),
                "-" if worst is None else f"{worst.shift_ps:+.3f}@{worst.charge_fc:.4f}", "-" if worst is None else f"{worst.explained_ps:+.3f}",
                _cell_format(reported.get("tau_fit_ps"), "+.4f"), _cell_format(reported.get("fit_start_fC"), "+.4f"),
                _cell_format(reported.get("k_pct"), "+.2f"), state.fit[0] if state.fit[0] == state.fit[1] else f"{state.fit[0]}->{state.fit[1]}"]))
        lines.append("")
        found = comparison.second_found()
        lines.append(render_histogram("Qcrit2 shift", "fC", [state.qcrit_shift for state in found], bounds.charge_fc, 4, "states"))
        lines.append("")
        lines.append(render_histogram("second-stage width shift", "ps", [width.shift_ps for width in comparison.second_widths()],
                                      bounds.width_ps, 3, "widths"))
        lines.append("")
        both = [state for state in comparison.second if state.qcrit_old is None and state.qcrit_new is None]
        if both:
            lines.append("second stage filtered on both sides, so compared by nothing: " + ", ".join(
                f"{state.name} up to {state.filtered[0]:g} -> {state.filtered[1]:g} fC, extreme {state.extreme[0]:.4f} -> {state.extreme[1]:.4f} V"
                for state in both))
        worst = comparison.worst_second_state()
        lines.append("worst Qcrit2 shift: " + ("none compared" if worst is None else f"{worst.name}, {worst.qcrit_shift:+.4f} fC"))
        widest = comparison.worst_second_width()
        lines.append("worst second-stage width shift: " + (
            "none compared" if widest is None else f"{widest.cell} {' '.join(widest.key)} at {widest.charge_fc:.4f} fC, {widest.shift_ps:+.3f} ps, "
                                                   f"of which the Qcrit2 shift explains {widest.explained_ps:+.3f} ps"))
    reasons = {}
    for cell, why in comparison.second_left:
        reasons.setdefault(why, []).append(cell)
    for why, cells in reasons.items():
        lines.append(f"second stage not compared in {', '.join(cells)}, because {why}")
    return lines
