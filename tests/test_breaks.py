"""The reading of a traced strike at the boundaries of an Eq. 17 fit, on made-up waveforms."""

import numpy as np
import pytest

from conftest import CASES
from ecglitchwatch import baseline, breaks
from ecglitchwatch.errors import UsageError
from ecglitchwatch.restoring import Transistor

VDD = 1.8


def test_forward_bias_by_hand():
    volts = np.array([0.0, -0.3, -0.62, 0.4, 2.3])
    assert breaks.forward_bias(volts, "nfet", VDD) == pytest.approx(0.62)
    assert breaks.forward_bias(volts, "pfet", VDD) == pytest.approx(0.5)
    # a net that never passes its rail has a negative bias, never zero
    assert breaks.forward_bias(np.array([0.2, 0.9]), "nfet", VDD) == pytest.approx(-0.2)


def inverter_pair():
    """Y driven by an inverter of A (XP, XN), and an inner net n of a second stage that Y's glitch can flip."""
    return [Transistor("XP", "pfet", "Y", "A", "VPWR", 0.15), Transistor("XN", "nfet", "Y", "A", "VGND", 0.15),
            Transistor("XQ", "pfet", "n", "Y", "VPWR", 0.15), Transistor("XM", "nfet", "n", "Y", "VGND", 0.15)]


def test_a_strike_flips_an_inner_net_and_turns_transistors():
    times = np.linspace(0, 100e-12, 11)
    # Y held low is struck up to 3.0 V at 40 ps, and n held high falls to 0.3 V behind it
    y = np.array([0, 0.5, 1.5, 2.5, 3.0, 2.0, 1.0, 0.5, 0.2, 0.1, 0])
    n = np.array([1.8, 1.8, 1.5, 0.8, 0.3, 0.6, 1.2, 1.6, 1.8, 1.8, 1.8])
    waves = {"Y": y, "n": n, "A": np.full(11, 1.8), "VPWR": np.full(11, 1.8), "VGND": np.zeros(11)}
    held = {"Y": 0.0, "n": 1.8, "A": 1.8, "VPWR": 1.8, "VGND": 0.0}
    found = breaks.read_strike(inverter_pair(), held, times, waves, "Y", "low", VDD, {"A", "Y", "VPWR", "VGND"}, {"VPWR", "VGND"})
    assert found["flipped"] == ["n"] and found["at_ps"] == pytest.approx(40.0) and found["extreme_v"] == 3.0
    # at the extreme Y at 3.0 V turns XP on from its drain (3.0 - 1.8 > 0.9) and XM on, XQ off
    assert found["conducting"] == ["XP", "XN", "XM"]
    assert found["bias"] == {"Y": pytest.approx(1.2), "n": pytest.approx(0.0)}

    # the same strike on Y held high, mirrored, flips nothing where n stays high
    mirrored = {"Y": VDD - y, "n": np.full(11, 1.8), "A": np.zeros(11), "VPWR": np.full(11, 1.8), "VGND": np.zeros(11)}
    found = breaks.read_strike(inverter_pair(), {**held, "Y": VDD, "A": 0.0}, times, mirrored, "Y", "high", VDD,
                               {"A", "Y", "VPWR", "VGND"}, {"VPWR", "VGND"})
    assert found["flipped"] == [] and found["extreme_v"] == pytest.approx(-1.2)
    assert found["bias"]["Y"] == pytest.approx(1.2)


def test_boundaries_and_their_neighbours():
    parsed = baseline.parse(CASES / "corners_xor2.txt")
    key = ("ss", "X", "!A&!B")
    assert breaks.boundaries(parsed, key) == [("inflexion", 26.9087)]
    assert breaks.beside(parsed, key, 26.9087) == (22.6274, 32.0)
    with pytest.raises(UsageError, match="no Eq. 17 segments"):
        breaks.boundaries(parsed, ("tt", "X", "A&!B"))
    with pytest.raises(UsageError, match="is not a table charge"):
        breaks.beside(parsed, key, 27.0)
