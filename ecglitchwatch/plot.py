"""Charge-versus-width plots of each output-state on a log charge axis, as the paper's Fig. 1, written as PNG."""

import math
import re
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter

from . import solver
from .fit import Eq17
from .sweep import interpolate

DENSE_POINTS = 60


def file_name(output, when):
    return f"{output}-{re.sub('&', '_', when.replace('!', 'n'))}.png"


def curves(result, state):
    """The curves of one state: transistor-level points, table, Eq. 17 fit and node model, each as (charges, widths)."""
    measured = sorted([(row[0], row[1]) for row in state["table"]] + [(row[0], row[1]) for row in state["held_out"]])
    table = [(row[0], row[1]) for row in state["table"]]
    low, high = table[0][0], table[-1][0]
    dense = list(np.exp(np.linspace(math.log(low), math.log(high), DENSE_POINTS)))
    found = {
        "transistor level": ([charge for charge, _ in measured], [width for _, width in measured]),
        "table": (dense, [interpolate(table, charge) for charge in dense]),
    }
    pieces = state.get("segments") or []
    if state["fit"] is not None and len(pieces) > 1:
        charges, widths = [], []
        for segment in pieces:
            inside = [charge for charge in dense if segment["lower_fc"] <= charge <= segment["upper_fc"]]
            charges += inside
            widths += [segment["tau_ps"] * math.log(charge / segment["k_fc"]) for charge in inside]
        found["Eq. 17 fit"] = (charges, widths)
    elif state["fit"] is not None:
        fit = Eq17(state["fit"]["k_fc"], state["fit"]["tau_ps"], state["fit"]["fit_error_pct"], state["fit"]["points"])
        above = [charge for charge in dense if charge >= state["q_inflexion_fc"]]
        found["Eq. 17 fit"] = (above, [fit.width(charge) for charge in above])
    if "node" not in state:
        raise ValueError(f"{result['cell']} {result['corner']} {state['output']} {state['when']}: the result has no node model")
    node = solver.node_from({**state["node"], "r_diode_ohm": state.get("r_diode_ohm"), "u_v": state.get("u_v")}, result["vdd"], state["level"])
    found["node model"] = (dense, [width for width, _ in solver.glitches(node, dense)])
    return found


def plot_state(result, state, path):
    figure = Figure(figsize=(6.4, 4.4))
    axes = figure.subplots()
    styles = {"transistor level": {"linestyle": "none", "marker": "o", "markersize": 3},
              "table": {"linewidth": 1.2}, "Eq. 17 fit": {"linestyle": "--"}, "node model": {"linestyle": ":"}}
    for label, (charges, widths) in curves(result, state).items():
        axes.plot(charges, widths, label=label, **styles[label])
    axes.set_xscale("log")
    # octaves of the charge grid as ticks
    low, high = axes.get_xlim()
    ticks = [2.0 ** n for n in range(math.ceil(math.log2(low)), math.floor(math.log2(high)) + 1)]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("collected charge (fC)")
    axes.set_ylabel("glitch width at Vdd/2 (ps)")
    axes.set_title(f"{result['cell'].split('__')[-1]} {result['corner']} {state['output']} {state['when']} ({state['level']})", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    return path


def plot_results(results, folder):
    """One PNG per output-state under folder/CELL/CORNER/."""
    written = []
    for result in results:
        for state in result["states"]:
            written.append(plot_state(result, state, Path(folder) / result["cell"] / result["corner"] / file_name(state["output"], state["when"])))
    return written
