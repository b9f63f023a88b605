import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "pll_lock.py"
spec = importlib.util.spec_from_file_location("pll_lock", SCRIPT)
pll_lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pll_lock)

PERIOD = 2500.0


def clock(time, delay):
    return np.sin(2 * np.pi * (time - delay) / PERIOD)


def ring(time, steer, offset):
    """Ring phases that put the weighted detector pair exactly offset ps past quadrature."""
    position = (steer >> 3) + (steer & 7) / 8
    return [clock(time, 625 + offset - position * 312.5 + k * 312.5) for k in range(4)]


@pytest.mark.parametrize("steer", [0, 5, 19, 38, 63])
@pytest.mark.parametrize("offset", [-12.0, 0.0, 30.0])
def test_static_error_known(steer, offset):
    time = np.arange(0, 60000, 2.0)
    error = pll_lock.static_error(time, clock(time, 0), ring(time, steer, offset), steer)
    assert error == pytest.approx(offset, abs=0.5)


def test_static_error_sees_a_wrong_weight():
    time = np.arange(0, 60000, 2.0)
    error = pll_lock.static_error(time, clock(time, 0), ring(time, 4, 0.0), 2)
    assert error == pytest.approx(-2 / 8 * 312.5, abs=0.5)


def test_missing_run_raises(tmp_path):
    with pytest.raises(OSError):
        pll_lock.load(tmp_path)


def test_garbled_run_raises(tmp_path):
    (tmp_path / "pll_lock.txt").write_text("time a b\n0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        pll_lock.load(tmp_path)
