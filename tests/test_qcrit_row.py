"""The Qcrit row of a state's table on a made-up two-output bench, without ngspice."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from ecglitchwatch import characterise, strike
from ecglitchwatch.strike import Glitch

VDD = 1.8
QCRIT_FC = 20.0


class TwoOutputBench:
    """Y held high with Z beside it. Z flips in the same run as Y crosses Vdd/2."""

    vdd = VDD
    setup = strike.DEFAULT_SETUP
    cell = SimpleNamespace(name="made_up_two_outputs")
    corner = SimpleNamespace(name="tt")

    def __init__(self, folder):
        self.folder = folder

    def strike(self, state, output, level, charge_fc):
        extreme = VDD / 2 - 0.6 * (math.sqrt(charge_fc / QCRIT_FC) - 1)
        width = 10 * math.sqrt(math.log(charge_fc / QCRIT_FC)) if charge_fc > QCRIT_FC else 0.0
        return Glitch(charge_fc, width, extreme, 100.0, ("Z",) if extreme <= VDD / 2 else ())

    def far_rail_sweep(self, state, output, level, span_v):
        overdrive = np.arange(181) * 0.01
        return overdrive, overdrive / 20e3 + np.maximum(0.0, overdrive - 0.5) / 30.0

    def forced_current(self, state, output, volts):
        return 45e-6

    def output_admittance(self, state, output, frequency_hz):
        return complex(0.0, 2 * math.pi * frequency_hz * 20e-15)


def test_qcrit_row_takes_the_flips_of_the_strike_at_qcrit(tmp_path, monkeypatch):
    # the node model's assessment runs ngspice and plays no part in the table
    monkeypatch.setattr(characterise.node_model, "assess", lambda *arguments, **keywords: {})
    bench = TwoOutputBench(tmp_path)
    row = characterise.characterise_state(bench, {"A": 0}, "Y", "high")

    assert row["below_fc"] < QCRIT_FC <= row["qcrit_fc"]
    assert bench.strike({"A": 0}, "Y", "high", row["below_fc"]).flipped == ()
    first = row["table"][0]
    assert first[0] == pytest.approx(row["qcrit_fc"], rel=1e-9) and first[1] == 0.0 and first[2] is None
    assert first[3] == ["Z"]
