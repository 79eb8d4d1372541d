"""Timed paths: OpenSTA on our Liberty, SPEF and SDF against ngspice on the same chain of cells.

Each corner's chain is the fixed list of stages below, less those whose arc the corner's library
does not hold. OpenSTA times it with one lumped capacitance per net from our own SPEF, writes its
SDF and times it again from that SDF, and ngspice runs the same chain on the C-extracted netlists.
Times are in ps and capacitances in fF here; Liberty, SPEF and OpenSTA's reports use ns and pF.
"""

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import __version__, cells, kits, liberty, timing
from .chain_bench import ChainBench
from .errors import BenchError, RunError, UsageError

LIMIT = 0.10  # abs(sta - ngspice) / ngspice of a whole path
MIN_STAGES = 6
TRANSITION_PS = 50.0  # the chain's input ramp, 20% to 80%
OUTPUT_LOAD_FF = 5.0  # set_load on the chain's output port
OTHER_OUTPUT_FF = 2.0  # a net that only an unused output drives
DIGITS = 6  # of every OpenSTA report and of the SDF, in ns
# Two printings of one delay, each rounded to DIGITS decimals, can differ by one unit in the last place.
ROUNDING_PS = 1.5 * 10 ** -DIGITS * 1000
SCRIPT = Path(__file__).resolve().parent.parent / "paths" / "chain.tcl"


@dataclass(frozen=True)
class Stage:
    cell: str  # without the kit's prefix
    through: str
    output: str
    ties: tuple  # (pin, level) of every other input, in the cell's input order
    net_ff: float  # the lumped capacitance of the net this stage drives


# a21oi_1 from B1 with both A inputs tied low, its fastest side state, each net loaded as by two inv_8 inputs
TIED_LOW_STAGES = tuple(Stage("a21oi_1", "B1", "Y", (("A1", 0), ("A2", 0)), 37.5) for _ in range(4))

# Every stage drives the next one's through pin, and the last drives the output port. The net
# capacitances keep each stage's total load and input slew inside its arc's index at tt, ss and ff.
HD_STAGES = (
    Stage("inv_8", "A", "Y", (), 12.0),
    Stage("nand3_4", "A", "Y", (("B", 1), ("C", 1)), 6.0),
    Stage("xor2_1", "A", "X", (("B", 1),), 4.0),
    Stage("mux2_2", "A0", "X", (("A1", 1), ("S", 0)), 3.0),
    Stage("mux2_2", "S", "X", (("A0", 1), ("A1", 0)), 5.0),
    Stage("a21oi_1", "A1", "Y", (("A2", 1), ("B1", 0)), 4.0),
    Stage("fa_1", "A", "SUM", (("B", 1), ("CIN", 0)), 3.0),
    Stage("fa_1", "CIN", "COUT", (("A", 1), ("B", 0)), 6.0),
    Stage("nand3_4", "B", "Y", (("A", 1), ("C", 1)), 8.0),
    Stage("inv_8", "A", "Y", (), 10.0),
    Stage("nand3_4", "C", "Y", (("A", 1), ("B", 1)), 4.0),
    Stage("xor2_1", "B", "X", (("A", 0),), 10.0),
    Stage("inv_8", "A", "Y", (), 8.0),
) + TIED_LOW_STAGES

# hd's chain without its full adder, which hdll lacks, and without the tied a21oi_1 stages
HDLL_STAGES = tuple(stage for stage in HD_STAGES if stage.cell != "fa_1" and stage not in TIED_LOW_STAGES)

# SG13G2's index starts at an input slew of 18.6 ps, which inv_8 into nand3_1 passes at ff only past about 30 fF, so both
# inv_8 stages that drive nand3_1 carry more to keep their slew well inside it
SG13G2_STAGES = (
    Stage("inv_8", "A", "Y", (), 60.0),
    Stage("nand3_1", "A", "Y", (("B", 1), ("C", 1)), 6.0),
    Stage("xor2_1", "A", "X", (("B", 1),), 4.0),
    Stage("mux2_2", "A0", "X", (("A1", 1), ("S", 0)), 3.0),
    Stage("mux2_2", "S", "X", (("A0", 1), ("A1", 0)), 5.0),
    Stage("a21oi_1", "A1", "Y", (("A2", 1), ("B1", 0)), 4.0),
    Stage("nand3_1", "B", "Y", (("A", 1), ("C", 1)), 8.0),
    Stage("inv_8", "A", "Y", (), 25.0),
    Stage("nand3_1", "C", "Y", (("A", 1), ("B", 1)), 4.0),
    Stage("xor2_1", "B", "X", (("A", 0),), 10.0),
    Stage("inv_8", "A", "Y", (), 8.0),
)

STAGES = {"hd": HD_STAGES, "hdll": HDLL_STAGES, "sg13g2": SG13G2_STAGES}


def kit_stages(kit):
    if kit.short not in STAGES:
        raise UsageError(f"kit {kit.name} has no chain of stages (chains: {', '.join(STAGES)})")
    return STAGES[kit.short]


# Boolean functions as Liberty writes ours

def evaluate(function, levels):
    """The value of a Liberty function of !, &, | and parentheses at {pin: 0 or 1}."""
    tokens = re.findall(r"\s*(\w+|[!&|()]|\S)", function)
    place = 0

    def peek():
        return tokens[place] if place < len(tokens) else None

    def take():
        nonlocal place
        place += 1
        return tokens[place - 1]

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() | value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() & value
        return value

    def single():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            if peek() != ")":
                raise UsageError(f"unbalanced parentheses in function {function!r}")
            take()
            return value
        if token is not None and re.fullmatch(r"\w+", token):
            if token not in levels:
                raise UsageError(f"function {function!r} names {token}, which has no level")
            return levels[token]
        raise UsageError(f"garbled function {function!r}")

    value = either()
    if peek() is not None:
        raise UsageError(f"garbled function {function!r}")
    return value


def stage_sense(function, stage):
    """'positive' or 'negative': how the stage's output follows its through pin with the side inputs tied."""
    ties = dict(stage.ties)
    low, high = evaluate(function, {**ties, stage.through: 0}), evaluate(function, {**ties, stage.through: 1})
    if low == high:
        raise UsageError(f"{stage.cell} with {cells.when(ties) or 'no side input'} does not pass an edge from {stage.through} "
                         f"to {stage.output}")
    return "positive" if high else "negative"


# The chain of a corner

@dataclass(frozen=True)
class Placed:
    number: int  # place in the kit's chain, which names the instance and its net at every corner
    stage: Stage
    cell: str
    sense: str
    when: str  # the conditional arc that OpenSTA must pick, or "" for the default arc
    arc: dict  # that arc as liberty.read_timing gives it, with its sense and tables
    others: tuple  # the cell's other outputs, each on a net of its own

    @property
    def instance(self):
        return f"u{self.number}"


def chain(library_path, stages=None, kit=kits.HD):
    """(placed stages, left-out stages with their reason) of the corner whose library is library_path.

    stages defaults to the kit's own chain.
    """
    arcs = liberty.read_timing(library_path)
    functions = liberty.read_functions(library_path)
    placed, left = [], []
    for number, stage in enumerate(kit_stages(kit) if stages is None else stages):
        cell = f"{kit.cell_prefix}{stage.cell}"
        arc = arcs.get(cell, {}).get((stage.output, stage.through))
        if arc is None:
            left.append((number, stage, f"the library holds no arc of {stage.cell} from {stage.through} to {stage.output}"))
            continue
        sense = stage_sense(functions[cell][stage.output], stage)
        when = cells.when(dict(stage.ties))
        if arc["conditional"]:
            if when not in arc["conditional"]:
                raise UsageError(f"{library_path}: {stage.cell} from {stage.through} to {stage.output} has no arc when {when} "
                                 f"(it has {', '.join(arc['conditional'])})")
            arc = arc["conditional"][when]
        elif arc["sense"] == "non_unate":
            left.append((number, stage, f"the library holds no conditional arc of {stage.cell} from {stage.through} to "
                                        f"{stage.output}, whose default arc is non-unate"))
            continue
        else:
            when = ""
        if arc["sense"] != f"{sense}_unate":
            raise UsageError(f"{library_path}: {stage.cell} from {stage.through} to {stage.output}"
                             f"{' when ' + when if when else ''} is {arc['sense']}, but the function makes it {sense}")
        others = tuple(pin for pin in functions[cell] if pin != stage.output)
        placed.append(Placed(number, stage, cell, sense, when, arc, others))
    return placed, left


def output_edge(placed, input_edge):
    edge = input_edge
    for entry in placed:
        edge = timing.output_edge(entry.sense, edge)
    return edge


def chain_name(kit, corner):
    """A chain's kit and corner as its miss lines and pending rows name them (hd/tt)."""
    return f"{kit.short}/{corner}"


def coverage(placed, kit, corner):
    """Misses of the chain's own reach: fewer than MIN_STAGES stages, or no stage timed by a conditional arc."""
    found = []
    if len(placed) < MIN_STAGES:
        found.append(f"paths {chain_name(kit, corner)} stages: the chain holds {len(placed)} stages, fewer than {MIN_STAGES}")
    if not any(entry.when for entry in placed):
        found.append(f"paths {chain_name(kit, corner)} non_unate: no stage of the chain has a non-unate or conditional arc in the library")
    return found


def nets(placed):
    """[(net, driver (instance, pin), readers [(instance, pin)], capacitance in fF)] of the chain, port nets included."""
    found = [["in", None, [], 0.0]]
    for place, entry in enumerate(placed):
        found[-1][2].append((entry.instance, entry.stage.through))
        name = "out" if place == len(placed) - 1 else f"n{entry.number}"
        found.append([name, (entry.instance, entry.stage.output), [], entry.stage.net_ff])
        for other in entry.others:
            found.insert(-1, [f"n{entry.number}_{other}", (entry.instance, other), [], OTHER_OUTPUT_FF])
    return [tuple(net) for net in found]


def connections(placed):
    """{instance: {pin: net or tie level}} of every stage."""
    found = {entry.instance: dict(entry.stage.ties) for entry in placed}
    for net, driver, readers, _ in nets(placed):
        for instance, pin in ([driver] if driver else []) + readers:
            found[instance][pin] = net
    return found


# Files for OpenSTA

def verilog(placed, source):
    wires = [net for net, *_ in nets(placed) if net not in ("in", "out")]
    lines = [f"// Generated by ecglitchwatch {__version__} paths from {source}.", "module chain (in, out);", "  input in;", "  output out;"]
    lines += [f"  wire {net};" for net in wires]
    wired = connections(placed)
    for entry in placed:
        pins = ", ".join(f".{pin}({net if isinstance(net, str) else f'1{chr(39)}b{net}'})"
                         for pin, net in sorted(wired[entry.instance].items()))
        lines.append(f"  {entry.cell} {entry.instance} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


def spef(placed, source):
    """One lumped capacitance per net on its driver, joined to every reader by a resistor of zero.

    OpenSTA ignores a net's capacitance unless every pin of the net is connected in the net's
    resistor network, so each reader hangs on its driver through zero ohms.
    """
    lines = [
        '*SPEF "IEEE 1481-1998"', '*DESIGN "chain"', '*DATE "none"', '*VENDOR "ecglitchwatch"', '*PROGRAM "ecglitchwatch paths"',
        f'*VERSION "{__version__}"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
        f"// Generated by ecglitchwatch {__version__} paths from {source}.", "", "*PORTS", "in I", "out O", "",
    ]
    for net, driver, readers, capacitance in nets(placed):
        start = "in" if driver is None else f"{driver[0]}:{driver[1]}"
        ends = [f"{instance}:{pin}" for instance, pin in readers] + (["out"] if net == "out" else [])
        lines += [f"*D_NET {net} {capacitance:g}", "*CONN", "*P in I" if driver is None else f"*I {start} O"]
        lines += ["*P out O" if end == "out" else f"*I {end} I" for end in ends]
        lines += ["*CAP", f"1 {start} {capacitance:g}"]
        if ends:
            lines += ["*RES"] + [f"{number} {start} {end} 0" for number, end in enumerate(ends, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def capacitors(placed):
    """{net: fF} of the ngspice chain: the SPEF's capacitances, and the output port's load on its net."""
    return {net: capacitance + (OUTPUT_LOAD_FF if net == "out" else 0.0) for net, _, _, capacitance in nets(placed)}


# OpenSTA

def run_sta(folder, name, settings, timeout=300):
    """Run the chain's Tcl script with settings; returns its output. Any warning, error or failed exit raises RunError."""
    executable = shutil.which("sta")
    if not executable:
        raise UsageError("OpenSTA (sta) is not on PATH")
    if not SCRIPT.exists():
        raise UsageError(f"missing {SCRIPT}")
    folder = Path(folder)
    script = folder / f"{name}.tcl"
    lines = [f"set {key} {{{value}}}" for key, value in settings.items()] + [f"source {{{SCRIPT}}}"]
    script.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run([executable, "-no_init", "-no_splash", "-exit", script.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"OpenSTA did not finish {script} within {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    problems = [line for line in output.splitlines() if re.match(r"\s*(Warning|Error)\b", line, re.I)]
    if done.returncode != 0 or problems or "@@done" not in output:
        reason = problems[0] if problems else f"exit {done.returncode}" if done.returncode else "the script did not reach its end"
        raise RunError(f"OpenSTA on {script}: {reason} (see {folder / (name + '.out')})")
    return output


def settings(placed, library, verilog_path, spef_path, sdf_in="", sdf_out=""):
    return {"liberty": library, "verilog": verilog_path, "spef": spef_path, "transition": f"{TRANSITION_PS / 1000:g}",
            "load": f"{OUTPUT_LOAD_FF / 1000:g}", "sdf_in": sdf_in, "sdf_out": sdf_out, "digits": DIGITS}


@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    edge: str  # rise or fall
    cap_ff: float  # None on a line without one
    slew_ps: float
    delay_ps: float
    time_ps: float


COLUMNS = ("Cap", "Slew", "Delay", "Time")


def sections(output):
    """{name: text} of the blocks that the script marks with lines @@NAME."""
    found, name = {}, None
    for line in output.splitlines():
        marker = re.fullmatch(r"@@(\S+)", line.strip())
        if marker:
            name = marker[1]
            if name in found:
                raise RunError(f"OpenSTA's output has the section {name} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def parse_path(text, where="the path report"):
    """The points of one report_checks -format full -fields {cap slew input_pin} report, and its arrival in ps.

    Columns are read by the place of their heading, because an empty cap leaves no gap marker.
    Every line between the rules must be a point or the arrival; anything else is an error.
    """
    lines = text.splitlines()
    heading = next((number for number, line in enumerate(lines) if line.split()[:5] == [*COLUMNS, "Description"]), None)
    if heading is None:
        raise RunError(f"{where}: no heading of {', '.join(COLUMNS)} and Description")
    ends = [lines[heading].index(column) + len(column) for column in COLUMNS]
    if not (heading + 1 < len(lines) and re.fullmatch(r"-{20,}", lines[heading + 1].strip())):
        raise RunError(f"{where}: no rule below the heading")
    points, arrival = [], None
    for line in lines[heading + 2:]:
        if re.fullmatch(r"-{20,}", line.strip()):
            break
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(-?\d+\.\d+)\s+data arrival time\s*", line)
        if found:
            arrival = float(found[1]) * 1000
            continue
        values, start = [], 0
        for end in ends:
            field = line[start:end].strip()
            start = end
            try:
                values.append(float(field) if field else None)
            except ValueError:
                raise RunError(f"{where}: unparsed line {line.strip()!r}") from None
        rest = re.fullmatch(r"\s*([\^v])\s+(\S+)\s+\((\S+)\)\s*", line[ends[-1]:])
        if not rest or values[2] is None or values[3] is None:
            if re.fullmatch(r"\s*[\^v]\s+input external delay\s*", line[ends[-1]:]) and values[2] == 0.0:
                continue
            raise RunError(f"{where}: unparsed line {line.strip()!r}")
        points.append(Point(rest[2], rest[3], "rise" if rest[1] == "^" else "fall",
                            None if values[0] is None else values[0] * 1000, None if values[1] is None else values[1] * 1000,
                            values[2] * 1000, values[3] * 1000))
    if arrival is None or not points:
        raise RunError(f"{where}: no points or no data arrival time")
    if not math.isclose(arrival, points[-1].time_ps, abs_tol=10 ** -DIGITS * 1000):
        raise RunError(f"{where}: the arrival {arrival:g} ps is not the last point's time {points[-1].time_ps:g} ps")
    return points, arrival


def parse_annotation(text, where="the parasitic annotation"):
    """Raise unless every net driver but the input port carries our parasitics."""
    counts = re.findall(r"Found (\d+) (unannotated|partially unannotated) drivers\.", text)
    if len(counts) != 2:
        raise RunError(f"{where}: no counts of unannotated drivers")
    found = dict((kind, int(count)) for count, kind in counts)
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("Found")]
    if found["partially unannotated"] or found["unannotated"] > 1 or (found["unannotated"] == 1 and lines != ["in"]):
        raise RunError(f"{where}: drivers without our parasitics: {' '.join(lines)}")


def stage_points(points, placed):
    """{instance: (through pin's point, output pin's point)} of every stage, checked against the chain."""
    by_pin = {point.pin: point for point in points}
    found = {}
    for entry in placed:
        through, output = f"{entry.instance}/{entry.stage.through}", f"{entry.instance}/{entry.stage.output}"
        if through not in by_pin or output not in by_pin:
            raise RunError(f"the path report has no {through} or {output}")
        found[entry.instance] = (by_pin[through], by_pin[output])
    expected = ["in", *[pin for entry in placed for pin in (f"{entry.instance}/{entry.stage.through}",
                                                            f"{entry.instance}/{entry.stage.output}")], "out"]
    if [point.pin for point in points] != expected:
        raise RunError(f"the path report runs through {' '.join(point.pin for point in points)}, not the chain's {' '.join(expected)}")
    return found


def index_misses(placed, points):
    """Stages whose input slew or total load lies outside their arc's index: OpenSTA would extrapolate in silence."""
    found = []
    for entry in placed:
        through, output = points[entry.instance]
        if through.slew_ps is None or output.cap_ff is None:
            raise RunError(f"the path report gives no slew at {through.pin} or no load at {output.pin}")
        for table in liberty.TIMING_TABLES:
            index_1, index_2, _ = entry.arc[table]
            slews, loads = (index_1[0] * 1000, index_1[-1] * 1000), (index_2[0] * 1000, index_2[-1] * 1000)
            if not slews[0] <= through.slew_ps <= slews[1]:
                found.append(f"{entry.instance} ({entry.stage.cell}): input slew {through.slew_ps:.3f} ps outside {table}'s "
                             f"{slews[0]:g} to {slews[1]:g} ps")
            if not loads[0] <= output.cap_ff <= loads[1]:
                found.append(f"{entry.instance} ({entry.stage.cell}): load {output.cap_ff:.4f} fF outside {table}'s "
                             f"{loads[0]:g} to {loads[1]:g} fF")
    return sorted(set(found))


def check_edges(placed, points, input_edge):
    edge = input_edge
    for entry in placed:
        edge = timing.output_edge(entry.sense, edge)
        if points[entry.instance][1].edge != edge:
            raise RunError(f"{entry.instance}/{entry.stage.output} switches {points[entry.instance][1].edge} in OpenSTA's path, "
                           f"where the chain's senses give {edge}")


def round_trip(first, second, tolerance_ps=ROUNDING_PS):
    """(before, after) of the points whose delay the SDF round trip changed by more than the rounding, or whose edge it turned."""
    if [point.pin for point in first] != [point.pin for point in second]:
        raise RunError("the path read back from the SDF runs through other pins")
    return [(a, b) for a, b in zip(first, second) if abs(a.delay_ps - b.delay_ps) > tolerance_ps or a.edge != b.edge]


# SDF text

def sdf_delays(text):
    """{(instance, condition or "", from pin, to pin): (rise, fall) in ps} of every IOPATH in an SDF's cells.

    The max of each (min::max) triple is taken, because the paths are timed for their max delay.
    """
    found = {}
    for block in re.finditer(r"\(CELL\s*\(CELLTYPE\s+\"([^\"]+)\"\)\s*\(INSTANCE\s*([^)]*)\)(.*?)\n \)", text, re.S):
        instance = block[2].strip()
        for entry in re.finditer(r"(?:\(COND\s+(.*?)\s*\n\s*)?\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)", block[3]):
            triples = re.findall(r"\(([^()]*)\)", entry[4])
            values = []
            for triple in triples:
                parts = triple.split(":")
                try:
                    values.append(float(parts[2]) * 1000)
                except (IndexError, ValueError):
                    raise UsageError(f"SDF instance {instance}: garbled triple ({triple})") from None
            if len(values) == 1:
                values *= 2
            if len(values) != 2:
                raise UsageError(f"SDF instance {instance}: IOPATH {entry[2]} {entry[3]} has {len(values)} delays, not one or two")
            key = (instance, (entry[1] or "").strip(), entry[2], entry[3])
            if key in found:
                raise UsageError(f"SDF instance {instance}: IOPATH {entry[2]} {entry[3]} {key[1]} twice")
            found[key] = tuple(values)
    return found


def sdf_misses(placed, points, delays, tolerance_ps=ROUNDING_PS):
    """Stages whose SDF IOPATH for their arc does not give OpenSTA's arc delay of the first run."""
    found = []
    for entry in placed:
        key = (entry.instance, entry.when, entry.stage.through, entry.stage.output)
        if key not in delays:
            found.append(f"{entry.instance}: no IOPATH {entry.stage.through} {entry.stage.output}"
                         + (f" under COND {entry.when}" if entry.when else ""))
            continue
        output = points[entry.instance][1]
        written = delays[key][0 if output.edge == "rise" else 1]
        if abs(written - output.delay_ps) > tolerance_ps:
            found.append(f"{entry.instance}: the SDF gives {written:.3f} ps for the {output.edge}, OpenSTA's arc {output.delay_ps:.3f} ps")
    return found


# The gate

def error(sta_ps, ngspice_ps):
    if not (isinstance(sta_ps, (int, float)) and isinstance(ngspice_ps, (int, float))) or not (
            math.isfinite(sta_ps) and math.isfinite(ngspice_ps)) or ngspice_ps <= 0:
        raise RunError(f"no path error from OpenSTA's {sta_ps!r} ps and ngspice's {ngspice_ps!r} ps")
    return abs(sta_ps - ngspice_ps) / ngspice_ps


def judge(rows):
    """rows of {"corner", "edge", "sta_ps", "ngspice_ps"}: each with its error and pass, and the worst row by error."""
    if not rows:
        raise RunError("no timed path to judge")
    judged = []
    for row in rows:
        found = error(row["sta_ps"], row["ngspice_ps"])
        judged.append({**row, "error": found, "passed": found <= LIMIT})
    worst = judged[0]
    for row in judged:
        if row["error"] > worst["error"]:
            worst = row
    return judged, worst


def run_corner(kit, corner, library, project, folder, source=None, stages=None):
    """Time the corner's chain in OpenSTA and ngspice; returns its record."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    library = Path(library).resolve()
    if not library.exists():
        raise UsageError(f"missing library {library}")
    started = time.perf_counter()
    placed, left = chain(library, stages, kit)
    if not placed:
        raise UsageError(f"{library}: no stage of the chain is held in the library")
    source = source or str(library)
    files = {"verilog": folder / "chain.v", "spef": folder / "chain.spef", "sdf": folder / "chain.sdf"}
    files["verilog"].write_text(verilog(placed, source))
    files["spef"].write_text(spef(placed, source))

    # OpenSTA, then again from its own SDF
    timed = run_sta(folder, "time", settings(placed, library, files["verilog"], files["spef"], sdf_out=files["sdf"]))
    again = run_sta(folder, "sdf", settings(placed, library, files["verilog"], files["spef"], sdf_in=files["sdf"]))
    record = {"kit": kit.short, "corner": corner.name, "library": source, "stages": [_describe(entry) for entry in placed],
              "left_out": [f"{stage.cell} {stage.through} to {stage.output}: {reason}" for _, stage, reason in left],
              "edges": [], "coverage": coverage(placed, kit, corner.name), "index_misses": [], "sdf_changes": [], "sdf_misses": []}
    first_parts, second_parts = sections(timed), sections(again)
    for parts, name in ((first_parts, "time"), (second_parts, "sdf")):
        missing = [key for key in ("annotation", "rise", "fall") if key not in parts]
        if missing:
            raise RunError(f"OpenSTA's {name} run has no section {', '.join(missing)}")
        parse_annotation(parts["annotation"], f"OpenSTA's {name} run")
    delays = sdf_delays(files["sdf"].read_text())
    arrivals = {}
    for edge in timing.EDGES:
        points, arrival = parse_path(first_parts[edge], f"OpenSTA's {edge} path")
        back, arrival_back = parse_path(second_parts[edge], f"OpenSTA's {edge} path from the SDF")
        by_stage = stage_points(points, placed)
        stage_points(back, placed)
        if points[0].edge != edge:
            raise RunError(f"OpenSTA's {edge} path starts with a {points[0].edge}")
        check_edges(placed, by_stage, edge)
        record["index_misses"] += index_misses(placed, by_stage)
        record["sdf_changes"] += [f"{a.pin} {edge}: {a.delay_ps:.4f} ps on a {a.edge} became {b.delay_ps:.4f} ps on a {b.edge}"
                                  for a, b in round_trip(points, back)]
        record["sdf_misses"] += [f"{edge} {line}" for line in sdf_misses(placed, by_stage, delays)]
        arrivals[edge] = (arrival, arrival_back, points[-1].edge)

    # ngspice on the same chain
    netlists = {entry.cell: kit.netlist(entry.cell, project) for entry in placed}
    instances = [(entry.instance, entry.cell, connections(placed)[entry.instance]) for entry in placed]
    with ChainBench(kit, corner, folder / "ngspice", netlists, instances, capacitors(placed), "in", "out") as bench:
        for edge in timing.EDGES:
            arrival, arrival_back, out_edge = arrivals[edge]
            measured, slew = bench.delay(edge, out_edge, TRANSITION_PS, arrival)
            record["edges"].append({"kit": kit.short, "corner": corner.name, "edge": edge, "output_edge": out_edge, "sta_ps": arrival,
                                    "sdf_ps": arrival_back, "ngspice_ps": measured, "ngspice_slew_ps": slew})
        record["ngspice_runs"], record["ngspice_seconds"] = bench.runs, bench.run_seconds
    record["seconds"] = time.perf_counter() - started
    return record


def committed(project, kit, corner_name, suffix):
    """The committed Verilog (v) or SPEF (spef) of a kit's chain at a corner."""
    return Path(project) / "paths" / kit.short / f"chain_{corner_name}.{suffix}"


def _corner_job(arguments):
    kit_name, corner_name, library, project, folder = arguments
    kit = kits.kit(kit_name)
    return run_corner(kit, kit.corner(corner_name), library, project, folder, source=str(library))


def run_all(kit, corners, libraries, project, root, workers=None):
    """(records, failures) of every corner, one worker per corner; a failed corner is (corner name, error)."""
    jobs = [(kit.name, corner.name, libraries[corner.name], project, Path(root) / corner.name) for corner in corners]
    workers = min(workers or len(os.sched_getaffinity(0)), len(jobs))
    records, failed = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_corner_job, job): job[1] for job in jobs}
        for future in as_completed(futures):
            try:
                records.append(future.result())
            except Exception as error:  # a crash fails its corner like a failed run
                failure = error if isinstance(error, BenchError) else RunError(f"{type(error).__name__}: {error}")
                failed.append((futures[future], failure))
    return records, failed


def _describe(entry):
    ties = cells.when(dict(entry.stage.ties))
    return (f"{entry.instance} {entry.stage.cell} {entry.stage.through} to {entry.stage.output}"
            + (f" with {ties}" if ties else "") + f", {entry.sense}" + (f", arc when {entry.when}" if entry.when else ", default arc")
            + f", {entry.stage.net_ff:g} fF")


def _named(record):
    return f"{record['kit']}/{record['corner']}"


def misses(records):
    """Lines for the run's misses report: coverage and SDF round-trip changes, which may stand on the pending list."""
    found = []
    for record in records:
        found += record["coverage"]
        for line in record["sdf_changes"]:
            found.append(f"paths {_named(record)} sdf: {line}")
    return found


def failures(records):
    """What fails the check outright: a path past the limit, a stage outside its index, an SDF that does not give the arc."""
    rows = [row for record in records for row in record["edges"]]
    judged, _ = judge(rows)
    found = [f"timed path {_named(row)} {row['edge']}: OpenSTA {row['sta_ps']:.2f} ps against ngspice {row['ngspice_ps']:.2f} ps, "
             f"error {100 * row['error']:.2f}% past {100 * LIMIT:g}%" for row in judged if not row["passed"]]
    for record in records:
        found += [f"paths {_named(record)} index: {line}" for line in record["index_misses"]]
        found += [f"paths {_named(record)} sdf text: {line}" for line in record["sdf_misses"]]
    return found


def report(records, title):
    judged, worst = judge([row for record in records for row in record["edges"]])
    lines = [f"# {title}", "", "| corner | input edge | output edge | stages | OpenSTA (ps) | from SDF (ps) | ngspice (ps) | error | passed |",
             "|---|---|---|---|---|---|---|---|---|"]
    stages = {record["corner"]: len(record["stages"]) for record in records}
    for row in judged:
        lines.append(f"| {row['corner']} | {row['edge']} | {row['output_edge']} | {stages[row['corner']]} | {row['sta_ps']:.2f} | "
                     f"{row['sdf_ps']:.2f} | {row['ngspice_ps']:.2f} | {100 * row['error']:.2f}% | {'yes' if row['passed'] else 'no'} |")
    lines += ["", f"Worst: {_named(worst)} {worst['edge']}, {100 * worst['error']:.2f}% against the limit of {100 * LIMIT:g}%.", ""]
    for record in records:
        lines += [f"## {_named(record)}", "", f"Library {record['library']}, {record['ngspice_runs']} ngspice runs in "
                  f"{record['ngspice_seconds']:.1f} s, {record['seconds']:.1f} s in all.", ""]
        lines += [f"- {line}" for line in record["stages"]]
        lines += [f"- left out: {line}" for line in record["left_out"]]
        lines += [f"- coverage: {line}" for line in record["coverage"]]
        for name, label in (("index_misses", "outside the index"), ("sdf_changes", "SDF round trip"), ("sdf_misses", "SDF text")):
            lines += [f"- {label}: {line}" for line in record[name]] or [f"- {label}: none"]
        lines.append("")
    return "\n".join(lines)
