"""Shared helpers: the closed-form RC node of Eq. 4 and benches on the test subcircuits."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ecglitchwatch import cells, kits, strike

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
FAULTS = TESTS / "faults"
PACKAGE = TESTS.parent / "ecglitchwatch"

TAU_ALPHA = 5e-12
TAU_BETA = 1e-12
VDD = 1.8
CORNER = kits.Corner("tt", "tt", VDD, 25, "none")
HEADER = ".temp 25\n.param vdd=1.8\n"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def excursion(t, charge_fc, r, c):
    """Eq. 4: how far the node has moved from its held level t seconds after the strike starts."""
    ipeak = charge_fc * 1e-15 / (TAU_ALPHA - TAU_BETA)
    rc = r * c
    return ipeak * r * (TAU_ALPHA / (TAU_ALPHA - rc) * (math.exp(-t / TAU_ALPHA) - math.exp(-t / rc))
                        - TAU_BETA / (TAU_BETA - rc) * (math.exp(-t / TAU_BETA) - math.exp(-t / rc)))


def excursion_slope(t, charge_fc, r, c):
    ipeak = charge_fc * 1e-15 / (TAU_ALPHA - TAU_BETA)
    rc = r * c
    return ipeak * r * (TAU_ALPHA / (TAU_ALPHA - rc) * (math.exp(-t / rc) / rc - math.exp(-t / TAU_ALPHA) / TAU_ALPHA)
                        - TAU_BETA / (TAU_BETA - rc) * (math.exp(-t / rc) / rc - math.exp(-t / TAU_BETA) / TAU_BETA))


def bisect(function, low, high, steps=200):
    """A root of function between low and high, where its sign differs at the two ends."""
    low_positive = function(low) > 0
    assert (function(high) > 0) != low_positive, "no sign change in the bracket"
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == low_positive:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def peak_time(r, c):
    # The node still rises when the strike current peaks, so the bracket starts there.
    current_peak = math.log(TAU_ALPHA / TAU_BETA) * TAU_ALPHA * TAU_BETA / (TAU_ALPHA - TAU_BETA)
    return bisect(lambda t: excursion_slope(t, 1.0, r, c), current_peak, 20 * (r * c + TAU_ALPHA))


def peak_per_fc(r, c):
    return excursion(peak_time(r, c), 1.0, r, c)


def exact_qcrit(r, c, vdd=VDD):
    """The charge in fC whose Eq. 4 peak is exactly Vdd/2."""
    return vdd / 2 / peak_per_fc(r, c)


def eq5_width_ps(charge_fc, r, c, vdd=VDD):
    """Distance between the two roots of Eq. 5, in ps."""
    top = peak_time(r, c)
    assert excursion(top, charge_fc, r, c) > vdd / 2, "the charge does not reach Vdd/2"

    def crossing(t):
        return excursion(t, charge_fc, r, c) - vdd / 2

    first = bisect(crossing, 1e-15, top)
    second = bisect(crossing, top, 50 * (r * c + TAU_ALPHA))
    return (second - first) * 1e12


def case_params(name):
    """The .param values of a test subcircuit in tests/cases."""
    found = {}
    for line in (CASES / f"{name}.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            found.update((key, float(value)) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    return found


def case_cell(name):
    return cells.Cell(name, PORTS, ("A",), ("Y",), SUPPLIES, 1.0)


def open_bench(name, folder):
    return strike.Bench(case_cell(name), CORNER, kits.HD, folder, HEADER, CASES / f"{name}.spice", strike.Setup(load_ff=0))


def patched_copy(folder, patch_name):
    """A copy of the package under folder with one patch of tests/faults applied."""
    shutil.copytree(PACKAGE, Path(folder) / "ecglitchwatch", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "-d", str(folder), "-i", str(FAULTS / patch_name)],
                   check=True, capture_output=True, text=True)
    return Path(folder)


# Runs in a child interpreter whose PYTHONPATH holds a patched copy of the package
PROBE = """
import json, sys
import ecglitchwatch
from ecglitchwatch import cells, kits, strike
from ecglitchwatch.errors import RunError

name, netlist, folder, tau_beta = sys.argv[1:5]
cell = cells.Cell(name, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), ("VGND", "VNB", "VPB", "VPWR"), 1.0)
corner = kits.Corner("tt", "tt", 1.8, 25, "none")
outcome = {"package": ecglitchwatch.__file__, "error": None, "message": ""}
try:
    setup = strike.Setup(load_ff=0, tau_beta_ps=float(tau_beta)) if tau_beta else strike.Setup(load_ff=0)
    strike.Bench(cell, corner, kits.HD, folder, ".temp 25\\n.param vdd=1.8\\n", netlist, setup).close()
except RunError as error:
    outcome.update(error=type(error).__name__, message=str(error))
print(json.dumps(outcome))
"""


def probe_bench(root, name, folder, tau_beta_ps=None):
    """Open a Bench on a test subcircuit with the package found under root; the outcome as a dict.

    tau_beta_ps, where given, sets the strike's tau_beta; the default setup is used otherwise.
    """
    done = subprocess.run([sys.executable, "-c", PROBE, name, str(CASES / f"{name}.spice"), str(folder),
                           "" if tau_beta_ps is None else repr(tau_beta_ps)],
                          env=dict(os.environ, PYTHONPATH=str(root)), cwd=root, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    outcome = json.loads(done.stdout.strip().splitlines()[-1])
    assert Path(outcome["package"]).resolve().is_relative_to(Path(root).resolve())
    return outcome


# Opens a Bench on one kit cell with the package found under the child's PYTHONPATH
PROBE_KIT = """
import json, sys
import ecglitchwatch
from ecglitchwatch import cells, kits, strike
from ecglitchwatch.errors import RunError

name, corner_name, netlist, folder = sys.argv[1:5]
kit = kits.HD
corner = kit.corner(corner_name)
cell = cells.load(kit, name, netlist)
outcome = {"package": ecglitchwatch.__file__, "error": None, "message": ""}
try:
    strike.Bench(cell, corner, kit, folder, kits.header(kit, corner), netlist).close()
except RunError as error:
    outcome.update(error=type(error).__name__, message=str(error))
print(json.dumps(outcome))
"""


def probe_kit_bench(root, name, corner, folder):
    """Open a Bench on a kit cell's extracted netlist with the package found under root; the outcome as a dict."""
    netlist = kits.HD.netlist(name, TESTS.parent)
    done = subprocess.run([sys.executable, "-c", PROBE_KIT, name, corner, str(netlist), str(folder)],
                          env=dict(os.environ, PYTHONPATH=str(root)), cwd=root, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    outcome = json.loads(done.stdout.strip().splitlines()[-1])
    assert Path(outcome["package"]).resolve().is_relative_to(Path(root).resolve())
    return outcome


def run_against_own_deck(tmp_path, deck, script, roots, arguments, project):
    """Our own deck in ngspice beside the bench script in a child interpreter per package root, all at once.

    roots maps a name to the folder whose package the child imports, and arguments(name) gives
    the script's arguments after the project and the run folder. Returns the folder of our own
    deck and each child's last printed line, read as JSON, with its package checked.
    """
    own = Path(tmp_path) / "own"
    own.mkdir()
    (own / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (own / "deck.cir").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(own), OMP_NUM_THREADS="1")
    running = {"own": subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=own, env=environment, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)}
    for name, root in roots.items():
        running[name] = subprocess.Popen([sys.executable, "-c", script, str(project), str(Path(tmp_path) / name.replace(" ", "_")),
                                          *arguments(name)], env=dict(os.environ, PYTHONPATH=str(root)), cwd=root,
                                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    outcomes = {}
    for name, process in running.items():
        output, errors = process.communicate(timeout=300)
        assert process.returncode == 0, f"{name}: {errors or output}"
        if name != "own":
            outcomes[name] = json.loads(output.strip().splitlines()[-1])
            assert Path(outcomes[name]["package"]).resolve().is_relative_to(Path(roots[name]).resolve())
    return own, outcomes
