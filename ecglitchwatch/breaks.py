"""What a cell does on both sides of a break of its Eq. 17 segments, read from strikes that save every net.

For one output-state we strike again at the table charges beside each boundary of its fit (the
inflexion and every break between segments), with every net of the cell saved. Over the strike we
read which inner nets pass Vdd/2 from their held level, how far each diffusion net is driven past
its rail (a drain junction's forward bias), and which transistors conduct when the struck output
is furthest from its rail, by the gate-drive rule of the restoring study.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import baseline, cells, files, kits
from .characterise import commit, ngspice_version, open_bench
from .errors import UsageError
from .restoring import conducts, transistors
from .strike import DEFAULT_OPTIONS, FIRST_RUNG_PS, node, read_wrdata
from .studies import run_calls

CORNER = "tt"
DOCUMENT = "doc/studies/breaks.md"
# fa_1's SUM held low, the state of the architecture's example, and one state of another cell with a break
STATES = (("sky130_fd_sc_hd__fa_1", "SUM", "!A&!B&!CIN"), ("sky130_fd_sc_hd__xor2_1", "X", "!A&!B"))


def boundaries(parsed, key):
    """[(label, charge)] of a state's fit: the inflexion and the upper charge of every segment but the last."""
    rows = parsed["segments"].get(key)
    if not rows:
        raise UsageError(f"{parsed['path']}: {' '.join(key)} has no Eq. 17 segments")
    return [("inflexion", rows[0]["lower_fC"])] + [("break", row["upper_fC"]) for row in rows[:-1]]


def beside(parsed, key, charge):
    """The table charges just below and just above charge, which is itself a table charge of the state."""
    table = [point[0] for point in parsed["curves"][key] if not point[2]]
    place = next((index for index, found in enumerate(table) if abs(found - charge) <= 6e-5), None)
    if place is None or place == 0 or place == len(table) - 1:
        raise UsageError(f"{parsed['path']}: {charge:.4f} fC is not a table charge of {' '.join(key)} with neighbours")
    return table[place - 1], table[place + 1]


def forward_bias(volts, kind, vdd):
    """How far a diffusion net goes past its body's rail over a strike: below 0 V for an NMOS, above Vdd for a PMOS."""
    return float(-np.min(volts)) if kind == "nfet" else float(np.max(volts) - vdd)


def read_strike(found, held, times, waves, output, level, vdd, ports, supplies):
    """The figures of one strike: flipped inner nets, the forward bias of each diffusion net, and the conducting transistors."""
    struck = waves[output]
    at = int(np.argmin(struck) if level == "high" else np.argmax(struck))
    flipped = sorted(net for net, volts in waves.items() if net not in ports
                     and ((held[net] > vdd / 2 and np.min(volts) < vdd / 2) or (held[net] < vdd / 2 and np.max(volts) > vdd / 2)))
    bias = {}
    for transistor in found:
        for net in (transistor.drain, transistor.source):
            if net not in supplies:
                bias[net] = max(bias.get(net, -np.inf), forward_bias(waves[net], transistor.kind, vdd))
    at_extreme = {net: float(volts[at]) for net, volts in waves.items()}
    conducting = [transistor.name for transistor in found if conducts(transistor, at_extreme, vdd)]
    return {"flipped": flipped, "bias": bias, "conducting": conducting, "extreme_v": float(struck[at]),
            "at_ps": float(times[at] * 1e12)}


def probe_job(kit_name, cell_name, output, when, charges, project, folder):
    """One output-state struck at each charge with every net saved; the held operating point and the figures of each strike."""
    started = time.perf_counter()
    kit, corner, cell, netlist, bench = open_bench(kit_name, cell_name, CORNER, project, folder, DEFAULT_OPTIONS)
    with bench:
        state = cells.parse_when(when, cell.inputs)
        level = bench.held_levels(state)[output]
        found = transistors(netlist, cell_name, kit)
        nets = sorted({net for transistor in found for net in (transistor.drain, transistor.gate, transistor.source)})
        held = bench.node_voltages(state, nets)
        on_held = [transistor.name for transistor in found if conducts(transistor, held, corner.vdd)]
        rows = []
        for charge in charges:
            glitch = bench.strike(state, output, level, charge)
            # the window rule judges the outputs alone, so the inner nets keep at least the first rung
            times, waves = trace(bench, state, output, level, charge, nets, max(glitch.stop_ps, FIRST_RUNG_PS))
            rows.append({"charge_fc": charge, "width_ps": glitch.width_ps,
                         **read_strike(found, held, times, waves, output, level, corner.vdd, cell.ports, set(kit.supplies))})
    return {"cell": cell_name, "output": output, "when": when, "level": level, "vdd": corner.vdd, "held": held,
            "held_conducting": on_held, "kinds": {transistor.name: transistor.kind for transistor in found},
            "rows": rows, "counters": {"job_seconds": time.perf_counter() - started}}


def trace(bench, state, output, level, charge, nets, stop_ps):
    """One strike of charge over stop_ps with every net of the cell written out: (times, {net: volts})."""
    bench.set_state(state)
    vectors = [f"v({node(net)})" if net in bench.cell.ports else f"v(xdut.{net.lower()})" for net in nets]
    source = f"g{level}_{node(output)}"
    path = bench.folder / f"trace_{charge:.4f}.txt"
    try:
        bench.session.command([f"alter {source} gain = {bench.setup.ipeak(charge):.10e}",
                               f"tran {bench.options.step_ps:g}p {stop_ps:g}p", f"wrdata {path.name} {' '.join(vectors)}", "destroy all"],
                              kind="trace")
    finally:
        bench.session.command([f"alter {source} gain = 0"], kind="state")
    times, waves = read_wrdata(path, len(vectors))
    path.unlink()
    return times, dict(zip(nets, waves))


def run(kit, project, out, workers=None, progress=None):
    """Every state of STATES at every table charge from the one below its inflexion, boundaries from the committed baselines;
    returns the probes and the run record."""
    progress = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    work = []
    for cell, output, when in STATES:
        parsed = baseline.parse(Path(project) / "baselines" / "hd" / f"{cell}.txt")
        key = (CORNER, output, when)
        if key not in parsed["states"]:
            raise UsageError(f"{parsed['path']}: no state {' '.join(key)}")
        marks = [(label, charge, beside(parsed, key, charge)) for label, charge in boundaries(parsed, key)]
        table = [point[0] for point in parsed["curves"][key] if not point[2]]
        # every table charge from the one below the inflexion up, so that each change shows where it happens
        charges = [charge for charge in table if charge >= marks[0][2][0]]
        work.append((cell, output, when, marks, charges))
    workers = workers or len(os.sched_getaffinity(0))
    calls = [((cell, output, when), probe_job, (kit.name, cell, output, when, charges, str(project), Path(out) / "runs" / f"{cell}-{output}"))
             for cell, output, when, _, charges in work]
    found = run_calls(calls, workers, progress)
    probes = []
    for cell, output, when, marks, _ in work:
        probe = found[(cell, output, when)]
        probe["marks"] = [[label, charge, list(pair)] for label, charge, pair in marks]
        probes.append(probe)
    return probes, {"commit": commit(project), "ngspice": ngspice_version()}


def document(probes, record, threshold_v=0.5):
    lines = [
        "<!-- generated by ecglitchwatch study breaks from its run; edit the generator, not this file -->",
        "",
        "# Study: what the cell does at a break of Eq. 17",
        "",
        "Each state below is struck again at every table charge from the one below the inflexion to the top, with every net of "
        "the C-extracted cell saved, and the rows beside each boundary of its Eq. 17 fit (the inflexion and every break between "
        "segments) are marked. Over each strike we read the peak "
        "forward bias of each diffusion net (how far below 0 V an NMOS drain or source goes, or above Vdd a PMOS one), which "
        "inner nets pass Vdd/2 from their held level, and which transistors conduct at the moment the struck output is furthest "
        f"from its rail (gate drive past Vdd/2, as in the restoring-length study). A junction counts as forward-biased past "
        f"{threshold_v:g} V.",
        "",
    ]
    for probe in probes:
        lines += [f"## {kits.base_name(probe['cell'])} {probe['output']} held {probe['level']} in {probe['when']} at {CORNER}", "",
                  f"At the held operating point {', '.join(probe['held_conducting'])} conduct. Each row's starts and stops are "
                  "against the row above (the first row against the operating point).", ""]
        nets = sorted({net for row in probe["rows"] for net in row["bias"]})
        lines += ["| Charge (fC) | Boundary | Width (ps) | Output extreme (V) | Starts conducting | Stops conducting | Inner nets "
                  f"past Vdd/2 | Junctions past {threshold_v:g} V |", "|---|---|---|---|---|---|---|---|"]
        marks = {}
        for label, charge, pair in probe["marks"]:
            marks.setdefault(round(charge, 4), []).append(label)
            marks.setdefault(round(pair[0], 4), []).append(f"below the {label}")
            marks.setdefault(round(pair[1], 4), []).append(f"above the {label}")
        before = {"conducting": probe["held_conducting"]}
        for row in probe["rows"]:
            started = [name for name in row["conducting"] if name not in before["conducting"]]
            stopped = [name for name in before["conducting"] if name not in row["conducting"]]
            past = ", ".join(net for net, bias in sorted(row["bias"].items()) if bias > threshold_v) or "none"
            lines.append(f"| {row['charge_fc']:.4f} | {', '.join(marks.get(round(row['charge_fc'], 4), []))} | {row['width_ps']:.2f} | "
                         f"{row['extreme_v']:.3f} | {', '.join(started) or '-'} | {', '.join(stopped) or '-'} | "
                         f"{', '.join(row['flipped']) or 'none'} | {past} |")
            before = row
        lines += ["", "Peak forward bias of every diffusion net (V):", "",
                  "| Charge (fC) | " + " | ".join(nets) + " |", "|---|" + "---|" * len(nets)]
        for row in probe["rows"]:
            lines.append(f"| {row['charge_fc']:.4f} | " + " | ".join(f"{row['bias'][net]:.2f}" for net in nets) + " |")
        lines.append("")
    lines += ["## Run", "", f"`ecglitchwatch study breaks` at commit {record['commit']} with {record['ngspice']}, "
                            f"{sum(len(probe['rows']) for probe in probes)} traced strikes.", ""]
    return "\n".join(lines)


def write(project, probes, record):
    return files.write(Path(project) / DOCUMENT, document(probes, record))
