"""Twin cells of two kits at tt, kit B against kit A, read from their committed baselines.

A cell's twin is first the cell of kit B that has the same name within its library, and its
output pins must carry the same functions as in kit A, as the two kits' tt Liberty fragments
give them. A cell of kit A without a namesake takes the first cell in kit B's order, not yet
a twin, whose outputs have the same names and the same truth tables. Such a pair is matched by
function, and its two cells may differ in drive, as hd's nand3_4 and SG13G2's nand3_1 do.
Each twin pair's tt rows become two corners of one baseline, named by the kits' short names,
which the corner comparison then reads. Nothing is held to a bound. Both kits' baselines must
carry one load, a receiver counted by its name within its kit, or the comparison fails.
"""

import dataclasses
import itertools
import re
from dataclasses import dataclass

from . import baseline, corners, liberty
from .errors import UsageError
from .kits import Kit
from .paths import evaluate

CORNER = "tt"


@dataclass
class Twin:
    name: str  # both base names, such as nand3_4/nand3_1, where matched by function
    cell_a: str
    cell_b: str
    matched: str = "name"  # or "function"
    drive_a: int | None = None  # where matched by function
    drive_b: int | None = None


@dataclass
class Alone:
    name: str
    cell: str
    kit: str
    other: str


@dataclass
class KitComparison:
    kit_a: Kit
    kit_b: Kit
    twins: list
    alone: list
    states: corners.CornerComparison


def drive(name):
    """The drive of a base name, the number after its last underscore (4 of nand3_4), or None."""
    _, _, last = name.rpartition("_")
    return int(last) if last.isdigit() else None


def pair(kit_a, kit_b, project):
    """The twins of kit A's cells in kit B, and the cells of either kit that have none.

    Twins by name come first, so that a cell of kit B is never taken by function from its
    own namesake.
    """
    if kit_a.name == kit_b.name:
        raise UsageError(f"kit {kit_a.name} can't be compared with itself")
    for kit in (kit_a, kit_b):
        kit.corner(CORNER)
    found = {}
    for cell in kit_a.cells:
        name = kit_a.base_name(cell)
        other = f"{kit_b.cell_prefix}{name}"
        if other in kit_b.cells:
            found[cell] = Twin(name, cell, other)
    paired = {twin.cell_b for twin in found.values()}

    for cell in kit_a.cells:
        if cell in found:
            continue
        for other in [other for other in kit_b.cells if other not in paired]:
            if difference(kit_a, kit_b, project, cell, other) is None:
                name_a, name_b = kit_a.base_name(cell), kit_b.base_name(other)
                found[cell] = Twin(f"{name_a}/{name_b}", cell, other, matched="function", drive_a=drive(name_a), drive_b=drive(name_b))
                paired.add(other)
                break

    twins = [found[cell] for cell in kit_a.cells if cell in found]
    alone = [Alone(kit_a.base_name(cell), cell, kit_a.name, kit_b.name) for cell in kit_a.cells if cell not in found]
    alone += [Alone(kit_b.base_name(cell), cell, kit_b.name, kit_a.name) for cell in kit_b.cells if cell not in paired]
    if not twins:
        raise UsageError(f"kits {kit_a.name} and {kit_b.name} share no cell")
    return twins, alone


def functions(kit, project, cell):
    """The cell's tt Liberty fragment and the {output: function} that it gives."""
    path = kit.fragments(project, CORNER) / f"{cell}.lib"
    if not path.exists():
        raise UsageError(f"missing Liberty fragment {path}")
    found = liberty.read_functions(path).get(cell)
    if not found:
        raise UsageError(f"{path}: no output pin of {cell} with a function")
    return path, found


def pins(function):
    return set(re.findall(r"[A-Za-z_]\w*", function))


def truth_table(function, names, path):
    """The function's value at every level of the pins named, a garbled function failing with its file."""
    try:
        return [evaluate(function, dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]
    except UsageError as error:
        raise UsageError(f"{path}: {error}") from None


def difference(kit_a, kit_b, project, cell_a, cell_b):
    """Why cell B of kit B does not do what cell A of kit A does, by their fragments, or None where it does."""
    path_a, outputs_a = functions(kit_a, project, cell_a)
    path_b, outputs_b = functions(kit_b, project, cell_b)
    if set(outputs_a) != set(outputs_b):
        return f"outputs {' '.join(sorted(outputs_b))} in {path_b}, {' '.join(sorted(outputs_a))} in {path_a}"
    # matched on the truth table, so the same function written another way is still a twin
    for output, function in outputs_a.items():
        names = sorted(pins(function) | pins(outputs_b[output]))
        if truth_table(function, names, path_a) != truth_table(outputs_b[output], names, path_b):
            return f"output {output} is {outputs_b[output]} in {path_b}, {function} in {path_a}"
    return None


def check_twin(kit_a, kit_b, project, twin):
    """Refuse a twin whose outputs or their functions differ between the two kits' fragments."""
    found = difference(kit_a, kit_b, project, twin.cell_a, twin.cell_b)
    if found is not None:
        raise UsageError(f"{twin.cell_b} is no twin of {twin.cell_a}: {found}")


def merged(sides):
    """One baseline of a twin pair from [(kit, parsed baseline)], each kit's tt rows relabelled as a corner of its short name.

    Line references keep pointing at each kit's own file, through the corner's entry under 'paths'.
    The conditions are kit A's, whose load check_loads has found equal to kit B's.
    """
    found = {"path": sides[0][1]["path"], "conditions": sides[0][1]["conditions"], "paths": {}, "states": {}, "curves": {}, "lines": {}}
    for kit, parsed in sides:
        held = [key for key in parsed["states"] if key[0] == CORNER]
        if not held:
            raise UsageError(f"{parsed['path']}: no states at corner {CORNER}")
        found["paths"][kit.short] = parsed["path"]
        for key in held:
            label = (kit.short, *key[1:])
            found["states"][label] = parsed["states"][key]
            found["curves"][label] = parsed["curves"][key]
            for charge, *_ in parsed["curves"][key]:
                found["lines"][(label, charge)] = parsed["lines"][(key, charge)]
    return found


def kind(kit, parsed):
    """A baseline's load with its receiver named within the kit, so that hd's inv_1 and hdll's inv_1 are one receiver."""
    found = corners.load_of(parsed)
    return found if found.receiver is None else dataclasses.replace(found, receiver=kit.base_name(found.receiver))


def check_loads(twins, sides):
    """Both baselines of every twin, and every twin against the first, must carry one load in kind; else the comparison fails."""
    first = None
    for twin in twins:
        (kit_a, parsed_a), (kit_b, parsed_b) = sides[twin.name]
        if kind(kit_a, parsed_a) != kind(kit_b, parsed_b):
            raise UsageError(f"{twin.cell_a} at {CORNER}: the baseline of {kit_a.short} is loaded by {corners.load_of(parsed_a).describe()} "
                             f"and that of {kit_b.short} by {corners.load_of(parsed_b).describe()}; loads must be equal "
                             f"({parsed_a['path']}, {parsed_b['path']})")
        if first is None:
            first = twin, parsed_a
        elif kind(kit_a, parsed_a) != kind(kit_a, first[1]):
            raise UsageError(f"{twin.cell_a} at {CORNER}: its baselines are loaded by {corners.load_of(parsed_a).describe()} and those of "
                             f"{first[0].cell_a} by {corners.load_of(first[1]).describe()}; loads must be equal "
                             f"({parsed_a['path']}, {first[1]['path']})")


def compare(kit_a, kit_b, project):
    """Every twin of kit B against kit A at tt, from the committed baselines under project."""
    twins, alone = pair(kit_a, kit_b, project)
    for twin in twins:
        if twin.matched == "name":
            check_twin(kit_a, kit_b, project, twin)

    sides = {twin.name: [(kit, baseline.parse(kit.baselines(project) / f"{cell}.txt")) for kit, cell in ((kit_a, twin.cell_a), (kit_b, twin.cell_b))]
             for twin in twins}
    check_loads(twins, sides)
    parsed = {twin.name: merged(sides[twin.name]) for twin in twins}
    return KitComparison(kit_a, kit_b, twins, alone, corners.compare(parsed, kit_a.short, kit_b.short))


def _format_drive(value):
    return "-" if value is None else str(value)


def render(comparison, title):
    """The twins' comparison as the corner comparison prints it, with the cells without a twin, the twins matched by function
    and a summary of their own.
    """
    kit_a, kit_b = comparison.kit_a, comparison.kit_b
    short_a, short_b = kit_a.short, kit_b.short
    sections = ["cells without a twin" + ("" if comparison.alone else ": none")]
    sections += [f"{alone.cell} of {alone.kit}: no twin in {alone.other}" for alone in comparison.alone]
    sections.append("")
    by_function = [twin for twin in comparison.twins if twin.matched == "function"]
    for twin in by_function:
        sections.append(f"{kit_a.base_name(twin.cell_a)} of {kit_a.name} against {kit_b.base_name(twin.cell_b)} of {kit_b.name}: "
                        f"matched by function, drive {_format_drive(twin.drive_a)} against {_format_drive(twin.drive_b)}")
    if by_function:
        sections.append("")

    states = comparison.states
    moved = states.moved()
    names = " ".join(alone.name for alone in comparison.alone)
    summary = (f"kits: {len(states.states)} twin states at {CORNER} in {short_a} and {short_b}, {len(states.widths())} widths compared, "
               f"{len(states.one_sided)} states at one kit only" + (f", {moved} held at another level" if moved else "")
               + f", {len(comparison.alone)} cells without a twin" + (f" ({names})" if names else "")
               + (f", {len(by_function)} twins matched by function" if by_function else "") + ", not gated")
    return corners.render(states, title, kind="kit", sections=sections, summary=summary)
