"""Readers of the flow's reports and logs."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
BOX = re.compile(r"^\s*bbox = \( *-?[\d.]+, *-?[\d.]+ \) - \( *-?[\d.]+, *-?[\d.]+ \) on Layer \S+\s*$")
AREA = re.compile(r"^core_area_um2 (\d+(?:\.\d+)?)$")
CELLS = re.compile(r"^cells (\d+)$")
UNIQUE = re.compile(r"^\[INFO DRT-0164\] Number of unique instances = (\d+)\.\s*$")
ITERATION = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) (?:[a-z]+ )+iteration\.\s*$")
TIME = re.compile(r"^Elapsed time: [\d:.]+\[h:\]min:sec\. CPU time: user (\d+\.\d+) sys (\d+\.\d+) \(\d+%\)\.")
SIZE_KEYS = ("synthesised_cells", "synthesised_area_um2", "abc_buffers", "unbuffered_area_um2")

# log name prefixes of each stage, in flow order
STAGES = (
    ("synth", ("1_",)),
    ("floorplan", ("2_",)),
    ("place", ("3_",)),
    ("cts", ("4_",)),
    ("grt", ("5_1_",)),
    ("route", ("5_2_",)),
    ("finish", ("5_3_", "6_")),
    ("timing", ("7_",)),
)


class ReportError(ValueError):
    pass


def report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def paths(text):
    """Every path of a report_checks listing as (corner, path type, slack)."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ReportError(f"text ahead of the first path: {blocks[0].strip().splitlines()[0]!r}")
    found = []
    for block in blocks[1:]:
        lines = block.splitlines()
        kinds = [match.group(1) for match in map(PATH_TYPE.match, lines) if match]
        corners = [match.group(1) for match in map(CORNER.match, lines) if match]
        slacks = [match for match in map(SLACK.match, lines) if match]
        if len(kinds) != 1 or len(corners) != 1 or len(slacks) != 1:
            raise ReportError(f"path without one type, corner and slack: {lines[0]!r}")
        slack = float(slacks[0].group(1))
        if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"slack {slack} marked {slacks[0].group(2)}: {lines[0]!r}")
        found.append((corners[0], kinds[0], slack))
    return found


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the given corners, each of which must report both."""
    found = paths(text)
    worst = {}
    for corner, kind, slack in found:
        if corner not in corners:
            raise ReportError(f"path at corner {corner}, not one of {', '.join(corners)}")
        worst[corner, kind] = min(slack, worst.get((corner, kind), slack))
    missing = [f"{corner} {kind}" for corner in corners for kind in ("max", "min") if (corner, kind) not in worst]
    if missing:
        raise ReportError(f"no paths for {', '.join(missing)}")
    setup = min(worst[corner, "max"] for corner in corners)
    hold = min(worst[corner, "min"] for corner in corners)
    return setup, hold


def route_violations(report, log):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError("violation report is not in groups of three lines")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not kind.strip().startswith("violation type:") or not sources.strip().startswith("srcs:") \
                or not BOX.match(box):
            raise ReportError(f"unread violation at line {start + 1}: {kind.strip()!r}")
    counted = len(lines) // 3

    totals = [int(match.group(1)) for match in map(VIOLATION_COUNT.search, log.splitlines()) if match]
    if not totals:
        raise ReportError("the route log gives no count of violations")
    if totals[-1] != counted:
        raise ReportError(f"route log ends at {totals[-1]} violations, the report lists {counted}")
    return counted


def core_area(text):
    lines = [line for line in text.splitlines() if line.strip()]
    matches = [AREA.match(line.strip()) for line in lines]
    if len(lines) != 1 or not matches[0]:
        raise ReportError("core area report is not one line of core_area_um2")
    area = float(matches[0].group(1))
    if area <= 0:
        raise ReportError(f"core area of {area} um2")
    return area


def cell_count(text):
    lines = [line for line in text.splitlines() if line.strip()]
    matches = [CELLS.match(line.strip()) for line in lines]
    if len(lines) != 1 or not matches[0]:
        raise ReportError("cell report is not one line of cells")
    cells = int(matches[0].group(1))
    if cells == 0:
        raise ReportError("no cells in the routed design")
    return cells


def core_size(text):
    """Synthesised cells and areas from the core-size report, ABC buffers apart."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in found:
            raise ReportError(f"{fields[0]} given twice in the core-size report")
        if fields[0] in SIZE_KEYS:
            if len(fields) != 2 or not re.fullmatch(r"\d+(?:\.\d+)?", fields[1]):
                raise ReportError(f"unread core-size line {line.strip()!r}")
            found[fields[0]] = float(fields[1])
    missing = [key for key in SIZE_KEYS if key not in found]
    if missing:
        raise ReportError(f"core-size report lacks {', '.join(missing)}")
    if found["unbuffered_area_um2"] > found["synthesised_area_um2"] or found["synthesised_cells"] == 0:
        raise ReportError("core-size report has more area without buffers than with them")
    return found


def unique_instances(log):
    """Pin-access patterns of the detailed router, from the first count in its log."""
    counts = []
    for line in log.splitlines():
        if "unique instances" in line:
            match = UNIQUE.match(line)
            if not match:
                raise ReportError(f"unread unique-instance line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the route log gives no count of unique instances")
    return counts[0]


def route_iterations(log):
    """Detailed-route iterations over every run in the log; each run counts up from 0."""
    indices = []
    for line in log.splitlines():
        if "DRT-0195" in line:
            match = ITERATION.match(line)
            if not match:
                raise ReportError(f"unread iteration line {line.strip()!r}")
            indices.append(int(match.group(1)))
    if not indices:
        raise ReportError("the route log gives no detailed-route iteration")
    for previous, index in zip([-1] + indices, indices):
        if index not in (0, previous + 1):
            raise ReportError(f"iteration {index} follows iteration {previous}")
    return len(indices)


def log_cpu(log):
    """User and system CPU seconds from the time line that ends a stage log."""
    times = [match for match in map(TIME.match, log.splitlines()) if match]
    if len(times) != 1:
        raise ReportError(f"{len(times)} time lines, not one")
    return float(times[0].group(1)) + float(times[0].group(2))


def stage_cpu(logs):
    """CPU seconds by stage from a mapping of log name to text; every log must belong to a stage."""
    totals = {stage: 0.0 for stage, _ in STAGES}
    seen = set()
    for name, text in logs.items():
        stage = next((stage for stage, prefixes in STAGES if name.startswith(prefixes)), None)
        if stage is None:
            raise ReportError(f"log {name} belongs to no stage")
        try:
            totals[stage] += log_cpu(text)
        except ReportError as error:
            raise ReportError(f"log {name}: {error}") from None
        seen.add(stage)
    missing = [stage for stage, _ in STAGES if stage not in seen]
    if missing:
        raise ReportError(f"no logs for {', '.join(missing)}")
    return totals
