"""Our own transient solver for the two equivalent circuits of the struck node.

The RC node of Eq. 3 and the node with the forward-biased drain diode of Eq. 12 are integrated
with backward Euler or the trapezoidal rule over a fixed count of equal steps. The diode branch
is the paper's piecewise line, off up to Vdd + u past the held rail and of slope 1/r' beyond, so
every implicit step is solved exactly on one of its two pieces. The node is solved as its
excursion from the held rail and mirrored onto a falling output for the high level. All charges
of one call are integrated together, one column each.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import TAU_ALPHA_PS, TAU_BETA_PS
from .strike import NoReturn, measure

STEPS = 20000
WINDOW_PS = 500.0
EXTENSIONS = 3
METHODS = ("trap", "euler")
LEVELS = ("high", "low")


@dataclass(frozen=True)
class Node:
    """r and c of the struck node, and r' and u of its drain diode where the circuit has one."""

    r_ohm: float
    c_f: float
    vdd: float
    level: str
    r_diode_ohm: float | None = None
    u_v: float | None = None

    def __post_init__(self):
        for name in ("r_ohm", "c_f", "vdd"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"node model: {name} must be a positive number, not {value!r}")
        if self.level not in LEVELS:
            raise ValueError(f"node model: level must be high or low, not {self.level!r}")
        if (self.r_diode_ohm is None) != (self.u_v is None):
            raise ValueError("node model: the diode needs both r_diode_ohm and u_v")
        if self.r_diode_ohm is not None:
            if not math.isfinite(self.r_diode_ohm) or self.r_diode_ohm <= 0:
                raise ValueError(f"node model: r_diode_ohm must be a positive number, not {self.r_diode_ohm!r}")
            if not math.isfinite(self.u_v):
                raise ValueError(f"node model: u_v must be a number, not {self.u_v!r}")

    @property
    def diode(self):
        return self.r_diode_ohm is not None

    def without_diode(self):
        return Node(self.r_ohm, self.c_f, self.vdd, self.level)


def node_from(values, vdd, level, diode=True):
    """A Node from a results dict; a missing parameter is named."""
    wanted = ["r_ohm", "c_f"] + (["r_diode_ohm", "u_v"] if diode else [])
    for name in wanted:
        if values.get(name) is None:
            raise ValueError(f"node model parameter {name} is missing")
    return Node(vdd=vdd, level=level, **{name: float(values[name]) for name in wanted})


def waveforms(node, charges_fc, steps=STEPS, window_ps=WINDOW_PS, method="trap",
              tau_alpha_ps=TAU_ALPHA_PS, tau_beta_ps=TAU_BETA_PS):
    """Times (s) and node voltages over window_ps from the start of the strike, steps + 1 rows and one column per charge."""
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise ValueError(f"step count must be a positive whole number, not {steps!r}")
    if not window_ps > 0 or not math.isfinite(window_ps):
        raise ValueError(f"window must be a positive time, not {window_ps!r}")
    if method not in METHODS:
        raise ValueError(f"method must be one of {', '.join(METHODS)}, not {method!r}")
    charges = np.atleast_1d(np.asarray(charges_fc, float))
    if charges.ndim != 1 or charges.size == 0 or not np.all(np.isfinite(charges)) or np.any(charges <= 0):
        raise ValueError(f"charges must be positive numbers, not {charges_fc!r}")

    step = window_ps * 1e-12 / steps
    times = np.arange(steps + 1) * step
    alpha, beta = tau_alpha_ps * 1e-12, tau_beta_ps * 1e-12
    current = np.outer(np.exp(-times / alpha) - np.exp(-times / beta), charges * 1e-15 / (alpha - beta))
    conductance = 1 / node.r_ohm
    diode_conductance = 1 / node.r_diode_ohm if node.diode else 0.0
    knee = node.vdd + node.u_v if node.diode else math.inf

    # c (x1 - x0) / h = theta (I1 - G(x1)) + (1 - theta) (I0 - G(x0)), G(x) = x / r + max(x - knee, 0) / r'
    theta = 1.0 if method == "euler" else 0.5
    off = node.c_f / step + theta * conductance
    on = off + theta * diode_conductance
    excursion = np.zeros_like(current)
    for index in range(steps):
        before = excursion[index]
        drawn = conductance * before
        if node.diode:
            drawn = drawn + diode_conductance * np.maximum(before - knee, 0.0)
        right = node.c_f / step * before + theta * current[index + 1] + (1 - theta) * (current[index] - drawn)
        after = right / off
        if node.diode:
            after = np.where(after > knee, (right + theta * diode_conductance * knee) / on, after)
        excursion[index + 1] = after
    volts = excursion if node.level == "low" else node.vdd - excursion
    return times, volts


def glitches(node, charges_fc, steps=STEPS, window_ps=WINDOW_PS, method="trap", extensions=EXTENSIONS,
             tau_alpha_ps=TAU_ALPHA_PS, tau_beta_ps=TAU_BETA_PS):
    """(width ps, extreme V) per charge, measured at Vdd/2 as the bench measures a strike.

    The window of a charge whose glitch has not returned doubles, with the same step count, at
    most extensions times, and a glitch that has not returned by then raises NoReturn. Only those
    charges run again, so every other charge keeps the step of the first window, as each charge
    does in the ngspice deck of the same circuit.
    """
    charges = list(np.atleast_1d(np.asarray(charges_fc, float)))
    found = [None] * len(charges)
    waiting = list(range(len(charges)))
    window = window_ps
    for extension in range(extensions + 1):
        times, volts = waveforms(node, [charges[index] for index in waiting], steps, window, method, tau_alpha_ps, tau_beta_ps)
        late = []
        for column, index in enumerate(waiting):
            try:
                found[index] = measure(times, volts[:, column], node.vdd, node.level)
            except NoReturn:
                if extension == extensions:
                    raise
                late.append(index)
        if not late:
            return found
        waiting = late
        window *= 2
