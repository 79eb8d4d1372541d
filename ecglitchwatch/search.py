"""Critical charge search, and the least critical charge over input states.

The objective g(Q) is the distance of the glitch's extreme voltage from Vdd/2, positive while
Vdd/2 is not reached. It moves smoothly with charge, where the width is zero below Qcrit and
gives the search nothing to follow.
"""

import math
from dataclasses import dataclass, field

from .errors import RunError

START_FC = 2.0
FACTOR = 4.0
BRACKET_STEPS = 10
CLOSE_RUNS = 20
TOLERANCE = 1e-3


@dataclass
class Search:
    qcrit_fc: float | None
    below_fc: float
    runs: int
    trials: list = field(default_factory=list)
    # the top of the bracket where no charge up to it reached Vdd/2, and then qcrit_fc is None
    filtered_fc: float | None = None


class SearchFailed(RunError):
    def __init__(self, message, trials):
        super().__init__(f"{message}; runs so far (fC, g): " + ", ".join(f"({q:.6g}, {g:.4g})" for q, g in trials))
        self.trials = trials


def find_qcrit(objective, start=START_FC, factor=FACTOR, bracket_steps=BRACKET_STEPS, close_runs=CLOSE_RUNS, tolerance=TOLERANCE,
               top_fc=None):
    """The least charge seen to reach Vdd/2, within a bracket narrower than tolerance.

    Bracketing multiplies or divides the charge by factor. The bracket is then closed by regula
    falsi on ln Q in its Illinois form: an end kept twice in a row has its g halved, and a
    bisection step is taken only when an end has been kept three times. top_fc, where given,
    caps the bracket: a search that has not reached Vdd/2 at the last charge not above it
    stops there, filtered up to that charge.
    """
    trials = []

    def run(charge):
        value = objective(charge)
        if not math.isfinite(value):
            raise SearchFailed(f"g({charge:.6g} fC) is {value}", trials)
        trials.append((charge, value))
        return value

    charge = start
    value = run(charge)
    if value > 0:
        low, g_low = charge, value
        for _ in range(bracket_steps):
            if top_fc is not None and charge * factor > top_fc * (1 + 1e-12):
                return Search(None, charge, len(trials), trials, filtered_fc=charge)
            charge *= factor
            value = run(charge)
            if value <= 0:
                break
            low, g_low = charge, value
        else:
            raise SearchFailed(f"no crossing up to {charge:.6g} fC after {bracket_steps} steps", trials)
        high, g_high = charge, value
    else:
        high, g_high = charge, value
        for _ in range(bracket_steps):
            charge /= factor
            value = run(charge)
            if value > 0:
                break
            high, g_high = charge, value
        else:
            raise SearchFailed(f"still crossing at {charge:.6g} fC after {bracket_steps} steps", trials)
        low, g_low = charge, value

    x_low, x_high = math.log(low), math.log(high)
    kept_end, kept_count = None, 0
    closing = 0
    while high / low - 1 >= tolerance:
        if closing == close_runs:
            raise SearchFailed(f"bracket ({low:.6g}, {high:.6g}) fC still wider than {tolerance:.1%} after {close_runs} runs", trials)
        bisect = kept_count >= 3
        if bisect:
            x = (x_low + x_high) / 2
        else:
            x = x_high - g_high * (x_high - x_low) / (g_high - g_low)
            # keep the step strictly inside the bracket
            margin = 1e-4 * (x_high - x_low)
            x = min(max(x, x_low + margin), x_high - margin)
        closing += 1
        value = run(math.exp(x))
        if value > 0:
            x_low, g_low, low = x, value, math.exp(x)
            kept = "high"
        else:
            x_high, g_high, high = x, value, math.exp(x)
            kept = "low"
        if bisect:
            kept_end, kept_count = None, 0
        elif kept == kept_end:
            kept_count += 1
        else:
            kept_end, kept_count = kept, 1
        if kept_count >= 2:
            if kept == "high":
                g_high /= 2
            else:
                g_low /= 2
    return Search(high, low, len(trials), trials)


def least(results):
    """The least Qcrit of (label, qcrit) pairs, and its label. Ties keep the first."""
    results = list(results)
    if not results:
        raise ValueError("no critical charges to compare")
    best_label, best = results[0]
    for label, value in results[1:]:
        if not math.isfinite(value):
            raise ValueError(f"critical charge of {label} is {value}")
        if value < best:
            best_label, best = label, value
    if not math.isfinite(best):
        raise ValueError(f"critical charge of {best_label} is {best}")
    return best_label, best
