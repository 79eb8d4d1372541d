"""The conditions of a run, recorded in its results and baseline header, and their comparison.

A condition is one `name: value` pair: the ngspice version and our session settings, every
ngspice option as ngspice holds it, the step, load and strike taus, the netlist and its digest,
the PDK's version file, a SHA-256 of every model file that a corner's header reads, in the
order ngspice reads them, and one of every compiled (OSDI) device model that the sessions load.
The diff compares the run's conditions with the baseline's and reports every difference, so a
shift can be put down to its cause.
"""

import hashlib
import json
import re
from pathlib import Path

from . import kits
from .errors import UsageError
from .session import SPICEINIT

NETLIST_KIND = "C-extracted kit layout (signoff extract, parasitics c)"
# names that hold one corner's files, with the corner as their second word
CORNER_SCOPED = ("models", "model")
NAME = re.compile(r"[A-Za-z][\w.]*( [\w./+-]+)*")
MARKER = "# conditions of the run, one name: value each"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def pdk_version(kit):
    """The PDK's version file, in short, or a plain statement that it has none."""
    if not kit.version_file:
        return "no version file"
    path = kit.root() / kit.version_file
    if not path.exists():
        return f"no {kit.version_file}"
    try:
        data = json.loads(path.read_text())
        parts = [f"open_pdks {data['build']['open_pdks']}", f"sky130_fd_pr {data['primitive']['sky130_fd_pr']}",
                 f"{kit.name} {data['stdcells'][kit.name]}"]
    except (ValueError, KeyError, TypeError) as error:
        raise UsageError(f"garbled PDK version file {path}: {error!r}") from None
    return f"{', '.join(parts)} ({kit.version_file})"


def _relative(kit, path):
    try:
        return str(Path(path).relative_to(kit.root()))
    except ValueError:
        return str(path)


def setup_conditions(setup):
    """[(name, value)] of the strike bench's setup; a fan-out or a receiver adds its gates and the digest of their netlist.

    With a receiver, load_fF is the net capacitance between the struck output and the receiver.
    """
    found = [("load_fF", f"{setup.load_ff:g}"), ("tau_alpha_ps", f"{setup.tau_alpha_ps:g}"), ("tau_beta_ps", f"{setup.tau_beta_ps:g}")]
    if setup.fanout is not None:
        found += [("fanout", setup.fanout.describe()), (f"fanout netlist {setup.fanout.cell}", f"sha256 {digest(setup.fanout.netlist)}")]
    if setup.receiver is not None:
        found += [("receiver", setup.receiver.cell), ("receiver_load_fF", f"{setup.receiver.load_ff:g}"),
                  (f"receiver netlist {setup.receiver.cell}", f"sha256 {digest(setup.receiver.netlist)}")]
    return found


def gather(kit, corner, cell_name, netlist, options, held, ngspice, setup):
    """[(name, value)] of one cell at one corner; held is every table option as ngspice holds it, setup the strike bench's load and taus."""
    files = kits.model_files(kit, corner)
    listed = [(_relative(kit, path), digest(path)) for path in files]
    together = hashlib.sha256("".join(f"{name} {value}\n" for name, value in listed).encode()).hexdigest()
    return [
        ("ngspice", ngspice),
        ("session", "; ".join(SPICEINIT.strip().splitlines())),
        *[(f"option {name}", text) for name, text in sorted(held.items())],
        ("step_ps", f"{options.step_ps:g}"),
        *setup_conditions(setup),
        ("netlist kind", NETLIST_KIND),
        (f"netlist {cell_name}", f"sha256 {digest(netlist)}"),
        ("pdk", pdk_version(kit)),
        (f"models {corner.name}", f"{kit.models} section {corner.process}, {len(listed)} files in read order, sha256 {together}"),
        *[(f"model {corner.name} {name}", f"sha256 {value}") for name, value in listed],
        *osdi_conditions(kit),
    ]


def osdi_conditions(kit):
    """[(name, value)] of the compiled device models that the sessions load, in their load order; none for a kit without them."""
    paths = kit.osdi_paths()
    if not paths:
        return []
    return [("osdi", f"{len(paths)} files in load order: {', '.join(path.name for path in paths)}"),
            *[(f"osdi {_relative(kit, path)}", f"sha256 {digest(path)}") for path in paths]]


def merge(results):
    """One list of conditions over a cell's corner results; a name with two values is an error."""
    merged = {}
    for result in results:
        for name, value in result["conditions"]:
            if merged.setdefault(name, value) != value:
                raise UsageError(f"{result['cell']}: condition {name} is {merged[name]!r} at one corner and {value!r} at {result['corner']}")
    return list(merged.items())


def lines(conditions):
    return [MARKER] + [f"# {name}: {value}" for name, value in conditions]


def parse_line(line, path, number):
    """(name, value) of one `# name: value` header line; anything else fails with its file and line."""
    name, colon, value = line[1:].strip().partition(": ")
    if not line.startswith("# ") or not colon or not NAME.fullmatch(name) or not value.strip():
        raise UsageError(f"{path}:{number}: garbled condition line {line!r}, where a `# name: value` line belongs")
    return name, value.strip()


def scoped(name, corners):
    """Whether a condition belongs to the given corners (every condition not held by one corner does)."""
    words = name.split()
    return not (words[0] in CORNER_SCOPED and len(words) > 1 and words[1] not in corners)


def compare(old, new, corners):
    """[(name, old value or None, new value or None)] of every condition that differs, in the run's order.

    old is the baseline's {name: value}, or None where the baseline records none, which is one
    difference named conditions. Conditions of other corners than the run's are left out.
    """
    new = {name: value for name, value in new.items() if scoped(name, corners)}
    if old is None:
        return [("conditions", None, f"{len(new)} recorded")]
    old = {name: value for name, value in old.items() if scoped(name, corners)}
    found = [(name, old.get(name), value) for name, value in new.items() if old.get(name) != value]
    found += [(name, value, None) for name, value in old.items() if name not in new]
    return found


def short_name(name):
    """The name a verdict line gives a changed condition: the option alone, or the models of a corner."""
    words = name.split()
    if words[0] == "option":
        return words[1]
    if words[0] in CORNER_SCOPED and len(words) > 1:
        return f"models {words[1]}"
    return name


def changed(differences):
    names = []
    for name, *_ in differences:
        short = short_name(name)
        if short not in names:
            names.append(short)
    return names


def render(differences_by_cell):
    """The Conditions block: each difference, old and new side by side with the cells it holds for, or 'same conditions'."""
    grouped = {}
    for cell, differences in differences_by_cell.items():
        for difference in differences:
            grouped.setdefault(difference, []).append(kits.base_name(cell))
    if not grouped:
        return "Conditions: same conditions\n"
    text = ["Conditions: baseline -> run"]
    for (name, old, new), cells in grouped.items():
        before = "missing in the baseline" if old is None else old
        after = "missing in the run" if new is None else new
        text.append(f"  {name}: {before} -> {after} ({', '.join(cells)})")
    return "\n".join(text) + "\n"
