"""A chain of cells at one corner, timed in ngspice from its input net to its output net.

This is the transistor-level side of the timed paths check: the extracted netlist of every
cell, one lumped capacitor to ground per net and one ramped input, in one ngspice session.
Inputs tied to 0 or 1 sit on the supply nodes. Times are in ps and capacitances in fF.
"""

import math
import re
import time
from importlib import resources
from pathlib import Path
from string import Template

from . import cells, kits
from .errors import RunError, UsageError
from .session import Held
from .strike import DEFAULT_OPTIONS, node, read_wrdata
from .timing import EDGES, FIRST_SETTLE_PS, SETTLE, SLEW_HIGH, SLEW_LOW, START_PS, STEPS_PER_EDGE, Edge, measure, settled

NAME = re.compile(r"[A-Za-z_]\w*")
GROUND_NAMES = ("0", "gnd")  # ngspice takes gnd for its ground node


class Chain:
    """The checked instances, nets and capacitors of a chain, with each cell loaded from its netlist."""

    def __init__(self, kit, netlists, instances, capacitors, input_net, output_net):
        self.kit = kit
        self.cells, self.netlists = self._load(kit, netlists)
        self.instances, self.nets = self._wire(instances)
        self.capacitors = self._capacitors(capacitors)
        self.input_net, self.output_net = input_net, output_net
        self._check_ends()

    @staticmethod
    def _load(kit, netlists):
        if not isinstance(netlists, dict) or not netlists:
            raise UsageError("a chain needs its netlists as {cell name: path}")
        found, paths = {}, {}
        for name, path in netlists.items():
            kit.check_cell(name)
            path = Path(path)
            if not path.is_file():
                raise UsageError(f"missing netlist {path} of {name}")
            found[name] = cells.load(kit, name, path)
            paths[name] = path.resolve()
        return found, paths

    def _wire(self, instances):
        """[(instance, cell, nodes in subckt order)] and {net: {"drivers": [...], "readers": [...]}}, every connection checked."""
        if not isinstance(instances, (list, tuple)) or not instances:
            raise UsageError("a chain needs a list of instances")
        supplies = {node(pin) for pin in self.kit.supplies}
        ties = {0: node(self.kit.rail("low")), 1: node(self.kit.rail("high"))}
        wired, nets, names, spelled = [], {}, set(), {}
        for entry in instances:
            if not (isinstance(entry, (list, tuple)) and len(entry) == 3 and isinstance(entry[2], dict)):
                raise UsageError(f"an instance is (name, cell, {{port: net}}), not {entry!r}")
            name, cell_name, connections = entry
            if not (isinstance(name, str) and NAME.fullmatch(name)) or name.lower() in names:
                raise UsageError(f"instance name {name!r} is not a word, or is used twice")
            names.add(name.lower())
            where = f"instance {name} ({cell_name})"
            if cell_name not in self.cells:
                raise UsageError(f"{where}: no netlist of {cell_name} is given (given: {', '.join(self.cells)})")
            cell = self.cells[cell_name]
            signals = (*cell.inputs, *cell.outputs)
            for port in connections:
                if port in cell.supplies:
                    raise UsageError(f"{where}: {port} is a supply, which the bench connects itself")
                if port not in signals:
                    raise UsageError(f"{where}: unknown port {port!r} (ports: {', '.join(signals)})")
            missing = [port for port in signals if port not in connections]
            if missing:
                raise UsageError(f"{where}: ports {', '.join(missing)} are not connected")
            nodes = []
            for port in cell.ports:
                if port in cell.supplies:
                    nodes.append(node(port))
                    continue
                net = connections[port]
                if type(net) is int and net in ties:
                    if port not in cell.inputs:
                        raise UsageError(f"{where}: output {port} cannot be tied to {net}")
                    nodes.append(ties[net])
                    continue
                if not (isinstance(net, str) and NAME.fullmatch(net)):
                    raise UsageError(f"{where}: port {port} is given {net!r}, not a net name or the tie 0 or 1")
                if node(net) in supplies or node(net) in GROUND_NAMES:
                    raise UsageError(f"{where}: net {net} would join the supply or ground node {node(net)}")
                if spelled.setdefault(node(net), net) != net:
                    raise UsageError(f"{where}: nets {spelled[node(net)]} and {net} differ only in case, which ngspice ignores")
                role = "drivers" if port in cell.outputs else "readers"
                nets.setdefault(net, {"drivers": [], "readers": []})[role].append((name, port))
                nodes.append(node(net))
            wired.append((name, cell_name, nodes))
        unused = [name for name in self.cells if name not in {cell for _, cell, _ in wired}]
        if unused:
            raise UsageError(f"netlists of cells that no instance uses: {', '.join(unused)}")
        return wired, nets

    def _capacitors(self, capacitors):
        if not isinstance(capacitors, dict):
            raise UsageError("capacitors are {net: fF}")
        unknown = [net for net in capacitors if net not in self.nets]
        if unknown:
            raise UsageError(f"capacitors on nets that no instance uses: {', '.join(map(str, unknown))}")
        missing = [net for net in self.nets if net not in capacitors]
        if missing:
            raise UsageError(f"nets without a capacitor: {', '.join(missing)}")
        for net, value in capacitors.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise UsageError(f"the capacitor on {net} must be a number of fF not below zero, not {value!r}")
        return {net: float(capacitors[net]) for net in self.nets}

    def _check_ends(self):
        """One driver per net, the input net driven by the bench alone, and the output reached from the input."""
        for net, ends in self.nets.items():
            if len(ends["drivers"]) > 1:
                raise UsageError(f"net {net} is driven by {len(ends['drivers'])} outputs: {ends['drivers']}")
            if not ends["drivers"] and net != self.input_net:
                raise UsageError(f"net {net} has no driver and is not the input net")
        if self.input_net not in self.nets or self.nets[self.input_net]["drivers"] or not self.nets[self.input_net]["readers"]:
            raise UsageError(f"the input net {self.input_net!r} must be read by an instance and driven by none")
        if self.output_net not in self.nets or self.output_net == self.input_net:
            raise UsageError(f"the output net {self.output_net!r} must be driven by an instance")
        reached, frontier = {self.input_net}, [self.input_net]
        cell_of = {name: self.cells[cell] for name, cell, _ in self.instances}
        while frontier:
            net = frontier.pop()
            for name, _ in self.nets[net]["readers"]:
                for output in cell_of[name].outputs:
                    ahead = next(found for found, ends in self.nets.items() if (name, output) in ends["drivers"])
                    if ahead not in reached:
                        reached.add(ahead)
                        frontier.append(ahead)
        if self.output_net not in reached:
            raise UsageError(f"no path of instances leads from {self.input_net} to {self.output_net}")


def build_deck(chain, corner, header, options=DEFAULT_OPTIONS):
    text = resources.files(__package__).joinpath("decks/chain.sp").read_text()
    supplies = [f"Vsupply_{pin} {node(pin)} 0 {'{vdd}' if level == 'vdd' else '0'}" for pin, level in chain.kit.supplies.items()]
    return Template(text).substitute(
        input=node(chain.input_net), output=node(chain.output_net), corner=corner.name, header=header,
        netlists="\n".join(f".include {path}" for path in chain.netlists.values()), options=options.card(),
        supplies="\n".join(supplies),
        instances="\n".join(f"X{name} {' '.join(nodes)} {cell}" for name, cell, nodes in chain.instances),
        capacitors="\n".join(f"C_{node(net)} {node(net)} 0 {value:.6g}f" for net, value in chain.capacitors.items()),
        saves=f"v({node(chain.input_net)}) v({node(chain.output_net)})",
    )


class ChainBench(Held):
    """A chain of cells at one corner in one ngspice session, on the chain deck."""

    def __init__(self, kit, corner, folder, netlists, instances, capacitors, input_net, output_net, options=DEFAULT_OPTIONS):
        self.chain = Chain(kit, netlists, instances, capacitors, input_net, output_net)
        self.kit, self.corner = kit, corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header_file = self.folder / "header.spice"
        header_file.write_text(kits.header(kit, corner))
        self.chain_deck = build_deck(self.chain, corner, header_file.resolve(), options)
        self.open_session(self.chain_deck, options.settings(), name="chain.cir")
        self.vdd = corner.vdd
        self.runs = 0
        self.run_seconds = 0.0

    def where(self, input_edge, output_edge, transition_ps):
        return (f"chain {self.chain.input_net} {input_edge} to {self.chain.output_net} {output_edge} "
                f"at {self.corner.name} and {transition_ps:g} ps")

    def run(self, input_edge, output_edge, transition_ps, stop_ps, step_ps):
        """One edge over a window and step given here, measured from the input's 50% to the output's."""
        if input_edge not in EDGES or output_edge not in EDGES:
            raise UsageError(f"an edge is rise or fall, not {input_edge!r} or {output_edge!r}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (transition_ps, stop_ps, step_ps)):
            raise UsageError(f"a chain run needs a positive transition, window and step, not {transition_ps!r}, {stop_ps!r} and {step_ps!r}")
        ramp = transition_ps / (SLEW_HIGH - SLEW_LOW)
        first, last = (0.0, self.vdd) if input_edge == "rise" else (self.vdd, 0.0)
        lines = [f"alter @vin[pwl] = [ 0 {first:g} {START_PS:g}p {first:g} {START_PS + ramp:.6g}p {last:g} ]",
                 f"alter vin dc = {first:g}"]
        vectors = f"v({node(self.chain.input_net)}) v({node(self.chain.output_net)})"
        path = self.folder / "chain.txt"
        path.unlink(missing_ok=True)
        started = time.perf_counter()
        self.session.command(lines + [f"tran {step_ps:.6g}p {stop_ps:.6g}p 0 {step_ps:.6g}p", f"wrdata {path.name} {vectors}",
                                      "destroy all"], kind="chain")
        self.runs += 1
        self.run_seconds += time.perf_counter() - started
        times, (vin, vout) = read_wrdata(path, 2)
        try:
            delay, slew = measure(times, vin, vout, self.vdd, input_edge, output_edge)
        except RunError as error:
            raise type(error)(f"{self.where(input_edge, output_edge, transition_ps)}: {error}") from None
        path.unlink()
        return Edge(delay, slew, stop_ps, step_ps)

    def measured(self, input_edge, output_edge, transition_ps, expected_ps):
        """The path's edge, its window doubled until the output settles and its step cut until the output's slew spans enough steps.

        The first window ends SETTLE times expected_ps after the ramp, and no sooner than
        FIRST_SETTLE_PS. The step is at most 1/STEPS_PER_EDGE of the input transition and
        1/POINTS_PER_WINDOW of the window.
        """
        if not (isinstance(expected_ps, (int, float)) and math.isfinite(expected_ps)):
            raise UsageError(f"the expected delay must be a number of ps, not {expected_ps!r}")
        if not (isinstance(transition_ps, (int, float)) and math.isfinite(transition_ps) and transition_ps > 0):
            raise UsageError(f"the input transition must be a positive number of ps, not {transition_ps!r}")
        return settled(lambda stop, step: self.run(input_edge, output_edge, transition_ps, stop, step),
                       transition_ps / (SLEW_HIGH - SLEW_LOW), max(SETTLE * expected_ps, FIRST_SETTLE_PS),
                       transition_ps / STEPS_PER_EDGE, self.where(input_edge, output_edge, transition_ps))

    def delay(self, input_edge, output_edge, transition_ps, expected_ps):
        """(delay, slew) in ps of the path: the input's 50% to the output's, and the output's 20% to 80% time."""
        found = self.measured(input_edge, output_edge, transition_ps, expected_ps)
        return found.delay_ps, found.slew_ps
