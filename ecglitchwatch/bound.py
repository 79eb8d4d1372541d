"""The charge and width bounds of the diff, from the spread of the CI sample over ngspice option variants.

Every variant characterises the sample at tt, ss and ff with the same search, grid and table
as a release. The spread of a state at a corner is the largest less the least value over all
variants, of Qcrit and of the width at each grid charge that the diff compares. Each bound is
the rule's value (bounds.rule) for the largest spread over the states of every corner. A run
with a receiver measures the second stage's spreads apart, from Qcrit2 and the receiver
output's widths, and neither stage's spread sets the other's bounds.
"""

import itertools
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from . import baseline, characterise, diff, files, kits
from .bounds import CHARGE_STEP_FC, SECOND_TABLE, WIDTH_STEP_PS, read_bounds, rule
from .corners import Load
from .errors import UsageError
from .strike import DEFAULT_SETUP, Options, tolerance

CORNERS = ("tt", "ss", "ff")

VARIANTS = tuple(Options(method, reltol, abstol, step)
                 for method, reltol, abstol, step in itertools.product(("trap", "gear"), (1e-3, 1e-4), (1e-12, 1e-13), (0.1, 0.05)))


def run_variants(kit, project, out, workers=None, variants=VARIANTS, progress=None, setup=DEFAULT_SETUP):
    """Characterise the kit's sample at every corner of CORNERS under each variant; returns {label: results} and the failures.

    All variants share one pool of workers, one ngspice thread each. setup is the strike bench's,
    with its receiver where it has one.
    """
    progress = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    workers = workers or len(os.sched_getaffinity(0))
    out = Path(out)
    found, failed = {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool, ThreadPoolExecutor(max_workers=len(variants)) as threads:
        def one(options):
            label = options.label()
            return label, characterise.run_all(kit.name, list(kit.sample), list(CORNERS), project, out / "runs" / label, workers,
                                               lambda line: progress(f"{label} {line}"), pool, options, setup=setup)

        for label, (results, failures) in threads.map(one, variants):
            found[label] = results
            failed += [(label, *failure) for failure in failures]
    return found, failed


def load_record(setup):
    """The load of a bound run as run.json keeps it: the capacitor or net in fF, and the receiver or None."""
    receiver = setup.receiver
    return {"load_ff": setup.load_ff, "receiver": None if receiver is None else {"cell": receiver.cell, "load_ff": receiver.load_ff}}


def recorded_load(record, path="run.json"):
    """The Load of a run.json; a record from before receivers is a run on the default capacitor."""
    receiver = record.get("receiver")
    net = record.get("load_ff", DEFAULT_SETUP.load_ff)
    if receiver is None:
        return Load(net)
    if not isinstance(receiver, dict) or not isinstance(receiver.get("cell"), str) or not isinstance(receiver.get("load_ff"), (int, float)):
        raise UsageError(f"{path}: garbled receiver {receiver!r}")
    return Load(net, receiver["cell"], receiver["load_ff"])


def run(kit, project, root, workers=None, variants=VARIANTS, setup=DEFAULT_SETUP):
    """Run every variant and keep, per variant, its results and its baselines under root/LABEL; returns the failures."""
    root = Path(root)
    workers = workers or len(os.sched_getaffinity(0))
    started = time.perf_counter()
    found, failed = run_variants(kit, project, root, workers, variants, setup=setup)
    if failed:
        # the finished jobs are kept to read, but no bound is set from an incomplete run
        for label, results in found.items():
            for result in results:
                characterise.save(result, root / label / "results")
        return failed
    strikes = job_seconds = 0
    for label, results in found.items():
        by_cell = {}
        for result in results:
            characterise.save(result, root / label / "results")
            by_cell.setdefault(result["cell"], []).append(result)
            strikes += result["counters"]["strikes"]
            job_seconds += result["counters"]["job_seconds"]
        for cell, held in by_cell.items():
            held.sort(key=lambda result: CORNERS.index(result["corner"]))
            files.write(root / label / f"{cell}.txt", baseline.render(cell, held))
    record = {"kit": kit.name, "commit": characterise.commit(project), "variants": [options.label() for options in variants],
              "cells": list(kit.sample), "corners": list(CORNERS), "workers": workers,
              "seconds": time.perf_counter() - started, "job_seconds": job_seconds, "strikes": strikes, **load_record(setup)}
    files.write(root / "run.json", json.dumps(record, indent=1))
    return []


def measure(variants, reference):
    """Spreads over the variants' parsed baselines, {label: {cell: parsed}}, and each variant's shifts from reference.

    Returns {'qcrit': (spread, cell, key), 'width': (spread, cell, key, charge), 'corners':
    {corner: {'qcrit': ..., 'width': ...}}, 'per_variant': {label: {'qcrit': StateShift or None,
    'width': WidthShift or None}}, 'second': the same of the second stage, or None}; the first
    two are the largest over the corners, and a key names its corner first. The widths are taken
    at the grid charges a quarter octave above the greatest Qcrit of the state over all variants.
    The second stage leaves out the states that every variant filtered.
    """
    if reference not in variants:
        raise UsageError(f"the reference variant {reference} was not run")
    labels = list(variants)
    cells = sorted(variants[reference])
    for label in labels:
        if sorted(variants[label]) != cells:
            raise UsageError(f"variant {label} has the cells {sorted(variants[label])}, where {reference} has {cells}")

    per_variant, per_second = {}, {}
    for label in labels:
        comparison = diff.Comparison(None)
        for cell in cells:
            old, new = variants[reference][cell], variants[label][cell]
            diff.compare_cell(cell, old, new, None, {key[0] for key in old["states"]}, None, comparison)
        per_variant[label] = {"qcrit": comparison.worst_state(), "width": comparison.worst_width()}
        per_second[label] = {"qcrit": comparison.worst_second_state(), "width": comparison.worst_second_width()}
    measured = {**_spreads(variants, labels, cells, "qcrit_fC", ""), "per_variant": per_variant, "second": None}

    stages = {label: {cell: diff.stage(parsed) for cell, parsed in held.items()} for label, held in variants.items()}
    missing = [(label, cell) for label in labels for cell in cells if stages[label][cell] is None]
    if len(missing) < len(labels) * len(cells):
        if missing:
            raise UsageError(f"variant {missing[0][0]} of {missing[0][1]} holds no second stage, where others do")
        measured["second"] = {**_spreads(stages, labels, cells, "qcrit2_fC", "second stage: "), "per_variant": per_second}
    return measured


def _spreads(variants, labels, cells, column, prefix):
    """The largest Qcrit and width spread at each corner and over them all, of one stage's parsed baselines."""
    by_corner = {}
    for cell in cells:
        reference = variants[labels[0]][cell]
        for key in reference["states"]:
            values = [variants[label][cell]["states"][key][column] for label in labels]
            if None in values:
                if any(value is not None for value in values):
                    found = [label for label, value in zip(labels, values) if value is None]
                    raise UsageError(f"{prefix}{cell} {' '.join(key)} is filtered in {', '.join(found)} and found in the other variants, "
                                     "so it has no spread")
                continue
            largest = by_corner.setdefault(key[0], {"qcrit": (0.0, None, None), "width": (0.0, None, None, None)})
            spread = round(max(values) - min(values), 4)
            if spread > largest["qcrit"][0] or largest["qcrit"][1] is None:
                largest["qcrit"] = (spread, cell, key)
            floor = max(values) * diff.QUARTER_OCTAVE
            tables = [diff.compared(variants[label][cell]["curves"][key], floor) for label in labels]
            common = set(tables[0])
            for label, table in zip(labels, tables):
                if set(table) != common:
                    raise UsageError(f"{prefix}variant {label} of {cell} {' '.join(key)} has other grid charges than {labels[0]}")
            for charge in sorted(common):
                spread = round(max(table[charge] for table in tables) - min(table[charge] for table in tables), 3)
                if spread > largest["width"][0] or largest["width"][1] is None:
                    largest["width"] = (spread, cell, key, charge)
    if not by_corner or any(largest["width"][1] is None for largest in by_corner.values()):
        raise UsageError(f"{prefix}the variants hold no state, or a corner has no width at a compared grid charge")
    order = sorted(by_corner, key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
    by_corner = {corner: by_corner[corner] for corner in order}
    qcrit = max((largest["qcrit"] for largest in by_corner.values()), key=lambda found: found[0])
    width = max((largest["width"] for largest in by_corner.values()), key=lambda found: found[0])
    return {"qcrit": qcrit, "width": width, "corners": by_corner}


def stage_bounds(measured):
    """(charge bound, width bound) of one stage's measured spreads."""
    return rule(measured["qcrit"][0], CHARGE_STEP_FC), rule(measured["width"][0], WIDTH_STEP_PS)


def write_bounds(path, measured, run_line, load=None):
    """The bounds file: the first stage's keys, and the [second_stage] table where the run measured one; load names a receiver run's load."""
    charge, width = stage_bounds(measured)
    text = "# generated by ecglitchwatch bound; doc/charge_bound.md gives the variants, the spreads and the rule\n"
    if load is not None:
        text += f"# both stages measured with every struck output driving {load}\n"
    text += _keys(measured, charge, width, run_line)
    second = measured.get("second")
    if second:
        text += f"\n[{SECOND_TABLE}]\n" + _keys(second, *stage_bounds(second), run_line)
    return files.write(path, text), charge, width


def _keys(measured, charge, width, run_line):
    return (f"charge_bound_fC = {charge:.2f}\nwidth_bound_ps = {width:.1f}\n"
            f"qcrit_spread_fC = {measured['qcrit'][0]:.4f}\nwidth_spread_ps = {measured['width'][0]:.3f}\n"
            f"run = \"{run_line}\"\n")


def _where(cell, key):
    return f"{kits.base_name(cell)} {' '.join(key)}"


DOCUMENT = "doc/charge_bound.md"


def head(variants=VARIANTS):
    """The part of doc/charge_bound.md that every kit shares: why, the variants and the rule."""
    return "\n".join([
        "# Charge and width bounds",
        "",
        "<!-- generated by ecglitchwatch bound from its variant runs, one section per kit; edit the generator, not this file -->",
        "",
        "The regression diff holds every Qcrit to one absolute charge bound and every compared width to one width bound. "
        "Both bounds come from the spread that ngspice's own options leave in our figures, so that a shift beyond them "
        "is a change in the models, the netlists or the method, and not noise of the simulator. They are measured per kit, "
        "because an option spread at one voltage need not equal one at another.",
        "",
        f"Each kit's CI sample is characterised at its three corners under every combination of the options below, {len(variants)} "
        "variants in all, with the same search, grid and tables as a release. The first variant is the one that every other run uses.",
        "",
        "| option | values |",
        "|---|---|",
        "| method | trap, gear |",
        "| reltol | 1e-3, 1e-4 |",
        "| abstol | 1e-12, 1e-13 |",
        "| transient step | 0.1 ps, 0.05 ps |",
        "",
        "The spread of a state at a corner is the greatest value less the least over all variants, for Qcrit and for the width at "
        "each grid charge that the diff compares (a quarter octave or more above the greatest Qcrit of that state). "
        "Each bound is set by the largest spread over the states of every corner. "
        f"The charge bound is the least positive multiple of {CHARGE_STEP_FC:g} fC that is at least twice the largest Qcrit spread, "
        f"and the width bound the least positive multiple of {WIDTH_STEP_PS:g} ps that is at least twice the largest width spread.",
        "",
    ])


def comparison(kit, spread_q, spread_w, charge, width, others):
    """Lines that set the kit's largest spreads and bounds beside those of the other kits, [(kit, Bounds or None)]."""
    if not others:
        return []
    tt = kit.corner("tt")
    lines = [
        "### Against the other kits",
        "",
        "| kit | tt supply (V) | largest Qcrit spread (fC) | largest width spread (ps) | charge bound (fC) | width bound (ps) |",
        "|---|---|---|---|---|---|",
        f"| {kit.name} | {tt.vdd:g} | {spread_q:.4f} | {spread_w:.3f} | {charge:.2f} | {width:.1f} |",
    ]
    words = []
    for other, found in others:
        if found is None:
            lines.append(f"| {other.name} | {other.corner('tt').vdd:g} | no bounds measured | | | |")
            continue
        lines.append(f"| {other.name} | {other.corner('tt').vdd:g} | {found.qcrit_spread_fc:.4f} | {found.width_spread_ps:.3f} | "
                     f"{found.charge_fc:.2f} | {found.width_ps:.1f} |")
        words.append(f"{_times(spread_q, found.qcrit_spread_fc)} {other.short}'s Qcrit spread and {_times(spread_w, found.width_spread_ps)} "
                     f"its width spread, so {_same(charge, found.charge_fc, 'charge')} and {_same(width, found.width_ps, 'width')}")
    lines.append("")
    if words:
        lines += [f"The largest spreads of {kit.short} are " + ". They are ".join(words) + ".", ""]
    return lines


def _times(value, other):
    return "the same as" if value == other else f"{value / other:.2f} times" if other > 0 else "larger than"


def _same(value, other, name):
    return f"the {name} bounds are equal" if value == other else f"the {name} bounds differ ({value:g} against {other:g})"


def other_bounds(kit, project):
    """[(kit, Bounds or None)] of every other kit, from its committed bounds file, None where it has none yet."""
    found = []
    for other in kits.KITS.values():
        if other.name == kit.name:
            continue
        path = Path(project) / bounds_file(other)
        found.append((other, read_bounds(path) if path.exists() else None))
    return found


def section(kit, measured, run_record, variants=VARIANTS, job_seconds=None, others=()):
    """The kit's section of doc/charge_bound.md: each variant's largest shift, the spreads, the bounds, the other kits' and the run.

    A run with a receiver adds its load and the second stage's shifts, spreads and bounds.
    """
    charge, width = stage_bounds(measured)
    job_seconds = job_seconds or {}
    second = measured.get("second")
    lines = [
        f"<!-- section {kit.name}: written by ecglitchwatch bound --kit {kit.name} -->",
        f"## {kit.name}",
        "",
        f"The CI sample ({', '.join(kits.base_name(cell) for cell in run_record['cells'])}) at "
        f"{', '.join(run_record['corners'])} ({', '.join(f'{corner.vdd:g} V and {corner.temp:g} C' for corner in kit.corners)}).",
        "",
    ]
    if run_record.get("receiver"):
        lines += [f"Every struck output drives {recorded_load(run_record).describe()}, so the first stage's bounds hold under that load, "
                  "and the second stage's are measured at the receiver's output from the same runs.", ""]
    lines += _variant_table("### Shift of each variant from the first", "Qcrit", measured, variants, job_seconds)
    spread_q, spread_w = measured["qcrit"], measured["width"]
    lines += ["", *_corner_table("### Largest spread at each corner", "Qcrit", measured)]
    if second:
        lines += ["", *_variant_table("### Second stage, shift of each variant from the first", "Qcrit2", second, variants, job_seconds),
                  "", *_corner_table("### Second stage, largest spread at each corner", "Qcrit2", second)]
    lines += [
        "",
        "### Bounds",
        "",
        "| figure | largest spread | where | bound |",
        "|---|---|---|---|",
        f"| Qcrit | {spread_q[0]:.4f} fC | {_where(spread_q[1], spread_q[2])} | {charge:.2f} fC |",
        f"| width | {spread_w[0]:.3f} ps | {_where(spread_w[1], spread_w[2])} at {spread_w[3]:.4f} fC | {width:.1f} ps |",
    ]
    if second:
        charge_2, width_2 = stage_bounds(second)
        lines += [f"| Qcrit2 | {second['qcrit'][0]:.4f} fC | {_where(second['qcrit'][1], second['qcrit'][2])} | {charge_2:.2f} fC |",
                  f"| second-stage width | {second['width'][0]:.3f} ps | {_where(second['width'][1], second['width'][2])} at "
                  f"{second['width'][3]:.4f} fC | {width_2:.1f} ps |"]
    lines += [
        "",
        f"The bounds are kept in `{bounds_file(kit)}`, which `ecglitchwatch diff --kit {kit.name}` reads and states in its output. "
        "The diff refuses a bounds file whose bound is not the rule's value for its recorded spread.",
        "",
    ]
    if second:
        lines += [f"The second stage's bounds are its `[{SECOND_TABLE}]` table. They are set from the second stage's spreads alone, "
                  "and the first stage's from its own, so a stage's spread never widens the other's bound.", ""]
    lines += [
        *comparison(kit, spread_q[0], spread_w[0], charge, width, others),
        "### Run",
        "",
        f"{run_line(run_record)}. The job time above is the sum over the variant's jobs.",
        f"<!-- end of section {kit.name} -->",
        "",
    ]
    return "\n".join(lines)


def _variant_table(title, figure, measured, variants, job_seconds):
    lines = [
        title,
        "",
        f"| method | reltol | abstol | step (ps) | job time (s) | largest {figure} shift (fC) | where | largest width shift (ps) | where, at charge (fC) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for options in variants:
        found = measured["per_variant"][options.label()]
        state, widest = found["qcrit"], found["width"]
        seconds = job_seconds.get(options.label())
        lines.append("| " + " | ".join([
            options.method, tolerance(options.reltol), tolerance(options.abstol), f"{options.step_ps:g}",
            "-" if seconds is None else f"{seconds:.0f}",
            "-" if state is None else f"{state.qcrit_shift:+.4f}", "-" if state is None else _where(state.cell, state.key),
            "-" if widest is None else f"{widest.shift_ps:+.3f}",
            "-" if widest is None else f"{_where(widest.cell, widest.key)}, {widest.charge_fc:.4f}"]) + " |")
    return lines


def _corner_table(title, figure, measured):
    return [
        title,
        "",
        f"| corner | {figure} spread (fC) | where | width spread (ps) | where, at charge (fC) |",
        "|---|---|---|---|---|",
        *[f"| {corner} | {found['qcrit'][0]:.4f} | {_where(found['qcrit'][1], found['qcrit'][2])} | {found['width'][0]:.3f} | "
          f"{_where(found['width'][1], found['width'][2])}, {found['width'][3]:.4f} |" for corner, found in measured["corners"].items()],
    ]


SECTION = re.compile(r"<!-- section (\S+): .*? -->\n.*?<!-- end of section \1 -->\n", re.S)


def document(kit, text, new_section, variants=VARIANTS):
    """doc/charge_bound.md with the kit's section put in (or replaced), the other kits' sections kept as they are, in
    the order of the kit table; a section marker without its end, or of no kit, is an error."""
    sections = {}
    for found in SECTION.finditer(text or ""):
        if found[1] not in kits.KITS:
            raise UsageError(f"{DOCUMENT}: a section of no kit, {found[1]}")
        sections[found[1]] = found[0]
    if (text or "").count("<!-- section ") != len(sections) or (text or "").count("<!-- end of section ") != len(sections):
        raise UsageError(f"{DOCUMENT}: a section's start or end marker is missing or garbled")
    sections[kit.name] = new_section
    return head(variants) + "\n" + "\n".join(sections[name] for name in kits.KITS if name in sections)


def run_line(run_record):
    return (f"ecglitchwatch bound at commit {run_record['commit']}, {len(run_record['variants'])} variants, "
            f"{run_record['strikes']} strike runs, {run_record['workers']} workers, {run_record['seconds'] / 60:.1f} min "
            f"({run_record['job_seconds']:.0f} s of job time)")


def bounds_file(kit):
    return kit.baselines() / "bounds.toml"


def settle(root, project, variants=VARIANTS, kit=kits.HD, setup=DEFAULT_SETUP):
    """Measure the spreads of the runs under root and write the kit's bounds file and its section of doc/charge_bound.md.

    setup is the command's strike setup, whose load must be the run's.
    """
    root, project = Path(root), Path(project)
    try:
        record = json.loads((root / "run.json").read_text())
    except (OSError, ValueError) as error:
        raise UsageError(f"no finished bound run under {root}: {error}") from None
    labels = [options.label() for options in variants]
    if record.get("kit", kits.HD.name) != kit.name:
        raise UsageError(f"{root / 'run.json'} is a bound run of {record.get('kit')}, not of {kit.name}")
    ran, asked = recorded_load(record, root / "run.json"), recorded_load(load_record(setup))
    if ran != asked:
        raise UsageError(f"{root / 'run.json'} is a bound run with every output driving {ran.describe()}, "
                         f"and the command asks for {asked.describe()}")
    if record.get("variants") != labels:
        raise UsageError(f"{root / 'run.json'} holds other variants than the command's")
    parsed = {label: {cell: baseline.parse(root / label / f"{cell}.txt") for cell in record["cells"]} for label in labels}
    job_seconds = {label: sum(characterise.load_result(root / label / "results" / cell / f"{corner}.json")["counters"]["job_seconds"]
                              for cell in record["cells"] for corner in record["corners"]) for label in labels}
    measured = measure(parsed, labels[0])
    if (ran.receiver is None) != (measured["second"] is None):
        raise UsageError(f"{root} holds a bound run {'with' if ran.receiver else 'without'} a receiver, whose baselines hold "
                         f"{'no' if measured['second'] is None else 'a'} second stage")
    others = other_bounds(kit, project)
    _, charge, width = write_bounds(project / bounds_file(kit), measured, run_line(record), None if ran.receiver is None else ran.describe())
    path = project / DOCUMENT
    files.write(path, document(kit, path.read_text() if path.exists() else "",
                               section(kit, measured, record, variants, job_seconds, others), variants))
    return measured, charge, width
