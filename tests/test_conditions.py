"""Recorded conditions: the model files a corner reads, the baseline header, and the Conditions block of the diff."""

import json
import re
import shutil
import subprocess

import pytest

from conftest import CASES, TESTS
from ecglitchwatch import baseline, characterise, conditions, kits, session
from ecglitchwatch.strike import DEFAULT_OPTIONS, DEFAULT_SETUP
from ecglitchwatch.errors import UsageError

HEADER = {"ngspice": "ngspice-45", "option reltol": "0.001", "step_ps": "0.1",
          "models tt": "section tt, 2 files in read order, sha256 aaaa", "model tt corners/tt.spice": "sha256 bbbb",
          "models ss": "section ss, 2 files in read order, sha256 cccc"}


def test_same_conditions():
    assert conditions.compare(HEADER, dict(HEADER), {"tt", "ss"}) == []
    assert conditions.render({"inv_8": []}) == "Conditions: same conditions\n"


def test_one_changed_condition_is_reported_old_and_new():
    run = dict(HEADER, **{"option reltol": "0.01"})
    found = conditions.compare(HEADER, run, {"tt"})
    assert found == [("option reltol", "0.001", "0.01")]
    assert conditions.changed(found) == ["reltol"]
    assert "  option reltol: 0.001 -> 0.01 (inv_8, nand3_4)" in conditions.render({"sky130_fd_sc_hd__inv_8": found,
                                                                                    "sky130_fd_sc_hd__nand3_4": found})


def test_a_changed_model_file_names_its_corner():
    run = dict(HEADER, **{"models tt": "section tt, 2 files in read order, sha256 ffff", "model tt corners/tt.spice": "sha256 eeee"})
    found = conditions.compare(HEADER, run, {"tt"})
    assert [name for name, *_ in found] == ["models tt", "model tt corners/tt.spice"]
    assert conditions.changed(found + [("option reltol", "0.001", "0.01")]) == ["models tt", "reltol"]


def test_conditions_of_other_corners_are_left_out():
    # a check at tt does not hold the ss models, which the baseline records
    run = {name: value for name, value in HEADER.items() if name != "models ss"}
    assert conditions.compare(HEADER, run, {"tt"}) == []
    assert conditions.compare(HEADER, run, {"tt", "ss"}) == [("models ss", HEADER["models ss"], None)]


def test_a_condition_missing_in_the_baseline_is_not_same():
    old = {name: value for name, value in HEADER.items() if name != "step_ps"}
    found = conditions.compare(old, HEADER, {"tt"})
    assert found == [("step_ps", None, "0.1")]
    assert "  step_ps: missing in the baseline -> 0.1 (inv_8)" in conditions.render({"sky130_fd_sc_hd__inv_8": found})
    every = conditions.compare(None, HEADER, {"tt"})
    assert every == [("conditions", None, "5 recorded")] and conditions.changed(every) == ["conditions"]
    assert "  conditions: missing in the baseline -> 5 recorded (inv_8)" in conditions.render({"sky130_fd_sc_hd__inv_8": every})


def test_the_header_round_trip(tmp_path):
    result = json.loads((CASES / "result_inv_8_tt.json").read_text())
    path = tmp_path / "inv_8.txt"
    path.write_text(baseline.render("sky130_fd_sc_hd__inv_8", [result]))
    assert baseline.parse(path)["conditions"] == dict(result["conditions"])


@pytest.mark.parametrize("line, message", [
    ("# step_ps 0.1", "garbled condition line"),
    ("# step_ps: ", "garbled condition line"),
    ("#step_ps: 0.1", "garbled condition line"),
    ("# : 0.1", "garbled condition line"),
    ("# ngspice: ngspice-46", "condition ngspice given twice"),
])
def test_a_garbled_header_line_fails_with_its_line(tmp_path, line, message):
    text = (CASES / "diff_baseline.txt").read_text().replace("# step_ps: 0.1\n", f"# step_ps: 0.1\n{line}\n")
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(UsageError, match=rf"garbled.txt:7: {message}"):
        baseline.parse(path)


def test_a_baseline_without_conditions_reads_as_none(tmp_path):
    lines = (CASES / "diff_baseline.txt").read_text().splitlines()
    path = tmp_path / "old.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("# ") or "made-up" in line) + "\n")
    assert baseline.parse(path)["conditions"] is None


def test_two_values_of_one_condition_over_the_corners_fail():
    results = [{"cell": "inv_8", "corner": corner, "conditions": [["ngspice", version]]} for corner, version in
               (("tt", "ngspice-45"), ("ss", "ngspice-46"))]
    with pytest.raises(UsageError, match="condition ngspice is 'ngspice-45' at one corner and 'ngspice-46' at ss"):
        conditions.merge(results)


def made_kit(tmp_path):
    """A made-up PDK: a library whose tt section includes a file that includes another, and a version file."""
    root = tmp_path / "pdk" / "madeup"
    (root / "models" / "corners").mkdir(parents=True)
    (root / "models" / "all.lib").write_text(
        ".lib tt\n.param corner=1\n.include corners/tt.spice\n.include params.spice\n.endl\n"
        ".lib ss\n.include corners/ss.spice\n.endl\n")
    (root / "models" / "corners" / "tt.spice").write_text('* tt\n.include "../inner.spice"\n.lib ../all.lib shared\n')
    (root / "models" / "inner.spice").write_text("* inner\n.include params.spice\n")
    (root / "models" / "params.spice").write_text(".param vth=0\n")
    with (root / "models" / "all.lib").open("a") as library:
        library.write(".lib shared\n.include shared.spice\n.endl\n")
    (root / "models" / "shared.spice").write_text("* shared\n")
    kit = kits.Kit(name="madeup", short="madeup", pdk="madeup", models="models/all.lib", lef="", supplies={}, high_body="", low_body="",
                   corners=(kits.Corner("tt", "tt", 1.8, 25, ""),), cells=(), version_file=".config/nodeinfo.json")
    return kit, root


def test_model_files_in_read_order_once_each(tmp_path, monkeypatch):
    kit, root = made_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    found = [str(path.relative_to(root)) for path in kits.model_files(kit, kit.corners[0])]
    # params.spice is read first from inner.spice and is listed once
    assert found == ["models/all.lib", "models/corners/tt.spice", "models/inner.spice", "models/params.spice", "models/shared.spice"]

    (root / "models" / "inner.spice").unlink()
    with pytest.raises(UsageError, match="missing model file .*inner.spice"):
        kits.model_files(kit, kit.corners[0])


def test_a_model_drop_changes_one_digest(tmp_path, monkeypatch):
    kit, root = made_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a\n.ends\n")

    def gathered():
        return dict(conditions.gather(kit, kit.corners[0], "cell", netlist, DEFAULT_OPTIONS, {"reltol": "0.001"}, "ngspice-45",
                                     DEFAULT_SETUP))

    before = gathered()
    (root / "models" / "params.spice").write_text(".param vth=0.005\n")
    after = gathered()
    found = conditions.compare(before, after, {"tt"})
    assert [name for name, *_ in found] == ["models tt", "model tt models/params.spice"]
    assert before["pdk"] == "no .config/nodeinfo.json"

    # the digest against coreutils' own
    printed = subprocess.run(["sha256sum", str(root / "models" / "params.spice")], capture_output=True, text=True, check=True).stdout
    assert after["model tt models/params.spice"] == f"sha256 {printed.split()[0]}"
    assert after["netlist cell"] == f"sha256 {subprocess.run(['sha256sum', str(netlist)], capture_output=True, text=True, check=True).stdout.split()[0]}"


def test_the_pdk_version_file(tmp_path, monkeypatch):
    kit, root = made_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (root / ".config").mkdir()
    record = {"build": {"open_pdks": "1.0.1"}, "primitive": {"sky130_fd_pr": "abc"}, "stdcells": {"madeup": "def"}}
    (root / ".config" / "nodeinfo.json").write_text(json.dumps(record))
    assert conditions.pdk_version(kit) == "open_pdks 1.0.1, sky130_fd_pr abc, madeup def (.config/nodeinfo.json)"
    del record["stdcells"]
    (root / ".config" / "nodeinfo.json").write_text(json.dumps(record))
    with pytest.raises(UsageError, match="garbled PDK version file"):
        conditions.pdk_version(kit)
    (root / ".config" / "nodeinfo.json").write_text("{")
    with pytest.raises(UsageError, match="garbled PDK version file"):
        conditions.pdk_version(kit)


def test_the_real_kit_reads_its_models_in_order():
    if not kits.HD.root().exists():
        pytest.fail("the sky130A PDK is not under $PDK_ROOT")
    found = kits.model_files(kits.HD, kits.HD.corner("tt"))
    assert str(found[0]).endswith("libs.tech/combined/sky130.lib.spice")
    assert str(found[1]).endswith("continuous/parameters_fet_tt.spice") and len(set(found)) == len(found)
    assert all(".." not in path.parts for path in found)


# compiled device models of SG13G2

OSDI = ["libs.tech/ngspice/osdi/mosvar.osdi", "libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi",
        "libs.tech/ngspice/osdi/r3_cmc.osdi"]


def linked_kit(tmp_path, monkeypatch):
    """A PDK root under tmp_path: the real ihp-sg13g2 linked in, but for copies of its OSDI files; PDK_ROOT points at it."""
    real = kits.SG13G2.root()
    root = tmp_path / "pdk" / kits.SG13G2.pdk
    osdi = root / "libs.tech" / "ngspice" / "osdi"
    for folder in (root, root / "libs.tech", root / "libs.tech" / "ngspice"):
        folder.mkdir(parents=True)
        for entry in (real / folder.relative_to(root)).iterdir():
            if entry.name not in ("libs.tech", "ngspice", "osdi"):
                (folder / entry.name).symlink_to(entry)
    osdi.mkdir()
    for relative in OSDI:
        shutil.copy(real / relative, root / relative)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return root


def sha256sum(path):
    return subprocess.run(["sha256sum", str(path)], capture_output=True, text=True, check=True).stdout.split()[0]


def test_the_osdi_files_are_recorded_in_load_order(tmp_path, monkeypatch):
    root = linked_kit(tmp_path, monkeypatch)
    assert kits.SG13G2.osdi_paths() == [root / relative for relative in OSDI]
    assert conditions.osdi_conditions(kits.SG13G2) == [
        ("osdi", "4 files in load order: mosvar.osdi, psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi"),
        *[(f"osdi {relative}", f"sha256 {sha256sum(root / relative)}") for relative in OSDI]]
    assert conditions.osdi_conditions(kits.HD) == [] and kits.HD.osdi_paths() == []


def test_one_changed_byte_of_an_osdi_file_changes_its_condition_alone(tmp_path, monkeypatch):
    root = linked_kit(tmp_path, monkeypatch)
    netlist = kits.SG13G2.netlist("sg13g2_inv_8", TESTS.parent)

    def gathered():
        return dict(conditions.gather(kits.SG13G2, kits.SG13G2.corner("tt"), "sg13g2_inv_8", netlist, DEFAULT_OPTIONS,
                                      {"reltol": "0.001"}, "ngspice-45", DEFAULT_SETUP))

    before = gathered()
    assert [name for name in before if name.startswith("osdi")] == ["osdi", *[f"osdi {relative}" for relative in OSDI]]
    changed = root / OSDI[1]
    data = bytearray(changed.read_bytes())
    data[len(data) // 2] ^= 1
    changed.write_bytes(bytes(data))
    after = gathered()
    found = conditions.compare(before, after, {"tt"})
    assert found == [(f"osdi {OSDI[1]}", before[f"osdi {OSDI[1]}"], f"sha256 {sha256sum(changed)}")]
    assert found[0][1] != found[0][2]
    assert conditions.changed(found) == [f"osdi {OSDI[1]}"]


def test_a_missing_osdi_file_fails_with_its_path(tmp_path, monkeypatch):
    root = linked_kit(tmp_path, monkeypatch)
    missing = root / OSDI[2]
    missing.unlink()
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(missing))}$") as error:
        kits.SG13G2.osdi_paths()
    assert error.value.exit_code == 2
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(missing))}$"):
        conditions.osdi_conditions(kits.SG13G2)
    with pytest.raises(UsageError, match=rf"^missing OSDI file {re.escape(str(missing))}$") as error:
        session.Session("* divider\nV1 a 0 1\nR1 a 0 1k\n.end\n", tmp_path / "run", osdi=[root / OSDI[0], missing])
    assert error.value.exit_code == 2
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_an_sg13g2_bench_loads_its_osdi_files(tmp_path):
    kit, corner, cell, netlist, bench = characterise.open_bench(kits.SG13G2.name, "sg13g2_inv_8", "tt", str(TESTS.parent),
                                                               tmp_path / "bench", DEFAULT_OPTIONS)
    with bench:
        # the strike sources were checked as the bench opened, one run for each level
        assert bench.session.runs["check"] == 2
        assert bench.options_held["method"] == "trap" and bench.options_held["reltol"] == "0.001"
        assert bench.options_held["abstol"] == "1e-12" and bench.options_held["vntol"] == "1e-06"
    lines = (tmp_path / "bench" / ".spiceinit").read_text().splitlines()
    assert [line for line in lines if line.startswith("osdi ")] == [f"osdi {(kit.root() / relative).resolve()}" for relative in OSDI]
    assert lines[:3] == session.SPICEINIT.splitlines()
    assert not list((tmp_path / "bench").glob("source_*"))


def test_the_conditions_block_names_cells_within_their_kits():
    found = [("option reltol", "0.001", "0.01")]
    text = conditions.render({"sky130_fd_sc_hdll__inv_8": found, "sg13g2_nand3_1": found, "made_up_cell": found})
    assert "  option reltol: 0.001 -> 0.01 (inv_8, nand3_1, made_up_cell)" in text
