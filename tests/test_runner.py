"""Job planning, assembly of output-state rows and the runner's handling of failed jobs."""

from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest

from conftest import TESTS
from ecglitchwatch import cells, characterise, kits, strike
from ecglitchwatch.errors import RunError, UsageError

NAND = "sky130_fd_sc_hd__nand3_4"
INVERTER = "sky130_fd_sc_hd__inv_8"
ADDER = "sky130_fd_sc_hd__fa_1"


def head(cell="two", outputs=("Y", "Z"), truth=None):
    truth = truth or {"Y": ["high", "low"], "Z": ["low", "high"]}
    return {"cell": cell, "corner": "tt", "inputs": ["A"], "outputs": list(outputs), "truth": truth,
            "counters": {"strikes": 0, "repeated": 0, "reruns": 0, "strike_seconds": 0.0, "load_seconds": 0.5, "job_seconds": 2.0}}


def row(output, when, level, qcrit, runs=9, repeated=3, reruns=5, seconds=20.0):
    return {"output": output, "when": when, "level": level, "qcrit_fc": qcrit, "search_runs": runs,
            "counters": {"strikes": 40, "repeated": repeated, "reruns": reruns, "strike_seconds": seconds, "load_seconds": 0.5,
                         "job_seconds": 25.0}}


def test_assemble_orders_states_and_finds_least():
    rows = [row("Z", "A", "high", 30.0), row("Y", "!A", "high", 20.0), row("Z", "!A", "low", 25.0), row("Y", "A", "low", 21.0)]
    result = characterise.assemble(head(), rows)
    assert [(state["output"], state["when"]) for state in result["states"]] == [("Y", "!A"), ("Z", "!A"), ("Y", "A"), ("Z", "A")]
    assert result["least"] == {"Y": {"high": ["!A", 20.0], "low": ["A", 21.0]}, "Z": {"high": ["A", 30.0], "low": ["!A", 25.0]}}
    assert result["counters"]["strikes"] == 160 and result["counters"]["jobs"] == 5
    assert result["counters"]["seconds_per_strike"] == pytest.approx(0.5)
    assert "counters" not in result["states"][0]


def test_assemble_counts_strikes_repeats_and_seconds_per_state():
    rows = [row("Z", "A", "high", 30.0, repeated=1, reruns=1, seconds=10.0), row("Y", "!A", "high", 20.0, repeated=0, reruns=0, seconds=30.0),
            row("Z", "!A", "low", 25.0, repeated=4, reruns=6, seconds=20.0), row("Y", "A", "low", 21.0, repeated=2, reruns=5, seconds=12.0)]
    counters = characterise.assemble(head(), rows)["counters"]
    assert (counters["strikes"], counters["repeated"], counters["reruns"], counters["output_states"]) == (160, 7, 12, 4)
    assert counters["strike_seconds"] == pytest.approx(72.0) and counters["seconds_per_strike"] == pytest.approx(72.0 / 160)
    # in truth-table order, each state with its own counts
    assert [(entry["output"], entry["when"], entry["repeated"], entry["reruns"], entry["strike_seconds"]) for entry in counters["per_state"]] == \
        [("Y", "!A", 0, 0, 30.0), ("Z", "!A", 4, 6, 20.0), ("Y", "A", 2, 5, 12.0), ("Z", "A", 1, 1, 10.0)]

    run = characterise.strike_counters([{"cell": "two", "corner": "tt", "counters": counters},
                                        {"cell": "two", "corner": "ss", "counters": {**counters, "strikes": 40, "repeated": 1, "reruns": 3,
                                                                                      "strike_seconds": 8.0, "output_states": 4}}])
    assert run["total"] == {"output_states": 8, "strikes": 200, "repeated": 8, "reruns": 15, "strike_seconds": pytest.approx(80.0),
                            "seconds_per_strike": pytest.approx(0.4), "seconds_per_output_state": pytest.approx(10.0)}
    assert [(entry["corner"], entry["strikes"], entry["repeated"], entry["reruns"]) for entry in run["cells"]] == [("tt", 160, 7, 12), ("ss", 40, 1, 3)]


@pytest.mark.parametrize("missing", ["repeated", "reruns"])
def test_a_job_without_its_repeat_count_fails_assembly(missing):
    broken = row("Y", "!A", "high", 20.0)
    del broken["counters"][missing]
    with pytest.raises(KeyError):
        characterise.assemble(head(), [broken, row("Z", "!A", "low", 25.0), row("Y", "A", "low", 21.0), row("Z", "A", "high", 30.0)])


def test_plan_is_longest_first_and_complete():
    jobs = characterise.plan_jobs(kits.HD, [INVERTER, ADDER, NAND], ["tt", "ss"], str(TESTS.parent), "runs")
    states = [job for job in jobs if job[0] != characterise.PINS]
    pins = [job for job in jobs if job[0] == characterise.PINS]
    assert len(states) == 2 * (2 + 16 + 8) and len(pins) == 6
    assert jobs[-len(pins):] == pins
    # the adder has the most devices of the three, the inverter the fewest
    cells_in_order = [job[2] for job in states]
    assert cells_in_order[:32] == [ADDER] * 32 and cells_in_order[-4:] == [INVERTER] * 4
    # the run folder, then the options and the strike setup
    folders = [job[-3] for job in jobs]
    assert len(set(folders)) == len(folders)


def fake_job(arguments):
    kind, kit_name, cell_name, corner, *rest = arguments
    if kind == characterise.PINS:
        return {**head(cell_name, ("Y",), {"Y": ["high", "low"]}), "corner": corner}
    output, index = rest[0], rest[1]
    if cell_name == "broken" and index == 1:
        raise RuntimeError("ngspice exited")
    if cell_name == "unknown" and index == 0:
        raise UsageError("missing netlist build/extracted/nokit.spice")
    when = ["!A", "A"][index]
    return row(output, when, ["high", "low"][index], 20.0 + index)


def test_failed_job_fails_its_cell_and_corner_only(monkeypatch):
    plan = []
    for cell_name in ("good", "broken"):
        plan.append((characterise.PINS, "kit", cell_name, "tt", ".", "pins"))
        plan += [("state", "kit", cell_name, "tt", "Y", index, ".", f"{cell_name}{index}") for index in (0, 1)]
    monkeypatch.setattr(characterise, "_job", fake_job)
    monkeypatch.setattr(characterise, "plan_jobs", lambda *arguments: plan)
    monkeypatch.setattr(kits.Kit, "check_known", lambda self, name: None)
    lines = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        results, failures = characterise.run_all(kits.HD.name, ["good", "broken"], ["tt"], ".", "runs",
                                                 progress=lines.append, executor=pool)
    assert [result["cell"] for result in results] == ["good"]
    assert len(failures) == 1 and failures[0][:2] == ("broken", "tt")
    assert "broken tt Y #1" in str(failures[0][2]) and "ngspice exited" in str(failures[0][2])
    assert len(lines) == 6 and all(line.startswith("[") and "/6] " in line for line in lines)
    assert sum("FAILED" in line for line in lines) == 1
    assert any(line.endswith("40 strikes, 3 run again on a longer rung in 5 more runs, 20.0 s striking, 25 s") and "good tt Y" in line
               for line in lines)


def test_failed_job_keeps_its_exit_code(monkeypatch):
    plan = [(characterise.PINS, "kit", "unknown", "tt", ".", "pins"), ("state", "kit", "unknown", "tt", "Y", 0, ".", "u0"),
            (characterise.PINS, "kit", "broken", "tt", ".", "pins"), ("state", "kit", "broken", "tt", "Y", 1, ".", "b1")]
    monkeypatch.setattr(characterise, "_job", fake_job)
    monkeypatch.setattr(characterise, "plan_jobs", lambda *arguments: plan)
    monkeypatch.setattr(kits.Kit, "check_known", lambda self, name: None)
    with ThreadPoolExecutor(max_workers=1) as pool:
        results, failures = characterise.run_all(kits.HD.name, ["unknown", "broken"], ["tt"], ".", "runs",
                                                 progress=lambda line: None, executor=pool)
    assert results == []
    codes = {cell: error.exit_code for cell, _, error in failures}
    assert codes == {"unknown": 2, "broken": 3}
    assert "unknown tt Y #0: missing netlist" in str(failures[0][2])


def test_plan_of_chosen_states_and_an_unknown_state():
    jobs = characterise.plan_jobs(kits.HD, [NAND], ["tt"], str(TESTS.parent), "runs", chosen=["A&B&C", "!A&!B&!C"])
    states = [job for job in jobs if job[0] != characterise.PINS]
    assert sorted(job[5] for job in states) == [0, 7] and len(jobs) == 3
    assert all(job[-2] == characterise.DEFAULT_OPTIONS and job[-1] == characterise.DEFAULT_SETUP for job in jobs)
    with pytest.raises(UsageError, match="has no input state 'A&D'"):
        characterise.plan_jobs(kits.HD, [NAND], ["tt"], str(TESTS.parent), "runs", chosen=["A&D"])


def test_assemble_of_chosen_states():
    rows = [row("Y", "A", "low", 21.0), row("Z", "A", "high", 30.0)]
    result = characterise.assemble(head(), rows, ["A"])
    assert [(state["output"], state["when"]) for state in result["states"]] == [("Y", "A"), ("Z", "A")]
    with pytest.raises(RunError, match="no result for Z in A"):
        characterise.assemble(head(), rows[:1], ["A"])


def arc(pin, related, truth):
    return {"pin": pin, "related": related, "truth": truth,
            "counters": {"runs": 100, "run_seconds": 5.0, "load_seconds": 0.5, "job_seconds": 6.0}}


def test_plan_with_timing_has_one_job_per_arc_and_one_fine_reference():
    jobs = characterise.plan_jobs(kits.HD, [ADDER, INVERTER], ["tt", "ss"], str(TESTS.parent), "runs", with_timing=True)
    arcs = [job for job in jobs if job[0] == characterise.TIMING]
    assert sorted((job[2], job[3], job[4], job[5]) for job in arcs) == sorted(
        [(ADDER, corner, output, pin) for corner in ("tt", "ss") for output in ("COUT", "SUM") for pin in ("A", "B", "CIN")]
        + [(INVERTER, corner, "Y", "A") for corner in ("tt", "ss")])
    fine = [(job[2], job[3]) for job in arcs if job[8]]
    assert sorted(fine) == sorted((cell, corner) for cell in (ADDER, INVERTER) for corner in ("tt", "ss"))
    for job in arcs:
        slews, loads = job[6], job[7]
        assert len(slews) == len(loads) == 8 and slews[0] >= 10.0 and loads[0] >= 0.5


def test_assemble_orders_arcs_and_refuses_a_stranger():
    truth = {"Y": ["high", "low"], "Z": ["low", "high"]}
    result = characterise.assemble(head(truth=truth), [row("Y", "!A", "high", 20.0), row("Z", "!A", "low", 25.0), row("Y", "A", "low", 21.0),
                                                       row("Z", "A", "high", 30.0)], arcs=[arc("Z", "A", truth), arc("Y", "A", truth)])
    assert [(found["pin"], found["related"]) for found in result["timing"]] == [("Y", "A"), ("Z", "A")]
    assert result["counters"]["timing_runs"] == 200 and result["counters"]["seconds_per_timing_run"] == pytest.approx(0.05)
    assert all("truth" not in found and "counters" not in found for found in result["timing"])

    states = [row("Y", "!A", "high", 20.0), row("Z", "!A", "low", 25.0), row("Y", "A", "low", 21.0), row("Z", "A", "high", 30.0)]
    with pytest.raises(RunError, match="which it does not have"):
        characterise.assemble(head(truth=truth), states, arcs=[arc("Y", "B", truth)])
    with pytest.raises(RunError, match="truth table differs"):
        characterise.assemble(head(truth=truth), states, arcs=[arc("Y", "A", {"Y": ["low", "high"], "Z": ["low", "high"]})])


def test_plan_refuses_an_arc_the_kit_has_no_table_of(monkeypatch):
    monkeypatch.setattr(characterise, "kit_grids", lambda *arguments: {})
    with pytest.raises(UsageError, match="has no table of"):
        characterise.plan_jobs(kits.HD, [INVERTER], ["tt"], str(TESTS.parent), "runs", with_timing=True)


def test_plan_carries_the_strike_setup():
    setup = strike.Setup(load_ff=7.5, tau_beta_ps=2.0)
    jobs = characterise.plan_jobs(kits.HD, [NAND], ["tt"], str(TESTS.parent), "runs", setup=setup)
    assert len(jobs) == 9 and all(job[-1] == setup for job in jobs)


class CountingBench:
    """A bench that has struck and run again a known number of times."""

    strikes, repeated, reruns, strike_seconds = 2, 1, 4, 1.5

    def __init__(self):
        self.session = SimpleNamespace(seconds={"load": 0.25})

    def held_levels(self, state):
        return {"Y": "low" if state["A"] else "high"}

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


def test_a_state_job_records_the_bench_counters(monkeypatch):
    cell = cells.Cell(INVERTER, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), ("VGND", "VNB", "VPB", "VPWR"), 1.0)

    def opened(kit_name, cell_name, corner_name, project, folder, options, setup):
        return kits.HD, kits.HD.corner(corner_name), cell, "inv_8.spice", CountingBench()

    def struck(bench, state, output, level):
        return {"output": output, "when": cells.when(state), "level": level}

    monkeypatch.setattr(characterise, "open_bench", opened)
    monkeypatch.setattr(characterise, "characterise_state", struck)
    row = characterise.state_job(kits.HD.name, INVERTER, "tt", "Y", 0, ".", "runs")
    assert (row["output"], row["when"], row["level"]) == ("Y", "!A", "high")
    counters = row["counters"]
    assert {name: counters[name] for name in ("strikes", "repeated", "reruns", "strike_seconds")} == \
        {"strikes": 2, "repeated": 1, "reruns": 4, "strike_seconds": 1.5}
    assert counters["load_seconds"] == 0.25 and counters["job_seconds"] >= 0
