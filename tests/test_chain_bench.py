"""The chain bench: one stage against the timing bench, its step on a real chain, and what it refuses."""

import pytest

from conftest import TESTS
from ecglitchwatch import cells, chain_bench, kits, timing
from ecglitchwatch.errors import RunError, UsageError

KIT = kits.HD
CORNER = KIT.corner("tt")
INV, NAND = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_4"
TRANSITION_PS, LOAD_FF = 40.0, 15.0
STAGE = [("u1", INV, {"A": "a", "Y": "y"})]
STAGE_CAPACITORS = {"a": 0.0, "y": LOAD_FF}
CHAIN = [("u1", INV, {"A": "a", "Y": "n1"}), ("u2", NAND, {"A": "n1", "B": 1, "C": 1, "Y": "n2"}),
         ("u3", INV, {"A": "n2", "Y": "n3"}), ("u4", NAND, {"A": "n3", "B": 1, "C": 1, "Y": "y"})]
CHAIN_CAPACITORS = {"a": 1.0, "n1": 2.0, "n2": 3.0, "n3": 2.0, "y": 10.0}


def netlists(*names):
    return {name: KIT.netlist(name, TESTS.parent) for name in names}


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    with chain_bench.ChainBench(KIT, CORNER, tmp_path_factory.mktemp("stage"), netlists(INV), STAGE, STAGE_CAPACITORS, "a", "y") as bench:
        yield bench


def against_the_timing_bench(stage, kit, cell_name, folder):
    """{edge: (delay, slew)} of the one-stage chain, each checked against the timing deck on the same cell, transition and load."""
    netlist = kit.netlist(cell_name, TESTS.parent)
    found = {}
    with timing.TimingBench(cells.load(kit, cell_name, netlist), stage.corner, kit, folder, kits.header(kit, stage.corner), netlist) as bench:
        for edge in timing.EDGES:
            series = timing.Series(bench, "A", {}, "negative", edge, "Y", TRANSITION_PS)
            reference = series.at(TRANSITION_PS, LOAD_FF)
            found[edge] = stage.delay(edge, series.out_edge, TRANSITION_PS, 20.0)
            assert found[edge] == pytest.approx((reference.delay_ps, reference.slew_ps), rel=0.005), edge
    assert abs(found["rise"][0] / found["fall"][0] - 1) > 0.05
    return found


# The second simulation: the same cell, transition and load on the timing deck
def test_one_stage_matches_the_timing_bench(stage, tmp_path):
    against_the_timing_bench(stage, KIT, INV, tmp_path)
    assert stage.runs >= 2 and stage.run_seconds > 0


# The same in SG13G2, whose chain runs on VDD and VSS and loads the kit's OSDI models
def test_one_sg13g2_stage_matches_the_timing_bench(tmp_path):
    kit, cell_name = kits.SG13G2, "sg13g2_inv_8"
    with chain_bench.ChainBench(kit, kit.corner("tt"), tmp_path / "chain", {cell_name: kit.netlist(cell_name, TESTS.parent)},
                                [("u1", cell_name, {"A": "a", "Y": "y"})], STAGE_CAPACITORS, "a", "y") as stage:
        assert "Vsupply_VDD vdd 0 {vdd}" in stage.chain_deck and "vpwr" not in stage.chain_deck.lower()
        against_the_timing_bench(stage, kit, cell_name, tmp_path / "timing")


# SETTLE times 20 ps is under FIRST_SETTLE_PS, and SETTLE times 80 ps over it
@pytest.mark.parametrize("expected_ps, settle_ps", [(20.0, 100.0), (80.0, 160.0)])
def test_the_first_window_ends_at_the_larger_of_the_settle_and_the_first_settle(stage, expected_ps, settle_ps):
    found = stage.measured("rise", "fall", TRANSITION_PS, expected_ps)
    assert found.stop_ps == timing.START_PS + TRANSITION_PS / (timing.SLEW_HIGH - timing.SLEW_LOW) + settle_ps


def test_a_finer_step_moves_the_chain_little(tmp_path):
    with chain_bench.ChainBench(KIT, CORNER, tmp_path, netlists(INV, NAND), CHAIN, CHAIN_CAPACITORS, "a", "y") as bench:
        for edge in timing.EDGES:
            coarse = bench.measured(edge, edge, 100.0, 200.0)
            fine = bench.run(edge, edge, 100.0, coarse.stop_ps, coarse.step_ps / timing.FINE_FACTOR)
            assert coarse.delay_ps > 100.0
            assert abs(coarse.delay_ps / fine.delay_ps - 1) < timing.FINE_LIMIT_PCT / 100, edge
            assert abs(coarse.slew_ps / fine.slew_ps - 1) < timing.FINE_LIMIT_PCT / 100, edge


def test_an_output_of_the_wrong_edge_fails(stage):
    with pytest.raises(RunError, match="chain a rise to y rise .* the output starts at 1.8 V"):
        stage.delay("rise", "rise", TRANSITION_PS, 20.0)


def test_an_output_that_never_moves_fails_after_its_doublings(tmp_path):
    blocked = [("u1", NAND, {"A": "a", "B": 0, "C": 1, "Y": "y"})]
    with chain_bench.ChainBench(KIT, CORNER, tmp_path, netlists(NAND), blocked, STAGE_CAPACITORS, "a", "y") as bench:
        with pytest.raises(RunError, match="the output has not settled") as caught:
            bench.delay("rise", "fall", TRANSITION_PS, 20.0)
        assert type(caught.value) is RunError
        assert bench.runs == timing.EXTENSIONS + 1


@pytest.mark.parametrize("change, message", [
    (lambda given: given["capacitors"].pop("y"), "nets without a capacitor: y"),
    (lambda given: given["capacitors"].update(z=1.0), "capacitors on nets that no instance uses: z"),
    (lambda given: given["capacitors"].update(y=-1.0), "the capacitor on y must be a number of fF not below zero"),
    (lambda given: given["instances"][0][2].update(B="b"), "instance u1 .*: unknown port 'B'"),
    (lambda given: given["instances"][0][2].update(VPWR="a"), "instance u1 .*: VPWR is a supply"),
    (lambda given: given["netlists"].update({INV: given["folder"] / "absent.spice"}), "missing netlist .*absent.spice"),
    (lambda given: given["netlists"].update({"sky130_fd_sc_hd__nosuch_1": given["folder"]}), "unknown cell"),
    (lambda given: given.update(output_net="a"), "the output net 'a' must be driven"),
], ids=["no-capacitor", "unknown-net", "negative", "unknown-port", "supply-port", "missing-netlist", "unknown-cell", "output-undriven"])
def test_refuses_a_wrong_chain(tmp_path, change, message):
    given = {"folder": tmp_path, "netlists": netlists(INV), "instances": [("u1", INV, {"A": "a", "Y": "y"})],
             "capacitors": dict(STAGE_CAPACITORS), "input_net": "a", "output_net": "y"}
    change(given)
    with pytest.raises(UsageError, match=message):
        chain_bench.ChainBench(KIT, CORNER, **given)
    assert not (tmp_path / "chain.cir").exists()
