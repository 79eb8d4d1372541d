"""The second stage's baseline rows written from a receiver run's result and read back, and the errors of garbled ones."""

import json
from pathlib import Path

import pytest

from conftest import CASES, TESTS
from ecglitchwatch import baseline, cli, files
from ecglitchwatch.errors import UsageError

CELL = "sky130_fd_sc_hd__inv_8"
COMMITTED = sorted((TESTS.parent / "baselines").glob("*/*.txt"))


@pytest.fixture
def result():
    return json.loads((CASES / "result_inv_8_tt_receiver.json").read_text())


@pytest.fixture
def rendered(result, tmp_path):
    path = tmp_path / f"{CELL}.txt"
    files.write(path, baseline.render(CELL, [result]))
    return path


def test_a_capacitor_run_renders_as_before():
    result = json.loads((CASES / "result_inv_8_tt.json").read_text())
    assert baseline.render(CELL, [result]) == (CASES / "rendered_inv_8_tt.txt").read_text()


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_every_committed_baseline_parses_without_a_second_stage(path):
    parsed = baseline.parse(path)
    assert parsed["states"] and parsed["second"] == {}


def test_round_trip(result, rendered):
    parsed = baseline.parse(rendered)
    second = parsed["second"]
    found, filtered = result["states"][0]["second"], result["states"][1]["second"]

    row = second["states"][("tt", "Y", "!A")]
    assert (row["level"], row["fit"], row["extreme_V"], row["filtered_fC"]) == ("low", "fitted", None, None)
    assert row["qcrit2_fC"] == pytest.approx(found["qcrit_fc"], abs=5e-5)
    assert row["fit_start_fC"] == pytest.approx(found["fit_start_fc"], abs=5e-5)
    assert row["k_fC"] == pytest.approx(found["fit"]["k_fc"], rel=1e-6)
    assert row["tau_fit_ps"] == pytest.approx(found["fit"]["tau_ps"], abs=5e-5)
    points = second["curves"][("tt", "Y", "!A")]
    assert len(points) == len(found["table"]) + len(found["held_out"])
    assert points[0] == (pytest.approx(found["qcrit_fc"], abs=5e-5), 0.0, False, None)
    assert sum(held for _, _, held, _ in points) == len(found["held_out"])
    assert [segment["upper_fC"] for segment in second["segments"][("tt", "Y", "!A")]] == [512.0]

    row = second["states"][("tt", "Y", "A")]
    assert (row["level"], row["qcrit2_fC"], row["filtered_fC"], row["extreme_V"], row["fit"]) == ("high", None, 512.0,
                                                                                                 filtered["extreme_v"], "none")
    assert ("tt", "Y", "A") not in second["curves"] and ("tt", "Y", "A") not in second["segments"]
    assert parsed["conditions"]["receiver"] == "sky130_fd_sc_hd__inv_1" and parsed["conditions"]["load_fF"] == "2"


def test_the_first_stage_rows_are_those_of_a_run_without_the_second(result, rendered):
    for state in result["states"]:
        state["second"] = None
    plain = baseline.render(CELL, [result]).splitlines()
    text = rendered.read_text().splitlines()
    assert text[text.index("[states]"):text.index("[second_states]") - 1] == plain[plain.index("[states]"):]


def test_rendered_layout(rendered):
    lines = rendered.read_text().splitlines()
    assert lines[3].startswith("# second_ rows are the receiver output's figures")
    assert lines[lines.index("[second_states]") + 1].split() == list(baseline.SECOND_STATE_COLUMNS)
    assert lines[lines.index("[second_segments]") + 1].split() == list(baseline.SEGMENT_COLUMNS)
    assert lines[lines.index("[second_curves]") + 1].split() == list(baseline.SECOND_CURVE_COLUMNS)
    assert "tt Y A high - - - - - 1.1362 512.0000 none" in lines


def test_states_with_and_without_a_second_stage_are_refused(result):
    result["states"][1]["second"] = None
    with pytest.raises(UsageError, match=f"{CELL}: some states have a second stage and others none"):
        baseline.render(CELL, [result])


def edited(path, *changes):
    """The file at path with each (old line, new line or None) change applied; returns the new line's number, or the next one's."""
    lines = path.read_text().splitlines()
    number = None
    for old, new in changes:
        index = lines.index(old)
        if new is None:
            del lines[index]
        else:
            lines[index:index + 1] = new.split("\n")
        number = index + 1
    path.write_text("\n".join(lines) + "\n")
    return number


FOUND = "tt Y !A low 44.4031 76.1093 6.000000e-02 6.1000 0.420 - - fitted"
FILTERED = "tt Y A high - - - - - 1.1362 512.0000 none"
SEGMENT = "tt Y !A 1 76.1093 512.0000 6.000000e-02 6.1000 12 0.3100"


@pytest.mark.parametrize("old, new, message", [
    (FOUND, FOUND.replace("44.4031", "44.4O31"), "column qcrit2_fC is not a number: '44.4O31'"),
    (FOUND, FOUND.replace(" - - fitted", " - fitted"), "11 columns where \\[second_states\\] has 12"),
    (FOUND, FOUND + "\n" + FOUND, "second state tt Y !A given twice"),
    (FOUND, FOUND.replace(" low ", " high "), "second state tt Y !A is held high as its struck output is"),
    (FOUND, FOUND.replace(" low ", " lo "), "level must be high or low, not 'lo'"),
    (FOUND, FOUND.replace("44.4031", "-"), "second state tt Y !A has neither a qcrit2_fC nor a filtered_fC"),
    (FOUND, FOUND.replace("- - fitted", "0.5000 - fitted"), "second state tt Y !A has a qcrit2_fC, so extreme_V must be -"),
    (FILTERED, FILTERED.replace("high -", "high 40.0000"), "second state tt Y A has a qcrit2_fC and is filtered up to 512 fC"),
    (FILTERED, FILTERED.replace("1.1362", "-"), "filtered second state tt Y A has no extreme_V"),
    (FILTERED, FILTERED.replace("high - - -", "high - 76.1093 -"), "filtered second state tt Y A has a fit \\(fit_start_fC\\)"),
    (FILTERED, FILTERED.replace(" none", " missed"), "filtered second state tt Y A has a fit \\(fit missed\\)"),
    (FILTERED, FILTERED + "\n" + FILTERED.replace("tt Y A", "tt Y B"), "\\[second_states\\] row of tt Y B, which \\[states\\] does not have"),
    (SEGMENT, SEGMENT.replace(" 1 ", " 2 "), "segment '2' of tt Y !A where segment 1 belongs"),
    (SEGMENT, SEGMENT.replace("512.0000", "128.0000") + "\ntt Y !A 2 152.2185 512.0000 6.000000e-02 6.1000 6 0.3100",
     "segment 2 of tt Y !A must start where the one before ends and rise"),
    (SEGMENT, SEGMENT.replace("tt Y !A", "tt Y A"), "\\[second_segments\\] rows of tt Y A, which is filtered up to 512 fC"),
    ("tt Y !A 45.2548 8.185 0", "tt Y !A 45.2548 8.185 0 -", "7 columns where \\[second_curves\\] has 6"),
    ("tt Y !A 45.2548 8.185 0", "tt Y !A 45.2548 8.185 2", "garbled curve row"),
    ("tt Y !A 45.2548 8.185 0", "tt Y !A 44.0000 8.185 0", "charges of tt Y !A must rise"),
    ("tt Y !A 45.2548 8.185 0", "tt Y A 45.2548 8.185 0", "\\[second_curves\\] rows of tt Y A, which is filtered up to 512 fC"),
    ("tt Y !A 45.2548 8.185 0", "tt Y !B 45.2548 8.185 0", "\\[second_curves\\] rows of tt Y !B, which \\[second_states\\] does not have"),
    (" ".join(baseline.SECOND_CURVE_COLUMNS), " ".join(baseline.SECOND_CURVE_COLUMNS) + " other_flipped",
     "\\[second_curves\\] header must be"),
])
def test_a_garbled_second_row_names_its_file_and_line(rendered, old, new, message):
    number = edited(rendered, (old, new))
    with pytest.raises(UsageError, match=f"{rendered}:(\\d+): {message}") as caught:
        baseline.parse(rendered)
    told = int(str(caught.value).split(":")[1])
    assert told in (number, number + 1)


def test_a_missing_second_row_names_the_state_line(rendered):
    number = rendered.read_text().splitlines().index(next(line for line in rendered.read_text().splitlines() if line.startswith("tt Y A low"))) + 1
    edited(rendered, (FILTERED, None))
    with pytest.raises(UsageError, match=f"{rendered}:{number}: state tt Y A has no \\[second_states\\] row"):
        baseline.parse(rendered)


def test_a_found_second_state_without_curves_or_segments(rendered):
    lines = rendered.read_text().splitlines()
    number = lines.index(FOUND) + 1
    rendered.write_text("\n".join(line for line in lines if not (line.startswith("tt Y !A ") and len(line.split()) == 6)) + "\n")
    with pytest.raises(UsageError, match=f"{rendered}:{number}: second state tt Y !A has no \\[second_curves\\] rows"):
        baseline.parse(rendered)

    rendered.write_text("\n".join(line for line in lines if line != SEGMENT) + "\n")
    with pytest.raises(UsageError, match=f"{rendered}:{number}: second state tt Y !A has fit fitted and 0 \\[second_segments\\] rows"):
        baseline.parse(rendered)


def test_an_empty_second_section_holds_no_state(rendered):
    lines = rendered.read_text().splitlines()
    first = lines.index("[second_states]")
    rendered.write_text("\n".join(lines[:first + 2]) + "\n")
    number = lines.index(next(line for line in lines if line.startswith("tt Y !A high"))) + 1
    with pytest.raises(UsageError, match=f"{rendered}:{number}: state tt Y !A has no \\[second_states\\] row"):
        baseline.parse(rendered)


def test_a_garbled_second_row_exits_2_from_the_diff(rendered, tmp_path, capsys):
    committed = tmp_path / "committed"
    files.write(committed / f"{CELL}.txt", rendered.read_text())
    files.write(committed / "bounds.toml", "charge_bound_fC = 0.05\nwidth_bound_ps = 0.3\nqcrit_spread_fC = 0.02\n"
                                           "width_spread_ps = 0.15\nrun = \"made up\"\n")
    out = tmp_path / "out"
    path = out / "baselines" / "hd" / f"{CELL}.txt"
    files.write(path, rendered.read_text())
    number = edited(Path(path), (FOUND, FOUND.replace("6.1000", "6.1OOO")))
    cli.record_run(out, [CELL], ["tt"], None, "done")
    assert cli.main(["diff", "--out", str(out), "--baselines", str(committed)]) == 2
    assert f"{path}:{number}: column tau_fit_ps is not a number" in capsys.readouterr().err
