"""Slicer offset at the pins from the offset bench's ramp, worst of the four slicers."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hawserclock.wave import WaveError, crossings, read_wrdata, sample  # noqa: E402

SLICERS = ("0", "2", "4", "6")
NAMES = ["v(padp)", "v(padn)"] + [f"v(k{k})" for k in SLICERS] + [f"v(q{k})" for k in SLICERS]
PERIOD = 2.5e-9
SETTLE = 5e-9
READ_AFTER = 0.8 * PERIOD
CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class OffsetError(RuntimeError):
    pass


def decisions(traces, slicer, vdd):
    """Pin differential at each rising clock edge of one slicer after the settling time, and the decision it made.

    q is read most of a period after its edge, once the decision has reached
    the output latch and before the next one can.
    """
    half = vdd / 2
    edges = crossings(traces.time, traces[f"v(k{slicer})"], half, "rise")
    edges = edges[(edges > SETTLE - PERIOD) & (edges + READ_AFTER < traces.time[-1])]
    if edges.size < 4:
        raise OffsetError(f"slicer {slicer} has fewer than four clock edges")
    level = sample(traces.time, traces["v(padp)"] - traces["v(padn)"], edges)
    q = sample(traces.time, traces[f"v(q{slicer})"], edges + READ_AFTER)
    if np.any(np.abs(q - half) < 0.3 * vdd):
        raise OffsetError(f"slicer {slicer} output between levels at a read time")
    return level, (q > half).astype(np.int8)


def flip_level(level, decided):
    """Input level at which the decisions change from 0 to 1.

    The threshold is placed where the fewest decisions disagree with it, at
    the middle of the best gap between neighbouring levels. A flip near the
    offset can wander over a level or two, which this tolerates. Decisions
    that are all equal, or that do not run 0 below and 1 above, fail.
    """
    level = np.asarray(level, dtype=float)
    decided = np.asarray(decided)
    if level.ndim != 1 or level.shape != decided.shape or level.size < 4:
        raise OffsetError("levels and decisions must be equal sequences of four or more")
    if np.any((decided != 0) & (decided != 1)):
        raise OffsetError("decisions other than 0 and 1")
    order = np.argsort(level, kind="stable")
    level, decided = level[order], decided[order]
    if decided[0] != 0 or decided[-1] != 1:
        raise OffsetError(f"no flip inside the ramp ({level[0] * 1e3:.1f} to {level[-1] * 1e3:.1f} mV)")
    # disagreements when the threshold lies just above the i-th level
    ones_below = np.concatenate(([0], np.cumsum(decided)))
    zeros_above = np.concatenate((np.cumsum((1 - decided)[::-1])[::-1], [0]))
    wrong = ones_below + zeros_above
    best = np.nonzero(wrong == wrong.min())[0]
    best = best[(best > 0) & (best < level.size)]
    if best.size == 0:
        raise OffsetError("no flip inside the ramp")
    middles = (level[best - 1] + level[best]) / 2
    return float(np.median(middles))


def ramp_flips(level, decided):
    """Flip levels on the rising and on the falling part of the ramp, split at its highest level."""
    level = np.asarray(level, dtype=float)
    if level.ndim != 1 or level.size < 8:
        raise OffsetError("a ramp needs eight levels or more")
    top = int(np.argmax(level))
    return flip_level(level[:top + 1], decided[:top + 1]), flip_level(level[top:], decided[top:])


def slicer_offset(level, decided):
    """The flip level of larger magnitude of the two ramp directions, and their difference."""
    rising, falling = ramp_flips(level, decided)
    larger = rising if abs(rising) >= abs(falling) else falling
    return larger, rising - falling


def worst(offsets):
    """(slicer, offset) of the largest magnitude."""
    if not offsets:
        raise OffsetError("no slicer offsets")
    return max(offsets.items(), key=lambda item: abs(item[1]))


def cpu_seconds(log):
    path = Path(log)
    if not path.is_file():
        raise OffsetError(f"{path}: no such file")
    found = CPU.findall(path.read_text(errors="replace"))
    if not found:
        raise OffsetError(f"{path}: no analysis time")
    return sum(float(value) for value in found)


def measure(path, vdd):
    """(offset, hysteresis) of every slicer, in volts at the pins."""
    traces = read_wrdata(path, NAMES)
    return {slicer: slicer_offset(*decisions(traces, slicer, vdd)) for slicer in SLICERS}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        raise OffsetError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    results = measure(Path(folder) / "offset.txt", float(vdd_text))
    for slicer, (value, hysteresis) in results.items():
        print(f"offset_s{slicer}_mv = {value * 1e3:.2f}")
        print(f"hysteresis_s{slicer}_mv = {hysteresis * 1e3:.2f}")
    slicer, value = worst({slicer: value for slicer, (value, _) in results.items()})
    print(f"offset_worst_slicer = {slicer}")
    print(f"offset_mv = {abs(value) * 1e3:.2f}")
    print(f"cpu_s = {cpu_seconds(Path(folder) / 'run.log'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, WaveError, OSError, ValueError) as failure:
        print(f"offset: {failure}", file=sys.stderr)
        sys.exit(1)
