"""The node model's reports on the inv_8 case."""

import json

import pytest

from conftest import CASES
from ecglitchwatch import report


def test_node_reports():
    result = json.loads((CASES / "result_inv_8_tt.json").read_text())
    summary = report.node_summary([result]).splitlines()
    assert summary[2].startswith("| inv_8 | tt | 0.428 to 1.030 | 15.77 to 18.85 | 0.760 to 0.880 |")
    rows = report.node_model([result]).splitlines()[2:]
    assert len(rows) == 2
    # Q_min / Qcrit of !A: 21.725 / 24.677
    assert rows[0].startswith("| inv_8 | tt | Y | !A | high | 1.0300 | 18.847 |") and "| 21.725 | 24.677 | 0.880 |" in rows[0]


def test_strike_counts_by_hand():
    result = json.loads((CASES / "result_inv_8_tt.json").read_text())
    result["counters"].update(strikes=80, repeated=6, reruns=9, strike_seconds=24.0, output_states=2)
    ss = json.loads(json.dumps(result))
    ss["corner"] = "ss"
    ss["counters"].update(strikes=20, repeated=1, reruns=1, strike_seconds=16.0, output_states=2)
    # 100 strikes over 4 output-states in 40 s: 0.4 s a strike and 10 s an output-state
    assert "Strikes: 100 over 4 output-states, 7 of them run again on a longer rung in 10 more runs. Strike time 40.0 s, " \
        "0.400 s per strike and " \
        "10.00 s per output-state." in report.summary([result, ss])
    rows = report.strike_summary([result, ss]).splitlines()
    assert rows[2] == "| inv_8 | tt | 2 | 80 | 6 | 9 | 24.0 | 0.300 | 12.00 |"
    assert rows[3] == "| inv_8 | ss | 2 | 20 | 1 | 1 | 16.0 | 0.800 | 8.00 |"


@pytest.mark.parametrize("missing", ["repeated", "reruns"])
def test_strike_counts_without_repeats_fail(missing):
    result = json.loads((CASES / "result_inv_8_tt.json").read_text())
    del result["counters"][missing]
    with pytest.raises(KeyError):
        report.strike_summary([result])
