"""Phase of one clock against another, from their crossings."""

import numpy as np


def _as_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-d arrays of one length")
    if time.size < 3:
        raise ValueError("waveform has fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def crossings(time, value, level=0.0, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    time, value = _as_waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    span = value[index + 1] - value[index]
    return time[index] + (level - value[index]) / span * (time[index + 1] - time[index])


def phase_track(time, reference, clock, period, level=0.0, rising=True):
    """Delay of each clock crossing after the latest reference crossing, modulo period.

    Returns (times, phases) in the units of time, with phases unwrapped so that a slow drift
    through zero stays continuous.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    edges_ref = crossings(time, reference, level, rising)
    edges_clock = crossings(time, clock, level, rising)
    if edges_ref.size < 2 or edges_clock.size < 2:
        raise ValueError("too few crossings to measure a phase")
    gaps = np.diff(edges_ref)
    if np.any(np.abs(gaps - period) > 0.25 * period):
        raise ValueError("reference crossings are not one period apart")
    edges_clock = edges_clock[edges_clock > edges_ref[0]]
    if edges_clock.size < 2:
        raise ValueError("too few clock crossings after the first reference crossing")
    latest = edges_ref[np.searchsorted(edges_ref, edges_clock, side="right") - 1]
    phases = np.mod(edges_clock - latest, period)
    phases = np.unwrap(phases * (2 * np.pi / period)) * (period / (2 * np.pi))
    return edges_clock, phases


def wrap(phase, period):
    """Phase folded into [0, period)."""
    return float(np.mod(phase, period))


def drift(times, phases, start=None):
    """Slope of phase against time by least squares, over times at or after start."""
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    keep = times >= (times[0] if start is None else start)
    if np.count_nonzero(keep) < 3:
        raise ValueError("fewer than three phase samples to fit a drift")
    slope, _ = np.polyfit(times[keep], phases[keep], 1)
    return float(slope)


def settle_time(times, phases, tolerance, final_count=20):
    """First time after which every phase stays within tolerance of the final phase.

    The final phase is the mean of the last final_count samples. Raises when the last
    samples themselves are not within tolerance, because the run then never settled.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.shape != phases.shape or times.size <= final_count:
        raise ValueError("not enough phase samples to judge settling")
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    final = float(np.mean(phases[-final_count:]))
    outside = np.abs(phases - final) > tolerance
    if np.any(outside[-final_count:]):
        raise ValueError("phase still moves by more than the tolerance at the end of the run")
    if not np.any(outside):
        return float(times[0]), final
    return float(times[np.nonzero(outside)[0][-1] + 1]), final


def circular_mean(times, period):
    """Mean of times taken modulo period, on the circle, in [0, period).

    Edges that straddle zero (some just below period, some just above 0) give a
    mean near zero, where a plain mean of the wrapped values would give period / 2.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times must be a non-empty 1-d sequence of finite values")
    if not period > 0:
        raise ValueError("period must be positive")
    angle = 2 * np.pi * times / period
    total = complex(np.sum(np.cos(angle)), np.sum(np.sin(angle)))
    if abs(total) < 1e-6 * times.size:
        raise ValueError("times are spread evenly around the period, so they have no mean")
    return float(np.mod(np.angle(total) / (2 * np.pi) * period, period))
