"""Lock phase of steer code pairs and the steering figures drawn from them."""

import numpy as np

from .timing import phase_trace
from .wave import WaveError, crossings


class SteeringError(WaveError):
    pass


def lock_delays(time, reference, clock, period, clock_level=0.0):
    """Delay of each rising clock crossing after the rising reference crossing before it, unwrapped.

    ``reference`` is differential and crosses zero; ``clock`` crosses ``clock_level``.
    """
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.size < 3 or time.shape != reference.shape or time.shape != clock.shape:
        raise SteeringError("time, reference and clock must be equal 1-d traces")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(reference)) and np.all(np.isfinite(clock))):
        raise SteeringError("trace holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise SteeringError("time is not increasing")
    # the source crosses at time 0, while the pads still sit at their operating point, and a pad offset of a
    # few tenths of a mV under mismatch puts a crossing there some 6 ps ahead of the periodic ones
    edges = crossings(time, reference, 0.0, "rise")
    edges = edges[edges >= time[0] + period / 2]
    if edges.size < 3:
        raise SteeringError("too few reference edges")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > 0.1 * period):
        raise SteeringError("reference edges are not one period apart")
    return phase_trace(periodic_edges(edges, period), crossings(time, clock, clock_level, "rise"), period)


def periodic_edges(edges, period, most=2.0):
    """Reference edges exactly one period apart, at their mean offset.

    The forwarded clock comes from an ideal source, so its pad crossings are periodic, while linear
    interpolation between 20 ps time steps moves each one by some 0.25 ps rms. An edge further than
    ``most`` from the fit means the reference is not the periodic clock, and fails.
    """
    edges = np.asarray(edges, dtype=float)
    counts = np.round((edges - edges[0]) / period)
    offset = float(np.mean(edges - counts * period))
    fitted = offset + counts * period
    if np.max(np.abs(edges - fitted)) > most:
        raise SteeringError(f"reference edges lie up to {np.max(np.abs(edges - fitted)):.3g} ps from a fixed "
                            f"period of {period:g} ps")
    return fitted


def window_phase(times, delays, stop, window, least=4):
    """Mean lock phase over the window that ends at ``stop``, and the largest sample's distance from it."""
    times = np.asarray(times, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if times.ndim != 1 or times.shape != delays.shape:
        raise SteeringError("times and delays must be equal 1-d arrays")
    last = (times >= stop - window) & (times < stop)
    if np.count_nonzero(last) < least:
        raise SteeringError(f"fewer than {least} clock edges in the last {window:g} of the segment")
    mean = float(np.mean(delays[last]))
    return mean, float(np.max(np.abs(delays[last] - mean)))


def trace_mean(time, values, begin, end):
    """Time-weighted mean of a sampled trace from ``begin`` to ``end``, the trace interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise SteeringError("time and values must be equal 1-d traces")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SteeringError("trace holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise SteeringError("time is not increasing")
    slack = 1e-6 * max(abs(begin), abs(end))
    if not (end > begin and begin >= time[0] - slack and end <= time[-1] + slack):
        raise SteeringError(f"window {begin:g} to {end:g} is not inside the trace")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    levels = np.concatenate([[np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (end - begin))


def resistor_volts(traces, nodes):
    """Differential voltage across the zero resistor, (vcp - zerop) + (zeron - vcn)."""
    vcp, vcn, zerop, zeron = (np.asarray(traces[f"v({node})"], dtype=float) for node in nodes)
    return (vcp - zerop) + (zeron - vcn)


def phase_per_volt(times, delays, volt_times, volts, begin, end, window, least_range):
    """Slope of the phase against the resistor voltage, from the means of the windows between begin and end.

    In the slow part of a step the pump current, and with it the resistor voltage, follows the phase
    error, so the fit gives the phase that a resistor voltage leaves to go.
    """
    count = int(np.floor((end - begin) / window + 1e-9))
    if count < 3:
        raise SteeringError(f"fewer than three {window / 1e3:g} ns windows to fit the phase against the resistor")
    stops = end - window * np.arange(count)[::-1]
    phases = np.array([window_phase(times, delays, stop, window)[0] for stop in stops])
    levels = np.array([trace_mean(volt_times, volts, stop - window, stop) for stop in stops])
    if np.ptp(levels) < least_range:
        raise SteeringError(f"the resistor voltage moves by {np.ptp(levels) * 1e3:.3g} mV, "
                            f"too little to fit the phase against it")
    slope = np.polyfit(levels, phases, 1)[0]
    if not np.isfinite(slope):
        raise SteeringError("phase against resistor voltage gives no slope")
    return float(slope)


def settled_phase(times, delays, volt_times, volts, start, stop, slope, limits):
    """Lock phase of one code held from start to stop, the time it took to settle, and the resistor voltage.

    Times and delays are in ps. ``limits`` holds window (ps), agree (ps), volts (V) and tolerance (ps).
    The phase is settled when the means of the last two windows agree within ``agree`` and the mean
    voltage across the zero resistor over the last window is under ``volts``. The phase read is the last
    window's mean less ``slope`` times that voltage, which is where the integrator tail ends. The settle
    time runs from ``start`` to the first sample after which the phase stays within ``tolerance`` of it.
    """
    window, agree, most, tolerance = (limits[key] for key in ("window", "agree", "volts", "tolerance"))
    if not (tolerance > 0 and agree > 0 and most > 0 and window > 0 and stop - 2 * window > start):
        raise SteeringError("segment, windows and limits must be positive and two windows inside the segment")
    if not np.isfinite(slope):
        raise SteeringError("phase against resistor voltage has no slope")
    last, _ = window_phase(times, delays, stop, window)
    before, _ = window_phase(times, delays, stop - window, window)
    across = trace_mean(volt_times, volts, stop - window, stop)
    if abs(last - before) > agree:
        raise SteeringError(f"lock phase moves by {last - before:+.3g} ps between the last two "
                            f"{window / 1e3:g} ns means, more than {agree:g} ps")
    if abs(across) > most:
        raise SteeringError(f"{across * 1e3:+.3g} mV across the zero resistor over the last {window / 1e3:g} ns, "
                            f"more than {most * 1e3:g} mV, so the integrator has not settled")
    final = last - slope * across
    return final, settle_time(times, delays, start, stop, final, tolerance), across


def settle_time(times, delays, start, stop, final, tolerance):
    """Time from ``start`` to the first sample after which the phase stays within ``tolerance`` of ``final``."""
    times = np.asarray(times, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if times.ndim != 1 or times.shape != delays.shape:
        raise SteeringError("times and delays must be equal 1-d arrays")
    if not (np.isfinite(final) and tolerance > 0 and stop > start):
        raise SteeringError("settled phase, tolerance and segment must be finite and positive")
    inside = (times >= start) & (times < stop)
    segment_times = times[inside]
    if segment_times.size == 0:
        raise SteeringError("no clock edge inside the segment")
    outside = np.nonzero(np.abs(delays[inside] - final) > tolerance)[0]
    if outside.size and outside[-1] + 1 >= segment_times.size:
        raise SteeringError(f"the last edge lies more than {tolerance:g} ps from the phase read")
    settled = segment_times[0] if outside.size == 0 else segment_times[outside[-1] + 1]
    return float(settled - start)


def integrator_settle(volt_times, volts, start, stop, window, most):
    """Time from ``start`` to the end of the first window after which every window mean is under ``most``."""
    count = int(np.floor((stop - start) / window + 1e-9))
    if count < 1:
        raise SteeringError("segment shorter than one window")
    stops = stop - window * np.arange(count)[::-1]
    levels = np.array([abs(trace_mean(volt_times, volts, end - window, end)) for end in stops])
    over = np.nonzero(levels > most)[0]
    if over.size and over[-1] == count - 1:
        raise SteeringError("the resistor voltage is not under its limit at the end of the segment")
    return float((stops[over[-1]] if over.size else stops[0] - window) - start)


def code_advances(pairs, period, nominal):
    """Forward lock phase of every measured code, unwrapped, with the lowest code at zero.

    ``pairs`` holds (first code, second code, first delay, second delay), the two delays read on one
    continuous trace, so the travel inside a pair is taken as measured. A higher code moves the clock
    earlier, so the forward phase is the negative delay. Between pairs the phase is unwrapped to the
    turn nearest the nominal step a code.
    """
    if not pairs:
        raise SteeringError("no code pairs")
    ordered = sorted(pairs, key=lambda pair: pair[0])
    seen = set()
    for first, second, first_delay, second_delay in ordered:
        for code in (first, second):
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
                raise SteeringError(f"{code!r} is not a steer code")
        if second != first + 1:
            raise SteeringError(f"pair {first}-{second} is not a one-code step")
        if first in seen or second in seen:
            raise SteeringError(f"code {first} or {second} is measured twice")
        seen.update((first, second))
        if not (np.isfinite(first_delay) and np.isfinite(second_delay)):
            raise SteeringError(f"pair {first}-{second} has no phase")
    advances = {}
    previous = None
    for first, second, first_delay, second_delay in ordered:
        if previous is None:
            advances[first] = 0.0
            origin = -first_delay
        else:
            expected = nominal * (first - previous)
            measured = -first_delay - origin - advances[previous]
            offset = np.mod(measured - expected + period / 2, period) - period / 2
            advances[first] = advances[previous] + expected + offset
        advances[second] = advances[first] + first_delay - second_delay
        previous = second
    return advances


def steering_figures(pairs, period, nominal):
    """Span from code 0 to 63, the step of each pair, and the largest and smallest step."""
    advances = code_advances(pairs, period, nominal)
    if 0 not in advances or 63 not in advances:
        raise SteeringError("codes 0 and 63 must both be measured for the span")
    steps = {first: advances[first + 1] - advances[first] for first, *_ in pairs}
    values = list(steps.values())
    return {
        "span": advances[63] - advances[0],
        "largest_step": max(values),
        "least_step": min(values),
        "steps": steps,
        "advances": advances,
    }


def step_response(times, delays, switch, first, second, least=4):
    """Overshoot of a phase step as a fraction of the step, zero when the phase never passes its final value.

    ``first`` and ``second`` are the settled phases before and after the step at ``switch``, and only the
    samples from ``switch`` on count.
    """
    times = np.asarray(times, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if times.ndim != 1 or times.shape != delays.shape:
        raise SteeringError("times and delays must be equal 1-d arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(delays))):
        raise SteeringError("phase trace holds nan or inf")
    if not (np.isfinite(first) and np.isfinite(second)) or first == second:
        raise SteeringError("the step has no size")
    after = times >= switch
    if np.count_nonzero(after) < least:
        raise SteeringError(f"fewer than {least} clock edges after the step")
    moved = (delays[after] - first) / (second - first)
    return float(max(0.0, np.max(moved) - 1.0))


def start_offset(times, delays, start, final, skip, span, least=2):
    """Mean phase of the edges from ``start + skip`` to ``start + skip + span`` less the settled phase.

    Early in a segment the loop has not yet moved the phase, so this is where the start state put it.
    """
    times = np.asarray(times, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if times.ndim != 1 or times.shape != delays.shape:
        raise SteeringError("times and delays must be equal 1-d arrays")
    if not (skip >= 0 and span > 0 and np.isfinite(final)):
        raise SteeringError("start window and settled phase must be finite and the window positive")
    early = (times >= start + skip) & (times < start + skip + span)
    if np.count_nonzero(early) < least:
        raise SteeringError(f"fewer than {least} clock edges at the start of the segment")
    values = delays[early]
    if not np.all(np.isfinite(values)):
        raise SteeringError("phase trace holds nan or inf")
    return float(np.mean(values) - final)


def segment_length(settle, window, margin, shortest, longest):
    """Segment that holds ``settle`` stretched by ``margin`` and then the reading window, within bounds."""
    if not (np.isfinite(settle) and settle >= 0 and window > 0 and margin >= 1 and 0 < shortest <= longest):
        raise SteeringError("settle time, window, margin and bounds must be finite and ordered")
    return float(np.clip(settle * margin + window, shortest, longest))
