"""Delay and slew tables of combinational arcs, measured in ngspice on our own timing deck.

A TimingBench holds one cell at one corner in one ngspice session. The switching input is a
straight ramp whose 20% to 80% time is the table's input transition, every other input is held
in a side state, and every output carries the table's load as a capacitor. Side states and senses
come from the cell's own truth table. Each entry of the default table is that of the slowest side
state, and an arc with more than one side state also gets a conditional table of each. After the
grid, fresh runs at the centre of every grid cell, and where two side states cross inside a cell
at the crossing on its edges and centre lines, are compared with each table's bilinear value, and
an index point is added where one misses.

Times are in ps and loads in fF here; Liberty gets ns and pF.
"""

import itertools
import math
import re
import time
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from . import cells
from .errors import RunError, UsageError
from .session import Held
from .strike import DEFAULT_OPTIONS, RAIL_TOLERANCE, _printed, node, read_wrdata
from .sweep import error_ratio

DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START_PS = 10.0  # the ramp starts here, after the operating point at time 0
GRID = 8  # index points per axis before any are added
DIGITS = 4  # significant digits of every index point
STEPS_PER_EDGE = 20  # the time step is at most this share of the output's slew
POINTS_PER_WINDOW = 200  # and the window holds at least this many steps
SETTLE = 2.0  # the window ends this many times the fast-input delay plus slew after the ramp
FIRST_SETTLE_PS = 100.0
EXTENSIONS = 6  # doublings of a window whose output has not settled
STEP_RETRIES = 3  # runs again with a finer step, where the output's slew was under STEPS_PER_EDGE steps
STEP_MARGIN = 0.8  # that step is this share of the slew measured over STEPS_PER_EDGE
REFINEMENTS = 3  # rounds of added index points
FINE_FACTOR = 10
FINE_LIMIT_PCT = 0.5
FINE_FLOOR_PS = 2.0  # a delay nearer zero than this is compared against this much
EDGES = ("rise", "fall")
TABLES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "slew"),
          "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "slew")}


class Unsettled(RunError):
    """The output has not finished its edge within the window."""


# Truth table: side states and senses

def side_states(inputs, levels, pin):
    """[(side state of the other inputs, 'positive' or 'negative')] in which a change of pin changes the output.

    levels holds the output's level ('high' or 'low') in each state of cells.states(inputs).
    """
    inputs = list(inputs)
    if pin not in inputs:
        raise UsageError(f"{pin} is not an input ({', '.join(inputs)})")
    states = cells.states(inputs)
    if len(levels) != len(states) or any(level not in ("high", "low") for level in levels):
        raise UsageError(f"a truth table of {', '.join(inputs)} needs {len(states)} levels of high or low")
    found = []
    for index, state in enumerate(states):
        if state[pin]:
            continue
        other = states.index({**state, pin: 1})
        if levels[index] != levels[other]:
            side = {name: level for name, level in state.items() if name != pin}
            found.append((side, "positive" if levels[other] == "high" else "negative"))
    return found


def timing_sense(senses, where="the arc"):
    senses = set(senses)
    if not senses:
        raise UsageError(f"{where}: no side state propagates an edge")
    if senses - {"positive", "negative"}:
        raise UsageError(f"{where}: unknown senses {sorted(senses)}")
    return "non_unate" if len(senses) == 2 else f"{senses.pop()}_unate"


def output_edge(sense, input_edge):
    if input_edge not in EDGES:
        raise UsageError(f"an edge is rise or fall, not {input_edge!r}")
    return input_edge if sense == "positive" else EDGES[1 - EDGES.index(input_edge)]


def side_name(side):
    """A side state as Liberty's when, or 1 for none (a one-input cell)."""
    return cells.when(side) or "1"


def slowest(values):
    """(index, value) of the largest of values, the first one on a tie; an empty list is an error."""
    values = list(values)
    if not values:
        raise UsageError("no side state to pick from")
    best = 0
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise UsageError(f"value {value} of side state {index} is not a number")
        if value > values[best]:
            best = index
    return best, values[best]


# Measurement

def _crossings(times, volts, level, edge):
    """Times at which volts passes level in the edge's direction, by linear interpolation."""
    if edge == "rise":
        found = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    else:
        found = np.flatnonzero((volts[:-1] > level) & (volts[1:] <= level))
    return [float(times[k] + (times[k + 1] - times[k]) * (level - volts[k]) / (volts[k + 1] - volts[k])) for k in found]


def measure(times, vin, vout, vdd, input_edge, out_edge):
    """(delay, slew) in ps of one edge: 50% of the input to 50% of the output, and the output's 20% to 80% time.

    The output must start short of its edge's lower threshold and end past its upper one, and
    cross 50% once in the edge's direction. An output that has not crossed or not finished
    raises Unsettled; anything else wrong raises RunError.
    """
    times, vin, vout = (np.asarray(values, float) for values in (times, vin, vout))
    if times.ndim != 1 or times.size < 3 or vin.shape != times.shape or vout.shape != times.shape \
            or not (np.all(np.isfinite(times)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))) or np.any(np.diff(times) <= 0):
        raise RunError("garbled waveform")
    if not vdd > 0:
        raise RunError(f"supply {vdd} V is not positive")
    for edge in (input_edge, out_edge):
        if edge not in EDGES:
            raise RunError(f"an edge is rise or fall, not {edge!r}")
    rising = out_edge == "rise"
    low, middle, high = SLEW_LOW * vdd, DELAY_AT * vdd, SLEW_HIGH * vdd
    entering = _crossings(times, vin, middle, input_edge)
    if len(entering) != 1 or _crossings(times, vin, middle, EDGES[1 - EDGES.index(input_edge)]):
        raise RunError(f"the input does not cross 50% once, on its {input_edge}")
    start, end = vout[0], vout[-1]
    if (start >= low) if rising else (start <= high):
        raise RunError(f"the output starts at {start:.4g} V, not {'below 20%' if rising else 'above 80%'} of Vdd for a {out_edge} edge")
    halves = _crossings(times, vout, middle, out_edge)
    if not halves:
        raise Unsettled(f"the output never crosses 50% on its {out_edge} (it ends at {end:.4g} V)")
    if len(halves) > 1:
        raise RunError(f"the output crosses 50% {len(halves)} times on its {out_edge}")
    if (end <= high) if rising else (end >= low):
        raise Unsettled(f"the output ends at {end:.4g} V, short of {'80%' if rising else '20%'} of Vdd")
    lower = _crossings(times, vout, low, out_edge)
    upper = _crossings(times, vout, high, out_edge)
    slew = upper[-1] - lower[-1] if rising else lower[-1] - upper[-1]
    if not slew > 0:
        raise RunError(f"the output's {out_edge} passes its slew thresholds out of order")
    return (halves[0] - entering[0]) * 1e12, slew * 1e12


# Grid, bilinear interpolation and the kit's ranges

def significant(value, digits=DIGITS, direction=0):
    """value rounded to digits significant digits: to the nearest, or up (1) or down (-1)."""
    if value == 0:
        return 0.0
    scale = 10.0 ** (digits - 1 - math.floor(math.log10(abs(value))))
    rounder = {0: round, 1: math.ceil, -1: math.floor}[direction]
    return float(f"{rounder(value * scale - 1e-9 * direction) / scale:.{digits + 6}g}")


def grid(low, high, count=GRID, what="index"):
    """count points from low to high in geometric progression, because delay and slew vary over decades of both axes."""
    if not isinstance(count, int) or count < 2:
        raise UsageError(f"a {what} grid needs at least two points, not {count}")
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
        raise UsageError(f"a {what} grid runs from a number above zero up to a larger one, not from {low} to {high}")
    points = [significant(low, direction=1)]
    points += [significant(low * (high / low) ** (place / (count - 1))) for place in range(1, count - 1)]
    points.append(significant(high, direction=-1))
    if any(b <= a for a, b in zip(points, points[1:])) or points[0] < low or points[-1] > high:
        raise UsageError(f"a {what} grid of {count} points from {low} to {high} does not rise at {DIGITS} significant digits")
    return points


def midpoint(low, high):
    point = significant((low + high) / 2)
    if not low < point < high:
        raise UsageError(f"no index point at {DIGITS} significant digits lies between {low} and {high}")
    return point


def bilinear(index_1, index_2, values, x, y):
    """The table's value at (x, y), linear along each axis between its neighbouring points; outside is an error."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if index_1.ndim != 1 or index_2.ndim != 1 or len(index_1) < 2 or len(index_2) < 2 or values.shape != (len(index_1), len(index_2)):
        raise UsageError(f"a table of {values.shape} values does not fit its index of {len(index_1)} by {len(index_2)}")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0) or not np.all(np.isfinite(values)):
        raise UsageError("a table's index does not rise, or it holds a non-number")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise UsageError(f"({x:g}, {y:g}) lies outside the table ({index_1[0]:g} to {index_1[-1]:g}, {index_2[0]:g} to {index_2[-1]:g})")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j] + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _block(text, start, where):
    """The text between the brace that opens at or after start and its match; where names the group in an error."""
    opening = text.find("{", start)
    if opening < 0:
        raise UsageError(f"{where}: no group opens")
    depth = 0
    for at in range(opening, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:at]
    raise UsageError(f"{where}: unbalanced braces")


def _numbers(line, where):
    found = re.fullmatch(r'\s*\(\s*"([^"]*)"\s*\)\s*;?\s*', line)
    if not found:
        raise UsageError(f"{where}: garbled index line {line.strip()!r}")
    try:
        values = [float(item) for item in found[1].replace(",", " ").split()]
    except ValueError:
        raise UsageError(f"{where}: garbled index line {line.strip()!r}") from None
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] < 0:
        raise UsageError(f"{where}: the index {found[1]!r} does not rise from zero or more over two points")
    return values


def kit_ranges(text, cell, where="the kit's Liberty"):
    """{(output, related pin): (transition low, high in ns, load low, high in pF)} of the cell's delay and slew tables.

    Each range is the one that every such table of that arc covers (the largest first point to
    the smallest last point). Only the ends are read, to set our own grid inside them.
    """
    units = (r'time_unit\s*:\s*"1ns"', r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)')
    if not all(re.search(unit, text) for unit in units):
        raise UsageError(f"{where} does not give times in 1ns and loads in 1pf")
    head = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not head:
        raise UsageError(f"{where} has no cell {cell}")
    body = _block(text, head.end(), f"{where}: cell {cell}")
    ranges = {}
    for pin in re.finditer(r'(?m)^\s*pin\s*\(\s*"?(\w+)"?\s*\)', body):
        pin_body = _block(body, pin.end(), f"{where}: cell {cell} pin {pin[1]}")
        for timing in re.finditer(r"(?m)^\s*timing\s*\(\s*\)", pin_body):
            timing_body = _block(pin_body, timing.end(), f"{where}: cell {cell} pin {pin[1]} timing")
            related = re.search(r'related_pin\s*:\s*"?(\w+)"?\s*;', timing_body)
            if not related:
                raise UsageError(f"{where}: cell {cell} pin {pin[1]}: a timing group without related_pin")
            for table in re.finditer(r"(?m)^\s*(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(", timing_body):
                label = f"{where}: cell {cell} pin {pin[1]} related {related[1]} {table[1]}"
                table_body = _block(timing_body, table.end(), label)
                axes = []
                for name in ("index_1", "index_2"):
                    line = re.search(rf"(?m){name}\s*(\([^;\n]*\)?\s*;?)", table_body)
                    if not line:
                        raise UsageError(f"{label}: no {name}")
                    axes.append(_numbers(line[1], label))
                key = (pin[1], related[1])
                low_1, high_1, low_2, high_2 = ranges.get(key, (0.0, math.inf, 0.0, math.inf))
                ranges[key] = (max(low_1, axes[0][0]), min(high_1, axes[0][-1]), max(low_2, axes[1][0]), min(high_2, axes[1][-1]))
    for key, (low_1, high_1, low_2, high_2) in ranges.items():
        if not (low_1 < high_1 and low_2 < high_2):
            raise UsageError(f"{where}: cell {cell} arc {key[1]} to {key[0]}: its tables share no range")
    return ranges


def arc_grid(kit_range):
    """Our own index of an arc, in ps and fF, inside the kit's range for it (given in ns and pF)."""
    low_1, high_1, low_2, high_2 = (round(value * 1000, 9) for value in kit_range)
    return grid(low_1, high_1, what="input transition"), grid(low_2, high_2, what="load")


# The bench

def build_deck(cell, corner, header, netlist, kit, options=DEFAULT_OPTIONS):
    text = resources.files(__package__).joinpath("decks/timing.sp").read_text()
    supplies = [f"Vsupply_{pin} {node(pin)} 0 {'{vdd}' if kit.supplies[pin] == 'vdd' else '0'}" for pin in cell.supplies]
    inputs = [f"Vin_{pin} {node(pin)} 0 DC 0 PWL(0 0 1n 0)" for pin in cell.inputs]
    loads = [f"Cload_{pin} {node(pin)} 0 1f" for pin in cell.outputs]
    saves = [f"v({node(pin)})" for pin in (*cell.inputs, *cell.outputs)]
    return Template(text).substitute(
        cell=cell.name, corner=corner.name, header=header, netlist=netlist, options=options.card(),
        supplies="\n".join(supplies), inputs="\n".join(inputs), loads="\n".join(loads),
        ports=" ".join(node(port) for port in cell.ports), saves=" ".join(saves),
    )


@dataclass(frozen=True)
class Edge:
    delay_ps: float
    slew_ps: float
    stop_ps: float
    step_ps: float


class TimingBench(Held):
    """One cell at one corner in one ngspice session, on the timing deck."""

    def __init__(self, cell, corner, kit, folder, header, netlist, options=DEFAULT_OPTIONS):
        self.cell, self.corner, self.kit = cell, corner, kit
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header_file = self.folder / "header.spice"
        header_file.write_text(header)
        deck = build_deck(cell, corner, header_file.resolve(), Path(netlist).resolve(), kit, options)
        self.open_session(deck, options.settings(), name="timing.cir")
        self.vdd = corner.vdd
        self.runs = 0
        self.run_seconds = 0.0

    def _held(self, pin, volts):
        source = f"vin_{node(pin)}"
        return [f"alter @{source}[pwl] = [ 0 {volts:g} 1n {volts:g} ]", f"alter {source} dc = {volts:g}"]

    def levels(self, state):
        """The level of every output in a static input state; one short of 10% of a rail is an error."""
        lines = [line for pin in self.cell.inputs for line in self._held(pin, self.vdd * state[pin])]
        names = " ".join(f"v({node(pin)})" for pin in self.cell.outputs)
        output = self.session.command(lines + ["op", f"print {names}"], kind="op")
        found = {}
        for pin in self.cell.outputs:
            volts = _printed(output, f"v({node(pin)})")
            if volts >= (1 - RAIL_TOLERANCE) * self.vdd:
                found[pin] = "high"
            elif volts <= RAIL_TOLERANCE * self.vdd:
                found[pin] = "low"
            else:
                raise RunError(f"{self.cell.name} at {self.corner.name}: {pin} settles at {volts:.4g} V in {cells.when(state)}")
        return found

    def truth(self):
        """{output: [level in each state of cells.states]}."""
        table = {pin: [] for pin in self.cell.outputs}
        for state in self.cell.states():
            for pin, level in self.levels(state).items():
                table[pin].append(level)
        return table

    def run(self, pin, input_edge, side, output, slew_ps, load_ff, stop_ps, step_ps):
        """One edge: (times, input volts, output volts) of pin ramped through slew_ps with every output loaded by load_ff."""
        if not (slew_ps > 0 and load_ff >= 0 and stop_ps > 0 and step_ps > 0):
            raise RunError(f"a timing run needs a positive slew, step and window and a load not below zero, "
                           f"not {slew_ps}, {step_ps}, {stop_ps} and {load_ff}")
        ramp = slew_ps / (SLEW_HIGH - SLEW_LOW)
        first, last = (0.0, self.vdd) if input_edge == "rise" else (self.vdd, 0.0)
        source = f"vin_{node(pin)}"
        lines = [f"alter @{source}[pwl] = [ 0 {first:g} {START_PS:g}p {first:g} {START_PS + ramp:.6g}p {last:g} ]",
                 f"alter {source} dc = {first:g}"]
        for other in self.cell.inputs:
            if other != pin:
                lines += self._held(other, self.vdd * side[other])
        lines += [f"alter cload_{node(name)} = {load_ff * 1e-15:.6e}" for name in self.cell.outputs]
        path = self.folder / "edge.txt"
        started = time.perf_counter()
        self.session.command(lines + [f"tran {step_ps:.6g}p {stop_ps:.6g}p 0 {step_ps:.6g}p",
                                      f"wrdata {path.name} v({node(pin)}) v({node(output)})", "destroy all"], kind="timing")
        self.runs += 1
        self.run_seconds += time.perf_counter() - started
        times, (vin, vout) = read_wrdata(path, 2)
        path.unlink()
        return times, vin, vout


def settled(edge_at, ramp_ps, settle_ps, step_ps, where):
    """The Edge of edge_at(stop, step), its window doubled until the output settles and its step cut until the output's slew
    spans STEPS_PER_EDGE steps. The window ends settle_ps after the ramp, and the step starts at step_ps or less."""
    for _ in range(EXTENSIONS + 1):
        stop = START_PS + ramp_ps + settle_ps
        step = min(step_ps, stop / POINTS_PER_WINDOW)
        try:
            for _ in range(STEP_RETRIES + 1):
                found = edge_at(stop, step)
                if found.slew_ps >= STEPS_PER_EDGE * step:
                    return found
                step = STEP_MARGIN * found.slew_ps / STEPS_PER_EDGE
            raise RunError(f"{where}: the output's slew stays under {STEPS_PER_EDGE} time steps")
        except Unsettled:
            settle_ps *= 2
    raise RunError(f"{where}: the output has not settled {START_PS + ramp_ps + settle_ps / 2:.6g} ps into the run")


class Series:
    """The runs of one side state and input edge, each point measured once."""

    def __init__(self, bench, pin, side, sense, input_edge, output, fastest_ps):
        self.bench, self.pin, self.side, self.sense = bench, pin, side, sense
        self.input_edge, self.output = input_edge, output
        self.out_edge = output_edge(sense, input_edge)
        self.fastest = fastest_ps
        self.name = side_name(side)
        self.found = {}
        self.fast = {}

    def edge(self, slew_ps, load_ff, stop_ps, step_ps):
        times, vin, vout = self.bench.run(self.pin, self.input_edge, self.side, self.output, slew_ps, load_ff, stop_ps, step_ps)
        delay, slew = measure(times, vin, vout, self.bench.vdd, self.input_edge, self.out_edge)
        return Edge(delay, slew, stop_ps, step_ps)

    def _measured(self, slew_ps, load_ff, settle_ps, slew_guess_ps):
        """One point, its window doubled until the output settles and its step cut until the output's slew spans enough steps."""
        return settled(lambda stop, step: self.edge(slew_ps, load_ff, stop, step), slew_ps / (SLEW_HIGH - SLEW_LOW), settle_ps,
                       slew_guess_ps / STEPS_PER_EDGE, self.where(slew_ps, load_ff))

    def where(self, slew_ps, load_ff):
        return (f"{self.bench.cell.name} at {self.bench.corner.name}: {self.pin} {self.input_edge} to {self.output} in {self.name} "
                f"at {slew_ps:g} ps and {load_ff:g} fF")

    def fast_edge(self, load_ff):
        """The edge at the fastest input transition and this load, which sets the window of every other run at the load."""
        if load_ff not in self.fast:
            lighter = sorted(load for load in self.fast if load < load_ff)
            if not lighter:
                settle, guess = FIRST_SETTLE_PS, self.fastest
            else:
                near = self.fast[lighter[-1]]
                scale = load_ff / lighter[-1] if lighter[-1] > 0 else 1.0
                settle = SETTLE * (max(near.delay_ps, 0) + near.slew_ps) * max(scale, 1.0)
                guess = near.slew_ps
            self.fast[load_ff] = self._measured(self.fastest, load_ff, settle, guess)
            self.found[(self.fastest, load_ff)] = self.fast[load_ff]
        return self.fast[load_ff]

    def at(self, slew_ps, load_ff):
        key = (slew_ps, load_ff)
        if key not in self.found:
            fast = self.fast_edge(load_ff)
            if key not in self.found:
                settle = SETTLE * (max(fast.delay_ps, 0) + fast.slew_ps)
                self.found[key] = self._measured(slew_ps, load_ff, settle, fast.slew_ps)
        return self.found[key]

    def fine(self, slew_ps, load_ff):
        """The point again with a step FINE_FACTOR times finer over the same window."""
        coarse = self.at(slew_ps, load_ff)
        return coarse, self.edge(slew_ps, load_ff, coarse.stop_ps, coarse.step_ps / FINE_FACTOR)


def _round_ps(value):
    """A time as Liberty keeps it: ns to six decimals."""
    return round(value, 3)


class Arc:
    """One output and related pin: its series, grid, tables and between-point check."""

    def __init__(self, bench, truth, output, related, slews_ps, loads_ff):
        cell = bench.cell
        self.bench, self.output, self.related = bench, output, related
        where = f"{cell.name}: {related} to {output}"
        self.sides = side_states(cell.inputs, truth[output], related)
        self.sense = timing_sense([sense for _, sense in self.sides], where)
        self.index_1, self.index_2 = list(slews_ps), list(loads_ff)
        if len(self.index_1) < 2 or len(self.index_2) < 2:
            raise UsageError(f"{where}: a table needs at least two points on each axis")
        self.series = [Series(bench, related, side, sense, edge, output, self.index_1[0]) for side, sense in self.sides for edge in EDGES]
        self.added = {"index_1_ps": [], "index_2_ff": []}
        self.rounds = 0

    def of(self, out_edge):
        return [series for series in self.series if series.out_edge == out_edge]

    def conditions(self):
        """Side states that get a conditional arc of their own: every one, where the arc has more than one."""
        return [side_name(side) for side, _ in self.sides] if len(self.sides) > 1 else []

    def value(self, table, slew_ps, load_ff, side=None):
        """(slowest value, the side state that set it) of one table at a point, every series of the table's edge run there.

        side, where given, names the one side state of a conditional table.
        """
        out_edge, kind = TABLES[table]
        chosen = [series for series in self.of(out_edge) if side is None or series.name == side]
        values = [getattr(series.at(slew_ps, load_ff), f"{kind}_ps") for series in chosen]
        index, value = slowest(values)
        return value, chosen[index].name

    def tables(self):
        """{(side state or None for the default, table): (values in ps as written, side state of each entry)} on the current grid."""
        found = {}
        for side in (None, *self.conditions()):
            for table in TABLES:
                values, setters = [], []
                for slew in self.index_1:
                    row = [self.value(table, slew, load, side) for load in self.index_2]
                    values.append([_round_ps(value) for value, _ in row])
                    setters.append([name for _, name in row])
                found[(side, table)] = (values, setters)
        return found

    def centres(self):
        return [((self.index_1[i] + self.index_1[i + 1]) / 2, (self.index_2[j] + self.index_2[j + 1]) / 2, i, j)
                for i in range(len(self.index_1) - 1) for j in range(len(self.index_2) - 1)]

    def crossings(self, table, setters):
        """[(slew, load, i, j, axis, index point)] where two side states that set corners of a grid cell cross in it.

        The slowest of two side states bends where they cross, and the bilinear value of the slowest rises above it most
        there. On each of the cell's four edges and two centre lines whose ends the difference of the two side states,
        linear between them, takes with opposite signs, the crossing is taken where that line is zero, at DIGITS
        significant digits along the line. The index point that a miss there adds lies on that line's axis (1 or 2).
        """
        out_edge, kind = TABLES[table]
        by_name = {series.name: series for series in self.of(out_edge)}
        if len(setters) != len(self.index_1) or any(len(row) != len(self.index_2) for row in setters):
            raise UsageError(f"{table}: side states of {len(setters)} rows do not fit the grid of {len(self.index_1)} by {len(self.index_2)}")
        unknown = sorted({name for row in setters for name in row} - set(by_name))
        if unknown:
            raise UsageError(f"{table}: {', '.join(map(str, unknown))} is no side state of the table's {out_edge} edge")
        found = {}
        for i, j in itertools.product(range(len(self.index_1) - 1), range(len(self.index_2) - 1)):
            names = sorted({setters[a][b] for a in (i, i + 1) for b in (j, j + 1)})
            slews, loads = self.index_1[i:i + 2], self.index_2[j:j + 2]
            across = {1: [slews[0], (slews[0] + slews[1]) / 2, slews[1]], 2: [loads[0], (loads[0] + loads[1]) / 2, loads[1]]}
            for first, second in itertools.combinations(names, 2):
                d = [[getattr(by_name[first].at(slew, load), f"{kind}_ps") - getattr(by_name[second].at(slew, load), f"{kind}_ps")
                      for load in loads] for slew in slews]
                # the difference at each slew end and the three loads of across[2], and at each load end and the three slews
                by_load = [[row[0], (row[0] + row[1]) / 2, row[1]] for row in d]
                by_slew = [[d[0][b], (d[0][b] + d[1][b]) / 2, d[1][b]] for b in (0, 1)]
                lines = [(1, place, by_load[0][place], by_load[1][place]) for place in range(3)]
                lines += [(2, place, by_slew[0][place], by_slew[1][place]) for place in range(3)]
                for axis, place, start, end in lines:
                    if start * end >= 0:
                        continue
                    low, high = (slews if axis == 1 else loads)
                    point = significant(low + start / (start - end) * (high - low))
                    if not low < point < high:
                        continue
                    slew, load = (point, across[2][place]) if axis == 1 else (across[1][place], point)
                    found.setdefault((slew, load), (slew, load, i, j, axis, point))
        return list(found.values())

    def check(self, tables):
        """{table label: worst between-point row}, the misses as (side state or None, table, i, j, index point to add or
        None, error ratio) and the number of points compared.

        Every grid cell's centre is compared, and so is every crossing of two side states (see crossings), whose miss adds
        its own index point as (axis, point). A conditional table's label is the table's name, "when" and its side state.
        """
        worst, misses, compared = {}, [], 0
        for (side, table), (values, setters) in tables.items():
            label = table if side is None else f"{table} when {side}"
            points = [(slew, load, i, j, None) for slew, load, i, j in self.centres()]
            points += [(slew, load, i, j, (axis, point)) for slew, load, i, j, axis, point in self.crossings(table, setters)]
            compared += len(points)
            for slew, load, i, j, adding in points:
                measured, setter = self.value(table, slew, load, side)
                written = bilinear(self.index_1, self.index_2, values, slew, load)
                ratio = error_ratio(written, measured)
                row = {"ratio": ratio, "error_ps": written - measured, "slew_ps": slew, "load_ff": load,
                       "table_ps": written, "ngspice_ps": measured, "side_state": setter}
                if label not in worst or ratio > worst[label]["ratio"]:
                    worst[label] = row
                if ratio > 1:
                    misses.append((side, table, i, j, adding, ratio))
        return worst, misses, compared

    def axis_errors(self, table, i, j, values, side=None):
        """The worst error ratio at the two midpoints of the cell's edges along each axis."""
        along_1 = [(midpoint(self.index_1[i], self.index_1[i + 1]), self.index_2[at]) for at in (j, j + 1)]
        along_2 = [(self.index_1[at], midpoint(self.index_2[j], self.index_2[j + 1])) for at in (i, i + 1)]
        errors = []
        for points in (along_1, along_2):
            ratios = [error_ratio(bilinear(self.index_1, self.index_2, values, slew, load), self.value(table, slew, load, side)[0])
                      for slew, load in points]
            errors.append(max(ratios))
        return errors

    def characterise(self):
        """Grid, check and refinement; returns the arc's result."""
        while True:
            tables = self.tables()
            worst, misses, compared = self.check(tables)
            if not misses or self.rounds == REFINEMENTS:
                break
            self.rounds += 1
            crossed = added_crossings(misses)
            adding_1, adding_2 = set(crossed[1]), set(crossed[2])
            for side, table, i, j, adding, _ in misses:
                if adding is not None:
                    continue
                first, second = self.axis_errors(table, i, j, tables[(side, table)][0], side)
                if first >= second or first > 1:
                    adding_1.add(midpoint(self.index_1[i], self.index_1[i + 1]))
                if second > first or second > 1:
                    adding_2.add(midpoint(self.index_2[j], self.index_2[j + 1]))
            self.index_1 = sorted(set(self.index_1) | adding_1)
            self.index_2 = sorted(set(self.index_2) | adding_2)
            self.added["index_1_ps"] += sorted(adding_1)
            self.added["index_2_ff"] += sorted(adding_2)
        worst_ratio = max(row["ratio"] for row in worst.values())
        senses = {side_name(side): sense for side, sense in self.sides}
        return {
            "pin": self.output, "related": self.related, "sense": self.sense,
            "side_states": [{"when": side_name(side), "sense": sense} for side, sense in self.sides],
            "index_1_ps": self.index_1, "index_2_ff": self.index_2, "added": self.added, "rounds": self.rounds,
            "tables": {table: {"values_ps": values, "set_by": setters} for (side, table), (values, setters) in tables.items()
                       if side is None},
            "conditional": [{"when": name, "sense": f"{senses[name]}_unate",
                             "tables": {table: {"values_ps": tables[(name, table)][0]} for table in TABLES}}
                            for name in self.conditions()],
            "between": worst, "between_points": compared, "between_ratio": worst_ratio, "kept": worst_ratio <= 1,
            "runs": sum(len(series.found) for series in self.series),
        }

    def fine_check(self, points):
        """The scaled step against one FINE_FACTOR times finer at points (grid indices) of the first series."""
        series = self.series[0]
        rows = []
        for i, j in points:
            coarse, fine = series.fine(self.index_1[i], self.index_2[j])
            shifts = [100 * abs(coarse.delay_ps - fine.delay_ps) / max(abs(fine.delay_ps), FINE_FLOOR_PS),
                      100 * abs(coarse.slew_ps - fine.slew_ps) / fine.slew_ps]
            rows.append({"slew_ps": self.index_1[i], "load_ff": self.index_2[j], "side_state": series.name, "input_edge": series.input_edge,
                         "step_ps": coarse.step_ps, "delay_ps": coarse.delay_ps, "fine_delay_ps": fine.delay_ps,
                         "slew_out_ps": coarse.slew_ps, "fine_slew_ps": fine.slew_ps, "delay_shift_pct": shifts[0], "slew_shift_pct": shifts[1]})
        return rows


def added_crossings(misses):
    """{axis: index points} that the crossings among misses (see Arc.check) add: in each interval of each axis, the one of
    the largest error ratio there, the first on a tie. A crossing's neighbours along the same side states' bend lie close
    to it, and the next round runs them again.
    """
    chosen = {}
    for _, _, i, j, adding, ratio in misses:
        if adding is None:
            continue
        axis, point = adding
        key = (axis, i if axis == 1 else j)
        if key not in chosen or ratio > chosen[key][0]:
            chosen[key] = (ratio, point)
    return {axis: sorted(point for (on, _), (_, point) in chosen.items() if on == axis) for axis in (1, 2)}


def fine_points(count_1, count_2):
    """Three grid points of the fine-step reference: the fastest and lightest, the middle, the slowest and heaviest."""
    return [(0, 0), (count_1 // 2, count_2 // 2), (count_1 - 1, count_2 - 1)]


def fine_misses(rows):
    return [row for row in rows if not (row["delay_shift_pct"] <= FINE_LIMIT_PCT and row["slew_shift_pct"] <= FINE_LIMIT_PCT)]
