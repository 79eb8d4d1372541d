"""The node model's reports on the inv_8 case."""

import json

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
