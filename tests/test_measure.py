"""Glitch width and extreme measured from synthetic waveforms."""

import math

import pytest

from ecglitchwatch import strike
from ecglitchwatch.errors import RunError

VDD = 1.8
TIMES = [value * 1e-12 for value in (0, 10, 20, 30, 40)]


def mirrored(volts):
    return [VDD - value for value in volts]


def test_clean_glitch_from_high():
    # crossings of 0.9 V at 10 + 10 * 0.9/1.5 = 16 ps and 20 + 10 * 0.6/0.9 = 26.667 ps
    width, extreme = strike.measure(TIMES, [1.8, 1.8, 0.3, 1.2, 1.8], VDD, "high")
    assert width == pytest.approx(32 / 3, rel=1e-9)
    assert extreme == pytest.approx(0.3)


def test_clean_glitch_from_low():
    width, extreme = strike.measure(TIMES, mirrored([1.8, 1.8, 0.3, 1.2, 1.8]), VDD, "low")
    assert width == pytest.approx(32 / 3, rel=1e-9)
    assert extreme == pytest.approx(1.5)


def test_high_output_short_of_half():
    assert strike.measure(TIMES, [1.8, 1.8, 1.2, 1.5, 1.8], VDD, "high") == (0.0, pytest.approx(1.2))


def test_low_output_short_of_half():
    assert strike.measure(TIMES, mirrored([1.8, 1.8, 1.2, 1.5, 1.8]), VDD, "low") == (0.0, pytest.approx(0.6))


def test_one_crossing_without_return():
    with pytest.raises(strike.NoReturn):
        strike.measure(TIMES, [1.8, 1.8, 0.3, 0.2, 0.1], VDD, "high")
    with pytest.raises(strike.NoReturn):
        strike.measure(TIMES, mirrored([1.8, 1.8, 0.3, 0.2, 0.1]), VDD, "low")


def test_four_crossings():
    with pytest.raises(RunError) as caught:
        strike.measure(TIMES, [1.8, 0.3, 1.5, 0.3, 1.5], VDD, "high")
    assert not isinstance(caught.value, strike.NoReturn)
    assert "4 times" in str(caught.value)


def test_start_past_half():
    with pytest.raises(RunError):
        strike.measure(TIMES, [0.5, 1.8, 1.8, 1.8, 1.8], VDD, "high")
    with pytest.raises(RunError):
        strike.measure(TIMES, [1.3, 0.0, 0.0, 0.0, 0.0], VDD, "low")
    with pytest.raises(RunError):
        strike.measure(TIMES, [0.9, 1.8, 1.8, 1.8, 1.8], VDD, "high")


@pytest.mark.parametrize("times, volts", [
    (TIMES, [1.8, 1.8, math.nan, 1.2, 1.8]),
    (TIMES, [1.8, 1.8, 0.3, math.inf, 1.8]),
    (TIMES, [1.8, 1.8, 0.3, 1.2]),
    (TIMES[:4], [1.8, 1.8, 0.3, 1.2, 1.8]),
    ([0, 10e-12, 10e-12, 30e-12, 40e-12], [1.8, 1.8, 0.3, 1.2, 1.8]),
    ([0, 20e-12, 10e-12, 30e-12, 40e-12], [1.8, 1.8, 0.3, 1.2, 1.8]),
    ([0, 10e-12, math.nan, 30e-12, 40e-12], [1.8, 1.8, 0.3, 1.2, 1.8]),
    (TIMES[:2], [1.8, 1.8]),
], ids=["nan volts", "infinite volts", "short volts", "short times", "repeated time", "falling time", "nan time", "two samples"])
def test_garbled_waveform(times, volts):
    with pytest.raises(RunError):
        strike.measure(times, volts, VDD, "high")
