import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from hawserclock import model_blocks as blocks

PERIOD = 2500.0


def triangle(lag):
    """The model's detector law for one unit of 5 uA, zero at a quarter period and rising."""
    phase = (np.asarray(lag) / PERIOD + 0.5) % 1.0 - 0.5
    return 5.0 * (4 * np.abs(phase) - 1)


def ideal_curves(signs=(0, 1), units=(1, 4, 7, 8)):
    grid = np.arange(0.0, PERIOD, 10.0)
    return {(count, sign): (grid, triangle(grid)) for count in units for sign in signs}


def sine(time, hertz, delay=0.0):
    return np.sin(2 * np.pi * hertz * (time - delay))


# ring

def test_edge_delay_after_the_latest_clock_edge():
    clock = np.arange(0.0, 10e-9, 1.25e-9)
    edges = clock + 468e-12
    assert blocks.edge_delay(clock, edges, 2e-9) == pytest.approx(468e-12)
    # an edge is timed from the latest clock edge, not the first
    assert blocks.edge_delay(clock, clock[:-2] + 1.4e-9, 2e-9) == pytest.approx(0.15e-9)
    assert blocks.edge_delay(clock[::-1], edges, 2e-9) == pytest.approx(468e-12)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delay(clock, edges, 20e-9)
    with pytest.raises(blocks.BlockError):
        blocks.edge_delay([], edges, 0.0)


def test_ring_frequency_of_a_sine():
    time = np.arange(0, 20e-9, 5e-12)
    assert blocks.ring_frequency(time, sine(time, 400e6), 2e-9) == pytest.approx(400e6, rel=1e-4)
    assert blocks.ring_frequency(time, sine(time, 200e6), 2e-9) == pytest.approx(200e6, rel=1e-4)


def test_ring_that_stops_fails():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.ring_frequency(time, np.full_like(time, 0.1), 2e-9)


def test_converter_delay_known():
    time = np.arange(0, 20e-9, 1e-12)
    ring = sine(time, 400e6)
    converter = 0.6 + 0.6 * np.sign(sine(time, 400e6, 300e-12))
    assert blocks.converter_delay(time, ring, converter, 0.6, 2e-9) == pytest.approx(300e-12, abs=2e-12)


def test_band_table_interpolates_the_period():
    periods = 1.5e-9 + 0.1e-9 * np.arange(16)
    measured = {band: 1 / periods[band] for band in (0, 9, 10, 15)}
    table = blocks.band_table(measured)
    assert table == pytest.approx(list(1 / periods), rel=1e-9)
    assert blocks.band_guess(measured[0], measured[15], 1 / periods[6]) == 6


def test_band_table_rejects_bad_input():
    with pytest.raises(blocks.BlockError):
        blocks.band_table({0: 600e6, 9: 400e6})
    with pytest.raises(blocks.BlockError):
        blocks.band_table({0: 600e6, 5: 700e6, 15: 300e6})
    with pytest.raises(blocks.BlockError):
        blocks.band_guess(300e6, 600e6, 400e6)


def test_nearest_band_either_side():
    table = [500e6 - 10e6 * band for band in range(16)]
    table[9], table[10] = 402e6, 390e6
    assert blocks.nearest_band(table, 400e6) == 9
    table[9], table[10] = 390e6, 399e6
    assert blocks.nearest_band(table, 400e6) == 10
    with pytest.raises(blocks.BlockError):
        blocks.nearest_band(table[:8], 400e6)


def test_kvco_slope_and_sign():
    assert blocks.kvco({-0.1: 384e6, 0.0: 400e6, 0.1: 416e6}) == pytest.approx(160e6)
    assert blocks.kvco({0.1: 416e6, -0.1: 384e6}) == pytest.approx(160e6)
    assert blocks.kvco({-0.1: 416e6, 0.1: 384e6}) == pytest.approx(-160e6)
    assert blocks.kvco({-0.1: 380e6, 0.2: 440e6}) == pytest.approx(200e6)


def test_kvco_rejects_bad_input():
    with pytest.raises(blocks.BlockError):
        blocks.kvco({0.1: 416e6})
    with pytest.raises(blocks.BlockError):
        blocks.kvco({-0.1: 384e6, 0.1: float("nan")})


# driver

def test_driver_taps_from_levels():
    levels = {k: (0.2, 0.2 * (32 - 2 * k) / 32) for k in range(16)}
    swing, taps = blocks.driver_taps(levels)
    assert swing == pytest.approx(0.4)
    assert [taps[k] for k in range(16)] == pytest.approx([k / 32 for k in range(16)])
    assert blocks.deemphasis_db(taps[8]) == pytest.approx(6.02, abs=0.01)
    assert blocks.driver_taps({0: (0.2, 0.2 + 1e-11)})[1][0] == 0.0


def test_driver_taps_reject_bad_levels():
    with pytest.raises(blocks.BlockError):
        blocks.driver_taps({1: (0.2, 0.18)})
    with pytest.raises(blocks.BlockError):
        blocks.driver_taps({0: (-0.2, -0.2)})
    with pytest.raises(blocks.BlockError):
        blocks.driver_taps({0: (0.2, float("nan"))})


# preamp

def test_preamp_one_pole():
    frequency = np.logspace(6, 10, 400)
    gain = 3 / np.sqrt(1 + (frequency / 600e6) ** 2)
    start, corner = blocks.preamp_response(frequency, gain)
    assert start == pytest.approx(3, rel=1e-3)
    assert corner == pytest.approx(600e6, rel=0.01)


def test_preamp_sweep_too_short():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(blocks.BlockError):
        blocks.preamp_response(frequency, 3 / np.sqrt(1 + (frequency / 600e6) ** 2))
    with pytest.raises(blocks.BlockError):
        blocks.preamp_response(frequency[::-1], np.full(50, 3.0))


# loop filter

FILTER = """
.subckt pll_loopfilter vcp vcn hold vdd vss
xrzerop vcp zerop vss rppd w=2u l=9u b=0  $ 1.2 kohm a side
xrzeron vcn zeron vss rppd w=2u l=9u b=0
xcint zerop zeron cap_cmim w=70u l=72u m=3
xcripp vcp vss cap_cmim w=38u l=38u
xcripn vcn vss cap_cmim w=38u l=38u
xmholdn vcp hold vcn vss sg13_lv_nmos w=10u l=0.13u ng=5
.ends pll_loopfilter
"""


def test_series_branch_of_the_filter():
    resistors, capacitors = blocks.series_branch(blocks.subckt_body(FILTER, "pll_loopfilter"))
    assert [name for name, _ in resistors] == ["xrzerop", "xrzeron"]
    assert [name for name, _ in capacitors] == ["xcint"]
    assert "m=3" in capacitors[0][1]
    ohms, farads = blocks.series_values([1200, 1200], [22.7e-12])
    assert (ohms, farads) == (pytest.approx(2400), pytest.approx(22.7e-12))
    assert blocks.series_values([1000], [2e-12, 2e-12])[1] == pytest.approx(1e-12)


def test_series_branch_broken():
    broken = FILTER.replace("xcint zerop zeron", "xcint zerop vss")
    with pytest.raises(blocks.BlockError):
        blocks.series_branch(blocks.subckt_body(broken, "pll_loopfilter"))
    with pytest.raises(blocks.BlockError):
        blocks.subckt_body(FILTER, "pll_ring")
    with pytest.raises(blocks.BlockError):
        blocks.series_values([1200, -5], [1e-12])


# detector curve and steering

def test_ideal_detectors_give_the_nominal_table():
    table = blocks.steer_table(ideal_curves())
    nominal = [(PERIOD / 4 - code * PERIOD / 64) % PERIOD for code in range(64)]
    assert table == pytest.approx(nominal, abs=0.5)
    steps = blocks.steer_steps(table)
    assert steps == pytest.approx(np.full(64, PERIOD / 64), abs=0.5)


def test_only_whole_detector_curves_set_the_table():
    curves = ideal_curves()
    grid = curves[(8, 0)][0]
    for key in [(1, 0), (4, 0), (4, 1), (7, 0)]:
        curves[key] = (grid, triangle(grid - 40.0))
    nominal = [(PERIOD / 4 - code * PERIOD / 64) % PERIOD for code in range(64)]
    assert blocks.steer_table(curves) == pytest.approx(nominal, abs=0.5)
    # the sign-high curve moved 40 ps later moves code 32 by 40 ps, code 28 (half on it) by 20 ps and code 0 not
    curves[(8, 1)] = (grid, triangle(grid - 40.0))
    table = blocks.steer_table(curves)
    assert table[0] == pytest.approx(625.0, abs=0.5)
    assert table[28] == pytest.approx((625.0 - 28 * PERIOD / 64 + 20.0) % PERIOD, abs=1.0)
    assert table[32] == pytest.approx((625.0 - 32 * PERIOD / 64 + 40.0) % PERIOD, abs=0.5)
    del curves[(8, 0)]
    with pytest.raises(blocks.BlockError):
        blocks.steer_table(curves)


def test_units_weight_the_code_current():
    curves = ideal_curves()
    # code 3 holds 5 units on detector 0 and 3 on detector 1, an eighth of a period later in its own lag
    lag = np.array([300.0, 700.0])
    wanted = 5 * triangle(lag) + 3 * triangle(lag + PERIOD / 8)
    assert blocks.code_current(curves, 3, lag) == pytest.approx(wanted)


def lagged(static, lag, direction):
    """A curve swept through one pole of output lag ``lag`` ps, later (1) or earlier (-1), in steady state."""
    grid = np.arange(0.0, PERIOD, 1.0)
    order = grid if direction > 0 else grid[::-1]
    value = 0.0
    for _ in range(6):
        swept = []
        for at in order:
            value += (static(at) - value) / lag
            swept.append(value)
    swept = np.array(swept)
    return grid, swept if direction > 0 else swept[::-1]


def test_swept_curves_cancel_one_pole_of_output_lag():
    later, earlier = lagged(triangle, 370.0, 1), lagged(triangle, 370.0, -1)
    assert blocks.curve_zero(later) > 625.0 + 250.0
    assert blocks.curve_zero(earlier) < 625.0 - 250.0
    assert blocks.curve_zero(blocks.swept_curve(later, earlier)) == pytest.approx(625.0, abs=2.0)
    assert blocks.curve_zero(blocks.swept_curve(earlier, later)) == pytest.approx(625.0, abs=2.0)


def test_swept_curves_cancel_the_output_lag():
    grid = np.arange(0.0, PERIOD, 10.0)
    later = (grid, triangle(grid - 372.0))
    earlier = (grid, triangle(grid + 372.0))
    curve = blocks.swept_curve(later, earlier)
    assert blocks.curve_zero(curve) == pytest.approx(625.0, abs=0.5)
    # unequal lags leave half their difference
    curve = blocks.swept_curve((grid, triangle(grid - 400.0)), earlier)
    assert blocks.curve_zero(curve) == pytest.approx(639.0, abs=0.5)
    curve = blocks.swept_curve(earlier, (grid, triangle(grid - 400.0)))
    assert blocks.curve_zero(curve) == pytest.approx(639.0, abs=0.5)


def test_sign_high_curve_is_used_for_upper_sectors():
    curves = ideal_curves()
    grid = curves[(8, 0)][0]
    curves[(8, 1)] = (grid, triangle(grid - 30.0))
    table = blocks.steer_table(curves)
    assert table[0] == pytest.approx(625.0, abs=0.5)
    assert (table[32] - (625.0 - 32 * PERIOD / 64 + 30.0)) % PERIOD == pytest.approx(0.0, abs=0.5)


def test_a_curve_with_two_rising_zeros_fails():
    grid = np.arange(0.0, PERIOD, 10.0)
    curves = {(8, 0): (grid, np.sin(4 * np.pi * grid / PERIOD)), (8, 1): (grid, triangle(grid))}
    with pytest.raises(blocks.BlockError):
        blocks.lock_lag(curves, 0)


def test_detector_unit_from_the_slope():
    assert blocks.detector_unit(ideal_curves(), 1.0) == pytest.approx(5.0, rel=0.01)
    assert blocks.detector_unit(ideal_curves(), 0.5) == pytest.approx(2.5, rel=0.01)
    with pytest.raises(blocks.BlockError):
        blocks.detector_unit(ideal_curves(), -0.5)


def test_window_means_recovers_a_sliding_curve():
    step = 5e-12
    time = np.arange(0, 60e-9, step)
    # ring phase 0 slides from 0 to one period later over 50 ns
    lag = np.clip(time - 5e-9, 0, 50e-9) / 50e-9 * PERIOD
    reference = sine(time, 400e6)
    ring = np.sin(2 * np.pi * (time * 400e6 - lag / PERIOD))
    current = triangle(lag) * 8
    lags, means = blocks.window_means(time, reference, ring, {0: current})
    curve = blocks.unit_curve(lags, means[0], 8, 0, 0.0)
    assert blocks.curve_zero(curve) == pytest.approx(625.0, abs=5.0)
    # the same detector read as pd1 is a quarter of a sector later
    shifted = blocks.unit_curve(lags, means[0], 8, 0, PERIOD / 8)
    assert blocks.curve_zero(shifted) == pytest.approx(625.0 + PERIOD / 8, abs=5.0)
    negated = blocks.unit_curve(lags, -means[0], 8, 1, 0.0)
    assert blocks.curve_zero(negated) == pytest.approx(625.0, abs=5.0)


def test_window_means_without_a_ring_fails():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.window_means(time, sine(time, 400e6), np.zeros_like(time), {0: np.zeros_like(time)})
    with pytest.raises(blocks.BlockError):
        blocks.unit_curve([0, 100, 200], [1, 2, 3], 8, 0, 0.0)


# files

NOMINAL = """# comment
seed 1
preamp_gain 3
driver_post_tap 0 0.03125 0.0625
"""


def test_write_parameters_replaces_and_lists():
    text = blocks.write_parameters(NOMINAL, {"preamp_gain": [3.46], "driver_post_tap": [0, 0.03, 0.061]}, ["tt"])
    values = blocks.parameter_lines(text)
    assert values["preamp_gain"] == [3.46]
    assert values["driver_post_tap"] == [0, 0.03, 0.061]
    assert values["seed"] == [1]
    assert "# simulated: preamp_gain driver_post_tap" in text
    assert "# nominal: seed" in text
    assert "# comment" not in text


def test_write_parameters_rejects_bad_values():
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(NOMINAL, {"preamp_gain": [3, 4]}, [])
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(NOMINAL, {"ring_gain": [3]}, [])
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(NOMINAL, {"preamp_gain": [float("nan")]}, [])
    with pytest.raises(blocks.BlockError):
        blocks.parameter_lines("seed one\n")
    with pytest.raises(blocks.BlockError):
        blocks.parameter_lines("seed 1\nseed 2\n")


def test_read_sweep(tmp_path):
    path = tmp_path / "preamp.txt"
    path.write_text(" frequency gain cin\n 1e6 3.4 1e-13\n 2e6 3.3 1e-13\n")
    sweep = blocks.read_sweep(path, ("frequency", "gain", "cin"))
    assert sweep["gain"] == pytest.approx([3.4, 3.3])
    path.write_text(" frequency gain\n 1e6 3.4\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, ("frequency", "gain", "cin"))
    path.write_text(" frequency gain cin\n 1e6 x 1e-13\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, ("frequency", "gain", "cin"))
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(tmp_path / "missing.txt", ("frequency", "gain", "cin"))


# training figures of the model bench

def model_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "model_bench.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = model_bench()
TRAINED = {"case_failures": 0, "train_status": 0, "errors": 0, "train_us": 105.72, "lock_time_us": 13.15, "band": 9,
           "steer": 32, "deemph": 4, "loop_voltage": -0.0341, "eye_height_mv": 215.02, "eye_width_ui": 0.9766, "eye_bits": 1024}
WOKEN = {"case_failures": 0, "train_status": 0, "errors": 0, "wake_errors": 0, "wake_ns": 320.0}


def printed(capsys):
    return dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))


def test_training_figures(capsys):
    bench.report({"wrong_band": TRAINED, "idle_wake": WOKEN})
    figures = printed(capsys)
    assert float(figures["train_time_us"]) == pytest.approx(105.72)
    assert float(figures["lock_time_us"]) == pytest.approx(13.15)
    assert float(figures["wake_time_us"]) == pytest.approx(0.32)
    assert float(figures["loop_voltage_v"]) == pytest.approx(-0.0341)
    assert float(figures["eye_height_mv"]) == pytest.approx(215.02)
    assert float(figures["trained_band"]) == 9


def test_failed_training_leaves_the_rows_failed(capsys):
    untrained = {"case_failures": 1, "train_status": 3, "train_us": 40.0}
    bench.report({"wrong_band": untrained, "idle_wake": untrained})
    figures = printed(capsys)
    assert figures["train_time_us"] == "failed"
    assert figures["lock_time_us"] == "failed"
    assert figures["wake_time_us"] == "failed"
    assert "eye_height_mv" not in figures

    bench.report({"wrong_band": dict(TRAINED, errors=4), "idle_wake": dict(WOKEN, wake_errors=2)})
    figures = printed(capsys)
    assert figures["train_time_us"] == "failed"
    assert figures["wake_time_us"] == "failed"


def test_missing_lock_time_fails_its_figure_alone(capsys):
    unlocked = {key: value for key, value in TRAINED.items() if key != "lock_time_us"}
    bench.report({"wrong_band": unlocked, "idle_wake": WOKEN})
    figures = printed(capsys)
    assert figures["lock_time_us"] == "failed"
    assert float(figures["train_time_us"]) == pytest.approx(105.72)


def test_training_figures_missing():
    partial = {key: value for key, value in TRAINED.items() if key != "eye_height_mv"}
    with pytest.raises(bench.BenchError):
        bench.report({"wrong_band": partial, "idle_wake": WOKEN})


def test_preamp_sign_follows_real_part():
    frequency = np.logspace(6, 10, 81)
    response = 3 / (1 + 1j * frequency / 1e9)
    for sign in (1, -1):
        found = blocks.preamp_sign(frequency, np.abs(response), sign * response.real)
        assert found == sign


def test_preamp_sign_refuses_quadrature_and_garbled_input():
    frequency = np.logspace(6, 10, 81)
    gain = np.full(81, 3.0)
    with pytest.raises(blocks.BlockError):
        blocks.preamp_sign(frequency, gain, np.full(81, 0.3))
    with pytest.raises(blocks.BlockError):
        blocks.preamp_sign(frequency, gain, np.full(80, 3.0))
    with pytest.raises(blocks.BlockError):
        blocks.preamp_sign(frequency[40:], gain[40:], gain[40:])


# ring deck

class Deck:
    corner = "tt"
    vdd = 1.2

    def includes(self, *benches):
        return []


def sources_before_each_run(deck):
    runs, present = [], {}
    for line in deck.splitlines():
        match = re.fullmatch(r"alter (v\w+) dc=(\S+)", line)
        if match:
            present[match.group(1)] = float(match.group(2))
        elif line.startswith("tran "):
            runs.append(dict(present))
    return runs


def test_ring_deck_sets_band_and_control_of_every_run():
    runs = sources_before_each_run(bench.ring_deck(Deck(), [(12, 0.0), (5, -0.1), (15, 0.1)], "near"))
    assert len(runs) == 3
    bits = [[run[f"vb{bit}"] for bit in range(4)] for run in runs]
    assert bits == [[0, 0, 1.2, 1.2], [1.2, 0, 1.2, 0], [1.2, 1.2, 1.2, 1.2]]
    assert [run["vcp"] - run["vcn"] for run in runs] == pytest.approx([0.0, -0.1, 0.1])
    assert [run["vcp"] + run["vcn"] for run in runs] == pytest.approx([1.2] * 3)


def test_ring_deck_writes_one_trace_a_run():
    deck = bench.ring_deck(Deck(), [(0, 0.0), (15, 0.0)], "ends")
    assert re.findall(r"^wrdata (\S+)", deck, re.M) == ["ends0.txt", "ends1.txt"]
    assert "reset" not in deck.split()
