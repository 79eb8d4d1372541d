"""Corner A against corner B of the same cells, read from their baselines.

Every output-state held at both corners gets its Qcrit shift, its tau_fit shift and the width
shift at each grid charge that both corners' tables hold a quarter octave above both Qcrits,
beside the part of that width shift the Qcrit shift explains. A corner switch is expected to
move every figure, so the report holds nothing to a bound. Every baseline compared must carry
the same load, because a load change would read as the corner's effect.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import baseline
from .diff import QUARTER_OCTAVE, compared, explained_shift, grid_charge, render_histogram
from .errors import UsageError


@dataclass
class WidthShift:
    cell: str
    key: tuple
    charge_fc: float
    width_a_ps: float
    width_b_ps: float
    shift_ps: float
    explained_ps: float
    line: str

    @property
    def name(self):
        return f"{self.cell} {' '.join(self.key)}"


@dataclass
class StateShift:
    cell: str
    key: tuple
    level_a: str
    level_b: str
    qcrit_a: float
    qcrit_b: float
    qcrit_shift: float
    qcrit_pct: float
    tau_fit_shift: float
    fit: tuple
    widths: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.cell} {' '.join(self.key)}"


@dataclass
class OneSided:
    cell: str
    corner: str
    key: tuple
    level: str
    qcrit: float
    line: str


@dataclass
class Least:
    cell: str
    output: str
    level: str
    corner: str
    state: str
    qcrit: float


@dataclass
class CornerComparison:
    corner_a: str
    corner_b: str
    states: list = field(default_factory=list)
    one_sided: list = field(default_factory=list)
    least: dict = field(default_factory=dict)

    def widths(self):
        return [width for state in self.states for width in state.widths]

    def greatest_shift(self):
        return max(self.states, key=lambda state: state.qcrit_shift, default=None)

    def least_shift(self):
        return min(self.states, key=lambda state: state.qcrit_shift, default=None)

    def largest_shift(self):
        return max(self.states, key=lambda state: abs(state.qcrit_shift), default=None)

    def moved(self):
        """How many states are held at another level on side B."""
        return sum(state.level_a != state.level_b for state in self.states)

    def worst_width(self):
        return max(self.widths(), key=lambda width: abs(width.shift_ps), default=None)

    def least_groups(self):
        """(cell, output, level) of every least-Qcrit entry, in the order they were found."""
        return list(dict.fromkeys(key[:3] for key in self.least))


@dataclass(frozen=True)
class Load:
    """What every struck output of a baseline drives: a capacitor of net_ff, or a receiver through a net of net_ff."""

    net_ff: float
    receiver: str | None = None
    receiver_load_ff: float | None = None

    def describe(self):
        if self.receiver is None:
            return f"a {self.net_ff:g} fF capacitor"
        return f"{self.receiver} through {self.net_ff:g} fF with {self.receiver_load_ff:g} fF on its output"


def _femtofarads(conditions, name, path):
    text = conditions[name]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value >= 0):
        raise UsageError(f"{path}: condition {name} must be a capacitance in fF, not {text!r}")
    return value


def load_of(parsed):
    """The Load in a baseline's header conditions; a baseline that records none fails with its file."""
    conditions, path = parsed.get("conditions"), parsed["path"]
    if not conditions or "load_fF" not in conditions:
        raise UsageError(f"{path}: no load_fF condition in its header, so its load can't be compared")
    if ("receiver" in conditions) != ("receiver_load_fF" in conditions):
        raise UsageError(f"{path}: a receiver's baseline records both receiver and receiver_load_fF, and this one only one of them")
    if "receiver" not in conditions:
        return Load(_femtofarads(conditions, "load_fF", path))
    return Load(_femtofarads(conditions, "load_fF", path), conditions["receiver"], _femtofarads(conditions, "receiver_load_fF", path))


def check_loads(parsed_by_cell):
    """Every cell's baseline must carry the first one's load, or the comparison fails naming both."""
    first = None
    for cell, parsed in parsed_by_cell.items():
        found = load_of(parsed)
        if first is None:
            first = cell, parsed, found
        elif found != first[2]:
            raise UsageError(f"the baseline of {first[0]} is loaded by {first[2].describe()} and that of {cell} by {found.describe()}; "
                             f"loads must be equal ({first[1]['path']}, {parsed['path']})")


def load(folder, cells):
    """{cell: parsed baseline} of folder/<cell>.txt for each cell."""
    if not cells:
        raise UsageError("no cells to compare")
    return {cell: baseline.parse(Path(folder) / f"{cell}.txt") for cell in cells}


def compare(parsed_by_cell, corner_a, corner_b):
    """Corner B against corner A over every cell's parsed baseline.

    Both corners must be in every baseline, and every baseline must carry one load. A state at
    one corner only is listed apart, and a grid charge in one corner's table only is left out of
    the width shifts.
    """
    if not parsed_by_cell:
        raise UsageError("no baselines to compare")
    if corner_a == corner_b:
        raise UsageError(f"corner {corner_a} can't be compared with itself")
    check_loads(parsed_by_cell)
    known = list(dict.fromkeys(key[0] for parsed in parsed_by_cell.values() for key in parsed["states"]))
    for corner in (corner_a, corner_b):
        if corner not in known:
            raise UsageError(f"unknown corner {corner}, the baselines hold {' '.join(known)}")
    for cell, parsed in parsed_by_cell.items():
        held = {key[0] for key in parsed["states"]}
        lacking = [corner for corner in (corner_a, corner_b) if corner not in held]
        if lacking:
            raise UsageError(f"{parsed['path']}: {cell} has no states at corner {' or '.join(lacking)}")

    comparison = CornerComparison(corner_a, corner_b)
    for cell, parsed in parsed_by_cell.items():
        _compare_cell(comparison, cell, parsed)
    return comparison


def _path(parsed, corner):
    """The file of a corner's rows, which a baseline merged from two files gives under 'paths'."""
    return parsed.get("paths", {}).get(corner, parsed["path"])


def _where(parsed, key):
    return f"{_path(parsed, key[0])}:{parsed['states'][key]['line']}"


def _compare_cell(comparison, cell, parsed):
    corner_a, corner_b = comparison.corner_a, comparison.corner_b
    rows = {corner: {key[1:]: row for key, row in parsed["states"].items() if key[0] == corner} for corner in (corner_a, corner_b)}
    for corner, found in rows.items():
        for key, row in found.items():
            if not row["qcrit_fC"] > 0:
                raise UsageError(f"{_where(parsed, (corner, *key))}: Qcrit {row['qcrit_fC']} of {corner} {' '.join(key)} is not above 0 fC")

    # least Qcrit per output and level
    for corner, found in rows.items():
        for key in sorted(found, key=lambda key: found[key]["line"]):
            row = found[key]
            group = (cell, key[0], row["level"], corner)
            if group not in comparison.least or row["qcrit_fC"] < comparison.least[group].qcrit:
                comparison.least[group] = Least(cell, key[0], row["level"], corner, key[1], row["qcrit_fC"])

    for corner, other in ((corner_a, corner_b), (corner_b, corner_a)):
        for key in sorted(set(rows[corner]) - set(rows[other]), key=lambda key: rows[corner][key]["line"]):
            row = rows[corner][key]
            comparison.one_sided.append(OneSided(cell, corner, key, row["level"], row["qcrit_fC"], _where(parsed, (corner, *key))))

    for key in sorted(set(rows[corner_a]) & set(rows[corner_b]), key=lambda key: rows[corner_a][key]["line"]):
        before, after = rows[corner_a][key], rows[corner_b][key]
        tau = None
        if before["tau_fit_ps"] is not None and after["tau_fit_ps"] is not None:
            tau = round(after["tau_fit_ps"] - before["tau_fit_ps"], 4)
        state = StateShift(cell, key, before["level"], after["level"], before["qcrit_fC"], after["qcrit_fC"],
                           round(after["qcrit_fC"] - before["qcrit_fC"], 4),
                           100.0 * (after["qcrit_fC"] - before["qcrit_fC"]) / before["qcrit_fC"], tau, (before["fit"], after["fit"]))
        state.widths = _widths(cell, key, parsed, corner_a, corner_b, before["qcrit_fC"], after["qcrit_fC"])
        comparison.states.append(state)


def _widths(cell, key, parsed, corner_a, corner_b, qcrit_a, qcrit_b):
    """Width shifts at the grid charges that both corners' tables hold from a quarter octave above both Qcrits."""
    floor_fc = max(qcrit_a, qcrit_b) * QUARTER_OCTAVE
    points_a, points_b = (parsed["curves"][(corner, *key)] for corner in (corner_a, corner_b))

    # matched on the exact grid value, so two printings of one charge are the same row
    sides = [{grid_charge(charge): (charge, width) for charge, width in compared(points, floor_fc).items()}
             for points in (points_a, points_b)]
    shifts = []
    for exact in sorted(set(sides[0]) & set(sides[1])):
        (charge_a, width_a), (charge_b, width_b) = sides[0][exact], sides[1][exact]
        try:
            explained = explained_shift(points_a, charge_a, qcrit_a, qcrit_b)
        except ValueError as error:
            raise UsageError(f"{_where(parsed, (corner_a, *key))}: {' '.join(key)} at {corner_a}: {error}") from None
        line = f"{_path(parsed, corner_b)}:{parsed['lines'][((corner_b, *key), charge_b)]}"
        shifts.append(WidthShift(cell, key, charge_a, width_a, width_b, round(width_b - width_a, 3), explained, line))
    return shifts


def _format(value, spec):
    return "-" if value is None else format(value, spec)


def render(comparison, title, kind="corner", sections=(), summary=None):
    """The corner comparison for the terminal: a row per output-state, the histograms, the least-Qcrit states and the extremes.

    kind names the two sides in the text, such as kit where they are the tt rows of two kits.
    sections holds the lines of further sections, printed ahead of the extremes, and summary
    takes the place of the last line.
    """
    corner_a, corner_b = comparison.corner_a, comparison.corner_b
    lines = [title, f"{kind} {corner_b} against {kind} {corner_a}, not gated",
             "widths are compared at the grid charges that both tables hold a quarter octave or more above both Qcrits",
             f"explained_ps is the part of the worst width shift that the Qcrit shift explains on the {corner_a} curve", ""]
    lines.append(f"cell output state level qcrit_{corner_a}_fC qcrit_{corner_b}_fC qcrit_shift_fC qcrit_shift_pct widths "
                 f"worst_width_shift_ps explained_ps tau_fit_shift_ps fit")
    for state in comparison.states:
        worst = max(state.widths, key=lambda width: abs(width.shift_ps), default=None)
        level = state.level_a if state.level_a == state.level_b else f"{state.level_a}->{state.level_b}"
        fit = state.fit[0] if state.fit[0] == state.fit[1] else f"{state.fit[0]}->{state.fit[1]}"
        lines.append(" ".join([
            state.cell, *state.key, level, f"{state.qcrit_a:.4f}", f"{state.qcrit_b:.4f}", f"{state.qcrit_shift:+.4f}",
            f"{state.qcrit_pct:+.2f}", str(len(state.widths)), "-" if worst is None else f"{worst.shift_ps:+.3f}@{worst.charge_fc:.4f}",
            "-" if worst is None else f"{worst.explained_ps:+.3f}", _format(state.tau_fit_shift, "+.4f"), fit]))
    lines.append("")

    lines.append(render_histogram("Qcrit shift", "fC", [state.qcrit_shift for state in comparison.states], None, 4, "states"))
    lines.append("")
    lines.append(render_histogram("Qcrit shift", "%", [state.qcrit_pct for state in comparison.states], None, 2, "states"))
    lines.append("")
    lines.append(render_histogram("width shift", "ps", [width.shift_ps for width in comparison.widths()], None, 3, "widths"))
    lines.append("")
    tau = [state.tau_fit_shift for state in comparison.states if state.tau_fit_shift is not None]
    lines.append(render_histogram("tau_fit shift", "ps", tau, None, 4, "states"))
    unfitted = len(comparison.states) - len(tau)
    if unfitted:
        lines.append(f"  {unfitted} states without an Eq. 17 fit at one {kind} or both are not in this histogram")
    lines.append("")

    lines.append("least Qcrit per output and level")
    lines.append(f"cell output level {corner_a}_state qcrit_{corner_a}_fC {corner_b}_state qcrit_{corner_b}_fC least_state")
    for cell, output, level in comparison.least_groups():
        found = [comparison.least.get((cell, output, level, corner)) for corner in (corner_a, corner_b)]
        row = [cell, output, level]
        for least in found:
            row += ["-", "-"] if least is None else [least.state, f"{least.qcrit:.4f}"]
        if None in found:
            row.append("-")
        else:
            row.append("same" if found[0].state == found[1].state else "moved")
        lines.append(" ".join(row))
    lines.append("")

    lines.append(f"states at one {kind} only" + ("" if comparison.one_sided else ": none"))
    for one in comparison.one_sided:
        lines.append(f"{one.cell} {one.corner} {' '.join(one.key)} {one.level} {one.qcrit:.4f} fC ({one.line})")
    lines.append("")
    lines += sections

    for label, state in (("greatest", comparison.greatest_shift()), ("least", comparison.least_shift()),
                         ("largest", comparison.largest_shift())):
        if state is not None:
            lines.append(f"{label} Qcrit shift: {state.name}, {state.qcrit_a:.4f} -> {state.qcrit_b:.4f} fC, "
                         f"{state.qcrit_shift:+.4f} fC ({state.qcrit_pct:+.2f}%)")
    widest = comparison.worst_width()
    lines.append("worst width shift: " + ("none compared" if widest is None else
                                          f"{widest.name} at {widest.charge_fc:.4f} fC, {widest.width_a_ps:.3f} -> {widest.width_b_ps:.3f} ps, "
                                          f"{widest.shift_ps:+.3f} ps of which the Qcrit shift explains {widest.explained_ps:+.3f} ps"))
    if summary is not None:
        return "\n".join(lines + [summary]) + "\n"
    moved = comparison.moved()
    lines.append(f"corners: {len(comparison.states)} states at both {corner_a} and {corner_b}, {len(comparison.widths())} widths compared, "
                 f"{len(comparison.one_sided)} states at one corner only" + (f", {moved} held at another level" if moved else "") + ", not gated")
    return "\n".join(lines) + "\n"
