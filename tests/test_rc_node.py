"""Bench runs in ngspice on small test subcircuits whose answers are known in closed form."""

import numpy as np
import pytest

from conftest import TAU_ALPHA, TAU_BETA, VDD, case_params, eq5_width_ps, exact_qcrit, excursion, open_bench, patched_copy, peak_time, probe_bench
from ecglitchwatch import characterise, search, strike
from ecglitchwatch.fit import diode_line

STATE = {"A": 0}


def rc_values():
    params = case_params("rc_node_high")
    return params["rnode"], params["cnode"]


def source_charge_fc(bench, source, charge_fc):
    """Integral of a strike source's current over one strike, from its own waveform."""
    path = bench.folder / f"integral_{source}.txt"
    bench.session.command([f"alter {source} gain = {strike.ipeak(charge_fc):.10e}", "tran 0.1p 550p",
                           f"wrdata {path.name} @{source}[i]", "destroy all", f"alter {source} gain = 0"])
    times, (current,) = strike.read_wrdata(path, 1)
    return float(np.sum((current[1:] + current[:-1]) * np.diff(times)) / 2) * 1e15


def test_strike_charge(tmp_path):
    with open_bench("rc_node_high", tmp_path / "run") as bench:
        for charge in (3.0, 100.0):
            bench.check_source(charge_fc=charge)
            ipeak = charge * 1e-15 / (TAU_ALPHA - TAU_BETA)
            assert strike.ipeak(charge) == pytest.approx(ipeak, rel=1e-12)
            for source in ("ghigh_y", "glow_y"):
                delivered = source_charge_fc(bench, source, charge)
                assert delivered == pytest.approx(ipeak * (TAU_ALPHA - TAU_BETA) * 1e15, rel=0.005), (source, charge)


def test_swapped_source_refused(tmp_path):
    root = patched_copy(tmp_path / "copy", "swap_strike_taus.patch")
    outcome = probe_bench(root, "rc_node_high", tmp_path / "run")
    assert outcome["error"] == "RunError"
    assert "strike source" in outcome["message"] and "delivers -1 fC" in outcome["message"]


def test_source_charge_limit(tmp_path):
    refused = probe_bench(patched_copy(tmp_path / "over", "strike_amplitude_1006.patch"), "rc_node_high", tmp_path / "run_over")
    assert refused["error"] == "RunError"
    assert "strike source" in refused["message"] and "delivers" in refused["message"]

    accepted = probe_bench(patched_copy(tmp_path / "inside", "strike_amplitude_1004.patch"), "rc_node_high", tmp_path / "run_inside")
    assert accepted["error"] is None, accepted["message"]


def test_width_against_eq5(tmp_path):
    r, c = rc_values()
    qcrit = exact_qcrit(r, c)
    assert 50e-12 <= r * c <= 150e-12 and 10 < qcrit < 60

    with open_bench("rc_node_high", tmp_path / "run") as bench:
        for charge in (1.2 * qcrit, 2.5 * qcrit):
            glitch = bench.strike(STATE, "Y", "high", charge)
            assert glitch.width_ps == pytest.approx(eq5_width_ps(charge, r, c), rel=0.005), charge

        charge = 0.6 * qcrit
        glitch = bench.strike(STATE, "Y", "high", charge)
        assert glitch.width_ps == 0.0
        assert VDD - glitch.extreme_v == pytest.approx(excursion(peak_time(r, c), charge, r, c), rel=0.005)


def test_qcrit_against_eq4(tmp_path):
    r, c = rc_values()
    exact = exact_qcrit(r, c)
    with open_bench("rc_node_high", tmp_path / "run") as bench:
        found = search.find_qcrit(characterise.objective(bench, STATE, "Y", "high"))
    # the 0.1 ps step moves the simulated peak a little off the closed form
    assert found.below_fc * (1 - 0.003) <= exact <= found.qcrit_fc * (1 + 0.003), (exact, found)
    assert found.runs <= 12


def test_diode_line_of_sweep(tmp_path):
    params = case_params("diode_low")
    with open_bench("diode_low", tmp_path / "run") as bench:
        assert bench.operating_point(STATE)["Y"][0] == "low"
        overdrive, extra = bench.far_rail_sweep(STATE, "Y", "low", VDD)
    u, r_diode = diode_line(overdrive, extra)
    assert u == pytest.approx(params["u"], rel=0.05)
    assert r_diode == pytest.approx(params["rdiode"], rel=0.05)


def test_pin_capacitance(tmp_path):
    farads = case_params("pin_cap")["cpin"]
    with open_bench("pin_cap", tmp_path / "run") as bench:
        for edge in ("rise", "fall"):
            assert abs(bench.pin_charge(STATE, "A", edge)) / VDD == pytest.approx(farads, rel=0.01), edge


def test_window_grows_until_the_glitch_returns(tmp_path):
    params = case_params("rc_node_slow")
    r, c = params["rnode"], params["cnode"]
    with open_bench("rc_node_slow", tmp_path / "run") as bench:
        charge = 52.0
        glitch = bench.strike(STATE, "Y", "high", charge)
    expected = eq5_width_ps(charge, r, c)
    assert 500 < expected < 1000
    assert glitch.stop_ps == 1050.0
    assert glitch.width_ps == pytest.approx(expected, rel=0.005)


def test_no_return_after_the_last_window_fails_and_keeps_its_waveform(tmp_path):
    with open_bench("rc_node_stuck", tmp_path / "run") as bench:
        with pytest.raises(strike.NoReturn):
            bench.strike(STATE, "Y", "high", 60.0)
        kept = sorted(path.name for path in bench.folder.glob("strike*.txt"))
    assert kept == ["strike3.txt"]


def test_source_peak_limit(tmp_path):
    refused = probe_bench(patched_copy(tmp_path / "late", "strike_peak_late_020.patch"), "rc_node_high", tmp_path / "run_late")
    assert refused["error"] == "RunError"
    assert "peaks" in refused["message"] and "delivers" not in refused["message"]

    accepted = probe_bench(patched_copy(tmp_path / "inside", "strike_peak_late_005.patch"), "rc_node_high", tmp_path / "run_inside")
    assert accepted["error"] is None, accepted["message"]
