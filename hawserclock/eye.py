"""Eye opening of a differential waveform on a UI grid with known bits."""

import numpy as np

from .wave import WaveError


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveError("time and value must be equal 1-d arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time is not increasing")
    if not np.all(np.isfinite(value)):
        raise WaveError("non-finite value")
    return time, value


def _checked_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise WaveError("bits must be a non-empty sequence of 0 and 1")
    return bits.astype(bool)


def find_delay(time, value, ui, bits, start, search, step=None):
    """Delay d in [0, search) for which bit k is best seen at start + d + (k + 0.5) ui.

    The delays with the fewest sign errors form the open part of the eye, and
    the middle of the first such run is returned.
    """
    time, value = _checked(time, value)
    bits = _checked_bits(bits)
    if ui <= 0 or search <= 0:
        raise WaveError("ui and search must be positive")
    step = ui / 50 if step is None else step
    delays = np.arange(0.0, search, step)
    errors = []
    for delay in delays:
        centres = start + delay + (np.arange(bits.size) + 0.5) * ui
        if centres[0] < time[0] or centres[-1] > time[-1]:
            raise WaveError("waveform too short for the search")
        seen = np.interp(centres, time, value) > 0
        errors.append(int(np.count_nonzero(seen != bits)))
    errors = np.array(errors)
    first = int(np.argmin(errors))
    last = first
    while last + 1 < errors.size and errors[last + 1] == errors[first]:
        last += 1
    return float((delays[first] + delays[last]) / 2)


def eye_levels(time, value, ui, bits, origin, phases=200):
    """Lowest one and highest zero at each sampling phase.

    Bit k occupies [origin + k ui, origin + (k + 1) ui). Phases run from -ui/2
    to 3 ui/2 about the start of each bit, so that an eye straddling the grid
    boundary is still seen whole. Bits whose span at any phase leaves the
    waveform are dropped. Returns (phase in s, lowest one in V, highest zero in V).
    """
    time, value = _checked(time, value)
    bits = _checked_bits(bits)
    if ui <= 0:
        raise WaveError("ui must be positive")
    starts = origin + np.arange(bits.size) * ui
    inside = (starts - ui / 2 >= time[0]) & (starts + 1.5 * ui <= time[-1])
    ones = starts[inside & bits]
    zeros = starts[inside & ~bits]
    if ones.size == 0 or zeros.size == 0:
        raise WaveError("no ones or no zeros inside the waveform")
    phase = np.linspace(-ui / 2, 1.5 * ui, 2 * phases + 1)
    lowest_one = np.empty_like(phase)
    highest_zero = np.empty_like(phase)
    for i, offset in enumerate(phase):
        lowest_one[i] = np.interp(ones + offset, time, value).min()
        highest_zero[i] = np.interp(zeros + offset, time, value).max()
    return phase, lowest_one, highest_zero


def eye_profile(time, value, ui, bits, origin, phases=200):
    """Opening (lowest one minus highest zero) at each sampling phase, as (phase in s, opening in V)."""
    phase, lowest_one, highest_zero = eye_levels(time, value, ui, bits, origin, phases)
    return phase, lowest_one - highest_zero


def open_edges(phase, margin, left, right):
    """Phases where the open span holding grid points left to right opens and closes, interpolated."""
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    while right < phase.size - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == phase.size - 1:
        raise WaveError("eye open across the whole phase range, grid or bits are wrong")

    def zero(a, b):
        return phase[a] + (phase[b] - phase[a]) * margin[a] / (margin[a] - margin[b])

    return zero(left, left - 1), zero(right, right + 1)


def _open_span(phase, margin, best):
    opens, closes = open_edges(phase, margin, best, best)
    return closes - opens


def eye_opening(time, value, ui, bits, origin, phases=200, threshold=0.0):
    """Eye height in mV and eye width in UI, with the centre phase in s.

    Height is the largest opening over phases. Width is the contiguous span of
    phases at which a slicer deciding at ``threshold`` reads every bit right:
    every one above it and every zero below it. A closed eye has a negative
    height and zero width.
    """
    phase, lowest_one, highest_zero = eye_levels(time, value, ui, bits, origin, phases)
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    height_mv = float(opening[best] * 1e3)
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    widest = int(np.argmax(margin))
    if margin[widest] <= 0:
        return height_mv, 0.0, float(phase[best])
    return height_mv, float(_open_span(phase, margin, widest) / ui), float(phase[best])
