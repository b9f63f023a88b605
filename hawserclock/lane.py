"""Figures of a transistor lane run, from its traces."""

import re

import numpy as np

from . import prbs
from .energy import energy_per_bit_pj, supply_power
from .eye import eye_levels, eye_opening, find_delay, open_edges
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


def edge_errors(edges, sent, lag, minimum=32):
    """Mismatches of edge samples where the data does not change, and the samples judged.

    The edge words must be read at the same clock edges as the data words, and
    ``lag`` is the data words' lag, so edge sample i is taken between sent bits
    i + lag and i + lag + 1. Where those bits are equal the edge slicer must
    read the same value, and where they differ it may read either. The lag is
    not searched, because a search would also accept edge words that belong
    to the wrong data words.
    """
    edges = np.asarray(edges).reshape(-1)
    if edges.size < minimum or not np.all((edges == 0) | (edges == 1)):
        raise WaveError(f"edge samples must be at least {minimum} bits of 0 and 1")
    sent = np.asarray(sent).astype(np.int8)
    mismatches, judged = edge_mismatches(edges, sent, lag)
    if judged < minimum // 4:
        raise WaveError("too few edge samples between equal data bits")
    return mismatches, judged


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


def bit_origin(time, differential, ui, sent, search):
    """Start of sent bit 0 in a trace where it starts within ``search`` of the trace's start."""
    usable = min(200, int((time[-1] - time[0] - search) / ui) - 2)
    if usable < 32:
        raise WaveError("trace too short to place the bit grid")
    return time[0] + find_delay(time, differential, ui, sent[:usable], time[0], search)


def pin_eye(time, differential, ui, sent, lag, count, search, threshold=0.0):
    """Eye height (mV), width (UI), first bit's start and bit count of the compared bits at the pins.

    Sent bit 0 starts within ``search`` of the trace's start, and the compared
    bits are sent[lag:lag + count].
    """
    origin = bit_origin(time, differential, ui, sent, search)
    last = min(lag + count, int((time[-1] - origin) / ui) - 2, len(sent))
    if last - lag < 32:
        raise WaveError("too few compared bits inside the pin trace")
    height, width, _ = eye_opening(time, differential, ui, sent[lag:last], origin + lag * ui,
                                   threshold=threshold)
    return height, width, origin + lag * ui, last - lag


def sampling_margin(time, differential, ui, bits, start, instants, phases=200):
    """Slicer clock against the open eye at the slicer input, as (error, open before, open after) in s.

    Bit k of ``bits`` occupies [start + k ui, start + (k + 1) ui) at the slicer
    input and ``instants`` are the slicer clock edges over those bits. The open
    span is the contiguous run of phases around the clock's mean phase in which
    every one lies above 0 V and every zero below it. The error is the mean
    phase less the middle of that span, positive for a late clock.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < 8 or not np.all(np.isfinite(instants)):
        raise WaveError("eight or more finite slicer clock edges are needed")
    phase, lowest_one, highest_zero = eye_levels(time, differential, ui, bits, start, phases)
    margin = np.minimum(lowest_one, -highest_zero)
    try:
        mean = circular_mean(instants - start, ui)
    except ValueError as failure:
        raise WaveError(str(failure)) from None

    # the mean phase is known modulo ui, and the phase grid spans two of them
    candidates = [mean + shift for shift in (-ui, 0.0, ui) if phase[0] < mean + shift < phase[-1]]
    clock = max(candidates, key=lambda at: np.interp(at, phase, margin))
    if np.interp(clock, phase, margin) <= 0:
        raise WaveError("the slicer clock samples a closed eye")
    index = int(np.searchsorted(phase, clock))
    left = index - 1 if margin[index - 1] > 0 else index
    right = index if margin[index] > 0 else index - 1
    opens, closes = open_edges(phase, margin, left, right)
    return clock - (opens + closes) / 2, clock - opens, closes - clock


def model_error_pct(model, lane):
    """Model figure against the transistor lane's, 100 |model - lane| / lane."""
    if not (np.isfinite(model) and np.isfinite(lane)) or lane <= 0 or model < 0:
        raise WaveError(f"cannot compare a model figure of {model} with a lane figure of {lane}")
    return 100.0 * abs(model - lane) / lane


def ring_start(crossing, period, centre, half, phases=8):
    """Ring phase voltages at time zero for a rising ph0 - ph4 zero crossing at ``crossing``.

    Phase k lags ph0 by k periods / phases, as on the ring's orbit, and each
    phase swings sinusoidally by ``half`` about ``centre``.
    """
    if period <= 0 or half <= 0 or phases % 2:
        raise WaveError("ring start needs a positive period and swing and an even phase count")
    return {f"ph{k}": float(centre + half * np.sin(-2 * np.pi * (crossing / period + k / phases)))
            for k in range(phases)}


def node_voltages(text):
    """Node voltages of an ngspice wrnodev file, keyed by node name in lower case."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line, re.I)
        try:
            value = float(match.group(2)) if match else np.nan
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise WaveError(f"line {number} of the node file is not a node voltage: {line[:80]}")
        voltages[match.group(1).lower()] = value
    if not voltages:
        raise WaveError("the node file holds no node voltages")
    return voltages


def carried_state(voltages, nets, instances):
    """Start voltages for another deck from the node voltages at the end of a run.

    ``nets`` maps a net of the run to the nets it becomes, and ``instances``
    maps an instance of the run to the instances whose internal nodes take its
    values. Device-internal nodes (with a #) are not carried. A net or an
    instance missing from the voltages raises.
    """
    state = {}
    for net, targets in nets.items():
        if net not in voltages:
            raise WaveError(f"no voltage for {net} at the end of the run")
        for target in targets:
            state[target] = voltages[net]
    for instance, targets in instances.items():
        prefix = instance + "."
        inner = {node[len(prefix):]: value for node, value in voltages.items()
                 if node.startswith(prefix) and "#" not in node}
        if not inner:
            raise WaveError(f"no node of {instance} at the end of the run")
        for target in targets:
            state.update({f"{target}.{node}": value for node, value in inner.items()})
    return state


def start_error(reference, ring, period):
    """Lock phase at the first ring edge less the final one, unwrapped, so a slipped cycle shows in full."""
    _, phase = phase_trace(reference, ring, period)
    return float(phase[0] - phase[-1])


def integrator_start(voltages, nodes, volts, inner=None):
    """Node voltages with the integrating capacitor of the loop filter at ``volts``, about its own common mode.

    ``nodes`` names the filter's vcp, vcn, zerop and zeron as the voltages key them. Every other node
    under the ``inner`` prefix is left out, because the kit's capacitor holds its charge on a node of its
    own behind 55 mohm, which would keep the old voltage, and the operating point sets them all.
    """
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise WaveError("no voltage for " + " ".join(missing))
    if not np.isfinite(volts):
        raise WaveError("integrator voltage is not finite")
    common = (voltages[nodes[2]] + voltages[nodes[3]]) / 2
    state = {node: value for node, value in voltages.items()
             if inner is None or node in nodes or not node.startswith(inner)}
    state[nodes[2]] = common + volts / 2
    state[nodes[3]] = common - volts / 2
    return state
