"""Ports, pin roles, input states and truth tables of a cell."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import UsageError


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    supplies: tuple
    area: float

    def states(self):
        return states(self.inputs)


def states(inputs):
    """Every static input state, the first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text)
    if not found:
        raise UsageError(f"{netlist} has no subcircuit {cell}")
    return tuple(word for word in found[1].split() if "=" not in word)


def device_count(netlist, cell):
    """Transistors in the cell's subcircuit, the job size used for scheduling."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text)
    if not found:
        raise UsageError(f"{netlist} has no subcircuit {cell}")
    return len(re.findall(r"(?im)^\s*[xm]\S*\s", found[1]))


def lef_macro(lef, cell):
    text = Path(lef).read_text()
    found = re.search(rf"(?ms)^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text)
    if not found:
        raise UsageError(f"{lef} has no macro {cell}")
    body = found[1]
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    if not size:
        raise UsageError(f"macro {cell} in {lef} has no SIZE")
    pins = {}
    for name, pin in re.findall(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body):
        direction = re.search(r"DIRECTION (\w+)", pin)
        use = re.search(r"USE (\w+)", pin)
        pins[name] = ((direction[1] if direction else "").lower(), (use[1] if use else "signal").lower())
    return float(size[1]) * float(size[2]), pins


def load(kit, cell, netlist):
    kit.check_known(cell)
    ports = subckt_ports(netlist, cell)
    area, pins = lef_macro(kit.view_path(kit.lef), cell)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise UsageError(f"ports {missing} of {cell} in {netlist} are not in the LEF")
    supplies = tuple(port for port in ports if port in kit.supplies)
    inputs = tuple(port for port in ports if port not in supplies and pins[port][0] == "input")
    outputs = tuple(port for port in ports if port not in supplies and pins[port][0] == "output")
    other = [port for port in ports if port not in (*supplies, *inputs, *outputs)]
    if other:
        raise UsageError(f"{cell}: ports {other} are neither supplies, inputs nor outputs")
    return Cell(cell, ports, inputs, outputs, supplies, round(area, 6))


def when(state):
    """An input state in Liberty's notation, such as !A&B&C."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def parse_when(text, inputs):
    terms = text.split("&")
    state = {}
    for term in terms:
        name = term.strip().lstrip("!")
        if name not in inputs or name in state or not re.fullmatch(r"!?\w+", term.strip()):
            raise UsageError(f"input state {text!r} does not name each of {', '.join(inputs)} once")
        state[name] = 0 if term.strip().startswith("!") else 1
    if set(state) != set(inputs):
        raise UsageError(f"input state {text!r} does not name each of {', '.join(inputs)} once")
    return {pin: state[pin] for pin in inputs}


def function(inputs, ones):
    """A short sum of products for the minterms in ones, or its complement where that is shorter."""
    count = len(inputs)
    everything = set(range(2 ** count))
    ones = set(ones)
    if not ones:
        return "0"
    if ones == everything:
        return "1"
    direct = _cover(inputs, ones)
    inverse = _cover(inputs, everything - ones)
    if _size(inverse) < _size(direct):
        return f"!({inverse})" if "|" in inverse or "&" in inverse else f"!{inverse}"
    return direct


def _size(expression):
    return len(re.findall(r"\w+", expression))


def _order(term):
    return tuple(2 if bit is None else bit for bit in term)


def _cover(inputs, minterms):
    """Prime implicants by Quine-McCluskey, then a least cover by trying every subset (cells have few inputs)."""
    count = len(inputs)
    terms = {tuple((m >> (count - 1 - bit)) & 1 for bit in range(count)) for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms, key=_order), 2):
            differ = [bit for bit in range(count) if first[bit] != second[bit]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged

    def covers(term, minterm):
        return all(bit is None or bit == (minterm >> (count - 1 - place)) & 1 for place, bit in enumerate(term))

    primes = sorted(primes, key=lambda term: (sum(bit is not None for bit in term), _order(term)))
    for size in range(1, len(primes) + 1):
        for chosen in itertools.combinations(primes, size):
            if all(any(covers(term, m) for term in chosen) for m in minterms):
                products = []
                for term in chosen:
                    literals = [name if bit else f"!{name}" for name, bit in zip(inputs, term) if bit is not None]
                    products.append("&".join(literals))
                if len(products) == 1:
                    return products[0]
                return "|".join(f"({product})" if "&" in product else product for product in products)
    raise AssertionError("no cover found")
