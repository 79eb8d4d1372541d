"""Yosys maps small designs of our own onto each written library, and proves the result equal to the source.

ABC's own mappers need a two-input NAND or AND among the cells, which the six cells lack, so
`abc -liberty` is kept as a listed miss. The mapping that passes turns full adders into fa_1
where the kit has one (hd), lets ABC use Yosys's NAND, XOR, MUX and AOI3 gates for the rest, and
binds those to the cells that the corner's library holds, through each kit's own binding file.
The proof reads the cells' functions from the library itself.
"""

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, FAULTS, TESTS
from ecglitchwatch import kits, liberty

PROJECT = TESTS.parent
DESIGNS = ("compare4", "add2", "select_parity")
KIT_CORNERS = [(kit.name, corner.name) for kit in kits.KITS.values() for corner in kit.corners]

INVERTER = "sky130_fd_sc_hd__inv_8"
NAND = "sky130_fd_sc_hd__nand3_4"
# Yosys gate of abc -g, and the function of the cell of each kit that tests/cases/SHORT_gates_map.v binds it to
ROLES = {"NAND": "nand3", "XOR": "xor2", "MUX": "mux2", "AOI3": "a21oi"}


def cell_of(kit, function):
    """The kit's one cell of a function (nand3 is hd's nand3_4 and SG13G2's nand3_1), or a name no library holds."""
    found = [cell for cell in kit.cells if kit.base_name(cell).rsplit("_", 1)[0] == function]
    if len(found) > 1:
        pytest.fail(f"kit {kit.name} has {len(found)} cells of {function}: {', '.join(found)}")
    return found[0] if found else f"{kit.cell_prefix}{function}"

SCRIPT = """
read_verilog "{source}"
prep -top {top}
rename {top} gold
design -stash gold

read_liberty -lib "{library}"
read_verilog "{source}"
synth -top {top} -flatten -noabc
{mapping}
opt_clean
hierarchy -check -top {top}
select -assert-none t:* {present} {unions} %d
tee -o "{cells}" stat
rename {top} gate
design -stash gate

read_liberty "{library}"
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter
"""


def library(corner, kit=kits.HD):
    return PROJECT / "liberty" / f"{liberty.library_name(kit, kit.corner(corner))}.lib"


def cells_in(library_path):
    return set(re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', library_path.read_text(), re.M))


def gate_mapping(present, gate_map=None, kit=kits.HD):
    """Yosys commands that map onto the cells present: fa_1 first where it is there, then ABC's gates."""
    inverter, nand = cell_of(kit, "inv"), cell_of(kit, "nand3")
    if inverter not in present or nand not in present:
        pytest.fail(f"the library lacks {inverter} or {nand}, without which no design can be mapped")
    lines = []
    if cell_of(kit, "fa") in present:
        lines += ["extract_fa", f'techmap -map "{CASES / f"{kit.short}_adder_map.v"}"']
    gates = [gate for gate, name in ROLES.items() if cell_of(kit, name) in present]
    lines += [f"abc -g {','.join(gates)}", f'techmap -map "{gate_map or CASES / f"{kit.short}_gates_map.v"}"']
    return "\n".join(lines)


def patched_map(folder, patch_name):
    """A copy of tests/cases/hd_gates_map.v with one deliberate test bug of tests/faults applied."""
    copy = folder / "tests" / "cases"
    copy.mkdir(parents=True)
    shutil.copy(CASES / "hd_gates_map.v", copy)
    subprocess.run(["patch", "-p1", "--batch", "-d", str(folder), "-i", str(FAULTS / patch_name)], check=True, capture_output=True, text=True)
    return copy / "hd_gates_map.v"


def stat_cells(path):
    """Cell types and counts from the last module of a Yosys stat listing."""
    counts = {}
    for count, name in re.findall(r"^\s+(\d+)\s+(\S+)\s*$", path.read_text(), re.M):
        if name not in ("cells", "wires", "wire", "bits", "ports", "port", "memories", "processes"):
            counts[name] = int(count)
    return counts


def run_yosys(folder, top, library_path, mapping=None, kit=kits.HD):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH")
    present = cells_in(library_path) if library_path.exists() else set()
    if mapping is None:
        mapping = gate_mapping(present, kit=kit)
    cells = folder / "cells.txt"
    script = folder / "map.ys"
    script.write_text(SCRIPT.format(source=CASES / f"{top}.v", top=top, library=library_path, mapping=mapping, cells=cells,
                                    present=" ".join(f"t:{name}" for name in sorted(present)),
                                    unions=" ".join(["%u"] * (len(present) - 1))))
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), str(script)], cwd=folder, capture_output=True, text=True,
                          timeout=300, env={"PATH": os.environ["PATH"], "TMPDIR": "/tmp", "HOME": str(folder)})
    return done, (stat_cells(cells) if cells.exists() else {}), present


def proved(folder):
    return "SAT proof finished - no model found: SUCCESS!" in (folder / "yosys.log").read_text()


@pytest.mark.parametrize("kit_name, corner", KIT_CORNERS)
@pytest.mark.parametrize("top", DESIGNS)
def test_mapped_design_uses_our_cells_and_equals_the_source(tmp_path, top, kit_name, corner):
    kit = kits.kit(kit_name)
    written = library(corner, kit)
    assert written.exists(), f"missing written library {written}"
    done, used, present = run_yosys(tmp_path, top, written, kit=kit)
    assert done.returncode == 0, done.stderr + done.stdout
    assert proved(tmp_path)
    assert used and set(used) <= present, used
    assert all(name in kit.cells for name in used), used
    if top == "add2" and cell_of(kit, "fa") in present:
        assert used.get(cell_of(kit, "fa")) == 2, used
    if top == "select_parity":
        assert {cell_of(kit, "mux2"), cell_of(kit, "xor2")} <= set(used), used


@pytest.mark.parametrize("kit", [kits.HDLL, kits.SG13G2], ids=lambda kit: kit.short)
def test_a_kit_without_a_full_adder_adds_through_the_gates_alone(tmp_path, kit):
    # hdll and SG13G2 have no full adder, so add2 maps through abc -g with no extract_fa step
    written = library("tt", kit)
    mapping = gate_mapping(cells_in(written), kit=kit)
    assert "extract_fa" not in mapping and f"{kit.short}_gates_map.v" in mapping
    done, used, _ = run_yosys(tmp_path, "add2", written, kit=kit)
    assert done.returncode == 0 and proved(tmp_path), done.stderr + done.stdout
    assert cell_of(kit, "xor2") in used and not any("fa_1" in name for name in used), used


def test_sg13g2_binds_its_nand_to_nand3_1(tmp_path):
    written = library("tt", kits.SG13G2)
    done, used, _ = run_yosys(tmp_path, "compare4", written, kit=kits.SG13G2)
    assert done.returncode == 0 and proved(tmp_path), done.stderr + done.stdout
    assert used.get("sg13g2_nand3_1", 0) > 0 and "sg13g2_inv_8" in used, used


def test_the_function_of_a_cell_names_one_cell_of_each_kit():
    assert cell_of(kits.HD, "nand3") == "sky130_fd_sc_hd__nand3_4" and cell_of(kits.SG13G2, "nand3") == "sg13g2_nand3_1"
    assert cell_of(kits.HDLL, "fa") == "sky130_fd_sc_hdll__fa" and cell_of(kits.HD, "fa") == "sky130_fd_sc_hd__fa_1"


def test_a_library_with_two_cells_still_maps(tmp_path):
    fragments = [PROJECT / "liberty" / "cells" / "hd" / "tt" / f"{name}.lib" for name in (INVERTER, NAND)]
    small = tmp_path / "small.lib"
    small.write_text(liberty.merge(fragments, kits.HD.corner("tt"), kits.HD))
    done, used, present = run_yosys(tmp_path, "compare4", small)
    assert done.returncode == 0, done.stderr + done.stdout
    assert proved(tmp_path) and set(used) == {INVERTER, NAND}


def test_wrong_binding_fails_the_proof(tmp_path):
    present = cells_in(library("tt"))
    bound = patched_map(tmp_path / "copy", "map_mux_inputs_swapped.patch")
    done, _, _ = run_yosys(tmp_path, "select_parity", library("tt"), gate_mapping(present, bound))
    assert done.returncode != 0
    assert "proof did fail" in (tmp_path / "yosys.log").read_text()


def test_unmapped_gate_fails(tmp_path):
    present = cells_in(library("tt"))
    bound = patched_map(tmp_path / "copy", "map_no_aoi3.patch")
    done, _, _ = run_yosys(tmp_path, "compare4", library("tt"), gate_mapping(present, bound))
    assert done.returncode != 0
    assert "selection is not empty" in (tmp_path / "yosys.log").read_text().lower()


def test_missing_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="lacks"):
        run_yosys(tmp_path, "compare4", tmp_path / "nokit.lib")


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library("tt").read_text().replace("function :", "function ::", 1))
    done, _, _ = run_yosys(tmp_path, "compare4", garbled)
    assert done.returncode != 0


def test_path_with_a_space(tmp_path):
    folder = tmp_path / "with space"
    folder.mkdir()
    copy = folder / "library with space.lib"
    copy.write_text(library("tt").read_text())
    done, _, _ = run_yosys(folder, "compare4", copy)
    assert done.returncode == 0, done.stderr + done.stdout
    assert proved(folder)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: ABC's mappers need a two-input NAND or AND among the cells; "
                          "&nf and amap crash and map stops with 'Could not match both phases'")
@pytest.mark.parametrize("kit_name, corner", KIT_CORNERS)
def test_abc_liberty_maps_with_our_cells_alone(tmp_path, kit_name, corner):
    written = library(corner, kits.kit(kit_name))
    assert written.exists()
    done, used, present = run_yosys(tmp_path, "compare4", written, f'abc -liberty "{written}"')
    assert done.returncode == 0, done.stderr + done.stdout
    assert used and set(used) <= present


def test_reason_of_the_abc_liberty_miss(tmp_path):
    # the pending row's reason, seen in ABC's own words on the written library
    done, _, _ = run_yosys(tmp_path, "compare4", library("tt"), f'abc -liberty "{library("tt")}" -script "+strash;map"')
    assert done.returncode != 0
    assert "Could not match both phases" in (tmp_path / "yosys.log").read_text()
