"""Model parameters from short block simulations: ring bands, driver taps, preamp, detector curve, loop filter."""

import re

import numpy as np

from hawserclock.wave import crossings

PERIOD_PS = 2500.0
STEER_CODES = 64
UNITS = 8
BAND_BITS = 4


class BlockError(ValueError):
    pass


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BlockError(f"{what}: missing or not finite")
    return values


def read_sweep(path, names):
    """Columns of a wrdata file with a header, as arrays keyed by name; the first name is the scale."""
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as missing:
        raise BlockError(f"{path}: {missing.strerror}") from None
    if len(rows) < 2:
        raise BlockError(f"{path}: no data")
    header = [word.lower() for word in rows[0]]
    if header != list(names):
        raise BlockError(f"{path}: columns {header}, expected {list(names)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: ragged or non-finite rows")
    return {name: table[:, index] for index, name in enumerate(names)}


# ring

def ring_frequency(time, differential, start):
    """Mean frequency in Hz from the rising zero crossings after ``start``, over whole periods."""
    edges = crossings(time, differential, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise BlockError(f"ring gives {edges.size} rising edges after {start:.3g} s, at least 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_delay(clock, edges, start):
    """Mean time in s from the latest clock edge to each of ``edges`` after ``start``.

    ``clock`` holds the launching edges, so an edge before the first of them is not counted.
    """
    clock = np.sort(_finite(clock, "clock edges"))
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    delays = [edge - clock[clock < edge][-1] for edge in edges if np.any(clock < edge)]
    if len(delays) < 2:
        raise BlockError(f"{len(delays)} edges follow a clock edge after {start:.3g} s, at least 2 needed")
    return float(np.mean(delays))


def converter_delay(time, differential, converter, threshold, start):
    """Mean delay from each rising ring crossing to the next rising converter crossing, in s."""
    ring = crossings(time, differential, 0.0, "rise")
    ring = ring[ring >= start]
    out = crossings(time, converter, threshold, "rise")
    delays = []
    for edge in ring:
        later = out[out > edge]
        if later.size and (ring[ring > edge].size == 0 or later[0] < ring[ring > edge][0]):
            delays.append(later[0] - edge)
    if not delays:
        raise BlockError("converter output has no edge after the ring's")
    return float(np.mean(delays))


def band_guess(low, high, target, bands=16):
    """Band whose frequency lies nearest ``target``, taking the period as linear in the band code.

    ``low`` and ``high`` are the frequencies of band 0 and the last band.
    """
    _finite([low, high, target], "band guess")
    if not low > high > 0:
        raise BlockError(f"band 0 ({low:.4g} Hz) is not faster than the last band ({high:.4g} Hz)")
    code = (bands - 1) * (1 / target - 1 / low) / (1 / high - 1 / low)
    return int(np.clip(np.round(code), 0, bands - 1))


def band_table(measured, bands=16):
    """Frequency of every band: measured bands as they are, the rest with the period interpolated in code.

    ``measured`` maps band to Hz and must hold band 0 and the last band.
    """
    if 0 not in measured or bands - 1 not in measured:
        raise BlockError("the band table needs the first and the last band")
    codes = np.array(sorted(measured))
    periods = 1 / _finite([measured[code] for code in codes], "band frequencies")
    if np.any(periods <= 0) or np.any(np.diff(periods) <= 0):
        raise BlockError("band frequencies do not fall with the band code")
    return [float(measured[band]) if band in measured else float(1 / np.interp(band, codes, periods))
            for band in range(bands)]


def nearest_band(table, target):
    if len(table) != 1 << BAND_BITS:
        raise BlockError(f"band table holds {len(table)} entries")
    return int(np.argmin([abs(value - target) for value in table]))


def kvco(frequencies):
    """Slope in Hz/V of a straight-line fit of frequency against vcp - vcn, with its sign.

    A slope that is not positive is returned as it is, because it is a finding about the ring and
    not a failed measurement.
    """
    if len(frequencies) < 2:
        raise BlockError("Kvco needs two control voltages")
    volts = np.array(sorted(frequencies))
    hertz = _finite([frequencies[volt] for volt in volts], "tuning frequencies")
    if np.ptp(volts) <= 0:
        raise BlockError("Kvco needs two distinct control voltages")
    return float(np.polyfit(volts, hertz, 1)[0])


# driver

def driver_taps(levels):
    """Transition swing in V ppd and the post tap of each code from static differential levels.

    ``levels`` maps each code to (transition, run): the pad voltage with the current bit 1 after
    a 0, and with 1 after 1, each already averaged with its opposite polarity. The model's level
    is (S / 2)((1 - w) b(n) - w b(n - 1)), so S is twice the transition level at code 0 and the
    run level is (1 - 2 w) of the transition level.
    """
    if 0 not in levels:
        raise BlockError("driver levels lack code 0")
    for code, (transition, run) in levels.items():
        _finite([transition, run], f"driver code {code}")
        if not transition > 0:
            raise BlockError(f"driver code {code}: transition level {transition:.4g} V is not positive")
    swing = 2 * levels[0][0]
    # rounded to 1e-6, so that solver noise at code 0 cannot give the model a negative tap
    taps = {code: round((1 - run / transition) / 2, 6) + 0.0 for code, (transition, run) in levels.items()}
    return swing, taps


def deemphasis_db(tap):
    return float(-20 * np.log10(1 - 2 * tap)) + 0.0


# preamp

def preamp_response(frequency, gain, low=10e6):
    """Gain at ``low`` and the frequency where it falls by 3 dB, from an AC sweep of |gain|."""
    frequency = _finite(frequency, "preamp frequencies")
    gain = _finite(gain, "preamp gain")
    if frequency.shape != gain.shape or frequency.size < 3:
        raise BlockError("preamp sweep is short or misshaped")
    if not np.all(np.diff(frequency) > 0):
        raise BlockError("preamp frequencies do not rise")
    if not frequency[0] <= low <= frequency[-1]:
        raise BlockError(f"preamp sweep does not reach {low:.3g} Hz")
    start = float(np.interp(np.log(low), np.log(frequency), gain))
    target = start / np.sqrt(2)
    above = np.nonzero((frequency > low) & (gain < target))[0]
    if not above.size:
        raise BlockError("preamp gain does not fall by 3 dB within the sweep")
    k = above[0]
    span = np.log(frequency[k]) - np.log(frequency[k - 1])
    fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    return start, float(np.exp(np.log(frequency[k - 1]) + fraction * span))


def preamp_sign(frequency, gain, real, low=10e6):
    """+1 or -1: the sign of the preamp's differential gain at ``low``, from its real part.

    The phase there must lie within 25 degrees of 0 or 180, or the sweep is not read.
    """
    frequency = _finite(frequency, "preamp frequencies")
    gain = _finite(gain, "preamp gain")
    real = _finite(real, "preamp real part")
    if not frequency.shape == gain.shape == real.shape or frequency.size < 3:
        raise BlockError("preamp sweep is short or misshaped")
    if not frequency[0] <= low <= frequency[-1]:
        raise BlockError(f"preamp sweep does not reach {low:.3g} Hz")
    magnitude = float(np.interp(np.log(low), np.log(frequency), gain))
    part = float(np.interp(np.log(low), np.log(frequency), real))
    if magnitude <= 0 or abs(part) < magnitude * np.cos(np.radians(25)):
        raise BlockError(f"preamp phase at {low:.3g} Hz is neither near 0 nor near 180 degrees")
    return 1.0 if part > 0 else -1.0


# loop filter

def series_branch(body, ends=("vcp", "vcn"), grounds=("vss", "vdd", "0")):
    """Resistors and capacitors of the chain from one end to the other that touches no supply.

    Returns ([(name, line)] of rppd, [(name, line)] of cap_cmim) in chain order. A branch that is
    not one simple chain raises.
    """
    devices = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        lowered = [word.lower() for word in words]
        for model, count in (("rppd", 2), ("cap_cmim", 2)):
            if model in lowered:
                nodes = lowered[1:1 + count]
                if not any(node in grounds for node in nodes):
                    devices.append((model, lowered[0], nodes, " ".join(words)))
    chain, node, used = [], ends[0], set()
    while node != ends[1]:
        following = [device for device in devices if device[1] not in used and node in device[2]]
        if len(following) != 1:
            raise BlockError(f"loop filter: {len(following)} branch devices at node {node}, expected one")
        model, name, nodes, line = following[0]
        used.add(name)
        chain.append((model, name, line))
        node = nodes[1] if nodes[0] == node else nodes[0]
    if len(used) != len(devices):
        raise BlockError("loop filter holds branch devices outside the chain")
    resistors = [(name, line) for model, name, line in chain if model == "rppd"]
    capacitors = [(name, line) for model, name, line in chain if model == "cap_cmim"]
    if not resistors or not capacitors:
        raise BlockError("loop filter chain lacks a resistor or a capacitor")
    return resistors, capacitors


def subckt_body(text, name):
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not match:
        raise BlockError(f"no subcircuit {name}")
    return re.sub(r"\n\+", " ", match.group(1))


def series_values(resistances, capacitances):
    """Total series R in ohm and C in F of a chain."""
    resistances = _finite(resistances, "filter resistances")
    capacitances = _finite(capacitances, "filter capacitances")
    if np.any(resistances <= 0) or np.any(capacitances <= 0):
        raise BlockError("a filter value is not positive")
    return float(resistances.sum()), float(1 / np.sum(1 / capacitances))


# detector curve

def window_means(time, reference, ring, currents, step=25e-12):
    """Lag of ring phase 0 and the mean of each current over one reference period, window by window.

    ``reference`` and ``ring`` are differential waveforms and ``currents`` a dict of arrays. Windows
    one period long start every ``step`` from the first reference edge. The lag, in ps within one
    period, is taken at each window's centre from the ring crossings, unwrapped while it slides.
    Returns (lags, {name: means}).
    """
    references = crossings(time, reference, 0.0, "rise")
    edges = crossings(time, ring, 0.0, "rise")
    if references.size < 3 or edges.size < 3:
        raise BlockError("detector run holds too few clock or ring edges")
    period = float(np.median(np.diff(references)))
    lags = []
    for edge in edges:
        before = references[references <= edge]
        if before.size:
            lags.append((edge, edge - before[-1]))
    if len(lags) < 2:
        raise BlockError("ring edges do not follow the reference")
    at = np.array([edge for edge, _ in lags])
    lag = np.unwrap(np.array([value for _, value in lags]) / period * 2 * np.pi) / (2 * np.pi) * period
    starts = np.arange(max(references[0], at[0] - period / 2), min(time[-1], at[-1] + period / 2) - period, step)
    if starts.size < 4:
        raise BlockError("too few whole periods in the detector run")
    centres = starts + period / 2
    means = {}
    for name, current in currents.items():
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise BlockError(f"current {name} does not match the time axis")
        charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
        means[name] = (np.interp(starts + period, time, charge) - np.interp(starts, time, charge)) / period
    lags_ps = np.mod(np.interp(centres, at, lag), period) * 1e12
    return lags_ps, means


def curve_zero(curve, resolution=0.25):
    """Lag in ps where a periodic curve rises through zero; exactly one such crossing must exist."""
    grid = np.arange(0.0, PERIOD_PS, resolution)
    values = _periodic(curve, grid)
    following = np.roll(values, -1)
    rising = np.nonzero((values < 0) & (following >= 0))[0]
    if rising.size != 1:
        raise BlockError(f"the curve has {rising.size} rising zero crossings, not one")
    k = rising[0]
    return float(np.mod(grid[k] + resolution * -values[k] / (following[k] - values[k]), PERIOD_PS))


def unit_curve(lags, currents, units, sign, offset):
    """One detector's current per unit against its own lag, sorted, from a run with ``units`` on.

    ``offset`` is the lag of the detector's ring phase behind phase 0 in ps.
    """
    if units <= 0:
        raise BlockError("a measured detector needs units")
    lags = _finite(lags, "detector lags")
    currents = _finite(currents, "detector currents")
    if lags.shape != currents.shape:
        raise BlockError("detector lags and currents differ in length")
    own = np.mod(lags + offset, PERIOD_PS)
    order = np.argsort(own)
    per_unit = currents[order] / units * (-1 if sign else 1)
    if np.ptp(own) < PERIOD_PS * 0.75:
        raise BlockError(f"detector curve covers {np.ptp(own):.0f} ps of the {PERIOD_PS:.0f} ps period")
    return own[order], per_unit


def _periodic(curve, at):
    lags, values = curve
    return np.interp(np.mod(at, PERIOD_PS), lags, values, period=PERIOD_PS)


def swept_curve(later, earlier, resolution=1.0):
    """Per-unit curve from one swept with the ring phase sliding later and one sliding earlier, on a grid.

    The detector's output lags its phase by several ns, so each swept curve is shifted along the lag
    by the same amount in opposite directions, and their mean has the static curve's zero. The lag
    also rounds the corners of both, which the mean keeps.
    """
    grid = np.arange(0.0, PERIOD_PS, resolution)
    return grid, (_periodic(later, grid) + _periodic(earlier, grid)) / 2


def code_current(curves, code, lag):
    """Summed current of a steer code at ring lags ``lag``, from per-unit curves keyed by (units, sign).

    Virtual detector v is detector v mod 4 seeing phase v mod 4, with its sign high for v of 4 or
    more. The detector's units share one tail and weight its output, so a detector with u units
    gives u times the per-unit curve of a whole detector, and only the curves at 8 units are read.
    """
    sector, weight = code >> 3, code & 7
    lag = np.asarray(lag, dtype=float)
    total = np.zeros_like(lag)
    for virtual, units in ((sector, UNITS - weight), ((sector + 1) % 8, weight)):
        if not units:
            continue
        sign = int(virtual >= 4)
        if (UNITS, sign) not in curves:
            raise BlockError(f"no curve of a whole detector with sign {sign}")
        at = lag + (virtual % 4) * PERIOD_PS / 8
        total = total + (-1 if sign else 1) * units * _periodic(curves[(UNITS, sign)], at)
    return total


def lock_lag(curves, code, resolution=0.25):
    """Lag in ps within one period where the code's current rises through zero, the loop's lock point."""
    grid = np.arange(0.0, PERIOD_PS, resolution)
    try:
        return curve_zero((grid, code_current(curves, code, grid)), resolution)
    except BlockError as error:
        raise BlockError(f"steer code {code}: {error}") from None


def steer_table(curves):
    return [lock_lag(curves, code) for code in range(STEER_CODES)]


def steer_steps(table):
    """Forward steps in ps from each code to the next, 63 to 0 included; a higher code locks earlier."""
    table = np.asarray(table, dtype=float)
    return np.mod(table - np.roll(table, -1) + PERIOD_PS / 2, PERIOD_PS) - PERIOD_PS / 2


def detector_unit(curves, pump_gain):
    """The model's unit current in uA: the slope of code 0 at its lock point, referred to the filter.

    The model's detector gives u I_u (4 |phi| - 1), a slope of 4 u I_u / T.
    """
    lock = lock_lag(curves, 0)
    span = 20.0
    if (UNITS, 0) not in curves:
        raise BlockError("no curve of a whole detector with its sign low")
    slope = (code_current(curves, 0, lock + span) - code_current(curves, 0, lock - span)) / (2 * span)
    if not slope > 0 or not pump_gain > 0:
        raise BlockError("detector slope or pump gain is not positive")
    return float(slope * pump_gain * PERIOD_PS / (4 * UNITS))


# parameter file

def parameter_lines(text):
    """Names and values of a parameter file, in order, with comments and blank lines dropped."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise BlockError(f"line {number}: {words[0]} has no value")
        if words[0] in found:
            raise BlockError(f"line {number}: {words[0]} given twice")
        try:
            found[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise BlockError(f"line {number}: {words[0]} has a value that is not a number") from None
    return found


def write_parameters(nominal, simulated, notes):
    """The nominal file with the simulated values put in, and a header naming both groups.

    ``simulated`` maps names to lists of numbers whose counts must match the nominal ones.
    """
    values = parameter_lines(nominal)
    unknown = [name for name in simulated if name not in values]
    if unknown:
        raise BlockError("not in the nominal file: " + " ".join(unknown))
    for name, numbers in simulated.items():
        numbers = _finite(numbers, name)
        if numbers.size != len(values[name]):
            raise BlockError(f"{name}: {numbers.size} values for the {len(values[name])} of the nominal file")
    lines = ["# lane model parameters from block simulations at one corner, written by benches/model_bench.py"]
    lines += [f"# {note}" for note in notes]
    lines.append("# simulated: " + " ".join(simulated))
    lines.append("# nominal: " + " ".join(name for name in values if name not in simulated))
    lines.append("")
    body = nominal.splitlines()
    # the nominal file's own header describes that file, not this one
    while body and (body[0].startswith("#") or not body[0].strip()):
        body.pop(0)
    for line in body:
        words = line.split()
        if words and not words[0].startswith("#") and words[0] in simulated:
            line = words[0] + " " + " ".join(f"{float(value):.8g}" for value in simulated[words[0]])
        lines.append(line)
    return "\n".join(lines) + "\n"
