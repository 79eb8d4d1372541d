"""The ecglitchwatch command."""

import argparse
import json
import shutil
import sys
import traceback
from pathlib import Path

from . import baseline, bound, breaks, characterise, conditions, corners, diff, files, fit, kits, liberty, paths, pending, report, restoring, studies, twins
from . import options as ngspice_options
from .bounds import read_bounds
from .errors import BenchError, RunError, UsageError
from .strike import DEFAULT_SETUP, Options

KIT = kits.HD.name


def _results(folder, kit, cell_names, corner_names):
    found = []
    for cell in cell_names:
        for corner in corner_names:
            path = Path(folder) / cell / f"{corner}.json"
            if not path.exists():
                raise UsageError(f"missing result {path}")
            found.append(characterise.load_result(path))
    return found


def write_models(results, kit, out, project, progress=print, timing_left_out=frozenset(), conditions_left_out=frozenset(), alone=False):
    """Baselines, Liberty fragments and merged libraries under out; returns the misses.

    alone leaves the committed fragments out of the libraries, which then hold this run's cells only.

    timing_left_out holds the (cell, corner) pairs whose timing stands on the pending list, and
    their fragments keep the glitch groups only. conditions_left_out holds the (cell, corner,
    output, related) arcs whose conditional groups stand on the list, and each keeps its default
    group only. A listed arc of a result that has no conditional groups is an error, because its
    row would stand over nothing.
    """
    out = Path(out)
    misses = []
    by_cell = {}
    for result in results:
        by_cell.setdefault(result["cell"], []).append(result)
    order = [corner.name for corner in kit.corners]
    for cell, found in sorted(by_cell.items()):
        found.sort(key=lambda result: order.index(result["corner"]))
        files.write(kit.baselines(out) / f"{cell}.txt", baseline.render(cell, found))
    for result in results:
        fragment_path = kit.fragments(out, result["corner"]) / f"{result['cell']}.lib"
        left_out = (result["cell"], result["corner"]) in timing_left_out
        if left_out and result.get("timing"):
            misses.append(f"kit {result['cell']} {result['corner']}: timing left out of the Liberty, as signoff/pending lists it")
        unconditional = {(output, related) for cell, corner, output, related in conditions_left_out
                         if (cell, corner) == (result["cell"], result["corner"])}
        conditional = {(arc["pin"], arc["related"]) for arc in result.get("timing", []) if arc.get("conditional")}
        for output, related in sorted(unconditional):
            if (output, related) not in conditional:
                raise UsageError(f"signoff/pending: timing:when:{result['cell']}/{result['corner']}/{output}/{related} names an arc "
                                 f"without conditional arcs")
            if not left_out:
                misses.append(f"when {result['cell']} {result['corner']} {output} {related}: conditional arcs left out of the Liberty, "
                              f"as signoff/pending lists it")
        try:
            text = liberty.fragment(result, kit, with_timing=not left_out, conditions_left_out=unconditional)
        except liberty.TableMiss as miss:
            misses.append(f"table {result['cell']} {result['corner']}: {miss}")
            fragment_path.unlink(missing_ok=True)
            continue
        files.write(fragment_path, text)
        for arc in result.get("timing", []):
            if not arc["kept"]:
                worst = max(arc["between"].items(), key=lambda item: item[1]["ratio"])
                misses.append(f"timing {result['cell']} {result['corner']} {arc['pin']} {arc['related']}: between-point error ratio "
                              f"{worst[1]['ratio']:.3f} in {worst[0]}, {worst[1]['error_ps']:+.2f} ps against ngspice's "
                              f"{worst[1]['ngspice_ps']:.2f} ps at {worst[1]['slew_ps']:g} ps and {worst[1]['load_ff']:g} fF, "
                              f"after {arc['rounds']} rounds of added index points")
        for state in result["states"]:
            for kind, stage in (("fit", state), ("propagation_fit", state.get("second"))):
                if stage is not None and stage["fit"] is not None and not fit.kept(stage):
                    misses.append(f"{kind} {result['cell']} {result['corner']} {state['output']} {state['when']}: "
                                  f"fit_error_ratio {_ratio(stage.get('fit_error_ratio'))} "
                                  f"fit_residual_ratio {_ratio(stage.get('fit_residual_ratio'))} "
                                  f"with {len(stage.get('segments') or [])} Eq. 17 segments")
    for result in results:
        for state in result["states"]:
            node = state["node"]
            if node["solver_ratio"] > 1:
                misses.append(f"solver {result['cell']} {result['corner']} {state['output']} {state['when']}: "
                              f"solver_ratio {node['solver_ratio']:.3f}, {node['solver_error_ps']:.3f} ps, {node['solver_worst']}")
    characterised = {}
    for result in results:
        characterised.setdefault(result["corner"], set()).add(result["cell"])
    merge(kit, out, project, list(characterised), characterised, progress, alone)
    return misses


def _ratio(value):
    return "missing" if value is None else f"{value:.3f}"


def merge(kit, out, project, corner_names, characterised=None, progress=print, alone=False, target=None):
    """Each corner's library from the fresh fragments under out, and the committed ones of cells not built afresh.

    characterised maps a corner to the cells of this run. Only their fragments under out count
    as fresh, and a committed fragment of such a cell is never used, so a cell whose table
    missed stays out. Without it, every fragment under out is fresh. The libraries go to
    target, or to out's liberty folder.
    """
    out = Path(out)
    folder = Path(target) if target else out / "liberty"
    for corner in sorted(set(corner_names), key=[entry.name for entry in kit.corners].index):
        fresh = {path.stem: path for path in sorted(kit.fragments(out, corner).glob("*.lib"))}
        committed = {} if alone else {path.stem: path for path in sorted(kit.fragments(project, corner).glob("*.lib"))}
        if characterised is not None:
            run = characterised.get(corner, set())
            fresh = {name: path for name, path in fresh.items() if name in run}
            committed = {name: path for name, path in committed.items() if name not in run}
        chosen = {**committed, **fresh}
        if not chosen:
            raise UsageError(f"no Liberty fragment for corner {corner}")
        library = folder / f"{liberty.library_name(kit, kit.corner(corner))}.lib"
        files.write(library, liberty.merge([chosen[name] for name in sorted(chosen)], kit.corner(corner), kit))
        kept = sorted(set(committed) - set(fresh))
        progress(f"wrote {library} ({len(fresh)} fresh fragments" + (f", committed {', '.join(kept)})" if kept else ")"))


def update_committed(kit, out, project, cell_names):
    """Copy the run's baselines and fragments over the committed ones, then merge the committed libraries."""
    out, project = Path(out), Path(project)
    for cell in cell_names:
        files.write(kit.baselines(project) / f"{cell}.txt", (kit.baselines(out) / f"{cell}.txt").read_text())
        for corner in kit.corners:
            built = kit.fragments(out, corner.name) / f"{cell}.lib"
            committed = kit.fragments(project, corner.name) / f"{cell}.lib"
            if built.exists():
                files.write(committed, built.read_text())
            else:
                committed.unlink(missing_ok=True)
    for corner in kit.corners:
        fragments = sorted(kit.fragments(project, corner.name).glob("*.lib"))
        target = project / "liberty" / f"{liberty.library_name(kit, corner)}.lib"
        if fragments:
            files.write(target, liberty.merge(fragments, corner, kit))
        else:
            target.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ecglitchwatch")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="characterise cells at corners and write baselines and Liberty under --out")
    run.add_argument("--kit", default=KIT)
    run.add_argument("--cells", nargs="+", default=None, help="default: the kit's cells")
    run.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    run.add_argument("--jobs", type=int, default=None, help="workers, one ngspice thread each (default: all cores)")
    run.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")
    run.add_argument("--update-baselines", action="store_true", help="also rewrite the committed baselines/ and liberty/")
    run.add_argument("--alone", action="store_true", help="libraries of this run's cells only, with no committed fragment merged")
    add_receiver_argument(run)
    add_option_arguments(run)

    combine = commands.add_parser("merge", help="merge fragments under --out with the committed ones into each corner's library")
    combine.add_argument("--kit", default=KIT)
    combine.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    combine.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")
    combine.add_argument("--liberty", default=None, help="the folder of the merged libraries (default: OUT/liberty)")

    summary = commands.add_parser("report", help="summarise results under --out")
    summary.add_argument("--kit", default=KIT)
    summary.add_argument("--cells", nargs="+", default=None, help="default: the kit's cells")
    summary.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    summary.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")

    drawing = commands.add_parser("plot", help="draw the charge-versus-width curves of every output-state as PNG under --out/plots")
    drawing.add_argument("--kit", default=KIT)
    drawing.add_argument("--cells", nargs="+", default=None, help="default: the kit's cells")
    drawing.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    drawing.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")

    comparing = commands.add_parser("diff", help="diff the baselines of the last run under --out against the committed ones, "
                                                 "or with --corners compare two corners, or with --kits two kits' twin cells")
    comparing.add_argument("--kit", default=KIT)
    comparing.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")
    comparing.add_argument("--baselines", default=None, help="the committed baselines and their bounds.toml (default: baselines/SHORT)")
    comparing.add_argument("--corners", nargs=2, metavar=("A", "B"), help="compare corner B against corner A, not gated")
    comparing.add_argument("--from-run", action="store_true", help="with --corners, read the baselines of the run under --out")
    comparing.add_argument("--kits", nargs=2, metavar=("A", "B"),
                           help="compare the twin cells of kit B against those of kit A at tt from the committed baselines, not gated")

    checking = commands.add_parser("check", help="characterise one cell at one corner, in some input states or all, and diff it")
    checking.add_argument("--kit", default=KIT)
    checking.add_argument("--cell", required=True)
    checking.add_argument("--corner", required=True)
    checking.add_argument("--state", nargs="+", default=None, help="input states by name, such as '!A&B' (default: all)")
    checking.add_argument("--jobs", type=int, default=None, help="workers, one ngspice thread each (default: all cores)")
    checking.add_argument("--out", default=None, help="default: check under the kit's run folder")
    checking.add_argument("--baselines", default=None, help="the committed baselines and their bounds.toml (default: baselines/SHORT)")
    add_receiver_argument(checking)
    add_option_arguments(checking)

    bounding = commands.add_parser("bound", help="characterise the CI sample at tt, ss and ff under the ngspice option variants and set the diff's bounds")
    bounding.add_argument("--kit", default=KIT)
    bounding.add_argument("--jobs", type=int, default=None, help="workers, one ngspice thread each (default: all cores)")
    bounding.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")
    bounding.add_argument("--reuse", action="store_true", help="measure the spreads from the variant runs already under --out/bound")
    add_receiver_argument(bounding)

    studying = commands.add_parser("study", help="run a study of the method and write its report under doc/")
    studying.add_argument("name", choices=["restoring-length", "tau-beta", "table-1", "breaks"])
    studying.add_argument("--kit", default=KIT)
    studying.add_argument("--jobs", type=int, default=None, help="workers, one ngspice thread each (default: all cores)")
    studying.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")
    studying.add_argument("--tau-beta", type=float, nargs="+", default=list(studies.TAU_BETAS_PS), metavar="PS",
                          help="the tau-beta study's values of tau_beta in ps (default: 0.5 1 2)")
    studying.add_argument("--reuse", action="store_true", help="write the report of tau-beta or table-1 from the results already under --out")

    timed = commands.add_parser("paths", help="time the chain of cells in OpenSTA and in ngspice at each corner, and gate the error")
    timed.add_argument("--kit", default=KIT)
    timed.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    timed.add_argument("--out", default=None, help="default: build for hd, build/SHORT for another kit")
    timed.add_argument("--liberty", default=None, help="the folder of the corners' libraries (default: OUT/liberty)")
    timed.add_argument("--jobs", type=int, default=None, help="workers, one corner and one ngspice thread each (default: all cores)")
    timed.add_argument("--update", action="store_true", help="also write the chains' Verilog and SPEF to paths/SHORT/")

    waiting = commands.add_parser("pending", help="check the pending list: no accuracy gate on it, and every miss of a run listed")
    waiting.add_argument("--kit", default=KIT)
    waiting.add_argument("list")
    waiting.add_argument("--misses", nargs="+", help="a run's reports/misses.txt, and reports/paths_misses.txt")

    arguments = parser.parse_args(argv)
    project = Path.cwd()
    try:
        kit = kits.kit(arguments.kit)
        _kit_defaults(kit, arguments)
        if arguments.command == "characterise":
            return _characterise(kit, arguments, project)
        if arguments.command == "merge":
            merge(kit, arguments.out, project, arguments.corners, target=arguments.liberty)
            return 0
        if arguments.command == "diff":
            if arguments.kits:
                return kit_diff(arguments, project)
            if arguments.corners:
                return corner_diff(kit, arguments)
            if arguments.from_run:
                raise UsageError("--from-run goes with --corners")
            return run_diff(arguments.out, arguments.baselines, kit=kit)
        if arguments.command == "check":
            return _check(kit, arguments, project)
        if arguments.command == "bound":
            return _bound(kit, arguments, project)
        if arguments.command == "study":
            return _study(kit, arguments, project)
        if arguments.command == "paths":
            return _paths(kit, arguments, project)
        if arguments.command == "pending":
            problems = pending.check(arguments.list, arguments.misses)
            for problem in problems:
                print(f"ecglitchwatch: {problem}", file=sys.stderr)
            return 1 if problems else 0
        if arguments.command == "report":
            results = _results(Path(arguments.out) / "results", kit, arguments.cells, arguments.corners)
            print(report.summary(results) + "\n" + report.node_summary(results) + "\n" + report.timing_summary(results), end="")
            return 0
        if arguments.command == "plot":
            from . import plot

            results = _results(Path(arguments.out) / "results", kit, arguments.cells, arguments.corners)
            try:
                written = plot.plot_results(results, Path(arguments.out) / "plots")
            except ValueError as error:
                raise UsageError(str(error)) from None
            print(f"wrote {len(written)} plots under {Path(arguments.out) / 'plots'}")
            return 0
    except BenchError as error:
        print(f"ecglitchwatch: {error}", file=sys.stderr)
        return error.exit_code
    except Exception:  # a crash is a failed run, never the exit 1 of a bound exceeded
        traceback.print_exc()
        return RunError.exit_code
    return 2


def _kit_defaults(kit, arguments):
    """The defaults that follow the kit: its run folder, its committed baselines and its cells."""
    if getattr(arguments, "out", "") is None:
        arguments.out = str(Path(kit.out) / "check") if arguments.command == "check" else kit.out
    if getattr(arguments, "baselines", "") is None:
        arguments.baselines = str(kit.baselines())
    if getattr(arguments, "cells", "") is None:
        arguments.cells = list(kit.cells)


def add_receiver_argument(parser):
    parser.add_argument("--receiver", nargs="?", const="", default=None, metavar="CELL",
                        help="put the kit's receiver behind every struck output through a 2 fF net, in place of the 5 fF "
                             "capacitor, and measure the second stage at its output (CELL, where given, must be that receiver)")


def chosen_setup(kit, arguments, project):
    """The strike setup: the kit's receiver with --receiver, else the load capacitor of every run today."""
    if getattr(arguments, "receiver", None) is None:
        return DEFAULT_SETUP
    return characterise.receiver_setup(kit, project, arguments.receiver or None)


def add_option_arguments(parser):
    parser.add_argument("--option", action="append", default=[], metavar="NAME=VALUE",
                        help="an ngspice option of the strike and timing decks, from our table of options (repeatable)")
    parser.add_argument("--step-ps", type=float, default=None, help="the strike deck's transient step (default: 0.1)")


def chosen_options(arguments):
    """The decks' options from --option and --step-ps, each checked against our table before any run."""
    return Options.from_settings([ngspice_options.parse(setting) for setting in arguments.option], arguments.step_ps)


RUN_RECORD = "run.json"


def record_run(out, cells, corners, chosen, status, failures=(), counters=None):
    """The run's own record under out, which diff reads: what was run, whether every job finished, and its strike counters."""
    record = {"cells": list(cells), "corners": list(corners), "states": None if chosen is None else list(chosen),
              "status": status, "failures": [f"{cell} at {corner}: {error}" for cell, corner, error in failures]}
    if counters is not None:
        record["counters"] = counters
    files.write(Path(out) / RUN_RECORD, json.dumps(record, indent=1) + "\n")


def read_run(out):
    path = Path(out) / RUN_RECORD
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise UsageError(f"missing run record {path} (run: ecglitchwatch characterise or check)") from None
    except ValueError as error:
        raise UsageError(f"{path}: {error}") from None

    def names(value):
        return isinstance(value, list) and value and all(isinstance(name, str) for name in value)

    if not isinstance(record, dict) or record.get("status") not in ("running", "failed", "done") or not names(record.get("cells")) \
            or not names(record.get("corners")) or not (record.get("states") is None or names(record["states"])):
        raise UsageError(f"{path}: garbled run record")
    if record["status"] != "done":
        problem = "; ".join(record.get("failures") or []) or "it did not finish"
        raise RunError(f"the run under {out} failed, so there is nothing to diff: {problem}")
    return record


def run_diff(out, committed, printer=print, kit=kits.HD):
    """Diff the run under out against the committed baselines; returns the exit code."""
    record = read_run(out)
    bounds = read_bounds(Path(committed) / "bounds.toml")
    comparison = diff.Comparison(bounds)
    differences = {}
    for cell in record["cells"]:
        old = baseline.parse(Path(committed) / f"{cell}.txt")
        new = baseline.parse(kit.baselines(out) / f"{cell}.txt")
        if new["conditions"] is None:
            raise UsageError(f"{new['path']}: the run's baseline records no conditions")
        differences[cell] = conditions.compare(old["conditions"], new["conditions"], set(record["corners"]))
        diff.compare_cell(cell, old, new, bounds, set(record["corners"]), record["states"], comparison)
    title = f"ecglitchwatch diff: {kit.baselines(out)} against {committed}, " \
            f"{', '.join(record['cells'])} at {', '.join(record['corners'])}" + (f" in {' '.join(record['states'])}" if record["states"] else "")
    every = [difference for found in differences.values() for difference in found]
    printer(diff.render(comparison, title, conditions.render(differences), conditions.changed(every)), end="")
    return 1 if comparison.faults() else 0


def corner_diff(kit, arguments):
    """Corner B against corner A, from the committed baselines or from the run under --out."""
    first, second = arguments.corners
    for name in (first, second):
        kit.corner(name)
    if arguments.from_run:
        record = read_run(arguments.out)
        missing = [name for name in (first, second) if name not in record["corners"]]
        if missing:
            raise UsageError(f"the run under {arguments.out} has no corner {missing[0]} (it ran {', '.join(record['corners'])})")
        folder, names = kit.baselines(arguments.out), record["cells"]
    else:
        folder, names = Path(arguments.baselines), list(kit.cells)
    comparison = corners.compare(corners.load(folder, names), first, second)
    print(corners.render(comparison, f"ecglitchwatch diff --corners: {folder}, {second} against {first}"), end="")
    return 0


def kit_diff(arguments, project):
    """The twin cells of kit B against those of kit A at tt, from the committed baselines and fragments under project."""
    if arguments.corners or arguments.from_run:
        raise UsageError("--kits goes with neither --corners nor --from-run")
    first, second = (kits.kit(name) for name in arguments.kits)
    comparison = twins.compare(first, second, project)
    title = f"ecglitchwatch diff --kits: {first.baselines(project)} and {second.baselines(project)}, " \
            f"{second.name} against {first.name} at {twins.CORNER}"
    print(twins.render(comparison, title), end="")
    return 0


def _check(kit, arguments, project):
    out = Path(arguments.out)
    kit.check_cell(arguments.cell)
    corner = kit.corner(arguments.corner)
    options = chosen_options(arguments)
    setup = chosen_setup(kit, arguments, project)

    # the baseline and the bounds, before any strike
    bounds = read_bounds(Path(arguments.baselines) / "bounds.toml")
    committed = baseline.parse(Path(arguments.baselines) / f"{arguments.cell}.txt")
    if setup.receiver is not None and committed.get("second") and bounds.second is None:
        raise UsageError(f"{bounds.path}: no second-stage bounds, which the check of {arguments.cell}'s second stage needs "
                         "(run: ecglitchwatch bound --receiver)")
    held = {key[2] for key in committed["states"] if key[0] == corner.name}
    if not held:
        raise UsageError(f"{committed['path']}: no state of {arguments.cell} at {corner.name}")
    for name in arguments.state or []:
        if name not in held:
            raise UsageError(f"{committed['path']}: {arguments.cell} has no state {name!r} at {corner.name} "
                             f"(it has {' '.join(sorted(held))})")

    record_run(out, [arguments.cell], [arguments.corner], arguments.state, "running")
    (kit.baselines(out) / f"{arguments.cell}.txt").unlink(missing_ok=True)
    results, failures = characterise.run_all(kit.name, [arguments.cell], [arguments.corner], project, out / "runs", arguments.jobs,
                                             options=options, chosen=arguments.state, setup=setup)
    if failures:
        record_run(out, [arguments.cell], [arguments.corner], arguments.state, "failed", failures)
        for cell, corner, error in failures:
            print(f"ecglitchwatch: {cell} at {corner} failed: {error}", file=sys.stderr)
        return max(error.exit_code for _, _, error in failures)
    characterise.save(results[0], out / "results")
    files.write(kit.baselines(out) / f"{arguments.cell}.txt", baseline.render(arguments.cell, results))
    record_run(out, [arguments.cell], [arguments.corner], arguments.state, "done", counters=characterise.strike_counters(results))
    shutil.rmtree(out / "runs", ignore_errors=True)
    return run_diff(out, arguments.baselines, kit=kit)


def _characterise(kit, arguments, project):
    out = Path(arguments.out)
    options = chosen_options(arguments)
    setup = chosen_setup(kit, arguments, project)
    if setup.receiver is not None and (arguments.update_baselines or not arguments.alone):
        raise UsageError("--receiver goes with --alone and without --update-baselines while every kit's committed baselines and "
                         "fragments are loaded by the capacitor, so that no library mixes the two loads")
    for corner in arguments.corners:
        kit.corner(corner)
    for cell in arguments.cells:
        kit.check_cell(cell)
    if arguments.update_baselines and set(arguments.corners) != {corner.name for corner in kit.corners}:
        raise UsageError("--update-baselines needs every corner, because a baseline holds them all")
    left_out = pending.timing_left_out(project / "signoff" / "pending", kit)
    for cell, _ in left_out:
        kit.check_cell(cell)
    unconditional = pending.conditions_left_out(project / "signoff" / "pending", kit)
    record_run(out, arguments.cells, arguments.corners, None, "running")
    results, failures = characterise.run_all(kit.name, arguments.cells, arguments.corners, project, out / "runs", arguments.jobs,
                                             options=options, with_timing=True, setup=setup)
    for result in results:
        characterise.save(result, out / "results")
    if failures:
        record_run(out, arguments.cells, arguments.corners, None, "failed", failures)
        for cell, corner, error in failures:
            print(f"ecglitchwatch: {cell} at {corner} failed: {error}", file=sys.stderr)
        print("ecglitchwatch: no baseline or Liberty was written" + (", and the committed baselines were left as they were"
                                                                     if arguments.update_baselines else ""), file=sys.stderr)
        return max(error.exit_code for _, _, error in failures)
    misses = write_models(results, kit, out, project, timing_left_out=left_out, conditions_left_out=unconditional, alone=arguments.alone)
    reports = out / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "misses.txt").write_text("".join(f"{miss}\n" for miss in misses))
    (reports / "characterise.md").write_text(report.summary(results) + "\n" + report.segment_summary(results) + "\n"
                                             + report.strike_summary(results))
    (reports / "node_model.md").write_text(report.node_model(results))
    (reports / "timing.md").write_text(report.timing(results))
    print(report.summary(results), end="")
    print("\n" + report.segment_summary(results), end="")
    print("\n" + report.timing_summary(results), end="")
    print("\n" + report.node_summary(results), end="")
    for miss in misses:
        print(f"miss: {miss}")
    record_run(out, arguments.cells, arguments.corners, None, "done", counters=characterise.strike_counters(results))
    if arguments.update_baselines:
        update_committed(kit, out, project, arguments.cells)
        print("committed baselines/ and liberty/ rewritten")
    shutil.rmtree(out / "runs", ignore_errors=True)
    return 0


def _study(kit, arguments, project):
    out = Path(arguments.out) / "study" / arguments.name
    if arguments.name in ("tau-beta", "table-1"):
        return _study_method(kit, arguments, project, out)
    if arguments.reuse:
        raise UsageError("--reuse goes with the tau-beta and table-1 studies")
    if arguments.name == "breaks":
        probes, record = breaks.run(kit, project, out, arguments.jobs)
        print(f"wrote {breaks.write(project, probes, record)}")
        shutil.rmtree(out / "runs", ignore_errors=True)
        return 0
    rows, bounds, record = restoring.run(kit, project, out, arguments.jobs)
    chosen = restoring.write(kit, project, rows, bounds, record)
    shutil.rmtree(out / "runs", ignore_errors=True)
    for row in rows:
        print(f"{row['cell']} {row['output']} {row['level']} {row['state']}: {', '.join(name for name, *_ in row['transistors'])} doubled, "
              f"Qcrit {row['qcrit_before_fc']:.4f} -> {row['qcrit_after_fc']:.4f} fC, shift {row['shift_fc']:+.4f} fC"
              + (" beyond the charge bound" if row["beyond"] else " within the charge bound"))
    print(f"wrote {project / restoring.document_path(kit)}" + (f" and {project / restoring.patch_path(kit)}" if chosen else ""))
    if chosen is None:
        print("ecglitchwatch: no row moves Qcrit beyond the charge bound, so no cell can carry the fault", file=sys.stderr)
        return 1
    print(f"picked {chosen['cell']} {chosen['output']} {chosen['level']} in state {chosen['state']}")
    return 0


def _study_method(kit, arguments, project, out):
    """The tau-beta or the Table 1 study: its runs (or the saved results with --reuse), then its report."""
    if arguments.name == "tau-beta":
        values = studies.tau_betas(arguments.tau_beta)
        data = studies.load(out) if arguments.reuse else studies.run_tau_beta(kit, project, out, values, arguments.jobs)
        written = [studies.write_tau_beta(project, data)]
    else:
        data = studies.load(out) if arguments.reuse else studies.run_table_one(kit, project, out, arguments.jobs)
        written = list(studies.write_table_one(project, data, arguments.out))
    shutil.rmtree(out / "runs", ignore_errors=True)
    print(f"{studies.run_line(data)}")
    print("wrote " + " and ".join(str(path) for path in written))
    return 0


def _bound(kit, arguments, project):
    root = Path(arguments.out) / "bound"
    setup = chosen_setup(kit, arguments, project)
    if not arguments.reuse:
        failed = bound.run(kit, project, root, arguments.jobs, setup=setup)
        if failed:
            for label, cell, corner, error in failed:
                print(f"ecglitchwatch: {label} {cell} at {corner} failed: {error}", file=sys.stderr)
            print("ecglitchwatch: no bound was written", file=sys.stderr)
            return max(error.exit_code for *_, error in failed)
        shutil.rmtree(root / "runs", ignore_errors=True)
    measured, charge, width = bound.settle(root, project, kit=kit, setup=setup)
    print(f"largest Qcrit spread {measured['qcrit'][0]:.4f} fC, charge bound {charge:.2f} fC")
    print(f"largest width spread {measured['width'][0]:.3f} ps, width bound {width:.1f} ps")
    if measured.get("second"):
        second_charge, second_width = bound.stage_bounds(measured["second"])
        print(f"second stage: largest Qcrit2 spread {measured['second']['qcrit'][0]:.4f} fC, charge bound {second_charge:.2f} fC")
        print(f"second stage: largest width spread {measured['second']['width'][0]:.3f} ps, width bound {second_width:.1f} ps")
    print(f"wrote {project / bound.bounds_file(kit)} and its section of {project / bound.DOCUMENT}")
    return 0


def _paths(kit, arguments, project):
    out = Path(arguments.out)
    folder = Path(arguments.liberty) if arguments.liberty else out / "liberty"
    corners = [kit.corner(name) for name in arguments.corners]
    libraries = {corner.name: folder / f"{liberty.library_name(kit, corner)}.lib" for corner in corners}
    for path in libraries.values():
        if not path.exists():
            raise UsageError(f"missing library {path}")
    records, failed = paths.run_all(kit, corners, libraries, project, out / "paths", arguments.jobs)
    for corner, error in failed:
        print(f"ecglitchwatch: paths at {corner} failed: {error}", file=sys.stderr)
    if failed:
        return max(error.exit_code for _, error in failed)
    records.sort(key=lambda record: arguments.corners.index(record["corner"]))
    text = paths.report(records, f"Timed paths of {kit.name}: OpenSTA against ngspice, libraries under {folder}")
    reports = out / "reports"
    files.write(reports / "paths.md", text)
    files.write(reports / "paths_misses.txt", "".join(f"{line}\n" for line in paths.misses(records)))
    print(text, end="")
    for line in paths.misses(records):
        print(f"miss: {line}")
    problems = paths.failures(records)
    for line in problems:
        print(f"ecglitchwatch: {line}", file=sys.stderr)
    if problems:
        return 1
    if arguments.update:
        for record in records:
            for suffix in ("v", "spef"):
                files.write(paths.committed(project, kit, record["corner"], suffix),
                            (out / "paths" / record["corner"] / f"chain.{suffix}").read_text())
    return 0
