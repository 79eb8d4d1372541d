"""Timed paths: the chain, OpenSTA's reports and SDF, the index check and the 10% gate."""

import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import FAULTS, PACKAGE, TESTS
from ecglitchwatch import chain_bench, cli, kits, liberty, paths, pending
from ecglitchwatch.errors import RunError, UsageError

PROJECT = TESTS.parent
TT = PROJECT / "liberty" / "ecglitchwatch_hd_tt.lib"
KIT = kits.HD


def library(corner):
    return PROJECT / "liberty" / f"ecglitchwatch_hd_{corner}.lib"


def timed(tmp_path, stages, library_path=TT):
    """OpenSTA alone on a chain of stages: (placed stages, {edge: (points, arrival)})."""
    placed, _ = paths.chain(library_path, stages)
    (tmp_path / "chain.v").write_text(paths.verilog(placed, "a test"))
    (tmp_path / "chain.spef").write_text(paths.spef(placed, "a test"))
    output = paths.run_sta(tmp_path, "time", paths.settings(placed, library_path, tmp_path / "chain.v", tmp_path / "chain.spef",
                                                            sdf_out=tmp_path / "chain.sdf"))
    parts = paths.sections(output)
    return placed, {edge: paths.parse_path(parts[edge]) for edge in ("rise", "fall")}


def by_hand(table, slew_ns, load_pf):
    """Bilinear value of a Liberty table (index_1, index_2, values) at one point, worked out in full."""
    index_1, index_2, values = table
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= slew_ns)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= load_pf)
    x1, x2, y1, y2 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    q11, q21, q12, q22 = values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1]
    return (q11 * (x2 - slew_ns) * (y2 - load_pf) + q21 * (slew_ns - x1) * (y2 - load_pf)
            + q12 * (x2 - slew_ns) * (load_pf - y1) + q22 * (slew_ns - x1) * (load_pf - y1)) / ((x2 - x1) * (y2 - y1))


# Liberty functions
@pytest.mark.parametrize("function, levels, value", [
    ("(!A&B)|(A&!B)", {"A": 1, "B": 1}, 0),
    ("(!A&B)|(A&!B)", {"A": 1, "B": 0}, 1),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}, 0),
    ("!((A1&A2)|B1)", {"A1": 0, "A2": 1, "B1": 0}, 1),
    ("(A0&!S)|(A1&S)", {"A0": 1, "A1": 0, "S": 1}, 0),
])
def test_evaluate(function, levels, value):
    assert paths.evaluate(function, levels) == value


@pytest.mark.parametrize("function", ["(A&B", "A&&B", "A B", "A^B", "", "C"])
def test_evaluate_refuses_garbled_functions(function):
    with pytest.raises(UsageError):
        paths.evaluate(function, {"A": 1, "B": 0})


def test_stage_senses_and_a_side_state_that_blocks():
    xor = "(!A&B)|(A&!B)"
    assert paths.stage_sense(xor, paths.Stage("xor2_1", "A", "X", (("B", 1),), 1.0)) == "negative"
    assert paths.stage_sense(xor, paths.Stage("xor2_1", "A", "X", (("B", 0),), 1.0)) == "positive"
    with pytest.raises(UsageError, match="does not pass an edge"):
        paths.stage_sense("!((A1&A2)|B1)", paths.Stage("a21oi_1", "A1", "Y", (("A2", 1), ("B1", 1)), 1.0))


# The chain of each committed library
@pytest.mark.parametrize("kit, corner", [(kit, corner.name) for kit in kits.KITS.values() for corner in kit.corners],
                         ids=lambda value: getattr(value, "short", value))
def test_committed_chain_files_are_generated_from_the_committed_libraries(kit, corner):
    source = f"liberty/{liberty.library_name(kit, kit.corner(corner))}.lib"
    placed, _ = paths.chain(PROJECT / source, kit=kit)
    assert paths.committed(PROJECT, kit, corner, "v").read_text() == paths.verilog(placed, source)
    assert paths.committed(PROJECT, kit, corner, "spef").read_text() == paths.spef(placed, source)


def test_every_kit_has_a_chain_of_its_own_cells():
    for kit in kits.KITS.values():
        stages = paths.kit_stages(kit)
        assert len(stages) >= paths.MIN_STAGES
        assert {f"{kit.cell_prefix}{stage.cell}" for stage in stages} <= set(kit.cells), kit.name
    with pytest.raises(UsageError, match="no chain of stages"):
        paths.kit_stages(dataclasses.replace(kits.HD, short="nokit"))


def test_chain_holds_a_non_unate_arc_and_six_stages_at_tt():
    placed, left = paths.chain(TT)
    assert left == [] and len(placed) >= paths.MIN_STAGES
    assert [entry.when for entry in placed if entry.when] and paths.coverage(placed, KIT, "tt") == []


def test_library_without_a_cell_still_gives_a_chain(tmp_path):
    fragments = sorted((PROJECT / "liberty" / "cells" / "hd" / "tt").glob("*.lib"))
    kept = [path for path in fragments if "mux2_2" not in path.name]
    merged = tmp_path / "ecglitchwatch_hd_tt.lib"
    merged.write_text(liberty.merge(kept, "tt", KIT))
    placed, left = paths.chain(merged)
    assert [stage.cell for _, stage, _ in left] == ["mux2_2", "mux2_2"]
    assert "mux2_2" not in [entry.stage.cell for entry in placed] and len(placed) == len(paths.HD_STAGES) - 2
    names = [entry.instance for entry in placed]
    assert names == sorted(names, key=lambda name: int(name[1:])) and "u3" not in names
    record = paths.run_corner(KIT, KIT.corner("tt"), merged, PROJECT, tmp_path / "run")
    assert len(record["edges"]) == 2 and paths.failures([record]) == [] and record["coverage"] == []


# SG13G2's chain, on its own rails
SG13G2_TT = PROJECT / "liberty" / "ecglitchwatch_sg13g2_tt.lib"


def sg13g2_chain(library_path=SG13G2_TT):
    placed, left = paths.chain(library_path, kit=kits.SG13G2)
    wired = paths.connections(placed)
    instances = [(entry.instance, entry.cell, wired[entry.instance]) for entry in placed]
    netlists = {entry.cell: kits.SG13G2.netlist(entry.cell, PROJECT) for entry in placed}
    return placed, left, chain_bench.Chain(kits.SG13G2, netlists, instances, paths.capacitors(placed), "in", "out")


def test_the_sg13g2_chain_ties_its_side_inputs_to_vdd_and_vss():
    placed, left, built = sg13g2_chain()
    assert left == [] and all(entry.cell.startswith("sg13g2_") for entry in placed)
    tied = {(entry.instance, pin): level for entry in placed for pin, level in entry.stage.ties}
    assert sorted(set(tied.values())) == [0, 1]
    found = {}
    for name, cell_name, nodes in built.instances:
        for port, net in zip(built.cells[cell_name].ports, nodes):
            if (name, port) in tied:
                found[(name, port)] = net
    assert found == {key: "vdd" if level else "vss" for key, level in tied.items()}
    deck = chain_bench.build_deck(built, kits.SG13G2.corner("tt"), "header.spice")
    assert not re.search(r"\b(vpwr|vgnd|vpb|vnb)\b", deck, re.I)
    assert "Vsupply_VDD vdd 0 {vdd}" in deck and "Vsupply_VSS vss 0 0" in deck
    assert "1'b1" in paths.verilog(placed, "a test") and "VDD" not in paths.verilog(placed, "a test")


def test_an_sg13g2_stage_whose_cell_has_no_arc_leaves_the_chain(tmp_path):
    corner = kits.SG13G2.corner("tt")
    fragments = sorted(kits.SG13G2.fragments(PROJECT, "tt").glob("*.lib"))
    stripped = [tmp_path / path.name for path in fragments]
    for source, target in zip(fragments, stripped):
        text = source.read_text()
        if "xor2_1" in source.name:
            text = re.sub(r"(?ms)^      timing \(\) \{.*?^      \}\n", "", text)
            assert "related_pin" not in text
        target.write_text(text)
    merged = tmp_path / "ecglitchwatch_sg13g2_tt.lib"
    merged.write_text(liberty.merge(stripped, corner, kits.SG13G2))
    placed, left, _ = sg13g2_chain(merged)
    assert [(stage.cell, stage.through) for _, stage, _ in left] == [("xor2_1", "A"), ("xor2_1", "B")]
    assert all("holds no arc of xor2_1" in reason for _, _, reason in left)
    assert len(placed) == len(paths.SG13G2_STAGES) - 2 and "sg13g2_xor2_1" not in {entry.cell for entry in placed}


def test_coverage_names_a_short_chain_without_conditions():
    placed, _ = paths.chain(TT, [paths.Stage("inv_8", "A", "Y", (), 5.0)])
    assert [line.split(":")[0] for line in paths.coverage(placed, KIT, "tt")] == ["paths hd/tt stages", "paths hd/tt non_unate"]
    assert [pending.miss_key(line) for line in paths.coverage(placed, KIT, "tt")] == ["paths:stages:hd/tt", "paths:non_unate:hd/tt"]


@pytest.mark.parametrize("count, short", [(paths.MIN_STAGES, False), (paths.MIN_STAGES - 1, True)])
def test_a_chain_of_exactly_the_least_stages_is_not_short(count, short):
    stages = [paths.Stage("inv_8", "A", "Y", (), 5.0)] * (count - 1) + [paths.Stage("xor2_1", "A", "X", (("B", 1),), 5.0)]
    placed, _ = paths.chain(SG13G2_TT, stages, kits.SG13G2)
    assert len(placed) == count
    assert [line.split(":")[0] for line in paths.coverage(placed, kits.SG13G2, "tt")] == (["paths sg13g2/tt stages"] if short else [])


# OpenSTA against our own tables, worked by hand
def test_one_stage_delay_is_the_bilinear_value_of_our_table(tmp_path):
    stage = paths.Stage("inv_8", "A", "Y", (), 7.3)
    placed, found = timed(tmp_path, [stage])
    arc = liberty.read_timing(TT)[placed[0].cell][("Y", "A")]
    load_pf = (7.3 + paths.OUTPUT_LOAD_FF) / 1000
    for edge, table in (("rise", "cell_fall"), ("fall", "cell_rise")):
        points, arrival = found[edge]
        assert points[-2].cap_ff == pytest.approx(7.3 + paths.OUTPUT_LOAD_FF, abs=1e-3)
        assert arrival / 1000 == pytest.approx(by_hand(arc[table], paths.TRANSITION_PS / 1000, load_pf), abs=2e-6)


def test_conditional_arc_is_picked_where_it_differs_from_the_default(tmp_path):
    arc = liberty.read_timing(TT)["sky130_fd_sc_hd__xor2_1"][("X", "A")]
    load_pf = (6.0 + paths.OUTPUT_LOAD_FF) / 1000
    differing = []
    for level, when in ((0, "!B"), (1, "B")):
        folder = tmp_path / when.replace("!", "not_")
        folder.mkdir()
        placed, found = timed(folder, [paths.Stage("xor2_1", "A", "X", (("B", level),), 6.0)])
        assert placed[0].when == when
        for edge in ("rise", "fall"):
            points, arrival = found[edge]
            table = "cell_rise" if points[-1].edge == "rise" else "cell_fall"
            conditional = by_hand(arc["conditional"][when][table], paths.TRANSITION_PS / 1000, load_pf)
            default = by_hand(arc[table], paths.TRANSITION_PS / 1000, load_pf)
            assert arrival / 1000 == pytest.approx(conditional, abs=2e-6)
            if abs(conditional - default) > 1e-3:
                differing.append((when, edge))
    assert len(differing) >= 2


def test_sdf_round_trip_keeps_both_senses_of_a_non_unate_arc(tmp_path):
    stages = [paths.Stage("xor2_1", "A", "X", (("B", 0),), 3.0), paths.Stage("xor2_1", "A", "X", (("B", 1),), 3.0)]
    placed, found = timed(tmp_path, stages)
    assert [entry.when for entry in placed] == ["!B", "B"]
    again = paths.run_sta(tmp_path, "sdf", paths.settings(placed, TT, tmp_path / "chain.v", tmp_path / "chain.spef",
                                                          sdf_in=tmp_path / "chain.sdf"))
    text = (tmp_path / "chain.sdf").read_text()
    assert "(COND !B" in text and "(COND B" in text
    delays = paths.sdf_delays(text)
    for edge in ("rise", "fall"):
        first, _ = found[edge]
        second, _ = paths.parse_path(paths.sections(again)[edge])
        assert paths.round_trip(first, second) == []
        points = paths.stage_points(first, placed)
        assert paths.sdf_misses(placed, points, delays) == []
        senses = [points[entry.instance][1].edge for entry in placed]
        assert senses[0] != senses[1] or edge == senses[0]


# OpenSTA's report read strictly
REPORT = """Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.019152    0.050000    0.000000    0.000000 ^ in (in)
               0.050000    0.000000    0.000000 ^ u0/A (sky130_fd_sc_hd__inv_8)
   0.013000    0.020929    0.033278    0.033278 v u0/Y (sky130_fd_sc_hd__inv_8)
               0.020929    0.000000    0.033278 v out (out)
                                       0.033278   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
"""


def test_parse_path():
    points, arrival = paths.parse_path(REPORT)
    assert [point.pin for point in points] == ["in", "u0/A", "u0/Y", "out"]
    assert [point.edge for point in points] == ["rise", "rise", "fall", "fall"]
    assert points[2].cap_ff == pytest.approx(13.0) and points[2].slew_ps == pytest.approx(20.929)
    assert points[1].cap_ff is None and points[2].delay_ps == pytest.approx(33.278) and arrival == pytest.approx(33.278)


@pytest.mark.parametrize("old, new, message", [
    ("   0.013000    0.020929    0.033278    0.033278 v u0/Y", "   0.013000    0.02O929    0.033278    0.033278 v u0/Y", "unparsed line"),
    ("v u0/Y (sky130_fd_sc_hd__inv_8)", "v u0/Y sky130_fd_sc_hd__inv_8", "unparsed line"),
    ("                                       0.033278   data arrival time\n", "", "no points or no data arrival time"),
    ("0.033278   data arrival time", "0.043278   data arrival time", "is not the last point's time"),
    ("        Cap        Slew", "        Load       Slew", "no heading"),
], ids=["letter-in-number", "no-parentheses", "no-arrival", "arrival-differs", "heading"])
def test_parse_path_refuses_garbled_reports(old, new, message):
    assert old in REPORT
    with pytest.raises(RunError, match=message):
        paths.parse_path(REPORT.replace(old, new, 1))


def test_sections_and_annotation():
    parts = paths.sections("noise\n@@annotation\nFound 1 unannotated drivers.\n in\nFound 0 partially unannotated drivers.\n@@rise\nx\n")
    assert set(parts) == {"annotation", "rise"}
    paths.parse_annotation(parts["annotation"])
    with pytest.raises(RunError, match="without our parasitics: n3"):
        paths.parse_annotation("Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n n3\n")
    with pytest.raises(RunError, match="without our parasitics"):
        paths.parse_annotation("Found 2 unannotated drivers.\n in\n n3\nFound 0 partially unannotated drivers.\n")
    with pytest.raises(RunError, match="no counts"):
        paths.parse_annotation("")
    with pytest.raises(RunError, match="section rise twice"):
        paths.sections("@@rise\n@@rise\n")


def test_missing_spef_fails_opensta(tmp_path):
    placed, _ = paths.chain(TT, [paths.Stage("inv_8", "A", "Y", (), 5.0)])
    (tmp_path / "chain.v").write_text(paths.verilog(placed, "a test"))
    with pytest.raises(RunError, match="OpenSTA on"):
        paths.run_sta(tmp_path, "time", paths.settings(placed, TT, tmp_path / "chain.v", tmp_path / "absent.spef"))


def test_a_warning_fails_opensta(tmp_path):
    placed, _ = paths.chain(TT, [paths.Stage("inv_8", "A", "Y", (), 5.0)])
    (tmp_path / "chain.v").write_text(paths.verilog(placed, "a test"))
    (tmp_path / "chain.spef").write_text(paths.spef(placed, "a test").replace("*I u0:Y O", "*I u9:Y O"))
    with pytest.raises(RunError, match="Warning"):
        paths.run_sta(tmp_path, "time", paths.settings(placed, TT, tmp_path / "chain.v", tmp_path / "chain.spef"))


# The index check
def index_case(slew_ps, load_ff):
    placed, _ = paths.chain(TT, [paths.Stage("inv_8", "A", "Y", (), 5.0)])
    points = {"u0": (paths.Point("u0/A", "c", "rise", None, slew_ps, 0.0, 0.0), paths.Point("u0/Y", "c", "fall", load_ff, 20.0, 30.0, 30.0))}
    return paths.index_misses(placed, points)


def test_a_stage_just_past_its_index_fails_and_one_just_inside_passes():
    index_1, index_2, _ = liberty.read_timing(TT)["sky130_fd_sc_hd__inv_8"][("Y", "A")]["cell_rise"]
    first_slew, last_slew, last_load = index_1[0] * 1000, index_1[-1] * 1000, index_2[-1] * 1000
    assert index_case(first_slew * 1.0001, last_load * 0.9999) == []
    assert index_case(last_slew * 0.9999, index_2[0] * 1000 * 1.0001) == []
    assert any("load" in line for line in index_case(50.0, last_load * 1.0001))
    assert any("input slew" in line for line in index_case(first_slew * 0.9999, 10.0))
    assert any("input slew" in line for line in index_case(last_slew * 1.0001, 10.0))
    with pytest.raises(RunError, match="gives no slew"):
        index_case(None, 10.0)


def test_a_stage_at_exactly_its_last_index_slew_passes():
    index_1, _, _ = liberty.read_timing(TT)["sky130_fd_sc_hd__inv_8"][("Y", "A")]["cell_rise"]
    assert index_case(index_1[-1] * 1000, 10.0) == []


def test_a_stage_at_exactly_its_first_index_load_passes_and_one_just_below_fails():
    _, index_2, _ = liberty.read_timing(TT)["sky130_fd_sc_hd__inv_8"][("Y", "A")]["cell_rise"]
    assert index_case(50.0, index_2[0] * 1000) == []
    assert any("load" in line for line in index_case(50.0, index_2[0] * 1000 * 0.9999))


# The SDF text
SDF = """(DELAYFILE
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE u0)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.187604::0.187604) (0.175485::0.175485))
    (COND B
     (IOPATH A X (0.234505::0.234505) (0.219356::0.219356)))
    (COND !B
     (IOPATH A X (0.150084::0.150084) (0.140388::0.140388)))
    (IOPATH B X (0.000000::0.000000))
   )
  )
 )
)
"""


def test_sdf_delays_by_condition():
    delays = paths.sdf_delays(SDF)
    assert delays[("u0", "B", "A", "X")] == pytest.approx((234.505, 219.356))
    assert delays[("u0", "!B", "A", "X")] == pytest.approx((150.084, 140.388))
    assert delays[("u0", "", "A", "X")] == pytest.approx((187.604, 175.485))
    assert delays[("u0", "", "B", "X")] == (0.0, 0.0)
    with pytest.raises(UsageError, match="garbled triple"):
        paths.sdf_delays(SDF.replace("(0.150084::0.150084)", "(0.150084::x)"))
    with pytest.raises(UsageError, match="twice"):
        paths.sdf_delays(SDF.replace("(COND B\n", "(COND !B\n"))


def test_sdf_text_against_the_arc_delays():
    placed, _ = paths.chain(TT, [paths.Stage("xor2_1", "A", "X", (("B", 1),), 5.0)])
    delays = paths.sdf_delays(SDF)
    for edge, delay, missed in (("rise", 234.505, False), ("fall", 219.356, False), ("rise", 234.506, False), ("rise", 234.507, True),
                                ("fall", 219.354, True), ("rise", 187.604, True)):
        points = {"u0": (None, paths.Point("u0/X", "c", edge, 5.0, 20.0, delay, delay))}
        assert bool(paths.sdf_misses(placed, points, delays)) == missed
    bare = SDF.replace("(COND B\n     (IOPATH A X (0.234505::0.234505) (0.219356::0.219356)))\n", "")
    points = {"u0": (None, paths.Point("u0/X", "c", "rise", 5.0, 20.0, 234.505, 234.505))}
    assert paths.sdf_misses(placed, points, paths.sdf_delays(bare)) == ["u0: no IOPATH A X under COND B"]


def test_round_trip_rounding():
    first = [paths.Point("u0/X", "c", "rise", 1.0, 1.0, 100.0, 100.0)]

    def back(delay, edge="rise", pin="u0/X"):
        return [paths.Point(pin, "c", edge, 1.0, 1.0, delay, delay)]

    assert paths.round_trip(first, back(100.001)) == [] and paths.round_trip(first, back(100.0014)) == []
    assert paths.round_trip(first, back(100.0016)) == [(first[0], back(100.0016)[0])]
    assert paths.round_trip(first, back(99.9984)) == [(first[0], back(99.9984)[0])]
    assert paths.round_trip(first, back(100.0, "fall")) == [(first[0], back(100.0, "fall")[0])]
    with pytest.raises(RunError, match="other pins"):
        paths.round_trip(first, back(100.0, pin="u1/X"))


# The 10% gate
def rows(rise, fall, kit="hd"):
    return [{"kit": kit, "corner": "tt", "edge": "rise", "sta_ps": rise[0], "ngspice_ps": rise[1]},
            {"kit": kit, "corner": "tt", "edge": "fall", "sta_ps": fall[0], "ngspice_ps": fall[1]}]


@pytest.mark.parametrize("sta, passed", [(1099.9, True), (1100.1, False), (900.1, True), (899.9, False)])
def test_gate_just_inside_and_just_past_ten_percent(sta, passed):
    judged, _ = paths.judge(rows((sta, 1000.0), (500.0, 500.0)))
    assert judged[0]["passed"] is passed and judged[1]["passed"]


def test_a_path_at_exactly_10_percent_passes():
    judged, _ = paths.judge(rows((1100.0, 1000.0), (900.0, 1000.0)))
    assert [row["error"] for row in judged] == [0.1, 0.1]
    assert judged[0]["passed"] and judged[1]["passed"]


@pytest.mark.parametrize("rise, fall, edge", [((1080.0, 1000.0), (505.0, 500.0), "rise"), ((1010.0, 1000.0), (540.0, 500.0), "fall")])
def test_worst_edge_in_both_orders(rise, fall, edge):
    _, worst = paths.judge(rows(rise, fall))
    assert worst["edge"] == edge


@pytest.mark.parametrize("sta, ngspice", [(None, 100.0), (100.0, None), (100.0, 0.0), (float("nan"), 100.0), (100.0, -5.0)])
def test_gate_refuses_a_missing_result(sta, ngspice):
    with pytest.raises(RunError, match="no path error"):
        paths.judge(rows((sta, ngspice), (500.0, 500.0)))
    with pytest.raises(RunError, match="no timed path"):
        paths.judge([])


def test_failures_name_the_path_past_the_limit():
    record = {"kit": "hd", "corner": "ss", "edges": rows((1200.0, 1000.0), (500.0, 500.0)), "index_misses": [], "sdf_misses": []}
    for row in record["edges"]:
        row["corner"] = "ss"
    (line,) = paths.failures([record])
    assert line.startswith("timed path hd/ss rise") and "20.00% past 10%" in line
    assert pending.accuracy_rows([(1, "paths:timed_path:hd/ss", "no")])


def record_of(kit, rise, fall):
    edges = [{**row, "output_edge": row["edge"], "sdf_ps": row["sta_ps"]} for row in rows(rise, fall, kit)]
    return {"kit": kit, "corner": "tt", "edges": edges, "index_misses": [], "sdf_misses": []}


# the gate of the chains of hdll and SG13G2, just inside, exactly at and just past 10% on either side of ngspice
@pytest.mark.parametrize("kit", ["hdll", "sg13g2"])
@pytest.mark.parametrize("sta, passed", [(1100.0, True), (900.0, True), (1100.1, False), (899.9, False), (1099.9, True), (900.1, True)])
def test_gate_of_another_kit(kit, sta, passed):
    found = paths.failures([record_of(kit, (sta, 1000.0), (400.0, 400.0))])
    assert found == ([] if passed else [found[0]])
    if not passed:
        assert found[0].startswith(f"timed path {kit}/tt rise: OpenSTA {sta:.2f} ps against ngspice 1000.00 ps")


@pytest.mark.parametrize("kit", ["hdll", "sg13g2"])
@pytest.mark.parametrize("rise, fall, edge", [((1080.0, 1000.0), (505.0, 500.0), "rise"), ((1010.0, 1000.0), (540.0, 500.0), "fall")])
def test_worst_edge_of_another_kit_in_both_orders(kit, rise, fall, edge):
    _, worst = paths.judge(rows(rise, fall, kit))
    assert (worst["kit"], worst["edge"]) == (kit, edge)
    assert f"Worst: {kit}/tt {edge}," in paths.report([{**record_of(kit, rise, fall), "library": "made.lib", "stages": [],
                                                        "left_out": [], "coverage": [], "sdf_changes": [], "ngspice_runs": 2,
                                                        "ngspice_seconds": 1.0, "seconds": 2.0}], "a test")


# ngspice on the same chain, and a swapped edge planted in a copy
PROBE = """
import json, sys
from pathlib import Path
import ecglitchwatch
from ecglitchwatch import kits, paths

project, folder = Path(sys.argv[1]), Path(sys.argv[2])
stages = [paths.Stage("nand3_4", "A", "Y", (("B", 1), ("C", 1)), 60.0), paths.Stage("inv_8", "A", "Y", (), 8.0)]
record = paths.run_corner(kits.HD, kits.HD.corner("tt"), project / "liberty" / "ecglitchwatch_hd_tt.lib", project, folder, stages=stages)
print(json.dumps({"package": ecglitchwatch.__file__, "edges": record["edges"], "failures": paths.failures([record])}))
"""


def probe(root, folder):
    done = subprocess.run([sys.executable, "-c", PROBE, str(PROJECT), str(folder)], env=dict(os.environ, PYTHONPATH=str(root)),
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.strip().splitlines()[-1])
    assert Path(found["package"]).resolve().is_relative_to(Path(root).resolve())
    return found


def test_ngspice_path_passes_and_a_swapped_edge_fails(tmp_path):
    clean = probe(PROJECT, tmp_path / "clean")
    rise, fall = (row["ngspice_ps"] for row in clean["edges"])
    assert abs(rise - fall) / min(rise, fall) > paths.LIMIT
    assert clean["failures"] == []

    copy = tmp_path / "copy"
    shutil.copytree(PACKAGE, copy / "ecglitchwatch", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(PROJECT / "paths", copy / "paths")
    subprocess.run(["patch", "-p1", "--batch", "-d", str(copy), "-i", str(FAULTS / "paths_edge_swapped.patch")],
                   check=True, capture_output=True, text=True)
    swapped = probe(copy, tmp_path / "swapped")
    assert [line.split(":")[0] for line in swapped["failures"]] == ["timed path hd/tt rise", "timed path hd/tt fall"]


def test_a_path_through_tied_side_inputs_at_ss(tmp_path):
    record = paths.run_corner(KIT, KIT.corner("ss"), library("ss"), PROJECT, tmp_path / "run", stages=paths.TIED_LOW_STAGES)
    assert [line.endswith("arc when !A1&!A2, 37.5 fF") for line in record["stages"]] == [True] * 4
    assert record["index_misses"] == [] and record["sdf_misses"] == []
    assert paths.failures([record]) == []


def without_conditions(text):
    """A library's text with every conditional timing group taken out."""
    kept, start = [], 0
    for found in re.finditer(r"(?m)^\s*timing \(\) \{\n", text):
        if found.start() < start:
            continue
        end, depth = found.end(), 1
        while depth:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
        if "when :" in text[found.start():end]:
            kept.append(text[start:found.start()])
            start = end + 1
    return "".join(kept) + text[start:]


def test_a_non_unate_arc_without_its_conditions_leaves_the_chain(tmp_path):
    stripped = tmp_path / "ecglitchwatch_hd_tt.lib"
    stripped.write_text(without_conditions(TT.read_text()))
    assert "sdf_cond" not in stripped.read_text() and "timing ()" in stripped.read_text()
    placed, left = paths.chain(stripped)
    reasons = {(stage.cell, stage.through, stage.output): reason for _, stage, reason in left}
    assert sorted(reasons) == [("fa_1", "A", "SUM"), ("mux2_2", "S", "X"), ("xor2_1", "A", "X"), ("xor2_1", "B", "X")]
    assert all("no conditional arc" in reason for reason in reasons.values())
    assert {(entry.stage.cell, entry.stage.through): entry.when for entry in placed}[("mux2_2", "A0")] == ""
    assert [line.split(":")[0] for line in paths.coverage(placed, KIT, "tt")] == ["paths hd/tt non_unate"]


def test_update_writes_the_chain_files_of_its_kit_alone(tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "liberty").mkdir(parents=True)
    shutil.copy(PROJECT / "liberty" / "ecglitchwatch_hdll_tt.lib", project / "liberty")
    (project / "build").mkdir()
    (project / "build" / "extracted").symlink_to(PROJECT / "build" / "extracted")
    monkeypatch.chdir(project)
    assert cli.main(["paths", "--kit", "sky130_fd_sc_hdll", "--corners", "tt", "--liberty", "liberty", "--out", "build/hdll",
                     "--jobs", "1", "--update"]) == 0
    written = sorted(path.relative_to(project).as_posix() for path in (project / "paths").rglob("*"))
    assert written == ["paths/hdll", "paths/hdll/chain_tt.spef", "paths/hdll/chain_tt.v"]
    for suffix in ("v", "spef"):
        assert paths.committed(project, kits.HDLL, "tt", suffix).read_text() == paths.committed(PROJECT, kits.HDLL, "tt", suffix).read_text()
    assert (project / "build" / "hdll" / "reports" / "paths.md").read_text().startswith("# Timed paths of sky130_fd_sc_hdll")


def test_a_missing_tool_or_library_fails(tmp_path, monkeypatch):
    done = subprocess.run([sys.executable, "-m", "ecglitchwatch", "paths", "--liberty", str(tmp_path), "--out", str(tmp_path / "out")],
                          cwd=PROJECT, env=dict(os.environ, PYTHONPATH=str(PROJECT)), capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and "missing library" in done.stderr
    monkeypatch.setattr(paths.shutil, "which", lambda name: None)
    with pytest.raises(UsageError, match="not on PATH"):
        paths.run_sta(tmp_path, "time", {})
