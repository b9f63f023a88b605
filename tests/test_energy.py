import numpy as np
import pytest

from hawserclock.energy import energy_per_bit_pj, supply_power
from hawserclock.wave import WaveError


def test_supply_power_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert supply_power(time, 1.2, current, 0, 5e-9) == pytest.approx(1.2e-3, rel=3e-3)
    assert supply_power(time, 1.2, current, 2.5e-9, 7.5e-9) == pytest.approx(2.4e-3, rel=2e-3)
    assert supply_power(time, 1.2, current, 5.01e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)


def test_supply_power_sign_and_garbage():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveError):
        supply_power(time, 1.2, np.full(11, 1e-3), 0, 10e-9)
    with pytest.raises(WaveError):
        supply_power(time, 1.2, np.full(10, -1e-3), 0, 10e-9)
    with pytest.raises(WaveError):
        supply_power(time, 1.2, np.full(11, -1e-3), 5e-9, 11e-9)
    with pytest.raises(WaveError):
        supply_power(time, 1.2, np.full(11, np.nan), 0, 10e-9)


def test_energy_per_bit_shares_clock_path():
    ui = 1250e-12
    energy = energy_per_bit_pj(ui, [10e-3, 2e-3], [4e-3, 1e-3, 3e-3])
    assert energy == pytest.approx(1250e-12 * 13e-3 * 1e12)
    swapped = energy_per_bit_pj(ui, [4e-3, 1e-3], [10e-3, 2e-3, 3e-3])
    assert swapped != pytest.approx(energy)
    with pytest.raises(WaveError):
        energy_per_bit_pj(ui, [10e-3, -2e-3], [4e-3])
    with pytest.raises(WaveError):
        energy_per_bit_pj(0, [10e-3], [4e-3])
