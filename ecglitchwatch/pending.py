"""The pending list: rows that may stand there, and the run's misses that must."""

import fnmatch
import re
from pathlib import Path

from . import kits
from .errors import UsageError

# accuracy gates never wait on the list
ACCURACY = ("*:spec:glitch_*", "*:arcs", "*:arcs:*", "*:reference", "*:reference:*", "*held_out*", "*timed_path*", "*kit_median*", "node:solver*")


def read(path):
    """Rows as (line, key, reason). A row without a reason, or a key with spaces, is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise UsageError(f"missing pending list {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not found or ":" not in found[1]:
            raise UsageError(f"{path}:{number}: a row is KEY REASON, with a KEY of NAME:CHECK[:ITEM]")
        rows.append((number, found[1], found[2]))
    return rows


def _cell_rows(path, kit, check, fields, what):
    """The kit's rows of one check keyed CELL/CORNER/..., as tuples of the key's fields.

    Rows of another kit's cells are that kit's; a row of the wrong shape, whose cell is in no kit,
    or whose corner is not its kit's, is an error.
    """
    found = set()
    for number, key, _ in read(path):
        if key.startswith(f"{check}:"):
            parts = key.removeprefix(f"{check}:").split("/")
            if len(parts) != len(fields) or not all(re.fullmatch(r"\w+", part) for part in parts):
                raise UsageError(f"{path}:{number}: a {check} row names {what}, as {check}:{'/'.join(fields)}")
            owner = kits.of_cell(parts[0])
            if owner is None:
                raise UsageError(f"{path}:{number}: {parts[0]} is a cell of no kit")
            owner.corner(parts[1])
            if owner is kit:
                found.add(tuple(parts))
    return found


def timing_left_out(path, kit):
    """{(cell, corner)} of the kit whose timing stands on the list as timing:kit:CELL/CORNER, which the Liberty leaves out."""
    return _cell_rows(path, kit, "timing:kit", ("CELL", "CORNER"), "one cell and one corner")


def conditions_left_out(path, kit):
    """{(cell, corner, output, related)} of the kit whose conditional arcs stand on the list as
    timing:when:CELL/CORNER/OUTPUT/RELATED, which the Liberty leaves out; the arc keeps its default group."""
    return _cell_rows(path, kit, "timing:when", ("CELL", "CORNER", "OUTPUT", "RELATED"), "one arc of a cell at a corner")


def accuracy_rows(rows):
    return [(number, key) for number, key, _ in rows if any(fnmatch.fnmatchcase(key, pattern) for pattern in ACCURACY)]


def miss_key(miss):
    """The pending key of a miss line: 'table CELL CORNER: ...', 'fit', 'propagation_fit' or 'solver' followed by CELL CORNER OUTPUT STATE,
    'timing' or 'when' followed by CELL CORNER OUTPUT RELATED, 'kit CELL CORNER: ...', or 'paths SHORT/CORNER KIND: ...'."""
    words = miss.split(":")[0].split()
    if len(words) == 5 and words[0] == "timing":
        return f"timing:between:{words[1]}/{words[2]}/{words[3]}/{words[4]}"
    if len(words) == 5 and words[0] == "when":
        return f"timing:when:{words[1]}/{words[2]}/{words[3]}/{words[4]}"
    if len(words) == 3 and words[0] == "kit":
        return f"timing:kit:{words[1]}/{words[2]}"
    if len(words) == 3 and words[0] == "table":
        owner = kits.of_cell(words[1])
        if owner is None:
            raise UsageError(f"miss line of a cell of no kit: {miss!r}")
        return f"{owner.short}:liberty:{words[1]}/{words[2]}/present"
    if len(words) == 5 and words[0] in ("fit", "propagation_fit"):
        return f"glitch:{words[0]}:{words[1]}/{words[2]}/{words[3]}/{words[4]}"
    if len(words) == 5 and words[0] == "solver":
        return f"node:solver:{words[1]}/{words[2]}/{words[3]}/{words[4]}"
    if len(words) == 3 and words[0] == "paths":
        parts = words[1].split("/")
        owner = {entry.short: entry for entry in kits.KITS.values()}.get(parts[0])
        if len(parts) != 2 or owner is None:
            raise UsageError(f"a paths miss names a kit's short name and one of its corners, as paths SHORT/CORNER: {miss!r}")
        owner.corner(parts[1])
        return f"paths:{words[2]}:{words[1]}"
    raise UsageError(f"unparsed miss line: {miss!r}")


def unlisted(misses, rows):
    keys = [key for _, key, _ in rows]
    return [miss for miss in misses if not any(fnmatch.fnmatchcase(miss_key(miss), key) for key in keys)]


def check(pending_path, misses_paths=()):
    """Problems with the list, each a line; an empty list is a pass."""
    rows = read(pending_path)
    problems = [f"{pending_path}:{number}: {key} is an accuracy gate, which fails CI and never waits on the list"
                for number, key in accuracy_rows(rows)]
    for path in [misses_paths] if isinstance(misses_paths, (str, Path)) else misses_paths or ():
        try:
            misses = [line for line in Path(path).read_text().splitlines() if line.strip()]
        except OSError as error:
            raise UsageError(f"missing misses report {path}: {error.strerror}") from None
        problems += [f"{miss} is not on {pending_path} (as {miss_key(miss)})" for miss in unlisted(misses, rows)]
    return problems
