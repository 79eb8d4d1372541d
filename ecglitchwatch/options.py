"""Our table of the ngspice options a user may set, and the read-back of the values ngspice holds.

ngspice-45 takes an unknown option name in silence and falls back to a default on some bad
values (method=gearx runs trapezoidal), so every name and value is checked against this table
before a session starts. After the first operating point of a session, ngspice's own `option`
listing is read, and a value that ngspice does not hold fails the run with its name. Only options
that the listing shows are in the table.
"""

import math
import re
from dataclasses import dataclass

from .errors import RunError, UsageError

REAL = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")
# the listing prints six significant digits
READ_TOLERANCE = 1e-5


@dataclass(frozen=True)
class Form:
    kind: str  # real, integer or method
    least: float = None
    greatest: float = None
    above_least: bool = False  # the least value itself is refused
    label: str = None  # the listing's name where it is not the option's

    def text(self):
        if self.kind == "method":
            return "trap or gear"
        low = "" if self.least is None else f"{'above' if self.above_least else 'at least'} {self.least:g}"
        high = "" if self.greatest is None else f"at most {self.greatest:g}"
        return f"{'an integer' if self.kind == 'integer' else 'a number'}" + (" " if low or high else "") + " and ".join(filter(None, [low, high]))


TABLE = {
    "method": Form("method", label="Integration Method"),
    "maxord": Form("integer", 1, 6, label="MaxOrder"),
    "xmu": Form("real", 0, 0.5, above_least=True),
    "abstol": Form("real", 0, above_least=True),
    "chgtol": Form("real", 0, above_least=True),
    "vntol": Form("real", 0, above_least=True),
    "pivtol": Form("real", 0, above_least=True),
    "reltol": Form("real", 0, 1, above_least=True),
    "pivrel": Form("real", 0, 1, above_least=True),
    "itl1": Form("integer", 1),
    "itl2": Form("integer", 1),
    "itl4": Form("integer", 1),
    "gminsteps": Form("integer", 0),
    "srcsteps": Form("integer", 0),
    "trtol": Form("real", 0, above_least=True),
    "gmin": Form("real", 0, above_least=True),
    "gshunt": Form("real", 0),
    "cshunt": Form("real", 0),
}
# set by something other than --option
REFUSED = {
    "temp": "the corner sets the temperature",
    "tnom": "the model cards set tnom",
}
METHODS = {"trap": "TRAPEZOIDAL", "gear": "GEAR"}


def value(name, text):
    """The value text of one option, checked against the table; returns it as ngspice will read it."""
    if name in REFUSED:
        raise UsageError(f"option {name} can't be set here: {REFUSED[name]}")
    if name not in TABLE:
        raise UsageError(f"unknown ngspice option {name!r} (known: {', '.join(sorted(TABLE))})")
    form = TABLE[name]
    text = text.strip()
    if form.kind == "method":
        if text not in METHODS:
            raise UsageError(f"option method must be trap or gear, not {text!r}")
        return text
    pattern = INTEGER if form.kind == "integer" else REAL
    if not pattern.fullmatch(text):
        raise UsageError(f"option {name} must be {form.text()}, written as a plain number, not {text!r}")
    number = float(text)
    if not math.isfinite(number) or (form.least is not None and (number < form.least or (form.above_least and number == form.least))) \
            or (form.greatest is not None and number > form.greatest):
        raise UsageError(f"option {name} must be {form.text()}, not {text}")
    return text


def parse(setting):
    """NAME=VALUE from the command line as (name, value text)."""
    name, equals, text = setting.partition("=")
    name = name.strip().lower()
    if not equals or not name or not text.strip():
        raise UsageError(f"an option is written NAME=VALUE, not {setting!r}")
    return name, value(name, text)


LISTING = re.compile(r"^\s*([A-Za-z][A-Za-z0-9 ]*?)\s*(\([^)]*\))?\s*=\s*(\S+)\s*$")


def listing(lines):
    """{option: value text} of every table option in ngspice's `option` listing; one missing or given twice fails."""
    labels = {(form.label or name).lower(): name for name, form in TABLE.items()}
    found = {}
    for line in lines:
        matched = LISTING.match(line)
        if not matched or matched[1].lower() not in labels:
            continue
        name = labels[matched[1].lower()]
        if name in found:
            raise RunError(f"ngspice's option listing gives {name} twice")
        found[name] = matched[3]
    missing = sorted(set(TABLE) - set(found))
    if missing:
        raise RunError(f"ngspice's option listing has no {', '.join(missing)}")
    return found


def held(name, read):
    """A value of the listing as the card writes it: trap or gear for the method, %g for a number."""
    if name == "method":
        for method, shown in METHODS.items():
            if read.upper() == shown:
                return method
        raise RunError(f"ngspice lists an integration method {read!r}, which is neither trap nor gear")
    try:
        number = float(read)
    except ValueError:
        raise RunError(f"ngspice lists option {name} as {read!r}, which is not a number") from None
    return f"{number:g}"


def check_taken(wanted, lines):
    """Every option of wanted, {name: value text}, must be what the listing holds; returns every table option as held."""
    found = {name: held(name, read) for name, read in listing(lines).items()}
    for name, text in wanted.items():
        if name == "method":
            taken = found[name] == text
        else:
            taken = math.isclose(float(found[name]), float(text), rel_tol=READ_TOLERANCE)
        if not taken:
            raise RunError(f"ngspice did not take option {name}={text}: its option listing holds {name} = {found[name]}")
    return found


def read_back(session, wanted):
    """Run an operating point and read ngspice's option listing in session; see check_taken."""
    return check_taken(wanted, session.command(["op", "option"], kind="op"))
