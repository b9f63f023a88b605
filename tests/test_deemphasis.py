import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hawserclock.deemphasis import (
    CLASSES, DeemphasisError, align, amplitudes, clock_swing, deemphasis_db, least_margin, parities, summary,
    sweep, swing, wrong_way_kick)
from hawserclock.wave import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

UI = 1.25e-9
PATTERN = [1, 0, 0, 1, 1, 1, 0, 0]


def expected_db(k):
    return 20 * math.log10(32 / (32 - 2 * k))


def fir(bits, k_even, k_odd, amplitude=0.2, offset=0.0):
    """Two-tap driver output: 32 - k segments on the bit, k on the inverted previous bit."""
    signs = 2 * np.asarray(bits) - 1
    previous = np.append(signs[0], signs[:-1])
    k = np.where(np.arange(len(bits)) % 2 == 0, k_even, k_odd)
    return amplitude * ((32 - k) * signs - k * previous) / 32 + offset


def repeated(count, pattern=PATTERN):
    return np.array([pattern[n % len(pattern)] for n in range(count)])


def test_known_answer_at_code_8():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 8, 8), bits, np.arange(32) % 2)
    assert set(result) == set(CLASSES)
    for key in CLASSES:
        assert result[key] == pytest.approx(6.0206, abs=0.001)


def test_code_0_is_flat_and_swing_is_peak_to_peak():
    bits = repeated(32)
    values = fir(bits, 0, 0)
    for value in deemphasis_db(values, bits, np.arange(32) % 2).values():
        assert value == pytest.approx(0, abs=1e-9)
    assert swing(values, bits) == pytest.approx(0.4)


def test_parities_are_not_swapped():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 4, 11), bits, np.arange(32) % 2)
    for bit in (0, 1):
        assert result[0, bit] == pytest.approx(expected_db(4), abs=0.001)
        assert result[1, bit] == pytest.approx(expected_db(11), abs=0.001)


def test_rising_and_falling_are_not_swapped():
    bits = repeated(32)
    result = deemphasis_db(fir(bits, 8, 8, offset=0.01), bits, np.arange(32) % 2)
    for parity in (0, 1):
        assert result[parity, 1] == pytest.approx(20 * math.log10(0.21 / 0.11), abs=0.001)
        assert result[parity, 0] == pytest.approx(20 * math.log10(0.19 / 0.09), abs=0.001)


def test_transition_and_steady_are_not_swapped():
    bits = repeated(32)
    transition, steady = amplitudes(fir(bits, 8, 8), bits, np.arange(32) % 2)[1, 0]
    assert transition == pytest.approx(0.2)
    assert steady == pytest.approx(0.1)


def test_pattern_with_fixed_edge_parity_is_refused():
    bits = repeated(32, [1, 1, 1, 0, 0, 0, 1, 0])
    with pytest.raises(DeemphasisError, match="transition"):
        deemphasis_db(fir(bits, 8, 8), bits, np.arange(32) % 2)


def test_reversed_polarity_is_refused():
    bits = repeated(32)
    with pytest.raises(DeemphasisError):
        deemphasis_db(-fir(bits, 8, 8), bits, np.arange(32) % 2)


def flat(value):
    return {key: value for key in CLASSES}


def test_summary_picks_worst_in_both_orders():
    middle = [flat(0.5), flat(1.2)]
    for first_class, last_class in ((CLASSES[0], CLASSES[3]), (CLASSES[3], CLASSES[1])):
        first = flat(0.1)
        first[first_class] = -0.15
        last = flat(7.0)
        last[last_class] = 6.5
        figures = summary([first] + middle + [last])
        assert figures["least"] == pytest.approx(-0.15)
        assert figures["most"] == pytest.approx(6.5)
    for key in (CLASSES[1], CLASSES[2]):
        rising = [flat(0.0), flat(0.5), flat(1.2), flat(7.0)]
        rising[2][key] = 0.52
        assert summary(rising)["least_step"] == pytest.approx(0.02)


def test_falling_step_is_negative():
    last = flat(1.2)
    last[CLASSES[2]] = 0.4
    figures = summary([flat(0.0), flat(0.6), last])
    assert figures["least_step"] == pytest.approx(-0.2)


def test_garbled_inputs_raise():
    bits = repeated(32)
    values = fir(bits, 8, 8)
    broken = values.copy()
    broken[5] = np.nan
    with pytest.raises(DeemphasisError):
        deemphasis_db(broken, bits, np.arange(32) % 2)
    with pytest.raises(DeemphasisError):
        deemphasis_db(values[:-1], bits, np.arange(32) % 2)
    with pytest.raises(DeemphasisError):
        deemphasis_db(values, np.full(32, 2), np.arange(32) % 2)
    with pytest.raises(DeemphasisError):
        deemphasis_db(np.full(32, 0.2), np.ones(32, dtype=int), np.arange(32) % 2)
    lacking = flat(0.5)
    del lacking[CLASSES[2]]
    with pytest.raises(DeemphasisError):
        summary([flat(0.0), lacking])
    with pytest.raises(DeemphasisError):
        summary([flat(0.0)])


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "driver_wave.txt", ["tx", "rx", "ck_rel", "code"])


def test_align_finds_offset_and_refuses_inverted_data():
    bits = repeated(30)
    assert align(fir(bits[3:], 0, 0), PATTERN) == 3
    with pytest.raises(DeemphasisError):
        align(-fir(bits[3:], 0, 0), PATTERN)


def test_parity_needs_a_clock_edge_within_a_ui():
    time = np.array([0, 1e-9, 1.04e-9, 3e-9, 3.04e-9, 9e-9])
    clock = np.array([0, 0, 1, 1, 0, 0])
    assert list(parities([1.2e-9, 3.3e-9], time, clock, UI)) == [0, 1]
    with pytest.raises(DeemphasisError):
        parities([5e-9], time, clock, UI)


def synthetic_trace(k_of_parity, delay=0.23e-9, offset=2, per_code=9, level_offset=0.0):
    """A stepped-code transient: clock, code trace and a driver output with 40 ps edges."""
    count = 16 * per_code + 6
    bits = np.array([PATTERN[(n + offset) % len(PATTERN)] for n in range(count)])
    codes = np.clip((np.arange(count) - 3) // per_code, 0, 15)
    signs = 2 * bits - 1
    previous = np.append(signs[0], signs[:-1])
    levels = []
    for n in range(count):
        k = k_of_parity(codes[n], n % 2)
        levels.append(0.2 * ((32 - k) * signs[n] - k * previous[n]) / 32 + level_offset)
    step = 5e-12
    time = np.arange(0, count * UI, step)
    slot = np.minimum((time - delay) // UI, count - 1).astype(int)
    slot = np.maximum(slot, 0)
    into = (time - delay) - slot * UI
    ramp = np.clip(into / 40e-12, 0, 1)
    before = np.array(levels)[np.maximum(slot - 1, 0)]
    value = before + (np.array(levels)[slot] - before) * ramp
    clock = ((time // UI) % 2 == 0).astype(float)
    code = codes[np.minimum((time - 0.5 * UI - delay + 0.5 * UI) // UI, count - 1).astype(int)]
    return time, value, clock, code.astype(float)


def test_sweep_recovers_codes_and_classes():
    time, value, clock, code = synthetic_trace(lambda k, parity: k if parity == 0 else k // 2)
    result = sweep(time, value, clock, code, UI, PATTERN)
    figures = result.per_code
    assert len(figures) == 16
    assert result.swing == pytest.approx(0.4, rel=1e-3)
    assert result.kick == pytest.approx(0, abs=1e-9)
    for k in (0, 5, 8, 15):
        for bit in (0, 1):
            assert figures[k][0, bit] == pytest.approx(expected_db(k), abs=0.01)
            assert figures[k][1, bit] == pytest.approx(expected_db(k // 2), abs=0.01)


def test_sweep_separates_rising_and_falling():
    time, value, clock, code = synthetic_trace(lambda k, parity: 8, level_offset=0.01)
    figures = sweep(time, value, clock, code, UI, PATTERN).per_code
    for parity in (0, 1):
        assert figures[3][parity, 1] == pytest.approx(20 * math.log10(0.21 / 0.11), abs=0.01)
        assert figures[3][parity, 0] == pytest.approx(20 * math.log10(0.19 / 0.09), abs=0.01)


def test_sweep_refuses_a_short_trace():
    time, value, clock, code = synthetic_trace(lambda k, parity: k)
    keep = time < 8e-9
    with pytest.raises(DeemphasisError):
        sweep(time[keep], value[keep], clock[keep], code[keep], UI, PATTERN)


def edge_trace(bits, kicks, step=5e-12):
    """Levels of +-0.2 V with 40 ps edges, each edge preceded by a move of kicks[n] the wrong way."""
    time = np.arange(0, len(bits) * UI, step)
    value = np.empty_like(time)
    for index, moment in enumerate(time):
        n = min(int(moment // UI), len(bits) - 1)
        into = moment - n * UI
        level = 0.2 * (2 * bits[n] - 1)
        before = 0.2 * (2 * bits[n - 1] - 1) if n else level
        if into < 40e-12:
            value[index] = before + (level - before) * into / 40e-12
        elif n + 1 < len(bits) and bits[n + 1] != bits[n] and into > UI - 80e-12:
            share = min(1.0, (into - (UI - 80e-12)) / 40e-12)
            value[index] = level - (2 * bits[n + 1] - 1) * kicks[n + 1] * share
        else:
            value[index] = level
    return time, value


def test_wrong_way_kick_known_answer_in_both_orders():
    bits = [0, 0, 1, 1, 0, 0, 1, 1]
    starts = UI * np.arange(len(bits))
    for rising, falling in ((0.05, 0.03), (0.03, 0.05)):
        kicks = [0, 0, rising, 0, falling, 0, rising, 0]
        time, value = edge_trace(bits, kicks)
        assert wrong_way_kick(time, value, starts, bits, UI, range(1, len(bits))) == pytest.approx(
            max(rising, falling), rel=0.01)


def test_wrong_way_kick_ignores_moves_toward_the_edge():
    bits = [0, 0, 1, 1, 0, 0]
    starts = UI * np.arange(len(bits))
    time, value = edge_trace(bits, [0, 0, -0.04, 0, -0.04, 0])
    assert wrong_way_kick(time, value, starts, bits, UI, range(1, len(bits))) == pytest.approx(0, abs=1e-9)


def test_wrong_way_kick_needs_a_transition_after_a_repeat():
    bits = [0, 1, 0, 1]
    time, value = edge_trace(bits, [0, 0, 0, 0])
    with pytest.raises(DeemphasisError):
        wrong_way_kick(time, value, UI * np.arange(4), bits, UI, range(1, 4))


def test_least_margin_in_both_orders_after_start():
    time = np.linspace(0, 10e-9, 101)
    low = np.full(101, 0.25)
    low[60] = 0.12
    high = np.full(101, 0.3)
    high[70] = 0.2
    early = np.full(101, 0.3)
    early[5] = -0.5
    assert least_margin(time, [low, high, early], 2e-9) == pytest.approx(0.12)
    assert least_margin(time, [early, high, low], 2e-9) == pytest.approx(0.12)
    assert least_margin(time, [high], 2e-9) == pytest.approx(0.2)


def test_least_margin_refuses_garbled_traces():
    time = np.linspace(0, 10e-9, 101)
    broken = np.full(101, 0.3)
    broken[50] = np.nan
    with pytest.raises(DeemphasisError):
        least_margin(time, [broken], 0)
    with pytest.raises(DeemphasisError):
        least_margin(time, [np.full(100, 0.3)], 0)
    with pytest.raises(DeemphasisError):
        least_margin(time, [], 0)
    with pytest.raises(DeemphasisError):
        least_margin(time, [np.full(101, 0.3)], 11e-9)


def driver_post():
    spec = importlib.util.spec_from_file_location("driver_post", ROOT / "benches" / "driver_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cpu_time_is_the_last_cumulative_figure():
    log = ("Total analysis time (seconds) = 0.52\nreplica_mv = 200.6\n"
           "Total analysis time (seconds) = 148.25\nTotal elapsed time (seconds) = 150.1\n")
    assert driver_post().analysis_seconds(log) == pytest.approx(148.25)


def test_cpu_time_missing_or_garbled_fails():
    post = driver_post()
    with pytest.raises(ValueError):
        post.analysis_seconds("Total elapsed time (seconds) = 150.1\n")
    with pytest.raises(ValueError):
        post.analysis_seconds("Total analysis time (seconds) = fast\n")
    with pytest.raises(ValueError):
        post.analysis_seconds("Total analysis time (seconds) = 0\n")


def subcircuit(path, name):
    text = path.read_text()
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}", text, re.MULTILINE | re.DOTALL)
    assert found, f"{name} not in {path}"
    lines = []
    for line in found.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def test_replica_holds_no_source():
    for line in subcircuit(ROOT / "circuits" / "tx_replica.spice", "tx_replica"):
        assert line[0].lower() in "xrcm", line


def test_planted_fault_still_applies():
    patch = shutil.which("patch")
    assert patch, "patch is needed to check the planted fault"
    result = subprocess.run([patch, "--dry-run", "-p1", "-i", "tests/faults/inverted_post_select.patch"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert Path(ROOT / "tests/faults/inverted_post_select.patch").read_text().lower().startswith(
        "deliberate test bug")


def square_clock(high=0.21, low=-0.19, half_period=UI, stop=40e-9, edge=40e-12, step=5e-12):
    """Differential clock pads: high while the 400 MHz clock is high, with linear edges."""
    time = np.arange(0, stop, step)
    phase = (time % (2 * half_period)) / half_period
    rising = np.clip(phase / (edge / half_period), 0, 1)
    falling = np.clip((phase - 1) / (edge / half_period), 0, 1)
    level = np.where(phase < 1, rising, 1 - falling)
    return time, low + (high - low) * level


def test_clock_swing_known_answer():
    time, value = square_clock()
    assert clock_swing(time, value, UI, 8e-9) == pytest.approx(0.400, abs=1e-6)


def test_clock_swing_is_high_less_low_in_both_polarities():
    time, value = square_clock(high=0.25, low=-0.10)
    assert clock_swing(time, value, UI, 8e-9) == pytest.approx(0.35, abs=1e-6)
    assert clock_swing(time, -value, UI, 8e-9) == pytest.approx(0.35, abs=1e-6)


def test_clock_swing_refuses_a_stuck_clock_or_wrong_rate():
    time, value = square_clock()
    with pytest.raises(DeemphasisError):
        clock_swing(time, np.full(time.size, 0.2), UI, 8e-9)
    with pytest.raises(DeemphasisError):
        clock_swing(time, value, 2 * UI, 8e-9)
    with pytest.raises(DeemphasisError):
        clock_swing(time, value, UI, 39e-9)


def test_clock_swing_refuses_a_glitch_or_garbled_trace():
    time, value = square_clock()
    glitch = value.copy()
    glitch[(time > 20.5e-9) & (time < 20.55e-9)] = -0.2
    with pytest.raises(DeemphasisError):
        clock_swing(time, glitch, UI, 8e-9)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(DeemphasisError):
        clock_swing(time, garbled, UI, 8e-9)
    with pytest.raises(DeemphasisError):
        clock_swing(time, value[:-1], UI, 8e-9)


def test_cpu_figures_from_a_driver_log(capsys):
    driver_post().print_cpu(ROOT / "tests" / "cases" / "driver")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cpu_s"]) == pytest.approx(91.7)
    assert float(printed["cpu_per_simulated_ns_s"]) == pytest.approx(91.7281 / 192.5, abs=1e-3)
    assert float(printed["load_start"]) == pytest.approx(4.22)
    assert float(printed["load_end"]) >= 0


def test_cpu_figures_need_their_log_lines(tmp_path):
    post = driver_post()
    log = (ROOT / "tests" / "cases" / "driver" / "run.log").read_text()
    with pytest.raises(ValueError):
        post.logged_figure(log.replace("simulated_ns = 192.5\n", ""), "simulated_ns")
    with pytest.raises(ValueError):
        post.logged_figure(log + "simulated_ns = 12\n", "simulated_ns")
    with pytest.raises(ValueError):
        post.logged_figure(log.replace("simulated_ns = 192.5", "simulated_ns = 0"), "simulated_ns")
    with pytest.raises(ValueError):
        post.load_at_start(log.replace("4.22 1.95 0.93 7/287 17195", "4.22 1.95"))
    with pytest.raises(SystemExit):
        post.print_cpu(tmp_path)
