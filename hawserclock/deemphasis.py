"""De-emphasis of the transmit driver, from mid-UI samples of the differential pad voltage."""

import math
from typing import NamedTuple

import numpy as np

from hawserclock.wave import crossings, sample


class DeemphasisError(ValueError):
    pass


def _checked(values, bits, parities):
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    parities = np.asarray(parities)
    if values.ndim != 1 or values.shape != bits.shape or values.shape != parities.shape:
        raise DeemphasisError("values, bits and parities must be equal 1-d arrays")
    if not np.all(np.isfinite(values)):
        raise DeemphasisError("non-finite sample")
    if not np.all(np.isin(bits, (0, 1))) or not np.all(np.isin(parities, (0, 1))):
        raise DeemphasisError("bits and parities must be 0 or 1")
    return values, bits.astype(int), parities.astype(int)


CLASSES = ((0, 1), (0, 0), (1, 1), (1, 0))
NAMES = {(0, 1): "even_rise", (0, 0): "even_fall", (1, 1): "odd_rise", (1, 0): "odd_fall"}


def amplitudes(values, bits, parities):
    """Mean signed amplitude of transition and steady UIs, as {(parity, bit): (transition, steady)}.

    A UI is a transition when its bit differs from the one before and steady when it
    repeats it, and it is classed by its parity and its bit (1 for a rising transition,
    0 for a falling one). Each class compares its transitions with the steady UIs of the
    same parity and bit. The first UI has no predecessor and is not used. Each amplitude
    is the sample times +1 for a one and -1 for a zero, so a reversed polarity comes out
    negative and is refused.
    """
    values, bits, parities = _checked(values, bits, parities)
    if values.size < 2:
        raise DeemphasisError("fewer than two UIs")
    signed = values * (2 * bits - 1)
    changed = bits[1:] != bits[:-1]
    signed, bits, parities = signed[1:], bits[1:], parities[1:]
    result = {}
    for parity, bit in CLASSES:
        levels = []
        for kind, name in ((changed, "transition"), (~changed, "steady")):
            chosen = signed[kind & (parities == parity) & (bits == bit)]
            if chosen.size == 0:
                raise DeemphasisError(f"no {name} UI in class {NAMES[parity, bit]}")
            level = float(chosen.mean())
            if level <= 0:
                raise DeemphasisError(f"amplitude {level:.4g} in class {NAMES[parity, bit]} is not positive")
            levels.append(level)
        result[parity, bit] = tuple(levels)
    return result


def deemphasis_db(values, bits, parities):
    """20 log10(transition / steady) for each class, keyed (parity, bit)."""
    return {key: 20 * math.log10(transition / steady)
            for key, (transition, steady) in amplitudes(values, bits, parities).items()}


def swing(values, bits):
    """Steady peak-to-peak: mean of repeated ones less mean of repeated zeros."""
    values, bits, _ = _checked(values, bits, np.zeros(len(bits), dtype=int))
    repeated = np.append(False, bits[1:] == bits[:-1])
    ones = values[repeated & (bits == 1)]
    zeros = values[repeated & (bits == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise DeemphasisError("no repeated ones or no repeated zeros")
    result = float(ones.mean() - zeros.mean())
    if result <= 0:
        raise DeemphasisError(f"swing {result:.4g} is not positive")
    return result


def summary(per_code):
    """Figures of a code sweep, per_code[k] = {(parity, bit): dB} for codes 0, 1, 2 ...

    least: the class value of code 0 farthest from 0 dB, with its sign.
    most: the smallest class value of the highest code.
    least_step: the smallest rise from one code to the next over every class.
    """
    if len(per_code) < 2:
        raise DeemphasisError("need at least two codes")
    for code, values in enumerate(per_code):
        if set(values) != set(CLASSES):
            raise DeemphasisError(f"code {code} lacks a class")
    least = max((per_code[0][key] for key in CLASSES), key=abs)
    most = min(per_code[-1][key] for key in CLASSES)
    least_step = min(per_code[code][key] - per_code[code - 1][key]
                     for code in range(1, len(per_code)) for key in CLASSES)
    return {"least": least, "most": most, "least_step": least_step}


def edge_phase(time, value, ui, start, stop):
    """Phase of the UI grid, the circular mean of zero crossings modulo ui, in [0, ui)."""
    edges = crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise DeemphasisError(f"only {edges.size} crossings between {start:.4g} and {stop:.4g}")
    angle = 2 * np.pi * edges / ui
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 0.9:
        raise DeemphasisError(f"crossings spread over the UI (coherence {abs(mean):.2f})")
    return float(np.angle(mean) % (2 * np.pi) / (2 * np.pi) * ui)


def parities(starts, clock_time, clock_value, ui):
    """Parity of each UI from the transmit clock, 0 when the last clock edge before it rose.

    The main mux sends the even bit while the clock is high. The last clock edge must lie
    within one UI before the UI starts, so the driver delay must be under a UI.
    """
    rising = crossings(clock_time, clock_value, 0.5, "rise")
    falling = crossings(clock_time, clock_value, 0.5, "fall")
    edges = np.concatenate([rising, falling])
    kinds = np.concatenate([np.zeros(rising.size, dtype=int), np.ones(falling.size, dtype=int)])
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    result = []
    for start in np.asarray(starts, dtype=float):
        index = np.searchsorted(edges, start) - 1
        if index < 0 or start - edges[index] >= ui:
            raise DeemphasisError(f"no clock edge within a UI before {start:.4g}")
        result.append(int(kinds[index]))
    return np.array(result, dtype=int)


def align(values, pattern):
    """Offset o such that UI n carries pattern[(n + o) % len(pattern)], by sign agreement.

    Every UI must agree and exactly one offset may fit, otherwise the pattern was not
    received or is ambiguous.
    """
    values = np.asarray(values, dtype=float)
    pattern = np.asarray(pattern, dtype=int)
    if values.size < pattern.size:
        raise DeemphasisError("fewer UIs than one pattern period")
    decided = (values > 0).astype(int)
    fits = [offset for offset in range(pattern.size)
            if np.array_equal(decided, pattern[(np.arange(values.size) + offset) % pattern.size])]
    if len(fits) != 1:
        raise DeemphasisError(f"{len(fits)} pattern offsets fit the received bits")
    return fits[0]


def wrong_way_kick(time, value, starts, bits, ui, chosen):
    """Largest move against the coming edge, in volts, over transitions that follow a repeated bit.

    For each chosen UI n that is a transition whose previous UI repeated the bit before it,
    the trace between the middles of UIs n - 1 and n is compared with its value at the first
    middle. A rising edge that first dips below that level, or a falling one that first rises
    above it, kicks the wrong way by the difference.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    worst = None
    for n in chosen:
        if n < 2 or not (bits[n] != bits[n - 1] and bits[n - 1] == bits[n - 2]):
            continue
        begin, end = starts[n - 1] + ui / 2, starts[n] + ui / 2
        inside = (time > begin) & (time < end)
        level = float(np.interp(begin, time, value))
        window = np.concatenate([[level], value[inside], [np.interp(end, time, value)]])
        sign = 2 * int(bits[n]) - 1
        kick = float(np.max(sign * (level - window)))
        worst = kick if worst is None else max(worst, kick)
    if worst is None:
        raise DeemphasisError("no transition after a repeated bit")
    return worst


def least_margin(time, traces, start):
    """Smallest value of any trace from ``start`` on, for tail VSD less VDSAT."""
    time = np.asarray(time, dtype=float)
    after = time >= start
    if not np.any(after):
        raise DeemphasisError(f"no time point after {start:.4g}")
    if not traces:
        raise DeemphasisError("no margin trace")
    least = None
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape or not np.all(np.isfinite(trace)):
            raise DeemphasisError("margin trace does not match the time axis or is not finite")
        value = float(trace[after].min())
        least = value if least is None else min(least, value)
    return least


class Sweep(NamedTuple):
    per_code: list
    swing: float
    kick: float


def sweep(time, differential, clock, code, ui, pattern, settle=0.0, guard=0.3):
    """Per-code class figures, the code-0 swing and the worst wrong-way kick from one stepped-code transient.

    ``code`` is the de-emphasis code as a trace. UIs before ``settle`` (start-up of the
    serializer) and UIs whose middle lies within guard * ui of a code change are not used.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    steps = [crossings(time, code, level + 0.5, "rise") for level in range(int(round(code[-1])))]
    if any(step.size != 1 for step in steps):
        raise DeemphasisError("code does not step up once at each level")
    changes = np.array([step[0] for step in steps])
    start, stop = max(time[0], settle) + ui, time[-1] - ui
    phase = edge_phase(time, differential, ui, start, stop)
    first = math.ceil((start - phase) / ui)
    last = math.floor((stop - phase) / ui) - 1
    if last - first < 2 * len(pattern):
        raise DeemphasisError("trace too short")
    starts = phase + ui * np.arange(first, last + 1)
    middles = starts + ui / 2
    values = sample(time, differential, middles)
    offset = align(values, pattern)
    bits = np.array(pattern)[(np.arange(values.size) + offset) % len(pattern)]
    ui_parity = parities(starts, time, clock, ui)
    codes = np.round(sample(time, code, middles)).astype(int)
    clear = np.ones(values.size, dtype=bool)
    for change in changes:
        clear &= np.abs(middles - change) >= guard * ui
    per_code = []
    kicks = []
    for level in range(int(round(code[-1])) + 1):
        chosen = np.nonzero(clear & (codes == level))[0]
        if chosen.size == 0:
            raise DeemphasisError(f"no UI at code {level}")
        if np.any(np.diff(chosen) != 1):
            raise DeemphasisError(f"UIs of code {level} are not consecutive")
        # the UI before the first one chosen supplies the first bit's predecessor
        span = np.arange(chosen[0] - 1, chosen[-1] + 1) if chosen[0] > 0 else chosen
        per_code.append((values[span], bits[span], ui_parity[span]))
        kicks.append(wrong_way_kick(time, differential, starts, bits, ui, chosen[1:]))
    figures = [deemphasis_db(*arrays) for arrays in per_code]
    return Sweep(figures, swing(per_code[0][0], per_code[0][1]), max(kicks))


def clock_swing(time, value, half_period, start):
    """Steady peak-to-peak of a square clock, the mean level midway between zero crossings, high less low.

    Crossings after ``start`` must follow each other every half period within a quarter of
    it, so a stuck clock, a missed edge or a glitch through zero is refused.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or not np.all(np.isfinite(value)):
        raise DeemphasisError("clock trace does not match the time axis or is not finite")
    edges = crossings(time, value, 0.0)
    edges = edges[edges >= start]
    if edges.size < 9:
        raise DeemphasisError(f"only {edges.size} clock crossings after {start:.4g}")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - half_period) > 0.25 * half_period):
        worst = gaps[np.argmax(np.abs(gaps - half_period))]
        raise DeemphasisError(f"clock crossings {worst:.4g} apart, not {half_period:.4g}")
    levels = sample(time, value, (edges[1:] + edges[:-1]) / 2)
    high = levels[levels > 0]
    low = levels[levels < 0]
    if high.size < 4 or low.size < 4:
        raise DeemphasisError("fewer than four high or four low clock levels")
    return float(high.mean() - low.mean())
