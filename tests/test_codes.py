import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hawserclock.codes import deemph_lines, steer_lines, steer_units

ROOT = Path(__file__).resolve().parents[1]


def units_of(lines):
    return [sum(lines[f"pd{index}_w{bit}"] for bit in range(8)) for index in range(4)]


def signed_units(code):
    """Units per virtual detector 0..7, from the lines alone."""
    lines = steer_lines(code)
    virtual = [0] * 8
    for index, units in enumerate(units_of(lines)):
        virtual[index + 4 * lines[f"pd{index}_sign"]] += units
    return virtual


def test_known_codes():
    assert steer_units(0) == [(8, 0), (0, 0), (0, 0), (0, 0)]
    assert steer_units(11) == [(0, 0), (5, 0), (3, 0), (0, 0)]
    assert steer_units(29) == [(5, 1), (0, 0), (0, 0), (3, 0)]
    assert steer_units(63) == [(7, 0), (0, 0), (0, 0), (1, 1)]
    assert steer_units(36) == [(4, 1), (4, 1), (0, 0), (0, 0)]


def test_lines_are_thermometer_and_complete():
    for code in range(64):
        lines = steer_lines(code)
        assert len(lines) == 36
        assert list(lines)[:2] == ["pd0_w0", "pd0_w1"] and list(lines)[-1] == "pd3_sign"
        for index in range(4):
            bits = [lines[f"pd{index}_w{bit}"] for bit in range(8)]
            assert bits == sorted(bits, reverse=True)


def test_every_code_has_eight_units():
    for code in range(64):
        assert sum(units_of(steer_lines(code))) == 8


def test_neighbours_move_one_unit_forward():
    for code in range(64):
        before, after = signed_units(code), signed_units((code + 1) % 64)
        moved = [b - a for a, b in zip(before, after)]
        assert sorted(moved) == [-1, 0, 0, 0, 0, 0, 0, 1], code
        assert (moved.index(1) - moved.index(-1)) % 8 == 1, code


def test_wrap_from_63_to_0():
    assert signed_units(63) == [7, 0, 0, 0, 0, 0, 0, 1]
    assert signed_units(0) == [8, 0, 0, 0, 0, 0, 0, 0]


def test_sector_order_is_not_reversed():
    assert signed_units(8)[1] == 8
    assert signed_units(12) == [0, 4, 4, 0, 0, 0, 0, 0]
    assert signed_units(40)[5] == 8


def test_deemph_lines():
    assert deemph_lines(0) == {"sel0": 0, "sel1": 0, "sel2": 0, "sel3": 0}
    assert deemph_lines(1) == {"sel0": 1, "sel1": 0, "sel2": 0, "sel3": 0}
    assert deemph_lines(8) == {"sel0": 0, "sel1": 0, "sel2": 0, "sel3": 1}
    assert deemph_lines(11) == {"sel0": 1, "sel1": 1, "sel2": 0, "sel3": 1}
    assert deemph_lines(15) == {"sel0": 1, "sel1": 1, "sel2": 1, "sel3": 1}


def test_deemph_lines_select_k_segments():
    for code in range(16):
        lines = deemph_lines(code)
        assert list(lines) == ["sel0", "sel1", "sel2", "sel3"]
        assert sum(lines[f"sel{bit}"] << bit for bit in range(4)) == code


@pytest.mark.parametrize("code", [-1, 64, 6.0, "3", None, True])
def test_bad_steer_raises(code):
    with pytest.raises((ValueError, TypeError)):
        steer_lines(code)


@pytest.mark.parametrize("code", [-1, 16, 2.5, None])
def test_bad_deemph_raises(code):
    with pytest.raises((ValueError, TypeError)):
        deemph_lines(code)


def test_bench_expressions_match():
    """The lock bench decodes steer in ngspice expressions; they must agree with this module."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the bench decoder"
    names = list(steer_lines(0))
    deck = ["steer decoder check", f".include {ROOT / 'benches' / 'pll_steer.spice'}", "vdd vdd 0 1.2"]
    for code in range(64):
        ports = " ".join(f"c{code}_{name}" for name in names)
        deck.append(f"x{code} {ports} vdd 0 pll_steer steer={code}")
    deck += [".control", "op", "print all", ".endc", ".end"]
    result = subprocess.run([ngspice, "-b"], input="\n".join(deck), capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(c\d+_\w+) = ([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    assert len(values) == 64 * 36, result.stdout[-2000:] + result.stderr[-2000:]
    for code in range(64):
        expected = steer_lines(code)
        for name in names:
            level = float(values[f"c{code}_{name}"]) / 1.2
            assert abs(level - expected[name]) < 1e-6, (code, name)
