"""Playback of the written glitch models against fresh strikes on the transistor netlist.

Each glitch_generation group of a corner's Liberty is struck at 0.99 and 1.01 of its critical
charge, and at fresh charges a third of the way along four of its table intervals in ln Q. The
worst table, fit and critical-charge errors over every cell in the Liberty are printed.
"""

import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cells, kits, liberty
from .characterise import objective
from .errors import RunError, UsageError
from .search import find_qcrit
from .strike import Bench
from .sweep import between, error_ratio, interpolate

QCRIT_MARGIN = 0.01
SHARE = 1 / 3
WORKERS = 2


def intervals(model):
    """The four table intervals struck: first, last and two between, two of them above the inflexion where there is a fit."""
    count = len(model["charges_fc"]) - 1
    last = count - 1
    if model["tau_ps"] is not None and model["inflexion_fc"] is not None:
        above = next((index for index, charge in enumerate(model["charges_fc"][:-1]) if charge >= model["inflexion_fc"]), last)
        middle = [above, (above + last) // 2]
    else:
        middle = [count // 3, (2 * count) // 3]
    chosen = []
    for index in [0, *middle, last]:
        if 0 <= index <= last and index not in chosen:
            chosen.append(index)
    for index in range(count):
        if len(chosen) >= min(4, count):
            break
        if index not in chosen:
            chosen.append(index)
    return sorted(chosen)


def judge_state(bench, model, inputs):
    state = cells.parse_when(model["when"], inputs)
    output, level = model["output"], model["level"]
    qcrit = model["qcrit_fc"]

    below = bench.strike(state, output, level, (1 - QCRIT_MARGIN) * qcrit)
    above = bench.strike(state, output, level, (1 + QCRIT_MARGIN) * qcrit)
    if below.width_ps == 0 and above.width_ps > 0:
        qcrit_error = 0.0
    else:
        found = find_qcrit(objective(bench, state, output, level))
        qcrit_error = abs(found.qcrit_fc - qcrit) / qcrit * 100

    table = list(zip(model["charges_fc"], model["widths_ps"]))
    table_ratios, fit_ratios = [], []
    for index in intervals(model):
        charge = between(table[index][0], table[index + 1][0], SHARE)
        measured = bench.strike(state, output, level, charge).width_ps
        table_ratios.append(error_ratio(interpolate(table, charge), measured))
        if model["tau_ps"] is not None and model["inflexion_fc"] is not None and charge >= model["inflexion_fc"]:
            fit_ratios.append(error_ratio(model["tau_ps"] * math.log(charge / model["k_fc"]), measured))
    return {"cell": bench.cell.name, "output": output, "when": model["when"], "qcrit_error_pct": qcrit_error,
            "table_error_ratio": max(table_ratios), "fit_error_ratio": max(fit_ratios) if fit_ratios else None}


def _worker(arguments):
    kit_name, corner, header, netlist, folder, work = arguments
    kit = kits.kit(kit_name)
    rows = []
    by_cell = {}
    for cell_name, model in work:
        by_cell.setdefault(cell_name, []).append(model)
    for cell_name, models in by_cell.items():
        cell = cells.load(kit, cell_name, netlist)
        with Bench(cell, corner, kit, Path(folder) / cell_name, header, netlist) as bench:
            rows += [judge_state(bench, model, cell.inputs) for model in models]
    return rows


def play(library, corner, header, netlist, folder, kit=kits.HD, workers=WORKERS):
    """Judge every glitch model in library; returns the per-state rows and the three worst figures."""
    models = liberty.read_glitch(library)
    if not models:
        raise UsageError(f"{library} holds no cell with a glitch model")
    if not any(model["tau_ps"] is not None for found in models.values() for model in found):
        raise UsageError(f"{library} holds no Eq. 17 fit")
    work = [(cell, model) for cell in sorted(models) for model in models[cell]]
    parts = [work[index::workers] for index in range(workers) if work[index::workers]]
    with ProcessPoolExecutor(max_workers=len(parts)) as pool:
        found = list(pool.map(_worker, [(kit.name, corner, header, netlist, Path(folder) / f"worker{index}", part)
                                        for index, part in enumerate(parts)]))
    rows = [row for part in found for row in part]
    return rows, worst(rows)


def worst(rows):
    """The three figures, each the worst over the states played back."""
    if not rows:
        raise RunError("no state was played back")
    fits = [row["fit_error_ratio"] for row in rows if row["fit_error_ratio"] is not None]
    if not fits:
        raise RunError("no fresh strike landed above an inflexion with a fit")
    return {
        "table_error_ratio": max(row["table_error_ratio"] for row in rows),
        "fit_error_ratio": max(fits),
        "qcrit_error_pct": max(row["qcrit_error_pct"] for row in rows),
    }
