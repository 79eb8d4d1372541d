"""Cells with two outputs: the other output measured in every strike, and every strike source checked."""

import pytest

from conftest import CASES, CORNER, HEADER, SUPPLIES, TESTS, case_params, exact_qcrit, patched_copy, probe_kit_bench
from ecglitchwatch import cells, kits, strike

STATE = {"A": 0}
FULL_ADDER = "sky130_fd_sc_hd__fa_1"


def open_two_outputs(folder):
    cell = cells.Cell("two_outputs", ("A", *SUPPLIES, "Y", "Z"), ("A",), ("Y", "Z"), SUPPLIES, 1.0)
    return strike.Bench(cell, CORNER, kits.HD, folder, HEADER, CASES / "two_outputs.spice", strike.Setup(load_ff=0))


def test_other_output_flips_with_the_struck_one(tmp_path):
    params = case_params("two_outputs")
    qcrit = exact_qcrit(params["rnode"], params["cnode"])
    with open_two_outputs(tmp_path / "run") as bench:
        assert bench.held_levels(STATE) == {"Y": "high", "Z": "high"}

        below = bench.strike(STATE, "Y", "high", 0.95 * qcrit)
        assert below.width_ps == 0 and below.flipped == ()

        above = bench.strike(STATE, "Y", "high", 1.5 * qcrit)
        assert above.width_ps > 0 and above.flipped == ("Z",)

        # Z is a stiff source, so a strike on it moves neither output
        stiff = bench.strike(STATE, "Z", "high", 1.5 * qcrit)
        assert stiff.width_ps == 0 and stiff.flipped == ()


def test_every_output_source_checked(tmp_path):
    # a reversed source on the second output alone: the check must look past the first
    root = patched_copy(tmp_path / "copy", "second_output_source_reversed.patch")
    outcome = probe_kit_bench(root, FULL_ADDER, "tt", tmp_path / "run")
    assert outcome["error"] == "RunError"
    assert "strike source glow_sum is wrong" in outcome["message"] and "delivers -1 fC" in outcome["message"]


def test_full_adder_sources_accepted(tmp_path):
    outcome = probe_kit_bench(TESTS.parent, FULL_ADDER, "tt", tmp_path / "run")
    assert outcome["error"] is None, outcome["message"]
