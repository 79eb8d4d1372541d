"""The glitch_propagation group beside each glitch_generation group of a library with a receiver, and its load."""

import copy
import json
import re

import pytest
from liberty.parser import parse_liberty

from conftest import CASES
from ecglitchwatch import files, kits, liberty
from ecglitchwatch.errors import UsageError
from test_liberty import CASE, opensta_reads, yosys_reads

RECEIVER_CASE = CASES / "propagation_inv_8_tt.json"
CELL = "sky130_fd_sc_hd__inv_8"


@pytest.fixture
def result():
    return json.loads(RECEIVER_CASE.read_text())


def written(tmp_path, result, name="inv_8.lib"):
    return files.write(tmp_path / name, liberty.fragment(result, kits.HD, source=name))


def groups(text):
    cell = parse_liberty(text).get_groups("cell")[0]
    (output,) = [pin for pin in cell.get_groups("pin") if pin.args == ["Y"]]
    return [(group.group_name, liberty._text(group.args[0])) for group in output.groups]


def test_a_capacitor_result_keeps_its_text():
    result = json.loads(CASE.read_text())
    text = liberty.fragment(result, kits.HD)
    assert "glitch_propagation" not in text and "net_capacitance" not in text and "receiver" not in text
    for state in result["states"]:
        state["second"] = None
    result["receiver"] = None
    assert liberty.fragment(result, kits.HD) == text


def test_committed_libraries_merge_as_committed():
    for kit in kits.KITS.values():
        for corner in kit.corners:
            fragments = sorted(kit.fragments(CASES.parent.parent, corner.name).glob("*.lib"))
            library = CASES.parent.parent / "liberty" / f"{liberty.library_name(kit, corner)}.lib"
            assert fragments and liberty.merge(fragments, corner, kit) == library.read_text()


def test_receiver_groups_sit_beside_the_generation_groups(result):
    text = liberty.fragment(result, kits.HD)
    assert groups(text) == [("glitch_generation", "0"), ("glitch_propagation", "0"),
                            ("glitch_generation", "1"), ("glitch_propagation", "1")]
    load = ('        net_capacitance : 0.002000;\n        receiver : "sky130_fd_sc_hd__inv_1";\n'
            '        receiver_load : 0.002000;\n')
    assert text.count(load) == 4
    assert ('      glitch_propagation ("0") {\n        when : "!A";\n        output_level : "high";\n' + load
            + "        critical_charge : 44.4031;\n        fit_start_charge : 76.1093;\n        fit_k : 0.00127115;\n"
            "        fit_tau : 0.0060000;\n        charges : \"44.4031, 45.2548, 53.8174, 64.0000, 76.1093, ") in text
    assert ('      glitch_propagation ("1") {\n        when : "A";\n        output_level : "low";\n' + load
            + "        filtered_up_to_charge : 512.0000;\n        receiver_extreme_voltage : 1.1235;\n      }\n") in text


def test_receiver_header_defines_every_attribute_of_both_groups(result):
    library = parse_liberty(liberty.fragment(result, kits.HD))
    defined = {(define.attribute_name, define.group_name) for define in library.defines}
    for name, _ in liberty.DEFINES + liberty.LOAD_DEFINES:
        assert (name, "glitch_generation") in defined
    for name, _ in liberty.PROPAGATION_DEFINES:
        assert (name, "glitch_propagation") in defined
    assert len(library.defines) == len(liberty.DEFINES) + len(liberty.LOAD_DEFINES) + len(liberty.PROPAGATION_DEFINES)
    assert [liberty._text(value) for value in library.get_attributes("define_group")] == [
        ["glitch_generation", "pin"], ["glitch_propagation", "pin"]]
    # every attribute a group holds is defined for that group
    cell = library.get_groups("cell")[0]
    for pin in cell.get_groups("pin"):
        for group in pin.groups:
            if group.group_name.startswith("glitch_"):
                assert {(attribute.name, group.group_name) for attribute in group.attributes} <= defined


def test_receiver_library_reads_clean_in_opensta_and_yosys(tmp_path, result):
    fragment = written(tmp_path, result)
    merged = files.write(tmp_path / "tt.lib", liberty.merge([fragment], "tt", kits.HD))
    for path in (fragment, merged):
        opensta_reads(tmp_path, path, [CELL])
        yosys_reads(path)


def test_merge_keeps_the_receiver_defines(tmp_path, result):
    other = json.loads(json.dumps(result))
    other["cell"] = "sky130_fd_sc_hd__inv_8copy"
    first, second = written(tmp_path, result), written(tmp_path, other, "copy.lib")
    text = first.read_text()
    for paths in ([first, second], [second, first]):
        merged = liberty.merge(paths, "tt", kits.HD)
        assert merged.count("define (") == text.count("define (") and "define_group (glitch_propagation, pin);" in merged
        assert text[text.index("  cell ("):text.rindex("}")] in merged


def test_merge_refuses_a_receiver_fragment_beside_a_capacitor_one(tmp_path, result):
    capacitor = json.loads(CASE.read_text())
    capacitor["cell"] = "sky130_fd_sc_hd__inv_8copy"
    first, second = written(tmp_path, result), written(tmp_path, capacitor, "copy.lib")
    with pytest.raises(UsageError, match=r"copy.lib is loaded by the capacitor and .* by a receiver: a library holds one load"):
        liberty.merge([first, second], "tt", kits.HD)
    with pytest.raises(UsageError, match=r"is loaded by a receiver and .*copy.lib by the capacitor: a library holds one load"):
        liberty.merge([second, first], "tt", kits.HD)
    assert "glitch_propagation" not in liberty.merge([second], "tt", kits.HD)


def test_round_trip_of_both_groups(tmp_path, result):
    first, second = liberty.read_glitch(written(tmp_path, result))[CELL]
    load = {"net_capacitance_ff": 2.0, "receiver": "sky130_fd_sc_hd__inv_1", "receiver_load_ff": 2.0}
    assert first["load"] == second["load"] == load
    state = result["states"][0]["second"]
    found = first["propagation"]
    assert (found["output"], found["index"], found["when"], found["level"]) == ("Y", 0, "!A", "high")
    assert found["qcrit_fc"] == pytest.approx(state["qcrit_fc"], abs=0.5e-4)
    assert found["fit_start_fc"] == pytest.approx(state["fit_start_fc"], abs=0.5e-4)
    assert found["charges_fc"] == pytest.approx([row[0] for row in state["table"]], abs=0.5e-4)
    assert found["widths_ps"] == pytest.approx([row[1] for row in state["table"]], abs=0.5e-3)
    assert found["segments"] == [{"lower_fc": 76.1093, "upper_fc": 512.0, "k_fc": found["k_fc"], "tau_ps": 6.0}]
    assert (found["filtered_fc"], found["extreme_v"]) == (None, None)
    filtered = second["propagation"]
    assert (filtered["filtered_fc"], filtered["extreme_v"], filtered["qcrit_fc"], filtered["charges_fc"]) == (512.0, 1.1235, None, [])
    assert liberty.read_glitch(written(tmp_path, json.loads(CASE.read_text()), "cap.lib"))[CELL][0]["propagation"] is None


def two_segments(result):
    state = result["states"][0]["second"]
    fit = state["fit"]
    state["segments"] = [
        {"lower_fc": state["fit_start_fc"], "upper_fc": 256.0, "k_fc": fit["k_fc"], "tau_ps": fit["tau_ps"], "fit_error_pct": 1.0,
         "points": 6, "worst_ratio": 0.4},
        {"lower_fc": 256.0, "upper_fc": 512.0, "k_fc": 0.0234567, "tau_ps": 7.5, "fit_error_pct": 0.5, "points": 4, "worst_ratio": 0.3},
    ]
    return result


def test_propagation_segments_round_trip_with_their_own_line(tmp_path, result):
    path = written(tmp_path, two_segments(result))
    text = path.read_text()
    assert 'fit_segments : "256.0000 0.00127115 0.0060000, 512.0000 0.0234567 0.0075000";' in text
    found = liberty.read_glitch(path)[CELL][0]["propagation"]["segments"]
    assert [(piece["lower_fc"], piece["upper_fc"], piece["tau_ps"]) for piece in found] == [(76.1093, 256.0, 6.0), (256.0, 512.0, 7.5)]
    # a segment in the generation group ahead of it takes the first line
    result["states"][0]["segments"] = [dict(result["states"][0]["segments"][0], upper_fc=256.0),
                                       dict(result["states"][0]["segments"][0], lower_fc=256.0, k_fc=0.0123456, tau_ps=12.5)]
    path = written(tmp_path, result)
    text = path.read_text()
    path.write_text(text.replace("0.0234567 0.0075000", "0.0234567 x"))
    line = [number for number, row in enumerate(text.splitlines(), 1) if row.strip().startswith("fit_segments :")][1]
    with pytest.raises(UsageError, match=rf"^{re.escape(str(path))}:{line}: cell {CELL} pin Y glitch_propagation \(0\): garbled"):
        liberty.read_glitch(path)


@pytest.mark.parametrize("figure", ["fit_error_ratio", "fit_residual_ratio"])
@pytest.mark.parametrize("ratio, kept", [(1.0, True), (1.0001, False)])
def test_propagation_fit_kept_up_to_ratio_one(tmp_path, result, figure, ratio, kept):
    result["states"][0]["second"][figure] = ratio
    found = liberty.read_glitch(written(tmp_path, result))[CELL][0]
    assert (found["propagation"]["k_fc"] is not None) == kept and found["k_fc"] is not None


@pytest.mark.parametrize("stage, group", [("first", "glitch_generation"), ("second", "glitch_propagation")])
def test_table_miss_names_its_group(result, stage, group):
    state = result["states"][0]
    target = state if stage == "first" else state["second"]
    target["table_error_ratio"] = 1.0
    liberty.fragment(result, kits.HD)
    target["table_error_ratio"] = 1.0001
    with pytest.raises(liberty.TableMiss, match=rf"{CELL} at tt: output Y state 0 \(!A\): table error ratio 1\.0001 of {group} is above 1"):
        liberty.fragment(result, kits.HD)


def test_capacitor_table_miss_keeps_its_text():
    result = json.loads(CASE.read_text())
    result["states"][1]["table_error_ratio"] = 1.0001
    with pytest.raises(liberty.TableMiss) as caught:
        liberty.fragment(result, kits.HD)
    assert str(caught.value) == f"{CELL} at tt: output Y state 1 (A): table error ratio 1.0001 is above 1" and caught.value.group is None


@pytest.mark.parametrize("edit, message", [
    (lambda result: result["states"][1].update(second=None), "has no second stage, but the result names receiver"),
    (lambda result: result["states"][0]["second"].update(table_error_ratio=None), "has no second table error ratio"),
    (lambda result: result["states"][1]["second"].update(extreme_v=None), "without the receiver output's extreme voltage"),
    (lambda result: result["receiver"].update(load_ff=-1.0), "the receiver's load_ff is -1.0"),
    (lambda result: result["receiver"].update(cell=""), "the receiver's cell is ''"),
    (lambda result: result.update(receiver=None), "has a second stage, but the result names no receiver"),
])
def test_fragment_refuses_an_inconsistent_receiver_result(result, edit, message):
    edit(result)
    with pytest.raises(UsageError, match=re.escape(message)):
        liberty.fragment(result, kits.HD)


def group_span(text, name, index):
    start = text.index(f'      {name} ("{index}") {{\n')
    return start, text.index("\n      }\n", start) + len("\n      }\n")


def within(name, index, old, new):
    """An edit of old inside one group."""
    def edit(text):
        start, end = group_span(text, name, index)
        assert old in text[start:end]
        return text[:start] + text[start:end].replace(old, new) + text[end:]
    return edit


def without(name, *indices):
    def edit(text):
        for index in indices:
            start, end = group_span(text, name, index)
            text = text[:start] + text[end:]
        return text
    return edit


LOAD = ('        net_capacitance : 0.002000;\n        receiver : "sky130_fd_sc_hd__inv_1";\n'
        '        receiver_load : 0.002000;\n')


@pytest.mark.parametrize("edit, where, message", [
    (within("glitch_propagation", 0, LOAD, ""), "glitch_propagation (0)", "names no load"),
    (within("glitch_propagation", 0, "        receiver_load : 0.002000;\n", ""), "glitch_propagation (0)", "no receiver_load"),
    (within("glitch_propagation", 0, "net_capacitance : 0.002000;", "net_capacitance : 0.003000;"), "glitch_propagation (0)",
     "its load (net_capacitance 3 fF, receiver sky130_fd_sc_hd__inv_1, receiver_load 2 fF) is not its glitch_generation group's"),
    (within("glitch_propagation", 0, '"sky130_fd_sc_hd__inv_1"', '"sky130_fd_sc_hd__inv_2"'), "glitch_propagation (0)",
     "its load (net_capacitance 2 fF, receiver sky130_fd_sc_hd__inv_2, receiver_load 2 fF) is not"),
    (within("glitch_propagation", 0, "receiver_load : 0.002000;", "receiver_load : 0.001000;"), "glitch_propagation (0)",
     "receiver_load 1 fF) is not its glitch_generation group's"),
    (within("glitch_generation", 0, LOAD, ""), "glitch_propagation (0)", "is not its glitch_generation group's (no load)"),
    (within("glitch_propagation", 1, 'glitch_propagation ("1")', 'glitch_propagation ("2")'), "glitch_propagation (2)",
     "no glitch_generation group (2) with when 'A' and output_level low"),
    (within("glitch_propagation", 1, 'when : "A";', 'when : "!A";'), "glitch_propagation (1)",
     "no glitch_generation group (1) with when '!A' and output_level low"),
    (within("glitch_propagation", 0, 'output_level : "high";', 'output_level : "low";'), "glitch_propagation (0)",
     "no glitch_generation group (0) with when '!A' and output_level low"),
    (without("glitch_propagation", 1), "", "glitch_generation 1 without a glitch_propagation group, where other states"),
    (without("glitch_propagation", 0, 1), "", "glitch_generation 0, 1 names a load but has no glitch_propagation group"),
    (within("glitch_propagation", 1, "filtered_up_to_charge : 512.0000;\n", "filtered_up_to_charge : 512.0000;\n"
            "        critical_charge : 40.0000;\n"), "glitch_propagation (1)", "filtered_up_to_charge with critical_charge"),
    (within("glitch_propagation", 1, "        receiver_extreme_voltage : 1.1235;\n", ""), "glitch_propagation (1)",
     "no receiver_extreme_voltage"),
    (within("glitch_propagation", 0, "critical_charge : 44.4031;\n", ""), "glitch_propagation (0)", "no critical_charge"),
    (within("glitch_propagation", 0, "critical_charge : 44.4031;", 'critical_charge : "44.4o31";'), "glitch_propagation (0)",
     "critical_charge is not a number"),
    (within("glitch_propagation", 0, "fit_start_charge : 76.1093;", "fit_start_charge : 512.0000;"), "glitch_propagation (0)",
     "a fit needs its fit_start_charge inside the table"),
    (within("glitch_propagation", 0, ', 0.077747";', '";'), "glitch_propagation (0)", "16 charges but 15 widths"),
], ids=["no-load", "part-load", "net-differs", "receiver-differs", "receiver-load-differs", "generation-without-load",
        "no-such-index", "when-differs", "level-differs", "one-missing", "all-missing", "filtered-with-table", "no-extreme",
        "no-qcrit", "garbled-qcrit", "start-outside", "count"])
def test_read_glitch_refuses_a_broken_propagation_group(tmp_path, result, edit, where, message):
    path = written(tmp_path, result)
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(UsageError) as caught:
        liberty.read_glitch(path)
    assert str(caught.value).startswith(f"{path}: cell {CELL} pin Y {where}".rstrip()), caught.value
    assert message in str(caught.value)


def test_a_second_propagation_group_of_one_state_is_refused(tmp_path, result):
    path = written(tmp_path, result)
    text = path.read_text()
    start, end = group_span(text, "glitch_propagation", 1)
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(UsageError, match=rf"cell {CELL} pin Y glitch_propagation \(1\): a second glitch_propagation group"):
        liberty.read_glitch(path)


def test_pins_without_a_receiver_beside_pins_with_one(tmp_path, result):
    """A generation group that names no load, on a pin whose states have no propagation group, reads as today."""
    other = copy.deepcopy(result)
    other.update(receiver=None, cell="sky130_fd_sc_hd__inv_8copy")
    for state in other["states"]:
        state["second"] = None
    # merge refuses such a library, so it is put together here from the two cells' groups
    library = liberty.header(kits.HD, kits.HD.corner("tt"), True)
    library.groups += [liberty.cell_group(result, kits.HD), liberty.cell_group(other, kits.HD)]
    merged = files.write(tmp_path / "tt.lib", str(library) + "\n")
    found = liberty.read_glitch(merged)
    assert [state["load"] for state in found["sky130_fd_sc_hd__inv_8copy"]] == [None, None]
    assert all(state["propagation"] is not None for state in found[CELL])
