"""Figures of a transistor lane run, from its traces."""

import numpy as np

from . import prbs
from .energy import energy_per_bit_pj, supply_power
from .eye import eye_opening, find_delay
from .phase import circular_mean
from .timing import edge_mismatches, phase_trace, settle_time, setup_hold
from .wave import WaveError, crossings

BIT_SUPPLIES = ("tx", "rx")
SHARED_SUPPLIES = ("clock", "pll")


def demux_words(time, clock, outputs, level, after):
    """Words of a 2:4 demux, read at the falling clock edges after ``after``.

    ``outputs`` are the q0..q3 traces in line order. Returns the words as an
    int8 array of shape (words, 4), whose rows joined give the line bits, and
    the edge times at which they were read.
    """
    if len(outputs) != 4:
        raise WaveError(f"{len(outputs)} demux outputs, four expected")
    falling = crossings(time, clock, level, "fall")
    falling = falling[falling > after]
    if falling.size < 4:
        raise WaveError("fewer than four demux words after the start")
    words = np.stack([np.interp(falling, time, output) > level for output in outputs], axis=1)
    return words.astype(np.int8), falling


def compare_words(words, sent):
    """Lag, errors and bit count of demux words against the sent line bits.

    Raises when more than a quarter of the bits differ at the best lag, because
    the words then do not carry the sequence at all.
    """
    received = np.asarray(words).reshape(-1)
    lag, errors = prbs.find_lag(received, sent)
    if errors > received.size // 4:
        raise WaveError(f"received bits do not follow the sent sequence ({errors} of {received.size})")
    return lag, errors, received.size


def edge_errors(edges, sent, minimum=32):
    """Mismatches of edge samples where the data does not change, at the best alignment.

    Edge sample i is taken between sent bits i + lag and i + lag + 1. Where
    those bits are equal the edge slicer must read the same value, and where
    they differ it may read either. Returns (lag, mismatches, samples judged).
    Samples that do not follow the data at any lag give a large mismatch count,
    which is a result and not an error.
    """
    edges = np.asarray(edges).reshape(-1)
    if edges.size < minimum or not np.all((edges == 0) | (edges == 1)):
        raise WaveError(f"edge samples must be at least {minimum} bits of 0 and 1")
    sent = np.asarray(sent).astype(np.int8)
    lags = sent.size - edges.size
    if lags < 1:
        raise WaveError("sent sequence too short for the edge samples")
    best = None
    for lag in range(lags):
        mismatches, judged = edge_mismatches(edges, sent, lag)
        if best is None or mismatches < best[1]:
            best = (lag, mismatches, judged)
    if best[2] < minimum // 4:
        raise WaveError("too few edge samples between equal data bits")
    return best


def demux_margins(time, changes, clocks, start, stop):
    """Worst setup and hold of slicer outputs against the demux flop clocks that take them.

    ``changes`` and ``clocks`` are equal lists: (slicer output trace, threshold) and,
    for each, the times at which its flops sample. Only samples in [start, stop] count.
    """
    if len(changes) != len(clocks) or not changes:
        raise WaveError("one clock edge set is needed for each slicer output")
    span = (time >= start) & (time <= stop)
    setups, holds = [], []
    for (trace, level), edges in zip(changes, clocks):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
        setup, hold = setup_hold(crossings(time[span], trace[span], level), edges)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def lock_settle(reference, ring, period, tolerance=5e-12):
    """Time after which the ring's phase against the reference stays within tolerance, and that phase."""
    edges, phase = phase_trace(reference, ring, period)
    return settle_time(edges, phase, tolerance), float(phase[-1] % period)


def sampling_phase(edges, ui, count=8):
    """Circular mean of the last ``count`` slicer clock edges, modulo ui."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < count:
        raise WaveError(f"{edges.size} slicer clock edges, {count} needed")
    return circular_mean(edges[-count:], ui)


def supply_powers(time, vdd, currents, start, stop):
    """Average power of each supply over [start, stop], keyed like ``currents``."""
    return {name: supply_power(time, vdd, current, start, stop) for name, current in currents.items()}


def lane_energy(ui, powers, bias_legs=0.0):
    """Energy per bit (pJ) of one bit plus an eighth of the clock path.

    ``bias_legs`` is the power of the bit's own legs of the bias block, which
    sit on vdd_pll, so it moves from the shared part to the bit.
    """
    missing = [name for name in BIT_SUPPLIES + SHARED_SUPPLIES if name not in powers]
    if missing:
        raise WaveError("no power for " + " ".join(missing))
    if not 0 <= bias_legs < powers["pll"]:
        raise WaveError("bias leg power must lie between zero and the pll supply's power")
    bit = [powers[name] for name in BIT_SUPPLIES] + ([bias_legs] if bias_legs else [])
    shared = [powers["clock"], powers["pll"] - bias_legs]
    return energy_per_bit_pj(ui, bit, shared)


def pin_eye(time, differential, ui, sent, lag, count, search, threshold=0.0):
    """Eye height (mV), width (UI), first bit's start and bit count of the compared bits at the pins.

    Sent bit 0 starts within ``search`` of the trace's start, and the compared
    bits are sent[lag:lag + count].
    """
    usable = min(200, int((time[-1] - time[0] - search) / ui) - 2)
    if usable < 32:
        raise WaveError("trace too short to place the bit grid")
    origin = time[0] + find_delay(time, differential, ui, sent[:usable], time[0], search)
    last = min(lag + count, int((time[-1] - origin) / ui) - 2, len(sent))
    if last - lag < 32:
        raise WaveError("too few compared bits inside the pin trace")
    height, width, _ = eye_opening(time, differential, ui, sent[lag:last], origin + lag * ui,
                                   threshold=threshold)
    return height, width, origin + lag * ui, last - lag
