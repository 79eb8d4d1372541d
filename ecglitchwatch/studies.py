"""The tau-beta and Table 1 studies, each characterising cells at tt for the study alone.

Both run the method of every characterisation (the Qcrit search, the charge table with its
held-out points, the inflexion and the Eq. 17 fit) and change only the strike bench's setup.
The tau-beta study runs the CI sample at three values of tau_beta. The Table 1 study runs the
paper's inverters, nand and nor loaded by real copies of themselves, again with a capacitor in
place of the gates, and draws the paper's Fig. 8. Nothing of theirs is written to the Liberty or
the baselines.
"""

import json
import math
import os
import re
import resource
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

from . import TAU_ALPHA_PS, TAU_BETA_PS, baseline, cells, characterise, conditions, files, strike, timing
from . import fit as fitting
from .bounds import read_bounds
from .errors import BenchError, RunError, UsageError
from .strike import DEFAULT_OPTIONS, DEFAULT_SETUP, Setup
from .sweep import WIDTH_FLOOR_PS, WIDTH_SHARE, interpolate

CORNER = "tt"
TAU_BETAS_PS = (0.5, 1.0, 2.0)
TAU_DOCUMENT = "doc/studies/tau_beta.md"
TABLE_DOCUMENT = "doc/studies/table_1.md"
FIGURE = "fig8_charge_over_size.png"
RESULTS = "results.json"
LOAD_PIN = "A"
GATE_LOAD_FF = 1.0
GATES = "gates"
CAPACITOR = "capacitor"
HD = "sky130_fd_sc_hd__"


@dataclass(frozen=True)
class PaperRow:
    """A row of the paper's Table 1 as printed (PTM models, tau_alpha 5 ps)."""

    cell: str
    size: int
    fanout: int
    tau_ps: float
    tau_error_pct: float
    error_pct: float


PAPER = (
    PaperRow("inv", 1, 2, 5.13, 2.6, 2.4),
    PaperRow("inv", 1, 4, 5.14, 2.8, 2.4),
    PaperRow("inv", 1, 8, 5.16, 3.2, 2.5),
    PaperRow("inv", 2, 2, 5.15, 3.0, 2.5),
    PaperRow("inv", 3, 2, 5.16, 3.2, 2.5),
    PaperRow("nand", 1, 2, 5.16, 3.2, 2.5),
    PaperRow("nor", 1, 2, 5.19, 4.8, 2.6),
)


@dataclass(frozen=True)
class Row:
    """One load case of the Table 1 study; paper is the row it stands beside, None for Fig. 8 alone."""

    cell: str
    fanout: int
    paper: PaperRow | None

    @property
    def label(self):
        return f"{short(self.cell)} FO{self.fanout}"


ROWS = (
    Row(HD + "inv_1", 2, PAPER[0]),
    Row(HD + "inv_1", 4, PAPER[1]),
    Row(HD + "inv_1", 8, PAPER[2]),
    Row(HD + "inv_2", 2, PAPER[3]),
    Row(HD + "inv_4", 2, PAPER[4]),
    Row(HD + "nand2_1", 2, PAPER[5]),
    Row(HD + "nor2_1", 2, PAPER[6]),
    Row(HD + "inv_8", 2, None),
)
FIGURE_CELLS = tuple(HD + name for name in ("inv_1", "inv_2", "inv_4", "inv_8"))


def short(cell):
    return cell.removeprefix(HD)


def drive(cell):
    """The drive strength in the cell's name (inv_4 is 4), the paper's gate size."""
    suffix = cell.rsplit("_", 1)[-1]
    if not suffix.isdigit() or int(suffix) < 1:
        raise UsageError(f"{cell} has no drive strength in its name")
    return int(suffix)


# figures of one output-state

def curve_figures(points, tau_alpha_ps=TAU_ALPHA_PS):
    """tau_fit, tau error and fit error of Eq. 17 fitted to (charge fC, width ps) points, as Table 1 defines them."""
    fit, reason = fitting.fit_eq17(points)
    if fit is None:
        raise ValueError(reason)
    return {"tau_fit_ps": fit.tau_ps, "tau_error_pct": fitting.tau_error_pct(fit.tau_ps, tau_alpha_ps), "fit_error_pct": fit.fit_error_pct}


def figures(state, tau_alpha_ps=TAU_ALPHA_PS):
    """Qcrit, the inflexion, tau_fit, tau error, fit error and the held-out ratio of one characterised output-state."""
    fit = state["fit"]
    return {
        "output": state["output"], "when": state["when"], "level": state["level"],
        "qcrit_fc": state["qcrit_fc"], "inflexion_fc": state["q_inflexion_fc"],
        "tau_fit_ps": None if fit is None else fit["tau_ps"],
        "tau_error_pct": None if fit is None else fitting.tau_error_pct(fit["tau_ps"], tau_alpha_ps),
        "fit_error_pct": None if fit is None else fit["fit_error_pct"],
        "held_out_ratio": state["fit_error_ratio"], "residual_ratio": state["fit_residual_ratio"],
        "kept": fitting.kept(state), "note": state["fit_note"],
    }


def side_levels(head, pin=LOAD_PIN):
    """((input, level), ...) of every other input at its non-controlling level, from a pins job's truth table.

    That is the one side state in which toggling pin moves an output (nand2_1's B high, nor2_1's
    B low). A cell with no such state, or with more than one, has no non-controlling level.
    """
    found = []
    for levels in head["truth"].values():
        for side, _ in timing.side_states(head["inputs"], levels, pin):
            if tuple(side.items()) not in found:
                found.append(tuple(side.items()))
    if len(found) != 1:
        raise UsageError(f"{head['cell']}: pin {pin} moves an output in {len(found)} side states, so its other inputs have no "
                         "single non-controlling level")
    return found[0]


def gate_setup(kit, project, cell, fanout, head):
    """The strike setup of fan-out N as the paper loads it: N copies of the cell and no load capacitor on the struck net."""
    load = strike.Fanout(cell, str(kit.netlist(cell, project)), fanout, LOAD_PIN, side_levels(head), GATE_LOAD_FF)
    return Setup(load_ff=0.0, fanout=load)


def fanout_load_ff(fanout, pin_ff):
    """The load of fan-out N: N times the input capacitance of the same cell."""
    if isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 1:
        raise UsageError(f"a fan-out must be a whole number of at least 1, not {fanout!r}")
    if isinstance(pin_ff, bool) or not isinstance(pin_ff, (int, float)) or not math.isfinite(pin_ff) or pin_ff <= 0:
        raise UsageError(f"an input capacitance must be a positive number of fF, not {pin_ff!r}")
    return fanout * pin_ff


def input_capacitance_ff(head, pin=LOAD_PIN):
    """The mean of the rise and fall capacitance of one input from a pins job, as the Liberty's capacitance."""
    found = head.get("pins", {}).get(pin)
    if not found:
        raise RunError(f"{head.get('cell')} has no measured capacitance of pin {pin}")
    return (found["rise_ff"] + found["fall_ff"]) / 2


def tau_betas(values):
    """The study's tau_beta values in ps, sorted; each must make a valid setup, and the committed one must be among them."""
    found = sorted({float(value) for value in values})
    for value in found:
        Setup(tau_beta_ps=value)
    if TAU_BETA_PS not in found:
        raise UsageError(f"the tau-beta study needs the committed tau_beta of {TAU_BETA_PS:g} ps among its values, "
                         "to give the shifts against it")
    if len(found) < 2:
        raise UsageError("the tau-beta study needs at least two values of tau_beta")
    return found


# the runs

@dataclass(frozen=True)
class Variant:
    """One cell under one strike setup."""

    label: str
    cell: str
    setup: Setup


def _children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_calls(calls, workers, progress):
    """{key: result} of every (key, function, arguments) call, one worker process each; any failure fails the study.

    Each result carries counters with its job_seconds, which its progress line gives.
    """
    results, failures = {}, []
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(calls)))) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in calls}
        for done, future in enumerate(as_completed(futures), 1):
            key = futures[future]
            try:
                results[key] = future.result()
            except Exception as error:  # a crash fails its job like a failed run
                failures.append(f"{' '.join(map(str, key))}: {error if isinstance(error, BenchError) else repr(error)}")
                progress(f"[{done}/{len(calls)}] FAILED: {failures[-1]}")
                continue
            progress(f"[{done}/{len(calls)}] {' '.join(map(str, key))}: {results[key]['counters']['job_seconds']:.0f} s")
    if failures:
        raise RunError("the study failed: " + "; ".join(failures))
    return results


def study_cells(kit, project, names):
    """{cell: Cell} from the extracted netlists, every one checked before any run."""
    found = {}
    for name in dict.fromkeys(names):
        kit.check_known(name)
        found[name] = cells.load(kit, name, kit.netlist(name, project))
    return found


def pins(kit, project, folder, names, workers, progress):
    """The pins job of each cell at tt with the default setup: truth table and input capacitance."""
    calls = [((name, "pins"), characterise.pins_job, (kit.name, name, CORNER, str(project), Path(folder) / "runs" / short(name) / "pins",
                                                      DEFAULT_OPTIONS, DEFAULT_SETUP)) for name in names]
    return {key[0]: head for key, head in run_calls(calls, workers, progress).items()}


def characterise_variants(kit, project, folder, variants, heads, found, workers, progress):
    """Every output-state of every variant, assembled per variant as a characterisation result."""
    calls = []
    for variant in variants:
        cell = found[variant.cell]
        devices = cells.device_count(kit.netlist(variant.cell, project), variant.cell)
        for index in range(len(cell.states())):
            for output in cell.outputs:
                run = Path(folder) / "runs" / variant.label.replace(" ", "_") / f"{output}-{index}"
                calls.append((devices, ((variant.label, output, index), characterise.state_job,
                                        (kit.name, variant.cell, CORNER, output, index, str(project), run, DEFAULT_OPTIONS, variant.setup))))
    calls.sort(key=lambda call: -call[0])
    rows = run_calls([call for _, call in calls], workers, progress)
    assembled = {}
    for variant in variants:
        mine = [row for (label, *_), row in rows.items() if label == variant.label]
        result = characterise.assemble(heads[variant.cell], mine)
        # the pins job ran with the default setup, and the variant's own is recorded in its place
        setup = conditions.setup_conditions(variant.setup)
        result["run"] = {**result["run"], "load_ff": variant.setup.load_ff, "tau_alpha_ps": variant.setup.tau_alpha_ps,
                         "tau_beta_ps": variant.setup.tau_beta_ps,
                         "fanout": None if variant.setup.fanout is None else variant.setup.fanout.describe()}
        result["conditions"] = _with_setup(result["conditions"], setup)
        assembled[variant.label] = result
    return assembled


def _with_setup(found, setup):
    """found, a list of [name, value], with the setup's conditions in place of those of the default setup."""
    names = [name for name, _ in conditions.setup_conditions(DEFAULT_SETUP)]
    held = [index for index, (name, _) in enumerate(found) if name == names[0]]
    if len(held) != 1:
        raise RunError(f"the pins job's conditions hold {names[0]} {len(held)} times, not once")
    at = held[0]
    kept = [[name, value] for name, value in found if name not in names]
    return kept[:at] + [[name, value] for name, value in setup] + kept[at:]


def record(project, name, workers, started, cpu_before, results):
    return {"study": name, "commit": characterise.commit(project), "ngspice": characterise.ngspice_version(),
            "workers": workers, "wall_seconds": time.perf_counter() - started, "cpu_seconds": _children_cpu() - cpu_before,
            "strikes": sum(result["counters"]["strikes"] for result in results)}


def save(folder, data):
    files.write(Path(folder) / RESULTS, json.dumps(data, indent=1) + "\n")


def load(folder):
    path = Path(folder) / RESULTS
    try:
        return json.loads(path.read_text())
    except OSError:
        raise UsageError(f"missing study results {path} (run the study without --reuse first)") from None
    except ValueError as error:
        raise UsageError(f"{path}: {error}") from None


def _progress(progress):
    return progress or (lambda line: print(line, file=sys.stderr, flush=True))


def run_tau_beta(kit, project, folder, values=TAU_BETAS_PS, workers=None, progress=None):
    """The CI sample at tt with each tau_beta; returns the data that the report is written from."""
    progress = _progress(progress)
    values = tau_betas(values)
    found = study_cells(kit, project, kit.sample)
    workers = workers or len(os.sched_getaffinity(0))
    started, cpu = time.perf_counter(), _children_cpu()
    heads = pins(kit, project, folder, list(found), workers, progress)
    variants = [Variant(f"{short(cell)} tau_beta {value:g}", cell, Setup(tau_beta_ps=value)) for cell in found for value in values]
    results = characterise_variants(kit, project, folder, variants, heads, found, workers, progress)
    data = {"record": record(project, "tau-beta", workers, started, cpu, list(results.values())),
            "variants": [{"label": variant.label, "cell": variant.cell, "setup": asdict(variant.setup), "result": results[variant.label]}
                         for variant in variants]}
    save(folder, data)
    return data


def run_table_one(kit, project, folder, workers=None, progress=None):
    """The rows of Table 1 and the inverters of Fig. 8 at tt, each loaded by N real copies of its cell.

    The rows of Table 1 also run with a capacitor of N times their own input capacitance in place
    of the gates, the load that the study used before, to show what the load does.
    """
    progress = _progress(progress)
    found = study_cells(kit, project, [row.cell for row in ROWS])
    workers = workers or len(os.sched_getaffinity(0))
    started, cpu = time.perf_counter(), _children_cpu()
    heads = pins(kit, project, folder, list(found), workers, progress)
    capacitance = {cell: input_capacitance_ff(head) for cell, head in heads.items()}
    chosen = []
    for row in ROWS:
        chosen.append((row, GATES, Variant(row.label, row.cell, gate_setup(kit, project, row.cell, row.fanout, heads[row.cell]))))
        if row.paper is not None:
            chosen.append((row, CAPACITOR, Variant(f"{row.label} {CAPACITOR}", row.cell,
                                                   Setup(load_ff=fanout_load_ff(row.fanout, capacitance[row.cell])))))
    results = characterise_variants(kit, project, folder, [variant for *_, variant in chosen], heads, found, workers, progress)
    data = {"record": record(project, "table-1", workers, started, cpu, list(results.values())),
            "pins": {cell: heads[cell]["pins"] for cell in found},
            "variants": [{"label": variant.label, "cell": row.cell, "fanout": row.fanout, "load": load, "setup": asdict(variant.setup),
                          "result": results[variant.label]} for row, load, variant in chosen]}
    save(folder, data)
    return data


# the tau-beta report

def _f(value, spec):
    return "-" if value is None else format(value, spec)


def run_line(data):
    entry = data["record"]
    return (f"`ecglitchwatch study {entry['study']}` at commit {entry['commit']} with {entry['ngspice']}, {entry['strikes']} strike runs "
            f"on {entry['workers']} workers, {entry['wall_seconds'] / 60:.1f} min, {entry['cpu_seconds']:.0f} s of CPU time "
            "(the workers and their ngspice processes)")


def tau_rows(data):
    """[(cell, output, when, level, {tau_beta: figures})] in the order of the committed tau_beta's result."""
    by_cell = {}
    for variant in data["variants"]:
        by_cell.setdefault(variant["cell"], {})[variant["setup"]["tau_beta_ps"]] = {
            (state["output"], state["when"]): figures(state, variant["setup"]["tau_alpha_ps"]) for state in variant["result"]["states"]}
    rows = []
    for cell, by_tau in by_cell.items():
        if TAU_BETA_PS not in by_tau:
            raise UsageError(f"the tau-beta study has no run of {cell} at the committed tau_beta of {TAU_BETA_PS:g} ps")
        for key, reference in by_tau[TAU_BETA_PS].items():
            if any(key not in states for states in by_tau.values()):
                raise UsageError(f"{cell} {' '.join(key)} is missing at some tau_beta")
            if any(states[key]["level"] != reference["level"] for states in by_tau.values()):
                raise RunError(f"{cell} {' '.join(key)} is held at another level at some tau_beta")
            rows.append((cell, key[0], key[1], reference["level"], {value: states[key] for value, states in sorted(by_tau.items())}))
    return rows


def per_ps(by_tau, name):
    """The figure's change per picosecond of tau_beta between the least and the greatest tau_beta, or None."""
    low, high = min(by_tau), max(by_tau)
    if by_tau[low][name] is None or by_tau[high][name] is None:
        return None
    return (by_tau[high][name] - by_tau[low][name]) / (high - low)


def table_rows(text, corner=CORNER):
    """The rows of a baseline's [states] and [curves] sections at corner, in file order."""
    found, section = [], None
    for line in text.splitlines():
        if line.startswith("["):
            section = line.strip()
        elif section in ("[states]", "[curves]") and line.startswith(f"{corner} "):
            found.append(line)
    return found


def baseline_check(data, project):
    """(equal rows, compared rows, first differing pair or None, commits): the committed tau_beta's tt rows against the committed
    baselines, and the commits that their headers name."""
    equal, compared, first, commits = 0, 0, None, []
    for variant in data["variants"]:
        if variant["setup"]["tau_beta_ps"] != TAU_BETA_PS:
            continue
        path = Path(project) / "baselines" / "hd" / f"{variant['cell']}.txt"
        if not path.exists():
            raise UsageError(f"missing baseline {path}")
        text = path.read_text()
        named = re.search(r"at commit (\S+)", text.splitlines()[0] if text else "")
        commits.append(named[1] if named else "unknown")
        committed = table_rows(text)
        ours = table_rows(baseline.render(variant["cell"], [variant["result"]]))
        for index in range(max(len(committed), len(ours))):
            old = committed[index] if index < len(committed) else None
            new = ours[index] if index < len(ours) else None
            compared += 1
            if old == new:
                equal += 1
            elif first is None:
                first = (old, new)
    return equal, compared, first, sorted(set(commits))


def _span(values, spec, unit=""):
    values = [value for value in values if value is not None]
    if not values:
        return "none"
    low, high = min(values), max(values)
    return f"{format(low, spec)}{unit}" if format(low, spec) == format(high, spec) else f"{format(low, spec)} to {format(high, spec)}{unit}"


def _head(columns):
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]


def tau_beta_document(data, project, bound_fc):
    rows = tau_rows(data)
    values = sorted({value for *_, by_tau in rows for value in by_tau})
    others = [value for value in values if value != TAU_BETA_PS]
    lines = [
        "<!-- generated by ecglitchwatch study tau-beta from its run; edit the generator, not this file -->",
        "",
        "# Study: tau_beta",
        "",
        f"The strike current of Eq. 1 rises with tau_beta and falls with tau_alpha. We strike with tau_alpha = {TAU_ALPHA_PS:g} ps, the "
        f"paper's value, and tau_beta = {TAU_BETA_PS:g} ps. This study characterises the CI sample at tt with tau_beta of "
        f"{', '.join(f'{value:g}' for value in values)} ps and the method otherwise unchanged, to show what tau_beta does to Qcrit, "
        "the inflexion and the Eq. 17 fit. The charge of a strike stays Ipeak (tau_alpha - tau_beta) at every tau_beta, so a "
        "longer tau_beta spreads the same charge over a slower rise.",
        "",
        "The strike-source check of every session takes the peak of the current from the taus in use. Eq. 1 peaks "
        + ", ".join(f"{Setup(tau_beta_ps=value).peak_ps():.2f} ps after td at {value:g} ps" for value in values) + ".",
        "",
        "## Qcrit and the inflexion",
        "",
        "Shifts are against tau_beta = 1 ps.",
        "",
        *_head(["Cell", "Output", "State", "Level"] + [f"Qcrit at {value:g} ps (fC)" for value in values]
               + [f"Qcrit shift at {value:g} ps (%)" for value in others] + [f"Inflexion at {value:g} ps (fC)" for value in values]),
    ]
    for cell, output, when, level, by_tau in rows:
        reference = by_tau[TAU_BETA_PS]
        lines.append("| " + " | ".join([short(cell), output, when, level]
                                       + [f"{by_tau[value]['qcrit_fc']:.4f}" for value in values]
                                       + [f"{100 * (by_tau[value]['qcrit_fc'] / reference['qcrit_fc'] - 1):+.2f}" for value in others]
                                       + [_f(by_tau[value]["inflexion_fc"], ".2f") for value in values]) + " |")
    lines += [
        "",
        "## The Eq. 17 fit",
        "",
        "tau_fit is the slope of Eq. 17 above the inflexion, and the fit error is the mean of abs(Q_fit - Q)/Q over its points, "
        "as in Table 1 of the paper. A fit marked with an asterisk misses the accuracy bound max(5%, 2 ps) at its held-out or "
        "its own points, so the Liberty would leave it out.",
        "",
        *_head(["Cell", "Output", "State"] + [f"tau_fit at {value:g} ps (ps)" for value in values]
               + [f"tau_fit shift at {value:g} ps (ps)" for value in others] + [f"Fit error at {value:g} ps (%)" for value in values]),
    ]
    for cell, output, when, level, by_tau in rows:
        reference = by_tau[TAU_BETA_PS]["tau_fit_ps"]

        def tau(entry):
            return "no fit" if entry["tau_fit_ps"] is None else f"{entry['tau_fit_ps']:.3f}" + ("" if entry["kept"] else "*")

        shifts = ["-" if by_tau[value]["tau_fit_ps"] is None or reference is None else f"{by_tau[value]['tau_fit_ps'] - reference:+.3f}"
                  for value in others]
        lines.append("| " + " | ".join([short(cell), output, when] + [tau(by_tau[value]) for value in values] + shifts
                                       + [_f(by_tau[value]["fit_error_pct"], ".2f") for value in values]) + " |")

    qcrit_pct = [100 * per_ps(by_tau, "qcrit_fc") / by_tau[TAU_BETA_PS]["qcrit_fc"] for *_, by_tau in rows]
    qcrit_fc = [per_ps(by_tau, "qcrit_fc") for *_, by_tau in rows]
    taus = [per_ps(by_tau, "tau_fit_ps") for *_, by_tau in rows]
    inflexions = [per_ps(by_tau, "inflexion_fc") for *_, by_tau in rows]
    largest = max(abs(by_tau[value]["qcrit_fc"] - by_tau[TAU_BETA_PS]["qcrit_fc"]) for *_, by_tau in rows for value in others)
    gaps = {value: [by_tau[value]["tau_fit_ps"] - TAU_ALPHA_PS for *_, by_tau in rows if by_tau[value]["tau_fit_ps"] is not None]
            for value in values}
    fitted = {value: sum(by_tau[value]["tau_fit_ps"] is not None for *_, by_tau in rows) for value in values}
    kept = {value: sum(by_tau[value]["kept"] for *_, by_tau in rows) for value in values}
    equal, compared, first, commits = baseline_check(data, project)
    lines += [
        "",
        "## Per picosecond of tau_beta",
        "",
        f"Each figure's change from {values[0]:g} to {values[-1]:g} ps, divided by {values[-1] - values[0]:g} ps, over the "
        f"{len(rows)} output-states.",
        "",
        "| Figure | Least | Median | Greatest |",
        "|---|---|---|---|",
    ]
    for name, found, spec in (("Qcrit (% of Qcrit at 1 ps, per ps)", qcrit_pct, "+.2f"), ("Qcrit (fC per ps)", qcrit_fc, "+.4f"),
                              ("Inflexion (fC per ps)", inflexions, "+.3f"), ("tau_fit (ps per ps)", taus, "+.3f")):
        present = [value for value in found if value is not None]
        lines.append(f"| {name} | {_f(min(present, default=None), spec)} | {_f(statistics.median(present) if present else None, spec)} "
                     f"| {_f(max(present, default=None), spec)} |")
    lines += [
        "",
        "| tau_beta (ps) | States with a fit | Fits that meet the bound | tau_fit - tau_alpha (ps) |",
        "|---|---|---|---|",
    ]
    for value in values:
        lines.append(f"| {value:g} | {fitted[value]} of {len(rows)} | {kept[value]} of {len(rows)} | {_span(gaps[value], '+.2f')} |")
    lines += [
        "",
        f"The run at {TAU_BETA_PS:g} ps is the committed method, so its tt rows of the states and curves should equal the committed "
        f"baselines, here those written at commit {', '.join(commits)}. {equal} of {compared} rows are equal to the last written digit"
        + ("." if first is None else f". The first that differs reads `{first[0]}` in the baseline and `{first[1]}` in this run."),
        "",
        "## Why 1 ps",
        "",
    ]
    lines += reason(qcrit_pct, qcrit_fc, largest, bound_fc, gaps, kept, len(rows))
    lines += ["", "## Run", "", f"{run_line(data)}.", ""]
    return "\n".join(lines)


def reason(qcrit_pct, qcrit_fc, largest_fc, bound_fc, gaps, kept, states):
    """The closing sentences of the tau-beta report, from its figures."""
    low = min(gaps)
    reference = statistics.median(gaps[TAU_BETA_PS]) if gaps[TAU_BETA_PS] else None
    shorter = statistics.median(gaps[low]) if gaps[low] else None
    setup = DEFAULT_SETUP
    # the time after td when e^(-t/tau_beta) falls to 1% of e^(-t/tau_alpha)
    fades = math.log(100) / (1 / setup.tau_beta_ps - 1 / setup.tau_alpha_ps)
    held = "so tau_beta is a condition that each baseline records and that a check must hold fixed" if largest_fc > bound_fc else \
        "so within the charge bound a check does not see tau_beta"
    sentences = [
        f"Qcrit moves by {_span(qcrit_pct, '+.2f', '%')} per picosecond of tau_beta ({_span(qcrit_fc, '+.3f', ' fC')}), and the "
        f"largest shift against {TAU_BETA_PS:g} ps is {largest_fc:.3f} fC, {largest_fc / bound_fc:.1f} times the charge bound of "
        f"{bound_fc:g} fC, {held}."]
    if reference is not None and shorter is not None and reference != 0:
        sentences.append(
            f"The median distance of tau_fit from tau_alpha is {reference:+.2f} ps at {TAU_BETA_PS:g} ps and {shorter:+.2f} ps at "
            f"{low:g} ps, so a tau_beta of {low:g} ps closes {100 * (reference - shorter) / reference:.0f}% of it.")
    counts = sorted(set(kept.values()))
    if len(counts) == 1:
        models = f"The fits that meet the accuracy bound are {counts[0]} of {states} at every tau_beta, so no other value gives more models"
    else:
        best = max(kept, key=lambda value: (kept[value], value == TAU_BETA_PS))
        models = (f"The fits that meet the accuracy bound are {', '.join(f'{kept[value]} at {value:g} ps' for value in sorted(kept))} "
                  f"of {states}, so {best:g} ps gives the most models")
    sentences.append(
        f"{models}, and we keep {TAU_BETA_PS:g} ps, the value of the committed baselines, which is "
        f"{setup.tau_alpha_ps / setup.tau_beta_ps:g} times shorter than tau_alpha as Eq. 6 assumes, whose term of Eq. 1 falls below "
        f"1% of the tau_alpha term {fades:.1f} ps after td, and whose current peak at {setup.peak_ps():.2f} ps the 0.1 ps step "
        "resolves.")
    return [" ".join(sentences)]


# the Table 1 report and Fig. 8

def _variants(data):
    return {variant["label"]: variant for variant in data["variants"]}


def level_figures(result):
    """{level: figures of the state of least Qcrit at that level} of a one-output cell's result, high before low."""
    found = {}
    for state in result["states"]:
        entry = figures(state)
        if entry["level"] not in found or entry["qcrit_fc"] < found[entry["level"]]["qcrit_fc"]:
            found[entry["level"]] = entry
    return {level: found[level] for level in ("high", "low") if level in found}


def fig8_curves(data, level):
    """{drive: [(charge / drive, width)]} of each inverter of Fig. 8, table and held-out points, at level."""
    found = {}
    variants = _variants(data)
    for cell in FIGURE_CELLS:
        label = Row(cell, 2, None).label
        if label not in variants:
            raise UsageError(f"the Table 1 study has no run of {label}")
        state = level_figures_state(variants[label]["result"], level)
        points = [(row[0], row[1]) for row in state["table"]] + [(row[0], row[1]) for row in state["held_out"]]
        found[drive(cell)] = sorted((charge / drive(cell), width) for charge, width in points)
    return found


def level_figures_state(result, level):
    states = [state for state in result["states"] if state["level"] == level]
    if not states:
        raise UsageError(f"{result['cell']} has no state held {level}")
    return min(states, key=lambda state: state["qcrit_fc"])


def fig8_spread(tables, low_fc=None, high_fc=None):
    """How far apart the curves of Fig. 8 lie: the worst width spread at equal charge over size, against max(5%, 2 ps).

    tables maps each size to its table [(charge / size, width)]. The spread is taken on the grid
    of 2^(n/4) fC inside the range common to every curve, and inside low_fc to high_fc where
    given, with the width of each curve interpolated as the Liberty's table is. Returns
    (worst ratio, charge over size, {size: width}, grid charges compared).
    """
    if len(tables) < 2:
        raise ValueError("the spread needs at least two curves")
    low = max([min(charge for charge, _ in table) for table in tables.values()] + ([low_fc] if low_fc is not None else []))
    high = min([max(charge for charge, _ in table) for table in tables.values()] + ([high_fc] if high_fc is not None else []))
    charges = [2.0 ** (n / 4) for n in range(math.ceil(4 * math.log2(low)), math.floor(4 * math.log2(high)) + 1)
               if low <= 2.0 ** (n / 4) <= high] if high >= low else []
    if not charges:
        raise ValueError("the curves share no grid charge")
    worst = None
    for charge in charges:
        widths = {size: interpolate(table, charge) for size, table in tables.items()}
        spread = max(widths.values()) - min(widths.values())
        ratio = spread / max(WIDTH_SHARE * min(widths.values()), WIDTH_FLOOR_PS)
        if worst is None or ratio > worst[0]:
            worst = (ratio, charge, widths)
    return (*worst, len(charges))


def fig8_rows(data):
    """[(level, sizes, region, spread)] of Fig. 8: every inverter and those from inv_2 up, below and above the inflexions.

    Below is the range up to the least inflexion over size of the curves compared, above is the
    range from the greatest.
    """
    rows = []
    for level in ("high", "low"):
        tables, inflexions = {}, {}
        for cell in FIGURE_CELLS:
            size = drive(cell)
            state = level_figures_state(_variants(data)[Row(cell, 2, None).label]["result"], level)
            tables[size] = sorted((row[0] / size, row[1]) for row in state["table"])
            if state["q_inflexion_fc"] is None:
                raise RunError(f"{short(cell)} held {level} has no inflexion, so Fig. 8 has no region above it")
            inflexions[size] = state["q_inflexion_fc"] / size
        for sizes in (sorted(tables), sorted(tables)[1:]):
            chosen = {size: tables[size] for size in sizes}
            rows.append((level, sizes, "below", fig8_spread(chosen, high_fc=min(inflexions[size] for size in sizes))))
            rows.append((level, sizes, "above", fig8_spread(chosen, low_fc=max(inflexions[size] for size in sizes))))
    return rows


def plot_fig8(data, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9.6, 4.2))
    for axes, level in zip(figure.subplots(1, 2, sharey=True), ("high", "low")):
        for size, points in fig8_curves(data, level).items():
            axes.plot([width for _, width in points], [charge for charge, _ in points], marker="o", markersize=2.5, linewidth=1,
                      label=f"inv_{size}")
        axes.set_yscale("log")
        axes.set_xlabel("glitch width at Vdd/2 (ps)")
        axes.set_title(f"output held {level} ({'NMOS' if level == 'high' else 'PMOS'} drain struck)", fontsize=10)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
    figure.axes[0].set_ylabel("collected charge / size (fC)")
    figure.suptitle("Fig. 8 repeated in sky130_fd_sc_hd at tt: inverters each driving two copies of themselves", fontsize=11)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    return path


def _paper(row):
    paper = row.paper
    return [f"{paper.cell} {paper.size} FO{paper.fanout}", f"{paper.tau_ps:.2f}", f"{paper.tau_error_pct:g}", f"{paper.error_pct:g}"]


def _variant(data, row, load):
    label = row.label if load == GATES else f"{row.label} {load}"
    variants = _variants(data)
    if label not in variants:
        raise UsageError(f"the Table 1 study has no run of {label}")
    if variants[label].get("load") != load:
        raise UsageError(f"the Table 1 study's run {label} is not loaded by {load}")
    return variants[label]


def table_one_rows(data, load=GATES):
    """[(row, setup, level, figures)] of the rows of Table 1 under one load, in order, high before low."""
    found = []
    for row in ROWS:
        if row.paper is None:
            continue
        variant = _variant(data, row, load)
        for level, entry in level_figures(variant["result"]).items():
            found.append((row, variant["setup"], level, entry))
    return found


def width_at(state, charge_fc):
    """The state's width at charge_fc from its table as the Liberty interpolates it; zero below Qcrit."""
    table = [(point[0], point[1]) for point in state["table"]]
    if charge_fc < table[0][0]:
        return 0.0
    return interpolate(table, charge_fc)


def load_rows(data):
    """[(row, level, capacitor fF, gates' state, capacitor's same state)] of every row of Table 1 and level, for the effect of the load.

    Both loads are compared in the state of least Qcrit under the gates.
    """
    found = []
    for row, _, level, entry in table_one_rows(data, GATES):
        states = {}
        for load in (GATES, CAPACITOR):
            variant = _variant(data, row, load)
            matching = [state for state in variant["result"]["states"] if state["when"] == entry["when"] and state["output"] == entry["output"]]
            if len(matching) != 1:
                raise UsageError(f"the Table 1 study's run {variant['label']} has no single state {entry['output']} {entry['when']}")
            if matching[0]["level"] != level:
                raise RunError(f"{variant['label']} {entry['when']} is held {matching[0]['level']} with a capacitor and {level} with gates")
            states[load] = matching[0]
        found.append((row, level, _variant(data, row, CAPACITOR)["setup"]["load_ff"], states[GATES], states[CAPACITOR]))
    return found


def _gates_label(setup):
    fanout = setup["fanout"]
    return f"{fanout['count']} x {short(fanout['cell'])}" + "".join(f", {pin} {'high' if level else 'low'}" for pin, level in fanout["tied"])


def table_one_document(data, figure_path):
    variants = _variants(data)
    rows = table_one_rows(data, GATES)
    loads = load_rows(data)
    lines = [
        "<!-- generated by ecglitchwatch study table-1 from its run; edit the generator, not this file -->",
        "",
        "# Study: the paper's Table 1 and Fig. 8 in sky130",
        "",
        "The paper checks Eq. 17 on PTM inverters, a nand and a nor at several sizes and fan-outs, and finds tau_fit within 5.13 to "
        f"5.19 ps of tau_alpha = {TAU_ALPHA_PS:g} ps, with a fit error of 2.4% to 2.6% (its Table 1, Section 4). We repeat those rows "
        "with the kit's cells at tt, C-extracted by `signoff extract`, and the method of every characterisation. The paper loads its "
        "smallest inverter with \"two inverters of the same size\" (Section 4), so fan-out N here is N copies of the same cell from "
        f"the same extracted netlist. Input {LOAD_PIN} of each copy is on the struck net, its other inputs are tied to their "
        "non-controlling level, found from our own truth table (nand2_1's B high, nor2_1's B low), its supplies are the struck "
        f"cell's and its output carries {GATE_LOAD_FF:g} fF. The struck net has no load capacitor of its own. The paper's size 3 "
        "inverter is set beside inv_4, because the kit has no inv_3. For each row and output level the table gives the input state "
        "of least Qcrit.",
        "",
        "## Table 1",
        "",
        "tau error is (tau_fit - 5 ps) / 5 ps and the fit error is the mean of abs(Q_fit - Q)/Q over the fit points above the "
        "inflexion, both as the paper defines them. The held-out ratio is the fit's worst width error at the charges that the fit "
        "never saw, in units of max(5%, 2 ps), so above 1 is a miss. The paper's figures are as printed (its nor row gives 4.8% "
        "where (5.19 - 5)/5 is 3.8%).",
        "",
        "| Cell | Fan-out | Load | Level | State | Qcrit (fC) | Inflexion (fC) | tau_fit (ps) | tau error (%) | Fit error (%) "
        "| Held-out ratio | Paper's row | Paper's tau (ps) | Paper's tau error (%) | Paper's error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row, setup, level, entry in rows:
        lines.append("| " + " | ".join([short(row.cell), str(row.fanout), _gates_label(setup), level, entry["when"], f"{entry['qcrit_fc']:.4f}",
                                        _f(entry["inflexion_fc"], ".2f"), _f(entry["tau_fit_ps"], ".3f"), _f(entry["tau_error_pct"], "+.1f"),
                                        _f(entry["fit_error_pct"], ".2f"), _f(entry["held_out_ratio"], ".3f")] + _paper(row)) + " |")
    missing = [f"{row.label} {level} ({entry['note'] or 'no fit'})" for row, _, level, entry in rows if entry["tau_fit_ps"] is None]
    lines += ["", "Every output-state of the multi-state cells:", "",
              "| Cell | Fan-out | State | Level | Qcrit (fC) | Inflexion (fC) | tau_fit (ps) | tau error (%) | Fit error (%) | Held-out ratio |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in ROWS:
        result = variants[row.label]["result"]
        if len(result["states"]) <= 2:
            continue
        for state in result["states"]:
            entry = figures(state)
            lines.append("| " + " | ".join([short(row.cell), str(row.fanout), entry["when"], entry["level"], f"{entry['qcrit_fc']:.4f}",
                                            _f(entry["inflexion_fc"], ".2f"), _f(entry["tau_fit_ps"], ".3f"),
                                            _f(entry["tau_error_pct"], "+.1f"), _f(entry["fit_error_pct"], ".2f"),
                                            _f(entry["held_out_ratio"], ".3f")]) + " |")
    lines += ["", "## Where our tau_fit differs from the paper's", ""]
    lines += discussion(rows, missing)
    lines += ["", "## Extra rows: a capacitor in place of the gates", "",
              "These rows are not the paper's load. Each row of Table 1 is run again with the gates replaced by one capacitor of N "
              f"times the input capacitance of pin {LOAD_PIN} of the same cell (the mean of rise and fall from our own pin-capacitance "
              "run, as the Liberty writes it), the load that this study used before. Both loads are compared in the state of the main "
              "table. The widths are taken at the inflexion charge under the gates, interpolated from each table as the Liberty's is.",
              "",
              "| Cell | Fan-out | Level | State | Capacitor (fF) | tau_fit, gates (ps) | tau_fit, capacitor (ps) | Fit error, gates (%) "
              "| Fit error, capacitor (%) | Inflexion, gates (fC) | Inflexion, capacitor (fC) | Width at the gates' inflexion, gates (ps) "
              "| Same, capacitor (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row, level, capacitor_ff, gates, capacitor in loads:
        on_gates, on_capacitor = figures(gates), figures(capacitor)
        at = gates["q_inflexion_fc"]
        lines.append("| " + " | ".join([short(row.cell), str(row.fanout), level, gates["when"], f"{capacitor_ff:.3f}",
                                        _f(on_gates["tau_fit_ps"], ".3f"), _f(on_capacitor["tau_fit_ps"], ".3f"),
                                        _f(on_gates["fit_error_pct"], ".2f"), _f(on_capacitor["fit_error_pct"], ".2f"),
                                        _f(at, ".2f"), _f(capacitor["q_inflexion_fc"], ".2f"),
                                        "-" if at is None else f"{width_at(gates, at):.2f}",
                                        "-" if at is None else f"{width_at(capacitor, at):.2f}"]) + " |")
    lines += ["", *load_discussion(loads), "", "## Input capacitance", "",
              "The capacitors of the extra rows are N times these figures.", "",
              "| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) |",
              "|---|---|---|---|---|"]
    for cell, pins in data["pins"].items():
        for pin, found in pins.items():
            lines.append(f"| {short(cell)} | {pin} | {found['rise_ff']:.4f} | {found['fall_ff']:.4f} | "
                         f"{(found['rise_ff'] + found['fall_ff']) / 2:.4f} |")
    lines += ["", "## Fig. 8", "", f"`ecglitchwatch study table-1` draws the figure as `{figure_path}`, which is not committed. "
                                   "It plots the collected charge divided by the drive strength (the paper's gate size) against the "
                                   "width, for inv_1, inv_2, inv_4 and inv_8, each loaded by two copies of itself. The inv_8 row is "
                                   "run for the figure alone.", ""]
    lines += fig8_section(fig8_rows(data)) + [""]
    lines += ["## Run", "", f"{run_line(data)}.", ""]
    return "\n".join(lines)


def load_discussion(loads):
    """Plain sentences on what the capacitor does against the gates, from the measured figures alone."""
    pairs = [(figures(gates), figures(capacitor)) for *_, gates, capacitor in loads]
    taus = [(on_gates["tau_fit_ps"], on_capacitor["tau_fit_ps"]) for on_gates, on_capacitor in pairs
            if on_gates["tau_fit_ps"] is not None and on_capacitor["tau_fit_ps"] is not None]
    widths = []
    for *_, gates, capacitor in loads:
        at = gates["q_inflexion_fc"]
        if at is not None and width_at(capacitor, at) > 0:
            widths.append(100 * (width_at(capacitor, at) / width_at(gates, at) - 1))
    if not taus or not widths:
        return ["No row has a fit and a width under both loads, so the loads cannot be compared."]
    shifts = [capacitor - gates for gates, capacitor in taus]
    lower = sum(shift < 0 for shift in shifts)
    sentence = (f"With the capacitor in place of the gates, tau_fit moves by {min(shifts):+.2f} to {max(shifts):+.2f} ps (median "
                f"{statistics.median(shifts):+.2f} ps) and is lower in {lower} of {len(shifts)} rows and levels. At the gates' inflexion "
                f"the capacitor's glitch width differs from the gates' by {min(widths):+.1f}% to {max(widths):+.1f}% (median "
                f"{statistics.median(widths):+.1f}%).")
    return [sentence]


def discussion(rows, missing):
    """Plain paragraphs on our tau_fit against the paper's, from the measured figures alone."""
    fitted = [(row, level, entry) for row, _, level, entry in rows if entry["tau_fit_ps"] is not None]
    if not fitted:
        return ["No row has an Eq. 17 fit, so there is no tau_fit to compare."]
    taus = [entry["tau_fit_ps"] for _, _, entry in fitted]
    errors = [entry["tau_error_pct"] for _, _, entry in fitted]
    fits = [entry["fit_error_pct"] for _, _, entry in fitted]
    paper_taus = [row.tau_ps for row in PAPER]
    paragraphs = [
        f"Over the {len(fitted)} fitted rows and levels our tau_fit lies between {min(taus):.2f} and {max(taus):.2f} ps, a tau error "
        f"of {min(errors):+.1f}% to {max(errors):+.1f}%, where the paper's lies between {min(paper_taus):.2f} and "
        f"{max(paper_taus):.2f} ps ({min(row.tau_error_pct for row in PAPER):g}% to {max(row.tau_error_pct for row in PAPER):g}% "
        f"as printed). Our fit error is {min(fits):.2f}% to {max(fits):.2f}%, against the paper's "
        f"{min(row.error_pct for row in PAPER):g}% to {max(row.error_pct for row in PAPER):g}%."
    ]
    medians = {level: [entry["tau_fit_ps"] for _, found, entry in fitted if found == level] for level in ("high", "low")}
    if all(medians.values()):
        paragraphs[0] += (f" The median tau_fit is {statistics.median(medians['high']):.2f} ps with the output held high (the NMOS "
                          f"drain struck) and {statistics.median(medians['low']):.2f} ps held low (the PMOS drain struck).")
    for level in ("high", "low"):
        mine = {(row.cell, row.fanout): entry for row, found, entry in fitted if found == level}

        def tau(cell, fanout):
            entry = mine.get((HD + cell, fanout))
            return "no fit" if entry is None else f"{entry['tau_fit_ps']:.2f} ps"

        paragraphs.append(
            f"With the output held {level}, inv_1's tau_fit is {tau('inv_1', 2)}, {tau('inv_1', 4)} and {tau('inv_1', 8)} at fan-outs "
            f"2, 4 and 8 (the paper's 5.13, 5.14 and 5.16 ps), inv_2 and inv_4 at fan-out 2 give {tau('inv_2', 2)} and "
            f"{tau('inv_4', 2)} (the paper's 5.15 ps at size 2 and 5.16 ps at size 3), and nand2_1 and nor2_1 give {tau('nand2_1', 2)} "
            f"and {tau('nor2_1', 2)} (the paper's 5.16 and 5.19 ps).")
    ratios = [entry["held_out_ratio"] for _, _, entry in fitted if entry["held_out_ratio"] is not None]
    if ratios:
        paragraphs.append(f"The fits' worst held-out ratio is {max(ratios):.3f}, so "
                          + ("every fit meets the accuracy bound at the charges it never saw."
                             if max(ratios) <= 1 else "at least one fit misses the accuracy bound at the charges it never saw."))
    if missing:
        paragraphs.append(f"No Eq. 17 fit: {'; '.join(missing)}.")
    lines = []
    for paragraph in paragraphs:
        lines += [paragraph, ""]
    return lines[:-1]


def fig8_section(rows):
    """The table of Fig. 8's spreads and the sentence on whether the curves fall together."""
    lines = ["At equal charge over size, the widths of the inverters are compared on the charge grid below each curve's inflexion "
             "and above it, against the width bound max(5%, 2 ps), and the worst ratio is given. A ratio up to 1 means that the "
             "curves cannot be told apart within the accuracy of our own tables.", "",
             "| Output held | Inverters | Region | Grid charges | Worst ratio | At charge / size (fC) | Widths there (ps) |",
             "|---|---|---|---|---|---|---|"]
    for level, sizes, region, (ratio, charge, widths, count) in rows:
        lines.append(f"| {level} | {', '.join(f'inv_{size}' for size in sizes)} | {region} the inflexion | {count} | {ratio:.2f} | "
                     f"{charge:.2f} | {', '.join(f'{widths[size]:.1f}' for size in sizes)} |")

    def worst(every, region):
        return max(spread[0] for level, sizes, found, spread in rows if (len(sizes) == 4) == every and found == region)

    together = {(every, region): worst(every, region) <= 1 for every in (True, False) for region in ("below", "above")}

    def told(every, region):
        return f"{'fall' if together[(every, region)] else 'do not fall'} together (worst ratio {worst(every, region):.2f})"

    paper = "as the paper's curves of sizes 10 to 20 do (its Section 4)"
    if all(together.values()):
        verdict = f"So the four inverters fall together {paper}."
    elif together[(False, "below")] and together[(False, "above")]:
        verdict = f"So the inverters from inv_2 up fall together {paper}, and inv_1 does not."
    else:
        verdict = f"So the kit's inverters do not fall together {paper}."
    lines += ["", f"Below the inflexion the four curves {told(True, 'below')}, and above it they {told(True, 'above')}. "
                  f"Without inv_1, inv_2 to inv_8 {told(False, 'below')} below the inflexion and {told(False, 'above')} above it. "
                  + verdict]
    return lines


def write_tau_beta(project, data):
    bounds = read_bounds(Path(project) / "baselines" / "hd" / "bounds.toml")
    return files.write(Path(project) / TAU_DOCUMENT, tau_beta_document(data, project, bounds.charge_fc))


def write_table_one(project, data, out):
    figure = plot_fig8(data, Path(out) / "plots" / FIGURE)
    return files.write(Path(project) / TABLE_DOCUMENT, table_one_document(data, figure)), figure
