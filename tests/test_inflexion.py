"""Inflexion charge: the least table charge whose glitch passes its far rail by more than u."""

from ecglitchwatch.characterise import inflexion_charge, overshoot
from ecglitchwatch.strike import Glitch


def glitch(charge, extreme):
    return Glitch(charge, 30.0, extreme, 550.0)


def test_overshoot_follows_the_level():
    assert overshoot(-0.4, 0.0, "high") == 0.4
    assert abs(overshoot(2.3, 1.8, "low") - 0.5) < 1e-12
    assert overshoot(0.2, 0.0, "high") < 0 and overshoot(1.7, 1.8, "low") < 0


def test_high_output_in_both_orders():
    rows = [(20.0, None), (40.0, glitch(40.0, -0.5)), (80.0, glitch(80.0, -1.1)), (160.0, glitch(160.0, -1.4))]
    for ordered in (rows, rows[::-1]):
        assert inflexion_charge(dict(ordered), 0.95, 0.0, "high") == 80.0


def test_low_output_and_the_limit():
    table = {30.0: None, 60.0: glitch(60.0, 2.74), 90.0: glitch(90.0, 2.76)}
    assert inflexion_charge(table, 0.95, 1.8, "low") == 90.0
    assert inflexion_charge(table, 0.93, 1.8, "low") == 60.0


def test_no_point_past_the_rail():
    table = {30.0: None, 60.0: glitch(60.0, -0.2)}
    assert inflexion_charge(table, 0.95, 0.0, "high") is None
    # a high output pushed above Vdd is on the wrong side, however far
    assert inflexion_charge({60.0: glitch(60.0, 3.5)}, 0.95, 0.0, "high") is None
