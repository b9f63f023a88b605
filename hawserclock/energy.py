"""Supply power and energy per bit."""

import numpy as np

from .wave import WaveError


def supply_power(time, voltage, branch_current, start, stop):
    """Average power (W) a supply delivers over [start, stop].

    ``branch_current`` is the ngspice branch current of the source, which is
    negative while it delivers. A supply that absorbs net power raises,
    because that means a wrong probe or a wrong sign.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    current = np.asarray(branch_current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or time.size < 2:
        raise WaveError("time, voltage and current must be equal 1-d arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError("window outside the trace")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(voltage)):
        raise WaveError("non-finite sample")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    average = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2 / (stop - start)
    if average <= 0:
        raise WaveError(f"supply absorbs {-average:.3g} W, check the probe sign")
    return float(average)


def energy_per_bit_pj(ui, bit_powers, shared_powers, bits_sharing=8):
    """UI times (the bit's own powers plus the shared powers over bits_sharing), in pJ."""
    if ui <= 0 or bits_sharing < 1:
        raise WaveError("ui and bits_sharing must be positive")
    powers = list(bit_powers) + list(shared_powers)
    if not powers or any(p <= 0 for p in powers):
        raise WaveError("every power must be positive")
    total = sum(bit_powers) + sum(shared_powers) / bits_sharing
    return float(ui * total * 1e12)
