"""One (cell, corner) job: truth table, pin capacitance, and for every output-state its critical
charge, charge table, held-out points, diode line, inflexion and Eq. 17 fit.

Results are plain dicts, so that baselines and Liberty are written from the JSON files alone.
"""

import json
import os
import statistics
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import LOAD_FF, TAU_ALPHA_PS, TAU_BETA_PS, __version__, cells, kits
from .errors import BenchError, RunError
from .files import write
from .fit import diode_line, fit_eq17
from .search import find_qcrit, least
from .strike import Bench
from .sweep import build_table, error_ratio, held_out_errors, table_widths


def objective(bench, state, output, level):
    half = bench.vdd / 2

    def distance(charge):
        glitch = bench.strike(state, output, level, charge)
        return glitch.extreme_v - half if level == "high" else half - glitch.extreme_v

    return distance


def overshoot(extreme_v, rail_v, level):
    """How far the glitch passes its far rail: below ground for a high output, above Vdd for a low one."""
    return rail_v - extreme_v if level == "high" else extreme_v - rail_v


def inflexion_charge(table, u_v, rail_v, level):
    """The least table charge whose glitch passes the far rail by more than u, or None."""
    past = [charge for charge, glitch in table.items() if glitch is not None and overshoot(glitch.extreme_v, rail_v, level) > u_v]
    return min(past) if past else None


def characterise_state(bench, state, output, level):
    search = find_qcrit(objective(bench, state, output, level))
    table, held = build_table(search.qcrit_fc, lambda charge: bench.strike(state, output, level, charge))

    overdrive, extra = bench.far_rail_sweep(state, output, level, bench.vdd)
    try:
        u, r_diode = diode_line(overdrive, extra)
    except ValueError as error:
        raise RunError(f"{bench.cell.name} {output} {cells.when(state)}: diode line: {error}") from None

    inflexion = inflexion_charge(table, u, 0.0 if level == "high" else bench.vdd, level)
    fit, note = (None, "no table point passes the far rail by u") if inflexion is None else fit_eq17(
        [(charge, glitch.width_ps) for charge, glitch in table.items() if glitch is not None and charge >= inflexion])

    held_rows = []
    for charge, measured, model, ratio in held_out_errors(table, held):
        fit_width = fit.width(charge) if fit and charge >= inflexion else None
        fit_ratio = error_ratio(fit_width, measured) if fit_width is not None else None
        held_rows.append([charge, measured, held[charge].extreme_v, model, ratio, fit_width, fit_ratio])
    fit_ratios = [row[6] for row in held_rows if row[6] is not None]
    if fit and not fit_ratios:
        fit, note = None, "no held-out point lies above the inflexion"

    return {
        "output": output,
        "when": cells.when(state),
        "level": level,
        "qcrit_fc": search.qcrit_fc,
        "below_fc": search.below_fc,
        "search_runs": search.runs,
        "table": [[charge, width, None if table[charge] is None else table[charge].extreme_v] for charge, width in table_widths(table)],
        "held_out": held_rows,
        "u_v": u,
        "r_diode_ohm": r_diode,
        "q_inflexion_fc": inflexion,
        "fit": None if fit is None else {"k_fc": fit.k_fc, "tau_ps": fit.tau_ps, "tau_error_pct": fit.tau_error_pct,
                                         "fit_error_pct": fit.fit_error_pct, "points": fit.points},
        "fit_note": note or "",
        "table_error_ratio": max(row[4] for row in held_rows),
        "fit_error_ratio": max(fit_ratios) if fit_ratios else None,
    }


def pin_capacitance(bench, cell, truth):
    """Charge over swing for each input, in a state where toggling it moves an output (the first such)."""
    found = {}
    states = cell.states()
    for pin in cell.inputs:
        chosen = states[0]
        for index, state in enumerate(states):
            if state[pin]:
                continue
            other = states.index({**state, pin: 1})
            if any(truth[output][index] != truth[output][other] for output in cell.outputs):
                chosen = state
                break
        rise = abs(bench.pin_charge(chosen, pin, "rise")) / bench.vdd * 1e15
        fall = abs(bench.pin_charge(chosen, pin, "fall")) / bench.vdd * 1e15
        found[pin] = {"rise_ff": rise, "fall_ff": fall, "when": cells.when({key: value for key, value in chosen.items() if key != pin})}
    return found


def commit(project):
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=project, capture_output=True, text=True, check=False)
    except FileNotFoundError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip(" *").split(":")[0].strip()
    return "unknown"


def run_job(kit_name, cell_name, corner_name, project, run_root):
    kit = kits.kit(kit_name)
    corner = kit.corner(corner_name)
    kit.check_cell(cell_name)
    netlist = kit.netlist(cell_name, project)
    cell = cells.load(kit, cell_name, netlist)
    folder = Path(run_root) / f"{cell_name}-{corner_name}"
    started = time.perf_counter()
    with Bench(cell, corner, kit, folder, kits.header(kit, corner), netlist) as bench:
        load_seconds = bench.session.seconds.get("load", 0.0)
        truth = {output: [] for output in cell.outputs}
        for state in cell.states():
            for output, (level, _) in bench.operating_point(state).items():
                truth[output].append(level)
        functions = {output: cells.function(cell.inputs, [index for index, level in enumerate(truth[output]) if level == "high"])
                     for output in cell.outputs}
        pins = pin_capacitance(bench, cell, truth)

        results = []
        for index, state in enumerate(cell.states()):
            for output in cell.outputs:
                results.append(characterise_state(bench, state, output, truth[output][index]))
        strikes, strike_seconds = bench.strikes, bench.strike_seconds

    least_found = {}
    for output in cell.outputs:
        for level in ("high", "low"):
            pairs = [(row["when"], row["qcrit_fc"]) for row in results if row["output"] == output and row["level"] == level]
            if pairs:
                least_found.setdefault(output, {})[level] = list(least(pairs))

    searches = [row["search_runs"] for row in results]
    return {
        "kit": kit.name, "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "inputs": list(cell.inputs), "outputs": list(cell.outputs), "ports": list(cell.ports), "area_um2": cell.area,
        "truth": truth, "functions": functions,
        "pins": pins, "states": results, "least": least_found,
        "run": {"version": __version__, "commit": commit(project), "ngspice": ngspice_version(), "netlist": str(netlist), "load_ff": LOAD_FF,
                "tau_alpha_ps": TAU_ALPHA_PS, "tau_beta_ps": TAU_BETA_PS, "options": "method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6",
                "step_ps": 0.1},
        "counters": {"searches": searches, "search_mean": statistics.mean(searches) if searches else None,
                     "search_worst": max(searches) if searches else None, "strikes": strikes,
                     "seconds_per_strike": strike_seconds / strikes if strikes else None,
                     "load_seconds": load_seconds, "job_seconds": time.perf_counter() - started},
    }


def _job(arguments):
    return run_job(*arguments)


def run_all(kit_name, cell_names, corner_names, project, run_root, workers=None, progress=print):
    """Every (cell, corner) job, longest first, one ngspice thread per worker. Any failure fails the run."""
    kit = kits.kit(kit_name)
    for name in cell_names:
        kit.check_cell(name)
    for name in corner_names:
        kit.corner(name)
    jobs = [(kit_name, cell, corner, project, run_root) for cell in cell_names for corner in corner_names]
    # longest first: more input states means more output-states
    jobs.sort(key=lambda job: -_size(kit, job[1], project))
    workers = workers or len(os.sched_getaffinity(0))
    results, failures = [], []
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = {pool.submit(_job, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                result = future.result()
            except Exception as error:  # a crash fails its job like a failed run
                if not isinstance(error, BenchError):
                    error = RunError(f"{type(error).__name__}: {error}")
                failures.append((job[1], job[2], error))
                progress(f"[{done}/{len(jobs)}] {job[1]} {job[2]}: FAILED: {error}")
                continue
            results.append(result)
            counters = result["counters"]
            progress(f"[{done}/{len(jobs)}] {job[1]} {job[2]}: {len(result['states'])} output-states, "
                     f"{counters['strikes']} strikes, {counters['job_seconds']:.0f} s")
    return results, failures


def _size(kit, cell_name, project):
    try:
        return len(cells.subckt_ports(kit.netlist(cell_name, project), cell_name))
    except BenchError:
        return 0


def save(result, folder):
    return write(Path(folder) / result["cell"] / f"{result['corner']}.json", json.dumps(result, indent=1))


def load_result(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable result {path}: {error}") from None
