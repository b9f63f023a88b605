import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawserclock.phase import crossings, drift, phase_track, settle_time  # noqa: E402

PERIOD = 2500.0
TOLERANCE = 5.0
QUADRATURE = PERIOD / 4


def load(folder):
    path = Path(folder) / "pll_lock.txt"
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 11 or data.shape[0] < 1000:
        raise ValueError(f"{path} does not hold the eleven columns of a lock run")
    return data


def static_error(time, reference, phases, steer):
    """Weighted detector phase at lock against the nearer quadrature point, in ps."""
    sector, weight = steer >> 3, steer & 7
    delays = []
    for virtual in (sector, (sector + 1) % 8):
        _, phase = phase_track(time, reference, phases[virtual % 4], PERIOD)
        delays.append(np.mean(phase[-20:]) + (PERIOD / 2 if virtual >= 4 else 0.0))
    first = np.mod(delays[0], PERIOD)
    second = first + np.mod(delays[1] - first + PERIOD / 2, PERIOD) - PERIOD / 2
    weighted = ((8 - weight) * first + weight * second) / 8
    error = np.mod(weighted - QUADRATURE + PERIOD / 4, PERIOD / 2) - PERIOD / 4
    return float(error)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    data = load(folder)
    time = data[:, 0] * 1e12
    pads, reference = data[:, 1], data[:, 2]
    phases = [data[:, 3 + k] for k in range(4)]
    vdiff = data[:, 7]
    steer = int(round(data[0, 9]))
    if not 0 <= steer < 64 or abs(data[0, 9] - steer) > 1e-6:
        raise ValueError(f"steer level {data[0, 9]} is not a code")

    held = data[:, 10] > 0.5
    if held.any():
        first_low = np.nonzero(~held)[0]
        if first_low.size == 0 or held[first_low[0]:].any():
            raise ValueError("hold never released, or asserted again")
        release = time[first_low[0]]
        counted = (time > 10e3) & held
        edges = crossings(time[counted], phases[0][counted])
        if edges.size < 10:
            raise ValueError("too few ring cycles under hold to count")
        print(f"hold_frequency_mhz = {1e6 * (edges.size - 1) / (edges[-1] - edges[0]):.2f}")
        print(f"hold_vdiff_mv = {1e3 * np.mean(vdiff[counted]):.2f}")
        print(f"release_ns = {release / 1e3:.2f}")
        after = time >= release
        time, pads, reference, vdiff = time[after], pads[after], reference[after], vdiff[after]
        phases = [phase[after] for phase in phases]

    times, lock = phase_track(time, pads, phases[0], PERIOD)
    settled, final = settle_time(times, lock, TOLERANCE)
    slope = drift(times, lock, start=times[-1] - 100e3) * 1e6
    end = time >= time[-1] - 50e3

    print(f"lock_phase_ps = {np.mod(final, PERIOD):.2f}")
    print(f"settle_ns = {settled / 1e3:.2f}")
    print(f"drift_ps_per_us = {slope:.3f}")
    print(f"static_error_ps = {static_error(time[end], reference[end], [phase[end] for phase in phases], steer):.2f}")
    print(f"lock_vdiff_mv = {1e3 * np.mean(vdiff[end]):.2f}")


if __name__ == "__main__":
    main()
