"""The strike window: rungs of the ladder, the rule that a window is long enough, and the rung each strike starts on."""

import re

import numpy as np
import pytest

from conftest import CORNER, HEADER, SUPPLIES, TESTS, case_cell
from ecglitchwatch import STRIKE_DELAY_PS, cells, characterise, kits, strike
from ecglitchwatch.errors import RunError, UsageError

VDD = 1.8
HALF = VDD / 2
STATE = {"A": 0}
SAMPLE_PS = 0.5
RUN_SECONDS = 0.25


def glitch(fall_ps, return_ps, bottom=0.2):
    """A high output that falls through Vdd/2 at fall_ps, returns through it at return_ps and heads for Vdd after."""
    def volts(t):
        return np.interp(t, [0, fall_ps - 10, fall_ps, fall_ps + 10, return_ps - 10, return_ps, return_ps + 200, 1e6],
                         [VDD, VDD, HALF, bottom, bottom + 0.1, HALF, VDD, VDD])
    return volts


def held(t):
    return np.full_like(t, VDD)


class Scripted:
    """Stands in for the ngspice session: each tran writes the waveforms that shapes(charge) gives, cut at its stop."""

    def __init__(self, folder, shapes, setup=strike.DEFAULT_SETUP):
        self.folder, self.shapes, self.setup = folder, shapes, setup
        self.charge = 0.0
        self.stop = None
        self.seconds = {}
        self.trans = []
        self.deck = "scripted"

    def command(self, lines, kind="command"):
        printed = []
        for line in lines:
            found = re.match(r"alter g(high|low)_\w+ gain = (\S+)", line)
            if found:
                self.charge = float(found.group(2)) * (self.setup.tau_alpha_ps - self.setup.tau_beta_ps) * 1e3
            found = re.match(r"tran \S+ (\S+)p$", line)
            if found:
                self.stop = float(found.group(1))
                self.trans.append((self.charge, self.stop))
                self.seconds["strike"] = self.seconds.get("strike", 0.0) + RUN_SECONDS
            found = re.match(r"wrdata (\S+) (.*)", line)
            if found:
                times = np.append(np.arange(0.0, self.stop, SAMPLE_PS), self.stop)
                columns = []
                for shape in self.shapes(self.charge):
                    columns += [times * 1e-12, shape(times)]
                np.savetxt(self.folder / found.group(1), np.column_stack(columns))
            found = re.match(r"print (.*)", line)
            if found:
                printed += [f"{name} = {shape(np.zeros(1))[0]:.6g}" for name, shape in zip(found.group(1).split(), self.shapes(1.0))]
        return printed

    def close(self):
        pass


def scripted_bench(folder, shapes, monkeypatch, cell=None, setup=strike.DEFAULT_SETUP, options=strike.DEFAULT_OPTIONS):
    """A Bench whose session is a Scripted one, with the deck built as usual and no source check."""
    def open_session(bench, deck, wanted, name="deck.cir"):
        bench.session = Scripted(bench.folder, shapes, setup)

    monkeypatch.setattr(strike.Bench, "open_session", open_session)
    monkeypatch.setattr(strike.Bench, "check_source", lambda bench: None)
    return strike.Bench(cell or case_cell("scripted"), CORNER, kits.HD, folder, HEADER, folder / "none.spice", setup, options)


def one(shape):
    return lambda charge: [shape]


# the window rule on waveforms cut at a rung

def cut(shape, stop_ps):
    times = np.append(np.arange(0.0, stop_ps, SAMPLE_PS), stop_ps)
    return times * 1e-12, [shape(times)]


def test_a_return_10_ps_before_the_end_heading_for_the_rail_is_long_enough():
    times, waves = cut(glitch(60, 190), 200)
    assert strike.too_short(times, waves, ["high"], VDD, 200, 100) is None
    assert strike.least_rung(times, waves, ["high"], VDD, strike.LADDER_PS, 100) == 200


def test_a_return_that_turns_back_towards_half_is_too_short():
    def turning(t):
        return np.interp(t, [0, 50, 60, 70, 180, 190, 195, 205, 400], [VDD, VDD, HALF, 0.2, 0.2, HALF, 1.3, 1.0, VDD])

    times, waves = cut(turning, 200)
    reason = strike.too_short(times, waves, ["high"], VDD, 200, 100, ["Y"])
    assert reason is not None and "Y does not move towards its high rail" in reason
    times, waves = cut(turning, 300)
    assert strike.too_short(times, waves, ["high"], VDD, 300, 100) is None
    assert strike.least_rung(times, waves, ["high"], VDD, strike.LADDER_PS, 100) == 300


def test_a_move_away_inside_the_ten_percent_band_is_long_enough():
    def wobble(t):
        return np.interp(t, [0, 50, 60, 70, 90, 100, 120, 140, 145, 400], [VDD, VDD, HALF, 0.2, 0.2, HALF, 1.7, 1.66, 1.65, VDD])

    times, waves = cut(wobble, 150)
    assert strike.too_short(times, waves, ["high"], VDD, 150, 100) is None
    # the same wobble 0.04 V lower leaves the band at 145 ps, so it is a move away
    def deeper(t):
        return wobble(t) - 0.04 * ((t > 120) & (t < 200))

    times, waves = cut(deeper, 150)
    assert strike.too_short(times, waves, ["high"], VDD, 150, 100) is not None


@pytest.mark.parametrize("top, short", [(strike.RAIL_TOLERANCE * VDD, False), (strike.RAIL_TOLERANCE * VDD + 1e-9, True)],
                         ids=["at 10%", "just past 10%"])
def test_a_move_away_up_to_the_band_edge(top, short):
    # a low output that rises from 0.17 V to the edge of the band in its last 20 ps, then falls back
    def rising(t):
        return np.interp(t, [0, 100, 135, 140, 150], [0.17, 0.17, 0.17, top, 0.1])

    times, waves = cut(rising, 150)
    assert (strike.too_short(times, waves, ["low"], VDD, 150, 100) is not None) == short


def test_the_tail_starts_exactly_20_ps_before_the_end():
    # a step away from the rail that ends exactly at stop - 20 ps lies outside the tail, one that starts there inside it
    def away_before(t):
        return np.interp(t, [0, 100, 129.5, 130, 150], [0.5, 0.5, 0.5, 0.6, 0.4])

    def away_inside(t):
        return np.interp(t, [0, 100, 130, 130.5, 150], [0.5, 0.5, 0.5, 0.6, 0.4])

    for shape, short in ((away_before, False), (away_inside, True)):
        times, waves = cut(shape, 150)
        assert (strike.too_short(times, waves, ["low"], VDD, 150, 100) is not None) == short, shape.__name__


@pytest.mark.parametrize("return_ps, short", [(149.8, True), (149.4, False)], ids=["in the last step", "one step earlier"])
def test_a_return_in_the_last_step_takes_the_next_rung(return_ps, short):
    # ngspice lands its last point on the stop, where a longer rung has none, so a crossing there is not the longer rung's
    times, waves = cut(glitch(60, return_ps), 150)
    reason = strike.too_short(times, waves, ["high"], VDD, 150, 100, ["SUM"])
    assert (reason == "SUM crosses Vdd/2 in the last step") if short else reason is None


@pytest.mark.parametrize("last, short", [(1.70, True), (1.71, False)], ids=["below every earlier point", "equal to the least"])
def test_the_struck_extreme_on_the_last_point_takes_the_next_rung(last, short):
    # a small dip to 1.71 V, and a slide inside the band that ends on the last point
    def sliding(t):
        return np.interp(t, [0, 50, 60, 80, 120, 149.5, 150], [VDD, VDD, 1.71, 1.79, 1.79, 1.72, last])

    times, waves = cut(sliding, 150)
    reason = strike.too_short(times, waves, ["high"], VDD, 150, 100, ["Y"])
    assert (reason == "Y has its extreme at the stop") if short else reason is None
    # the same shape on an output that is not struck leaves the window long enough
    assert strike.too_short(times, [held(times), waves[0]], ["high", "high"], VDD, 150, 100) is None


def test_the_struck_extreme_of_a_low_output_on_the_last_point_takes_the_next_rung():
    def sliding(t):
        return VDD - np.interp(t, [0, 50, 60, 80, 120, 149.5, 150], [VDD, VDD, 1.71, 1.79, 1.79, 1.72, 1.70])

    times, waves = cut(sliding, 150)
    assert strike.too_short(times, waves, ["low"], VDD, 150, 100, ["Y"]) == "Y has its extreme at the stop"


@pytest.mark.parametrize("level", ["high"] * 3 + ["low"] * 3)
@pytest.mark.parametrize("plateau, short", [(1.2, True), (1.7, False)], ids=["flat outside the band", "flat inside it"])
def test_a_flat_stretch_outside_the_band_is_too_short(level, plateau, short):
    # a shoulder after the dip, which neither stays within 10% of the rail nor moves towards it
    def shoulder(t):
        volts = np.interp(t, [0, 60, 100, 200, 400], [VDD, VDD, plateau, plateau, VDD])
        return volts if level == "high" else VDD - volts

    times, waves = cut(shoulder, 150)
    assert (strike.too_short(times, waves, [level], VDD, 150, 100) is not None) == short


def test_the_last_rung_takes_a_return_in_its_last_step(tmp_path, monkeypatch):
    # no longer rung follows, so the point on the stop is the one the figure would have had before the ladder
    bench = scripted_bench(tmp_path, one(glitch(60, 2049.8)), monkeypatch)
    found = bench.strike(STATE, "Y", "high", 1.0)
    times, waves = cut(glitch(60, 2049.8), 2050)
    assert found.stop_ps == 2050 and (found.width_ps, found.extreme_v) == strike.measure(times, waves[0], VDD, "high")
    assert found.width_ps == pytest.approx(2049.8 - 60, abs=0.5)
    assert bench.needed[((("A", 0),), "Y")] == {1.0: 2050}


def test_a_strike_that_climbs_four_rungs_is_one_strike_run_again_in_four_more_runs(tmp_path, monkeypatch):
    shapes = {0.5: [glitch(60, 140)], 2.0: [glitch(60, 540)]}
    bench = scripted_bench(tmp_path, lambda charge: shapes[round(charge, 6)], monkeypatch)
    bench.strike(STATE, "Y", "high", 0.5)
    assert bench.strike(STATE, "Y", "high", 2.0).stop_ps == 550
    assert [stop for _, stop in bench.session.trans] == [550, 150, 200, 300, 400, 550]
    assert (bench.strikes, bench.repeated, bench.reruns) == (2, 1, 4)
    assert bench.strike_seconds == pytest.approx(6 * RUN_SECONDS)


def test_a_window_ending_exactly_where_the_source_has_decayed_is_long_enough():
    times, waves = cut(held, 150)
    assert strike.too_short(times, waves, ["high"], VDD, 150, 150) is None
    assert "decays only at 150.001 ps" in strike.too_short(times, waves, ["high"], VDD, 150, 150.001)


def test_the_rungs_start_where_the_source_has_decayed(tmp_path, monkeypatch):
    # td + 10 tau_alpha: 50 + 10 x 10 = 150 ps, exactly the first rung; a hair more drops it
    at_rung = scripted_bench(tmp_path / "a", one(held), monkeypatch, setup=strike.Setup(load_ff=0, tau_alpha_ps=10.0))
    assert at_rung.rungs == strike.LADDER_PS and at_rung.first_rung == 550
    past = scripted_bench(tmp_path / "b", one(held), monkeypatch, setup=strike.Setup(load_ff=0, tau_alpha_ps=10.001))
    assert past.rungs == strike.LADDER_PS[1:]
    late = scripted_bench(tmp_path / "c", one(held), monkeypatch, setup=strike.Setup(load_ff=0, tau_alpha_ps=60.0))
    assert late.rungs == (1050.0, 2050.0) and late.first_rung == 1050
    with pytest.raises(UsageError, match="past the last rung"):
        scripted_bench(tmp_path / "d", one(held), monkeypatch, setup=strike.Setup(load_ff=0, tau_alpha_ps=200.01))


def test_no_rung_is_shorter_than_100_steps(tmp_path, monkeypatch):
    # 1.5 ps: 150 ps is exactly 100 steps; 1.51 ps drops it; 20.51 ps leaves no rung
    assert scripted_bench(tmp_path / "a", one(held), monkeypatch, options=strike.Options(step_ps=1.5)).rungs == strike.LADDER_PS
    assert scripted_bench(tmp_path / "b", one(held), monkeypatch, options=strike.Options(step_ps=1.51)).rungs == strike.LADDER_PS[1:]
    with pytest.raises(UsageError, match="step 20.51 ps"):
        scripted_bench(tmp_path / "c", one(held), monkeypatch, options=strike.Options(step_ps=20.51))


def test_more_than_two_crossings_stays_an_error():
    def twice(t):
        return np.interp(t, [0, 50, 60, 70, 90, 100, 110, 120, 130, 140, 300], [VDD, VDD, HALF, 0.2, 0.2, HALF, 1.5, HALF, 0.2, HALF, VDD])

    times, waves = cut(twice, 150)
    with pytest.raises(RunError, match="4 times") as caught:
        strike.too_short(times, waves, ["high"], VDD, 150, 100)
    assert not isinstance(caught.value, strike.NoReturn)


@pytest.mark.parametrize("times, volts", [
    ([0, 10e-12, 10e-12, 150e-12], [VDD, VDD, VDD, VDD]),
    ([0, 10e-12, 150e-12], [VDD, np.nan, VDD]),
    ([0, 150e-12], [VDD, VDD]),
], ids=["repeated time", "nan volts", "two samples"])
def test_a_garbled_waveform_fails_the_rule(times, volts):
    with pytest.raises(RunError, match="garbled"):
        strike.too_short(np.array(times), [np.array(volts)], ["high"], VDD, 150, 100)


# the start rung

def test_start_rung_by_hand():
    assert strike.start_rung({}, 2.0) == 550
    assert strike.start_rung({2.0: 200}, 8.0) == 200
    assert strike.start_rung({2.0: 200, 8.0: 300}, 0.5) == 200
    # the nearest lower charge, not the least rung below, and an equal charge is its own nearest
    assert strike.start_rung({0.5: 150, 2.0: 200, 8.0: 300}, 32.0) == 300
    assert strike.start_rung({0.5: 150, 8.0: 300, 2.0: 200}, 32.0) == 300
    assert strike.start_rung({2.0: 200, 8.0: 300}, 8.0) == 300
    # never above a higher charge's rung, whichever higher charge holds the least
    assert strike.start_rung({0.5: 150, 8.0: 300, 32.0: 400, 64.0: 200}, 16.0) == 200
    assert strike.start_rung({0.5: 150, 8.0: 300, 32.0: 200, 64.0: 400}, 16.0) == 200
    assert strike.start_rung({32.0: 400}, 16.0, first_ps=550) == 400
    assert strike.start_rung({32.0: 1050}, 16.0, first_ps=550) == 550


NEEDS = {0.5: 150, 2.0: 200, 8.0: 300, 16.0: 300, 32.0: 400}


def by_need(charge):
    # a glitch that returns 10 ps before the end of the rung its charge needs, and so does not return by the rung below
    key = min(NEEDS, key=lambda known: abs(known - charge))
    return [glitch(60, NEEDS[key] - 10)]


def test_strikes_start_on_the_rungs_the_rule_gives(tmp_path, monkeypatch):
    bench = scripted_bench(tmp_path, by_need, monkeypatch)
    stops = {}
    for charge in (2.0, 8.0, 0.5, 32.0, 16.0):
        found = bench.strike(STATE, "Y", "high", charge)
        stops[charge] = found.stop_ps
        assert found.width_ps == pytest.approx(NEEDS[charge] - 10 - 60, abs=1e-6)
    runs = bench.session.trans
    starts = [stop for index, (charge, stop) in enumerate(runs) if index == 0 or runs[index - 1][0] != charge]
    # 2 fC: no charge struck yet, 550 ps
    # 8 fC: nearest lower 2 fC, which needed 200 ps
    # 0.5 fC: nothing lower, 550 ps, but 2 fC (200 ps) and 8 fC (300 ps) lie above, so 200 ps
    # 32 fC: nearest lower 8 fC, 300 ps
    # 16 fC: nearest lower 8 fC, 300 ps, under 32 fC's 400 ps
    assert starts == [550, 200, 200, 300, 300]
    assert stops == {2.0: 550, 8.0: 300, 0.5: 200, 32.0: 400, 16.0: 300}
    assert [charge for charge, _ in runs] == pytest.approx([2.0, 8.0, 8.0, 0.5, 32.0, 32.0, 16.0])
    assert bench.needed[((("A", 0),), "Y")] == {2.0: 200, 8.0: 300, 0.5: 150, 32.0: 400, 16.0: 300}
    assert (bench.strikes, bench.repeated, bench.reruns) == (5, 2, 2)
    assert bench.strike_seconds == pytest.approx(7 * RUN_SECONDS)


def test_each_state_and_output_keeps_its_own_rungs(tmp_path, monkeypatch):
    bench = scripted_bench(tmp_path, by_need, monkeypatch)
    bench.strike(STATE, "Y", "high", 0.5)
    bench.strike(STATE, "Y", "high", 2.0)
    other = {"A": 1}
    bench.levels[(("A", 1),)] = {"Y": "high"}
    assert bench.strike(other, "Y", "high", 2.0).stop_ps == 550
    assert bench.strike(STATE, "Y", "high", 2.0).stop_ps == 200


def test_a_return_past_a_rung_takes_the_next_and_counts_a_repeat(tmp_path, monkeypatch):
    shapes = {0.5: [glitch(60, 140)], 2.0: [glitch(60, 190)]}
    bench = scripted_bench(tmp_path, lambda charge: shapes[round(charge, 6)], monkeypatch)
    bench.strike(STATE, "Y", "high", 0.5)
    found = bench.strike(STATE, "Y", "high", 2.0)
    assert found.stop_ps == 200 and bench.session.trans[-2:] == [(pytest.approx(2.0), 150), (pytest.approx(2.0), 200)]
    assert (bench.strikes, bench.repeated, bench.reruns) == (2, 1, 1)
    assert sorted(path.name for path in tmp_path.glob("strike*.txt")) == []


def test_a_return_that_crosses_again_in_the_longer_rung_is_an_error(tmp_path, monkeypatch):
    def again(t):
        return np.interp(t, [0, 50, 60, 70, 180, 190, 195, 230, 240, 250, 270, 400],
                         [VDD, VDD, HALF, 0.2, 0.2, HALF, 1.3, HALF, 0.4, 0.4, HALF, VDD])

    shapes = {0.5: [glitch(60, 140)], 2.0: [again]}
    bench = scripted_bench(tmp_path, lambda charge: shapes[round(charge, 6)], monkeypatch)
    bench.strike(STATE, "Y", "high", 0.5)
    with pytest.raises(RunError, match="crossed Vdd/2 4 times") as caught:
        bench.strike(STATE, "Y", "high", 2.0)
    assert not isinstance(caught.value, strike.NoReturn)
    assert [stop for _, stop in bench.session.trans[1:]] == [150, 200, 300]
    # the waveform of the failed run is kept
    assert sorted(path.name for path in tmp_path.glob("strike*.txt")) == ["strike4.txt"]


def test_an_output_that_never_returns_fails_after_the_last_rung(tmp_path, monkeypatch):
    def stuck(t):
        return np.interp(t, [0, 50, 60, 70, 1e6], [VDD, VDD, HALF, 0.2, 0.2])

    bench = scripted_bench(tmp_path, one(stuck), monkeypatch)
    with pytest.raises(strike.NoReturn, match="last rung of 2050 ps"):
        bench.strike(STATE, "Y", "high", 1.0)
    assert [stop for _, stop in bench.session.trans] == [550, 1050, 2050]
    assert sorted(path.name for path in tmp_path.glob("strike*.txt")) == ["strike3.txt"]


@pytest.mark.parametrize("return_ps, passes", [(2049.0, True), (2050.5, False)])
def test_the_last_rung_just_past_and_just_short_of_a_return(tmp_path, monkeypatch, return_ps, passes):
    bench = scripted_bench(tmp_path, one(glitch(60, return_ps)), monkeypatch)
    if passes:
        found = bench.strike(STATE, "Y", "high", 1.0)
        assert found.stop_ps == 2050 and found.width_ps == pytest.approx(return_ps - 60, abs=1e-6)
    else:
        with pytest.raises(strike.NoReturn, match="did not return"):
            bench.strike(STATE, "Y", "high", 1.0)
    assert [stop for _, stop in bench.session.trans] == [550, 1050, 2050]


FULL_ADDER = cells.Cell("sky130_fd_sc_hd__fa_1", ("A", "B", "CIN", *SUPPLIES, "COUT", "SUM"), ("A", "B", "CIN"), ("COUT", "SUM"),
                        SUPPLIES, 1.0)
ADDER_STATE = {"A": 0, "B": 0, "CIN": 0}


def mirrored(shape):
    def volts(t):
        return VDD - shape(t)
    return volts


def test_a_second_output_that_has_crossed_and_not_returned_takes_the_next_rung(tmp_path, monkeypatch):
    # COUT, held high, is struck and returns at 100 ps; SUM, held low, follows it through Vdd/2 at 120 ps and returns only at 250 ps
    low = mirrored(held)
    shapes = {0.5: [glitch(60, 100), low], 2.0: [glitch(60, 100), mirrored(glitch(120, 250))]}
    bench = scripted_bench(tmp_path, lambda charge: shapes[round(charge, 6)], monkeypatch, cell=FULL_ADDER)
    bench.levels[tuple(sorted(ADDER_STATE.items()))] = {"COUT": "high", "SUM": "low"}
    assert bench.strike(ADDER_STATE, "COUT", "high", 0.5).stop_ps == 550
    found = bench.strike(ADDER_STATE, "COUT", "high", 2.0)
    assert [stop for _, stop in bench.session.trans[1:]] == [150, 200, 300]
    assert found.stop_ps == 300 and found.flipped == ("SUM",) and found.width_ps == pytest.approx(40, abs=1e-6)
    assert bench.needed[(tuple(sorted(ADDER_STATE.items())), "COUT")][2.0] == 300


@pytest.mark.xfail(strict=True, reason="listed miss tests:window_band_drift: the rule lets an output drift inside its 10% band at the "
                                       "end of a window, so a second output that leaves the band only after the stop is not seen")
def test_a_second_output_drifting_inside_the_band_at_the_stop(tmp_path, monkeypatch):
    # SUM, held high, starts to fall at 130 ps, is still inside the band (1.65 V) at 150 ps, crosses Vdd/2 at 250 ps and returns at 350 ps
    def late(t):
        return np.interp(t, [0, 130, 150, 250, 300, 350, 500, 1e6], [VDD, VDD, 1.65, HALF, 0.5, HALF, VDD, VDD])

    shapes = {0.5: [glitch(60, 100), held], 2.0: [glitch(60, 100), late]}
    bench = scripted_bench(tmp_path, lambda charge: shapes[round(charge, 6)], monkeypatch, cell=FULL_ADDER)
    bench.levels[tuple(sorted(ADDER_STATE.items()))] = {"COUT": "high", "SUM": "high"}
    bench.strike(ADDER_STATE, "COUT", "high", 0.5)
    # a 550 ps run would see SUM flip
    assert bench.strike(ADDER_STATE, "COUT", "high", 2.0).flipped == ("SUM",)


def test_a_waveform_short_of_its_stop_fails(tmp_path, monkeypatch):
    bench = scripted_bench(tmp_path, one(held), monkeypatch)
    original = bench.session.command

    def short(lines, kind="command"):
        lines = [re.sub(r"^(tran \S+ )(\S+)p$", lambda found: found.group(1) + "100p", line) for line in lines]
        return original(lines, kind)

    bench.session.command = short
    with pytest.raises(RunError, match="short of its stop at 550 ps"):
        bench.strike(STATE, "Y", "high", 1.0)


def test_the_source_check_stops_at_td_plus_20_tau_alpha(tmp_path, monkeypatch):
    seen = []

    def open_session(bench, deck, wanted, name="deck.cir"):
        bench.session = Scripted(bench.folder, lambda charge: [held], bench.setup)

    def checked(bench, output, level, charge_fc):
        seen.append(bench.setup.tau_alpha_ps)

    monkeypatch.setattr(strike.Bench, "open_session", open_session)
    monkeypatch.setattr(strike.Bench, "_check_one_source", checked)
    bench = strike.Bench(case_cell("scripted"), CORNER, kits.HD, tmp_path, HEADER, tmp_path / "none.spice", strike.Setup(load_ff=0))
    assert seen == [5.0, 5.0]
    monkeypatch.undo()
    lines = []
    bench.session.command = lambda commands, kind="command": lines.extend(commands) or []
    with pytest.raises(RunError):
        bench._check_one_source("Y", "high", 1.0)
    assert f"tran 0.1p {STRIKE_DELAY_PS + 20 * 5:g}p" in lines and "tran 0.1p 150p" in lines


# in ngspice, on the extracted cells: a strike through the rule against the same strike at the old 550 ps

def strike_at_550(bench, state, output, level, charge_fc):
    """The strike as it was run before the ladder, one window of 550 ps: (width, extreme)."""
    source = f"g{level}_{output.lower()}"
    path = bench.folder / "at_550.txt"
    bench.set_state(state)
    bench.session.command([f"alter {source} gain = {bench.setup.ipeak(charge_fc):.10e}", "tran 0.1p 550p",
                           f"wrdata {path.name} v({output.lower()})", "destroy all", f"alter {source} gain = 0"])
    times, (volts,) = strike.read_wrdata(path, 1)
    return strike.measure(times, volts, bench.vdd, level)


def committed_qcrit(cell_name, corner, output, when):
    for line in (TESTS.parent / "baselines" / "hd" / f"{cell_name}.txt").read_text().splitlines():
        words = line.split()
        if words[:4] == [corner, output, when, "high"] and len(words) > 5:
            return float(words[4])
    raise AssertionError(f"no state row {corner} {output} {when} in the baseline of {cell_name}")


# fa_1's SUM at ff returns between 149.928 and 150 ps at 53.817371 fC, so 150 ps would take the crossing from the last point
@pytest.mark.parametrize("cell_name, corner, when, output, lower, charge", [
    ("sky130_fd_sc_hd__inv_8", "tt", "!A", "Y", 20.0, 64.0),
    ("sky130_fd_sc_hd__xor2_1", "ss", "!A&B", "X", None, None),
    ("sky130_fd_sc_hd__fa_1", "ff", "!A&!B&CIN", "SUM", 20.0, 53.817371),
], ids=["inv_8 tt 64 fC", "xor2_1 ss held high just above Qcrit", "fa_1 ff SUM returning in the last step of 150 ps"])
def test_the_rule_gives_the_same_glitch_as_550_ps(tmp_path, cell_name, corner, when, output, lower, charge):
    if charge is None:
        qcrit = committed_qcrit(cell_name, corner, output, when)
        lower, charge = 0.9 * qcrit, 1.001 * qcrit
    *_, bench = characterise.open_bench(kits.HD.name, cell_name, corner, TESTS.parent, tmp_path, strike.DEFAULT_OPTIONS)
    with bench:
        state = cells.parse_when(when, bench.cell.inputs)
        assert bench.held_levels(state)[output] == "high"
        bench.strike(state, output, "high", lower)
        found = bench.strike(state, output, "high", charge)
        width, extreme = strike_at_550(bench, state, output, "high", charge)
    # the lower charge sets a shorter start, so the rule really stops early
    assert found.stop_ps < 550
    assert found.width_ps > 0
    assert (found.width_ps, found.extreme_v) == (width, extreme)
