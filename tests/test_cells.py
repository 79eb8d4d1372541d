"""Cell functions, input states, the kit table and a cell loaded from its extracted netlist and the LEF."""

import itertools
import re
import subprocess
from pathlib import Path

import pytest

from ecglitchwatch import cells, kits
from ecglitchwatch.errors import UsageError

PROJECT = Path(__file__).resolve().parent.parent


def evaluate(expression, values):
    """Value of an expression of !, &, |, parentheses, 0, 1 and pin names."""
    tokens = re.findall(r"\w+|[!&|()]", expression)
    assert "".join(tokens) == expression.replace(" ", ""), expression
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def peek():
        return tokens[position] if position < len(tokens) else None

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() | value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() & value
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            assert take() == ")", expression
            return value
        if token in ("0", "1"):
            return int(token)
        return values[token]

    result = either()
    assert position == len(tokens), expression
    return result


def truth_table(inputs, rule):
    """States in Cell.states order (first input most significant) and the minterms where rule holds."""
    states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    return states, [index for index, state in enumerate(states) if rule(state)]


def check_function(inputs, rule):
    states, ones = truth_table(inputs, rule)
    expression = cells.function(inputs, ones)
    for state in states:
        assert evaluate(expression, state) == int(bool(rule(state))), (expression, state)
    return expression


def test_evaluator():
    assert evaluate("!(A&B)|C", {"A": 1, "B": 1, "C": 0}) == 0
    assert evaluate("(!A&B)|(A&!B)", {"A": 0, "B": 1}) == 1
    assert evaluate("!!A", {"A": 1}) == 1


def test_inverter_function():
    assert cells.function(("A",), [0]) == "!A"


def test_nand3_function():
    expression = check_function(("A", "B", "C"), lambda state: not (state["A"] and state["B"] and state["C"]))
    assert len(re.findall(r"\w+", expression)) == 3


def test_xor2_function():
    check_function(("A", "B"), lambda state: state["A"] != state["B"])


def test_mux2_function():
    check_function(("A0", "A1", "S"), lambda state: state["A1"] if state["S"] else state["A0"])


def test_constant_functions():
    assert cells.function(("A", "B"), []) == "0"
    assert cells.function(("A", "B"), range(4)) == "1"


# input states

def test_when_round_trip():
    inputs = ("A", "B", "C")
    for state in cells.Cell("x", (), inputs, (), (), 0.0).states():
        assert cells.parse_when(cells.when(state), inputs) == state
    assert cells.when({"A": 0, "B": 1, "C": 1}) == "!A&B&C"
    assert cells.parse_when("C&!A&B", inputs) == {"A": 0, "B": 1, "C": 1}


@pytest.mark.parametrize("text", ["A&B", "A&A&B", "A&B&C&A", "A&B&D", "", "A&&B&C", "A|B&C", "!!A&B&C", "A&B&C;", "garbage"],
                         ids=["missing", "repeated", "repeated extra", "unknown", "empty", "empty term", "or", "double not", "trailing", "word"])
def test_parse_when_refuses(text):
    with pytest.raises(UsageError):
        cells.parse_when(text, ("A", "B", "C"))


# kits

def test_unknown_kit():
    with pytest.raises(UsageError) as caught:
        kits.kit("nokit")
    assert "nokit" in str(caught.value) and "sky130_fd_sc_hd" in str(caught.value)


def test_unknown_corner_and_cell():
    with pytest.raises(UsageError) as caught:
        kits.HD.corner("nocorner")
    assert "nocorner" in str(caught.value) and "tt, ss, ff" in str(caught.value)
    with pytest.raises(UsageError) as caught:
        kits.HD.check_cell("sky130_fd_sc_hd__nosuchcell_1")
    assert "sky130_fd_sc_hd__nosuchcell_1" in str(caught.value) and "sky130_fd_sc_hd__nand3_4" in str(caught.value)


def test_header():
    lines = kits.header(kits.HD, kits.HD.corner("tt")).splitlines()
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include")]
    assert includes
    for path in includes:
        assert Path(path).is_file(), path
    assert ".temp 25" in lines
    assert ".param vdd=1.8" in lines
    assert not [line for line in lines if line.lower().startswith(".lib")]


# cell from netlist and LEF

def lef_size(lef, cell):
    """Width and height of a macro, read from the LEF text directly."""
    text = Path(lef).read_text()
    start = text.index(f"MACRO {cell}\n")
    found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text[start:text.index(f"END {cell}", start)])
    return float(found[1]), float(found[2])


def test_load_nand3_4():
    name = "sky130_fd_sc_hd__nand3_4"
    netlist = PROJECT / "build" / "extracted" / f"{name}.spice"
    if not netlist.exists():
        subprocess.run(["signoff", "extract", "signoff/hd.toml"], cwd=PROJECT, check=True)
    assert netlist.is_file()

    cell = cells.load(kits.HD, name, netlist)
    assert cell.inputs == ("A", "B", "C")
    assert cell.outputs == ("Y",)
    assert cell.supplies == ("VGND", "VNB", "VPB", "VPWR")

    width, height = lef_size(kits.HD.path(kits.HD.lef), name)
    assert (width, height) == (6.44, 2.72)
    assert cell.area == pytest.approx(width * height, abs=1e-6)


def test_device_count(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt nokit_inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w=1 l=0.15\n"
                       "X1 Y A VPWR VPB pfet w=1 l=0.15\nC0 Y VGND 1f\n.ends\n.subckt other A Y\nX9 Y A 0 0 nfet\n.ends\n")
    assert cells.device_count(netlist, "nokit_inv") == 2
    with pytest.raises(UsageError, match="no subcircuit"):
        cells.device_count(netlist, "nokit_nand")
    netlist.write_text(".subckt nokit_inv A Y\nX0 Y A 0 0 nfet\n")
    with pytest.raises(UsageError, match="no subcircuit"):
        cells.device_count(netlist, "nokit_inv")
