import copy
import json
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ecglitchwatch import files, kits, liberty
from ecglitchwatch.errors import UsageError

CASE = Path(__file__).parent / "cases" / "result_inv_8_tt.json"


@pytest.fixture
def result():
    return json.loads(CASE.read_text())


def copy_named(result, name):
    other = copy.deepcopy(result)
    other["cell"] = name
    return other


def at_corner(result, name):
    corner = kits.HD.corner(name)
    other = copy.deepcopy(result)
    other.update(corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp)
    return other


def written(tmp_path, name, result):
    return files.write(tmp_path / name, liberty.fragment(result, kits.HD, source=name))


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


def opensta_reads(tmp_path, path, cells, library="ecglitchwatch_hd_tt"):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nforeach cell [get_lib_cells */*] {{ puts [get_full_name $cell] }}\n")
    run = subprocess.run([tool("sta"), "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    text = run.stdout + run.stderr
    assert run.returncode == 0, text
    assert "Warning" not in text and "Error" not in text, text
    assert text.split() == [f"{library}/{cell}" for cell in cells]


def yosys_reads(path):
    run = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    text = run.stdout + run.stderr
    assert run.returncode == 0, text
    assert "warning" not in text.lower() and "error" not in text.lower(), text


def test_fragment_and_merge_read_clean_in_opensta_and_yosys(tmp_path, result):
    second = copy_named(result, "sky130_fd_sc_hd__inv_8copy")
    first_path, second_path = written(tmp_path, "inv_8.lib", result), written(tmp_path, "copy.lib", second)
    merged = files.write(tmp_path / "tt.lib", liberty.merge([first_path, second_path], "tt", kits.HD))
    opensta_reads(tmp_path, first_path, [result["cell"]])
    opensta_reads(tmp_path, merged, [result["cell"], second["cell"]])
    yosys_reads(first_path)
    yosys_reads(merged)
    assert sorted(liberty.read_glitch(merged)) == sorted([result["cell"], second["cell"]])


def test_merged_cell_reads_as_in_its_fragment(tmp_path, result):
    result["states"][0]["q_inflexion_fc"] = 64.0  # written 64.0000, which liberty-parser reads as the float 64.0
    text = liberty.fragment(result, kits.HD)
    path = files.write(tmp_path / "inv_8.lib", text)
    cell = text[text.index("  cell ("):text.rindex("}")]
    assert cell in liberty.merge([path], "tt", kits.HD)


def test_round_trip(tmp_path, result):
    states = liberty.read_glitch(written(tmp_path, "inv_8.lib", result))[result["cell"]]
    assert len(states) == len(result["states"])
    for index, (found, state) in enumerate(zip(states, result["states"])):
        assert (found["output"], found["index"], found["when"], found["level"]) == (state["output"], index, state["when"], state["level"])
        assert found["qcrit_fc"] == pytest.approx(state["qcrit_fc"], abs=0.5e-4)
        assert found["inflexion_fc"] == pytest.approx(state["q_inflexion_fc"], abs=0.5e-4)
        assert found["charges_fc"] == pytest.approx([row[0] for row in state["table"]], abs=0.5e-4)
        assert found["widths_ps"] == pytest.approx([row[1] for row in state["table"]], abs=0.5e-3)
        assert found["k_fc"] == pytest.approx(state["fit"]["k_fc"], rel=1e-5)
        assert found["tau_ps"] == pytest.approx(state["fit"]["tau_ps"], abs=0.5e-4)


def test_units_by_hand(result):
    text = liberty.fragment(result, kits.HD)
    pin = result["pins"]["A"]
    assert f"capacitance : {(pin['rise_ff'] + pin['fall_ff']) / 2 / 1000:.6f};" in text
    assert f"rise_capacitance : {pin['rise_ff'] / 1000:.6f};" in text
    width_ps = result["states"][0]["table"][1][1]  # 8.454 ps
    assert f'widths : "0.000000, {width_ps / 1000:.6f}, ' in text
    assert f"fit_tau : {result['states'][0]['fit']['tau_ps'] / 1000:.7f};" in text
    assert "area : 11.2608;" in text


@pytest.mark.parametrize("figure", ["fit_error_ratio", "fit_residual_ratio"])
@pytest.mark.parametrize("ratio, kept", [(1.0, True), (1.0001, False)])
def test_fit_kept_up_to_ratio_one(tmp_path, result, figure, ratio, kept):
    result["states"][1][figure] = ratio
    states = liberty.read_glitch(written(tmp_path, "inv_8.lib", result))[result["cell"]]
    assert (states[1]["k_fc"] is not None, states[1]["tau_ps"] is not None) == (kept, kept)
    assert states[0]["k_fc"] is not None


def test_table_miss_above_ratio_one(result):
    result["states"][1]["table_error_ratio"] = 1.0
    liberty.fragment(result, kits.HD)
    result["states"][1]["table_error_ratio"] = 1.0001
    with pytest.raises(liberty.TableMiss, match=r"sky130_fd_sc_hd__inv_8 at tt: output Y state 1 \(A\): table error ratio 1\.0001"):
        liberty.fragment(result, kits.HD)


def test_two_writes_are_byte_identical(tmp_path, result):
    first = written(tmp_path, "one.lib", result).read_bytes()
    assert written(tmp_path, "one.lib", json.loads(CASE.read_text())).read_bytes() == first
    assert liberty.merge([tmp_path / "one.lib"], "tt", kits.HD) == liberty.merge([tmp_path / "one.lib"], "tt", kits.HD)
    assert [path.name for path in tmp_path.iterdir()] == ["one.lib"]


def test_merge_refuses_another_corner(tmp_path, result):
    ff = written(tmp_path, "inv_8_ff.lib", at_corner(result, "ff"))
    opensta_reads(tmp_path, ff, [result["cell"]], "ecglitchwatch_hd_ff")
    with pytest.raises(UsageError, match="inv_8_ff.lib: library 'ecglitchwatch_hd_ff' is not ecglitchwatch_hd_tt"):
        liberty.merge([written(tmp_path, "inv_8.lib", result), ff], "tt", kits.HD)
    ff.write_text(ff.read_text().replace("ecglitchwatch_hd_ff", "ecglitchwatch_hd_tt"))
    with pytest.raises(UsageError, match="inv_8_ff.lib: its operating conditions"):
        liberty.merge([ff], "tt", kits.HD)


def test_merge_refuses_garbled_empty_and_two_cells(tmp_path, result):
    whole = written(tmp_path, "inv_8.lib", result)
    cut = tmp_path / "cut.lib"
    cut.write_text(whole.read_text()[:len(whole.read_text()) // 2])
    with pytest.raises(UsageError, match="cut.lib"):
        liberty.merge([whole, cut], "tt", kits.HD)
    with pytest.raises(UsageError, match="no fragment"):
        liberty.merge([], "tt", kits.HD)
    both = files.write(tmp_path / "both.lib", liberty.merge([whole, written(tmp_path, "copy.lib", copy_named(result, "x"))], "tt", kits.HD))
    with pytest.raises(UsageError, match="both.lib: holds 2 cells"):
        liberty.merge([both], "tt", kits.HD)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(', 0.049848";', '";'), "19 charges but 18 widths"),
    (lambda text: text.replace("critical_charge : 35.2126;\n", ""), "no critical_charge"),
])
def test_read_glitch_refuses_broken_groups(tmp_path, result, edit, message):
    path = written(tmp_path, "inv_8.lib", result)
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(UsageError, match=message) as caught:
        liberty.read_glitch(path)
    assert "inv_8.lib" in str(caught.value) and "sky130_fd_sc_hd__inv_8" in str(caught.value)


def timing_arc(kept=True):
    """An arc shaped as timing.Arc.characterise() returns it: 3 slews by 4 loads, every entry its own."""
    tables = {name: {"values_ps": [[base + 10.0 * i + 2.5 * j + 0.125 * i * j for j in range(4)] for i in range(3)],
                     "set_by": [["1"] * 4 for _ in range(3)]}
              for base, name in zip((20.0, 60.0, 100.0, 140.0), liberty.TIMING_TABLES)}
    return {"pin": "Y", "related": "A", "sense": "negative_unate", "side_states": [{"when": "1", "sense": "negative"}],
            "index_1_ps": [10.0, 40.0, 160.0], "index_2_ff": [0.5, 4.0, 16.0, 64.0], "added": {"index_1_ps": [], "index_2_ff": []},
            "rounds": 0, "tables": tables, "between": {}, "between_points": 6, "between_ratio": 0.4, "kept": kept, "runs": 48}


def opensta_reads_timing(tmp_path, path, cell):
    script = tmp_path / "timing.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell ecglitchwatch_hd_tt/{cell}\n")
    run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    text = run.stdout + run.stderr
    assert run.returncode == 0, text
    assert "Warning" not in text and "Error" not in text, text
    assert "A -> Y" in text, text


def test_timing_arc_round_trip(tmp_path, result):
    arc = timing_arc()
    result["timing"] = [arc]
    path = written(tmp_path, "inv_8.lib", result)
    found = liberty.read_timing(path)[result["cell"]]
    assert list(found) == [("Y", "A")] and found[("Y", "A")]["sense"] == "negative_unate"
    for name in liberty.TIMING_TABLES:
        index_1, index_2, values = found[("Y", "A")][name]
        assert index_1 == pytest.approx([0.01, 0.04, 0.16], abs=1e-12)
        assert index_2 == pytest.approx([0.0005, 0.004, 0.016, 0.064], abs=1e-12)
        assert values == [pytest.approx([value / 1000 for value in row], abs=1e-12) for row in arc["tables"][name]["values_ps"]]
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    output = [pin for pin in cell.get_groups("pin") if pin.args == ["Y"]][0]
    assert output.get("max_capacitance") == pytest.approx(0.064, abs=1e-12)
    opensta_reads_timing(tmp_path, path, result["cell"])


def test_arc_not_kept_is_left_out(tmp_path, result):
    result["timing"] = [timing_arc(kept=False)]
    path = written(tmp_path, "inv_8.lib", result)
    assert "timing ()" not in path.read_text() and "max_capacitance" not in path.read_text()
    assert liberty.read_timing(path) == {result["cell"]: {}}


def test_read_timing_refuses_a_garbled_values_line(tmp_path, result):
    result["timing"] = [timing_arc()]
    path = written(tmp_path, "inv_8.lib", result)
    text = path.read_text()
    assert '"0.020000, 0.022500, ' in text
    path.write_text(text.replace('"0.020000, 0.022500, ', '"0.020000, 0.02x500, ', 1))
    with pytest.raises(UsageError, match=r"inv_8.lib: cell sky130_fd_sc_hd__inv_8 pin Y timing from A cell_rise: garbled values line"):
        liberty.read_timing(path)


def output_pin(text):
    cell = parse_liberty(text).get_groups("cell")[0]
    return [pin for pin in cell.get_groups("pin") if pin.args == ["Y"]][0]


def two_arcs(first_load, second_load):
    """Arcs from A and from B to Y, each with its own last load."""
    first, second = timing_arc(), timing_arc()
    second["related"] = "B"
    first["index_2_ff"][-1], second["index_2_ff"][-1] = first_load, second_load
    return [first, second]


@pytest.mark.parametrize("loads", [(64.0, 32.0), (32.0, 64.0)])
def test_max_capacitance_is_the_lighter_last_load(result, loads):
    result["timing"] = two_arcs(*loads)
    assert output_pin(liberty.fragment(result, kits.HD)).get("max_capacitance") == pytest.approx(0.032, abs=1e-12)


def test_each_kept_arc_has_its_own_template(result):
    result["timing"] = two_arcs(64.0, 32.0) + [{**timing_arc(kept=False), "related": "C"}]
    text = liberty.fragment(result, kits.HD)
    templates = {template.args[0]: template for template in parse_liberty(text).get_groups(liberty.TEMPLATE)}
    assert list(templates) == [liberty.template_name(result["cell"], arc) for arc in result["timing"][:2]] == ["inv_8_A_Y", "inv_8_B_Y"]
    groups = output_pin(text).get_groups("timing")
    assert [liberty._text(group.get("related_pin")) for group in groups] == ["A", "B"]
    for group, name in zip(groups, templates):
        for table in liberty.TIMING_TABLES:
            (found,) = group.get_groups(table)
            assert found.args == [name]
            for axis in ("index_1", "index_2"):
                assert found.get(axis) == templates[name].get(axis)
    assert templates["inv_8_A_Y"].get("index_2") != templates["inv_8_B_Y"].get("index_2")


def within(table, old, new):
    """An edit of the first old after the arc's table of that name."""
    def edit(text):
        start = text.index(f"{table} (inv_8_A_Y)")
        return text[:start] + text[start:].replace(old, new, 1)
    return edit


def doubled_timing_group(text):
    start = text.index("      timing () {\n")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[:end] + text[start:end] + text[end:]


def without_cell_fall(text):
    start = text.index("        cell_fall (inv_8_A_Y) {\n")
    return text[:start] + text[text.index("\n        }\n", start) + len("\n        }\n"):]


@pytest.mark.parametrize("edit, message", [
    (without_cell_fall, "timing from A: 0 cell_fall tables, not one"),
    (doubled_timing_group, "timing from A: a second timing group"),
    (within("cell_rise", '"0.0100000, 0.0400000, 0.1600000"', '"0.0100000, 0.1600000, 0.0400000"'),
     "timing from A cell_rise: index_1 does not rise"),
    (within("cell_fall", '"0.100000, 0.102500, 0.105000, 0.107500"', '"0.100000, 0.102500, 0.105000"'),
     "timing from A cell_fall: the values do not fit the index of 3 by 4"),
    (within("rise_transition", '"0.060000, 0.062500, ', '"0.060000, nan, '),
     "timing from A rise_transition: values line .* holds a non-number"),
], ids=["table-missing", "second-group", "index-falls", "values-count", "values-nan"])
def test_read_timing_refuses_broken_timing_groups(tmp_path, result, edit, message):
    result["timing"] = [timing_arc()]
    refused(tmp_path, result, edit, message)


def refused(tmp_path, result, edit, message):
    """The result's fragment with one edit must be refused by read_timing with message."""
    path = written(tmp_path, "inv_8.lib", result)
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(UsageError, match=rf"inv_8.lib: cell sky130_fd_sc_hd__inv_8 pin Y {message}"):
        liberty.read_timing(path)


def conditional_arc():
    """timing_arc() from A with two side states of B, each conditional table its own."""
    arc = timing_arc()
    arc.update(related="A", sense="non_unate", side_states=[{"when": "!B", "sense": "positive"}, {"when": "B", "sense": "negative"}])
    arc["conditional"] = [{"when": when, "sense": sense, "tables": {name: {"values_ps": [[value + shift for value in row]
                                                                                       for row in table["values_ps"]]}
                                                                  for name, table in arc["tables"].items()}}
                          for when, sense, shift in (("!B", "positive_unate", -7.0), ("B", "negative_unate", -3.0))]
    return arc


def with_pin_b(result):
    result["inputs"] = [*result["inputs"], "B"]
    result["pins"]["B"] = dict(result["pins"]["A"])
    result["timing"] = [conditional_arc()]


def test_conditional_arcs_come_before_the_default_with_when_and_sdf_cond(tmp_path, result):
    with_pin_b(result)
    path = written(tmp_path, "inv_8.lib", result)
    groups = output_pin(path.read_text()).get_groups("timing")
    assert [(liberty._text(group.get("when")), liberty._text(group.get("sdf_cond")), group.get("timing_sense")) for group in groups] == [
        ("!B", "!B", "positive_unate"), ("B", "B", "negative_unate"), (None, None, "non_unate")]
    found = liberty.read_timing(path)[result["cell"]][("Y", "A")]
    assert sorted(found["conditional"]) == ["!B", "B"] and found["conditional"]["B"]["sense"] == "negative_unate"
    for when, shift in (("!B", -7.0), ("B", -3.0)):
        _, _, values = found["conditional"][when]["cell_fall"]
        assert values[1][2] == pytest.approx((conditional_arc()["tables"]["cell_fall"]["values_ps"][1][2] + shift) / 1000, abs=1e-12)
    opensta_reads_timing(tmp_path, path, result["cell"])


def first_condition(old, new):
    def edit(text):
        return text.replace(old, new, 1)
    return edit


def without_default(text):
    start = text.index('      timing () {\n        related_pin : "A";\n        timing_sense : non_unate;')
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return text[:start] + text[end:]


@pytest.mark.parametrize("edit, message", [
    (first_condition('sdf_cond : "!B";', 'sdf_cond : "B";'), "timing from A when !B: sdf_cond must repeat when"),
    (first_condition('        sdf_cond : "!B";\n', ""), "timing from A when !B: sdf_cond must repeat when"),
    (first_condition('when : "B";\n        sdf_cond : "B";', 'when : "!B";\n        sdf_cond : "!B";'), "timing from A when !B: a second timing group"),
    (without_default, "timing from A: conditional arcs without a default arc"),
], ids=["sdf-cond-differs", "no-sdf-cond", "when-twice", "no-default"])
def test_read_timing_refuses_broken_conditional_arcs(tmp_path, result, edit, message):
    with_pin_b(result)
    refused(tmp_path, result, edit, message)


def segmented(result):
    """The result with inv_8's !A fitted in two segments, the first its plain fit, breaking at 256 fC."""
    other = copy.deepcopy(result)
    state = other["states"][0]
    fit = state["fit"]
    state["segments"] = [
        {"lower_fc": state["q_inflexion_fc"], "upper_fc": 256.0, "k_fc": fit["k_fc"], "tau_ps": fit["tau_ps"], "fit_error_pct": 1.0,
         "points": 8, "worst_ratio": 0.4},
        {"lower_fc": 256.0, "upper_fc": 512.0, "k_fc": 0.0123456, "tau_ps": 12.5, "fit_error_pct": 0.5, "points": 5, "worst_ratio": 0.3},
    ]
    return other


def test_segments_round_trip_and_read_clean(tmp_path, result):
    path = written(tmp_path, "inv_8.lib", segmented(result))
    text = path.read_text()
    assert 'fit_segments : "256.0000 0.0822582 0.0057215, 512.0000 0.0123456 0.0125000";' in text
    assert text.count("fit_segments") == 2  # the define and the one state in segments
    opensta_reads(tmp_path, path, ["sky130_fd_sc_hd__inv_8"])
    yosys_reads(path)
    states = liberty.read_glitch(path)["sky130_fd_sc_hd__inv_8"]
    first, second = states[0]["segments"]
    assert (first["lower_fc"], first["upper_fc"], first["k_fc"], first["tau_ps"]) == (76.1093, 256.0, 0.0822582, 5.7215)
    assert (second["lower_fc"], second["upper_fc"], second["k_fc"], second["tau_ps"]) == (256.0, 512.0, 0.0123456, 12.5)
    # a plain fit is one segment over the whole range above the inflexion
    assert states[1]["segments"] == [{"lower_fc": 90.5097, "upper_fc": 512.0, "k_fc": states[1]["k_fc"], "tau_ps": states[1]["tau_ps"]}]


def line_of(text, needle):
    return next(number for number, line in enumerate(text.splitlines(), 1) if needle in line)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("0.0123456 0.0125000", "0.0123456 x"), "garbled fit_segments entry"),
    (lambda text: text.replace("0.0123456 0.0125000", "0.0123456"), "garbled fit_segments entry"),
    (lambda text: text.replace("0.0123456 0.0125000", "-0.0123456 0.0125000"), "garbled fit_segments entry"),
    (lambda text: text.replace('"256.0000 0.0822582 0.0057215, 512.0000', '"512.0000 0.0822582 0.0057215, 256.0000'), "is not above 512"),
    (lambda text: text.replace('"256.0000 0.0822582', '"50.0000 0.0822582'), "is not above 76.1093"),
    (lambda text: text.replace("512.0000 0.0123456", "400.0000 0.0123456"), "not at the table's last charge 512"),
    (lambda text: text.replace("256.0000 0.0822582", "256.0000 0.0822583"), "the first of fit_segments is not fit_k and fit_tau"),
    (lambda text: text.replace(", 512.0000 0.0123456 0.0125000", ""), "holds 1 segment"),
])
def test_read_glitch_refuses_broken_segments_with_file_and_line(tmp_path, result, edit, message):
    path = written(tmp_path, "inv_8.lib", segmented(result))
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(UsageError, match=message) as caught:
        liberty.read_glitch(path)
    assert str(caught.value).startswith(f"{path}:{line_of(text, 'fit_segments : ')}: cell sky130_fd_sc_hd__inv_8 pin Y")


def test_a_first_segment_whose_tau_is_not_fit_tau_is_refused(tmp_path, result):
    path = written(tmp_path, "inv_8.lib", segmented(result))
    text = path.read_text()
    assert "fit_tau : 0.0057215;" in text and '"256.0000 0.0822582 0.0057215,' in text
    path.write_text(text.replace('"256.0000 0.0822582 0.0057215,', '"256.0000 0.0822582 0.0057216,'))
    with pytest.raises(UsageError, match="the first of fit_segments is not fit_k and fit_tau"):
        liberty.read_glitch(path)


def test_segments_that_end_twice_at_the_same_charge_are_refused(tmp_path, result):
    path = written(tmp_path, "inv_8.lib", segmented(result))
    text = path.read_text()
    assert ", 512.0000 0.0123456 0.0125000" in text
    path.write_text(text.replace(", 512.0000 0.0123456 0.0125000", ", 256.0000 0.0123456 0.0125000, 512.0000 0.0123456 0.0125000"))
    with pytest.raises(UsageError, match="fit_segments upper charge 256 fC is not above 256 fC"):
        liberty.read_glitch(path)


def test_segments_without_a_fit_are_refused(tmp_path, result):
    path = written(tmp_path, "inv_8.lib", segmented(result))
    text = path.read_text()
    path.write_text(text.replace("fit_k : 0.0822582;", "").replace("fit_tau : 0.0057215;", ""))
    with pytest.raises(UsageError, match="fit_segments without fit_k and fit_tau"):
        liberty.read_glitch(path)
