"""Critical charge search on the closed-form RC node, and the least Qcrit over states."""

import math

import pytest

from conftest import VDD, exact_qcrit, peak_per_fc
from ecglitchwatch.search import SearchFailed, find_qcrit, least


def rc_objective(r, c):
    """g(Q) = Vdd/2 - Vpeak(Q): Eq. 4's peak is linear in Ipeak, so in Q."""
    slope = peak_per_fc(r, c)

    def distance(charge):
        return VDD / 2 - slope * charge

    return distance


NODES = ((10e3, 13.4e-15), (2e3, 2e-15), (1e3, 200e-15), (100e3, 1e-15))


def test_qcrit_of_rc_nodes():
    # rc of 134, 4, 200 and 100 ps; Qcrit of 13.7, 5.7, 198 and 1.05 fC, the last one below the 2 fC start
    exacts = [exact_qcrit(r, c) for r, c in NODES]
    assert max(exacts) / min(exacts) > 100

    for (r, c), exact in zip(NODES, exacts):
        found = find_qcrit(rc_objective(r, c))
        assert found.below_fc <= exact <= found.qcrit_fc, (r, c, exact, found)
        assert found.qcrit_fc / found.below_fc - 1 < 1e-3
        assert found.runs <= 12, (r, c, found.runs)
        assert found.runs == len(found.trials)


def test_closing_past_its_count_fails():
    with pytest.raises(SearchFailed) as caught:
        find_qcrit(rc_objective(10e3, 13.4e-15), close_runs=2)
    message = str(caught.value)
    assert "runs so far" in message
    assert len(caught.value.trials) >= 3
    for charge, value in caught.value.trials:
        assert f"({charge:.6g}, {value:.4g})" in message


def test_bracketing_past_its_count_fails():
    # Qcrit of 5000 fC, far above the 2 fC start
    with pytest.raises(SearchFailed) as caught:
        find_qcrit(lambda charge: VDD / 2 * (1 - charge / 5000.0), bracket_steps=1)
    assert "runs so far" in str(caught.value)
    assert [charge for charge, _ in caught.value.trials] == [2.0, 8.0]


def test_bracketing_down_past_its_count_fails():
    with pytest.raises(SearchFailed):
        find_qcrit(lambda charge: VDD / 2 * (1 - charge / 0.001), bracket_steps=1)


def test_nan_from_objective_fails():
    calls = []

    def objective(charge):
        calls.append(charge)
        return math.nan if len(calls) == 3 else VDD / 2 - charge * 0.03

    with pytest.raises(SearchFailed) as caught:
        find_qcrit(objective)
    assert "nan" in str(caught.value)
    assert len(caught.value.trials) == 2


def test_least_in_both_orders():
    assert least([("a", 3.0), ("b", 2.0)]) == ("b", 2.0)
    assert least([("b", 2.0), ("a", 3.0)]) == ("b", 2.0)
    assert least([("a", 2.0), ("b", 2.0)]) == ("a", 2.0)


def test_least_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        least([])
    with pytest.raises(ValueError):
        least([("a", math.nan), ("b", 2.0)])
    with pytest.raises(ValueError):
        least([("a", 2.0), ("b", math.nan)])
