#!/usr/bin/env python3
"""Cells, flops and area of the logic by module, from Yosys with the typical Liberty."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOP = "hawserclock_logic"
FLOP = re.compile(r"sg13g2_(s?df|dl)")
ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")


def liberty_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    path = Path(root) / LIBERTY
    if not path.is_file():
        sys.exit(f"no Liberty at {path}")
    return path


def sources(folder, commit):
    """rtl/*.sv of the working tree, or of a commit written into folder."""
    if commit is None:
        found = sorted((ROOT / "rtl").glob("*.sv"))
    else:
        names = subprocess.run(["git", "ls-tree", "--name-only", commit, "rtl/"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.split()
        found = []
        for name in names:
            if not name.endswith(".sv"):
                continue
            text = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=ROOT,
                                  capture_output=True, text=True, check=True).stdout
            path = folder / Path(name).name
            path.write_text(text)
            found.append(path)
    if not found:
        sys.exit("no rtl/*.sv")
    return [str(path) for path in found]


def synthesise(files, liberty, folder):
    yosys = shutil.which("yosys")
    if not yosys:
        sys.exit("yosys is not installed")
    report = folder / "stat.txt"
    script = (f"read_slang {' '.join(files)} --top {TOP} --keep-hierarchy; synth -top {TOP}; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
              f"tee -q -o {report} stat -liberty {liberty}")
    result = subprocess.run([yosys, "-q", "-p", script], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not report.is_file():
        sys.exit(f"yosys failed:\n{(result.stdout + result.stderr)[-4000:]}")
    return report.read_text()


def parse(text):
    """Per-instance module figures from stat -liberty: cells, flops and area."""
    modules = {}
    name = None
    listing = None
    for line in text.splitlines():
        header = re.match(r"^=== (.+) ===$", line.strip())
        if header:
            name = None if header.group(1) == "design hierarchy" else header.group(1)
            listing = None
            if name is not None:
                if name in modules:
                    raise ValueError(f"module {name} listed twice")
                modules[name] = {"cells": None, "flops": 0, "area": None}
            continue
        if name is None:
            continue
        figures = modules[name]
        area = re.match(r"^\s*Chip area for module '\\?(.+)': ([0-9.]+)\s*$", line)
        if area:
            if area.group(1) != name:
                raise ValueError(f"area of {area.group(1)} inside {name}")
            figures["area"] = float(area.group(2))
            listing = None
            continue
        if not line.strip():
            listing = None
            continue
        row = ROW.match(line)
        if row and row.group(3) == "cells":
            figures["cells"] = int(row.group(1))
            listing = "cells"
        elif row and row.group(3) == "submodules":
            listing = "submodules"
        elif listing == "cells":
            if not row or not row.group(3).startswith("sg13g2_"):
                raise ValueError(f"unparsed cell line in {name}: {line!r}")
            if FLOP.match(row.group(3)):
                figures["flops"] += int(row.group(1))
        elif listing == "submodules":
            if not row:
                raise ValueError(f"unparsed submodule line in {name}: {line!r}")
    if not modules:
        raise ValueError("no module in the report")
    for name, figures in modules.items():
        if figures["cells"] is None or figures["area"] is None:
            raise ValueError(f"module {name} lacks its cell count or area")
    if TOP not in modules:
        raise ValueError(f"no {TOP} in the report")
    return modules


def grouped(modules):
    """Instances and summed figures by module name, hierarchy kept."""
    groups = {}
    for name, figures in modules.items():
        base = name.split("$", 1)[0]
        group = groups.setdefault(base, {"instances": 0, "cells": 0, "flops": 0, "area": 0.0})
        group["instances"] += 1
        for key in ("cells", "flops", "area"):
            group[key] += figures[key]
    return groups


def table(groups):
    total = {key: sum(group[key] for group in groups.values()) for key in ("cells", "flops", "area")}
    lines = ["| Module | Instances | Cells | Flops | Area (um2) | Share of area |",
             "|---|---|---|---|---|---|"]
    for base, group in sorted(groups.items(), key=lambda item: -item[1]["area"]):
        lines.append(f"| {base} | {group['instances']} | {group['cells']:,} | {group['flops']:,} | "
                     f"{group['area']:,.0f} | {100 * group['area'] / total['area']:.1f}% |")
    lines.append(f"| total | | {total['cells']:,} | {total['flops']:,} | {total['area']:,.0f} | |")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", help="commit to read rtl/*.sv from, the working tree when left out")
    arguments = parser.parse_args()
    liberty = liberty_path()
    with tempfile.TemporaryDirectory() as folder:
        files = sources(Path(folder), arguments.commit)
        text = synthesise(files, liberty, Path(folder))
    try:
        modules = parse(text)
    except ValueError as error:
        sys.exit(f"stat report not read: {error}")
    rows, total = table(grouped(modules))
    print(rows)
    print(f"cells = {total['cells']}")
    print(f"flops = {total['flops']}")
    print(f"area_um2 = {total['area']:.0f}")


if __name__ == "__main__":
    main()
