"""Characterisation jobs and the runner that schedules them.

A (cell, corner) is split into one job for its truth table and pin capacitance and one job per
output-state, which finds the critical charge, the charge table with its held-out points, the
diode line, the node model, the inflexion and the Eq. 17 fit. Each job opens its own ngspice
session, so eight workers stay busy however the cells differ in size. Results are plain dicts,
so that baselines and Liberty are written from the JSON files alone.
"""

import json
import os
import statistics
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import __version__, cells, conditions, kits, timing
from . import node as node_model
from .errors import BenchError, RunError, UsageError
from .files import write
from .fit import diode_line, fit_eq17, split_eq17
from .search import find_qcrit, least
from .solver import Node
from .strike import DEFAULT_OPTIONS, DEFAULT_SETUP, OPPOSITE, Bench, receiver_setup as setup_with
from .sweep import (TOP_FC, below_start, build_table, error_ratio, fit_start, held_out_errors, second_width, table_widths,
                    _key as charge_key)

PINS = "pins"
TIMING = "timing"


def objective(bench, state, output, level, seen=None, strike=None):
    """g(Q) of the search; seen, where given, keeps every glitch by charge, and strike, where given, strikes in place of the bench."""
    half = bench.vdd / 2
    strike = strike or (lambda charge: bench.strike(state, output, level, charge))

    def distance(charge):
        glitch = strike(charge)
        if seen is not None:
            seen[charge] = glitch
        return glitch.extreme_v - half if level == "high" else half - glitch.extreme_v

    return distance


def second_objective(bench, state, output, level, strike=None):
    """g(Q) of the Qcrit2 search: the receiver output's distance from Vdd/2, positive while it has not reached it.

    strike, where given, strikes in place of the bench, so that a charge already run is not run again.
    """
    half = bench.vdd / 2
    strike = strike or (lambda charge: bench.strike(state, output, level, charge))
    receiver_level = OPPOSITE[level]

    def distance(charge):
        glitch = strike(charge)
        return glitch.second_extreme_v - half if receiver_level == "high" else half - glitch.second_extreme_v

    return distance


def receiver_setup(kit, project, cell=None):
    """The strike setup of a run with the kit's receiver, whose extracted netlist must be there."""
    name = kits.receiver(kit, cell)
    return setup_with(name, kit.netlist(name, project))


def overshoot(extreme_v, rail_v, level):
    """How far the glitch passes its far rail: below ground for a high output, above Vdd for a low one."""
    return rail_v - extreme_v if level == "high" else extreme_v - rail_v


def inflexion_charge(table, u_v, rail_v, level):
    """The least table charge whose glitch passes the far rail by more than u, or None."""
    past = [charge for charge, glitch in table.items() if glitch is not None and overshoot(glitch.extreme_v, rail_v, level) > u_v]
    return min(past) if past else None


def eq17_rows(table, held, start, width, missing):
    """Eq. 17 above start over a table and its held-out points, in segments where needed.

    width(glitch) gives the stage's width and missing the note where there is no start. Returns
    the split that is written or reported (or None), the note, and (charge, measured, table width,
    ratio, fit width, fit ratio) for every held-out point.
    """
    fit_points = [] if start is None else [(charge, width(glitch)) for charge, glitch in table.items()
                                           if glitch is not None and charge >= start]
    held_above = [] if start is None else [(charge, width(glitch)) for charge, glitch in held.items() if charge >= start]
    fit, note = (None, missing) if start is None else fit_eq17(fit_points)
    if fit and not held_above:
        fit, note = None, "no held-out point lies above the inflexion"
    # a valid split where there is one, else the closest miss, whose segments the baseline reports
    chosen, best = split_eq17(fit_points, held_above, error_ratio) if fit else (None, None)
    split = chosen or best
    rows = []
    for charge, measured, model, ratio in held_out_errors(table, held, width):
        segment = split.segment(charge) if split and charge >= start else None
        fit_width = segment.fit.width(charge) if segment else None
        rows.append((charge, measured, model, ratio, fit_width, error_ratio(fit_width, measured) if fit_width is not None else None))
    return split, note, rows


def fit_fields(split, note, rows):
    """The fit, its segments and its ratios as a state row holds them."""
    first = split.segments[0].fit if split else None
    fit_ratios = [row[5] for row in rows if row[5] is not None]
    return {
        "fit": None if first is None else {"k_fc": first.k_fc, "tau_ps": first.tau_ps, "tau_error_pct": first.tau_error_pct,
                                           "fit_error_pct": first.fit_error_pct, "points": first.points},
        "segments": [] if split is None else [
            {"lower_fc": segment.lower_fc, "upper_fc": segment.upper_fc, "k_fc": segment.fit.k_fc, "tau_ps": segment.fit.tau_ps,
             "fit_error_pct": segment.fit.fit_error_pct, "points": segment.fit.points, "worst_ratio": segment.worst_ratio}
            for segment in split.segments],
        "fit_note": note or "",
        "table_error_ratio": max(row[3] for row in rows),
        "fit_error_ratio": max(fit_ratios) if fit_ratios else None,
        "fit_residual_ratio": max(segment.own_ratio for segment in split.segments) if split else None,
    }


def second_stage(bench, state, output, level, strike, inflexion):
    """Qcrit2, the second table with its held-out points and its Eq. 17 fit, from the receiver's output.

    strike runs each charge once, so the Qcrit2 search and the second table take the first
    stage's runs where they share a charge. The search brackets no higher than the grid's top,
    and a receiver output short of Vdd/2 there is filtered up to that charge, with no table.
    """
    search = find_qcrit(second_objective(bench, state, output, level, strike), top_fc=TOP_FC)
    found = {"qcrit_fc": search.qcrit_fc, "below_fc": search.below_fc, "search_runs": search.runs,
             "filtered_fc": search.filtered_fc, "extreme_v": None, "level": OPPOSITE[level], "fit_start_fc": None,
             "table": [], "held_out": [], "fit": None, "segments": [], "fit_note": "", "table_error_ratio": None,
             "fit_error_ratio": None, "fit_residual_ratio": None}
    if search.filtered_fc is not None:
        found["extreme_v"] = strike(search.filtered_fc).second_extreme_v
        found["fit_note"] = f"filtered up to {search.filtered_fc:g} fC"
        return found
    threshold = None if inflexion is None else max(inflexion, search.qcrit_fc)
    try:
        table, held = build_table(search.qcrit_fc, strike, width=second_width, quartered=below_start(threshold))
    except ValueError as error:
        raise RunError(f"{bench.cell.name} {output} {cells.when(state)}: second table: {error}") from None
    start = fit_start([charge for charge, glitch in table.items() if glitch is not None], threshold)
    split, note, rows = eq17_rows(table, held, start, second_width,
                                  "no table point passes the far rail by u" if inflexion is None else "no table charge lies above the inflexion")
    found.update(fit_fields(split, note, rows))
    found["fit_start_fc"] = start
    found["table"] = [[charge, width, None if table[charge] is None else table[charge].second_extreme_v]
                      for charge, width in table_widths(table, second_width)]
    found["held_out"] = [[charge, measured, held[charge].second_extreme_v, model, ratio, fit_width, fit_ratio]
                         for charge, measured, model, ratio, fit_width, fit_ratio in rows]
    return found


def characterise_state(bench, state, output, level):
    seen = {}
    struck = {}

    def strike(charge):
        glitch = bench.strike(state, output, level, charge)
        struck[charge_key(charge)] = glitch
        return glitch

    def again(charge):
        """A charge already struck in this state is taken from its run."""
        return struck[charge_key(charge)] if charge_key(charge) in struck else strike(charge)

    search = find_qcrit(objective(bench, state, output, level, seen, strike))
    table, held = build_table(search.qcrit_fc, strike)

    overdrive, extra = bench.far_rail_sweep(state, output, level, bench.vdd)
    try:
        u, r_diode = diode_line(overdrive, extra)
    except ValueError as error:
        raise RunError(f"{bench.cell.name} {output} {cells.when(state)}: diode line: {error}") from None

    name = f"{bench.cell.name} {bench.corner.name} {output} {cells.when(state)}"
    try:
        extracted = node_model.extract(bench, state, output, level)
        circuit = Node(extracted["r_ohm"], extracted["c_f"], bench.vdd, level, r_diode, u)
        node = node_model.assess(circuit, search.qcrit_fc, {charge: glitch.width_ps for charge, glitch in held.items()},
                                 bench.folder / "node", title=name, setup=bench.setup)
    except ValueError as error:
        raise RunError(f"{name}: node model: {error}") from None

    inflexion = inflexion_charge(table, u, 0.0 if level == "high" else bench.vdd, level)
    split, note, rows = eq17_rows(table, held, inflexion, lambda glitch: glitch.width_ps, "no table point passes the far rail by u")
    held_rows = [[charge, measured, held[charge].extreme_v, model, ratio, fit_width, fit_ratio, list(held[charge].flipped)]
                 for charge, measured, model, ratio, fit_width, fit_ratio in rows]
    second = None if bench.setup.receiver is None else second_stage(bench, state, output, level, again, inflexion)

    return {
        "output": output,
        "when": cells.when(state),
        "level": level,
        "qcrit_fc": search.qcrit_fc,
        "below_fc": search.below_fc,
        "search_runs": search.runs,
        "table": [[charge, width, None if table[charge] is None else table[charge].extreme_v,
                   list((seen[search.qcrit_fc] if table[charge] is None else table[charge]).flipped)]
                  for charge, width in table_widths(table)],
        "held_out": held_rows,
        "u_v": u,
        "r_diode_ohm": r_diode,
        "q_inflexion_fc": inflexion,
        **fit_fields(split, note, rows),
        "node": node,
        **({} if second is None else {"second": second}),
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


def open_bench(kit_name, cell_name, corner_name, project, folder, options, setup=DEFAULT_SETUP):
    """A strike bench on a cell of the kit's library, or on a cell that a study characterises."""
    kit = kits.kit(kit_name)
    corner = kit.corner(corner_name)
    kit.check_known(cell_name)
    netlist = kit.netlist(cell_name, project)
    cell = cells.load(kit, cell_name, netlist)
    return kit, corner, cell, netlist, Bench(cell, corner, kit, folder, kits.header(kit, corner), netlist, setup, options)


def pins_job(kit_name, cell_name, corner_name, project, folder, options=DEFAULT_OPTIONS, setup=DEFAULT_SETUP):
    """Truth table, functions and pin capacitance of one cell at one corner."""
    started = time.perf_counter()
    kit, corner, cell, netlist, bench = open_bench(kit_name, cell_name, corner_name, project, folder, options, setup)
    with bench:
        truth = {output: [] for output in cell.outputs}
        for state in cell.states():
            for output, (level, _) in bench.operating_point(state).items():
                truth[output].append(level)
        functions = {output: cells.function(cell.inputs, [index for index, level in enumerate(truth[output]) if level == "high"])
                     for output in cell.outputs}
        pins = pin_capacitance(bench, cell, truth)
        load_seconds = bench.session.seconds.get("load", 0.0)
        held = bench.options_held
    return {
        "kit": kit.name, "cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
        "inputs": list(cell.inputs), "outputs": list(cell.outputs), "ports": list(cell.ports), "area_um2": cell.area,
        "truth": truth, "functions": functions, "pins": pins,
        "run": {"version": __version__, "commit": commit(project), "ngspice": ngspice_version(), "netlist": str(netlist), "load_ff": setup.load_ff,
                "tau_alpha_ps": setup.tau_alpha_ps, "tau_beta_ps": setup.tau_beta_ps, "options": options.card(),
                "step_ps": options.step_ps},
        "conditions": conditions.gather(kit, corner, cell.name, netlist, options, held, ngspice_version(), setup),
        **({} if setup.receiver is None else {"receiver": {"cell": setup.receiver.cell, "net_capacitance_ff": setup.load_ff,
                                                           "load_ff": setup.receiver.load_ff}}),
        "counters": {"strikes": 0, "repeated": 0, "reruns": 0, "strike_seconds": 0.0, "load_seconds": load_seconds,
                     "job_seconds": time.perf_counter() - started},
    }


def state_job(kit_name, cell_name, corner_name, output, index, project, folder, options=DEFAULT_OPTIONS, setup=DEFAULT_SETUP):
    """One output struck in one static input state, at the level the operating point holds it."""
    started = time.perf_counter()
    kit, corner, cell, netlist, bench = open_bench(kit_name, cell_name, corner_name, project, folder, options, setup)
    with bench:
        state = cell.states()[index]
        level = bench.held_levels(state)[output]
        row = characterise_state(bench, state, output, level)
        row["counters"] = {"strikes": bench.strikes, "repeated": bench.repeated, "reruns": bench.reruns, "strike_seconds": bench.strike_seconds,
                           "load_seconds": bench.session.seconds.get("load", 0.0), "job_seconds": time.perf_counter() - started}
    return row


def timing_job(kit_name, cell_name, corner_name, output, related, slews, loads, fine, project, folder, options=DEFAULT_OPTIONS):
    """The delay and slew tables of one arc; fine adds the fine-step reference of the cell at this corner."""
    started = time.perf_counter()
    kit = kits.kit(kit_name)
    corner = kit.corner(corner_name)
    netlist = kit.netlist(kit.check_cell(cell_name), project)
    cell = cells.load(kit, cell_name, netlist)
    with timing.TimingBench(cell, corner, kit, folder, kits.header(kit, corner), netlist, options) as bench:
        truth = bench.truth()
        arc = timing.Arc(bench, truth, output, related, slews, loads)
        row = arc.characterise()
        if fine:
            row["fine"] = arc.fine_check(timing.fine_points(len(arc.index_1), len(arc.index_2)))
            missed = timing.fine_misses(row["fine"])
            if missed:
                worst = max(missed, key=lambda found: max(found["delay_shift_pct"], found["slew_shift_pct"]))
                raise RunError(f"{cell_name} at {corner_name}: a step {timing.FINE_FACTOR} times finer moves the delay by "
                               f"{worst['delay_shift_pct']:.3f}% and the slew by {worst['slew_shift_pct']:.3f}% at "
                               f"{worst['slew_ps']:g} ps and {worst['load_ff']:g} fF, more than {timing.FINE_LIMIT_PCT}%")
        row["truth"] = truth
        row["counters"] = {"runs": bench.runs, "run_seconds": bench.run_seconds, "load_seconds": bench.session.seconds.get("load", 0.0),
                           "job_seconds": time.perf_counter() - started}
    return row


def assemble(head, rows, chosen=None, arcs=()):
    """One (cell, corner) result from its pins job and its output-state rows, states in truth-table order.

    chosen, where given, names the input states that were run; every output of each is expected.
    """
    by_key = {}
    for row in rows:
        by_key[(row["output"], row["when"])] = row
    states = cells.states(head["inputs"])
    results = []
    for index, state in enumerate(states):
        if chosen is not None and cells.when(state) not in chosen:
            continue
        for output in head["outputs"]:
            key = (output, cells.when(state))
            if key not in by_key:
                raise RunError(f"{head['cell']} at {head['corner']}: no result for {output} in {key[1]}")
            row = dict(by_key.pop(key))
            if row["level"] != head["truth"][output][index]:
                raise RunError(f"{head['cell']} at {head['corner']}: {output} in {key[1]} was struck {row['level']}, "
                               f"where the truth table holds it {head['truth'][output][index]}")
            results.append(row)
    if by_key:
        raise RunError(f"{head['cell']} at {head['corner']}: results for states it does not have: {sorted(by_key)}")

    least_found, least_second = {}, {}
    for output in head["outputs"]:
        for level in ("high", "low"):
            pairs = [(row["when"], row["qcrit_fc"]) for row in results if row["output"] == output and row["level"] == level]
            if pairs:
                least_found.setdefault(output, {})[level] = list(least(pairs))
            found = [(row["when"], row["second"]["qcrit_fc"]) for row in results if row["output"] == output and row["level"] == level
                     and row.get("second") and row["second"]["qcrit_fc"] is not None]
            if found:
                least_second.setdefault(output, {})[level] = list(least(found))
    if "receiver" in head and any(row.get("second") is None for row in results):
        raise RunError(f"{head['cell']} at {head['corner']}: a run with a receiver has a state without its second stage")

    written = []
    order = {(output, pin): place for place, (output, pin) in enumerate((output, pin) for output in head["outputs"] for pin in head["inputs"])}
    for arc in sorted(arcs, key=lambda found: order.get((found["pin"], found["related"]), len(order))):
        arc = dict(arc)
        if (arc["pin"], arc["related"]) not in order:
            raise RunError(f"{head['cell']} at {head['corner']}: a timing arc from {arc['related']} to {arc['pin']}, which it does not have")
        if arc.pop("truth") != head["truth"]:
            raise RunError(f"{head['cell']} at {head['corner']}: the timing deck's truth table differs from the strike deck's")
        written.append(arc)
    arc_counters = [arc.pop("counters") for arc in written]
    timing_runs = sum(entry["runs"] for entry in arc_counters)

    per_state = [row.pop("counters") for row in results]
    counters = [head["counters"]] + per_state
    searches = [row["search_runs"] for row in results]
    second_searches = [row["second"]["search_runs"] for row in results if row.get("second")]
    strikes = sum(entry["strikes"] for entry in counters)
    strike_seconds = sum(entry["strike_seconds"] for entry in counters)
    return {
        **{key: value for key, value in head.items() if key != "counters"},
        "states": results, "least": least_found, "timing": written,
        **({"least_second": least_second} if "receiver" in head else {}),
        "counters": {"searches": searches, "search_mean": statistics.mean(searches) if searches else None,
                     "search_worst": max(searches) if searches else None, "strikes": strikes,
                     **({"second_searches": second_searches} if "receiver" in head else {}),
                     "repeated": sum(entry["repeated"] for entry in counters), "reruns": sum(entry["reruns"] for entry in counters),
                     "strike_seconds": strike_seconds,
                     "output_states": len(results),
                     "seconds_per_strike": strike_seconds / strikes if strikes else None,
                     "per_state": [{"output": row["output"], "when": row["when"], "level": row["level"], "strikes": entry["strikes"],
                                    "repeated": entry["repeated"], "reruns": entry["reruns"], "strike_seconds": entry["strike_seconds"]}
                                   for row, entry in zip(results, per_state)],
                     "load_seconds": sum(entry["load_seconds"] for entry in counters),
                     "job_seconds": sum(entry["job_seconds"] for entry in counters + arc_counters), "jobs": len(counters) + len(arc_counters),
                     "timing_runs": timing_runs,
                     "seconds_per_timing_run": sum(entry["run_seconds"] for entry in arc_counters) / timing_runs if timing_runs else None,
                     "timing_load_seconds": sum(entry["load_seconds"] for entry in arc_counters)},
    }


def _job(arguments):
    kind, *rest = arguments
    return {PINS: pins_job, TIMING: timing_job}.get(kind, state_job)(*rest)


def chosen_indices(cell, chosen):
    """Indices of the input states named in chosen (all where it is None); an unknown name is an error."""
    names = [cells.when(state) for state in cell.states()]
    if chosen is None:
        return list(range(len(names)))
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise UsageError(f"{cell.name} has no input state {unknown[0]!r}; its states are {' '.join(names)}")
    return [index for index, name in enumerate(names) if name in chosen]


def kit_grids(kit, cell_names, corner_names):
    """{(cell, corner, output, related pin): (slews in ps, loads in fF)}, our grid inside the range of the kit's tables of each arc."""
    grids = {}
    for corner_name in corner_names:
        corner = kit.corner(corner_name)
        path = kit.kit_liberty(corner)
        text = kits.read_text(path)
        kits.check_kit_liberty(kit, corner, text, path)
        for cell_name in cell_names:
            for (output, related), found in timing.kit_ranges(text, cell_name, str(path)).items():
                grids[(cell_name, corner_name, output, related)] = timing.arc_grid(found)
    return grids


def plan_jobs(kit, cell_names, corner_names, project, run_root, options=DEFAULT_OPTIONS, chosen=None, with_timing=False,
              setup=DEFAULT_SETUP):
    """Every job of the run, longest first: the state and timing jobs of the cells with most devices, then the pins jobs.

    The options travel after each job's run folder, and the strike jobs' setup after them.
    with_timing adds one job per arc, the first arc of each cell and corner also running the
    fine-step reference.
    """
    jobs = []
    grids = kit_grids(kit, cell_names, corner_names) if with_timing else {}
    for cell_name in cell_names:
        netlist = kit.netlist(cell_name, project)
        cell = cells.load(kit, cell_name, netlist)
        devices = cells.device_count(netlist, cell_name)
        indices = chosen_indices(cell, chosen)
        for corner in corner_names:
            folder = Path(run_root) / f"{cell_name}-{corner}"
            jobs.append((0, (PINS, kit.name, cell_name, corner, project, folder / PINS, options, setup)))
            for index in indices:
                for output in cell.outputs:
                    jobs.append((devices, ("state", kit.name, cell_name, corner, output, index, project, folder / f"{output}-{index}",
                                           options, setup)))
            if not with_timing:
                continue
            for place, (output, related) in enumerate((output, pin) for output in cell.outputs for pin in cell.inputs):
                if (cell_name, corner, output, related) not in grids:
                    raise UsageError(f"the kit's Liberty at {corner} has no table of {cell_name} from {related} to {output}, "
                                     "which sets the range of its grid")
                slews, loads = grids[(cell_name, corner, output, related)]
                jobs.append((devices, (TIMING, kit.name, cell_name, corner, output, related, slews, loads, place == 0, project,
                                       folder / f"timing-{related}-{output}", options)))
    jobs.sort(key=lambda job: -job[0])
    return [job for _, job in jobs]


def describe(job, result=None):
    kind, _, cell_name, corner, *rest = job
    if kind == PINS:
        return f"{cell_name} {corner} {PINS}"
    if kind == TIMING:
        return f"{cell_name} {corner} timing {rest[1]} to {rest[0]}"
    return f"{cell_name} {corner} {rest[0]} {result['when'] if result else '#' + str(rest[1])}"


def run_all(kit_name, cell_names, corner_names, project, run_root, workers=None, progress=None, executor=None,
            options=DEFAULT_OPTIONS, chosen=None, with_timing=False, setup=DEFAULT_SETUP):
    """Every job of the cells at the corners, one ngspice thread per worker, assembled per (cell, corner).

    Returns (results, failures). Any failed job fails its (cell, corner). Each finished job
    prints one progress line. chosen, where given, limits the run to those input states;
    with_timing adds the delay and slew tables of every arc. setup holds the strike bench's load
    and taus. A study's cells are taken as well as the library's, and write no Liberty from here.
    """
    progress = progress or (lambda line: print(line, file=sys.stderr, flush=True))
    kit = kits.kit(kit_name)
    for name in cell_names:
        kit.check_known(name)
    for name in corner_names:
        kit.corner(name)
    jobs = plan_jobs(kit, cell_names, corner_names, project, run_root, options, chosen, with_timing, setup)
    workers = workers or len(os.sched_getaffinity(0))
    heads, rows, arcs, failures = {}, {}, {}, {}
    pool = executor or ProcessPoolExecutor(max_workers=min(workers, len(jobs)))
    try:
        futures = {pool.submit(_job, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            key = (job[2], job[3])
            try:
                result = future.result()
            except Exception as error:  # a crash fails its job like a failed run
                failure = RunError(f"{describe(job)}: {type(error).__name__ + ': ' if not isinstance(error, BenchError) else ''}{error}")
                # a usage error keeps its exit code through the job name in front
                failure.exit_code = getattr(error, "exit_code", RunError.exit_code)
                failures.setdefault(key, []).append(failure)
                progress(f"[{done}/{len(jobs)}] FAILED: {failure}")
                continue
            counters = result["counters"]
            if job[0] == PINS:
                heads[key] = result
            elif job[0] == TIMING:
                arcs.setdefault(key, []).append(result)
            else:
                rows.setdefault(key, []).append(result)
            if job[0] == TIMING:
                done_line = f"{counters['runs']} runs"
            else:
                done_line = (f"{counters['strikes']} strikes, {counters['repeated']} run again on a longer rung in {counters['reruns']} more runs, "
                             f"{counters['strike_seconds']:.1f} s striking")
            progress(f"[{done}/{len(jobs)}] {describe(job, None if job[0] in (PINS, TIMING) else result)}: "
                     f"{done_line}, {counters['job_seconds']:.0f} s")
    finally:
        if executor is None:
            pool.shutdown()

    results, failed = [], []
    for cell_name in cell_names:
        for corner in corner_names:
            key = (cell_name, corner)
            if key in failures:
                failed += [(cell_name, corner, error) for error in failures[key]]
                continue
            try:
                results.append(assemble(heads[key], rows.get(key, []), chosen, arcs.get(key, [])))
            except BenchError as error:
                failed.append((cell_name, corner, error))
    return results, failed


def strike_counters(results):
    """The strikes of a run per (cell, corner) and in all: strikes, those run again on a longer rung, their more runs, and strike seconds."""
    names = ("output_states", "strikes", "repeated", "reruns", "strike_seconds")
    rows = [{"cell": result["cell"], "corner": result["corner"], **{name: result["counters"][name] for name in names}} for result in results]
    total = {name: sum(row[name] for row in rows) for name in names}
    total["seconds_per_strike"] = total["strike_seconds"] / total["strikes"] if total["strikes"] else None
    total["seconds_per_output_state"] = total["strike_seconds"] / total["output_states"] if total["output_states"] else None
    return {"total": total, "cells": rows}


def save(result, folder):
    return write(Path(folder) / result["cell"] / f"{result['corner']}.json", json.dumps(result, indent=1))


def load_result(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable result {path}: {error}") from None
