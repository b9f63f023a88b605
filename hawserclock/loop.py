"""Loop gain of the clock PLL from its measured parts, and the small-signal loop built on them."""

import numpy as np
from scipy import linalg, optimize

PERIOD_PS = 2500.0


class LoopError(ValueError):
    pass


def detector_slope(phases, currents):
    """Slope in uA/ps of a detector curve through two or more points about one zero; it must rise."""
    phases = np.asarray(phases, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if phases.size < 2 or phases.shape != currents.shape or np.ptp(phases) <= 0:
        raise LoopError("a detector slope needs two distinct phases")
    if not np.all(np.isfinite(currents)):
        raise LoopError("a detector current is not finite")
    slope = np.polyfit(phases, currents, 1)[0]
    if not slope > 0:
        raise LoopError(f"detector current falls with phase ({slope:.4g} uA/ps)")
    return float(slope)


def per_radian(slope_per_ps, period_ps=PERIOD_PS):
    return slope_per_ps * period_ps / (2 * np.pi)


def tuning_slopes(volts, megahertz):
    """Ring gain in MHz/V over each interval of a sweep of vcp - vcn; the frequency must rise."""
    volts = np.asarray(volts, dtype=float)
    megahertz = np.asarray(megahertz, dtype=float)
    if volts.size < 2 or volts.shape != megahertz.shape:
        raise LoopError("a tuning sweep needs two or more points")
    if not np.all(np.isfinite(megahertz)):
        raise LoopError("a ring frequency is not finite")
    order = np.argsort(volts)
    volts, megahertz = volts[order], megahertz[order]
    if np.any(np.diff(volts) <= 0):
        raise LoopError("two points of the tuning sweep share a voltage")
    slopes = np.diff(megahertz) / np.diff(volts)
    if not np.all(slopes > 0):
        raise LoopError("ring frequency does not rise with vcp - vcn")
    return slopes


def charge_lag(span, charge, before, after):
    """Lag of a step response from the charge it has delivered ``span`` after the step.

    ``charge`` is the integral of the response from the step, ``before`` and ``after`` its settled levels.
    An ideal step delivers (after - before) * span more than ``before`` would, and every ns of lag one ns less.
    """
    change = after - before
    if not np.isfinite(charge) or not np.isfinite(change) or change == 0:
        raise LoopError("a step with no change has no lag")
    return span - (charge - before * span) / change


def phase_lag(edges, step, before, after):
    """Lag of the ring phase behind an ideal frequency step at ``step``, from its rising edges.

    Edges in the window ``before`` (start, end) set the old phase and period, and edges in ``after`` the
    cycles gained against it, whose straight line reaches zero one lag after the step.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise LoopError("edges must rise in time")
    count = np.arange(edges.size)
    early = (edges >= before[0]) & (edges < before[1])
    late = (edges >= after[0]) & (edges < after[1])
    if early.sum() < 3 or late.sum() < 3:
        raise LoopError("too few edges before or after the step")
    if before[1] > step or after[0] <= step:
        raise LoopError("windows must lie either side of the step")
    slope, offset = np.polyfit(edges[early], count[early], 1)
    gained = count[late] - (slope * edges[late] + offset)
    rate, start = np.polyfit(edges[late], gained, 1)
    if rate == 0:
        raise LoopError("the step did not move the ring frequency")
    return float(-start / rate - step)


def filter_values(hertz, impedance):
    """Series resistor and capacitor across a shunt capacitor, fitted to a measured impedance."""
    hertz = np.asarray(hertz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if hertz.size < 8 or hertz.shape != impedance.shape or not np.all(np.isfinite(impedance)):
        raise LoopError("the filter impedance needs eight or more finite points")
    if np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
        raise LoopError("filter frequencies must rise from above zero")
    omega = 2 * np.pi * hertz
    admittance = 1 / impedance
    shunt = admittance[-1].imag / omega[-1]
    total = admittance[0].imag / omega[0]
    resistance = float(np.max(impedance.real))
    if not (shunt > 0 and total > shunt and resistance > 0):
        raise LoopError("the impedance is not that of a resistor and capacitor across a capacitor")

    def model(values):
        r, c, cp = np.exp(values)
        return 1j * omega * cp + 1 / (r + 1 / (1j * omega * c))

    def error(values):
        ratio = model(values) / admittance - 1
        return np.concatenate((ratio.real, ratio.imag))

    fit = optimize.least_squares(error, np.log([resistance, total - shunt, shunt]), x_scale=1.0)
    if not fit.success or np.max(np.abs(error(fit.x))) > 0.05:
        raise LoopError("the filter impedance does not fit a resistor and capacitor across a capacitor")
    r, c, cp = np.exp(fit.x)
    return float(r), float(c), float(cp)


class Loop:
    """Charge-pump loop in SI units: detector A/rad, ring Hz/V, filter ohm and F, poles Hz, delay s.

    Phase is in radians of the reference period. The detector feeds its pole, the pump drives the filter
    (R and C in series, across Cp), the ring control passes the mirror pole, and a delay collects the rest.
    """

    def __init__(self, kpd, kvco, r, c, cp, detector_pole, mirror_pole, delay):
        values = (kpd, kvco, r, c, cp, detector_pole, mirror_pole)
        if not all(np.isfinite(value) and value > 0 for value in values) or not (np.isfinite(delay) and delay >= 0):
            raise LoopError("every loop parameter must be finite and positive, the delay at least zero")
        self.kpd, self.kvco, self.r, self.c, self.cp = kpd, kvco, r, c, cp
        self.detector_pole, self.mirror_pole, self.delay = detector_pole, mirror_pole, delay

    def impedance(self, hertz):
        s = 2j * np.pi * np.asarray(hertz, dtype=float)
        return 1 / (s * self.cp + 1 / (self.r + 1 / (s * self.c)))

    def open_loop(self, hertz):
        hertz = np.asarray(hertz, dtype=float)
        s = 2j * np.pi * hertz
        lag = np.exp(-s * self.delay) / ((1 + hertz * 1j / self.detector_pole) * (1 + hertz * 1j / self.mirror_pole))
        return self.kpd * self.impedance(hertz) * 2 * np.pi * self.kvco / s * lag

    def jitter_transfer(self, hertz):
        gain = self.open_loop(hertz)
        return gain / (1 + gain)

    def frequency_figures(self, hertz=None):
        if hertz is None:
            hertz = np.logspace(3, 10, 7001)
        gain = self.open_loop(hertz)
        magnitude = np.abs(gain)
        falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
        if falling.size == 0:
            raise LoopError("the loop gain never falls through one")
        at = falling[-1]
        share = np.log(magnitude[at]) / np.log(magnitude[at] / magnitude[at + 1])
        crossover = hertz[at] * (hertz[at + 1] / hertz[at]) ** share
        phase = np.unwrap(np.angle(gain))
        margin = 180 + np.degrees(np.interp(np.log(crossover), np.log(hertz), phase))
        transfer = 20 * np.log10(np.abs(gain / (1 + gain)))
        peak = int(np.argmax(transfer))
        below = np.nonzero(transfer[peak:] < -20 * np.log10(np.sqrt(2)))[0]
        if below.size == 0:
            raise LoopError("the jitter transfer does not fall 3 dB within the grid")
        edge = peak + below[0]
        level = -20 * np.log10(np.sqrt(2))
        share = (transfer[edge - 1] - level) / (transfer[edge - 1] - transfer[edge])
        bandwidth = hertz[edge - 1] * (hertz[edge] / hertz[edge - 1]) ** share
        return {"crossover_hz": float(crossover), "phase_margin_deg": float(margin),
                "peaking_db": float(max(transfer[peak], 0.0)), "bandwidth_hz": float(bandwidth)}

    def step(self, size, stop, dt=10e-12):
        """Ring phase after a reference phase step of ``size`` (any unit), sampled every ``dt`` to ``stop``."""
        # states: detector current, ripple node, capacitor, mirror output, ring phase
        a = np.zeros((5, 5))
        b = np.zeros(5)
        a[0, 0] = -2 * np.pi * self.detector_pole
        b[0] = 2 * np.pi * self.detector_pole * self.kpd
        a[1, 0] = 1 / self.cp
        a[1, 1], a[1, 2] = -1 / (self.r * self.cp), 1 / (self.r * self.cp)
        a[2, 1], a[2, 2] = 1 / (self.r * self.c), -1 / (self.r * self.c)
        a[3, 1], a[3, 3] = 2 * np.pi * self.mirror_pole, -2 * np.pi * self.mirror_pole
        a[4, 3] = 2 * np.pi * self.kvco

        # exact hold of the input over each sample
        block = np.zeros((6, 6))
        block[:5, :5] = a * dt
        block[:5, 5] = b * dt
        exponential = linalg.expm(block)
        transition, drive = exponential[:5, :5], exponential[:5, 5]

        steps = int(round(stop / dt))
        lag = int(round(self.delay / dt))
        state = np.zeros(5)
        phase = np.zeros(steps + 1)
        errors = np.zeros(steps + 1)
        for index in range(steps):
            errors[index] = size - state[4]
            held = errors[index - lag] if index >= lag else 0.0
            state = transition @ state + drive * held
            phase[index + 1] = state[4]
        return np.arange(steps + 1) * dt, phase


def step_figures(times, phase, size, tolerance):
    """Overshoot as a fraction of the step, and the last time the phase lies outside ``tolerance``."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.size < 2 or times.shape != phase.shape or size == 0:
        raise LoopError("a step response needs a trace and a step")
    error = np.abs(phase - size)
    if np.max(error[-max(2, times.size // 20):]) > tolerance / 2:
        raise LoopError("the step has not settled by the end of the trace")
    outside = np.nonzero(error > tolerance)[0]
    settle = times[outside[-1] + 1] if outside.size else times[0]
    overshoot = max(0.0, float(np.max((phase - size) / size)))
    return overshoot, float(settle)


LOOP_FIGURES = ("kpd_least_ua_per_rad", "kpd_largest_ua_per_rad", "kvco_low_mhz_per_v", "kvco_high_mhz_per_v",
                "filter_r_ohm", "filter_c_pf", "filter_ripple_pf", "detector_pole_mhz", "mirror_pole_mhz", "delay_ns")


def corner_loops(figures):
    """The loop at the least and largest detector gain against each ring gain, from a bench's printed figures."""
    missing = [name for name in LOOP_FIGURES if name not in figures]
    if missing:
        raise LoopError("figures missing: " + " ".join(missing))
    loops = {}
    for detector in ("kpd_least_ua_per_rad", "kpd_largest_ua_per_rad"):
        for ring in ("kvco_low_mhz_per_v", "kvco_high_mhz_per_v"):
            loops[(detector, ring)] = Loop(
                figures[detector] * 1e-6, figures[ring] * 1e6, figures["filter_r_ohm"],
                figures["filter_c_pf"] * 1e-12, figures["filter_ripple_pf"] * 1e-12,
                figures["detector_pole_mhz"] * 1e6, figures["mirror_pole_mhz"] * 1e6, figures["delay_ns"] * 1e-9)
    return loops


def read_figures(text):
    """Figures printed as ``name = number``; a name printed twice or a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2 or not parts[0].strip() or " " in parts[0].strip():
            continue
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError:
            raise LoopError(f"{name} printed {parts[1].strip()!r}") from None
        if name in figures:
            raise LoopError(f"{name} printed twice")
        figures[name] = value
    return figures
