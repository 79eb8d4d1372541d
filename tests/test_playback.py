"""Choices of the playback bench that need no simulation."""

import importlib.util
import sys

import pytest

from conftest import TESTS
from ecglitchwatch import playback
from ecglitchwatch.errors import RunError


def model(count, inflexion=None, tau=None):
    charges = [20 * 2 ** (index / 4) for index in range(count + 1)]
    return {"charges_fc": charges, "widths_ps": [float(index) for index in range(count + 1)],
            "inflexion_fc": inflexion, "tau_ps": tau, "k_fc": 0.1 if tau else None}


def test_intervals_without_fit():
    assert playback.intervals(model(12)) == [0, 4, 8, 11]


def test_intervals_with_fit_put_two_above_the_inflexion():
    found = model(12, inflexion=20 * 2 ** (6 / 4), tau=5.7)
    chosen = playback.intervals(found)
    assert chosen[0] == 0 and chosen[-1] == 11 and len(chosen) == 4
    above = [index for index in chosen if found["charges_fc"][index] >= found["inflexion_fc"]]
    assert len(above) >= 3


def test_intervals_of_short_tables():
    assert playback.intervals(model(1)) == [0]
    assert playback.intervals(model(3)) == [0, 1, 2]


def row(table, fit, qcrit):
    return {"table_error_ratio": table, "fit_error_ratio": fit, "qcrit_error_pct": qcrit}


def test_worst_in_both_orders():
    first, second = row(0.2, 0.9, 0.0), row(0.7, 0.1, 0.4)
    for rows in ([first, second], [second, first]):
        assert playback.worst(rows) == {"table_error_ratio": 0.7, "fit_error_ratio": 0.9, "qcrit_error_pct": 0.4}
    assert playback.worst([row(0.3, None, 0.0), row(0.1, 0.5, 0.0)])["fit_error_ratio"] == 0.5


def test_worst_refuses_nothing_to_judge():
    with pytest.raises(RunError):
        playback.worst([])
    with pytest.raises(RunError, match="fit"):
        playback.worst([row(0.3, None, 0.0)])


def bench_module():
    spec = importlib.util.spec_from_file_location("playback_bench", TESTS.parent / "benches" / "playback.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("vdd, temp, refused", [("1.9", "25", True), ("1.8", "27", True), ("1.8", "25", False)])
def test_bench_refuses_a_corner_unlike_the_kit(tmp_path, monkeypatch, capsys, vdd, temp, refused):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["playback.py", str(tmp_path / "corner.lib")])
    # the bench puts the project on sys.path as it loads
    monkeypatch.setattr(sys, "path", list(sys.path))
    played = []
    monkeypatch.setattr(playback, "play", lambda *arguments: played.append(arguments) or ([], {}))

    code = bench_module().main()
    if refused:
        assert code == 2 and played == []
        assert f"signoff runs it at {vdd} V {temp} C" in capsys.readouterr().err
    else:
        assert code == 0 and len(played) == 1


@pytest.mark.parametrize("name, value, message", [("SIGNOFF_VDD", "1.8V", "could not convert"), ("SIGNOFF_TEMP", "", "not set"),
                                                  ("SIGNOFF_HEADER", "/nonexistent/header.spice", "No such file")])
def test_bench_refuses_a_garbled_corner(tmp_path, monkeypatch, capsys, name, value, message):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path), name: value}
    for key, text in environment.items():
        monkeypatch.setenv(key, text)
    monkeypatch.setattr(sys, "argv", ["playback.py", str(tmp_path / "corner.lib")])
    monkeypatch.setattr(sys, "path", list(sys.path))
    monkeypatch.setattr(playback, "play", lambda *arguments: pytest.fail("played a garbled corner"))
    assert bench_module().main() == 2
    assert message in capsys.readouterr().err
