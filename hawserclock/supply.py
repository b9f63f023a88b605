"""Supply sensitivity of the ring and of the locked clock path."""

import numpy as np

from .wave import WaveError, crossings


class SupplyError(WaveError):
    pass


def _trace(time, values, least=3):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < least:
        raise SupplyError(f"time and values must be equal 1-d traces of {least} samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SupplyError("trace holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise SupplyError("time is not increasing")
    return time, values


def ring_frequency(time, differential, skip, least=4):
    """Frequency (1 / time unit) from the rising zero crossings of a differential phase after ``skip``."""
    time, differential = _trace(time, differential)
    edges = crossings(time, differential, 0.0, "rise")
    edges = edges[edges > skip]
    if edges.size < least:
        raise SupplyError(f"fewer than {least} rising crossings after {skip:g}")
    periods = np.diff(edges)
    if np.max(periods) > 1.1 * np.min(periods):
        raise SupplyError("the oscillation is not steady after the skip")
    return (edges.size - 1) / (edges[-1] - edges[0])


def kvdd_pct_per_v(nominal, raised, step):
    """Relative frequency change per volt of supply, in percent."""
    if not (np.isfinite(nominal) and np.isfinite(raised) and nominal > 0 and raised > 0):
        raise SupplyError("frequencies must be finite and positive")
    if not (np.isfinite(step) and step != 0):
        raise SupplyError("the supply step must be finite and not zero")
    return 100 * (raised / nominal - 1) / step


def period_means(time, values, edges):
    """Mean of ``values`` over each interval between consecutive ``edges``, stamped at the interval's end."""
    time, values = _trace(time, values)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SupplyError("edges must be two or more increasing finite times")
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    if edges.size < 2:
        raise SupplyError("fewer than two edges inside the trace")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at = np.interp(edges, time, area)
    return edges[1:], np.diff(at) / np.diff(edges)


def zero_current_phases(segments, least=8):
    """Settled phase of each window, read where the integrator current would be zero.

    In the slow tail of a type-II loop the phase stands off its settled value in proportion to the current
    that still charges the integrating capacitor. Each segment is (times, delays, current times, currents,
    (start, stop)), and the segments may come from different runs of the same loop. One straight line of
    phase against current, with its own offset in every window and one slope shared by all, is fitted, and
    each window's offset is its settled phase. Returns the phases, the slope (phase per unit of current)
    and the largest residual.
    """
    if not segments:
        raise SupplyError("no reading window")
    rows, targets = [], []
    for index, (times, delays, current_times, currents, (start, stop)) in enumerate(segments):
        times, delays = _trace(times, delays)
        current_times, currents = _trace(current_times, currents)
        if not stop > start:
            raise SupplyError(f"window {index} is empty")
        inside = (times >= start) & (times < stop)
        if np.count_nonzero(inside) < least:
            raise SupplyError(f"fewer than {least} clock edges in window {index}")
        gap = np.max(np.diff(current_times))
        if times[inside][0] < current_times[0] - gap or times[inside][-1] > current_times[-1] + gap:
            raise SupplyError(f"window {index} lies outside the current trace")
        for time, delay in zip(times[inside], delays[inside]):
            row = np.zeros(len(segments) + 1)
            row[index] = 1.0
            row[-1] = np.interp(time, current_times, currents)
            rows.append(row)
            targets.append(delay)
    matrix, targets = np.array(rows), np.array(targets)
    solution, _, rank, _ = np.linalg.lstsq(matrix, targets, rcond=None)
    if rank < matrix.shape[1]:
        raise SupplyError("the current does not change inside the windows, so the slope is open")
    residual = float(np.max(np.abs(matrix @ solution - targets)))
    return [float(value) for value in solution[:-1]], float(solution[-1]), residual


def kick(times, delays, step, stop, before):
    """Largest excursion of the phase from ``before`` between the supply step and ``stop``, with its sign."""
    times, delays = _trace(times, delays, least=2)
    if not (np.isfinite(before) and stop > step):
        raise SupplyError("the phase before the step must be finite and the span after it positive")
    after = (times >= step) & (times < stop)
    if np.count_nonzero(after) < 2:
        raise SupplyError("fewer than two clock edges after the supply step")
    moved = delays[after] - before
    return float(moved[np.argmax(np.abs(moved))])
