"""Our table of ngspice options, the read-back of ngspice's option listing, and the Options card."""

import pytest

from ecglitchwatch import kits, options
from ecglitchwatch.errors import RunError, UsageError
from ecglitchwatch.session import Held, Session
from ecglitchwatch.strike import DEFAULT_OPTIONS, Options

# ngspice-45's listing after `.options method=gear reltol=1e-2`, cut to the lines the table reads
LISTING = """\
Integration method summary:
Integration Method = GEAR
MaxOrder = 2
xmu = 0.5
indverbosity = 2
Tolerances (absolute):
abstol      (current) = 1e-12
chgtol      (charge)  = 1e-14
vntol       (voltage) = 1e-06
pivtol      (pivot)   = 1e-13
reltol      (current) = 0.01
pivrel      (pivot)   = 0.001
itl1 (DC iterations) = 100
itl2 (DC transfer curve iterations) = 50
itl4 (transient iterations) = 10
gminsteps = 1
srcsteps = 1
trtol = 7.000000
gmin     (devices)  = 1e-12
diaggmin (stepping) = 0
gshunt = 0
cshunt = -1
""".splitlines()


@pytest.mark.parametrize("name, text", [
    ("reltol", "1"), ("reltol", "1e-6"), ("maxord", "6"), ("maxord", "1"), ("xmu", "0.5"), ("itl4", "1"), ("gminsteps", "0"),
    ("gshunt", "0"), ("method", "gear"), ("abstol", ".5e-12"),
])
def test_values_at_each_limit_are_taken(name, text):
    assert options.value(name, text) == text


@pytest.mark.parametrize("name, text, message", [
    ("reltol", "1.0001", "at most 1"), ("reltol", "0", "above 0"), ("maxord", "7", "at most 6"), ("maxord", "0", "at least 1"),
    ("xmu", "0.5001", "at most 0.5"), ("itl4", "0", "at least 1"), ("itl4", "2.5", "an integer"), ("gminsteps", "-1", "at least 0"),
    ("gshunt", "-1e-15", "at least 0"), ("abstol", "1p", "plain number"), ("abstol", "nan", "plain number"),
    ("method", "gearx", "trap or gear"), ("reltoll", "1e-4", "unknown ngspice option"), ("temp", "27", "the corner sets"),
])
def test_values_past_each_limit_are_refused(name, text, message):
    with pytest.raises(UsageError, match=message):
        options.value(name, text)


@pytest.mark.parametrize("setting", ["reltol", "=1e-3", "reltol=", "reltol = "])
def test_garbled_settings_are_refused(setting):
    with pytest.raises(UsageError, match="NAME=VALUE"):
        options.parse(setting)


def test_the_listing_is_read_and_compared():
    held = options.check_taken({"method": "gear", "reltol": "1e-2", "abstol": "1e-12", "vntol": "1e-6"}, LISTING)
    assert held["method"] == "gear" and held["reltol"] == "0.01" and held["trtol"] == "7" and held["cshunt"] == "-1"
    assert set(held) == set(options.TABLE)


@pytest.mark.parametrize("wanted, message", [
    ({"reltol": "1e-3"}, "did not take option reltol=1e-3: its option listing holds reltol = 0.01"),
    ({"method": "trap"}, "did not take option method=trap"),
    ({"maxord": "3"}, "did not take option maxord=3"),
    ({"trtol": "7.0001"}, "did not take option trtol=7.0001"),
])
def test_a_value_not_taken_fails_with_its_name(wanted, message):
    with pytest.raises(RunError, match=message):
        options.check_taken(wanted, LISTING)


def test_a_value_within_the_listing_digits_is_taken():
    # the listing gives six digits, so 7.000001 reads back as 7
    assert options.check_taken({"trtol": "7.000001"}, LISTING)["trtol"] == "7"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("itl4")], "has no itl4"),
    (lambda lines: lines + ["gmin     (devices)  = 1e-12"], "gives gmin twice"),
    (lambda lines: [line.replace("0.01", "lots") for line in lines], "reltol as 'lots'"),
    (lambda lines: [line.replace("GEAR", "EULER") for line in lines], "neither trap nor gear"),
    (lambda lines: [], "has no"),
])
def test_a_missing_or_garbled_listing_fails(change, message):
    with pytest.raises(RunError, match=message):
        options.check_taken({}, change(LISTING))


def test_options_card_from_settings():
    assert Options.from_settings([]) == DEFAULT_OPTIONS
    assert Options.from_settings([]).card() == "method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6"
    chosen = Options.from_settings([("reltol", "1e-2"), ("vntol", "1e-7"), ("gmin", "1e-13")], step_ps=0.5)
    assert chosen.card() == "method=trap reltol=1e-2 abstol=1e-12 vntol=1e-7 gmin=1e-13"
    assert chosen.step_ps == 0.5 and chosen.label() == "trap-reltol1e-2-abstol1e-12-step0.5ps-vntol1e-7-gmin1e-13"
    with pytest.raises(UsageError, match="given twice"):
        Options.from_settings([("gmin", "1e-13"), ("gmin", "1e-14")])
    with pytest.raises(UsageError, match="step_ps must be a positive number"):
        Options.from_settings([], step_ps=-0.1)


DECK = """* option read-back
.options {card}
V1 a 0 1
R1 a 0 1k
.end
"""


def test_ngspice_takes_the_default_card(tmp_path):
    with Session(DECK.format(card=DEFAULT_OPTIONS.card()), tmp_path) as session:
        held = options.read_back(session, DEFAULT_OPTIONS.settings())
    assert held["method"] == "trap" and held["reltol"] == "0.001" and held["vntol"] == "1e-06"


def test_ngspice_changes_a_value_and_the_read_back_fails(tmp_path):
    # ngspice-45 takes itl4=2.5 as 3 in silence, which the table refuses and the read-back names
    with Session(DECK.format(card="itl4=2.5"), tmp_path) as session:
        with pytest.raises(RunError, match=r"did not take option itl4=2.5: its option listing holds itl4 = 3"):
            options.read_back(session, {"itl4": "2.5"})


@pytest.mark.parametrize("card, message", [("method=gearx", "unsupported integration method"), ("method=gear maxord=9", "not allowed")])
def test_an_unsupported_value_fails_the_session(tmp_path, card, message):
    with pytest.raises(RunError, match=message):
        with Session(DECK.format(card=card), tmp_path) as session:
            options.read_back(session, {})


def past(form, end):
    """A value text just past one limit of a table entry: below the least (or at it, where it is refused), above the greatest."""
    if end == "least":
        if form.above_least:
            return f"{form.least:g}"
        return str(int(form.least) - 1) if form.kind == "integer" else f"{form.least - max(abs(form.least), 1) * 1e-6:.10g}"
    return str(int(form.greatest) + 1) if form.kind == "integer" else f"{form.greatest * (1 + 1e-6):.10g}"


LIMITS = [(name, end) for name, form in options.TABLE.items() if form.kind != "method"
          for end in ("least", "greatest") if getattr(form, end) is not None]


@pytest.mark.parametrize("name, end", LIMITS)
def test_every_limit_of_the_table_just_past_it(name, end):
    form = options.TABLE[name]
    with pytest.raises(UsageError, match=f"option {name} must be"):
        options.value(name, past(form, end))
    # and the limit itself, where it is allowed
    if not (end == "least" and form.above_least):
        limit = getattr(form, end)
        assert options.value(name, str(int(limit)) if form.kind == "integer" else f"{limit:g}")


def test_the_limits_cover_the_table():
    # every numeric option has a least value, and these have a greatest too
    assert {name for name, end in LIMITS if end == "greatest"} == {"maxord", "xmu", "reltol", "pivrel"}
    assert {name for name, end in LIMITS if end == "least"} == {name for name, form in options.TABLE.items() if form.kind != "method"}


class HeldDeck(Held):
    def __init__(self, folder, card, wanted):
        self.folder, self.kit = folder, kits.HD
        self.open_session(DECK.format(card=card), wanted)


def test_an_option_not_taken_fails_through_held_and_closes_its_session(tmp_path, monkeypatch):
    closed = []
    close = Session.close
    monkeypatch.setattr(Session, "close", lambda session: closed.append(session) or close(session))
    with pytest.raises(RunError, match=r"did not take option itl4=2.5"):
        HeldDeck(tmp_path, "itl4=2.5", {"itl4": "2.5"})
    assert len(closed) == 1 and closed[0].process.poll() is not None
    HeldDeck(tmp_path / "taken", DEFAULT_OPTIONS.card(), DEFAULT_OPTIONS.settings()).close()
