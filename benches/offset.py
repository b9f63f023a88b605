"""Slicer offset at the pins from the offset bench's ramp, worst of the four slicers."""

import os
import re
import subprocess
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
LOAD = re.compile(r"^(\d+\.\d+) \d+\.\d+ \d+\.\d+ \d+/\d+ \d+\s*$", re.M)

# fine ramp
REFINE_FROM = 12e-3
FINE_PIN_STEP = 0.25e-3
FINE_MARGIN = 1e-3
PARAMETERS = re.compile(r"^\.param centre=(\S+) span=(\S+) steps=(\d+)[ \t]*$", re.M)
TRAN = re.compile(r"^tran 100p (\S+)n 0 50p[ \t]*$", re.M)
WRDATA = re.compile(r"^wrdata \S+\.txt ", re.M)
SPICE_ERROR = re.compile(r"^\s*(Error|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", re.M | re.I)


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


def larger(rising, falling):
    return rising if abs(rising) >= abs(falling) else falling


def slicer_offset(level, decided):
    """The flip level of larger magnitude of the two ramp directions, and their difference."""
    rising, falling = ramp_flips(level, decided)
    return larger(rising, falling), rising - falling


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


def load_at_start(log):
    """One-minute load average that the deck read from /proc/loadavg before its analysis."""
    path = Path(log)
    if not path.is_file():
        raise OffsetError(f"{path}: no such file")
    found = LOAD.findall(path.read_text(errors="replace"))
    if not found:
        raise OffsetError(f"{path}: no load average line")
    return float(found[0])


def ramp_settings(deck):
    """(centre, span, steps, stop) of a deck's ramp, in volts at the source pair and seconds."""
    parameters, tran = PARAMETERS.findall(deck), TRAN.findall(deck)
    if len(parameters) != 1 or len(tran) != 1 or len(WRDATA.findall(deck)) != 1:
        raise OffsetError("the deck's ramp parameters, tran or wrdata line is missing or repeated")
    centre, span, steps = parameters[0]
    try:
        return float(centre), float(span), int(steps), float(tran[0]) * 1e-9
    except ValueError as bad:
        raise OffsetError(f"unreadable ramp settings: {bad}") from bad


def fine_deck(deck, centre, span, steps, name):
    """The deck with a ramp of steps periods from centre-span to centre+span and back, writing name.txt."""
    ramp_settings(deck)
    stop = (SETTLE + (2 * steps + 1) * PERIOD) * 1e9
    deck = PARAMETERS.sub(f".param centre={centre:.6g} span={span:.6g} steps={steps}", deck)
    deck = TRAN.sub(f"tran 100p {stop:.6g}n 0 50p", deck)
    return WRDATA.sub(f"wrdata {name}.txt ", deck)


def pin_scale(level, centre, span, steps, times):
    """Slope and intercept of the pin differential against the nominal ramp (centre plus or minus span)."""
    top, bottom = SETTLE + steps * PERIOD, SETTLE + 2 * steps * PERIOD
    nominal = np.interp(times, [0, SETTLE, top, bottom], [centre - span, centre - span, centre + span, centre - span])
    slope, intercept = np.polyfit(nominal, level, 1)
    if not 0.5 < slope < 1.5:
        raise OffsetError(f"pin differential {slope:.2f} times the nominal ramp")
    return slope, intercept


def fine_window(rising, falling, step):
    """Pin levels (low, high) that hold both flips of a coarse reading with one coarse step and a margin to spare."""
    return min(rising, falling) - step / 2 - FINE_MARGIN, max(rising, falling) + step / 2 + FINE_MARGIN


def merge_windows(windows):
    """[(low, high, [slicers])] with overlapping windows joined, lowest first."""
    merged = []
    for low, high, slicer in sorted((low, high, slicer) for slicer, (low, high) in windows.items()):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(high, merged[-1][1]), merged[-1][2] + [slicer])
        else:
            merged.append((low, high, [slicer]))
    return merged


def run_ngspice(folder, deck, log):
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0 or SPICE_ERROR.search(text):
        raise OffsetError(f"{log}: fine ramp run failed")


def coarse_edges(traces, slicer, vdd):
    edges = crossings(traces.time, traces[f"v(k{slicer})"], vdd / 2, "rise")
    return edges[(edges > SETTLE - PERIOD) & (edges + READ_AFTER < traces.time[-1])]


def measure(folder, vdd, runner=run_ngspice):
    """Offsets of every slicer in volts at the pins, refined on fine ramps where a coarse one reads near the limit.

    Returns ({slicer: (offset, hysteresis, refined)}, simulated seconds, [logs]).
    """
    folder = Path(folder)
    deck_path = folder / "run.sp"
    if not deck_path.is_file():
        raise OffsetError(f"{deck_path}: no such file")
    deck = deck_path.read_text()
    centre, span, steps, stop = ramp_settings(deck)
    traces = read_wrdata(folder / "offset.txt", NAMES)
    coarse = {slicer: decisions(traces, slicer, vdd) for slicer in SLICERS}
    flips = {slicer: ramp_flips(*coarse[slicer]) for slicer in SLICERS}
    results = {slicer: (larger(*flips[slicer]), flips[slicer][0] - flips[slicer][1], False) for slicer in SLICERS}
    near = {slicer: flips[slicer] for slicer in SLICERS if abs(results[slicer][0]) >= REFINE_FROM}
    simulated, logs = stop, [folder / "run.log"]
    if not near:
        return results, simulated, logs
    level = coarse[SLICERS[0]][0]
    slope, intercept = pin_scale(level, centre, span, steps, coarse_edges(traces, SLICERS[0], vdd))
    step = float(np.median(np.abs(np.diff(level))))
    # nominal step that keeps the pin step within FINE_PIN_STEP with 4% to spare
    nominal_step = 0.96 * FINE_PIN_STEP / slope
    windows = merge_windows({slicer: fine_window(*pair, step) for slicer, pair in near.items()})
    for index, (low, high, slicers) in enumerate(windows):
        # nominal source ramp that puts the pins over the window
        low_nominal, high_nominal = (low - intercept) / slope, (high - intercept) / slope
        fine_steps = int(np.ceil((high_nominal - low_nominal) / nominal_step))
        name = f"fine{index}"
        fine_centre, fine_span = (low_nominal + high_nominal) / 2, fine_steps * nominal_step / 2
        (folder / f"{name}.sp").write_text(fine_deck(deck, fine_centre, fine_span, fine_steps, name))
        runner(folder, folder / f"{name}.sp", folder / f"{name}.log")
        logs.append(folder / f"{name}.log")
        simulated += SETTLE + (2 * fine_steps + 1) * PERIOD
        fine = read_wrdata(folder / f"{name}.txt", NAMES)
        for slicer in slicers:
            level, decided = decisions(fine, slicer, vdd)
            if np.max(np.abs(np.diff(level))) > FINE_PIN_STEP:
                raise OffsetError(f"fine ramp steps of {np.max(np.abs(np.diff(level))) * 1e3:.3f} mV at the pins")
            value, hysteresis = slicer_offset(level, decided)
            results[slicer] = (value, hysteresis, True)
    return results, simulated, logs


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        raise OffsetError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    folder = Path(folder)
    results, simulated, logs = measure(folder, float(vdd_text))
    for slicer, (value, hysteresis, refined) in results.items():
        print(f"offset_s{slicer}_mv = {value * 1e3:.2f}")
        print(f"hysteresis_s{slicer}_mv = {hysteresis * 1e3:.2f}")
        print(f"fine_s{slicer} = {int(refined)}")
    slicer, value = worst({slicer: value for slicer, (value, _, _) in results.items()})
    print(f"offset_worst_slicer = {slicer}")
    print(f"offset_mv = {abs(value) * 1e3:.2f}")
    cpu = sum(cpu_seconds(log) for log in logs)
    print(f"sample = {os.environ.get('SIGNOFF_SEED') or 0}")
    print(f"simulated_ns = {simulated * 1e9:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_per_ns_s = {cpu / (simulated * 1e9):.3f}")
    print(f"load_start = {load_at_start(folder / 'run.log'):.2f}")
    print(f"load_end = {os.getloadavg()[0]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OffsetError, WaveError, OSError, ValueError) as failure:
        print(f"offset: {failure}", file=sys.stderr)
        sys.exit(1)
