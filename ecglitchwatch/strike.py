"""Strike testbench: the deck, the strike runs and the glitch measured from their waveforms.

A Bench holds one cell at one corner in one ngspice session. Inputs are set by altering their
sources, a strike by altering the gain of a VCCS driven by the unit Eq. 1 shape, so the models
are loaded once per job. Widths and extremes are measured here from each run's wrdata file.
Each strike stops at a rung of a fixed ladder of lengths, the least that the waveform shows
long enough, and starts from what the state's nearest lower charge needed.
"""

import math
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from . import LOAD_FF, RECEIVER_LOAD_FF, RECEIVER_NET_FF, STRIKE_DELAY_PS, TAU_ALPHA_PS, TAU_BETA_PS, cells
from .errors import RunError, UsageError
from . import options as ngspice_options
from .session import Held

# strike lengths, td included
LADDER_PS = (150.0, 200.0, 300.0, 400.0, 550.0, 1050.0, 2050.0)
FIRST_RUNG_PS = 550.0
TAIL_PS = 20.0
STEPS_PER_RUNG = 100
DECAY_TAUS = 10
CHECK_DECAY_TAUS = 20
RAIL_TOLERANCE = 0.10
SOURCE_CHARGE_TOLERANCE = 0.005
SOURCE_PEAK_TOLERANCE_PS = 0.15
RAMP_PS = 100.0
RAMP_START_PS = 100.0
RAMP_STOP_PS = 1500.0


@dataclass(frozen=True)
class Options:
    """The ngspice options of the strike and timing decks, and the strike deck's transient step.

    others holds the (name, value text) pairs of options set by name, which the table in
    options.py has checked, and overrides vntol and any option of the same name.
    """

    method: str = "trap"
    reltol: float = 1e-3
    abstol: float = 1e-12
    step_ps: float = 0.1
    others: tuple = ()

    def __post_init__(self):
        if self.method not in ("trap", "gear"):
            raise UsageError(f"integration method must be trap or gear, not {self.method!r}")
        for name in ("reltol", "abstol", "step_ps"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise UsageError(f"{name} must be a positive number, not {value!r}")
        names = [name for name, _ in self.others]
        for name, text in self.others:
            if name in ("method", "reltol", "abstol") or names.count(name) > 1:
                raise UsageError(f"option {name} is set twice")
            ngspice_options.value(name, text)

    @classmethod
    def from_settings(cls, settings, step_ps=None):
        """Options from (name, value text) pairs such as options.parse gives, on top of the defaults."""
        fields, others, seen = {}, [], set()
        for name, text in settings:
            if name in seen:
                raise UsageError(f"option {name} is given twice")
            seen.add(name)
            text = ngspice_options.value(name, text)
            if name == "method":
                fields["method"] = text
            elif name in ("reltol", "abstol"):
                fields[name] = float(text)
            else:
                others.append((name, text))
        if step_ps is not None:
            fields["step_ps"] = step_ps
        return cls(**fields, others=tuple(others))

    def settings(self):
        """{name: value text} of every option on the card, in card order."""
        found = {"method": self.method, "reltol": tolerance(self.reltol), "abstol": tolerance(self.abstol), "vntol": "1e-6"}
        found.update(self.others)
        return found

    def card(self):
        return " ".join(f"{name}={text}" for name, text in self.settings().items())

    def label(self):
        return f"{self.method}-reltol{tolerance(self.reltol)}-abstol{tolerance(self.abstol)}-step{self.step_ps:g}ps" + \
            "".join(f"-{name}{text}" for name, text in self.others)


def tolerance(value):
    """A power of ten as 1e-3, anything else as %g."""
    exponent = round(math.log10(value))
    return f"1e{exponent}" if math.isclose(value, 10.0 ** exponent, rel_tol=1e-12) else f"{value:g}"


DEFAULT_OPTIONS = Options()


@dataclass
class Glitch:
    charge_fc: float
    width_ps: float
    extreme_v: float
    stop_ps: float
    flipped: tuple = ()
    # at the receiver's output, where the run has a receiver
    second_width_ps: float | None = None
    second_extreme_v: float | None = None


class NoReturn(RunError):
    pass


OPPOSITE = {"high": "low", "low": "high"}


def node(pin):
    return pin.lower()


def ipeak(charge_fc, tau_alpha_ps=TAU_ALPHA_PS, tau_beta_ps=TAU_BETA_PS):
    """Eq. 1: Q = Ipeak (tau_alpha - tau_beta), in amperes for a charge in fC."""
    return charge_fc * 1e-15 / ((tau_alpha_ps - tau_beta_ps) * 1e-12)


def peak_ps(tau_alpha_ps, tau_beta_ps):
    """When Eq. 1's current peaks after td: tau_alpha tau_beta ln(tau_alpha / tau_beta) / (tau_alpha - tau_beta)."""
    return tau_alpha_ps * tau_beta_ps * math.log(tau_alpha_ps / tau_beta_ps) / (tau_alpha_ps - tau_beta_ps)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UsageError(f"{name} must be a number, not {value!r}")


@dataclass(frozen=True)
class Fanout:
    """Real gates as the load of every struck output: count copies of cell from netlist.

    Input pin of each copy is on the struck net and every other input is tied to the rail of its
    level in tied, a (pin, 0 or 1) pair each. The copies share the struck cell's supplies, and
    each of their outputs carries load_ff to ground.
    """

    cell: str
    netlist: str
    count: int
    pin: str = "A"
    tied: tuple = ()
    load_ff: float = 1.0

    def __post_init__(self):
        if isinstance(self.count, bool) or not isinstance(self.count, int) or self.count < 1:
            raise UsageError(f"a fan-out must be a whole number of at least 1, not {self.count!r}")
        _number("the fan-out's output load", self.load_ff)
        if self.load_ff < 0:
            raise UsageError(f"the fan-out's output load must not be negative, not {self.load_ff:g} fF")
        pins = [pin for pin, _ in self.tied]
        if self.pin in pins or len(set(pins)) != len(pins) or any(level not in (0, 1) or isinstance(level, bool) for _, level in self.tied):
            raise UsageError(f"the fan-out's tied inputs {self.tied!r} must name each other input once, at 0 or 1")

    def describe(self):
        ties = ", ".join(f"{pin} tied {'high' if level else 'low'}" for pin, level in self.tied)
        return (f"{self.count} x {self.cell}, {self.pin} on the struck net{', ' + ties if ties else ''}, "
                f"{self.load_ff:g} fF on each output")


@dataclass(frozen=True)
class Receiver:
    """The gate behind every struck output: cell from netlist, its input pin on the struck net and load_ff on its output.

    It is the strike setup's fan-out of one gate, on the struck cell's supplies, and its output is
    measured in every strike as the second stage.
    """

    cell: str
    netlist: str
    load_ff: float = RECEIVER_LOAD_FF
    pin: str = "A"

    def __post_init__(self):
        _number("the receiver's output load", self.load_ff)
        if self.load_ff < 0:
            raise UsageError(f"the receiver's output load must not be negative, not {self.load_ff:g} fF")

    def fanout(self):
        return Fanout(self.cell, self.netlist, 1, self.pin, (), self.load_ff)

    def describe(self, net_ff):
        return f"{self.cell} through {net_ff:g} fF, {self.pin} on the struck net, {self.load_ff:g} fF on its output"


@dataclass(frozen=True)
class Setup:
    """The strike bench's own values: the output load in fF, the two time constants of Eq. 1 in ps and any gates as load.

    They pass as one value through the bench, its deck, the charge conversion, the node model and
    the run's conditions, so that a study can set them and every run records them. fanout, where
    given, adds real gates beside the load capacitor. receiver, where given, puts one gate behind
    every output, and load_ff is then the net capacitance between them.
    """

    load_ff: float = LOAD_FF
    tau_alpha_ps: float = TAU_ALPHA_PS
    tau_beta_ps: float = TAU_BETA_PS
    fanout: Fanout | None = None
    receiver: Receiver | None = None

    def __post_init__(self):
        for name in ("load_ff", "tau_alpha_ps", "tau_beta_ps"):
            _number(name, getattr(self, name))
        if self.load_ff < 0:
            raise UsageError(f"the output load must not be negative, not {self.load_ff:g} fF")
        if self.fanout is not None and not isinstance(self.fanout, Fanout):
            raise UsageError(f"a fan-out must be a Fanout, not {self.fanout!r}")
        if self.receiver is not None and not isinstance(self.receiver, Receiver):
            raise UsageError(f"a receiver must be a Receiver, not {self.receiver!r}")
        if self.receiver is not None and self.fanout is not None:
            raise UsageError("a strike setup takes a fan-out or a receiver, not both")
        if not self.tau_alpha_ps > 0:
            raise UsageError(f"tau_alpha must be above 0, not {self.tau_alpha_ps:g} ps")
        if not 0 < self.tau_beta_ps < self.tau_alpha_ps:
            raise UsageError(f"tau_beta must lie above 0 and below tau_alpha ({self.tau_alpha_ps:g} ps), not {self.tau_beta_ps:g} ps")

    def ipeak(self, charge_fc):
        return ipeak(charge_fc, self.tau_alpha_ps, self.tau_beta_ps)

    def peak_ps(self):
        return peak_ps(self.tau_alpha_ps, self.tau_beta_ps)


DEFAULT_SETUP = Setup()


def receiver_setup(cell, netlist, net_ff=RECEIVER_NET_FF, load_ff=RECEIVER_LOAD_FF):
    """The strike setup with cell behind every output through net_ff, in place of the load capacitor."""
    return Setup(load_ff=net_ff, receiver=Receiver(cell, str(netlist), load_ff))


def receiver_node(pin, receiver_cell):
    """The net of the receiver's output behind output pin."""
    return f"receiver_{node(pin)}_1_{node(receiver_cell.outputs[0])}"


def fanout_lines(cell, load, kit, fanout, prefix="fanout"):
    """The gates that load each output of cell: the instances of load, a Cell, and the capacitors on their outputs."""
    if fanout.pin not in load.inputs:
        raise UsageError(f"{load.name} has no input {fanout.pin} to put on the struck net (inputs: {', '.join(load.inputs)})")
    tied = dict(fanout.tied)
    if set(tied) != set(load.inputs) - {fanout.pin}:
        raise UsageError(f"the fan-out of {load.name} must tie each input but {fanout.pin} ({', '.join(sorted(set(load.inputs) - {fanout.pin})) or 'none'}), "
                         f"not {', '.join(sorted(tied)) or 'none'}")
    rails = {1: node(kit.rail("high")), 0: node(kit.rail("low"))}
    lines = []
    for pin in cell.outputs:
        net = node(pin)
        for copy in range(1, fanout.count + 1):
            name = f"{prefix}_{net}_{copy}"
            ports = []
            for port in load.ports:
                if port == fanout.pin:
                    ports.append(net)
                elif port in tied:
                    ports.append(rails[tied[port]])
                elif port in load.outputs:
                    ports.append(f"{name}_{node(port)}")
                else:
                    ports.append(node(port))
            lines.append(f"X{name} {' '.join(ports)} {load.name}")
            lines += [f"C{name}_{node(port)} {name}_{node(port)} 0 {fanout.load_ff:g}f" for port in load.outputs]
    return lines


def build_deck(cell, corner, header, netlist, kit, setup=DEFAULT_SETUP, options=DEFAULT_OPTIONS, load=None):
    """The strike deck of cell; load is the Cell of setup's fan-out or receiver, where it has one."""
    text = resources.files(__package__).joinpath("decks/strike.sp").read_text()
    gates = setup.fanout or (setup.receiver.fanout() if setup.receiver is not None else None)
    if (gates is None) != (load is None):
        raise UsageError("a fan-out or a receiver needs the Cell of its gates, and only they take one")
    supplies = []
    for pin in cell.supplies:
        level = "{vdd}" if kit.supplies[pin] == "vdd" else "0"
        supplies.append(f"Vsupply_{pin} {node(pin)} 0 {level}")
    inputs = [f"Vin_{pin} {node(pin)} 0 DC 0 PWL(0 0 1n 0 2n 0 3n 0)" for pin in cell.inputs]
    outputs, saves = [], []
    high, low = node(kit.strike_return("high")), node(kit.strike_return("low"))
    for pin in cell.outputs:
        net = node(pin)
        outputs += [
            f"Cload_{pin} {net} 0 {setup.load_ff:g}f",
            f"Ghigh_{pin} {net} {high} shape 0 0",
            f"Glow_{pin} {low} {net} shape 0 0",
            f"Rforce_{pin} {net} force_{net} 1e12",
            f"Vforce_{pin} force_{net} 0 0",
            f"Iprobe_{pin} 0 {net} DC 0 AC 0",
        ]
        saves += [f"v({net})", f"@ghigh_{net}[i]", f"@glow_{net}[i]", f"i(vforce_{net})"]
    saves += [f"v({node(pin)})" for pin in cell.inputs] + [f"i(vin_{node(pin)})" for pin in cell.inputs]
    fanout, netlists = [], [f".include {netlist}"]
    if setup.receiver is not None:
        check_receiver(load, setup.receiver)
        fanout = ["* the receiver behind each output"] + fanout_lines(cell, load, kit, gates, "receiver")
        saves += [f"v({receiver_node(pin, load)})" for pin in cell.outputs]
    elif setup.fanout is not None:
        fanout = ["* gates on the outputs"] + fanout_lines(cell, load, kit, setup.fanout)
    if gates is not None and Path(gates.netlist).resolve() != Path(netlist).resolve():
        netlists.append(f".include {Path(gates.netlist).resolve()}")
    return Template(text).substitute(
        cell=cell.name, corner=corner.name, header=header, netlists="\n".join(netlists), options=options.card(),
        supplies="\n".join(supplies), inputs="\n".join(inputs), outputs="\n".join(outputs + fanout),
        ports=" ".join(node(port) for port in cell.ports),
        td=f"{STRIKE_DELAY_PS:g}", tau_alpha=f"{setup.tau_alpha_ps:g}", tau_beta=f"{setup.tau_beta_ps:g}",
        saves=" ".join(saves),
    )


def measure(times, volts, vdd, level):
    """Width at Vdd/2 and the extreme voltage of one glitch.

    No crossing is a width of zero, which the extreme shows. One crossing raises NoReturn,
    and more than two crossings, or an output that starts past Vdd/2, is an error.
    """
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    if times.size < 3 or times.shape != volts.shape or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(times)) \
            or np.any(np.diff(times) <= 0):
        raise RunError("garbled waveform")
    half = vdd / 2
    distance = volts - half if level == "high" else half - volts
    extreme = float(volts.min() if level == "high" else volts.max())
    reached = distance <= 0
    if reached[0]:
        raise RunError(f"the output starts at {volts[0]:.4g} V, past Vdd/2 on the wrong side of its {level} level")
    changes = np.flatnonzero(reached[1:] != reached[:-1]) + 1
    if changes.size == 0:
        return 0.0, extreme
    if changes.size == 1:
        raise NoReturn(f"the output crossed Vdd/2 at {times[changes[0]] * 1e12:.2f} ps and did not return")
    if changes.size > 2:
        raise RunError(f"the output crossed Vdd/2 {changes.size} times")
    crossings = []
    for index in changes:
        before, after = distance[index - 1], distance[index]
        crossings.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return float((crossings[1] - crossings[0]) * 1e12), extreme


def too_short(times, waves, levels, vdd, stop_ps, decayed_ps, names=None, last=False):
    """Why a window that ends at stop_ps is too short for these outputs, or None where it is long enough.

    waves[0] is the struck output. The window is long enough when the source has decayed, every
    output that crossed Vdd/2 has crossed back, no crossing lies in the last step and the struck
    output's extreme is not on the last point, and over the last 20 ps every output, step by
    step, stays within 10% of its held rail or moves towards it. More than two crossings is an
    error, as in measure. last marks the ladder's last rung, which no longer run follows, so its
    last point is judged like any other.
    """
    if stop_ps < decayed_ps:
        return f"the strike source decays only at {decayed_ps:g} ps"
    times = np.asarray(times, float)
    names = names or [f"output {index + 1}" for index in range(len(waves))]
    for index, (name, volts, level) in enumerate(zip(names, waves, levels)):
        volts = np.asarray(volts, float)
        try:
            measure(times, volts, vdd, level)
        except NoReturn as error:
            return f"{name}: {error}"

        # ngspice places the last point on the stop itself, the one point that a longer rung does
        # not share, so a figure taken from it asks for the next rung
        beyond = volts <= vdd / 2 if level == "high" else volts >= vdd / 2
        if not last and beyond[-1] != beyond[-2]:
            return f"{name} crosses Vdd/2 in the last step"
        if not last and index == 0 and (volts[-1] < volts[:-1].min() if level == "high" else volts[-1] > volts[:-1].max()):
            return f"{name} has its extreme at the stop"

        tail = times >= (stop_ps - TAIL_PS) * 1e-12
        distance = np.abs(volts[tail] - (vdd if level == "high" else 0.0))
        near = distance <= RAIL_TOLERANCE * vdd
        away = np.flatnonzero((np.diff(distance) >= 0) & ~(near[:-1] & near[1:]))
        if away.size:
            at = times[tail][away[0] + 1] * 1e12
            return f"{name} does not move towards its {level} rail at {at:.2f} ps, {distance[away[0] + 1]:.4g} V from it"
    return None


def least_rung(times, waves, levels, vdd, rungs, decayed_ps):
    """The least rung at whose end the waveform, cut there, would have been long enough.

    A run that stops earlier computes the same time points up to its stop, so the cut waveform
    is what that rung would have given.
    """
    times = np.asarray(times, float)
    for rung in rungs:
        kept = times <= rung * 1e-12 * (1 + 1e-12)
        cut = [np.asarray(volts)[kept] for volts in waves]
        if kept.sum() >= 3 and too_short(times[kept], cut, levels, vdd, rung, decayed_ps, last=rung == rungs[-1]) is None:
            return rung
    raise RunError(f"no rung up to {rungs[-1]:g} ps holds the waveform")


def start_rung(needed, charge_fc, first_ps=FIRST_RUNG_PS):
    """The rung a strike of charge_fc starts on, from {charge: least rung long enough} of its state's earlier strikes.

    It is the rung of the nearest charge at or below charge_fc (first_ps where there is none),
    and never above the rung of a higher charge.
    """
    lower = [charge for charge in needed if charge <= charge_fc]
    start = needed[max(lower)] if lower else first_ps
    return min([start] + [rung for charge, rung in needed.items() if charge > charge_fc])


def read_wrdata(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"unreadable waveform {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise RunError(f"waveform {path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def check_receiver(load, receiver):
    """A receiver is a gate of one input, its pin, and one output."""
    if load.inputs != (receiver.pin,) or len(load.outputs) != 1:
        raise UsageError(f"receiver {load.name} must have the one input {receiver.pin} and one output, "
                         f"not inputs {', '.join(load.inputs) or 'none'} and outputs {', '.join(load.outputs) or 'none'}")


def fanout_cell(kit, setup):
    """The Cell of setup's fan-out gates or receiver from their netlist, or None without either."""
    gates = setup.fanout or setup.receiver
    if gates is None:
        return None
    path = Path(gates.netlist)
    if not path.is_file():
        whose = "receiver" if setup.receiver is not None else "fan-out's"
        raise UsageError(f"missing netlist {path} of the {whose} {gates.cell} (run: signoff extract {kit.configuration} {gates.cell})")
    return cells.load(kit, gates.cell, path)


class Bench(Held):
    """One cell at one corner, in one ngspice session."""

    def __init__(self, cell, corner, kit, folder, header, netlist, setup=DEFAULT_SETUP, options=DEFAULT_OPTIONS):
        self.cell, self.corner, self.kit = cell, corner, kit
        self.setup, self.options = setup, options
        self.decayed_ps = STRIKE_DELAY_PS + DECAY_TAUS * setup.tau_alpha_ps
        # A rung of 100 steps or more computes the same time points as a longer one, up to its stop.
        # Below that, ngspice's first step and step cap would follow the stop, not the step.
        shortest = max(self.decayed_ps, STEPS_PER_RUNG * options.step_ps)
        self.rungs = tuple(rung for rung in LADDER_PS if rung >= shortest)
        if not self.rungs:
            raise UsageError(f"a strike needs {shortest:g} ps (tau_alpha {setup.tau_alpha_ps:g} ps, step {options.step_ps:g} ps), "
                             f"past the last rung of {LADDER_PS[-1]:g} ps")
        self.first_rung = max(FIRST_RUNG_PS, self.rungs[0])
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header_file = self.folder / "header.spice"
        header_file.write_text(header)
        gates = fanout_cell(kit, setup)
        self.receiver = gates if setup.receiver is not None else None
        deck = build_deck(cell, corner, header_file.resolve(), Path(netlist).resolve(), kit, setup, options, gates)
        self.open_session(deck, options.settings())
        self.vdd = corner.vdd
        self.state = None
        self.levels = {}
        self.strikes = 0
        self.repeated = 0
        self.reruns = 0
        self.strike_seconds = 0.0
        self.needed = {}
        self.check_source()

    def _input_lines(self, state, ramp=None):
        lines = []
        for pin in self.cell.inputs:
            volts = self.vdd * state[pin]
            source = f"vin_{node(pin)}"
            if ramp and ramp[0] == pin:
                start, end = (0.0, self.vdd) if ramp[1] == "rise" else (self.vdd, 0.0)
                points = [0, start, RAMP_START_PS, start, RAMP_START_PS + RAMP_PS, end, RAMP_STOP_PS, end]
                lines.append(f"alter @{source}[pwl] = [ " + " ".join(f"{value:g}p" if index % 2 == 0 else f"{value:g}"
                                                                for index, value in enumerate(points)) + " ]")
                volts = start
            else:
                lines.append(f"alter @{source}[pwl] = [ 0 {volts:g} 1n {volts:g} 2n {volts:g} 3n {volts:g} ]")
            lines.append(f"alter {source} dc = {volts:g}")
        return lines

    def set_state(self, state):
        if state != self.state:
            self.session.command(self._input_lines(state), kind="state")
            self.state = dict(state)

    def operating_point(self, state):
        """Output voltages in a static state; an output short of 10% of a rail is an error.

        With a receiver, each receiver's output must sit at the rail opposite its output's.
        """
        self.set_state(state)
        vectors = {pin: f"v({node(pin)})" for pin in self.cell.outputs}
        if self.receiver is not None:
            vectors.update({("receiver", pin): f"v({receiver_node(pin, self.receiver)})" for pin in self.cell.outputs})
        output = self.session.command(["op", f"print {' '.join(vectors.values())}"], kind="op")
        levels = {}
        for pin in self.cell.outputs:
            levels[pin] = self._level(_printed(output, vectors[pin]), f"output {pin}", state)
        if self.receiver is not None:
            for pin in self.cell.outputs:
                found = self._level(_printed(output, vectors[("receiver", pin)]), f"the receiver's output behind {pin}", state)
                if found[0] == levels[pin][0]:
                    raise RunError(f"{self.cell.name} at {self.corner.name}: the receiver's output behind {pin} is {found[0]} "
                                   f"at {found[1]:.4g} V in state {state}, where {pin} is {levels[pin][0]} too")
        return levels

    def _level(self, volts, what, state):
        if volts >= (1 - RAIL_TOLERANCE) * self.vdd:
            return ("high", volts)
        if volts <= RAIL_TOLERANCE * self.vdd:
            return ("low", volts)
        raise RunError(f"{self.cell.name} at {self.corner.name}: {what} settles at {volts:.4g} V in state {state}, not within 10% of a rail")

    def node_voltages(self, state, nets):
        """Operating-point voltage of each net of the cell in state, its ports and its inner nets alike, by netlist name.

        The deck saves only what the strikes use, so the inner nets are added to the saved
        vectors first, and every later run of the session saves them too.
        """
        self.set_state(state)
        vectors = {net: f"v({node(net)})" if net in self.cell.ports else f"v(xdut.{net.lower()})" for net in nets}
        names = " ".join(vectors.values())
        lines = self.session.command([f"save {names}", "op", f"print {names}"], kind="op")
        return {net: _printed(lines, vector) for net, vector in vectors.items()}

    def held_levels(self, state):
        """Levels of every output in state, from one operating point per state."""
        key = tuple(sorted(state.items()))
        if key not in self.levels:
            self.levels[key] = {pin: level for pin, (level, _) in self.operating_point(state).items()}
        return self.levels[key]

    def strike(self, state, output, level, charge_fc):
        """One strike of charge_fc on output, held at level, on the least rung of the ladder that is long enough.

        It starts on the rung that start_rung gives and takes the next rung while the window is
        too short. Past the last rung it raises NoReturn. Every other output is measured in the
        same run, and those that crossed Vdd/2 are returned in the glitch's flipped.
        """
        if not charge_fc > 0 or not math.isfinite(charge_fc):
            raise RunError(f"strike charge must be positive, not {charge_fc}")
        others = [pin for pin in self.cell.outputs if pin != output]
        levels = self.held_levels(state) if others else {}
        self.set_state(state)
        needed = self.needed.setdefault((tuple(sorted(state.items())), output), {})
        start = start_rung(needed, charge_fc, self.first_rung)
        wanted = [level] + [levels[pin] for pin in others]
        names = [output] + others
        nets = [node(pin) for pin in names]
        if self.receiver is not None:
            # every receiver output is one more output of the run, held at the level opposite its driver's
            wanted += [OPPOSITE[found] for found in wanted]
            nets += [receiver_node(pin, self.receiver) for pin in names]
            names += [f"the receiver's output behind {pin}" for pin in names]
        source = f"g{level}_{node(output)}"
        self.session.command([f"alter {source} gain = {self.setup.ipeak(charge_fc):.10e}"], kind="state")
        vectors = " ".join(f"v({net})" for net in nets)
        self.strikes += 1
        try:
            for climbed, stop in enumerate(self.rungs[self.rungs.index(start):]):
                if climbed == 1:
                    self.repeated += 1
                if climbed:
                    self.reruns += 1
                path = self.folder / f"strike{self.strikes + self.reruns}.txt"
                before = sum(self.session.seconds.values())
                self.session.command([f"tran {self.options.step_ps:g}p {stop:g}p", f"wrdata {path.name} {vectors}", "destroy all"], kind="strike")
                self.strike_seconds += sum(self.session.seconds.values()) - before
                times, waves = read_wrdata(path, len(wanted))
                if times[-1] < stop * 1e-12 * (1 - 1e-9):
                    raise RunError(f"the waveform {path} ends at {times[-1] * 1e12:.4g} ps, short of its stop at {stop:g} ps")
                reason = too_short(times, waves, wanted, self.vdd, stop, self.decayed_ps, names, stop == self.rungs[-1])
                if reason is None:
                    break
                if stop == self.rungs[-1]:
                    raise NoReturn(f"the window is too short at the last rung of {stop:g} ps: {reason}")
                path.unlink()
            width, extreme = measure(times, waves[0], self.vdd, level)
            flipped = tuple(pin for pin, volts in zip(others, waves[1:]) if measure(times, volts, self.vdd, levels[pin])[0] > 0)
            second = (None, None)
            if self.receiver is not None:
                second = measure(times, waves[len(others) + 1], self.vdd, OPPOSITE[level])
            needed[charge_fc] = least_rung(times, waves, wanted, self.vdd, self.rungs, self.decayed_ps)
            path.unlink()
            return Glitch(charge_fc, width, extreme, stop, flipped, *second)
        finally:
            self.session.command([f"alter {source} gain = 0"], kind="state")

    def check_source(self, charge_fc=1.0):
        """Every strike source must deliver +Q with its peak where Eq. 1 puts it after td; a wrong sign, charge or shape stops the session."""
        state = self.cell.states()[0]
        self.set_state(state)
        for output in self.cell.outputs:
            for level in ("high", "low"):
                self._check_one_source(output, level, charge_fc)

    def _check_one_source(self, output, level, charge_fc):
        source = f"g{level}_{node(output)}"
        path = self.folder / f"source_{node(output)}_{level}.txt"
        self.session.command([f"alter {source} gain = {self.setup.ipeak(charge_fc):.10e}", f"tran {self.options.step_ps:g}p {STRIKE_DELAY_PS + CHECK_DECAY_TAUS * self.setup.tau_alpha_ps:g}p",
                              f"wrdata {path.name} @{source}[i]", "destroy all", f"alter {source} gain = 0"], kind="check")
        times, (current,) = read_wrdata(path, 1)
        charge = float(np.sum((current[1:] + current[:-1]) * np.diff(times)) / 2) * 1e15
        peak = float(times[np.argmax(current)] * 1e12 - STRIKE_DELAY_PS)
        problems = source_problems(charge, peak, charge_fc, self.setup)
        if problems:
            raise RunError(f"strike source {source} is wrong: " + " and ".join(problems) + f" (deck {self.session.deck})")
        path.unlink()

    def far_rail_sweep(self, state, output, level, span_v, step_v=0.01):
        """DC sweep of the forced output past the far rail: (overdrive in V, extra current in A) from the rail on."""
        self.set_state(state)
        rail = 0.0 if level == "high" else self.vdd
        end = rail - span_v if level == "high" else rail + span_v
        step = -step_v if level == "high" else step_v
        path = self.folder / f"sweep_{node(output)}.txt"
        net = node(output)
        self.session.command([f"alter rforce_{net} = 1e-3", f"dc vforce_{net} {rail:g} {end:g} {step:g}",
                              f"wrdata {path.name} i(vforce_{net})", "destroy all", f"alter rforce_{net} = 1e12"], kind="sweep")
        data = np.loadtxt(path, ndmin=2)
        path.unlink()
        volts, current = data[:, 0], data[:, 1]
        # the sweep source sinks what the cell pushes into the node, so the sign follows the level
        extra = (current - current[0]) if level == "high" else -(current - current[0])
        return np.abs(volts - rail), extra

    def forced_current(self, state, output, volts):
        """Current the cell pushes into output with the output forced to volts (negative where it draws current out)."""
        self.set_state(state)
        net = node(output)
        lines = self.session.command([f"alter rforce_{net} = 1e-3", f"alter vforce_{net} dc = {volts:.10g}", "op",
                                      f"print i(vforce_{net})", "destroy all", f"alter vforce_{net} dc = 0",
                                      f"alter rforce_{net} = 1e12"], kind="op")
        return _printed(lines, f"i(vforce_{net})")

    def output_admittance(self, state, output, frequency_hz):
        """Small-signal admittance of the output node at the operating point of state, its load included."""
        self.set_state(state)
        net = node(output)
        lines = self.session.command([f"alter @iprobe_{net}[acmag] = 1", f"ac lin 1 {frequency_hz:g} {frequency_hz:g}",
                                      f"print real(1/v({net})) imag(1/v({net}))", "destroy all",
                                      f"alter @iprobe_{net}[acmag] = 0"], kind="ac")
        return complex(_printed(lines, f"real(1/v({net}))"), _printed(lines, f"imag(1/v({net}))"))

    def pin_charge(self, state, pin, edge):
        """Charge drawn from the input source over a full swing of pin, the others held at state."""
        lines = self._input_lines(state, ramp=(pin, edge))
        path = self.folder / f"pin_{node(pin)}_{edge}.txt"
        self.state = None
        self.session.command(lines + [f"tran 1p {RAMP_STOP_PS:g}p", f"wrdata {path.name} i(vin_{node(pin)})", "destroy all"], kind="pin")
        times, (current,) = read_wrdata(path, 1)
        path.unlink()
        return float(np.sum((current[1:] + current[:-1]) * np.diff(times)) / 2)


def source_problems(charge_fc, peak_ps_found, asked_fc, setup):
    """What is wrong with a strike source that delivered charge_fc with its current peaking peak_ps_found after td.

    The charge must be the one asked within 0.5%, and the peak where Eq. 1 puts it for the
    setup's taus within 0.15 ps.
    """
    problems = []
    if abs(charge_fc - asked_fc) > SOURCE_CHARGE_TOLERANCE * asked_fc:
        problems.append(f"it delivers {charge_fc:.4g} fC where {asked_fc:g} fC was asked")
    expected = setup.peak_ps()
    if abs(peak_ps_found - expected) > SOURCE_PEAK_TOLERANCE_PS:
        problems.append(f"its current peaks {peak_ps_found:.3g} ps after td, not {expected:.3g} ps "
                        f"(tau_alpha {setup.tau_alpha_ps:g} ps, tau_beta {setup.tau_beta_ps:g} ps)")
    return problems


def _printed(output, name):
    for line in output:
        words = line.split("=")
        if len(words) == 2 and words[0].strip().lower() == name:
            return float(words[1].split()[0])
    raise RunError(f"ngspice printed no value for {name}")
