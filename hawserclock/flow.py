"""Readers of the flow's reports: OpenSTA path reports, the detailed router's violations and the core area."""

import re
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
BOX = re.compile(r"^\s*bbox = \( *-?[\d.]+, *-?[\d.]+ \) - \( *-?[\d.]+, *-?[\d.]+ \) on Layer \S+\s*$")
AREA = re.compile(r"^core_area_um2 (\d+(?:\.\d+)?)$")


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
