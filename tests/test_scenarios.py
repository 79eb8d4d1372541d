"""Two of the user's changes end to end: a model drop and an ngspice option, each through `ecglitchwatch check` on inv_8 at tt."""

import os
import subprocess
import sys

from conftest import TESTS
from ecglitchwatch import kits

PROJECT = TESTS.parent
CELL = "sky130_fd_sc_hd__inv_8"
CHANGED = "libs.tech/combined/continuous/parameters_fet_tt.spice"
PARAMETER = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}"
# about +15 mV on the NMOS threshold, which moves Qcrit of state A by about -0.4 fC
DROPPED = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.005+corner_factor*0.0}"


def linked_pdk(root, change=None):
    """A PDK root of symbolic links to the real one; change, where given, rewrites the one file CHANGED."""
    real = kits.HD.root()
    top = root / kits.HD.pdk
    parts = CHANGED.split("/")
    for depth, name in enumerate(parts):
        here = top.joinpath(*parts[:depth])
        here.mkdir(parents=True)
        for entry in real.joinpath(*parts[:depth]).iterdir():
            if entry.name != name:
                (here / entry.name).symlink_to(entry)
    text = (real / CHANGED).read_text()
    if change:
        assert text.count(PARAMETER + "\n") == 1
        text = change(text)
    (top / CHANGED).write_text(text)
    return root


def check(tmp_path, pdk_root, *extra):
    environment = dict(os.environ, PYTHONPATH=str(PROJECT), PDK_ROOT=str(pdk_root))
    done = subprocess.run([sys.executable, "-m", "ecglitchwatch", "check", "--cell", CELL, "--corner", "tt", "--jobs", "2",
                           "--out", str(tmp_path / "check"), *extra], cwd=PROJECT, env=environment, capture_output=True, text=True,
                          check=False)
    # the report is on stdout, the progress lines on stderr
    return done.returncode, done.stdout + done.stderr, done.stdout


def test_a_model_drop_is_named_and_moves_qcrit(tmp_path):
    root = linked_pdk(tmp_path / "dropped", lambda text: text.replace(PARAMETER, DROPPED))
    code, printed, report = check(tmp_path, root, "--state", "A")
    assert code == 1, printed
    assert f"  model tt {CHANGED}: sha256 " in printed and "  models tt: " in printed
    assert "beyond a bound: sky130_fd_sc_hd__inv_8 tt Y A: Qcrit" in printed and "beyond the charge bound" in printed
    assert report.rstrip().endswith("rows beyond a bound; changed: models tt")


def test_the_same_models_through_links_give_same_conditions(tmp_path):
    root = linked_pdk(tmp_path / "same")
    code, printed, report = check(tmp_path, root, "--state", "A")
    assert code == 0, printed
    assert "Conditions: same conditions" in printed and report.rstrip().endswith("; same conditions")


def test_an_option_change_is_named_and_moves_qcrit(tmp_path):
    code, printed, report = check(tmp_path, kits.HD.root().parent, "--state", "!A", "--option", "reltol=1e-2")
    assert code == 1, printed
    assert "  option reltol: 0.001 -> 0.01 (inv_8)" in printed
    assert "beyond a bound: sky130_fd_sc_hd__inv_8 tt Y !A: Qcrit" in printed
    assert report.rstrip().endswith("; changed: reltol")
