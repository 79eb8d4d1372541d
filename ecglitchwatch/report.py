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
    searches, strikes, seconds = [], 0, 0.0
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
        seconds += result["counters"]["seconds_per_strike"] * result["counters"]["strikes"]
    lines.append("")
    if searches:
        lines.append(f"Qcrit searches: {len(searches)}, runs per search mean {statistics.mean(searches):.2f}, worst {max(searches)}.")
    if strikes:
        lines.append(f"Strike runs: {strikes}, {seconds / strikes:.3f} s each on average.")
    return "\n".join(lines) + "\n"
