"""Playback of the written glitch models against fresh strikes on the transistor netlist.

Each glitch_generation group of a corner's Liberty is struck at 0.99 and 1.01 of its critical
charge, and at fresh charges a third of the way along table intervals in ln Q: the first, the
last and one inside every Eq. 17 segment. The worst table, fit and critical-charge errors over
every cell in the Liberty are printed. Where the groups name a receiver, it is in every strike,
and each glitch_propagation group is judged on the receiver's output of the same strikes.
"""

import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import cells, kits, liberty
from .characterise import objective, second_objective
from .errors import RunError, UsageError
from .search import find_qcrit
from .strike import DEFAULT_SETUP, Bench, Receiver, Setup
from .sweep import TOP_FC, between, error_ratio, interpolate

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


def rise_interval(model):
    """The interval below the fit's start where the table's width rises most, the first of equal rises, or None where there is none.

    Every interval that ends at or below the fit's start counts, and every interval where there is no start.
    """
    charges, widths = model["charges_fc"], model["widths_ps"]
    start = model.get("fit_start_fc")
    below = [index for index in range(len(charges) - 1) if start is None or charges[index + 1] <= start * (1 + 1e-12)]
    if not below:
        return None
    return max(below, key=lambda index: widths[index + 1] - widths[index])


def _strikes(bench, state, output, level):
    """strike(charge) on the bench, and the glitch of every charge it struck."""
    struck = {}

    def strike(charge):
        struck[charge] = bench.strike(state, output, level, charge)
        return struck[charge]

    return strike, struck


def judge_state(bench, model, inputs):
    state = cells.parse_when(model["when"], inputs)
    output, level = model["output"], model["level"]
    qcrit = model["qcrit_fc"]
    strike, struck = _strikes(bench, state, output, level)

    below = strike((1 - QCRIT_MARGIN) * qcrit)
    above = strike((1 + QCRIT_MARGIN) * qcrit)
    if below.width_ps == 0 and above.width_ps > 0:
        qcrit_error = 0.0
    else:
        found = find_qcrit(objective(bench, state, output, level))
        qcrit_error = abs(found.qcrit_fc - qcrit) / qcrit * 100

    table = list(zip(model["charges_fc"], model["widths_ps"]))
    table_ratios, fit_ratios = [], []
    for index in intervals(model):
        charge = between(table[index][0], table[index + 1][0], SHARE)
        measured = strike(charge).width_ps
        table_ratios.append(error_ratio(interpolate(table, charge), measured))
        modelled = fit_width(model, charge)
        if modelled is not None:
            fit_ratios.append(error_ratio(modelled, measured))
    row = {"cell": bench.cell.name, "output": output, "when": model["when"], "qcrit_error_pct": qcrit_error,
           "table_error_ratio": max(table_ratios), "fit_error_ratio": max(fit_ratios) if fit_ratios else None}
    if model.get("propagation") is not None:
        row["propagation"] = judge_propagation(bench, state, model, strike, struck)
    return row


def _second_width(bench, glitch):
    if glitch.second_width_ps is None:
        raise RunError(f"{bench.cell.name}: a strike at {glitch.charge_fc:g} fC gave no receiver output, so the bench has no receiver")
    return glitch.second_width_ps


def judge_propagation(bench, state, model, strike, struck):
    """The glitch_propagation group of a state against the receiver output of the state's fresh strikes.

    Adds the strikes at 0.99 and 1.01 of Qcrit2 and one a third of the way along the interval of
    greatest rise below the fit's start. A filtered state is struck once, at the charge it is
    filtered up to. The table ratio is taken at every fresh charge inside the second table, and
    the fit ratio where the second fit covers it.
    """
    second = model["propagation"]
    output, level = model["output"], model["level"]
    where = f"{bench.cell.name} {output} {model['when']}"

    def search():
        found = find_qcrit(second_objective(bench, state, output, level), top_fc=TOP_FC)
        if found.qcrit_fc is None:
            raise RunError(f"{where}: a fresh Qcrit2 search finds the receiver filtering up to {found.filtered_fc:g} fC, where the "
                           f"library's {liberty.PROPAGATION} group has a critical charge of {second['qcrit_fc']:g} fC")
        return found.qcrit_fc

    filtered = second["filtered_fc"]
    if filtered is not None:
        qcrit_error = 0.0 if _second_width(bench, strike(filtered)) == 0 else abs(filtered - search()) / filtered * 100
        return {"qcrit_error_pct": qcrit_error, "table_error_ratio": None, "fit_error_ratio": None, "filtered_fc": filtered}

    qcrit = second["qcrit_fc"]
    below = _second_width(bench, strike((1 - QCRIT_MARGIN) * qcrit))
    above = _second_width(bench, strike((1 + QCRIT_MARGIN) * qcrit))
    qcrit_error = 0.0 if below == 0 and above > 0 else abs(search() - qcrit) / qcrit * 100

    charges = second["charges_fc"]
    index = rise_interval(second)
    if index is not None:
        strike(between(charges[index], charges[index + 1], SHARE))
    table = list(zip(charges, second["widths_ps"]))
    table_ratios, fit_ratios = [], []
    for charge, glitch in sorted(struck.items()):
        if not charges[0] <= charge <= charges[-1]:
            continue
        measured = _second_width(bench, glitch)
        table_ratios.append(error_ratio(interpolate(table, charge), measured))
        modelled = fit_width(second, charge)
        if modelled is not None:
            fit_ratios.append(error_ratio(modelled, measured))
    return {"qcrit_error_pct": qcrit_error, "table_error_ratio": max(table_ratios) if table_ratios else None,
            "fit_error_ratio": max(fit_ratios) if fit_ratios else None, "filtered_fc": None}


def bench_setup(library, kit, cell, models, project):
    """The strike setup of a cell's models: the receiver they name behind its outputs, or today's load capacitor where they name none.

    The receiver must be the kit's, and the models of a cell must name one load.
    """
    load = models[0]["load"]
    for model in models:
        if model["load"] != load:
            raise UsageError(f"{library}: cell {cell} names two loads, {liberty.describe_load(load)} in {models[0]['output']} "
                             f"{models[0]['when']} and {liberty.describe_load(model['load'])} in {model['output']} {model['when']}")
    if load is None:
        return DEFAULT_SETUP
    if load["receiver"] != kit.receiver:
        raise UsageError(f"{library}: cell {cell} names receiver {load['receiver']}, not {kit.name}'s receiver "
                         f"{kit.receiver or '(none)'}")
    netlist = kit.netlist(load["receiver"], project)
    return Setup(load_ff=load["net_capacitance_ff"], receiver=Receiver(load["receiver"], str(netlist), load_ff=load["receiver_load_ff"]))


def _worker(arguments):
    kit_name, corner, header, netlist, folder, work, setups = arguments
    kit = kits.kit(kit_name)
    rows = []
    by_cell = {}
    for cell_name, model in work:
        by_cell.setdefault(cell_name, []).append(model)
    for cell_name, models in by_cell.items():
        cell = cells.load(kit, cell_name, netlist)
        with Bench(cell, corner, kit, Path(folder) / cell_name, header, netlist, setups[cell_name]) as bench:
            rows += [judge_state(bench, model, cell.inputs) for model in models]
    return rows


def play(library, corner, header, netlist, folder, kit=kits.HD, project=".", workers=WORKERS):
    """Judge every glitch model in library; returns the per-state rows and the worst figures.

    A cell whose groups name a receiver is struck with that receiver, whose netlist is the one
    extracted under project.
    """
    models = liberty.read_glitch(library)
    if not models:
        raise UsageError(f"{library} holds no cell with a glitch model")
    if not any(model["tau_ps"] is not None for found in models.values() for model in found):
        raise UsageError(f"{library} holds no Eq. 17 fit")
    seconds = [model["propagation"] for found in models.values() for model in found if model["propagation"] is not None]
    if seconds and not any(second["tau_ps"] is not None for second in seconds):
        raise UsageError(f"{library} holds no Eq. 17 fit in a {liberty.PROPAGATION} group")
    setups = {cell: bench_setup(library, kit, cell, found, project) for cell, found in models.items()}
    work = [(cell, model) for cell in sorted(models) for model in models[cell]]
    parts = [work[index::workers] for index in range(workers) if work[index::workers]]
    with ProcessPoolExecutor(max_workers=len(parts)) as pool:
        found = list(pool.map(_worker, [(kit.name, corner, header, netlist, Path(folder) / f"worker{index}", part, setups)
                                        for index, part in enumerate(parts)]))
    rows = [row for part in found for row in part]
    return rows, worst(rows)


def _worst(parts, table_missing, fit_missing):
    tables = [part["table_error_ratio"] for part in parts if part["table_error_ratio"] is not None]
    if not tables:
        raise RunError(table_missing)
    fits = [part["fit_error_ratio"] for part in parts if part["fit_error_ratio"] is not None]
    if not fits:
        raise RunError(fit_missing)
    return {"table_error_ratio": max(tables), "fit_error_ratio": max(fits),
            "qcrit_error_pct": max(part["qcrit_error_pct"] for part in parts)}


def worst(rows):
    """The three figures, each the worst over the states played back.

    Where states have a propagation group, each group's three come first, named generation_ and
    propagation_, and the three of today's names are the worst over both groups.
    """
    if not rows:
        raise RunError("no state was played back")
    generation = _worst(rows, "no fresh strike landed inside a table", "no fresh strike landed above an inflexion with a fit")
    seconds = [row["propagation"] for row in rows if row.get("propagation") is not None]
    if not seconds:
        return generation
    propagation = _worst(seconds, f"no fresh strike landed inside the table of a {liberty.PROPAGATION} group",
                         f"no fresh strike landed above the fit's start of a {liberty.PROPAGATION} group with a fit")
    return {**{f"generation_{name}": value for name, value in generation.items()},
            **{f"propagation_{name}": value for name, value in propagation.items()},
            **{name: max(generation[name], propagation[name]) for name in generation}}


def _ratio(value):
    return "-" if value is None else f"{value:.4f}"


def describe(row):
    """The printed line of a state played back. A state with a receiver adds its propagation group's figures."""
    line = (f"* {row['cell']} {row['output']} {row['when']}: table {row['table_error_ratio']:.4f} fit {_ratio(row['fit_error_ratio'])} "
            f"qcrit {row['qcrit_error_pct']:.4f} %")
    second = row.get("propagation")
    if second is None:
        return line
    if second["filtered_fc"] is not None:
        return line + f", propagation filtered up to {second['filtered_fc']:g} fC qcrit {second['qcrit_error_pct']:.4f} %"
    return line + (f", propagation table {_ratio(second['table_error_ratio'])} fit {_ratio(second['fit_error_ratio'])} "
                   f"qcrit {second['qcrit_error_pct']:.4f} %")
