"""Command bench: plays the corner's glitch models back against fresh strikes in ngspice.

A receiver that the models name is struck from its netlist extracted in this project.
"""

import os
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from ecglitchwatch import kits, playback  # noqa: E402
from ecglitchwatch.errors import BenchError  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "--kit":
        print("usage: playback.py --kit KIT LIBERTY", file=sys.stderr)
        return 2
    try:
        kit = kits.kit(argv[1])
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            print(f"playback: {', '.join(missing)} not set; run it through signoff", file=sys.stderr)
            return 2
        corner = kit.corner(os.environ["SIGNOFF_CORNER"])
        try:
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        except (ValueError, OSError) as error:
            print(f"playback: garbled corner from signoff: {error}", file=sys.stderr)
            return 2
        if abs(vdd - corner.vdd) > 1e-9 or abs(temp - corner.temp) > 1e-9:
            print(f"playback: corner {corner.name} of {kit.name} is {corner.vdd} V {corner.temp} C here, but signoff runs it at "
                  f"{os.environ['SIGNOFF_VDD']} V {os.environ['SIGNOFF_TEMP']} C", file=sys.stderr)
            return 2
        rows, figures = playback.play(argv[2], corner, header, os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]) / "playback",
                                      kit, PROJECT)
    except BenchError as error:
        print(f"playback: {error}", file=sys.stderr)
        return error.exit_code
    for row in rows:
        print(playback.describe(row))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
