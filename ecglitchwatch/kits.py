"""Kit table, corners and the expanded model headers."""

import gzip
import math
import os
import re
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import UsageError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # the section of the kit's model library
    vdd: float
    temp: float
    kit_liberty: str


@dataclass(frozen=True)
class Kit:
    name: str
    short: str  # names the kit's libraries, fragment and baseline folders and signoff configuration
    pdk: str  # the folder of the device models under PDK_ROOT
    models: str
    lef: str
    supplies: dict
    # the strike's return nodes: a source on an output held high returns to low_body, one held low to high_body. A body
    # that is not a rail is a well pin in the Liberty; one that is a rail (SG13G2's VDD and VSS) is that rail's pin
    high_body: str
    low_body: str
    corners: tuple
    cells: tuple
    sample: tuple = ()
    studied: tuple = ()  # kit cells that studies characterise, never written to the Liberty or the baselines
    extracted: str = "build/extracted/{cell}.spice"
    devices: dict = field(default_factory=dict)
    liberty: str = ""  # the kit's Liberty of a corner, by its conditions; read for the index ranges only
    version_file: str = ""  # the PDK's own version record, under its root
    views: str = ""  # the folder of the cell views (LEF, kit Liberty) under PDK_ROOT, where not the models' folder
    out: str = "build"  # the default folder of the kit's runs
    power: str = "VPWR"  # the supply pins that hold an output high and low
    ground: str = "VGND"
    osdi: tuple = ()  # compiled device models under the models' folder, loaded before the model library in this order
    prefix: str = ""  # what the library's cell names start with, where not the kit's name and two underscores
    receiver: str = ""  # the kit's smallest inverter, the gate behind every struck output of a run with --receiver

    @property
    def cell_prefix(self):
        return self.prefix or f"{self.name}__"

    def base_name(self, cell):
        """The cell's name within its library, such as xor2_1."""
        return cell.removeprefix(self.cell_prefix)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise UsageError(f"unknown corner {name!r} for kit {self.name} (known: {known})")

    def check_cell(self, cell):
        if cell not in self.cells:
            raise UsageError(f"unknown cell {cell!r} for kit {self.name} (known: {', '.join(self.cells)})")
        return cell

    def check_known(self, cell):
        """A cell of the library, one that a study characterises or the kit's receiver."""
        known = self.cells + self.studied + tuple(name for name in (self.receiver,) if name and name not in self.studied)
        if cell not in known:
            raise UsageError(f"unknown cell {cell!r} for kit {self.name} (known: {', '.join(known)})")
        return cell

    def rail(self, level):
        """The supply port that holds an output at level (VPWR for high, VGND for low in hd, VDD and VSS in SG13G2)."""
        pin, value = {"high": (self.power, "vdd"), "low": (self.ground, "0")}.get(level, (None, None))
        if pin is None or self.supplies.get(pin) != value:
            raise UsageError(f"kit {self.name} has no rail for the level {level!r}")
        return pin

    def strike_return(self, level):
        """The node that a strike source on an output held at level returns to."""
        pin = {"high": self.low_body, "low": self.high_body}.get(level)
        if pin is None or pin not in self.supplies:
            raise UsageError(f"kit {self.name} has no strike return for the level {level!r}")
        return pin

    def osdi_paths(self):
        """The compiled device models that a session loads, in their order; a missing one fails with its path."""
        return [self.path(relative) for relative in self.osdi]

    def root(self, folder=None):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / (folder or self.pdk)

    def path(self, relative, folder=None):
        found = self.root(folder) / relative
        if not found.exists():
            raise UsageError(f"missing PDK file {found}")
        return found

    def view_path(self, relative):
        return self.path(relative, self.views)

    def kit_liberty(self, corner):
        return self.view_path(self.liberty.format(conditions=corner.kit_liberty))

    def netlist(self, cell, project="."):
        found = Path(project) / self.extracted.format(cell=cell)
        if not found.exists():
            raise UsageError(f"missing extracted netlist {found} (run: signoff extract {self.configuration} {cell})")
        return found

    @property
    def configuration(self):
        return f"signoff/{self.short}.toml"

    def baselines(self, root="."):
        return Path(root) / "baselines" / self.short

    def fragments(self, root, corner_name):
        """The folder of the kit's Liberty fragments of a corner, under root's liberty/cells/."""
        return Path(root) / "liberty" / "cells" / self.short / corner_name


def read_text(path):
    """A kit file's text, gunzipped where its name ends in .gz; a missing or garbled file fails with its path."""
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt", errors="replace") as handle:
                return handle.read()
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise UsageError(f"missing PDK file {path}") from None
    except (OSError, EOFError, zlib.error) as error:
        raise UsageError(f"{path}: garbled: {error}") from None


NOMINAL = (("nom_voltage", "vdd", "V"), ("nom_temperature", "temp", "C"))


def check_kit_liberty(kit_entry, corner, text, path):
    """Refuse a kit Liberty whose header does not hold the corner's voltage and temperature.

    The header is the text before the first cell group. A row whose corners point at each
    other's conditions fails here, before any range is read from the wrong tables.
    """
    cell = re.search(r"(?m)^[ \t]*cell[ \t]*\(", text)
    head = text[:cell.start()] if cell else text
    for attribute, field_name, unit in NOMINAL:
        found = re.findall(rf"(?m)^[ \t]*{attribute}[ \t]*:[ \t]*([^;\n]*?)[ \t]*;", head)
        if not found:
            raise UsageError(f"{path}: no {attribute} in the library header")
        if len(found) > 1:
            raise UsageError(f"{path}: {attribute} given {len(found)} times in the library header")
        written = found[0].strip("\"'")
        try:
            value = float(written)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise UsageError(f"{path}: {attribute} {found[0]!r} is not a number")
        wanted = getattr(corner, field_name)
        if not math.isclose(value, wanted, rel_tol=0, abs_tol=1e-9):
            raise UsageError(f"{path}: {attribute} is {value:.10g} {unit}, not the {wanted:.10g} {unit} of corner {corner.name} "
                             f"of kit {kit_entry.name}")


HD = Kit(
    name="sky130_fd_sc_hd",
    short="hd",
    pdk="sky130A",
    models="libs.tech/combined/sky130.lib.spice",
    lef="libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
    high_body="VPB",
    low_body="VNB",
    corners=(
        Corner("tt", "tt", 1.80, 25, "tt_025C_1v80"),
        Corner("ss", "ss", 1.60, 100, "ss_100C_1v60"),
        Corner("ff", "ff", 1.95, -40, "ff_n40C_1v95"),
    ),
    cells=tuple(f"sky130_fd_sc_hd__{name}" for name in ("a21oi_1", "mux2_2", "fa_1", "nand3_4", "xor2_1", "inv_8")),
    # nand3_4 left the CI sample when hdll arrived; the restoring-length fault still checks it, clean and planted
    sample=tuple(f"sky130_fd_sc_hd__{name}" for name in ("inv_8", "xor2_1")),
    studied=tuple(f"sky130_fd_sc_hd__{name}" for name in ("inv_1", "inv_2", "inv_4", "nand2_1", "nor2_1")),
    devices={"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"},
    liberty="libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{conditions}.lib",
    version_file=".config/nodeinfo.json",
    receiver="sky130_fd_sc_hd__inv_1",
)

# the hdll twins: hd's devices and model sections, the cell views and the kit Liberty of their own kit folder, and the
# corners of that Liberty (ss and ff at other voltages and temperatures than hd's)
HDLL = Kit(
    name="sky130_fd_sc_hdll",
    short="hdll",
    pdk="sky130A",
    views="sky130_fd_sc_hdll",
    models="libs.tech/combined/sky130.lib.spice",
    lef="lef/sky130_fd_sc_hdll_merged.lef",
    supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
    high_body="VPB",
    low_body="VNB",
    corners=(
        Corner("tt", "tt", 1.80, 25, "tt_025C_1v80"),
        Corner("ss", "ss", 1.44, -40, "ss_n40C_1v44"),
        Corner("ff", "ff", 1.95, 100, "ff_100C_1v95"),
    ),
    cells=tuple(f"sky130_fd_sc_hdll__{name}" for name in ("a21oi_1", "mux2_2", "nand3_4", "xor2_1", "inv_8")),
    sample=("sky130_fd_sc_hdll__inv_8",),
    devices={"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"},
    liberty="nldm/sky130_fd_sc_hdll__{conditions}.lib.gz",
    version_file=".config/nodeinfo.json",
    out="build/hdll",
    receiver="sky130_fd_sc_hdll__inv_1",
)

# IHP's SG13G2: PSP 103 models run from the kit's compiled OSDI files, loaded as signoff's decks load them; each transistor
# is a subcircuit around them with its body on its own rail, so the strikes return to the rails and the Liberty has no
# well pins
SG13G2 = Kit(
    name="sg13g2_stdcell",
    short="sg13g2",
    pdk="ihp-sg13g2",
    views="ihp-sg13g2/libs.ref/sg13g2_stdcell",
    models="libs.tech/ngspice/models/cornerMOSlv.lib",
    lef="lef/sg13g2_stdcell.lef",
    supplies={"VDD": "vdd", "VSS": "0"},
    high_body="VDD",
    low_body="VSS",
    power="VDD",
    ground="VSS",
    corners=(
        Corner("tt", "mos_tt", 1.20, 25, "typ_1p20V_25C"),
        Corner("ss", "mos_ss", 1.08, 125, "slow_1p08V_125C"),
        Corner("ff", "mos_ff", 1.32, -40, "fast_1p32V_m40C"),
    ),
    cells=tuple(f"sg13g2_{name}" for name in ("a21oi_1", "mux2_2", "nand3_1", "xor2_1", "inv_8")),
    sample=("sg13g2_inv_8",),
    devices={"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos"},
    liberty="lib/sg13g2_stdcell_{conditions}.lib",
    osdi=tuple(f"libs.tech/ngspice/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")),
    prefix="sg13g2_",
    out="build/sg13g2",
    receiver="sg13g2_inv_1",
)

KITS = {HD.name: HD, HDLL.name: HDLL, SG13G2.name: SG13G2}


def of_cell(cell):
    """The kit whose library or studies hold the cell, or None."""
    for entry in KITS.values():
        if cell in entry.cells + entry.studied:
            return entry
    return None


def receiver(kit_entry, cell=None):
    """The receiver cell of a run on kit_entry: its row's, or cell where that is it; any other cell is an error."""
    if cell is None or cell == kit_entry.receiver:
        return kit_entry.receiver
    known = ", ".join(f"{entry.receiver} ({entry.name})" for entry in KITS.values())
    owner = next((entry for entry in KITS.values() if entry.receiver == cell), None)
    where = f"the receiver of {owner.name}, not of {kit_entry.name}" if owner else "no kit's receiver"
    raise UsageError(f"receiver {cell!r} is {where} (known receivers: {known})")


def base_name(cell):
    """A cell's name within its kit's library (xor2_1), or the name as given for a cell of no kit."""
    found = of_cell(cell)
    return found.base_name(cell) if found else cell


def kit(name):
    if name not in KITS:
        raise UsageError(f"unknown kit {name!r} (known: {', '.join(KITS)})")
    return KITS[name]


def model_lines(kit_entry, process):
    """The corner's section of the combined model library, written out as plain cards.

    ngspice loads the models in about 2.5 s this way, against about 10 s through .lib.
    """
    library = kit_entry.path(kit_entry.models)
    return list(_section(library, process))


SECTION = r"^[ \t]*\.lib[ \t]+{name}[ \t]*$(.*?)^[ \t]*\.endl"


def _read_model(path):
    if not path.exists():
        raise UsageError(f"missing model file {path}")
    return path.read_text(errors="replace")


def _section_text(path, name):
    """The text of a model file's section; .lib and .LIB alike, indented or not."""
    found = re.search(SECTION.format(name=re.escape(name)), _read_model(path), re.S | re.M | re.I)
    if not found:
        raise UsageError(f"{path} has no section {name}")
    return found[1]


def _section(path, name):
    """The cards of a section, its .lib and .include cards followed.

    Every other line but comments and blank ones is copied, continuation lines and instances included.
    """
    for line in _section_text(path, name).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        card = words[0].lower() if words else ""
        if card == ".lib" and len(words) >= 3:
            yield from _section(path.parent / words[1], words[2])
        elif card == ".include" and len(words) >= 2:
            yield f".include {path.parent / words[1]}"
        elif card and not card.startswith("*"):
            yield line.strip()


def model_files(kit_entry, corner):
    """Every file that the corner's header makes ngspice read, once each in the order first read.

    That is the model library (whose section cards the header copies) and, depth first, every
    file included from it and from those files.
    """
    found = []

    def card_words(line):
        return [word.strip("\"'") for word in line.split()]

    def section(path, name):
        if path not in found:
            found.append(path)
        walk(path, _section_text(path, name))

    def walk(path, text):
        for line in text.split("\n"):
            words = card_words(line)
            if len(words) >= 3 and words[0].lower() == ".lib":
                section(Path(os.path.normpath(path.parent / words[1])), words[2])
            elif len(words) >= 2 and words[0].lower() == ".include":
                included = Path(os.path.normpath(path.parent / words[1]))
                if included not in found:
                    found.append(included)
                    walk(included, _read_model(included))

    section(kit_entry.path(kit_entry.models), corner.process)
    return found


def header(kit_entry, corner):
    lines = [f"* models: {kit_entry.models} section {corner.process}", *model_lines(kit_entry, corner.process)]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
