"""Liberty per cell and corner, the merged library of a corner, and the glitch model and timing read back.

An output pin carries one timing group per related pin, whose delay and slew tables each give
their own index, and one user-defined glitch_generation group per input state, with charges in
fC and times in ns. Where a receiver drives the output, a glitch_propagation group beside each
holds the receiver output's model, and both groups name their load. Files are built as
liberty-parser groups, which write their define lines ahead of the attributes, and numbers are
fixed-decimal text so that two writes of one result are equal.
"""

import math
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, Define, EscapedString, Group

from . import __version__
from . import fit as fitting
from .errors import UsageError

GROUP = "glitch_generation"
PROPAGATION = "glitch_propagation"
DEFINES = (
    ("when", "string"),
    ("output_level", "string"),
    ("critical_charge", "float"),
    ("inflexion_charge", "float"),
    ("fit_k", "float"),
    ("fit_tau", "float"),
    ("fit_segments", "string"),
    ("charges", "string"),
    ("widths", "string"),
)
# the load of both groups, in a library with a receiver only
LOAD_DEFINES = (
    ("net_capacitance", "float"),
    ("receiver", "string"),
    ("receiver_load", "float"),
)
PROPAGATION_DEFINES = (
    ("when", "string"),
    ("output_level", "string"),
    ("critical_charge", "float"),
    ("fit_start_charge", "float"),
    ("fit_k", "float"),
    ("fit_tau", "float"),
    ("fit_segments", "string"),
    ("charges", "string"),
    ("widths", "string"),
    ("filtered_up_to_charge", "float"),
    ("receiver_extreme_voltage", "float"),
    *LOAD_DEFINES,
)
THRESHOLDS = (
    ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
    ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
    ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
    ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
    ("slew_derate_from_library", 1),
)
PG_ORDER = ("primary_power", "primary_ground", "nwell", "pwell")

# Decimals of each numeric attribute of a cell (a negative count is significant digits). merge
# rewrites the numbers of the cells it reads with the same table, so a merged cell reads as in its
# fragment.
DECIMALS = {
    "area": 4,
    "capacitance": 6, "rise_capacitance": 6, "fall_capacitance": 6,
    "critical_charge": 4, "inflexion_charge": 4, "fit_tau": 7, "fit_k": -6,
    "max_capacitance": 8,
    "fit_start_charge": 4, "filtered_up_to_charge": 4, "receiver_extreme_voltage": 4,
    "net_capacitance": 6, "receiver_load": 6,
}
TEMPLATE = "lu_table_template"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITION_DECIMALS = 7  # ns, an index point of four significant digits down to 10 ps
LOAD_DECIMALS = 8  # pF, down to 0.5 fF
DELAY_DECIMALS = 6  # ns, 1 fs
CHARGE_DECIMALS = 4  # fC
WIDTH_DECIMALS = 6  # ns
FF_PER_PF = 1000.0
PS_PER_NS = 1000.0


class TableMiss(Exception):
    """A state's charge table misses max(5%, 2 ps) at a held-out charge: the cell stays out of the corner's Liberty.

    group names the glitch group whose table missed, and is None in a library without a receiver,
    which has only the one.
    """

    def __init__(self, cell, corner, output, index, when, ratio, group=None):
        self.cell, self.corner, self.output, self.index, self.when, self.ratio = cell, corner, output, index, when, ratio
        self.group = group
        named = "" if group is None else f" of {group}"
        super().__init__(f"{cell} at {corner}: output {output} state {index} ({when}): "
                         f"table error ratio {ratio:.6g}{named} is above 1")


def number(value, decimals):
    """Fixed-decimal text of a number; a negative count gives that many significant digits."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    text = f"{value:.{-decimals}g}" if decimals < 0 else f"{value:.{decimals}f}"
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


def plain(value):
    """Short text of a header number (voltage, temperature): 1.8, 25, -40, 0."""
    text = f"{float(value):.6g}"
    return "0" if float(text) == 0 else text


def series(values, decimals):
    return EscapedString(", ".join(number(value, decimals) for value in values))


def library_name(kit, corner):
    return f"ecglitchwatch_{kit.short}_{corner.name}"


def supplies(kit):
    """(pin, pg_type, voltage) of the kit's supply pins, primary power and ground first."""
    found = []
    for pin, net in kit.supplies.items():
        if pin in (kit.rail("high"), kit.rail("low")):
            kind = "primary_power" if pin == kit.power else "primary_ground"
        elif pin == kit.high_body:
            kind = "nwell"
        elif pin == kit.low_body:
            kind = "pwell"
        else:
            raise UsageError(f"kit {kit.name}: supply pin {pin} is neither a rail nor a body")
        found.append((PG_ORDER.index(kind), pin, kind, net))
    return [(pin, kind, net) for _, pin, kind, net in sorted(found)]


def rail_pin(kit, kind):
    for pin, found, _ in supplies(kit):
        if found == kind:
            return pin
    raise UsageError(f"kit {kit.name} has no {kind} pin")


def comment(text):
    return "/* " + text.replace("*/", "* /") + " */\n"


def header(kit, corner, receiver=False):
    """The library group of a corner, without cells.

    receiver adds the defines of the load attributes and of the glitch_propagation group, so a
    library without a receiver keeps the header it always had.
    """
    conditions = corner.kit_liberty
    library = Group("library", [library_name(kit, corner)])
    library.defines = [Define(name, GROUP, kind) for name, kind in DEFINES]
    if receiver:
        library.defines += [Define(name, GROUP, kind) for name, kind in LOAD_DEFINES]
        library.defines += [Define(name, PROPAGATION, kind) for name, kind in PROPAGATION_DEFINES]
    voltage = {"vdd": plain(corner.vdd), "0": "0"}
    library.attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1mA")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("leakage_power_unit", EscapedString("1nW")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", plain(corner.temp)),
        Attribute("nom_voltage", plain(corner.vdd)),
        *[Attribute(name, value) for name, value in THRESHOLDS],
        *[Attribute("voltage_map", [pin, voltage.get(net, net)]) for pin, _, net in supplies(kit)],
        Attribute("define_group", [GROUP, "pin"]),
        *([Attribute("define_group", [PROPAGATION, "pin"])] if receiver else []),
        Attribute("default_operating_conditions", conditions),
    ]
    library.groups = [
        Group("operating_conditions", [conditions], [
            Attribute("process", 1),
            Attribute("temperature", plain(corner.temp)),
            Attribute("voltage", plain(corner.vdd)),
        ]),
    ]
    return library


def _corner(result, kit):
    if result.get("kit") != kit.name:
        raise UsageError(f"result of {result.get('cell')} is for kit {result.get('kit')!r}, not {kit.name}")
    corner = kit.corner(result.get("corner"))
    if not math.isclose(float(result["vdd"]), corner.vdd, abs_tol=1e-9) or not math.isclose(
            float(result["temp"]), corner.temp, abs_tol=1e-9):
        raise UsageError(f"result of {result['cell']} at {corner.name} has vdd {result['vdd']} and temp {result['temp']}, "
                         f"not the corner's {corner.vdd} and {corner.temp}")
    return corner


def _check_states(result, corner):
    receiver = bool(result.get("receiver"))
    seen = {}
    for state in result["states"]:
        index = seen[state["output"]] = seen.get(state["output"], -1) + 1
        where = f"result of {result['cell']} at {corner.name}: output {state['output']} state {state['when']!r}"
        ratio = state.get("table_error_ratio")
        if ratio is None:
            raise UsageError(f"{where} has no table error ratio")
        if not ratio <= 1:
            raise TableMiss(result["cell"], corner.name, state["output"], index, state["when"], ratio, GROUP if receiver else None)
        second = state.get("second")
        if not receiver:
            if second is not None:
                raise UsageError(f"{where} has a second stage, but the result names no receiver")
            continue
        if not isinstance(second, dict):
            raise UsageError(f"{where} has no second stage, but the result names receiver {result['receiver'].get('cell')!r}")
        if second.get("filtered_fc") is not None:
            continue
        ratio = second.get("table_error_ratio")
        if ratio is None:
            raise UsageError(f"{where} has no second table error ratio")
        if not ratio <= 1:
            raise TableMiss(result["cell"], corner.name, state["output"], index, state["when"], ratio, PROPAGATION)


def load_attributes(result):
    """net_capacitance, receiver and receiver_load of a result with a receiver, in pF, and none without one."""
    receiver = result.get("receiver")
    if not receiver:
        return []
    cell = receiver.get("cell")
    if not isinstance(cell, str) or not cell:
        raise UsageError(f"result of {result['cell']}: the receiver's cell is {cell!r}, not a cell name")
    loads = []
    for name in ("net_capacitance_ff", "load_ff"):
        value = receiver.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise UsageError(f"result of {result['cell']}: the receiver's {name} is {value!r}, not a load in fF")
        loads.append(value / FF_PER_PF)
    return [
        Attribute("net_capacitance", number(loads[0], DECIMALS["net_capacitance"])),
        Attribute("receiver", EscapedString(cell)),
        Attribute("receiver_load", number(loads[1], DECIMALS["receiver_load"])),
    ]


def _model(model, qcrit_fc, start_name, start_fc, where):
    """critical_charge, the fit's start, fit and table of one stage's model, of a state row or of its second stage."""
    charges = [row[0] for row in model["table"]]
    widths = [row[1] / PS_PER_NS for row in model["table"]]
    written = [float(number(charge, CHARGE_DECIMALS)) for charge in charges]
    if len(written) < 2 or any(high <= low for low, high in zip(written, written[1:])):
        raise UsageError(f"{where}: the table's charges do not rise at {CHARGE_DECIMALS} decimals")
    attributes = [Attribute("critical_charge", number(qcrit_fc, DECIMALS["critical_charge"]))]
    if start_fc is not None:
        attributes.append(Attribute(start_name, number(start_fc, DECIMALS[start_name])))
    fit = model.get("fit")
    if fitting.kept(model):
        attributes.append(Attribute("fit_k", number(fit["k_fc"], DECIMALS["fit_k"])))
        attributes.append(Attribute("fit_tau", number(fit["tau_ps"] / PS_PER_NS, DECIMALS["fit_tau"])))
        if len(model.get("segments") or []) > 1:
            attributes.append(Attribute("fit_segments", EscapedString(", ".join(
                f"{number(segment['upper_fc'], CHARGE_DECIMALS)} {number(segment['k_fc'], DECIMALS['fit_k'])} "
                f"{number(segment['tau_ps'] / PS_PER_NS, DECIMALS['fit_tau'])}" for segment in model["segments"]))))
    attributes.append(Attribute("charges", series(charges, CHARGE_DECIMALS)))
    attributes.append(Attribute("widths", series(widths, WIDTH_DECIMALS)))
    return attributes


def glitch_group(index, state, load=()):
    """The glitch_generation group of a state. load holds the load attributes of a library with a receiver."""
    attributes = [
        Attribute("when", EscapedString(state["when"])),
        Attribute("output_level", EscapedString(state["level"])),
        *load,
        *_model(state, state["qcrit_fc"], "inflexion_charge", state.get("q_inflexion_fc"),
                f"output {state['output']} state {state['when']!r}"),
    ]
    return Group(GROUP, [EscapedString(str(index))], attributes)


def propagation_group(index, state, load):
    """The glitch_propagation group of a state: the receiver output's model, or how far the receiver filtered the glitch."""
    second = state["second"]
    where = f"output {state['output']} state {state['when']!r} second stage"
    attributes = [
        Attribute("when", EscapedString(state["when"])),
        Attribute("output_level", EscapedString(state["level"])),
        *load,
    ]
    if second["filtered_fc"] is not None:
        extreme = second.get("extreme_v")
        if isinstance(extreme, bool) or not isinstance(extreme, (int, float)):
            raise UsageError(f"{where}: filtered up to {second['filtered_fc']:g} fC without the receiver output's extreme voltage")
        attributes += [
            Attribute("filtered_up_to_charge", number(second["filtered_fc"], DECIMALS["filtered_up_to_charge"])),
            Attribute("receiver_extreme_voltage", number(extreme, DECIMALS["receiver_extreme_voltage"])),
        ]
    else:
        attributes += _model(second, second["qcrit_fc"], "fit_start_charge", second.get("fit_start_fc"), where)
    return Group(PROPAGATION, [EscapedString(str(index))], attributes)


def template_name(cell, arc):
    return f"{cell.split('__')[-1]}_{arc['related']}_{arc['pin']}"


def _index(arc):
    return (series([value / PS_PER_NS for value in arc["index_1_ps"]], TRANSITION_DECIMALS),
            series([value / FF_PER_PF for value in arc["index_2_ff"]], LOAD_DECIMALS))


def template(cell, arc):
    """The arc's own table template: ABC wants a template of each table's size, so each arc has one with its index."""
    index_1, index_2 = _index(arc)
    return Group(TEMPLATE, [template_name(cell, arc)], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [index_1]),
        Attribute("index_2", [index_2]),
    ])


def _timing(cell, arc, sense, tables, when=None):
    index_1, index_2 = _index(arc)
    groups = []
    for name in TIMING_TABLES:
        rows = tables[name]["values_ps"]
        if len(rows) != len(arc["index_1_ps"]) or any(len(row) != len(arc["index_2_ff"]) for row in rows):
            raise UsageError(f"arc {arc['related']} to {arc['pin']}{'' if when is None else ' when ' + when}: table {name} "
                             f"does not fit its index of {len(arc['index_1_ps'])} by {len(arc['index_2_ff'])}")
        groups.append(Group(name, [template_name(cell, arc)], [
            Attribute("index_1", [index_1]),
            Attribute("index_2", [index_2]),
            Attribute("values", [series([value / PS_PER_NS for value in row], DELAY_DECIMALS) for row in rows]),
        ]))
    attributes = [
        Attribute("related_pin", EscapedString(arc["related"])),
        Attribute("timing_sense", sense),
        Attribute("timing_type", "combinational"),
    ]
    if when is not None:
        attributes += [Attribute("when", EscapedString(when)), Attribute("sdf_cond", EscapedString(when))]
    return Group("timing", [], attributes, groups)


def timing_groups(cell, arc, with_conditions=True):
    """One arc's timing groups: a conditional group per side state where it has several, then the default group,
    whose every entry is that of the slowest side state.

    The default group comes last because OpenSTA writes an SDF's IOPATHs in the reverse order of the
    Liberty's groups, and a plain IOPATH read after a COND one would overwrite the conditional delays.
    """
    conditional = [_timing(cell, arc, entry["sense"], entry["tables"], entry["when"])
                   for entry in (arc.get("conditional", []) if with_conditions else [])]
    return conditional + [_timing(cell, arc, arc["sense"], arc["tables"])]


def kept_arcs(result, output):
    return [arc for arc in result.get("timing", []) if arc["pin"] == output and arc["kept"]]


def cell_group(result, kit, with_timing=True, conditions_left_out=frozenset()):
    power, ground = rail_pin(kit, "primary_power"), rail_pin(kit, "primary_ground")
    ports = set(result.get("ports") or kit.supplies)
    groups = [Group("pg_pin", [pin], [Attribute("voltage_name", pin), Attribute("pg_type", kind)])
              for pin, kind, _ in supplies(kit) if pin in ports]
    related = [Attribute("related_power_pin", power), Attribute("related_ground_pin", ground)]
    for pin in result["inputs"]:
        rise = result["pins"][pin]["rise_ff"] / FF_PER_PF
        fall = result["pins"][pin]["fall_ff"] / FF_PER_PF
        groups.append(Group("pin", [pin], [
            Attribute("direction", "input"),
            *related,
            Attribute("capacitance", number((rise + fall) / 2, DECIMALS["capacitance"])),
            Attribute("rise_capacitance", number(rise, DECIMALS["rise_capacitance"])),
            Attribute("fall_capacitance", number(fall, DECIMALS["fall_capacitance"])),
        ]))
    load = load_attributes(result)
    for output in result["outputs"]:
        states = [state for state in result["states"] if state["output"] == output]
        glitches = [glitch_group(index, state, load) for index, state in enumerate(states)]
        if load:
            glitches = [group for index, state in enumerate(states)
                        for group in (glitches[index], propagation_group(index, state, load))]
        arcs = kept_arcs(result, output) if with_timing else []
        heaviest = [Attribute("max_capacitance", number(min(arc["index_2_ff"][-1] for arc in arcs) / FF_PER_PF,
                                                        DECIMALS["max_capacitance"]))] if arcs else []
        groups.append(Group("pin", [output], [
            Attribute("direction", "output"),
            *related,
            Attribute("function", EscapedString(result["functions"][output])),
            *heaviest,
        ], [group for arc in arcs
            for group in timing_groups(result["cell"], arc, (arc["pin"], arc["related"]) not in conditions_left_out)]
            + glitches))
    return Group("cell", [result["cell"]], [Attribute("area", number(result["area_um2"], DECIMALS["area"]))], groups)


def fragment(result, kit, source=None, with_timing=True, conditions_left_out=frozenset()):
    """Liberty text of one cell at one corner: a whole library that OpenSTA reads alone.

    source names the result file in the opening comment. Raises TableMiss when a state's table
    misses at a held-out charge in either glitch group, and UsageError when the result does not fit the kit. Without
    timing the cell keeps its pins and glitch groups only, and each arc (output, related pin) in
    conditions_left_out keeps its default group only.
    """
    corner = _corner(result, kit)
    _check_states(result, corner)
    library = header(kit, corner, bool(result.get("receiver")))
    if with_timing:
        library.groups += [template(result["cell"], arc) for output in result["outputs"] for arc in kept_arcs(result, output)]
    library.groups.append(cell_group(result, kit, with_timing, conditions_left_out))
    origin = source if source is not None else f"the result of {result['cell']} at corner {corner.name}"
    return comment(f"Generated by ecglitchwatch {__version__} from {origin}.") + str(library) + "\n"


def _text(value):
    return value.value if isinstance(value, EscapedString) else value


def _parse(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise UsageError(f"{path}: cannot read: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:  # liberty-parser raises a mix of its own errors and assertions
        raise UsageError(f"{path}: not a readable Liberty file: {error}") from None
    if library.group_name != "library":
        raise UsageError(f"{path}: the top group is {library.group_name}, not library")
    return library


def _renumber(group):
    """Write the numbers of a parsed cell group as a fragment writes them."""
    for attribute in group.attributes:
        decimals = DECIMALS.get(attribute.name)
        if decimals is not None and isinstance(attribute.value, (int, float)) and not isinstance(attribute.value, bool):
            attribute.value = number(attribute.value, decimals)
    for child in group.groups:
        _renumber(child)
    return group


def _same(found, wanted):
    try:
        return math.isclose(float(_text(found)), float(wanted), abs_tol=1e-9)
    except (TypeError, ValueError):
        return False


def merge(fragment_paths, corner, kit):
    """Liberty text of the corner's library: the header and every fragment's cell, in the order given.

    The header has the receiver's defines where any fragment has them.
    """
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    paths = list(fragment_paths)
    if not paths:
        raise UsageError(f"no fragment to merge into {library_name(kit, corner)}")
    seen, templates, groups, receiver = {}, {}, [], False
    for path in paths:
        found = _parse(path)
        name = _text(found.args[0]) if found.args else None
        if name != library_name(kit, corner):
            raise UsageError(f"{path}: library {name!r} is not {library_name(kit, corner)}")
        conditions = found.get_groups("operating_conditions")
        default = _text(found.get("default_operating_conditions"))
        if (len(conditions) != 1 or [_text(arg) for arg in conditions[0].args] != [corner.kit_liberty]
                or default != corner.kit_liberty or not _same(conditions[0].get("voltage"), corner.vdd)
                or not _same(conditions[0].get("temperature"), corner.temp)):
            raise UsageError(f"{path}: its operating conditions are not {corner.kit_liberty} "
                             f"({corner.vdd:g} V, {corner.temp:g} C)")
        cells = found.get_groups("cell")
        if len(cells) != 1:
            raise UsageError(f"{path}: holds {len(cells)} cells, not one")
        loaded = any(define.group_name == PROPAGATION for define in found.defines or [])
        if seen and loaded != receiver:
            first = next(iter(seen.values()))
            raise UsageError(f"{path} is loaded by {'a receiver' if loaded else 'the capacitor'} and {first} by "
                             f"{'a receiver' if receiver else 'the capacitor'}: a library holds one load")
        receiver = loaded
        cell = _text(cells[0].args[0]) if cells[0].args else None
        if cell in seen:
            raise UsageError(f"{path}: cell {cell} is also in {seen[cell]}")
        seen[cell] = path
        for group in found.get_groups(TEMPLATE):
            name = _text(group.args[0]) if group.args else None
            if name in templates:
                raise UsageError(f"{path}: template {name} is also in {templates[name]}")
            templates[name] = path
            groups.insert(len(templates) - 1, group)
        groups.append(_renumber(cells[0]))
    library = header(kit, corner, receiver)
    library.groups += groups
    names = ", ".join(Path(path).name for path in paths)
    return comment(f"Generated by ecglitchwatch {__version__} from {names}.") + str(library) + "\n"


def _values(path, where, group, name):
    text = _text(group.get(name))
    if not isinstance(text, str):
        raise UsageError(f"{path}: {where}: {name} is not a quoted list")
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise UsageError(f"{path}: {where}: {name} holds a non-number") from None


def _float(path, where, group, name, required):
    value = group.get(name)
    if value is None:
        if required:
            raise UsageError(f"{path}: {where}: no {name}")
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UsageError(f"{path}: {where}: {name} is not a number")
    return float(value)


def _segment_lines(path):
    """Line numbers of the fit_segments attributes of a Liberty file, in file order."""
    return [number for number, line in enumerate(Path(path).read_text().splitlines(), 1)
            if line.strip().startswith("fit_segments") and ":" in line]


def segments(text, inflexion_fc, top_fc, k_fc, tau_ps, where):
    """[{lower_fc, upper_fc, k_fc, tau_ps}] of a fit_segments string, upper charges in fC, k in fC and tau in ns.

    The segments must follow one another from the inflexion to the top of the table, each with
    a positive k and tau, and the first must be the group's fit_k and fit_tau.
    """
    found = []
    for part in str(text).split(","):
        words = part.split()
        try:
            upper, k, tau = (float(word) for word in words) if len(words) == 3 else (None, None, None)
        except ValueError:
            upper = None
        if upper is None or not all(math.isfinite(value) for value in (upper, k, tau)) or k <= 0 or tau <= 0:
            raise UsageError(f"{where}: garbled fit_segments entry {part.strip()!r}, where 'upper_charge k tau' belongs")
        lower = found[-1]["upper_fc"] if found else inflexion_fc
        if not upper > lower:
            raise UsageError(f"{where}: fit_segments upper charge {upper:g} fC is not above {lower:g} fC")
        found.append({"lower_fc": lower, "upper_fc": upper, "k_fc": k, "tau_ps": round(tau * PS_PER_NS, DECIMALS["fit_tau"] - 3)})
    if len(found) < 2:
        raise UsageError(f"{where}: fit_segments holds {len(found)} segment, and one segment is fit_k and fit_tau alone")
    if not math.isclose(found[-1]["upper_fc"], top_fc, rel_tol=1e-9, abs_tol=1e-4):
        raise UsageError(f"{where}: fit_segments ends at {found[-1]['upper_fc']:g} fC, not at the table's last charge {top_fc:g} fC")
    if found[0]["k_fc"] != k_fc or found[0]["tau_ps"] != tau_ps:
        raise UsageError(f"{where}: the first of fit_segments is not fit_k and fit_tau")
    return found


def _group_index(path, where, group):
    label = _text(group.args[0]) if group.args else None
    try:
        return int(label)
    except (TypeError, ValueError):
        raise UsageError(f"{path}: {where}: the group's name is not an index") from None


def _when_level(path, where, group):
    when, level = _text(group.get("when")), _text(group.get("output_level"))
    if not isinstance(when, str):
        raise UsageError(f"{path}: {where}: no when")
    if level not in ("high", "low"):
        raise UsageError(f"{path}: {where}: output_level is {level!r}, not high or low")
    return when, level


def _fitted(path, where, group, lines, start_name):
    """when, output_level, critical charge, table and fit of a glitch group, whose fit starts at start_name's charge."""
    qcrit = _float(path, where, group, "critical_charge", True)
    for name in ("charges", "widths"):
        if group.get(name) is None:
            raise UsageError(f"{path}: {where}: no {name}")
    charges = _values(path, where, group, "charges")
    widths = _values(path, where, group, "widths")
    if len(charges) != len(widths):
        raise UsageError(f"{path}: {where}: {len(charges)} charges but {len(widths)} widths")
    if len(charges) < 2 or any(high <= low for low, high in zip(charges, charges[1:])):
        raise UsageError(f"{path}: {where}: the charges do not rise over at least two points")
    when, level = _when_level(path, where, group)
    k = _float(path, where, group, "fit_k", False)
    tau = _float(path, where, group, "fit_tau", False)
    if (k is None) != (tau is None):
        raise UsageError(f"{path}: {where}: fit_k and fit_tau come together")
    tau = None if tau is None else round(tau * PS_PER_NS, DECIMALS["fit_tau"] - 3)
    start = _float(path, where, group, start_name, False)
    if k is not None and (start is None or not charges[0] <= start < charges[-1]):
        raise UsageError(f"{path}: {where}: a fit needs its {start_name} inside the table")
    text = group.get("fit_segments")
    if text is not None:
        line = next(lines, None)
        place = f"{path}:{line}: {where}" if line is not None else f"{path}: {where}"
        if k is None:
            raise UsageError(f"{place}: fit_segments without fit_k and fit_tau")
        pieces = segments(_text(text), start, charges[-1], k, tau, place)
    elif k is not None:
        pieces = [{"lower_fc": start, "upper_fc": charges[-1], "k_fc": k, "tau_ps": tau}]
    else:
        pieces = []
    return {"when": when, "level": level, "qcrit_fc": qcrit, "start_fc": start, "k_fc": k, "tau_ps": tau, "segments": pieces,
            "charges_fc": charges, "widths_ps": [round(width * PS_PER_NS, WIDTH_DECIMALS - 3) for width in widths]}


def _load(path, where, group):
    """The load a glitch group names, in fF, or None where it names none. A part of it is refused."""
    names = [name for name, _ in LOAD_DEFINES]
    if all(group.get(name) is None for name in names):
        return None
    for name in names:
        if group.get(name) is None:
            raise UsageError(f"{path}: {where}: no {name}")
    loads = {}
    for name in ("net_capacitance", "receiver_load"):
        value = _float(path, where, group, name, True)
        if value < 0:
            raise UsageError(f"{path}: {where}: {name} is negative")
        loads[name] = round(value * FF_PER_PF, DECIMALS[name] - 3)
    receiver = _text(group.get("receiver"))
    if not isinstance(receiver, str) or not receiver:
        raise UsageError(f"{path}: {where}: receiver is not a quoted cell name")
    return {"net_capacitance_ff": loads["net_capacitance"], "receiver": receiver, "receiver_load_ff": loads["receiver_load"]}


def describe_load(load):
    if load is None:
        return "no load"
    return (f"net_capacitance {load['net_capacitance_ff']:g} fF, receiver {load['receiver']}, "
            f"receiver_load {load['receiver_load_ff']:g} fF")


FILTERED_LEAVES_OUT = ("critical_charge", "fit_start_charge", "fit_k", "fit_tau", "fit_segments", "charges", "widths")


def _propagation(path, where, group, lines):
    """The receiver output's model of a glitch_propagation group, with the same keys as a state's.

    filtered_fc and extreme_v are those of a receiver that filtered the glitch up to filtered_fc,
    and such a group has no table.
    """
    filtered = _float(path, where, group, "filtered_up_to_charge", False)
    extreme = _float(path, where, group, "receiver_extreme_voltage", False)
    if filtered is None:
        if extreme is not None:
            raise UsageError(f"{path}: {where}: receiver_extreme_voltage without filtered_up_to_charge")
        found = _fitted(path, where, group, lines, "fit_start_charge")
        found["fit_start_fc"] = found.pop("start_fc")
        return {**found, "filtered_fc": None, "extreme_v": None}
    when, level = _when_level(path, where, group)
    held = [name for name in FILTERED_LEAVES_OUT if group.get(name) is not None]
    if held:
        raise UsageError(f"{path}: {where}: filtered_up_to_charge with {held[0]}, where a filtered state has no table")
    if not filtered > 0:
        raise UsageError(f"{path}: {where}: filtered_up_to_charge is not above 0")
    if extreme is None:
        raise UsageError(f"{path}: {where}: no receiver_extreme_voltage")
    return {"when": when, "level": level, "qcrit_fc": None, "fit_start_fc": None, "k_fc": None, "tau_ps": None, "segments": [],
            "charges_fc": [], "widths_ps": [], "filtered_fc": filtered, "extreme_v": extreme}


def _pair(path, place, states, propagation):
    """Each propagation model into the state of its index, when and output_level, whose load must be its own."""
    by_index = {state["index"]: state for state in states}
    for index, where, model, load in propagation:
        state = by_index.get(index)
        if state is None or (state["when"], state["level"]) != (model["when"], model["level"]):
            raise UsageError(f"{path}: {where}: no {GROUP} group ({index}) with when {model['when']!r} and "
                             f"output_level {model['level']}")
        if state["propagation"] is not None:
            raise UsageError(f"{path}: {where}: a second {PROPAGATION} group of that state")
        if load is None:
            raise UsageError(f"{path}: {where}: names no load (net_capacitance, receiver and receiver_load)")
        if load != state["load"]:
            raise UsageError(f"{path}: {where}: its load ({describe_load(load)}) is not its {GROUP} group's "
                             f"({describe_load(state['load'])})")
        state["propagation"] = {"output": state["output"], "index": index, **model}
    alone = [state["index"] for state in states if state["propagation"] is None]
    if propagation and alone:
        raise UsageError(f"{path}: {place}: {GROUP} {', '.join(map(str, alone))} without a {PROPAGATION} group, "
                         f"where other states of the pin have one")
    named = [state["index"] for state in states if state["load"] is not None and state["propagation"] is None]
    if named:
        raise UsageError(f"{path}: {place}: {GROUP} {', '.join(map(str, named))} names a load but has no {PROPAGATION} group")


def read_glitch(path):
    """{cell: [state dict]} of every glitch_generation group in a library, times in ps and charges in fC.

    Each state's segments run from the inflexion to the top of its table: one for a plain Eq. 17
    fit, those of fit_segments where it has more, and none without a fit. In a library with a
    receiver each state also holds its load (net_capacitance_ff, receiver, receiver_load_ff) and
    the propagation model of its glitch_propagation group, whose segments run from fit_start_fc.
    Without one both are None.
    """
    library = _parse(path)
    lines = iter(_segment_lines(path))
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0]) if cell.args else None
        states = found.setdefault(cell_name, [])
        for pin in cell.get_groups("pin"):
            output = _text(pin.args[0]) if pin.args else None
            place = f"cell {cell_name} pin {output}"
            pin_states, propagation = [], []
            # file order, so that each fit_segments takes its own line
            for group in pin.groups:
                if group.group_name not in (GROUP, PROPAGATION):
                    continue
                label = _text(group.args[0]) if group.args else None
                where = f"{place} {group.group_name} ({label})"
                index = _group_index(path, where, group)
                if group.group_name == PROPAGATION:
                    model = _propagation(path, where, group, lines)
                    propagation.append((index, where, model, _load(path, where, group)))
                    continue
                model = _fitted(path, where, group, lines, "inflexion_charge")
                pin_states.append({
                    "output": output, "index": index, "when": model["when"], "level": model["level"], "qcrit_fc": model["qcrit_fc"],
                    "inflexion_fc": model["start_fc"], "k_fc": model["k_fc"], "tau_ps": model["tau_ps"], "segments": model["segments"],
                    "charges_fc": model["charges_fc"], "widths_ps": model["widths_ps"],
                    "load": _load(path, where, group), "propagation": None,
                })
            _pair(path, place, pin_states, propagation)
            states += pin_states
    return found


def _table(path, where, group):
    def lines(name):
        found = group.get(name)
        if found is None:
            raise UsageError(f"{path}: {where}: no {name}")
        rows = []
        for row in found if isinstance(found, list) else [found]:
            text = _text(row)
            try:
                rows.append([float(item) for item in str(text).replace(",", " ").split()])
            except ValueError:
                raise UsageError(f"{path}: {where}: garbled {name} line {text!r}") from None
            if not all(math.isfinite(value) for value in rows[-1]):
                raise UsageError(f"{path}: {where}: {name} line {text!r} holds a non-number")
        return rows

    found = []
    for name in ("index_1", "index_2"):
        rows = lines(name)
        if len(rows) != 1:
            raise UsageError(f"{path}: {where}: {name} is not one quoted list")
        found.append(rows[0])
    values = lines("values")
    if len(values) != len(found[0]) or any(len(row) != len(found[1]) for row in values):
        raise UsageError(f"{path}: {where}: the values do not fit the index of {len(found[0])} by {len(found[1])}")
    for axis, index in zip(("index_1", "index_2"), found):
        if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
            raise UsageError(f"{path}: {where}: {axis} does not rise over at least two points")
    return found[0], found[1], values


def read_timing(path):
    """{cell: {(output, related pin): arc}} of every combinational arc in a library.

    An arc is {"sense": ..., table name: (index_1 in ns, index_2 in pF, rows of values in ns),
    "conditional": {when: the same with "sdf_cond"}}, the default group's tables at the top.
    """
    library = _parse(path)
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0]) if cell.args else None
        arcs = found.setdefault(cell_name, {})
        conditional = {}
        for pin in cell.get_groups("pin"):
            output = _text(pin.args[0]) if pin.args else None
            for group in pin.get_groups("timing"):
                related = _text(group.get("related_pin"))
                if not isinstance(related, str):
                    raise UsageError(f"{path}: cell {cell_name} pin {output}: a timing group without related_pin")
                when, condition = _text(group.get("when")), _text(group.get("sdf_cond"))
                where = f"cell {cell_name} pin {output} timing from {related}" + ("" if when is None else f" when {when}")
                if when is not None and (not isinstance(when, str) or not when.strip()):
                    raise UsageError(f"{path}: {where}: when is not a quoted condition")
                if (when is None) != (condition is None) or (when is not None and condition != when):
                    raise UsageError(f"{path}: {where}: sdf_cond must repeat when, and comes only with it")
                place = conditional.setdefault((output, related), {}) if when is not None else arcs
                key = when if when is not None else (output, related)
                if key in place:
                    raise UsageError(f"{path}: {where}: a second timing group")
                arc = place[key] = {"sense": _text(group.get("timing_sense"))}
                if when is not None:
                    arc["sdf_cond"] = condition
                for name in TIMING_TABLES:
                    tables = group.get_groups(name)
                    if len(tables) != 1:
                        raise UsageError(f"{path}: {where}: {len(tables)} {name} tables, not one")
                    arc[name] = _table(path, f"{where} {name}", tables[0])
        for (output, related), entries in conditional.items():
            if (output, related) not in arcs:
                raise UsageError(f"{path}: cell {cell_name} pin {output} timing from {related}: conditional arcs without a default arc")
            arcs[(output, related)]["conditional"] = entries
        for arc in arcs.values():
            arc.setdefault("conditional", {})
    return found


def read_functions(path):
    """{cell: {output: function}} of a library."""
    library = _parse(path)
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0]) if cell.args else None
        outputs = found.setdefault(cell_name, {})
        for pin in cell.get_groups("pin"):
            function = _text(pin.get("function"))
            if function is not None:
                if not isinstance(function, str):
                    raise UsageError(f"{path}: cell {cell_name} pin {_text(pin.args[0])}: function is not a quoted expression")
                outputs[_text(pin.args[0])] = function
    return found
