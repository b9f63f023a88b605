#!/usr/bin/env python3
"""Writes the results tables of doc/datasheet.md from one sign-off run.

usage: scripts/datasheet_tables.py BUILD_SIGNOFF_DIR "RUN NAME" [doc/datasheet.md]
BUILD_SIGNOFF_DIR is build/signoff of the run (with hawserclock/ and ring/ under it).
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BEGIN = "<!-- results: written by scripts/datasheet_tables.py from one sign-off run, do not edit by hand -->"
END = "<!-- end of results -->"
README_BEGIN = "<!-- short results: written by scripts/datasheet_tables.py from one sign-off run, do not edit by hand -->"
README_END = "<!-- end of short results -->"


def replace_between(path, begin, end, lines):
    body = path.read_text()
    if begin not in body or end not in body:
        fail(f"{path} has no results markers")
    head, rest = body.split(begin, 1)
    path.write_text(head + "\n".join(lines) + rest.split(end, 1)[1])

# what each bench simulates, for the table's last column
SIMULATED = {
    "channel": "AC sweep of the board model",
    "driver": "154 UI a corner, 16 de-emphasis codes",
    "offset": "20 mismatch samples, a coarse ramp each and a fine ramp for readings of 12 mV or more",
    "steering": "eight code pairs of the clock path a corner",
    "lane": "{bits} bits compared a corner after settling",
    "model": "one training from a wrong band, eye over 1024 bits a lane",
    "logic": "RTL cases on the model, reset test in Icarus",
    "flow": "one run of the stock flow, slow and fast corners",
    "ring": "ring locked to the forwarded clock with its lane loads, 20 ns judged after 166 ns a corner",
}
MODEL_ROWS = {"training_time", "wake_time"}
COMPARED_ROWS = {"model_eye_height", "model_eye_width"}


def fail(message):
    sys.exit(f"datasheet_tables: {message}")


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        fail(f"missing {path}")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if not record.get("row") or record.get("value") in (None, ""):
                fail(f"{path}: incomplete line {record}")
            where = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(where, []).append(
                (float(record["value"]), record.get("netlist", "")))
    return values


def read_log(path):
    figures = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            match = re.match(r"^\s*([A-Za-z0-9_]+)\s*=\s*(-?[0-9.eE+-]+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return "printed"


def worst(spec, samples):
    numbers = [value for value, _ in samples]
    if "max" in spec and "min" not in spec:
        return max(numbers)
    if "min" in spec and "max" not in spec:
        return min(numbers)
    return max(numbers, key=lambda value: abs(value))


def met(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def drawn_cells(config):
    """Cells that each bench of a configuration simulates from their extracted layout."""
    path = ROOT / "signoff" / f"{config}.toml"
    if not path.is_file():
        return {}
    settings = tomllib.loads(path.read_text())
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    return {bench["name"]: sorted(drawn & set(bench.get("cell", []))) for bench in settings.get("bench", [])}


def source(name, bench, netlists, drawn=()):
    kind = "extracted ring" if "extracted" in " ".join(netlists) else "schematic"
    if kind == "schematic" and drawn:
        kind = "schematic, " + ", ".join(drawn) + " extracted"
    if name in MODEL_ROWS:
        return "model, parameters from schematic block runs" if kind == "schematic" else \
            f"model, parameters from block runs ({kind})"
    if name in COMPARED_ROWS:
        return f"model against {kind}"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    if bench == "ring":
        return "extracted ring"
    return kind


def rows(config, folder, pending):
    limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
    values = read_values(folder) if folder.is_dir() else {}
    drawn = drawn_cells(config)
    lines = []
    for spec in limits.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        found = values.get(name, {})
        cells, statuses, netlists = [], [], []
        for corner in CORNERS:
            samples = found.get(corner)
            if not samples:
                cells.append("")
                continue
            value = worst(spec, samples)
            netlists += [netlist for _, netlist in samples]
            cells.append(f"{value:.4g}")
            statuses.append(met(spec, value))
        key = f"{config}:spec:{name}"
        if not statuses:
            status = "pending" if key in pending else "not measured"
        elif spec.get("stretch"):
            status = "stretch, met" if all(statuses) else "stretch, not met"
        elif all(statuses):
            status = "met"
        else:
            status = "not met, pending" if key in pending else "not met"
        simulated = SIMULATED.get(bench, "")
        if bench == "lane":
            bits = sorted({int(count) for samples in values.get("prbs_bits", {}).values() for count, _ in samples})
            if not bits:
                simulated = simulated.format(bits="the")
            else:
                simulated = simulated.format(bits=f"{bits[0]}" if len(bits) == 1 else f"{bits[0]} to {bits[-1]}")
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) +
                     f" | {source(name, bench, netlists, drawn.get(bench, ())) if statuses else ''} | {simulated} | {status} |")
    return lines


def short_rows(config, folder, pending):
    limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
    values = read_values(folder) if folder.is_dir() else {}
    lines = []
    for spec in limits.get("spec", []):
        name = spec["name"]
        samples = [(corner, value) for corner, found in values.get(name, {}).items() for value, _ in found]
        key = f"{config}:spec:{name}"
        if not samples:
            lines.append(f"| {name} | {limit_text(spec)} | | | {'pending' if key in pending else 'not measured'} |")
            continue
        value = worst(spec, [(value, "") for _, value in samples])
        corner = next(corner for corner, found in samples if found == value)
        status = "met" if all(met(spec, found) for _, found in samples) else \
            ("not met, pending" if key in pending else "not met")
        if spec.get("stretch"):
            status = "stretch, " + status
        lines.append(f"| {name} | {limit_text(spec)} | {value:.4g} | {corner} | {status} |")
    return lines


def energy(folder):
    log = read_log(folder / "spec" / "lane" / "tt" / "command.log")
    names = [("power_tx_mw", "transmit bit and its pads"), ("power_rx_mw", "receive bit"),
             ("power_clock_mw", "clock driver and its pads"), ("power_pll_mw", "bias block, PLL, clock receiver")]
    if not all(name in log for name, _ in names) or "energy_pj_per_bit" not in log:
        return ["Energy breakdown: not in this run's lane log at tt."]
    lines = ["| Supply | Power (mW) | Counted share | pJ/bit |", "|---|---|---|---|"]
    legs = log.get("power_bias_legs_mw", 0.0)
    ui_ns = 1.25
    shares = {"power_tx_mw": 1.0, "power_rx_mw": 1.0, "power_clock_mw": 1 / 8, "power_pll_mw": 1 / 8}
    total = 0.0
    for name, label in names:
        power = log[name]
        counted = power * shares[name]
        if name == "power_pll_mw":
            counted = (power - legs) / 8 + legs
            label += f" ({legs:.3f} mW of bias legs counted whole)"
        total += counted * ui_ns
        lines.append(f"| {label} | {power:.3f} | {'all' if shares[name] == 1 else 'one eighth'} | {counted * ui_ns:.2f} |")
    lines.append(f"| sum | | | {total:.2f} (bench: {log['energy_pj_per_bit']:.2f}) |")
    return lines


def cpu_table(build):
    """CPU seconds a bench run, read from the cpu_s line of every bench log under the run."""
    groups = {}
    for config in sorted(path for path in build.iterdir() if path.is_dir()):
        for log in sorted(config.rglob("*.log")):
            if log.name not in ("command.log", "post.log"):
                continue
            figures = read_log(log)
            if "cpu_s" not in figures:
                continue
            parts = log.relative_to(config).parts
            fault = "faults" in parts
            index = parts.index("spec") if "spec" in parts else None
            if index is None or index + 2 >= len(parts):
                continue
            bench = parts[index + 1]
            label = f"{config.name}: {bench}" + (", fault rerun" if fault else "")
            groups.setdefault(label, []).append(figures["cpu_s"])
    if not groups:
        fail(f"no cpu_s in any bench log under {build}")
    lines = ["| Bench | Runs | CPU a run (s) | CPU in all (min) |", "|---|---|---|---|"]
    total = 0.0
    for label, values in groups.items():
        total += sum(values)
        spread = f"{min(values):.0f}" if len(values) == 1 else f"{min(values):.0f} to {max(values):.0f}"
        lines.append(f"| {label} | {len(values)} | {spread} | {sum(values) / 60:.1f} |")
    lines.append(f"| sum | | | {total / 60:.1f} |")
    return lines


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: datasheet_tables.py BUILD_SIGNOFF_DIR RUN_NAME [DATASHEET]")
    build, run = Path(sys.argv[1]), sys.argv[2]
    sheet = Path(sys.argv[3]) if len(sys.argv) == 4 else ROOT / "doc" / "datasheet.md"
    if not (build / "hawserclock").is_dir():
        fail(f"no hawserclock run under {build}")
    pending = pending_keys()
    text = [BEGIN, "", f"Run: {run}.", "",
             "| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Simulated | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    text += rows("hawserclock", build / "hawserclock", pending)
    if (ROOT / "signoff" / "ring.limits.toml").is_file():
        text += rows("ring", build / "ring", pending)
    text += ["", "### Energy per bit at tt", ""] + energy(build / "hawserclock")
    text += ["", "### CPU time of the run", ""] + cpu_table(build) + ["", END]
    readme = ROOT / "README.md"
    short = [README_BEGIN, "", f"Run: {run}. Worst value over the corners of each row.", "",
             "| Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|"]
    short += short_rows("hawserclock", build / "hawserclock", pending)
    if (ROOT / "signoff" / "ring.limits.toml").is_file():
        short += short_rows("ring", build / "ring", pending)
    short += ["", "CPU time of the same run, from the cpu_s line that every bench prints:", ""]
    short += cpu_table(build) + ["", README_END]
    replace_between(readme, README_BEGIN, README_END, short)
    body = sheet.read_text()
    if BEGIN not in body or END not in body:
        fail(f"{sheet} has no results markers")
    head, rest = body.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    sheet.write_text(head + "\n".join(text) + tail)


if __name__ == "__main__":
    main()
