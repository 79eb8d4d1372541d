"""Choices of the playback bench that need no simulation."""

import importlib.util
import math
import sys

import pytest

from conftest import TESTS
from ecglitchwatch import playback
from ecglitchwatch.errors import RunError


def model(count, inflexion=None, tau=None, breaks=()):
    charges = [20 * 2 ** (index / 4) for index in range(count + 1)]
    edges = [inflexion, *breaks, charges[-1]]
    pieces = [{"lower_fc": low, "upper_fc": high, "k_fc": 0.1, "tau_ps": tau} for low, high in zip(edges, edges[1:])] if tau else []
    return {"output": "Y", "when": "!A", "charges_fc": charges, "widths_ps": [float(index) for index in range(count + 1)],
            "inflexion_fc": inflexion, "tau_ps": tau, "k_fc": 0.1 if tau else None, "segments": pieces}


def test_intervals_without_fit():
    assert playback.intervals(model(12)) == [0, 4, 8, 11]


def test_intervals_with_fit_put_two_above_the_inflexion():
    found = model(12, inflexion=20 * 2 ** (6 / 4), tau=5.7)
    chosen = playback.intervals(found)
    assert chosen[0] == 0 and chosen[-1] == 11 and len(chosen) == 4
    above = [index for index in chosen if found["charges_fc"][index] >= found["inflexion_fc"]]
    assert len(above) >= 3


def test_intervals_strike_every_segment():
    charges = model(16)["charges_fc"]
    found = model(16, inflexion=charges[2], tau=5.7, breaks=(charges[7], charges[12]))
    chosen = playback.intervals(found)
    # the middle interval inside each segment: [2, 7), [7, 12) and [12, 16)
    assert chosen == [0, 4, 9, 14, 15]
    for low, high in ((2, 7), (7, 12), (12, 16)):
        assert any(low <= index < high for index in chosen)


def test_fit_width_from_the_segment_that_holds_the_charge():
    found = {"segments": [{"lower_fc": 20.0, "upper_fc": 80.0, "k_fc": 2.0, "tau_ps": 6.0},
                          {"lower_fc": 80.0, "upper_fc": 320.0, "k_fc": 0.5, "tau_ps": 9.0}]}
    assert playback.fit_width(found, 40.0) == pytest.approx(6.0 * math.log(20.0))
    assert playback.fit_width(found, 160.0) == pytest.approx(9.0 * math.log(320.0))
    assert playback.fit_width(found, 19.0) is None and playback.fit_width({"segments": []}, 40.0) is None


def test_fit_width_at_a_break_takes_the_lower_segment_and_ends_at_the_top():
    found = {"segments": [{"lower_fc": 20.0, "upper_fc": 80.0, "k_fc": 2.0, "tau_ps": 6.0},
                          {"lower_fc": 80.0, "upper_fc": 320.0, "k_fc": 0.5, "tau_ps": 9.0}]}
    assert playback.fit_width(found, 80.0) == 6.0 * math.log(40.0)
    assert playback.fit_width(found, 320.0) == 9.0 * math.log(640.0)
    assert playback.fit_width(found, 320.5) is None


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


def set_signoff_corner(monkeypatch, tmp_path, kit_name, library, corner="tt", vdd="1.8", temp="25", **changed):
    """The environment and command line that signoff gives the bench, with some variables changed."""
    header = tmp_path / "header.spice"
    header.write_text(f".temp {temp}\n")
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path), **changed}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["playback.py", "--kit", kit_name, str(library)])
    # the bench puts the project on sys.path as it loads
    monkeypatch.setattr(sys, "path", list(sys.path))


@pytest.mark.parametrize("vdd, temp, refused", [("1.9", "25", True), ("1.8", "27", True), ("1.8", "25", False)])
def test_bench_refuses_a_corner_unlike_the_kit(tmp_path, monkeypatch, capsys, vdd, temp, refused):
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", tmp_path / "corner.lib", vdd=vdd, temp=temp)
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
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", tmp_path / "corner.lib", **{name: value})
    monkeypatch.setattr(playback, "play", lambda *arguments: pytest.fail("played a garbled corner"))
    assert bench_module().main() == 2
    assert message in capsys.readouterr().err


def test_bench_refuses_garbled_segments_with_exit_2(tmp_path, monkeypatch, capsys):
    import json

    from ecglitchwatch import files, kits, liberty
    from test_liberty import CASE, line_of, segmented

    path = files.write(tmp_path / "corner.lib", liberty.fragment(segmented(json.loads(CASE.read_text())), kits.HD))
    text = path.read_text()
    path.write_text(text.replace("0.0123456 0.0125000", "0.0123456 x"))
    set_signoff_corner(monkeypatch, tmp_path, "sky130_fd_sc_hd", path)
    assert bench_module().main() == 2
    assert f"playback: {path}:{line_of(text, 'fit_segments : ')}: " in capsys.readouterr().err


@pytest.mark.parametrize("kit_name, refused", [("sky130_fd_sc_hdll", False), ("sky130_fd_sc_hd", True)])
def test_bench_resolves_hdll_ss_through_its_own_kit(tmp_path, monkeypatch, capsys, kit_name, refused):
    # signoff runs hdll's ss at 1.44 V and -40 C (finding 23); hd's ss is 1.60 V and 100 C
    set_signoff_corner(monkeypatch, tmp_path, kit_name, tmp_path / "corner.lib", corner="ss", vdd="1.44", temp="-40")
    played = []
    monkeypatch.setattr(playback, "play", lambda *arguments: played.append(arguments) or ([], {}))
    code = bench_module().main()
    if refused:
        assert code == 2 and played == []
        assert "corner ss of sky130_fd_sc_hd is 1.6 V 100 C here, but signoff runs it at 1.44 V -40 C" in capsys.readouterr().err
    else:
        assert code == 0 and len(played) == 1
        corner, kit = played[0][1], played[0][5]
        assert kit.name == "sky130_fd_sc_hdll" and (corner.name, corner.vdd, corner.temp) == ("ss", 1.44, -40)


@pytest.mark.parametrize("argv", [["--kit", "nokit", "corner.lib"], ["corner.lib"], ["--kit", "sky130_fd_sc_hd"]])
def test_bench_refuses_an_unknown_or_missing_kit(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setattr(sys, "argv", ["playback.py", *argv])
    monkeypatch.setattr(sys, "path", list(sys.path))
    monkeypatch.setattr(playback, "play", lambda *arguments: pytest.fail("played without a kit"))
    assert bench_module().main() == 2
    err = capsys.readouterr().err
    assert ("unknown kit 'nokit' (known: sky130_fd_sc_hd, sky130_fd_sc_hdll, sg13g2_stdcell)" in err) if "nokit" in argv else ("usage:" in err)
