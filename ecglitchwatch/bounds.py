"""The diff's charge and width bounds of each stage: the rule that sets each from a measured spread, and the committed bounds file.

The bound run (ecglitchwatch bound) measures the spreads and writes the file; the diff, the
check and the studies read it. Each bound is the least positive multiple of its step that is
at least twice the largest spread.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import UsageError

CHARGE_STEP_FC = 0.05
WIDTH_STEP_PS = 0.1
MARGIN = 2.0
SAME = 1e-9


def rule(spread, step):
    """The least positive multiple of step that is at least MARGIN times spread."""
    if not (math.isfinite(spread) and spread >= 0):
        raise ValueError(f"a spread must be a finite number at least 0, not {spread}")
    if not step > 0:
        raise ValueError(f"a step must be positive, not {step}")
    # a product that lands on a multiple must stay on it, whatever the float rounding
    count = math.ceil(round(MARGIN * spread / step, 9))
    return round(max(count, 1) * step, 9)


KEYS = ("charge_bound_fC", "width_bound_ps", "qcrit_spread_fC", "width_spread_ps", "run")
SECOND_TABLE = "second_stage"


@dataclass(frozen=True)
class Bounds:
    """One stage's bounds; the first stage's carry the second stage's under second, or None where the file has none."""

    charge_fc: float
    width_ps: float
    qcrit_spread_fc: float
    width_spread_ps: float
    run: str
    path: str
    second: "Bounds | None" = None


def read_bounds(path):
    """The committed bounds of both stages; each must be the rule's value for its recorded spread.

    The top-level keys are the first stage's and the [second_stage] table, where given, holds the
    same keys for the second stage.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise UsageError(f"missing bounds {path}: {error.strerror} (run: ecglitchwatch bound)") from None
    except tomllib.TOMLDecodeError as error:
        raise UsageError(f"{path}: {error}") from None
    for name, value in data.items():
        if isinstance(value, dict) and name != SECOND_TABLE:
            raise UsageError(f"{path}: unknown table [{name}], where only [{SECOND_TABLE}] belongs")
    second = None
    if SECOND_TABLE in data:
        table = data[SECOND_TABLE]
        if not isinstance(table, dict):
            raise UsageError(f"{path}: {SECOND_TABLE} must be a table of the second stage's bounds, not {table!r}")
        unknown = sorted(set(table) - set(KEYS))
        if unknown:
            raise UsageError(f"{path}: [{SECOND_TABLE}] has unknown keys {', '.join(unknown)}")
        second = _stage(table, path, f"[{SECOND_TABLE}] ")
    first = _stage(data, path, "")
    return Bounds(first.charge_fc, first.width_ps, first.qcrit_spread_fc, first.width_spread_ps, first.run, first.path, second)


def _stage(data, path, where):
    values = {}
    for name in KEYS[:4]:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise UsageError(f"{path}: {where}{name} must be a number at least 0, not {value!r}")
        values[name] = float(value)
    if not isinstance(data.get("run"), str) or not data["run"].strip():
        raise UsageError(f"{path}: {where}run must name the bound run that set the bounds")
    for name, spread, step in (("charge_bound_fC", "qcrit_spread_fC", CHARGE_STEP_FC), ("width_bound_ps", "width_spread_ps", WIDTH_STEP_PS)):
        expected = rule(values[spread], step)
        if abs(values[name] - expected) > SAME:
            raise UsageError(f"{path}: {where}{name} is {values[name]:g} where the rule gives {expected:g} for a spread of {values[spread]:g}")
    return Bounds(values["charge_bound_fC"], values["width_bound_ps"], values["qcrit_spread_fC"], values["width_spread_ps"],
                  data["run"], str(path))
