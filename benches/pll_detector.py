"""Open-loop detector curve: the lock phase of each steer code, where the differential pump current is zero."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock import codes  # noqa: E402
from hawserclock.spice import KIT_CELLS, BenchError, figure, run  # noqa: E402

PERIOD = 2500.0
STEP = PERIOD / codes.STEER_CODES
CODES = [63] + list(range(10)) + [14, 15, 16]
COARSE_POINTS = 4
HALF_SPAN = 20.0
START_NS = 10.0
SETTLE_PERIODS = 4
AVERAGE_PERIODS = 2
EDGE_PS = 50.0
def wrap_phase(phase):
    """Phase folded into (-PERIOD/2, PERIOD/2]."""
    return PERIOD / 2 - np.mod(PERIOD / 2 - phase, PERIOD)


def segment_times(count):
    """Start of each segment's average window and its end, in ns."""
    span = (SETTLE_PERIODS + AVERAGE_PERIODS) * PERIOD * 1e-3
    starts = START_NS + span * np.arange(count)
    return starts + SETTLE_PERIODS * PERIOD * 1e-3, starts + span


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {value}" for time, value in points) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


def sources(segments):
    """Phase control and code lines, each stepping at the segment boundaries."""
    span = (SETTLE_PERIODS + AVERAGE_PERIODS) * PERIOD * 1e-3
    edge = EDGE_PS * 1e-3
    phases = [(0.0, segments[0][1])]
    lines = {name: [(0.0, bit)] for name, bit in codes.steer_lines(segments[0][0]).items()}
    for index in range(1, len(segments)):
        at = START_NS + span * index - edge
        previous, current = segments[index - 1], segments[index]
        if current[1] != previous[1]:
            phases += [(at, previous[1]), (at + edge, current[1])]
        for name, bit in codes.steer_lines(current[0]).items():
            if bit != lines[name][-1][1]:
                lines[name] += [(at, lines[name][-1][1]), (at + edge, bit)]
    text = [f"vphi phi 0 {pwl(phases)}"]
    for name, points in lines.items():
        text.append(f"v{name} {name} 0 {pwl([(time, level(bit)) for time, bit in points])}")
    return text


def deck(header, netlist, kit, segments):
    starts, ends = segment_times(len(segments))
    stop = ends[-1] + 0.1
    lines = [f"pll detector curve, {len(segments)} segments",
             f".include {header}", f".include {netlist}", f".include {kit}",
             f".include {ROOT / 'benches' / 'reference.spice'}",
             f".include {ROOT / 'benches' / 'ring_wire.spice'}",
             f".include {ROOT / 'benches' / 'pll_detector.spice'}"]
    lines += sources(segments)
    lines += [f".tran 1p {stop:.6g}n 0 5p", ".control", "set num_threads=1", "run"]
    for index, (start, end) in enumerate(zip(starts, ends)):
        lines.append(f"meas tran mean{index} avg i(vdiff) from={start:.6g}n to={end:.6g}n")
    for index in range(len(segments)):
        lines.append(f'echo "segment {index} = $&mean{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_means(text, count):
    """Mean differential pump current of each segment, in uA, from the ngspice log."""
    found = {}
    for match in re.finditer(r"^segment (\d+) = (\S+)\s*$", text, re.M):
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"segment {index} printed {match.group(2)!r}") from None
        found[index] = value * 1e6
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise BenchError(f"no mean printed for segments {missing}")
    values = np.array([found[index] for index in range(count)])
    if not np.all(np.isfinite(values)):
        raise BenchError("a segment mean is not finite")
    return values


def stable_zero(phases, currents):
    """Phase on a closed period where the current rises through zero, by linear interpolation.

    A positive current drives vcp up and the ring ahead, which lowers the phase, so the loop locks
    where the current rises with phase. Exactly one such crossing must exist.
    """
    phases = np.asarray(phases, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if phases.size < 3 or phases.shape != currents.shape:
        raise BenchError("a period scan needs at least three points")
    order = np.argsort(phases)
    phases, currents = phases[order], currents[order]
    following = np.roll(np.arange(phases.size), -1)
    zeros = []
    for here, there in zip(range(phases.size), following):
        if currents[here] < 0 <= currents[there]:
            span = np.mod(phases[there] - phases[here], PERIOD)
            zeros.append(phases[here] + span * -currents[here] / (currents[there] - currents[here]))
    if len(zeros) != 1:
        raise BenchError(f"the period scan has {len(zeros)} rising zero crossings, not one")
    return float(wrap_phase(zeros[0]))


def local_zero(phases, currents):
    """Zero of the current through two or more nearby points, from a straight-line fit."""
    phases = np.asarray(phases, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if phases.size < 2 or phases.shape != currents.shape or np.ptp(phases) <= 0:
        raise BenchError("a local zero needs two distinct phases")
    slope, offset = np.polyfit(phases, currents, 1)
    if not slope > 0:
        raise BenchError(f"current falls with phase ({slope:.4g} uA/ps) near the zero")
    zero = -offset / slope
    if abs(zero - np.mean(phases)) > 4 * np.ptp(phases) + 2 * HALF_SPAN:
        raise BenchError(f"zero at {zero:.1f} ps lies far outside the points around {np.mean(phases):.1f} ps")
    return float(zero)


def lock_phases(zeros):
    """Reference delay after ph0 at each code, unwrapped along CODES so that steps stay small."""
    values = np.mod(-np.asarray(zeros, dtype=float), PERIOD)
    steps = wrap_phase(np.diff(values))
    return values[0] + np.concatenate(([0.0], np.cumsum(steps)))


def steps_of(codes_run, locks):
    """One-code steps in ps, keyed by the code stepped to, for consecutive codes (63 to 0 included)."""
    steps = {}
    for index in range(1, len(codes_run)):
        if (codes_run[index] - codes_run[index - 1]) % codes.STEER_CODES == 1:
            steps[codes_run[index]] = float(locks[index] - locks[index - 1])
    if not steps:
        raise BenchError("no consecutive codes to step between")
    return steps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    for path in (header, netlist, kit):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    cpu = 0.0

    def measure(name, segments):
        nonlocal cpu
        text, spent = run(folder, name, deck(header, netlist, kit, segments))
        cpu += spent
        return parse_means(text, len(segments))

    # coarse scan of code 0 over a period
    coarse = [(0, float(wrap_phase(PERIOD * k / COARSE_POINTS))) for k in range(COARSE_POINTS)]
    means = measure("coarse", coarse)
    origin = stable_zero([phase for _, phase in coarse], means)

    # two points either side of each code's expected zero, where the curve is straight
    # a code that does not follow its neighbour first gets a segment that is not measured, because
    # after a jump of several codes the fold mirrors settle far slower than after a one-unit step
    expected = {code: origin - STEP * ((code + 32) % 64 - 32) for code in CODES}
    segments, measured = [], {}
    for index, code in enumerate(CODES):
        if index == 0 or (code - CODES[index - 1]) % codes.STEER_CODES != 1:
            segments.append((code, round(expected[code] - HALF_SPAN, 3)))
        measured[code] = len(segments)
        segments += [(code, round(expected[code] + side * HALF_SPAN, 3)) for side in (-1, 1)]
    means = measure("codes", segments)
    zeros = {}
    for code, first in measured.items():
        pair = segments[first:first + 2]
        zeros[code] = local_zero([phase for _, phase in pair], means[first:first + 2])

    locks = lock_phases([zeros[code] for code in CODES])
    for code, lock in zip(CODES, locks):
        figure(f"lock_ps_c{code:02d}", lock)
    steps = steps_of(CODES, locks)
    for code, step in steps.items():
        figure(f"step_ps_c{code:02d}", step)
    figure("least_step_ps", min(steps.values()))
    figure("largest_step_ps", max(steps.values()))
    figure("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"pll_detector: {error}", file=sys.stderr)
        sys.exit(1)
