import glob
import math
import os
import sys

import numpy as np

TARGET_MHZ = 400.0
BANDS = 16

# the start-up window is 5.5 periods long, so that it holds five rising crossings and four whole periods
PERIODS_JUDGED = 4


class MeasureError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with time")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(time, signal, rising=True, level=0.0):
    above = signal - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, signal):
    edges = crossings(time, signal, rising=True)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings, the ring is not running")
    steps = np.diff(edges)
    if steps.max() > 1.2 * steps.min():
        raise MeasureError("period not settled")
    return float(np.mean(steps))


def phase_edges(time, phases):
    if len(phases) != 8:
        raise MeasureError("eight phases expected")
    edges = []
    for j in range(8):
        difference = phases[j % 4] - phases[j % 4 + 4]
        edges.append(crossings(time, difference, rising=(j < 4)))
    return edges


def spacing_errors(time, phases):
    # each phase edge is taken from the differential pair that carries it, ph(k) - ph(k+4)
    cycle = period(time, phases[0] - phases[4])
    edges = phase_edges(time, phases)
    errors = []
    for j in range(8):
        later = edges[(j + 1) % 8]
        gaps = []
        for start in edges[j]:
            following = later[later > start]
            if len(following):
                gaps.append(following[0] - start)
        if len(gaps) < 2:
            raise MeasureError(f"phase {j}: too few edges")
        errors.append(float(np.mean(gaps)) - cycle / 8)
    if max(abs(error) for error in errors) > cycle / 8:
        raise MeasureError("phases out of order")
    return errors, cycle


def worst(values):
    return max(values, key=abs)


def levels(time, signal, cycle):
    start = time[-1] - 3 * cycle
    if start < time[0]:
        raise MeasureError("window shorter than three periods")
    window = signal[time >= start]
    return float(np.max(window)), float(np.min(window)), float(np.mean(window))


def duty(time, output, supply):
    rises = crossings(time, output, rising=True, level=supply / 2)
    falls = crossings(time, output, rising=False, level=supply / 2)
    highs = []
    for rise in rises:
        after = falls[falls > rise]
        nexts = rises[rises > rise]
        if len(after) and len(nexts) and after[0] < nexts[0]:
            highs.append((after[0] - rise) / (nexts[0] - rise))
    if len(highs) < 2:
        raise MeasureError("converter output does not toggle")
    return float(np.mean(highs))


def delay(time, difference, output, supply):
    inputs = crossings(time, difference, rising=True)
    outputs = crossings(time, output, rising=True, level=supply / 2)
    lags = []
    for edge in inputs:
        after = outputs[outputs > edge]
        if len(after):
            lags.append(after[0] - edge)
    if len(lags) < 2:
        raise MeasureError("converter output does not follow its input")
    return float(np.mean(lags))


def ring_figures(table, supply):
    figures = phase_figures(table, supply)
    figures["ring_ma"] = -1e3 * float(np.mean(table["i(vring)"]))
    return figures


def phase_figures(table, supply):
    phases = [table[f"v(ph{j})"] for j in range(8)]
    time = table["time"]
    errors, cycle = spacing_errors(time, phases)
    high, low, middle = levels(time, phases[0], cycle)
    figures = {
        "freq_mhz": 1e-6 / cycle,
        "phase_error_ps": worst(errors) * 1e12,
        "high_v": high,
        "low_v": low,
        "cm_v": middle,
        "swing_v": high - low,
    }
    converters = []
    for name, difference in (("c0", phases[0] - phases[4]), ("c4", phases[4] - phases[0]),
                             ("cd", phases[1] - phases[5])):
        output = table[f"v({name})"]
        converters.append((duty(time, output, supply), delay(time, difference, output, supply)))
    figures["c2c_duty_pct"] = 100 * (0.5 + worst([share - 0.5 for share, _ in converters]))
    figures["c2c_delay_ps"] = 1e12 * max(lag for _, lag in converters)
    return figures


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not a folder")
    return folder


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def band_report(folder, supply):
    frequencies = []
    figures = []
    for band in range(BANDS):
        result = ring_figures(read_table(os.path.join(folder, f"band_{band}.txt")), supply)
        frequencies.append(result["freq_mhz"])
        figures.append(result)
        emit(f"freq_mhz_b{band}", result["freq_mhz"])
    steps = [100 * (frequencies[band] / frequencies[band + 1] - 1) for band in range(BANDS - 1)]
    emit("band_step_max_pct", max(steps))
    emit("band_step_min_pct", min(steps))
    nearest = min(range(BANDS), key=lambda band: abs(frequencies[band] - TARGET_MHZ))
    emit("band_nearest", nearest)
    emit("band_nearest_offset_pct", 100 * (frequencies[nearest] / TARGET_MHZ - 1))
    for name in ("high_v", "low_v", "cm_v", "swing_v", "ring_ma"):
        emit(name, figures[nearest][name])


def tune_report(folder, supply):
    runs = []
    for path in glob.glob(os.path.join(folder, "tune_*.txt")):
        label = os.path.basename(path)[5:-4]
        runs.append((float(label) / 1000, ring_figures(read_table(path), supply)))
    if len(runs) < 5:
        raise MeasureError(f"only {len(runs)} tuning points")
    runs.sort()
    controls = np.array([control for control, _ in runs])
    frequencies = np.array([result["freq_mhz"] for _, result in runs])
    if 0.0 not in controls:
        raise MeasureError("no point at vcp = vcn")
    centre = frequencies[list(controls).index(0.0)]
    near = np.abs(controls) <= 0.1 + 1e-9
    slope = np.polyfit(controls[near], frequencies[near], 1)[0]
    emit("freq_mhz_centre", centre)
    emit("kvco_mhz_per_v", slope)
    emit("tune_low_pct", 100 * (frequencies[0] / centre - 1))
    emit("tune_high_pct", 100 * (frequencies[-1] / centre - 1))
    emit("tune_least_step_mhz", float(np.min(np.diff(frequencies))))
    for control, result in runs:
        tag = f"{'m' if control < 0 else 'p'}{abs(round(control * 1000)):03d}"
        emit(f"freq_mhz_vd_{tag}", result["freq_mhz"])
    emit("swing_least_v", min(result["swing_v"] for _, result in runs))


def phase_report(folder, supply):
    table = read_table(os.path.join(folder, "phase.txt"))
    errors, cycle = spacing_errors(table["time"], [table[f"v(ph{j})"] for j in range(8)])
    for j, error in enumerate(errors):
        emit(f"spacing_ps_{j}{(j + 1) % 8}", 1e12 * (cycle / 8 + error))
    figures = ring_figures(table, supply)
    # the spacing row bounds the size of the error, so its sign is printed apart
    figures["phase_skew_ps"] = figures["phase_error_ps"]
    figures["phase_error_ps"] = abs(figures["phase_error_ps"])
    for name, value in figures.items():
        emit(name, value)


def settle_time(time, difference, tail, settle):
    final = np.max(np.abs(difference[tail]))
    edges = np.sort(np.concatenate([crossings(time, difference, True), crossings(time, difference, False)]))
    if len(edges) < 4:
        raise MeasureError("no oscillation")
    settled = edges[0]
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= end)
        if inside.any() and np.max(np.abs(difference[inside])) < settle * final:
            settled = end
    return float(settled)


def judging_window(time, difference, periods=PERIODS_JUDGED):
    """Samples of the last periods of the run, with the period taken from its last rising crossings."""
    edges = crossings(time, difference, rising=True)
    if len(edges) < periods:
        raise MeasureError(f"only {len(edges)} rising crossings over the whole run, the ring is not running")
    cycle = float(np.median(np.diff(edges[-periods:])))
    length = (periods + 1.5) * cycle
    if time[-1] - length < time[0]:
        raise MeasureError(f"run of {1e9 * (time[-1] - time[0]):.1f} ns is shorter than the judging window "
                           f"of {1e9 * length:.1f} ns")
    return time >= time[-1] - length


def start_report(folder, supply, settle=0.9):
    cases = sorted(glob.glob(os.path.join(folder, "start_*.txt")))
    if len(cases) < 4:
        raise MeasureError(f"only {len(cases)} start-up cases")
    times = []
    frequencies = []
    for path in cases:
        name = os.path.basename(path)
        table = read_table(path)
        missing = [f"v(ph{j})" for j in range(8) if f"v(ph{j})" not in table]
        if missing:
            raise MeasureError(f"{name}: no column {missing[0]}")
        time = table["time"]
        phases = [table[f"v(ph{j})"] for j in range(8)]
        difference = phases[0] - phases[4]
        try:
            tail = judging_window(time, difference)
            inside = len(crossings(time[tail], difference[tail], rising=True))
            if inside < PERIODS_JUDGED + 1:
                raise MeasureError(f"only {inside} rising crossings in the judging window, the period changed late")
            errors, cycle = spacing_errors(time[tail], [phase[tail] for phase in phases])
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}")
        if abs(worst(errors)) > 30e-12:
            raise MeasureError(f"{name}: wrong mode, spacing error {worst(errors) * 1e12:.0f} ps")
        times.append(settle_time(time, difference, tail, settle))
        frequencies.append(1e-6 / cycle)
    emit("start_worst_ns", 1e9 * max(times))
    emit("start_cases", len(times))
    emit("start_freq_mhz", min(frequencies))


def main(argv):
    reports = {"band": band_report, "tune": tune_report, "phase": phase_report, "start": start_report}
    if len(argv) != 2 or argv[1] not in reports:
        raise MeasureError("usage: ring_measure.py band|tune|phase|start")
    reports[argv[1]](run_dir(), supply_voltage())


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"ring_measure: {error}", file=sys.stderr)
        sys.exit(1)
