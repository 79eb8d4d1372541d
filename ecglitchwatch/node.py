"""The node model of the paper's Section 3 for one output-state.

r and c are extracted from the transistor-level cell in its held state, and r' and u come from
the Fig. 5 line of the far-rail sweep that the inflexion already uses. From them we compute
Eqs. 8 and 9, and the widths of both equivalent circuits at the held-out charges, once with our
own solver and once with ngspice running the same circuit from a deck of its own.
"""

import math
from importlib import resources
from pathlib import Path
from string import Template

from . import STRIKE_DELAY_PS, TAU_ALPHA_PS, TAU_BETA_PS
from .errors import RunError
from .session import Session
from .solver import EXTENSIONS, STEPS, WINDOW_PS, glitches
from .strike import DEFAULT_SETUP, NoReturn, measure, read_wrdata
from .sweep import error_ratio

FREQUENCY_HZ = 1e9
NGSPICE_STEP_PS = 0.1
SOLVER_SHARE = 0.01
SOLVER_FLOOR_PS = 0.2

# A held-out charge whose glitch peaks this close to Vdd/2 in either circuit, in the solver or in
# ngspice, is solved again at steps FINE times shorter. There the width turns on tens of
# microvolts of the peak, which is below ngspice's own error at the plain 0.1 ps step
# (hdll's a21oi_1 at ss, RC node at 6.442 fC: 2.015 ps in ngspice at 0.1 ps, 1.808 ps at 0.005 ps).
THRESHOLD_BAND_V = 0.002
FINE = 5


def extract(bench, state, output, level):
    """r from the restoring current at Vdd/2, c from the output admittance at 1 GHz, load included."""
    current = bench.forced_current(state, output, bench.vdd / 2)
    # a high output is restored by current pushed into the node, a low one by current drawn out
    restoring = current if level == "high" else -current
    if not restoring > 0:
        raise RunError(f"{bench.cell.name} {output}: no restoring current toward the {level} rail at Vdd/2 ({current:.4g} A)")
    admittance = bench.output_admittance(state, output, FREQUENCY_HZ)
    c = admittance.imag / (2 * math.pi * FREQUENCY_HZ)
    if not c > 0:
        raise RunError(f"{bench.cell.name} {output}: output admittance {admittance:.4g} S has no capacitive part")
    return {"r_ohm": bench.vdd / 2 / restoring, "c_f": c}


def _exponent(r_ohm, c_f, tau_alpha_ps):
    """x ln(1/x) / (1 - x) with x = rc / tau_alpha, which tends to 1 as rc nears tau_alpha."""
    if not (r_ohm > 0 and c_f > 0 and tau_alpha_ps > 0):
        raise ValueError(f"Eqs. 8 and 9 need positive r, c and tau_alpha, not {r_ohm!r}, {c_f!r}, {tau_alpha_ps!r}")
    ratio = r_ohm * c_f / (tau_alpha_ps * 1e-12)
    if abs(1 - ratio) < 1e-9:
        return 1.0
    return ratio * math.log(1 / ratio) / (1 - ratio)


def t_max_ps(r_ohm, c_f, tau_alpha_ps=TAU_ALPHA_PS):
    """Eq. 8: rc tau_alpha / (tau_alpha - rc) ln(tau_alpha / rc)."""
    return tau_alpha_ps * _exponent(r_ohm, c_f, tau_alpha_ps)


def q_min_fc(r_ohm, c_f, vdd, tau_alpha_ps=TAU_ALPHA_PS, tau_beta_ps=TAU_BETA_PS):
    """Eq. 9, written as Vdd (tau_alpha - tau_beta) / (2 r) (tau_alpha / rc)^(rc / (tau_alpha - rc))."""
    return vdd * (tau_alpha_ps - tau_beta_ps) * 1e-12 / (2 * r_ohm) * math.exp(_exponent(r_ohm, c_f, tau_alpha_ps)) * 1e15


def solver_ratio(solver_ps, ngspice_ps):
    """Solver against ngspice on the same circuit, against max(1%, 0.2 ps); above 1 is a miss."""
    return abs(solver_ps - ngspice_ps) / max(SOLVER_SHARE * abs(ngspice_ps), SOLVER_FLOOR_PS)


def build_deck(node, title, setup=DEFAULT_SETUP):
    text = resources.files(__package__).joinpath("decks/node.sp").read_text()
    strike = "Gstrike 0 n shape 0 0" if node.level == "low" else "Gstrike n 0 shape 0 0"
    diode = "* none"
    if node.diode and node.level == "low":
        diode = f"Bdiode n 0 I = max(V(n) - {node.vdd + node.u_v:.10g}, 0) / {node.r_diode_ohm:.10g}"
    elif node.diode:
        diode = f"Bdiode 0 n I = max({-node.u_v:.10g} - V(n), 0) / {node.r_diode_ohm:.10g}"
    return Template(text).substitute(
        title=title, rail=f"{node.vdd if node.level == 'high' else 0:.10g}", r_ohm=f"{node.r_ohm:.10g}", c_f=f"{node.c_f:.10g}",
        td=f"{STRIKE_DELAY_PS:g}", tau_alpha=f"{setup.tau_alpha_ps:g}", tau_beta=f"{setup.tau_beta_ps:g}", strike=strike, diode=diode,
    )


class NodeDeck(Session):
    """One equivalent circuit in its own ngspice session."""

    def __init__(self, node, folder, title="equivalent circuit", setup=DEFAULT_SETUP, step_ps=NGSPICE_STEP_PS):
        super().__init__(build_deck(node, title, setup), folder, name="node.cir")
        self.node, self.setup, self.step_ps = node, setup, step_ps
        self.written = 0

    def glitches(self, charges_fc):
        """(width ps, extreme V) per charge; the window doubles as the solver's does."""
        found = []
        for charge in charges_fc:
            self.command([f"alter gstrike gain = {self.setup.ipeak(charge):.10e}"], kind="state")
            window = WINDOW_PS
            for extension in range(EXTENSIONS + 1):
                self.written += 1
                path = self.folder / f"node{self.written}.txt"
                stop = STRIKE_DELAY_PS + window
                self.command([f"tran {self.step_ps:g}p {stop:g}p 0 {self.step_ps:g}p", f"wrdata {path.name} v(n)",
                                      "destroy all"], kind="node")
                times, (volts,) = read_wrdata(path, 1)
                try:
                    found.append(measure(times, volts, self.node.vdd, self.node.level))
                except NoReturn:
                    if extension == EXTENSIONS:
                        raise
                    path.unlink()
                    window *= 2
                    continue
                path.unlink()
                break
        return found


def assess(node, qcrit_fc, held_widths, folder, title="equivalent circuit", setup=DEFAULT_SETUP):
    """Eqs. 8 and 9, and both circuits at the held-out charges, in the solver and in ngspice, struck with setup's taus.

    held_widths maps each held-out charge to its transistor-level width. The node model is the
    diode circuit, and its error against the transistor-level cell is reported, not gated. The
    solver's error against ngspice counts both circuits.
    """
    if not held_widths:
        raise ValueError("no held-out charges to compare the node model at")
    charges = sorted(held_widths)
    rc_solver, diode_solver, rc_ngspice, diode_ngspice = both_circuits(node, charges, Path(folder), title, setup)

    # near Vdd/2 again at the fine steps
    near = [index for index, charge in enumerate(charges)
            if any(abs(found[index][1] - node.vdd / 2) < THRESHOLD_BAND_V for found in (rc_solver, diode_solver, rc_ngspice, diode_ngspice))]
    if near:
        fine = both_circuits(node, [charges[index] for index in near], Path(folder) / "fine", title, setup, FINE)
        for plain, refined in zip((rc_solver, diode_solver, rc_ngspice, diode_ngspice), fine):
            for place, index in enumerate(near):
                plain[index] = refined[place]
    rc_solver, diode_solver, rc_ngspice, diode_ngspice = ([width for width, _ in found]
                                                          for found in (rc_solver, diode_solver, rc_ngspice, diode_ngspice))

    points, solver_rows = [], []
    for index, charge in enumerate(charges):
        measured = held_widths[charge]
        points.append([charge, measured, diode_solver[index], error_ratio(diode_solver[index], measured),
                       rc_solver[index], rc_ngspice[index], diode_ngspice[index]])
        solver_rows.append((solver_ratio(rc_solver[index], rc_ngspice[index]), abs(rc_solver[index] - rc_ngspice[index]), "rc", charge))
        solver_rows.append((solver_ratio(diode_solver[index], diode_ngspice[index]),
                            abs(diode_solver[index] - diode_ngspice[index]), "diode", charge))
    worst_node = max(points, key=lambda point: point[3])
    worst_solver = max(solver_rows)
    t_max = t_max_ps(node.r_ohm, node.c_f, setup.tau_alpha_ps)
    q_min = q_min_fc(node.r_ohm, node.c_f, node.vdd, setup.tau_alpha_ps, setup.tau_beta_ps)
    return {
        "r_ohm": node.r_ohm, "c_f": node.c_f, "t_max_ps": t_max, "q_min_fc": q_min, "q_min_ratio": q_min / qcrit_fc,
        "points": points,
        "node_error_ratio": worst_node[3], "node_error_ps": max(abs(point[2] - point[1]) for point in points),
        "node_worst_fc": worst_node[0],
        "solver_ratio": worst_solver[0], "solver_error_ps": max(row[1] for row in solver_rows),
        "solver_worst": f"{worst_solver[2]} at {worst_solver[3]:.4g} fC",
        "solver_fine_fc": [charges[index] for index in near],
    }


def both_circuits(node, charges, folder, title, setup, fine=1):
    """(width ps, extreme V) per charge of the RC and the diode circuit, in the solver and in ngspice, steps divided by fine."""
    rc_node = node.without_diode()
    taus = {"tau_alpha_ps": setup.tau_alpha_ps, "tau_beta_ps": setup.tau_beta_ps}
    rc_solver = glitches(rc_node, charges, STEPS * fine, **taus)
    diode_solver = glitches(node, charges, STEPS * fine, **taus)
    with NodeDeck(rc_node, folder / "rc", title + ", RC node", setup, NGSPICE_STEP_PS / fine) as deck:
        rc_ngspice = deck.glitches(charges)
    with NodeDeck(node, folder / "diode", title + ", with the drain diode", setup, NGSPICE_STEP_PS / fine) as deck:
        diode_ngspice = deck.glitches(charges)
    return rc_solver, diode_solver, rc_ngspice, diode_ngspice
