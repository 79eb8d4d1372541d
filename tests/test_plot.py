"""The plot command: one PNG per output-state, and a result without its node model refused."""

import json
import shutil

import pytest

from conftest import CASES
from ecglitchwatch import cli, plot

CELL = "sky130_fd_sc_hd__inv_8"


def result():
    return json.loads((CASES / "result_inv_8_tt.json").read_text())


def test_one_png_per_state(tmp_path):
    written = plot.plot_results([result()], tmp_path)
    assert sorted(path.name for path in written) == ["Y-A.png", "Y-nA.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.parent == tmp_path / CELL / "tt"


def test_curves_of_a_state():
    found = result()
    state = found["states"][0]
    drawn = plot.curves(found, state)
    assert set(drawn) == {"transistor level", "table", "Eq. 17 fit", "node model"}
    charges, widths = drawn["node model"]
    assert len(charges) == plot.DENSE_POINTS and widths[-1] > widths[0]
    assert min(drawn["Eq. 17 fit"][0]) >= state["q_inflexion_fc"]


def test_file_names():
    assert plot.file_name("X", "!A0&A1&!S") == "X-nA0_A1_nS.png"


def test_a_result_without_node_model_fails(tmp_path):
    found = result()
    del found["states"][1]["node"]
    with pytest.raises(ValueError, match="no node model"):
        plot.plot_results([found], tmp_path)

    found = result()
    found["states"][0]["node"]["c_f"] = None
    with pytest.raises(ValueError, match="c_f is missing"):
        plot.plot_results([found], tmp_path)


def test_command(tmp_path, capsys):
    (tmp_path / "results" / CELL).mkdir(parents=True)
    shutil.copy(CASES / "result_inv_8_tt.json", tmp_path / "results" / CELL / "tt.json")
    assert cli.main(["plot", "--out", str(tmp_path), "--cells", CELL, "--corners", "tt"]) == 0
    assert len(list((tmp_path / "plots" / CELL / "tt").glob("*.png"))) == 2
    assert cli.main(["plot", "--out", str(tmp_path), "--cells", CELL, "--corners", "ss"]) == 2
    assert "missing result" in capsys.readouterr().err
