"""The restoring-length study: how far Qcrit moves when the transistors that hold a struck output are made longer.

For each cell at tt, and each output and level, we take the input state of least Qcrit in the
committed baseline. The operating point of that state gives the voltage of every net of the
extracted netlist, and the restoring transistors are those on a path of conducting transistors
from the output to the rail that holds it. Their drawn length is doubled in a copy of the netlist
and Qcrit is searched again, with the same search as every characterisation.
"""

import difflib
import itertools
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import baseline, cells, diff, files, kits
from .bounds import read_bounds
from .characterise import commit, objective, open_bench
from .errors import BenchError, RunError, UsageError
from .search import find_qcrit, least
from .strike import DEFAULT_OPTIONS, Bench

CORNER = "tt"
FACTOR = 2.0
DOCUMENT = "doc/restoring_length.md"
PATCH = "tests/faults/restoring_length.patch"
FAULT = "restoring_length"
# SPICE's scale suffixes, in micrometres; a number with none is in the kit's drawn unit (sky130's scale is 1 um)
SCALES_UM = {"t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "mil": 25.4, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)", re.I)


def document_path(kit):
    """hd's study keeps its first names; another kit's carry its short name."""
    return DOCUMENT if kit.short == "hd" else DOCUMENT.replace(".md", f"_{kit.short}.md")


def patch_path(kit):
    return PATCH if kit.short == "hd" else PATCH.replace(".patch", f"_{kit.short}.patch")


def spice_length(text):
    """(micrometres, number as written, suffix with any letters after it) of a SPICE length such as 0.15 or 0.13u.

    SPICE ignores letters after a scale suffix (0.13um is 0.13u), so they are kept as written.
    """
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    value, scale, rest = float(found[1]), (found[2] or "").lower(), found[3]
    if scale == "" and rest:
        raise ValueError(text)
    return value * SCALES_UM.get(scale, 1.0), value, (found[2] or "") + rest


def scaled_length(text, factor):
    """A SPICE length multiplied by factor, written with its own suffix (0.13u doubled is 0.26u)."""
    _, value, suffix = spice_length(text)
    return f"{value * factor:g}{suffix}"


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    length_um: float


def _subckt(lines, cell, netlist):
    """(first, last) line indices of the body of cell's subcircuit."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line.strip())), None)
    if start is None:
        raise UsageError(f"{netlist} has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index].strip())), None)
    if end is None:
        raise UsageError(f"{netlist}: subcircuit {cell} has no .ends")
    return start + 1, end


def transistors(netlist, cell, kit):
    """The transistors of cell's subcircuit in netlist order; any other instance is an error."""
    lines = Path(netlist).read_text().splitlines()
    first, last = _subckt(lines, cell, netlist)
    kinds = {model: kind for kind, model in kit.devices.items()}
    continued = next((index for index in range(first, last) if lines[index].startswith("+")), None)
    if continued is not None:
        raise UsageError(f"{netlist}:{continued + 1}: continuation lines are not read")
    found = []
    for index in range(first, last):
        line, number = lines[index], index + 1
        words = line.split()
        if not words or words[0][0] not in "xXmM":
            continue
        nodes = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
        if words[0][0] in "mM" or not nodes or nodes[-1] not in kinds:
            raise UsageError(f"{netlist}:{number}: instance {words[0]} is not one of the kit's transistors ({', '.join(kinds)})")
        if len(nodes) != 5:
            raise UsageError(f"{netlist}:{number}: transistor {words[0]} needs drain, gate, source and body before its model")
        lengths = [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise UsageError(f"{netlist}:{number}: transistor {words[0]} needs one l=, not {len(lengths)}")
        try:
            length = spice_length(lengths[0])[0]
        except ValueError:
            raise UsageError(f"{netlist}:{number}: l= of {words[0]} is not a number: {lengths[0]!r}") from None
        if not length > 0:
            raise UsageError(f"{netlist}:{number}: l= of {words[0]} must be positive")
        found.append(Transistor(words[0], kinds[nodes[-1]], nodes[0], nodes[1], nodes[2], length))
    if not found:
        raise UsageError(f"{netlist}: {cell} has no transistor of the models {', '.join(kinds)}")
    return found


def conducts(transistor, volts, vdd):
    """Whether the transistor is on at the operating point: a gate drive past Vdd/2 against its lower end (n) or upper end (p)."""
    try:
        gate, ends = volts[transistor.gate], (volts[transistor.drain], volts[transistor.source])
    except KeyError as missing:
        raise RunError(f"no operating-point voltage for net {missing} of {transistor.name}") from None
    drive = gate - min(ends) if transistor.kind == "nfet" else max(ends) - gate
    return drive > vdd / 2


def restoring(found, volts, output, rail, vdd, ports):
    """The transistors on a path of conducting transistors from output to rail, in netlist order.

    A path never passes through another port, so a rail or an input is never a way through.
    """
    links = {}
    for transistor in found:
        if conducts(transistor, volts, vdd):
            links.setdefault(transistor.drain, []).append((transistor.name, transistor.source))
            links.setdefault(transistor.source, []).append((transistor.name, transistor.drain))
    on_path = set()

    def walk(net, visited, names):
        for name, other in links.get(net, []):
            if other in visited:
                continue
            if other == rail:
                on_path.update(names + [name])
            elif other not in ports:
                walk(other, visited | {other}, names + [name])

    walk(output, {output}, [])
    if not on_path:
        raise RunError(f"no transistor conducts between {output} and {rail} at the operating point")
    return [transistor for transistor in found if transistor.name in on_path]


def scale_lengths(text, cell, names, factor):
    """The netlist text with the drawn length l= of each named transistor of cell multiplied by factor."""
    lines = text.split("\n")
    first, last = _subckt(lines, cell, "the netlist")
    left = set(names)
    for index in range(first, last):
        words = lines[index].split()
        if not words or words[0] not in left:
            continue
        left.discard(words[0])
        try:
            scaled, count = re.subn(r"(?i)(?<=\s)(l=)(\S+)", lambda found: f"{found[1]}{scaled_length(found[2], factor)}", lines[index])
        except ValueError:
            raise UsageError(f"l= of transistor {words[0]} of {cell} is not a number") from None
        if count != 1:
            raise UsageError(f"transistor {words[0]} of {cell} needs one l=, not {count}")
        lines[index] = scaled
    if left:
        raise UsageError(f"{cell} has no transistor {', '.join(sorted(left))}")
    return "\n".join(lines)


def least_states(parsed, corner=CORNER):
    """{(output, level): (state, Qcrit)} of the least Qcrit over a parsed baseline's states at corner, high before low."""
    pairs = {}
    for (row_corner, output, state), row in sorted(parsed["states"].items(), key=lambda item: item[1]["line"]):
        if row_corner == corner:
            pairs.setdefault((output, row["level"]), []).append((state, row["qcrit_fC"]))
    if not pairs:
        raise UsageError(f"{parsed['path']} has no state at {corner}")
    outputs = list(dict.fromkeys(output for output, _ in pairs))
    ordered = sorted(pairs, key=lambda key: (outputs.index(key[0]), key[1] != "high"))
    return {key: least(pairs[key]) for key in ordered}


def _held(bench, state, output, level, netlist):
    held = bench.held_levels(state)[output]
    if held != level:
        raise RunError(f"{output} is held {held} in {cells.when(state)} with {netlist}, where the baseline holds it {level}")


def study_job(kit_name, cell_name, output, level, state_name, project, folder):
    """One output and level: its restoring transistors, and Qcrit with their length as drawn and doubled."""
    started = time.perf_counter()
    folder = Path(folder)
    kit, corner, cell, netlist, bench = open_bench(kit_name, cell_name, CORNER, project, folder / "before", DEFAULT_OPTIONS)
    with bench:
        state = cells.parse_when(state_name, cell.inputs)
        found = transistors(netlist, cell_name, kit)
        _held(bench, state, output, level, netlist)
        before = find_qcrit(objective(bench, state, output, level))
        nets = sorted({net for transistor in found for net in (transistor.drain, transistor.gate, transistor.source)})
        volts = bench.node_voltages(state, nets)
    try:
        chosen = restoring(found, volts, output, kit.rail(level), corner.vdd, cell.ports)
    except RunError as error:
        raise RunError(f"{cell_name} {output} {level} in {state_name}: {error}") from None

    doubled = files.write(folder / "after" / Path(netlist).name,
                          scale_lengths(Path(netlist).read_text(), cell_name, [transistor.name for transistor in chosen], FACTOR))
    with Bench(cell, corner, kit, folder / "after", kits.header(kit, corner), doubled) as bench:
        _held(bench, state, output, level, doubled)
        after = find_qcrit(objective(bench, state, output, level))
    return {"cell": cell_name, "output": output, "level": level, "state": state_name,
            "transistors": [[transistor.name, transistor.kind, transistor.length_um] for transistor in chosen],
            "qcrit_before_fc": before.qcrit_fc, "qcrit_after_fc": after.qcrit_fc, "runs": before.runs + after.runs,
            "seconds": time.perf_counter() - started}


def judge(row, baseline_fc, bound_fc):
    """Add the baseline's Qcrit, the shift and its verdict to a job's row.

    Both Qcrits are rounded to the baseline's four decimals first, as the diff sees them. A
    fresh Qcrit before the change that differs from the baseline by more than the bound is an
    error, because the baseline would then not be the reference that the fault's check uses.
    A shift counts as beyond the bound only where the doubled Qcrit is beyond it from the
    baseline too, because that is what the fault's check compares.
    """
    before, after = round(row["qcrit_before_fc"], 4), round(row["qcrit_after_fc"], 4)
    if diff.beyond(round(before - baseline_fc, 4), bound_fc):
        raise RunError(f"{row['cell']} {row['output']} {row['state']}: Qcrit {before:.4f} fC with the netlist as drawn, "
                       f"where the baseline has {baseline_fc:.4f} fC, past the charge bound of {bound_fc:g} fC")
    shift = round(after - before, 4)
    seen = diff.beyond(shift, bound_fc) and diff.beyond(round(after - baseline_fc, 4), bound_fc)
    return {**row, "qcrit_baseline_fc": baseline_fc, "shift_fc": shift, "bound_fc": bound_fc, "beyond": seen}


def pick(rows):
    """The row of least shift among those beyond the bound, the first of equals, or None."""
    return min((row for row in rows if row["beyond"]), key=lambda row: abs(row["shift_fc"]), default=None)


def run(kit, project, out, workers=None, progress=None):
    """Every cell's least states at tt, one job each; returns (rows, bounds, record)."""
    progress = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    project, out = Path(project), Path(out)
    bounds = read_bounds(kit.baselines(project) / "bounds.toml")
    targets = []
    for cell in kit.cells:
        parsed = baseline.parse(kit.baselines(project) / f"{cell}.txt")
        for (output, level), (state, qcrit) in least_states(parsed).items():
            targets.append((cell, output, level, state, qcrit))

    started = time.perf_counter()
    workers = workers or len(os.sched_getaffinity(0))
    rows, failures = {}, []
    with ProcessPoolExecutor(max_workers=min(workers, len(targets))) as pool:
        futures = {pool.submit(study_job, kit.name, cell, output, level, state, str(project),
                               out / "runs" / f"{cell}-{output}-{level}"): (cell, output, level, state, qcrit)
                   for cell, output, level, state, qcrit in targets}
        for done, future in enumerate(as_completed(futures), 1):
            cell, output, level, state, qcrit = futures[future]
            try:
                row = future.result()
            except Exception as error:  # a crash fails its job like a failed run
                failures.append(f"{cell} {output} {level} in {state}: {error if isinstance(error, BenchError) else repr(error)}")
                progress(f"[{done}/{len(targets)}] FAILED: {failures[-1]}")
                continue
            rows[(cell, output, level)] = judge(row, qcrit, bounds.charge_fc)
            progress(f"[{done}/{len(targets)}] {cell} {output} {level} {state}: {row['runs']} runs, {row['seconds']:.0f} s")
    if failures:
        raise RunError("the restoring-length study failed: " + "; ".join(failures))
    ordered = [rows[(cell, output, level)] for cell, output, level, *_ in targets]
    record = {"commit": commit(project), "jobs": len(ordered), "workers": min(workers, len(targets)),
              "runs": sum(row["runs"] for row in ordered), "seconds": time.perf_counter() - started,
              "job_seconds": sum(row["seconds"] for row in ordered)}
    return ordered, bounds, record


def _names(row):
    return ", ".join(name for name, *_ in row["transistors"])


def _holders(row):
    return "PMOS" if all(kind == "pfet" for _, kind, _ in row["transistors"]) else \
        "NMOS" if all(kind == "nfet" for _, kind, _ in row["transistors"]) else "transistors"


def run_line(record):
    return (f"ecglitchwatch study restoring-length at commit {record['commit']}, {record['jobs']} jobs, {record['runs']} strike runs, "
            f"{record['workers']} workers, {record['seconds'] / 60:.1f} min ({record['job_seconds']:.0f} s of job time)")


def document(rows, bounds, record, chosen, kit=kits.HD):
    """The kit's study document: the table, the pick and its reason, and the run."""
    lines = [
        f"# Restoring-length study of {kit.name}",
        "",
        "<!-- generated by ecglitchwatch study restoring-length from its run; edit the generator, not this file -->",
        "",
        "A planted fault of the bench doubles the length of the transistors that restore a struck output in one cell, and "
        "the regression check must see it. This study measures that shift in every cell of the library at tt, so that the "
        "fault's cell is one where simulation shows the shift beyond the charge bound.",
        "",
        "For each output and level we take the input state of least Qcrit in the committed baseline. The operating point of that "
        "state gives the voltage of every net of the C-extracted netlist. A transistor conducts when its gate drive, taken "
        "against its lower end for an NMOS and its upper end for a PMOS, is more than Vdd/2. The restoring transistors are "
        f"those on a path of conducting transistors from the output to the rail that holds it ({kit.rail('high')} for a high output, "
        f"{kit.rail('low')} for a low one) that passes through no other port. Their drawn length `l=` is doubled in a copy of the netlist, and "
        "Qcrit is searched on both netlists with the search of every characterisation, both rounded to the baseline's four "
        "decimals. The Qcrit of the netlist as drawn must agree with the baseline within the charge bound.",
        "",
        "| Cell | Output | Level | State | Restoring transistors | l (um), drawn and doubled | Qcrit in the baseline (fC) "
        "| Qcrit as drawn (fC) | Qcrit doubled (fC) | Shift (fC) | Shift (%) | Beyond the bound |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lengths = sorted({length for *_, length in row["transistors"]})
        before = round(row["qcrit_before_fc"], 4)
        lines.append("| " + " | ".join([
            kits.base_name(row["cell"]), row["output"], row["level"], row["state"], f"{_names(row)} ({_holders(row)})",
            ", ".join(f"{length:g} to {length * FACTOR:g}" for length in lengths), f"{row['qcrit_baseline_fc']:.4f}",
            f"{before:.4f}", f"{round(row['qcrit_after_fc'], 4):.4f}", f"{row['shift_fc']:+.4f}",
            f"{100 * row['shift_fc'] / before:+.1f}", "yes" if row["beyond"] else "no"]) + " |")
    lines += ["", f"The charge bound is {bounds.charge_fc:g} fC ({bounds.run}).", "", "## The fault's cell", ""]
    if chosen is None:
        lines.append("No row moves Qcrit beyond the charge bound, so no cell can carry the fault.")
    else:
        lines.append(
            f"The fault `{FAULT}` doubles the length of {_names(chosen)} in {chosen['cell']}, the {_holders(chosen)} that hold "
            f"{chosen['output']} {chosen['level']} in state {chosen['state']}, because of all the rows beyond the charge bound "
            f"this one moves Qcrit least ({chosen['shift_fc']:+.4f} fC, {abs(chosen['shift_fc']) / bounds.charge_fc:.1f} times "
            "the bound), so the fault's check is made where its margin is smallest.")
        lines += ["", f"The same command writes `{patch_path(kit)}`, which makes that change in the extracted netlist under `build/` of a "
                      "copy of the project."]
    lines += ["", "## Run", "", f"{run_line(record)}.", ""]
    return "\n".join(lines)


def fault_patch(row, kit, project):
    """The planted fault: a unified diff of the extracted netlist with the row's restoring transistors doubled."""
    relative = kit.extracted.format(cell=row["cell"])
    text = kit.netlist(row["cell"], project).read_text()
    doubled = scale_lengths(text, row["cell"], [name for name, *_ in row["transistors"]], FACTOR)
    header = [
        f"Deliberate test bug, applied only to a copy of the project by the sign-off fault {FAULT}.",
        f"Written by ecglitchwatch study restoring-length, which picked this change ({document_path(kit)}).",
        f"It doubles the drawn length of {_names(row)}, the {_holders(row)} that hold {row['output']} {row['level']} in state "
        f"{row['state']},",
        f"in the copy's extracted netlist of {row['cell']}, which signoff extract writes under build/.",
        "",
    ]
    body = difflib.unified_diff(text.splitlines(keepends=True), doubled.splitlines(keepends=True), f"a/{relative}", f"b/{relative}")
    return "\n".join(header) + "\n" + "".join(body)


def write(kit, project, rows, bounds, record):
    """The document and, where a row was picked, the fault's patch; returns the picked row or None.

    Without a pick the old patch is removed, so the fault's entry fails rather than plant a
    change that this run did not measure.
    """
    chosen = pick(rows)
    files.write(Path(project) / document_path(kit), document(rows, bounds, record, chosen, kit))
    if chosen is None:
        (Path(project) / patch_path(kit)).unlink(missing_ok=True)
    else:
        files.write(Path(project) / patch_path(kit), fault_patch(chosen, kit, project))
    return chosen
