"""Playback of the written glitch models against fresh strikes on the transistor netlist.

Each glitch_generation group of a corner's Liberty is struck at 0.99 and 1.01 of its critical
charge, and at fresh charges a third of the way along table intervals in ln Q: the first, the
last and one inside every Eq. 17 segment. The worst table, fit and critical-charge errors over
every cell in the Liberty are printed.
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
    """The table intervals struck: the first, the last and those inside the Eq. 17 segments, at least four where the table has them.

    A plain fit has the first interval above the inflexion and one halfway from there to the
    last. A fit in segments has the middle one of the intervals inside each segment. Without a
    fit two intervals between the ends are taken.
    """
    charges = model["charges_fc"]
    count = len(charges) - 1
    last = count - 1
    pieces = model.get("segments") or []
    if len(pieces) == 1:
        above = next((index for index, charge in enumerate(charges[:-1]) if charge >= pieces[0]["lower_fc"]), last)
        middle = [above, (above + last) // 2]
    elif pieces:
        middle = []
        for segment in pieces:
            inside = [index for index in range(count)
                      if charges[index] >= segment["lower_fc"] * (1 - 1e-9) and charges[index + 1] <= segment["upper_fc"] * (1 + 1e-9)]
            if not inside:
                raise UsageError(f"{model['output']} {model['when']}: no table interval lies inside the segment from "
                                 f"{segment['lower_fc']:g} to {segment['upper_fc']:g} fC")
            middle.append(inside[len(inside) // 2])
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


def fit_width(model, charge_fc):
    """Eq. 17's width at charge_fc from the segment that holds it, or None below the inflexion or without a fit."""
    for segment in model.get("segments") or []:
        if segment["lower_fc"] <= charge_fc <= segment["upper_fc"]:
            return segment["tau_ps"] * math.log(charge_fc / segment["k_fc"])
    return None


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
        modelled = fit_width(model, charge)
        if modelled is not None:
            fit_ratios.append(error_ratio(modelled, measured))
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
