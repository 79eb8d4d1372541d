"""One interactive ngspice process that keeps a deck and its models loaded across many analyses."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import options as ngspice_options
from .errors import RunError, UsageError

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

ERRORS = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|Timestep too small|singular matrix|"
    r"no such command|no such vector|is not a valid|Undefined parameter|unable to open|can't open|"
    r"could not find a valid modelname|unknown subckt|too (few|many) parameters|iteration limit reached|"
    r"gmin stepping failed|source stepping failed|is not available|unsupported|not allowed",
    re.I | re.M,
)


class Session:
    """An ngspice process holding one deck. The output of every command is checked for errors."""

    def __init__(self, deck, folder, name="deck.cir", executable="ngspice", osdi=()):
        """osdi: compiled device models, loaded by the start-up file before the deck and its model library are read."""
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if not shutil.which(executable):
            raise UsageError(f"{executable} is not on PATH")
        for path in osdi:
            if not Path(path).is_file():
                raise UsageError(f"missing OSDI file {path}")
        self.deck = self.folder / name
        self.deck.write_text(deck)
        (self.folder / ".spiceinit").write_text(SPICEINIT + "".join(f"osdi {Path(path).resolve()}\n" for path in osdi))
        self.log = open(self.folder / "session.log", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            [executable, "-p", name], cwd=self.folder, env=environment, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        self.count = 0
        self.seconds = {}
        self.runs = {}
        try:
            loaded = self.command(["echo loaded"], kind="load")
            if any("circuit not parsed" in line.lower() for line in loaded):
                raise RunError(f"ngspice could not parse {self.deck}")
        except RunError:
            self.close()
            raise

    def command(self, lines, kind="command"):
        self.count += 1
        marker = f"@@ecglitchwatch {self.count}"
        started = time.perf_counter()
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RunError(f"ngspice has exited; see {self.folder / 'session.log'}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise RunError(f"ngspice exited during {lines[0]!r}; see {self.folder / 'session.log'}")
            if line.strip() == marker:
                break
            output.append(line)
        self.log.write("".join(output))
        self.log.flush()
        self.seconds[kind] = self.seconds.get(kind, 0.0) + time.perf_counter() - started
        self.runs[kind] = self.runs.get(kind, 0) + 1
        faults = [line.strip() for line in output if ERRORS.search(line)]
        if faults:
            raise RunError(f"ngspice: {faults[0]} (during {lines[0]!r}; deck {self.deck})")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


class Held:
    """A bench that holds one Session as self.session and closes it at the end of a with block."""

    def open_session(self, deck, wanted, name="deck.cir"):
        """Start self.session on deck in self.folder with self.kit's compiled models, and read back the options ngspice holds against wanted."""
        self.session = Session(deck, self.folder, name, osdi=self.kit.osdi_paths())
        try:
            self.options_held = ngspice_options.read_back(self.session, wanted)
        except RunError:
            self.session.close()
            raise

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
