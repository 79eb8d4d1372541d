"""Yosys maps small designs of our own onto each written library, and proves the result equal to the source.

ABC's own mappers need a two-input NAND or AND among the cells, which the six cells lack, so
`abc -liberty` is kept as a listed miss. The mapping that passes lets ABC use Yosys's NAND, XOR,
MUX and AOI3 gates and binds them to our cells with tests/cases/hd_gates_map.v. The proof reads the
cells' functions from the written library itself.
"""

import re
import shutil
import subprocess

import pytest

from conftest import CASES, TESTS
from ecglitchwatch import kits

PROJECT = TESTS.parent
DESIGNS = ("compare4", "add2")
CORNERS = [corner.name for corner in kits.HD.corners]
OUR_CELLS = set(kits.HD.cells)

SCRIPT = """
read_verilog {source}
prep -top {top}
rename {top} gold
design -stash gold

read_liberty -lib {library}
read_verilog {source}
synth -top {top} -flatten -noabc
{mapping}
opt_clean
hierarchy -check -top {top}
tee -o {cells} stat
rename {top} gate
design -stash gate

read_liberty {library}
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter
"""

GATES = "abc -g NAND,XOR,MUX,AOI3\ntechmap -map {map}"


def library(corner):
    return PROJECT / "liberty" / f"ecglitchwatch_hd_{corner}.lib"


def run_yosys(folder, top, library_path, mapping):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    cells = folder / "cells.txt"
    script = folder / "map.ys"
    script.write_text(SCRIPT.format(source=CASES / f"{top}.v", top=top, library=library_path, mapping=mapping, cells=cells))
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), str(script)], cwd=folder, capture_output=True, text=True,
                          timeout=300, env={"PATH": shutil.os.environ["PATH"], "TMPDIR": "/tmp", "HOME": str(folder)})
    used = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(sky130\w+)\s*$", cells.read_text(), re.M)) if cells.exists() else {}
    return done, used


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("top", DESIGNS)
def test_mapped_design_uses_our_cells_and_equals_the_source(tmp_path, top, corner):
    assert library(corner).exists(), f"missing written library {library(corner)}"
    done, used = run_yosys(tmp_path, top, library(corner), GATES.format(map=CASES / "hd_gates_map.v"))
    assert done.returncode == 0, done.stderr + done.stdout
    assert "SAT proof finished - no model found: SUCCESS!" in (tmp_path / "yosys.log").read_text()
    assert used and set(used) <= OUR_CELLS, used
    assert "sky130_fd_sc_hd__nand3_4" in used


def test_wrong_binding_fails_the_proof(tmp_path):
    done, _ = run_yosys(tmp_path, "compare4", library("tt"), GATES.format(map=CASES / "hd_gates_map_swapped.v"))
    assert done.returncode != 0
    assert "proof did fail" in (tmp_path / "yosys.log").read_text()


def test_missing_library_fails(tmp_path):
    done, _ = run_yosys(tmp_path, "compare4", tmp_path / "nokit.lib", GATES.format(map=CASES / "hd_gates_map.v"))
    assert done.returncode != 0


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library("tt").read_text().replace("function :", "function ::", 1))
    done, _ = run_yosys(tmp_path, "compare4", garbled, GATES.format(map=CASES / "hd_gates_map.v"))
    assert done.returncode != 0


@pytest.mark.xfail(strict=True, reason="listed miss: ABC's mappers need a two-input NAND or AND among the cells; "
                                       "&nf and amap crash and map stops with 'Could not match both phases'")
@pytest.mark.parametrize("corner", CORNERS)
def test_abc_liberty_maps_with_our_cells_alone(tmp_path, corner):
    done, used = run_yosys(tmp_path, "compare4", library(corner), f"abc -liberty {library(corner)}")
    assert done.returncode == 0, done.stderr + done.stdout
    assert used and set(used) <= OUR_CELLS
