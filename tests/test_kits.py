"""The kit table: each kit's Liberty, fragments, libraries, model header and short name."""

import copy
import dataclasses
import gzip
import json
import random
import re
import shutil
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, TESTS
from ecglitchwatch import bound, cells, characterise, cli, files, kits, liberty, paths, pending, strike, studies
from ecglitchwatch.errors import UsageError

PROJECT = TESTS.parent
RESULT = json.loads((CASES / "result_inv_8_tt.json").read_text())
KNOWN = ", ".join(kits.KITS)


def header_value(text, attribute):
    """A number of the library header, read apart from the product's own check."""
    head = text[:re.search(r"(?m)^\s*cell\s*\(", text).start()]
    found = re.findall(rf"(?m)^\s*{attribute}\s*:\s*([^;\n]+);", head)
    assert len(found) == 1, f"{attribute} is written {len(found)} times in the header"
    return float(found[0])


def swapped(kit):
    """The kit's row with the kit Liberty of ss and ff exchanged."""
    ss, ff = kit.corner("ss"), kit.corner("ff")
    exchanged = {"ss": dataclasses.replace(ss, kit_liberty=ff.kit_liberty), "ff": dataclasses.replace(ff, kit_liberty=ss.kit_liberty)}
    return dataclasses.replace(kit, corners=tuple(exchanged.get(corner.name, corner) for corner in kit.corners))


# kit Liberty of the corner

@pytest.mark.parametrize("kit_name, corner_name", [(kit.name, corner.name) for kit in kits.KITS.values() for corner in kit.corners])
def test_the_corners_are_those_of_the_kit_liberty_headers(kit_name, corner_name):
    kit = kits.kit(kit_name)
    corner = kit.corner(corner_name)
    path = kit.kit_liberty(corner)
    text = kits.read_text(path)
    # sky130's kits join the kit and the conditions with two underscores, SG13G2's with one
    assert path.name in (f"{kit.name}__{corner.kit_liberty}.lib", f"{kit.name}__{corner.kit_liberty}.lib.gz", f"{kit.name}_{corner.kit_liberty}.lib")
    assert header_value(text, "nom_voltage") == pytest.approx(corner.vdd, abs=1e-9)
    assert header_value(text, "nom_temperature") == pytest.approx(corner.temp, abs=1e-9)
    kits.check_kit_liberty(kit, corner, text, path)


def test_hdll_reads_its_own_gzipped_liberty():
    assert [kits.HDLL.kit_liberty(corner).relative_to(kits.HDLL.view_path(".")) for corner in kits.HDLL.corners] == [
        Path("nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"), Path("nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz"),
        Path("nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz")]
    assert [(corner.name, corner.vdd, corner.temp) for corner in kits.HDLL.corners] == [("tt", 1.80, 25), ("ss", 1.44, -40), ("ff", 1.95, 100)]


def test_sg13g2_reads_its_own_plain_liberty():
    assert [kits.SG13G2.kit_liberty(corner).relative_to(kits.SG13G2.view_path(".")) for corner in kits.SG13G2.corners] == [
        Path("lib/sg13g2_stdcell_typ_1p20V_25C.lib"), Path("lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
        Path("lib/sg13g2_stdcell_fast_1p32V_m40C.lib")]
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in kits.SG13G2.corners] == [
        ("tt", "mos_tt", 1.20, 25), ("ss", "mos_ss", 1.08, 125), ("ff", "mos_ff", 1.32, -40)]


@pytest.mark.parametrize("kit_name, corner_name", [(kit.name, name) for kit in kits.KITS.values() for name in ("ss", "ff")])
def test_a_row_with_ss_and_ff_swapped_is_refused(kit_name, corner_name):
    row = swapped(kits.kit(kit_name))
    corner = row.corner(corner_name)
    path = row.kit_liberty(corner)
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: nom_voltage is .* of corner {corner_name} of kit {kit_name}$"):
        kits.check_kit_liberty(row, corner, kits.read_text(path), path)
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: "):
        characterise.kit_grids(row, [row.cells[0]], [corner_name])


HEADER = 'library ("made") {\n    time_unit : "1ns";\n    nom_voltage : 1.8000000000;\n    nom_temperature : 25.000000000;\n'


@pytest.mark.parametrize("old, new, message", [
    ("    nom_voltage : 1.8000000000;\n", "", "no nom_voltage in the library header"),
    ("    nom_temperature : 25.000000000;\n", "", "no nom_temperature in the library header"),
    ("1.8000000000", "high", "nom_voltage 'high' is not a number"),
    ("25.000000000", "nan", "nom_temperature 'nan' is not a number"),
    ("25.000000000", "25.00001", "nom_temperature is 25.00001 C, not the 25 C of corner tt"),
    ("1.8000000000", "1.44", "nom_voltage is 1.44 V, not the 1.8 V of corner tt"),
    ("    nom_voltage : 1.8000000000;\n", "    nom_voltage : 1.8;\n    nom_voltage : 1.8;\n", "nom_voltage given 2 times"),
])
def test_a_kit_liberty_header_that_does_not_hold_the_corner_fails(old, new, message):
    corner = kits.HDLL.corner("tt")
    kits.check_kit_liberty(kits.HDLL, corner, HEADER + '    cell ("a") {\n    }\n}\n', "made.lib")
    text = HEADER.replace(old, new) + '    cell ("a") {\n    }\n}\n'
    with pytest.raises(UsageError, match=rf"^made.lib: {re.escape(message)}"):
        kits.check_kit_liberty(kits.HDLL, corner, text, "made.lib")


def test_a_cell_attribute_does_not_stand_for_the_header():
    text = HEADER.replace("    nom_voltage : 1.8000000000;\n", "") + '    cell ("a") {\n        nom_voltage : 1.8;\n    }\n}\n'
    with pytest.raises(UsageError, match="no nom_voltage in the library header"):
        kits.check_kit_liberty(kits.HDLL, kits.HDLL.corner("tt"), text, "made.lib")


# gzipped kit Liberty of a made-up row

def made_row(tmp_path, monkeypatch):
    """hdll's row with its cell views under tmp_path/views, PDK_ROOT set to tmp_path."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return dataclasses.replace(kits.HDLL, name="nokit", short="nokit", views="views", liberty="nldm/nokit__{conditions}.lib.gz")


def kit_tables(with_nominal=True):
    """tests/cases/kit_tables.lib, with the header numbers of hdll's tt where asked."""
    text = (CASES / "kit_tables.lib").read_text()
    if with_nominal:
        text = text.replace('    time_unit : "1ns";\n', '    time_unit : "1ns";\n    nom_voltage : 1.80;\n    nom_temperature : 25.0;\n', 1)
    return gzip.compress(text.encode(), mtime=0)


def written(tmp_path, data):
    path = tmp_path / "views" / "nldm" / f"nokit__{kits.HDLL.corner('tt').kit_liberty}.lib.gz"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return path


def test_a_gzipped_kit_liberty_of_the_corner_gives_its_ranges(tmp_path, monkeypatch):
    row = made_row(tmp_path, monkeypatch)
    path = written(tmp_path, kit_tables())
    assert row.kit_liberty(row.corner("tt")) == path
    grids = characterise.kit_grids(row, ["stage_ab"], ["tt"])
    assert sorted(grids) == [("stage_ab", "tt", "Y", "A"), ("stage_ab", "tt", "Y", "B")]

    written(tmp_path, kit_tables(with_nominal=False))
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: no nom_voltage in the library header"):
        characterise.kit_grids(row, ["stage_ab"], ["tt"])


def garbled(kind):
    whole = kit_tables()
    if kind == "random bytes":
        return random.Random(130).randbytes(2048)
    if kind == "truncated":
        return whole[:len(whole) // 2]
    body = bytearray(whole)
    body[20:60] = bytes(40)
    return bytes(body)


@pytest.mark.parametrize("kind", ["random bytes", "truncated", "zeroed body"])
def test_a_garbled_gzipped_kit_liberty_fails_with_its_path(tmp_path, monkeypatch, kind):
    row = made_row(tmp_path, monkeypatch)
    path = written(tmp_path, garbled(kind))
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: garbled: "):
        kits.read_text(row.kit_liberty(row.corner("tt")))
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: garbled: "):
        characterise.kit_grids(row, ["stage_ab"], ["tt"])


def test_a_missing_gzipped_kit_liberty_fails_with_its_path(tmp_path, monkeypatch):
    (tmp_path / "views" / "nldm").mkdir(parents=True)
    row = made_row(tmp_path, monkeypatch)
    path = tmp_path / "views" / "nldm" / f"nokit__{row.corner('ss').kit_liberty}.lib.gz"
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(path))}$"):
        row.kit_liberty(row.corner("ss"))
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(path))}$"):
        kits.read_text(path)
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(path))}$"):
        characterise.kit_grids(row, ["stage_ab"], ["ss"])


# plain kit Liberty of SG13G2 under a made-up PDK root

def sg13g2_liberty(tmp_path, monkeypatch, corner_name):
    """Where SG13G2's kit Liberty of the corner lies once PDK_ROOT is tmp_path; its folder is made, the file is not."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / kits.SG13G2.views / kits.SG13G2.liberty.format(conditions=kits.SG13G2.corner(corner_name).kit_liberty)
    path.parent.mkdir(parents=True)
    return path


def sg13g2_text():
    return kits.read_text(kits.SG13G2.kit_liberty(kits.SG13G2.corner("tt")))


@pytest.mark.parametrize("kind", ["random bytes", "cut in the header"])
def test_a_garbled_sg13g2_liberty_fails_with_its_path(tmp_path, monkeypatch, kind):
    whole = sg13g2_text()
    path = sg13g2_liberty(tmp_path, monkeypatch, "tt")
    if kind == "random bytes":
        path.write_bytes(random.Random(130).randbytes(4096))
    else:
        path.write_text(whole[:whole.index("  nom_temperature")])
    corner = kits.SG13G2.corner("tt")
    assert kits.SG13G2.kit_liberty(corner) == path
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: no nom_voltage in the library header$"):
        kits.check_kit_liberty(kits.SG13G2, corner, kits.read_text(path), path)
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: no nom_voltage in the library header$"):
        characterise.kit_grids(kits.SG13G2, ["sg13g2_inv_8"], ["tt"])


@pytest.mark.parametrize("kind", ["cut in the cell group", "cut after the cell name"])
def test_an_sg13g2_liberty_cut_in_a_cell_fails_with_its_path(tmp_path, monkeypatch, kind):
    whole = sg13g2_text()
    head = whole.index("cell (sg13g2_inv_8)")
    path = sg13g2_liberty(tmp_path, monkeypatch, "tt")
    path.write_text(whole[:head + 2000] if kind == "cut in the cell group" else whole[:head + len("cell (sg13g2_inv_8)")])
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: "):
        characterise.kit_grids(kits.SG13G2, ["sg13g2_inv_8"], ["tt"])


def test_a_missing_sg13g2_liberty_fails_with_its_path(tmp_path, monkeypatch):
    path = sg13g2_liberty(tmp_path, monkeypatch, "ff")
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(path))}$"):
        kits.SG13G2.kit_liberty(kits.SG13G2.corner("ff"))
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(path))}$"):
        kits.read_text(path)
    with pytest.raises(UsageError, match=rf"^missing PDK file {re.escape(str(path))}$"):
        characterise.kit_grids(kits.SG13G2, ["sg13g2_inv_8"], ["ff"])


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.0186, 0.0966,', 'index_1 ("0.0186, O.0966,', "garbled index line"),
    ('index_2 ("0.001, 0.1872,', 'index_2 ("0.1872, 0.001,', "does not rise"),
    ('related_pin : "A";', 'related : "A";', "a timing group without related_pin"),
], ids=["letter", "falling", "no-related-pin"])
def test_a_garbled_table_of_an_sg13g2_cell_fails_the_index_read_with_its_path(tmp_path, monkeypatch, old, new, message):
    whole = sg13g2_text()
    head = whole.index("cell (sg13g2_inv_8)")
    assert old in whole[head:head + 3000]
    path = sg13g2_liberty(tmp_path, monkeypatch, "tt")
    path.write_text(whole[:head] + whole[head:].replace(old, new, 1))
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}: cell sg13g2_inv_8 .*{message}"):
        characterise.kit_grids(kits.SG13G2, ["sg13g2_inv_8"], ["tt"])
    assert characterise.kit_grids(kits.SG13G2, ["sg13g2_xor2_1"], ["tt"])


# rails, strike returns and supply pins

def test_sg13g2_holds_and_strikes_against_its_rails():
    kit = kits.SG13G2
    assert (kit.rail("high"), kit.rail("low")) == ("VDD", "VSS")
    assert (kit.strike_return("high"), kit.strike_return("low")) == ("VSS", "VDD")
    assert liberty.supplies(kit) == [("VDD", "primary_power", "vdd"), ("VSS", "primary_ground", "0")]
    # hd's strikes return to the bodies, which are well pins apart from the rails
    assert (kits.HD.strike_return("high"), kits.HD.strike_return("low")) == ("VNB", "VPB")
    assert liberty.supplies(kits.HD) == [("VPWR", "primary_power", "vdd"), ("VGND", "primary_ground", "0"), ("VPB", "nwell", "vdd"),
                                         ("VNB", "pwell", "0")]


def test_the_sg13g2_liberty_has_rail_pins_and_no_wells():
    kit = kits.SG13G2
    result = result_at(kit, "sg13g2_inv_8", "tt")
    result["ports"] = ["Y", "A", "VDD", "VSS"]
    text = liberty.fragment(result, kit)
    library = parse_liberty(text)
    assert liberty._text(library.args[0]) == "ecglitchwatch_sg13g2_tt"
    assert library.get_attributes("voltage_map") == [["VDD", 1.2], ["VSS", 0]]
    (cell,) = library.get_groups("cell")
    assert [(group.args, group.get("voltage_name"), group.get("pg_type")) for group in cell.get_groups("pg_pin")] == [
        (["VDD"], "VDD", "primary_power"), (["VSS"], "VSS", "primary_ground")]
    assert [(pin.args, pin.get("related_power_pin"), pin.get("related_ground_pin")) for pin in cell.get_groups("pin")] == [
        (["A"], "VDD", "VSS"), (["Y"], "VDD", "VSS")]
    assert "nwell" not in text and "pwell" not in text
    kits.check_kit_liberty(kit, kit.corner("tt"), text, "fragment")


@pytest.mark.parametrize("kit, cell_name, high, low", [(kits.HD, "sky130_fd_sc_hd__inv_8", "vnb", "vpb"),
                                                      (kits.SG13G2, "sg13g2_inv_8", "vss", "vdd")], ids=["hd", "sg13g2"])
def test_the_strike_sources_return_to_the_kit_bodies(kit, cell_name, high, low):
    netlist = kit.netlist(cell_name, PROJECT)
    cell = cells.load(kit, cell_name, netlist)
    lines = strike.build_deck(cell, kit.corner("tt"), "header.spice", netlist, kit).splitlines()
    assert [line for line in lines if line.startswith(("Ghigh_", "Glow_"))] == [f"Ghigh_Y y {high} shape 0 0", f"Glow_Y {low} y shape 0 0"]


# fragments and libraries of two kits

def result_at(kit, cell, corner_name):
    corner = kit.corner(corner_name)
    result = copy.deepcopy(RESULT)
    result.update(kit=kit.name, cell=cell, corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp)
    return result


def test_two_kits_at_a_corner_of_one_name_merge_into_a_library_each(tmp_path):
    project = tmp_path / "project"
    # kit, its cell, and the voltage and temperature of its ss
    rows = [(kits.HD, "sky130_fd_sc_hd__inv_8", 1.60, 100), (kits.HDLL, "sky130_fd_sc_hdll__inv_8", 1.44, -40)]
    for kit, cell, *_ in rows:
        files.write(kit.fragments(project, "ss") / f"{cell}.lib", liberty.fragment(result_at(kit, cell, "ss"), kit))
    assert sorted(str(path.relative_to(project)) for path in project.rglob("*.lib")) == [
        "liberty/cells/hd/ss/sky130_fd_sc_hd__inv_8.lib", "liberty/cells/hdll/ss/sky130_fd_sc_hdll__inv_8.lib"]

    progress = []
    for kit, *_ in rows:
        cli.merge(kit, project / kit.out, project, ["ss"], progress=progress.append)
    assert len(progress) == 2
    assert sorted(str(path.relative_to(project)) for path in (project / "build").rglob("ecglitchwatch_*.lib")) == [
        "build/hdll/liberty/ecglitchwatch_hdll_ss.lib", "build/liberty/ecglitchwatch_hd_ss.lib"]

    for kit, cell, vdd, temp in rows:
        path = project / kit.out / "liberty" / f"ecglitchwatch_{kit.short}_ss.lib"
        assert sorted(liberty.read_glitch(path)) == [cell]
        library = parse_liberty(path.read_text())
        assert liberty._text(library.args[0]) == f"ecglitchwatch_{kit.short}_ss"
        assert float(library.get("nom_voltage")) == pytest.approx(vdd, abs=1e-9)
        assert float(library.get("nom_temperature")) == pytest.approx(temp, abs=1e-9)
        kits.check_kit_liberty(kit, kit.corner("ss"), path.read_text(), path)


def test_a_fragment_in_the_other_kits_folder_is_refused(tmp_path):
    project = tmp_path / "project"
    cell = "sky130_fd_sc_hdll__inv_8"
    files.write(kits.HD.fragments(project, "ss") / f"{cell}.lib", liberty.fragment(result_at(kits.HDLL, cell, "ss"), kits.HDLL))
    with pytest.raises(UsageError, match=r"sky130_fd_sc_hdll__inv_8.lib: library 'ecglitchwatch_hdll_ss' is not ecglitchwatch_hd_ss"):
        cli.merge(kits.HD, project / "build", project, ["ss"], progress=lambda text: None)


# model header of a made-up row

MODEL_CASES = ("models_upper.lib", "models_nested.lib", "models_included.spice")


def model_row(tmp_path, monkeypatch):
    root = tmp_path / "pdk" / "nokit"
    root.mkdir(parents=True)
    for name in MODEL_CASES:
        shutil.copy(CASES / name, root / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    row = dataclasses.replace(kits.HD, name="nokit", short="nokit", pdk="nokit", models="models_upper.lib",
                              corners=(kits.Corner("typical", "typical", 1.8, 25, ""),))
    return row, root


def test_the_expander_reads_upper_case_sections_and_indented_cards(tmp_path, monkeypatch):
    row, root = model_row(tmp_path, monkeypatch)
    assert kits.model_lines(row, "typical") == [
        ".PARAM corner_factor=1",
        ".param mismatch_factor=0",
        ".model nshort nmos level=1",
        "+ vto=0.45 kp=120e-6",
        ".MODEL pshort pmos level=1 vto=-0.45 kp=40e-6",
        f".include {root / 'models_included.spice'}",
        ".param process_factor=1",
    ]
    assert kits.model_lines(row, "slow") == [".param corner_factor=0.9"]
    assert kits.model_files(row, row.corner("typical")) == [root / name for name in MODEL_CASES]
    header = kits.header(row, row.corner("typical"))
    assert header.startswith("* models: models_upper.lib section typical\n") and header.endswith(".temp 25\n.param vdd=1.8\n")


def test_a_missing_section_fails_naming_it(tmp_path, monkeypatch):
    row, root = model_row(tmp_path, monkeypatch)
    with pytest.raises(UsageError, match=rf"{re.escape(str(root / 'models_upper.lib'))} has no section nosection"):
        kits.model_lines(row, "nosection")
    with pytest.raises(UsageError, match="models_upper.lib has no section nosection"):
        kits.model_files(row, kits.Corner("nosection", "nosection", 1.8, 25, ""))

    nested = root / "models_nested.lib"
    nested.write_text(nested.read_text().replace("devices", "others"))
    with pytest.raises(UsageError, match=rf"{re.escape(str(nested))} has no section devices"):
        kits.model_lines(row, "typical")
    with pytest.raises(UsageError, match=rf"{re.escape(str(nested))} has no section devices"):
        kits.model_files(row, row.corner("typical"))


# unknown kit on every command

COMMANDS = [
    ["characterise"], ["merge"], ["report"], ["plot"], ["diff"], ["check", "--cell", "X", "--corner", "tt"], ["bound"],
    ["study", "tau-beta"], ["paths"], ["pending", "signoff/pending"],
]


@pytest.mark.parametrize("command", COMMANDS, ids=[words[0] for words in COMMANDS])
def test_an_unknown_kit_is_refused_on_every_command(tmp_path, monkeypatch, capsys, command):
    def refused(*arguments, **keywords):
        raise AssertionError("ran with an unknown kit")

    for module, name in ((characterise, "run_all"), (bound, "run"), (bound, "settle"), (studies, "run_tau_beta"), (studies, "load"),
                         (paths, "run_all"), (pending, "check"), (cli, "merge"), (cli, "run_diff"), (cli, "_results")):
        monkeypatch.setattr(module, name, refused)
    monkeypatch.chdir(tmp_path)
    assert cli.main([*command, "--kit", "nokit"]) == 2
    assert capsys.readouterr().err == f"ecglitchwatch: unknown kit 'nokit' (known: {KNOWN})\n"
    assert list(tmp_path.iterdir()) == []


# short names and their configuration

def test_library_names_carry_the_short_name():
    assert liberty.library_name(kits.HD, kits.HD.corner("tt")) == "ecglitchwatch_hd_tt"
    assert liberty.library_name(kits.HDLL, kits.HDLL.corner("ss")) == "ecglitchwatch_hdll_ss"
    assert liberty.library_name(kits.SG13G2, kits.SG13G2.corner("tt")) == "ecglitchwatch_sg13g2_tt"


def test_every_kit_has_a_short_name_of_its_own_and_its_configuration():
    shorts = [kit.short for kit in kits.KITS.values()]
    assert len(set(shorts)) == len(shorts) == len(kits.KITS)
    for kit in kits.KITS.values():
        assert kit.configuration == f"signoff/{kit.short}.toml"
        configuration = PROJECT / kit.configuration
        assert configuration.is_file() and (PROJECT / "signoff" / f"{kit.short}.limits.toml").is_file()
        data = tomllib.loads(configuration.read_text())
        assert data["name"] == kit.short
        assert data["include"] == f"signoff/{kit.short}.limits.toml"
        assert data["library"]["cells"] == list(kit.cells)


def test_base_names_of_every_kit():
    assert [kits.base_name(cell) for cell in ("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hdll__xor2_1", "sg13g2_nand3_1", "nokit__inv_1")] == \
        ["fa_1", "xor2_1", "nand3_1", "nokit__inv_1"]
