"""Deck writing and ngspice runs shared by the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from hawserclock.fingers import FingerError, simulation_netlist

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ngspice falls back from dynamic to true gmin stepping and then to source stepping at the first
# operating point, so only a failed source stepping, the last of them, counts
FAILURES = (r"^\s*error", r"timestep too small", r"source stepping failed", r"iteration limit", r"aborted",
            r"could not find", r"unknown subckt", r"no such vector", r"measure .* failed", r"not found")


class BenchError(RuntimeError):
    pass


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def failed(name):
    """A figure that the run could not reach, printed so that its row counts as unmet."""
    print(f"{name} = failed", flush=True)


def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def pwl(points):
    return " ".join(f"{time:.6g} {value}" for time, value in points)


def level(bit):
    return "{vdd}" if bit else "0"


class Corner:
    """The corner's header, cell netlist and the kit's standard cells, checked for the leaves a bench needs."""

    def __init__(self, leaves):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        self.kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        for path in (self.header, self.cells, self.kit):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.text = self.cells.read_text()
        present = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", self.text, re.M | re.I)}
        missing = [leaf for leaf in leaves if leaf not in present]
        if missing:
            raise BenchError("not in the netlist: " + " ".join(missing))
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.simulated = self.cells
        if os.environ.get("SIGNOFF_DIR"):
            self.simulated = merged_netlist(self.cells, os.environ["SIGNOFF_DIR"])

    def includes(self, *files):
        """Header, cells and kit, then project files given relative to the repository."""
        lines = [f".include {self.header}", f".include {self.simulated}", f".include {self.kit}"]
        for name in files:
            path = ROOT / name
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            lines.append(f".include {path}")
        return lines


def merged_netlist(cells, folder):
    """The netlist that ngspice reads, with the extracted fingers of a device merged."""
    try:
        path, before, after = simulation_netlist(cells, folder)
    except FingerError as failure:
        raise BenchError(f"{cells}: {failure}") from None
    # a note, not a figure, so that no row reads it
    print(f"netlist: {before} plain MOS lines given to ngspice as {after}, parallel fingers merged", flush=True)
    return path


def run(folder, name, deck):
    """Run one deck in batch mode with its own log; returns the log text and the CPU seconds spent.

    stderr goes to a file of its own, because its notes would otherwise land inside echoed lines.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with open(log, "w") as output, open(notes, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    spent = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    for source in (text, notes.read_text(errors="replace")):
        for pattern in FAILURES:
            hit = re.search(pattern, source, re.I | re.M)
            if hit:
                line = source[source.rfind("\n", 0, hit.start()) + 1:source.find("\n", hit.end())]
                raise BenchError(f"{name}: {line.strip()} (see {log})")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BenchError(f"{name}: ngspice exited {code}, see {log}")
    return text, spent
