"""Short Markdown summaries of a characterisation run."""

import statistics

from .fit import kept


def _worst(values):
    values = [value for value in values if value is not None]
    return max(values) if values else None


def _format(value, spec):
    return "-" if value is None else format(value, spec)


def summary(results):
    lines = ["| cell | corner | output | level | least Qcrit (fC) | state | tau_fit (ps) | worst table ratio | worst fit ratio | worst fit residual | fits kept |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    searches, strikes, repeated, reruns, seconds, states = [], 0, 0, 0, 0.0, 0
    for result in results:
        for output in result["outputs"]:
            for level in ("high", "low"):
                rows = [state for state in result["states"] if state["output"] == output and state["level"] == level]
                if not rows:
                    continue
                state_name, qcrit = result["least"][output][level]
                taus = [state["fit"]["tau_ps"] for state in rows if state["fit"]]
                tau = "-" if not taus else (f"{taus[0]:.2f}" if len(taus) == 1 else f"{min(taus):.2f} to {max(taus):.2f}")
                lines.append(f"| {result['cell'].split('__')[-1]} | {result['corner']} | {output} | {level} | {qcrit:.3f} | {state_name} | {tau} | "
                             f"{_format(_worst(state['table_error_ratio'] for state in rows), '.3f')} | "
                             f"{_format(_worst(state['fit_error_ratio'] for state in rows), '.3f')} | "
                             f"{_format(_worst(state.get('fit_residual_ratio') for state in rows), '.3f')} | "
                             f"{sum(1 for state in rows if kept(state))} of {len(rows)} |")
        searches += result["counters"]["searches"]
        strikes += result["counters"]["strikes"]
        repeated += result["counters"]["repeated"]
        reruns += result["counters"]["reruns"]
        seconds += result["counters"]["strike_seconds"]
        states += result["counters"]["output_states"]
    lines.append("")
    if any("least_second" in result for result in results):
        lines += [second_summary(results), ""]
    if searches:
        lines.append(f"Qcrit searches: {len(searches)}, runs per search mean {statistics.mean(searches):.2f}, worst {max(searches)}.")
    if strikes:
        lines.append(f"Strikes: {strikes} over {states} output-states, {repeated} of them run again on a longer rung in {reruns} more runs. "
                     f"Strike time {seconds:.1f} s, {seconds / strikes:.3f} s per strike and {seconds / states:.2f} s per output-state.")
    return "\n".join(lines) + "\n"


def second_summary(results):
    """The second stage of a run with a receiver, per cell, corner, output and struck level: the least Qcrit2 with its state,
    the states filtered up to the grid's top and the worst ratios of the second tables and fits."""
    lines = ["| cell | corner | output | level | least Qcrit2 (fC) | state | filtered | worst table ratio | worst fit ratio | fits kept |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for output in result["outputs"]:
            for level in ("high", "low"):
                rows = [state["second"] for state in result["states"] if state["output"] == output and state["level"] == level]
                if not rows:
                    continue
                least = result["least_second"].get(output, {}).get(level)
                filtered = sum(1 for row in rows if row["filtered_fc"] is not None)
                lines.append(f"| {result['cell'].split('__')[-1]} | {result['corner']} | {output} | {level} | "
                             f"{'-' if least is None else format(least[1], '.3f')} | {'-' if least is None else least[0]} | "
                             f"{filtered} of {len(rows)} | {_format(_worst(row['table_error_ratio'] for row in rows), '.3f')} | "
                             f"{_format(_worst(row['fit_error_ratio'] for row in rows), '.3f')} | "
                             f"{sum(1 for row in rows if kept(row))} of {len(rows)} |")
    return "\n".join(lines)


def strike_summary(results):
    """Per cell and corner, the strikes, those run again on a longer rung, their more runs and the strike seconds."""
    lines = ["| cell | corner | output-states | strikes | run again | more runs | strike time (s) | s per strike | s per output-state |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        counters = result["counters"]
        states, strikes, seconds = counters["output_states"], counters["strikes"], counters["strike_seconds"]
        lines.append(f"| {result['cell'].split('__')[-1]} | {result['corner']} | {states} | {strikes} | {counters['repeated']} | {counters['reruns']} | "
                     f"{seconds:.1f} | {_format(seconds / strikes if strikes else None, '.3f')} | "
                     f"{_format(seconds / states if states else None, '.2f')} |")
    return "\n".join(lines) + "\n"


def segment_summary(results):
    """Per corner, the states whose Eq. 17 fit holds with one, two and three segments, the misses and those without a fit."""
    lines = ["| corner | one segment | two segments | three segments | misses | no fit |", "|---|---|---|---|---|---|"]
    corners = list(dict.fromkeys(result["corner"] for result in results))
    for corner in corners:
        counts = {"kept": {}, "missed": 0, "none": 0}
        for result in results:
            if result["corner"] != corner:
                continue
            for state in result["states"]:
                if state["fit"] is None:
                    counts["none"] += 1
                elif kept(state):
                    number = len(state.get("segments") or [])
                    counts["kept"][number] = counts["kept"].get(number, 0) + 1
                else:
                    counts["missed"] += 1
        lines.append(f"| {corner} | {counts['kept'].get(1, 0)} | {counts['kept'].get(2, 0)} | {counts['kept'].get(3, 0)} | "
                     f"{counts['missed']} | {counts['none']} |")
    return "\n".join(lines) + "\n"


def node_model(results):
    """One row per output-state: the node model's parameters, Eqs. 8 and 9 and its two width errors."""
    lines = ["| cell | corner | output | state | level | r (kohm) | c (fF) | r' (ohm) | u (V) | t_max (ps) | Q_min (fC) | Qcrit (fC) "
             "| Q_min/Qcrit | node model worst (ps) | node model worst ratio | at (fC) | solver against ngspice worst (ps) | solver ratio |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for state in result["states"]:
            node = state["node"]
            lines.append(f"| {result['cell'].split('__')[-1]} | {result['corner']} | {state['output']} | {state['when']} | {state['level']} | "
                         f"{node['r_ohm'] / 1000:.4f} | {node['c_f'] * 1e15:.3f} | {state['r_diode_ohm']:.2f} | {state['u_v']:.4f} | "
                         f"{node['t_max_ps']:.3f} | {node['q_min_fc']:.3f} | {state['qcrit_fc']:.3f} | {node['q_min_ratio']:.3f} | "
                         f"{node['node_error_ps']:.2f} | {node['node_error_ratio']:.3f} | {node['node_worst_fc']:.4g} | "
                         f"{node['solver_error_ps']:.4f} | {node['solver_ratio']:.4f} |")
    return "\n".join(lines) + "\n"


def _span(values, spec):
    return f"{format(min(values), spec)} to {format(max(values), spec)}"


def node_summary(results):
    """Per cell and corner: ranges of r, c and Q_min/Qcrit, and the worst of both width errors."""
    lines = ["| cell | corner | r (kohm) | c (fF) | Q_min/Qcrit | solver against ngspice worst (ps) | node model against cell worst (ps) |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        nodes = [state["node"] for state in result["states"]]
        lines.append(f"| {result['cell'].split('__')[-1]} | {result['corner']} | {_span([node['r_ohm'] / 1000 for node in nodes], '.3f')} | "
                     f"{_span([node['c_f'] * 1e15 for node in nodes], '.2f')} | {_span([node['q_min_ratio'] for node in nodes], '.3f')} | "
                     f"{max(node['solver_error_ps'] for node in nodes):.4f} | {max(node['node_error_ps'] for node in nodes):.2f} |")
    return "\n".join(lines) + "\n"


def timing(results):
    """One row per arc: sense, side states, grid, added index points, worst between-point error and runs."""
    lines = ["| cell | corner | arc | sense | side states | grid | added points | worst between ratio | in table | at (ps, fF) | kept | runs |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for arc in result.get("timing", []):
            table, worst = max(arc["between"].items(), key=lambda item: item[1]["ratio"])
            added = len(arc["added"]["index_1_ps"]) + len(arc["added"]["index_2_ff"])
            lines.append(f"| {result['cell'].split('__')[-1]} | {result['corner']} | {arc['related']} to {arc['pin']} | {arc['sense']} | "
                         f"{' '.join(side['when'] for side in arc['side_states'])} | {len(arc['index_1_ps'])} by {len(arc['index_2_ff'])} | "
                         f"{added} | {worst['ratio']:.3f} | {table} | {worst['slew_ps']:g}, {worst['load_ff']:g} | "
                         f"{'yes' if arc['kept'] else 'no'} | {arc['runs']} |")
    return "\n".join(lines) + "\n"


def timing_summary(results):
    """Per cell and corner: arcs, runs, seconds per run, added index points, worst between-point ratio and fine-step shift."""
    lines = ["| cell | corner | arcs kept | timing runs | s per run | added index points | worst between ratio | worst fine-step shift (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        arcs = result.get("timing", [])
        if not arcs:
            continue
        fine = [max(row["delay_shift_pct"], row["slew_shift_pct"]) for arc in arcs for row in arc.get("fine", [])]
        counters = result["counters"]
        lines.append(f"| {result['cell'].split('__')[-1]} | {result['corner']} | {sum(arc['kept'] for arc in arcs)} of {len(arcs)} | "
                     f"{counters['timing_runs']} | {_format(counters['seconds_per_timing_run'], '.3f')} | "
                     f"{sum(len(arc['added']['index_1_ps']) + len(arc['added']['index_2_ff']) for arc in arcs)} | "
                     f"{max(arc['between_ratio'] for arc in arcs):.3f} | {_format(max(fine) if fine else None, '.3f')} |")
    return "\n".join(lines) + "\n"
