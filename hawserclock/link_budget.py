"""Link budget of one data bit from the lane model's parameters: pulse response, statistical eye and bathtub."""

import argparse
import math
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy import optimize, special

from . import channel
from .model_blocks import BlockError, parameter_lines

EDGE = 30e-12
RECORD = 163.84e-9
STEP = 0.5e-12
TOP_FREQUENCY = 20e9
PRE_CURSORS = 3
POST_CURSORS = 64
LEVEL_STEP = 0.05e-3
CURSOR_FLOOR = 1e-6
JITTER_REACH = 12.0
TARGET_BER = 1e-12
# the specification's limit on the untrimmed offset at the pins, used as a worst case
SPECIFIED_OFFSET_MV = 18.0

NEEDED = {
    "preamp_noise_mv": 1,
    "sampling_jitter_ps": 1,
    "tx_clock_period_ps": 1,
    "driver_swing_mvppd": 1,
    "driver_post_tap": 16,
    "pad_capacitance_ff": 1,
    "termination_ohm": 1,
    "preamp_gain": 1,
    "preamp_bandwidth_mhz": 1,
    "preamp_input_ff": 1,
    "preamp_offset_mv": 8,
    "slicer_offset_mv": 32,
    "slicer_aperture_ps": 1,
}
TRAINED = ("train_status", "errors", "deemph", "latch_centre_ps", "slicer_clock_ps")


class BudgetError(ValueError):
    pass


# model run

@dataclass(frozen=True)
class Parameters:
    values: dict
    simulated: tuple
    corner: str

    def scalar(self, name):
        return float(self.values[name][0])

    def origin(self, name):
        return "simulated" if name in self.simulated else "nominal"


def read_parameters(path):
    """The model's parameter file, checked for every name and count that the budget reads."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such parameter file")
    text = path.read_text()
    try:
        found = parameter_lines(text)
    except BlockError as bad:
        raise BudgetError(f"{path}: {bad}") from None
    for name, count in NEEDED.items():
        if name not in found:
            raise BudgetError(f"{path}: {name} missing")
        if len(found[name]) != count:
            raise BudgetError(f"{path}: {name} has {len(found[name])} values, {count} expected")
        if not np.all(np.isfinite(found[name])):
            raise BudgetError(f"{path}: {name} is not finite")
    for name in ("tx_clock_period_ps", "driver_swing_mvppd", "termination_ohm", "preamp_bandwidth_mhz"):
        if found[name][0] <= 0:
            raise BudgetError(f"{path}: {name} must be positive")
    for name in ("preamp_noise_mv", "sampling_jitter_ps", "pad_capacitance_ff", "preamp_input_ff",
                 "slicer_aperture_ps"):
        if found[name][0] < 0:
            raise BudgetError(f"{path}: {name} must not be negative")
    if found["preamp_gain"][0] == 0:
        raise BudgetError(f"{path}: preamp_gain is zero")
    simulated, corner = (), "nominal"
    for line in text.splitlines():
        if line.startswith("# simulated:"):
            simulated = tuple(line.split(":", 1)[1].split())
        match = re.match(r"# corner (\w+),", line)
        if match:
            corner = match.group(1)
    return Parameters(found, simulated, corner)


def read_training(path):
    """Figures of the model's wrong-band training run that place the trained sampling point."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such training log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in TRAINED:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BudgetError(f"{path}: {match.group(1)} printed {match.group(2)!r}") from None
    missing = [name for name in TRAINED if name not in figures]
    if missing:
        raise BudgetError(f"{path}: no " + ", ".join(missing))
    if figures["train_status"] != 0 or figures["errors"] != 0:
        raise BudgetError(f"{path}: training did not end in error-free tracking")
    if figures["deemph"] not in range(16):
        raise BudgetError(f"{path}: deemph {figures['deemph']:g} is not a code")
    return figures


def locate(folder, corner=None):
    """model.params and wrong_band.log of a model run folder, or of the folder that holds them."""
    folder = Path(folder)
    if (folder / "model.params").is_file():
        found = [folder / "model.params"]
    else:
        found = sorted(folder.glob(f"spec/model/{corner or '*'}/model.params"))
    if not found:
        raise BudgetError(f"{folder}: no model.params" + (f" for {corner}" if corner else ""))
    if len(found) > 1:
        raise BudgetError(f"{folder}: model runs at several corners, give --corner")
    return found[0], found[0].parent / "wrong_band.log"


def sampling_offset(figures, unit_interval):
    """Trained slicer clock less the model's eye centre at the latch inputs, wrapped to half a UI."""
    offset = (figures["slicer_clock_ps"] - figures["latch_centre_ps"]) * 1e-12
    return offset - unit_interval * math.floor(offset / unit_interval + 0.5)


def worst_offset(preamp_mv, slicer_mv, gain):
    """Largest offset at the pins of a data slicer, preamp offset plus slicer offset over the gain, in V.

    Slicers 0 and 2 of each lane sample data, 1 and 3 edges.
    """
    preamp_mv = np.asarray(preamp_mv, dtype=float)
    slicer_mv = np.asarray(slicer_mv, dtype=float).reshape(len(preamp_mv), 4)
    data = preamp_mv[:, None] + slicer_mv[:, [0, 2]] / abs(gain)
    return float(np.max(np.abs(data))) * 1e-3


# channel, pads and receiver

@dataclass(frozen=True)
class Link:
    unit_interval: float
    swing: float
    post_tap: float
    termination: float
    pad_capacitance: float
    input_capacitance: float
    gain: float
    bandwidth: float
    aperture: float

    @classmethod
    def from_parameters(cls, parameters, deemph):
        return cls(
            unit_interval=parameters.scalar("tx_clock_period_ps") / 2 * 1e-12,
            swing=parameters.scalar("driver_swing_mvppd") * 1e-3,
            post_tap=float(parameters.values["driver_post_tap"][deemph]),
            termination=parameters.scalar("termination_ohm"),
            pad_capacitance=parameters.scalar("pad_capacitance_ff") * 1e-15,
            input_capacitance=parameters.scalar("preamp_input_ff") * 1e-15,
            gain=parameters.scalar("preamp_gain"),
            bandwidth=parameters.scalar("preamp_bandwidth_mhz") * 1e6,
            aperture=parameters.scalar("slicer_aperture_ps") * 1e-12,
        )


def terminated_transfer(frequency, link, pads=True):
    """Far-end differential voltage of the data pair per volt of incident wave on the data, left and right pairs.

    Every end of every line is the termination in parallel with the pad capacitance, and the receive
    pads also carry the preamp input. The driver is the termination behind an EMF of twice the
    incident wave, so with pads left out this is the channel's own S21.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    count = len(channel.LINES)
    near_c = link.pad_capacitance if pads else 0.0
    far_c = link.pad_capacitance + link.input_capacitance if pads else 0.0
    sources = np.zeros((count, 3))
    for column, pair in enumerate(("data", "left", "right")):
        sources[channel.LINES.index(f"{pair}_p"), column] = 1.0
        sources[channel.LINES.index(f"{pair}_n"), column] = -1.0
    p, n = channel.LINES.index("data_p"), channel.LINES.index("data_n")
    result = np.empty((len(frequency), 3), dtype=complex)
    resistance = link.termination
    for first in range(0, len(frequency), 1024):
        part = frequency[first:first + 1024]
        omega = 2 * np.pi * part
        matrix = channel.chain_matrix(part)
        a, b = matrix[:, :count, :count], matrix[:, :count, count:]
        c, d = matrix[:, count:, :count], matrix[:, count:, count:]
        load = (1 / resistance + 1j * omega * far_c)[:, None, None] * np.eye(count)
        near = (1 + 1j * omega * near_c * resistance)[:, None, None]
        system = near * (a + b @ load) + resistance * (c + d @ load)
        far = np.linalg.solve(system, np.broadcast_to(sources, (len(part), count, 3)))
        result[first:first + len(part)] = far[:, p, :] - far[:, n, :]
    return result


def symbol_spectrum(frequency, link):
    """Incident wave of one bit of +1 with the driver's post tap, (S / 2)((1 - w) p(t) - w p(t - UI))."""
    ui = link.unit_interval
    pulse = ui * np.sinc(frequency * ui) * np.sinc(frequency * EDGE) * np.exp(-1j * np.pi * frequency * ui)
    taps = (1 - link.post_tap) - link.post_tap * np.exp(-2j * np.pi * frequency * ui)
    return link.swing / 2 * taps * pulse


def receiver_transfer(frequency, link):
    """Preamp pole and slicer aperture, referred to the pins (unity gain)."""
    return np.sinc(frequency * link.aperture) / (1 + 1j * frequency / link.bandwidth)


def responses(link, pads=True, step=STEP, record=RECORD, top=TOP_FREQUENCY):
    """Time after the bit's start and the responses to one bit of +1, at the pins and at the slicer inputs.

    Keys are (source, node), source data, left or right and node pins or latch; the latch node is
    referred to the pins. The spectrum is solved up to ``top`` and zero above it.
    """
    points = int(round(record / step))
    frequency = np.fft.rfftfreq(points, step)
    solved = frequency < top
    spectrum = np.zeros((len(frequency), 3), dtype=complex)
    bit = symbol_spectrum(frequency[solved], link)
    spectrum[solved] = terminated_transfer(frequency[solved], link, pads) * bit[:, None]
    receiver = receiver_transfer(frequency, link)
    time = np.arange(points) * step
    result = {}
    for column, source in enumerate(("data", "left", "right")):
        result[source, "pins"] = np.fft.irfft(spectrum[:, column], n=points) / step
        result[source, "latch"] = np.fft.irfft(spectrum[:, column] * receiver, n=points) / step
    return time, result


# statistical eye

def isi_pmf(cursors, step):
    """Distribution of the sum of b_k c_k over independent equiprobable b_k of plus or minus one.

    Each cursor's two points are split between the neighbouring levels of the grid, which keeps the mean.
    Returns the levels in V and their probabilities.
    """
    cursors = np.asarray(cursors, dtype=float).ravel()
    if not np.all(np.isfinite(cursors)):
        raise BudgetError("non-finite cursor")
    if not step > 0:
        raise BudgetError("level step must be positive")
    half = int(np.ceil(np.sum(np.abs(cursors)) / step)) + len(cursors) + 1
    size = 2 * half + 1
    probability = np.zeros(size)
    probability[half] = 1.0
    for cursor in cursors[cursors != 0]:
        spread = np.zeros(size)
        for value in (cursor, -cursor):
            lower = math.floor(value / step)
            share = value / step - lower
            for shift, weight in ((lower, 0.5 * (1 - share)), (lower + 1, 0.5 * share)):
                if weight == 0:
                    continue
                if shift >= 0:
                    spread[shift:] += weight * probability[:size - shift]
                else:
                    spread[:shift] += weight * probability[-shift:]
        probability = spread
    return (np.arange(size) - half) * step, probability


def jitter_weights(step, sigma):
    """Offsets and weights of a Gaussian of rms ``sigma`` over a grid of ``step``.

    The sampled function is taken as linear between grid points, so each weight is the integral of
    a triangle of one step each side against the Gaussian, and the weights add up to one. The
    triangle adds step^2 / 6 to the variance, so the Gaussian is narrowed by as much.
    """
    if sigma == 0:
        return np.zeros(1), np.ones(1)
    if step > sigma:
        raise BudgetError("the jitter grid must be finer than the jitter")
    inner = math.sqrt(sigma ** 2 - step ** 2 / 6)
    reach = int(np.ceil(JITTER_REACH * sigma / step)) + 1
    offsets = np.arange(-reach, reach + 1) * step

    def integral(x):
        # twice-integrated Gaussian, evaluated on the negative side where it does not cancel
        z = x / inner
        return x * special.ndtr(z) + inner * np.exp(-z * z / 2) / math.sqrt(2 * math.pi)

    u = -np.abs(offsets)
    weights = (integral(u + step) - 2 * integral(u) + integral(u - step)) / step
    weights = np.maximum(weights, 0.0)
    return offsets, weights / weights.sum()


def _log_sum(values, axis=None):
    with np.errstate(divide="ignore"):
        return special.logsumexp(values, axis=axis)


@dataclass(frozen=True)
class Assumptions:
    noise: float
    jitter: float
    offset: float

    def __post_init__(self):
        for name in ("noise", "jitter", "offset"):
            if not np.isfinite(getattr(self, name)):
                raise BudgetError(f"{name} is not finite")
        if self.noise < 0 or self.jitter < 0:
            raise BudgetError("noise and jitter must not be negative")


class StatisticalEye:
    """Eye of a symbol response with random data, Gaussian noise and jitter, and a fixed offset.

    ``symbol`` is the response to one bit of +1 on ``time`` (after the bit's start) at the decision
    node, and each of ``crosstalk`` is a neighbour's response to one of its own bits, independent
    of the victim's. A phase is a sampling instant after the start of the bit that is decided.
    """

    def __init__(self, time, symbol, unit_interval, crosstalk=(), pre=PRE_CURSORS, post=POST_CURSORS,
                 level_step=LEVEL_STEP, floor=CURSOR_FLOOR):
        time = np.asarray(time, dtype=float)
        symbol = np.asarray(symbol, dtype=float)
        if time.ndim != 1 or time.shape != symbol.shape or time.size < 3:
            raise BudgetError("time and symbol must be equal 1-d arrays of three or more points")
        if np.any(np.diff(time) <= 0):
            raise BudgetError("time must increase")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(symbol))):
            raise BudgetError("non-finite response sample")
        if not unit_interval > 0:
            raise BudgetError("unit interval must be positive")
        self.time, self.symbol, self.unit_interval = time, symbol, unit_interval
        self.crosstalk = [np.asarray(wave, dtype=float) for wave in crosstalk]
        for wave in self.crosstalk:
            if wave.shape != time.shape or not np.all(np.isfinite(wave)):
                raise BudgetError("crosstalk must be finite and on the symbol's time grid")
        self.shifts = np.arange(-pre, post + 1)
        self.level_step = level_step
        self.floor = floor
        self._cache = {}

    def _sample(self, wave, phase):
        return np.interp(phase, self.time, wave, left=0.0, right=0.0)

    def cursors(self, phase):
        """Main cursor and the others (data, then each neighbour's) at one phase."""
        # bit n before the decided one adds its response n UIs further on
        at = phase + self.shifts * self.unit_interval
        data = self._sample(self.symbol, at)
        main = float(data[self.shifts == 0][0])
        others = [data[self.shifts != 0]] + [self._sample(wave, at) for wave in self.crosstalk]
        return main, np.concatenate(others)

    def worst_opening(self, phase, crosstalk=True):
        """Main cursor less the sum of the others' magnitudes, the opening of every pattern at one phase."""
        main, others = self.cursors(phase)
        if not crosstalk:
            others = others[:len(self.shifts) - 1]
        return main - float(np.sum(np.abs(others)))

    def dropped(self, phase):
        """Sum of the magnitudes that the distribution leaves out: cursors under the floor and the data's tail."""
        _, others = self.cursors(phase)
        small = float(np.sum(np.abs(others[np.abs(others) < self.floor])))
        later = phase + np.arange(self.shifts[-1] + 1, len(self.time)) * self.unit_interval
        tail = float(np.sum(np.abs(self._sample(self.symbol, later[later <= self.time[-1]]))))
        return small + tail

    def distribution(self, phase):
        """Levels of a one at the decision node and their probabilities, with no noise, at one phase."""
        if phase in self._cache:
            return self._cache[phase]
        main, others = self.cursors(phase)
        levels, probability = isi_pmf(others[np.abs(others) >= self.floor], self.level_step)
        keep = probability > 0
        result = (main + levels[keep], probability[keep])
        # the jitter nodes of one phase are asked for again by every search over noise or threshold
        if len(self._cache) > 4096:
            self._cache.clear()
        self._cache[phase] = result
        return result

    def _log_error(self, phase, assumptions):
        # a one errs below -offset and a zero, by symmetry, has the same law about +offset
        levels, probability = self.distribution(phase)
        terms = []
        for shift in (assumptions.offset, -assumptions.offset):
            terms.append(_log_sum(np.log(probability) + _log_below(levels, -shift, assumptions.noise)))
        return math.log(0.5) + float(np.logaddexp(*terms))

    def _grid_step(self, assumptions):
        step = self.unit_interval / 256
        if assumptions.jitter > 0:
            step = min(step, assumptions.jitter / 4)
        return step

    def log_bathtub(self, phases, assumptions):
        """Natural log of the error rate at a threshold of 0 V at each of a uniform grid of phases."""
        phases = np.asarray(phases, dtype=float)
        if phases.ndim != 1 or phases.size < 2 or not np.allclose(np.diff(phases), phases[1] - phases[0]):
            raise BudgetError("bathtub phases must be a uniform grid")
        step = phases[1] - phases[0]
        offsets, weights = jitter_weights(step, assumptions.jitter)
        reach = (len(offsets) - 1) // 2
        wide = phases[0] + np.arange(-reach, len(phases) + reach) * step
        plain = np.array([self._log_error(phase, assumptions) for phase in wide])
        with np.errstate(divide="ignore"):
            windows = sliding_window_view(plain, len(offsets)) + np.log(weights)
        return _log_sum(windows, axis=1)

    def log_error_rate(self, phase, assumptions):
        """Natural log of the error rate at a threshold of 0 V at one phase."""
        step = self._grid_step(assumptions)
        offsets, weights = jitter_weights(step, assumptions.jitter)
        plain = np.array([self._log_error(phase + offset, assumptions) for offset in offsets])
        with np.errstate(divide="ignore"):
            return float(_log_sum(plain + np.log(weights)))

    def height(self, phase, assumptions, target=TARGET_BER):
        """Vertical opening in V at one phase within which a threshold errs at most at ``target``.

        The offset moves the opening and leaves its height alone. A closed eye gives 0.
        """
        step = self._grid_step(assumptions)
        offsets, weights = jitter_weights(step, assumptions.jitter)
        nodes = [self.distribution(phase + offset) for offset in offsets]

        def rate(threshold):
            total = 0.0
            for weight, (levels, probability) in zip(weights, nodes):
                below = np.exp(_log_below(levels, threshold, assumptions.noise))
                above = np.exp(_log_below(levels, -threshold, assumptions.noise))
                total += weight * 0.5 * float(probability @ (below + above))
            return total

        if rate(0.0) > target:
            return 0.0
        if assumptions.noise == 0:
            # with no noise the rate is a staircase whose steps sit at the levels' magnitudes
            edges = np.unique(np.abs(np.concatenate([levels for levels, _ in nodes])))
            low, high = -1, len(edges) - 1
            if rate(edges[high] * (1 + 1e-12) + 1e-18) <= target:
                raise BudgetError("the eye never closes")
            while high - low > 1:
                middle = (low + high) // 2
                if rate(edges[middle] * (1 + 1e-12) + 1e-18) > target:
                    high = middle
                else:
                    low = middle
            return 2 * float(edges[high])
        reach = max(float(np.max(np.abs(levels))) for levels, _ in nodes) + 40 * assumptions.noise
        return 2 * optimize.brentq(lambda threshold: rate(threshold) - target, 0.0, reach, xtol=1e-9)

    def centre(self, around, span=None):
        """Middle of the widest span of phases where the data's worst opening is positive.

        This is how the lane model places its eye centre at the latch inputs, with no neighbours.
        """
        span = 2 * self.unit_interval if span is None else span
        phases = around - span / 2 + np.arange(257) * span / 256
        opening = np.array([self.worst_opening(phase, crosstalk=False) for phase in phases])
        best, first = (0, None), None
        for index, value in enumerate(np.append(opening, -1.0)):
            if value > 0 and first is None:
                first = index
            elif value <= 0 and first is not None:
                if index - first > best[0]:
                    best = (index - first, (phases[first] + phases[index - 1]) / 2)
                first = None
        if best[1] is None:
            raise BudgetError("the eye is closed at every phase")
        return float(best[1])


def _log_below(levels, threshold, noise):
    """Log probability that level plus Gaussian noise lies below ``threshold``, half at a tie with no noise."""
    if noise > 0:
        return special.log_ndtr((threshold - levels) / noise)
    with np.errstate(divide="ignore"):
        return np.log(np.where(levels < threshold, 1.0, np.where(levels == threshold, 0.5, 0.0)))


def span_width(phases, log_rate, reference, target=TARGET_BER):
    """Width of the span around ``reference`` where the error rate stays at or below ``target``.

    The crossings are interpolated in log rate. A span that reaches either end of the phases fails.
    """
    phases = np.asarray(phases, dtype=float)
    excess = np.asarray(log_rate, dtype=float) - math.log(target)
    index = int(np.argmin(np.abs(phases - reference)))
    if excess[index] > 0:
        return 0.0, reference, reference
    left, right = index, index
    while left > 0 and excess[left - 1] <= 0:
        left -= 1
    while right < len(phases) - 1 and excess[right + 1] <= 0:
        right += 1
    if left == 0 or right == len(phases) - 1:
        raise BudgetError("the bathtub is open to the end of its phases")

    def crossing(inside, outside):
        if not np.isfinite(excess[inside]):
            return phases[inside]
        return phases[inside] + (phases[outside] - phases[inside]) * excess[inside] / (excess[inside] - excess[outside])

    opens, closes = crossing(left, left - 1), crossing(right, right + 1)
    return closes - opens, opens, closes


# budget of a model run

@dataclass
class Budget:
    link: Link
    assumptions: Assumptions
    pins: StatisticalEye
    latch: StatisticalEye
    centre: float
    trained: float

    def bathtub(self, assumptions=None, half_span=0.75):
        """Phases of the latch bathtub around the centre and their log error rate."""
        assumptions = self.assumptions if assumptions is None else assumptions
        step = self.latch._grid_step(assumptions)
        count = int(np.ceil(half_span * self.link.unit_interval / step))
        phases = self.centre + np.arange(-count, count + 1) * step
        return phases, self.latch.log_bathtub(phases, assumptions)


def build(parameters, deemph, offset_from_centre, assumptions):
    link = Link.from_parameters(parameters, deemph)
    time, waves = responses(link)
    ui = link.unit_interval
    pins = StatisticalEye(time, waves["data", "pins"], ui, [waves["left", "pins"], waves["right", "pins"]])
    latch = StatisticalEye(time, waves["data", "latch"], ui, [waves["left", "latch"], waves["right", "latch"]])
    peak = float(time[np.argmax(waves["data", "latch"])])
    centre = latch.centre(peak)
    return Budget(link, assumptions, pins, latch, centre, centre + offset_from_centre)


def model_assumptions(parameters, noise_mv=None, jitter_ps=None, offset_mv=None):
    """Noise, jitter and offset at the pins with the parameter each comes from, as (Assumptions, notes)."""
    gain = parameters.scalar("preamp_gain")
    given = "given on the command line"
    noise = parameters.scalar("preamp_noise_mv") if noise_mv is None else noise_mv
    jitter = parameters.scalar("sampling_jitter_ps") if jitter_ps is None else jitter_ps
    offset = worst_offset(parameters.values["preamp_offset_mv"], parameters.values["slicer_offset_mv"], gain)
    offset = offset if offset_mv is None else offset_mv * 1e-3
    notes = [
        f"noise {noise:.4g} mV rms at the pins, "
        + (given if noise_mv is not None else f"preamp_noise_mv, {parameters.origin('preamp_noise_mv')}"),
        f"jitter {jitter:.4g} ps rms on every slicer clock edge, "
        + (given if jitter_ps is not None else f"sampling_jitter_ps, {parameters.origin('sampling_jitter_ps')}"),
        f"offset {offset * 1e3:.4g} mV at the pins, "
        + (given if offset_mv is not None else "worst data slicer of eight lanes from preamp_offset_mv and "
           f"slicer_offset_mv over preamp_gain, {parameters.origin('slicer_offset_mv')}"),
    ]
    return Assumptions(noise * 1e-3, jitter * 1e-12, offset), notes


def report(budget, target=TARGET_BER):
    """The budget's figures, as (name, value) in print order."""
    link, latch, assumptions = budget.link, budget.latch, budget.assumptions
    ui = link.unit_interval
    figures = []

    # pins, every pattern and no noise
    peak = float(np.max(budget.pins.symbol))
    phases = budget.centre - ui + np.arange(513) * ui / 256
    opening = np.array([budget.pins.worst_opening(phase) for phase in phases])
    figures.append(("pin_peak_mv", peak * 1e3))
    figures.append(("pin_worst_eye_height_mv", 2 * float(opening.max()) * 1e3))
    figures.append(("pin_worst_eye_width_ui", _positive_span(phases, opening) / ui))

    # slicer inputs, referred to the pins
    phases, log_rate = budget.bathtub()
    width, opens, closes = span_width(phases, log_rate, budget.trained, target)
    trained_rate = latch.log_error_rate(budget.trained, assumptions)
    centre_rate = latch.log_error_rate(budget.centre, assumptions)
    figures += [
        ("trained_from_centre_ps", (budget.trained - budget.centre) * 1e12),
        ("eye_height_mv", latch.height(budget.trained, assumptions, target) * 1e3),
        ("eye_width_ui", width / ui),
        ("bathtub_left_ps", (opens - budget.trained) * 1e12),
        ("bathtub_right_ps", (closes - budget.trained) * 1e12),
        ("log10_ber", trained_rate / math.log(10)),
        ("log10_ber_centre", centre_rate / math.log(10)),
        ("noise_at_target_mv", noise_at_target(budget, target) * 1e3),
        ("dropped_mv", latch.dropped(budget.trained) * 1e3),
    ]
    return figures


def _positive_span(phases, opening):
    # the opening stands in for a log rate against a target of 1, so the span's edges are its zeros
    if opening.max() <= 0:
        return 0.0
    width, _, _ = span_width(phases, -opening, phases[int(np.argmax(opening))], 1.0)
    return width


def noise_at_target(budget, target=TARGET_BER):
    """Noise rms at the pins that brings the error rate at the trained point to ``target``, others kept."""
    base = budget.assumptions

    def excess(noise):
        trial = Assumptions(noise, base.jitter, base.offset)
        return budget.latch.log_error_rate(budget.trained, trial) - math.log(target)

    low, high = 1e-6, 1e-3
    if excess(low) > 0:
        return 0.0
    while excess(high) < 0:
        high *= 2
        if high > 10:
            raise BudgetError("no noise up to 10 V reaches the target error rate")
    return optimize.brentq(excess, low, high, xtol=1e-7)


def main(argv=None):
    parser = argparse.ArgumentParser(description="link budget estimate from a model run folder")
    parser.add_argument("run", type=Path, help="model run folder (--out of signoff sim) or the folder of model.params")
    parser.add_argument("--corner", help="corner of the model run, required when the folder holds several")
    parser.add_argument("--noise-mv", type=float, help="noise rms at the pins in place of the model's")
    parser.add_argument("--jitter-ps", type=float, help="jitter rms in place of the model's")
    parser.add_argument("--offset-mv", type=float, help="offset at the pins in place of the model's")
    parser.add_argument("--target", type=float, default=TARGET_BER, help="error rate of the eye's height and width")
    arguments = parser.parse_args(argv)
    started = clock.process_time()
    try:
        if not 0 < arguments.target < 0.5:
            raise BudgetError("the target error rate must lie between 0 and 0.5")
        params_path, log_path = locate(arguments.run, arguments.corner)
        parameters = read_parameters(params_path)
        if arguments.corner and parameters.corner != arguments.corner:
            raise BudgetError(f"{params_path} is of corner {parameters.corner}, not {arguments.corner}")
        training = read_training(log_path)
        deemph = int(training["deemph"])
        ui = parameters.scalar("tx_clock_period_ps") / 2 * 1e-12
        assumptions, notes = model_assumptions(parameters, arguments.noise_mv, arguments.jitter_ps, arguments.offset_mv)
        budget = build(parameters, deemph, sampling_offset(training, ui), assumptions)
        figures = report(budget, arguments.target)
    except (BudgetError, OSError) as failure:
        print(f"link budget: {failure}", file=sys.stderr)
        return 1

    print(f"link budget estimate at {parameters.corner} from {params_path}, statistical over random data, "
          "no bits simulated")
    for note in notes:
        print(f"assumed {note}")
    print(f"trained deemph {deemph} (post tap {budget.link.post_tap:.6g}), sampling point from {log_path.name}")
    print(f"eye height and width at an error rate of {arguments.target:g}, at the slicer inputs referred to the pins")
    for name, value in figures:
        # an eye that no noise closes has a rate of exactly zero
        if name.startswith("log10_ber") and value == -np.inf:
            print(f"{name} = -inf")
            continue
        if not np.isfinite(value):
            print(f"{name} = failed")
            return 1
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {clock.process_time() - started:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
