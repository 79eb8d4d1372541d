"""Which fragments make a corner's library: this run's, then the committed ones of other cells."""

import copy
import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ecglitchwatch import cli, files, kits, liberty, pending
from ecglitchwatch.errors import UsageError

RESULT = json.loads((Path(__file__).parent / "cases" / "result_inv_8_tt.json").read_text())


def renamed(name):
    result = copy.deepcopy(RESULT)
    result["cell"] = name
    return result


def cells_in(path):
    return sorted(liberty.read_glitch(path))


def committed(project, result):
    files.write(project / "liberty" / "cells" / "hd" / "tt" / f"{result['cell']}.lib", liberty.fragment(result, kits.HD))


def test_committed_fragments_of_other_cells_are_kept(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    committed(project, renamed("other_cell"))
    misses = cli.write_models([RESULT], kits.HD, out, project, progress=lambda text: None)
    assert misses == []
    assert cells_in(out / "liberty" / "ecglitchwatch_hd_tt.lib") == ["other_cell", "sky130_fd_sc_hd__inv_8"]


def test_alone_leaves_the_committed_fragments_out(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    committed(project, renamed("other_cell"))
    cli.write_models([RESULT], kits.HD, out, project, progress=lambda text: None, alone=True)
    assert cells_in(out / "liberty" / "ecglitchwatch_hd_tt.lib") == ["sky130_fd_sc_hd__inv_8"]


def test_the_whole_libraries_of_an_alone_run_go_to_a_folder_of_their_own(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    committed(project, renamed("other_cell"))
    cli.write_models([RESULT], kits.HD, out, project, progress=lambda text: None, alone=True)
    cli.merge(kits.HD, out, project, ["tt"], progress=lambda text: None, target=out / "whole")
    assert cells_in(out / "whole" / "ecglitchwatch_hd_tt.lib") == ["other_cell", "sky130_fd_sc_hd__inv_8"]
    assert cells_in(out / "liberty" / "ecglitchwatch_hd_tt.lib") == ["sky130_fd_sc_hd__inv_8"]


def test_the_merge_command_takes_the_folder_of_its_libraries(tmp_path, monkeypatch):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    committed(project, renamed("other_cell"))
    files.write(kits.HD.fragments(out, "tt") / f"{RESULT['cell']}.lib", liberty.fragment(RESULT, kits.HD))
    monkeypatch.chdir(project)
    assert cli.main(["merge", "--out", "build", "--liberty", "build/whole", "--corners", "tt"]) == 0
    assert cells_in(out / "whole" / "ecglitchwatch_hd_tt.lib") == ["other_cell", "sky130_fd_sc_hd__inv_8"]
    assert not (out / "liberty" / "ecglitchwatch_hd_tt.lib").exists()


def test_alone_with_its_one_cell_missed_writes_no_library(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    committed(project, RESULT)
    missed = copy.deepcopy(RESULT)
    missed["states"][0]["table_error_ratio"] = 1.0001
    with pytest.raises(UsageError, match="no Liberty fragment for corner tt"):
        cli.write_models([missed], kits.HD, out, project, progress=lambda text: None, alone=True)
    assert not (out / "liberty" / "ecglitchwatch_hd_tt.lib").exists()


def test_a_missed_cell_stays_out_although_a_committed_fragment_exists(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    committed(project, RESULT)
    committed(project, renamed("other_cell"))
    missed = copy.deepcopy(RESULT)
    missed["states"][0]["table_error_ratio"] = 1.0001
    misses = cli.write_models([missed], kits.HD, out, project, progress=lambda text: None)
    assert len(misses) == 1 and misses[0].startswith("table sky130_fd_sc_hd__inv_8 tt:")
    assert cells_in(out / "liberty" / "ecglitchwatch_hd_tt.lib") == ["other_cell"]


def test_a_stale_fragment_under_out_is_not_taken_as_fresh(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    files.write(out / "liberty" / "cells" / "hd" / "tt" / "stale_cell.lib", liberty.fragment(renamed("stale_cell"), kits.HD))
    cli.write_models([RESULT], kits.HD, out, project, progress=lambda text: None)
    assert cells_in(out / "liberty" / "ecglitchwatch_hd_tt.lib") == ["sky130_fd_sc_hd__inv_8"]


def test_a_solver_miss_is_reported_just_past_its_bound(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    inside = copy.deepcopy(RESULT)
    inside["states"][0]["node"]["solver_ratio"] = 1.0
    assert cli.write_models([inside], kits.HD, out, project, progress=lambda text: None) == []
    past = copy.deepcopy(RESULT)
    past["states"][1]["node"]["solver_ratio"] = 1.0001
    misses = cli.write_models([past], kits.HD, out, project, progress=lambda text: None)
    state = past["states"][1]
    assert misses == [f"solver sky130_fd_sc_hd__inv_8 tt Y {state['when']}: solver_ratio 1.000, "
                      f"{state['node']['solver_error_ps']:.3f} ps, {state['node']['solver_worst']}"]
    # the table still stands, because the miss is the solver's and not the cell's
    assert cells_in(out / "liberty" / "ecglitchwatch_hd_tt.lib") == ["sky130_fd_sc_hd__inv_8"]


def test_timing_left_out_keeps_the_glitch_groups(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    result = copy.deepcopy(RESULT)
    arc = {"pin": "Y", "related": "A", "sense": "negative_unate", "kept": True, "index_1_ps": [10.0, 100.0], "index_2_ff": [0.5, 50.0],
           "tables": {name: {"values_ps": [[10.0, 60.0], [30.0, 90.0]]} for name in liberty.TIMING_TABLES}}
    result["timing"] = [arc]
    assert cli.write_models([result], kits.HD, out, project, progress=lambda text: None) == []
    fragment = out / "liberty" / "cells" / "hd" / "tt" / f"{RESULT['cell']}.lib"
    assert ("Y", "A") in liberty.read_timing(fragment)[RESULT["cell"]]

    misses = cli.write_models([result], kits.HD, out, project, progress=lambda text: None, timing_left_out={(RESULT["cell"], "tt")})
    assert misses == [f"kit {RESULT['cell']} tt: timing left out of the Liberty, as signoff/pending lists it"]
    assert liberty.read_timing(fragment) == {RESULT["cell"]: {}}
    assert cells_in(fragment) == [RESULT["cell"]] and "glitch_generation" in fragment.read_text()


def timed(name, *related):
    result = renamed(name)
    result["timing"] = [{"pin": "Y", "related": pin, "sense": "negative_unate", "kept": True,
                         "index_1_ps": [10.0, 100.0], "index_2_ff": [0.5, 50.0],
                         "tables": {table: {"values_ps": [[10.0, 60.0], [30.0, 90.0]]} for table in liberty.TIMING_TABLES}}
                        for pin in related]
    return result


def fragment_file(tmp_path, result):
    return files.write(tmp_path / f"{result['cell']}.lib", liberty.fragment(result, kits.HD))


def test_merge_keeps_each_template_once_before_the_cells(tmp_path):
    first = fragment_file(tmp_path, timed("sky130_fd_sc_hd__inv_8", "A", "B"))
    second = fragment_file(tmp_path, timed("sky130_fd_sc_hd__buf_1", "A"))
    merged = files.write(tmp_path / "tt.lib", liberty.merge([first, second], "tt", kits.HD))
    groups = [(group.group_name, [liberty._text(arg) for arg in group.args]) for group in parse_liberty(merged.read_text()).groups]
    assert groups == [("operating_conditions", [kits.HD.corner("tt").kit_liberty]),
                      (liberty.TEMPLATE, ["inv_8_A_Y"]), (liberty.TEMPLATE, ["inv_8_B_Y"]), (liberty.TEMPLATE, ["buf_1_A_Y"]),
                      ("cell", ["sky130_fd_sc_hd__inv_8"]), ("cell", ["sky130_fd_sc_hd__buf_1"])]
    assert {cell: sorted(arcs) for cell, arcs in liberty.read_timing(merged).items()} == {
        "sky130_fd_sc_hd__inv_8": [("Y", "A"), ("Y", "B")], "sky130_fd_sc_hd__buf_1": [("Y", "A")]}


def test_merge_refuses_a_template_name_twice(tmp_path):
    first = fragment_file(tmp_path, timed("sky130_fd_sc_hd__inv_8", "A"))
    second = fragment_file(tmp_path, timed("other__inv_8", "A"))
    with pytest.raises(UsageError, match=r"other__inv_8.lib: template inv_8_A_Y is also in .*sky130_fd_sc_hd__inv_8.lib"):
        liberty.merge([first, second], "tt", kits.HD)


TABLES = {name: {"values_ps": [[10.0, 60.0], [30.0, 90.0]]} for name in liberty.TIMING_TABLES}


def xor_like(related_pins):
    """RESULT with inputs A and B and a non-unate arc to Y with one conditional group per side state from each related pin."""
    result = copy.deepcopy(RESULT)
    result["inputs"] = [*result["inputs"], "B"]
    result["pins"]["B"] = dict(result["pins"]["A"])
    result["timing"] = []
    for related in related_pins:
        other = "B" if related == "A" else "A"
        result["timing"].append({"pin": "Y", "related": related, "sense": "non_unate", "kept": True, "index_1_ps": [10.0, 100.0],
                                 "index_2_ff": [0.5, 50.0], "tables": TABLES,
                                 "conditional": [{"when": f"!{other}", "sense": "positive_unate", "tables": TABLES},
                                                 {"when": other, "sense": "negative_unate", "tables": TABLES}]})
    return result


def test_conditions_left_out_keep_the_default_arc(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    result = xor_like("A")
    fragment = out / "liberty" / "cells" / "hd" / "tt" / f"{RESULT['cell']}.lib"
    cell = RESULT["cell"]
    for other in ((cell, "ss", "Y", "A"), ("sky130_fd_sc_hd__xor2_1", "tt", "Y", "A")):
        assert cli.write_models([result], kits.HD, out, project, progress=lambda text: None, conditions_left_out={other}) == []
        assert sorted(liberty.read_timing(fragment)[cell][("Y", "A")]["conditional"]) == ["!B", "B"]

    misses = cli.write_models([result], kits.HD, out, project, progress=lambda text: None, conditions_left_out={(cell, "tt", "Y", "A")})
    assert misses == [f"when {cell} tt Y A: conditional arcs left out of the Liberty, as signoff/pending lists it"]
    assert pending.miss_key(misses[0]) == f"timing:when:{cell}/tt/Y/A"
    found = liberty.read_timing(fragment)[cell][("Y", "A")]
    assert found["conditional"] == {} and found["sense"] == "non_unate"


def test_conditions_left_out_of_one_arc_keep_those_of_the_other(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    result = xor_like("AB")
    fragment = out / "liberty" / "cells" / "hd" / "tt" / f"{RESULT['cell']}.lib"
    for left, kept in (("A", "B"), ("B", "A")):
        misses = cli.write_models([result], kits.HD, out, project, progress=lambda text: None,
                                  conditions_left_out={(RESULT["cell"], "tt", "Y", left)})
        assert misses == [f"when {RESULT['cell']} tt Y {left}: conditional arcs left out of the Liberty, as signoff/pending lists it"]
        found = liberty.read_timing(fragment)[RESULT["cell"]]
        assert found[("Y", left)]["conditional"] == {} and len(found[("Y", kept)]["conditional"]) == 2


def test_a_listed_arc_without_conditions_is_refused(tmp_path):
    project, out = tmp_path / "project", tmp_path / "project" / "build"
    result = copy.deepcopy(RESULT)
    result["timing"] = [{"pin": "Y", "related": "A", "sense": "negative_unate", "kept": True, "index_1_ps": [10.0, 100.0],
                         "index_2_ff": [0.5, 50.0], "tables": TABLES, "conditional": []}]
    for arc in (("Y", "A"), ("Y", "B")):
        with pytest.raises(UsageError, match=f"timing:when:{RESULT['cell']}/tt/{arc[0]}/{arc[1]} names an arc without conditional arcs"):
            cli.write_models([result], kits.HD, out, project, progress=lambda text: None, conditions_left_out={(RESULT["cell"], "tt", *arc)})
