"""Per-cell baseline files: writing them from results and reading them back strictly."""

import math
import re
from pathlib import Path

from . import __version__
from .errors import UsageError

NOT_BUILT = "not_built"
ABSENT = "-"

STATE_COLUMNS = ("corner", "output", "state", "level", "qcrit_fC", "q_inflexion_fC", "k_fC", "tau_fit_ps", "fit_error_pct",
                 "r_kohm", "c_fF", "r_diode_kohm", "u_V", "t_max_ps", "q_min_fC", "fit")
CURVE_COLUMNS = ("corner", "output", "state", "charge_fC", "width_ps", "held_out")

# node-model columns wait for the extraction of r and c
NODE_COLUMNS = ("r_kohm", "c_fF", "t_max_ps", "q_min_fC")


def _number(value, decimals):
    if value is None:
        return ABSENT
    return f"{value:.{decimals}f}"


def _scientific(value):
    return ABSENT if value is None else f"{value:.6e}"


def fit_status(state):
    if state["fit"] is None:
        return "none"
    return "missed" if state["fit_error_ratio"] is not None and state["fit_error_ratio"] > 1 else "fitted"


def render(cell, results, commit="unknown"):
    """Text of one cell's baseline over the given corner results, corners in kit order."""
    if not results:
        raise UsageError(f"no results for {cell}")
    run = results[0]["run"]
    lines = [
        f"# ecglitchwatch baseline of {cell}, written by ecglitchwatch characterise {__version__} at commit {commit}",
        f"# ngspice: {run['ngspice']}",
        "# netlist: build/extracted, C-extracted kit layout (signoff extract, parasitics c)",
        f"# load_fF: {run['load_ff']:g}  tau_alpha_ps: {run['tau_alpha_ps']:g}  tau_beta_ps: {run['tau_beta_ps']:g}  step_ps: {run['step_ps']:g}",
        f"# options: {run['options']}",
        f"# corners: {' '.join(result['corner'] for result in results)}",
        f"# {' '.join(NODE_COLUMNS)}: {NOT_BUILT} until the node model is extracted",
        "",
        "[states]",
        " ".join(STATE_COLUMNS),
    ]
    for result in results:
        for state in result["states"]:
            fit = state["fit"] or {}
            row = [result["corner"], state["output"], state["when"], state["level"], _number(state["qcrit_fc"], 4),
                   _number(state["q_inflexion_fc"], 4), _scientific(fit.get("k_fc")), _number(fit.get("tau_ps"), 4),
                   _number(fit.get("fit_error_pct"), 3), NOT_BUILT, NOT_BUILT, _number(state["r_diode_ohm"] / 1000, 6),
                   _number(state["u_v"], 4), NOT_BUILT, NOT_BUILT, fit_status(state)]
            lines.append(" ".join(row))
    lines += ["", "[curves]", " ".join(CURVE_COLUMNS)]
    for result in results:
        for state in result["states"]:
            points = [(charge, width, 0) for charge, width, _ in state["table"]]
            points += [(row[0], row[1], 1) for row in state["held_out"]]
            for charge, width, held in sorted(points):
                lines.append(f"{result['corner']} {state['output']} {state['when']} {charge:.4f} {width:.3f} {held}")
    return "\n".join(lines) + "\n"


def _value(text, path, number, column):
    if text in (ABSENT, NOT_BUILT):
        return None
    try:
        value = float(text)
    except ValueError:
        raise UsageError(f"{path}:{number}: column {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise UsageError(f"{path}:{number}: column {column} is {text}")
    return value


def parse(path):
    """Rows of a baseline: {'states': {(corner, output, state): dict}, 'curves': {(corner, output, state): [(charge, width, held)]}}.

    A missing file, an unknown section, a short or long row, a garbled number or a repeated row
    is an error that names the file and line.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise UsageError(f"missing baseline {path}: {error.strerror}") from None
    states, curves = {}, {}
    section, header = None, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if re.fullmatch(r"\[\w+\]", line.strip()):
            section = line.strip()[1:-1]
            if section not in ("states", "curves"):
                raise UsageError(f"{path}:{number}: unknown section [{section}]")
            header = None
            continue
        words = line.split()
        if section is None:
            raise UsageError(f"{path}:{number}: line before any section")
        expected = STATE_COLUMNS if section == "states" else CURVE_COLUMNS
        if header is None:
            if tuple(words) != expected:
                raise UsageError(f"{path}:{number}: [{section}] header must be: {' '.join(expected)}")
            header = words
            continue
        if len(words) != len(expected):
            raise UsageError(f"{path}:{number}: {len(words)} columns where [{section}] has {len(expected)}")
        key = tuple(words[:3])
        if section == "states":
            if key in states:
                raise UsageError(f"{path}:{number}: state {' '.join(key)} given twice")
            if words[3] not in ("high", "low"):
                raise UsageError(f"{path}:{number}: level must be high or low, not {words[3]!r}")
            if words[-1] not in ("fitted", "missed", "none"):
                raise UsageError(f"{path}:{number}: fit must be fitted, missed or none, not {words[-1]!r}")
            row = {"level": words[3], "fit": words[-1]}
            for column, word in zip(STATE_COLUMNS[4:-1], words[4:-1]):
                row[column] = _value(word, path, number, column)
            if row["qcrit_fC"] is None:
                raise UsageError(f"{path}:{number}: qcrit_fC is missing")
            states[key] = row
        else:
            charge = _value(words[3], path, number, "charge_fC")
            width = _value(words[4], path, number, "width_ps")
            if charge is None or width is None or words[5] not in ("0", "1"):
                raise UsageError(f"{path}:{number}: garbled curve row")
            points = curves.setdefault(key, [])
            if points and charge <= points[-1][0]:
                raise UsageError(f"{path}:{number}: charges of {' '.join(key)} must rise")
            points.append((charge, width, words[5] == "1"))
    if section is None or not states:
        raise UsageError(f"{path}: no [states] rows")
    missing = set(states) ^ set(curves)
    if missing:
        raise UsageError(f"{path}: states and curves differ for {sorted(missing)[0]}")
    return {"states": states, "curves": curves}


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
