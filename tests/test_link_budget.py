import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import special, stats

from hawserclock import channel
from hawserclock import link_budget as budget
from hawserclock.link_budget import Assumptions, BudgetError, StatisticalEye

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.params"
PS = 1e-12
MV = 1e-3

TRAINING_LOG = """model_seed = 1
train_status = 0
band = 6
deemph = 4
steer = 40
errors = 0
eye_height_mv = 221.73
pin_centre_ps = 854.7
latch_centre_ps = 1082.1
ring_phase_ps = 1854.9
slicer_clock_ps = 2324.1
"""


def trapezoid(time, start, stop, edge, height):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((stop - time) / edge, 0, 1)
    return height * np.minimum(rise, fall)


def edge_pulse(time):
    # -50 mV outside, +50 mV from 400 to 600 ps, linear edges of 0.5 mV/ps crossing zero at 300 and 700 ps
    return np.clip(np.minimum(time - 300 * PS, 700 * PS - time) * 0.5 * MV / PS, -50 * MV, 50 * MV)


# distribution of the cursors

def test_two_equal_cursors_give_the_binomial_distribution():
    levels, probability = budget.isi_pmf([3 * MV, 3 * MV], 1 * MV)
    found = {round(level / MV): p for level, p in zip(levels, probability) if p > 0}
    assert found == {-6: 0.25, 0: 0.5, 6: 0.25}


def test_unequal_cursors_in_either_order():
    expected = {-7: 0.25, -3: 0.25, 3: 0.25, 7: 0.25}
    for cursors in ([2 * MV, 5 * MV], [5 * MV, 2 * MV], [-5 * MV, 2 * MV]):
        levels, probability = budget.isi_pmf(cursors, 1 * MV)
        assert {round(level / MV): p for level, p in zip(levels, probability) if p > 0} == expected


def test_a_cursor_between_levels_keeps_mean_and_spread():
    levels, probability = budget.isi_pmf([2.5 * MV, 0.3 * MV], 1 * MV)
    assert probability.sum() == pytest.approx(1.0, abs=1e-15)
    assert probability @ levels == pytest.approx(0.0, abs=1e-15)
    assert probability @ levels ** 2 == pytest.approx((2.5 ** 2 + 0.3 ** 2) * MV ** 2, rel=0.15)


def test_no_cursor_gives_a_single_level():
    levels, probability = budget.isi_pmf([], 1 * MV)
    assert levels[probability > 0].tolist() == [0.0]


def test_garbled_cursors_fail():
    with pytest.raises(BudgetError):
        budget.isi_pmf([1 * MV, np.nan], 1 * MV)
    with pytest.raises(BudgetError):
        budget.isi_pmf([1 * MV], 0.0)


# eye and error rate of known pulses

def main_only_eye():
    time = np.arange(0, 4000) * 1 * PS
    return StatisticalEye(time, trapezoid(time, 1000 * PS, 2200 * PS, 100 * PS, 0.2), 1250 * PS)


def test_main_cursor_alone_without_noise_opens_the_eye_to_its_height():
    eye = main_only_eye()
    quiet = Assumptions(0.0, 0.0, 0.0)
    main, others = eye.cursors(1500 * PS)
    assert main == pytest.approx(0.2, abs=1e-15)
    assert np.all(others == 0)
    assert eye.height(1500 * PS, quiet) == pytest.approx(0.4, abs=1e-12)
    assert eye.log_error_rate(1500 * PS, quiet) == -np.inf
    # halfway up an edge the one sits at 0.1 V
    assert eye.height(1050 * PS, quiet) == pytest.approx(0.2, abs=1e-9)


def test_gaussian_noise_gives_the_q_function():
    eye = main_only_eye()
    for noise, ratio in ((50 * MV, 4.0), (100 * MV, 2.0), (5 * MV, 40.0)):
        log_rate = eye.log_error_rate(1500 * PS, Assumptions(noise, 0.0, 0.0))
        assert log_rate == pytest.approx(special.log_ndtr(-ratio), rel=1e-9)
    assert math.exp(eye.log_error_rate(1500 * PS, Assumptions(50 * MV, 0, 0))) == pytest.approx(3.16712e-5, rel=1e-4)


def test_offset_is_a_fixed_shift_of_the_threshold():
    eye = main_only_eye()
    offset = 20 * MV
    for sign in (1, -1):
        rate = math.exp(eye.log_error_rate(1500 * PS, Assumptions(25 * MV, 0.0, sign * offset)))
        expected = 0.5 * (stats.norm.sf((0.2 - offset) / 0.025) + stats.norm.sf((0.2 + offset) / 0.025))
        assert rate == pytest.approx(expected, rel=1e-9)
    # the opening moves with the offset and keeps its height
    assert eye.height(1500 * PS, Assumptions(10 * MV, 0, offset)) == pytest.approx(
        eye.height(1500 * PS, Assumptions(10 * MV, 0, 0)), abs=1e-12)


def test_height_at_a_target_rate_with_noise():
    eye = main_only_eye()
    found = eye.height(1500 * PS, Assumptions(10 * MV, 0.0, 0.0), target=1e-6)
    # half the rate comes from each side of the opening, and the far side adds nothing here
    assert found == pytest.approx(2 * (0.2 - 0.01 * stats.norm.isf(2e-6)), abs=1e-7)


def test_jitter_on_a_linear_edge_adds_to_noise_in_quadrature():
    time = np.arange(0, 1001) * 1 * PS
    eye = StatisticalEye(time, edge_pulse(time), 1000 * PS)
    # 0.5 mV/ps with 8 ps of jitter is 4 mV, which with 3 mV of noise makes 5 mV
    assumptions = Assumptions(3 * MV, 8 * PS, 0.0)
    for phase in (320 * PS, 680 * PS):
        assert math.exp(eye.log_error_rate(phase, assumptions)) == pytest.approx(stats.norm.sf(2.0), rel=0.01)
    assert math.exp(eye.log_error_rate(320 * PS, Assumptions(3 * MV, 0, 0))) == pytest.approx(
        stats.norm.sf(10 / 3), rel=1e-6)


def test_jitter_weights_add_up_and_hold_the_variance():
    offsets, weights = budget.jitter_weights(0.5 * PS, 2 * PS)
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.all(weights >= 0)
    assert weights @ offsets ** 2 == pytest.approx((2 * PS) ** 2, rel=1e-6)
    assert budget.jitter_weights(1 * PS, 0.0)[1].tolist() == [1.0]


def gaussian_eye(peak):
    time = np.arange(0, 8001) * 1 * PS
    symbol = 0.1 * np.exp(-((time - peak) / (500 * PS)) ** 2)
    return StatisticalEye(time, symbol, 1000 * PS)


def test_bathtub_is_symmetric_for_a_symmetric_pulse_and_moves_with_it():
    assumptions = Assumptions(2 * MV, 10 * PS, 0.0)
    results = {}
    for peak in (4000 * PS, 4050 * PS):
        eye = gaussian_eye(peak)
        phases = peak + np.arange(-280, 281) * 2.5 * PS
        log_rate = eye.log_bathtub(phases, assumptions)
        results[peak] = budget.span_width(phases, log_rate, peak, 1e-12)
        if peak == 4000 * PS:
            assert np.allclose(log_rate, log_rate[::-1], rtol=1e-9)
            assert phases[int(np.argmin(log_rate))] == pytest.approx(peak)
            assert eye.centre(peak) == pytest.approx(peak, abs=5 * PS)
        else:
            assert eye.centre(4000 * PS) == pytest.approx(peak, abs=5 * PS)
    (width, opens, closes), (moved_width, moved_opens, moved_closes) = results.values()
    assert 0 < width < 1000 * PS
    assert opens - 4000 * PS == pytest.approx(4000 * PS - closes, abs=0.1 * PS)
    assert moved_width == pytest.approx(width, abs=0.1 * PS)
    assert moved_opens - opens == pytest.approx(50 * PS, abs=0.5 * PS)
    assert moved_closes - closes == pytest.approx(50 * PS, abs=0.5 * PS)


def test_post_cursor_narrows_the_late_side_of_the_bathtub():
    time = np.arange(0, 8001) * 1 * PS
    clean = 0.1 * np.exp(-((time - 4000 * PS) / (350 * PS)) ** 2)
    tail = clean + 0.03 * np.exp(-((time - 5000 * PS) / (350 * PS)) ** 2)
    assumptions = Assumptions(2 * MV, 5 * PS, 0.0)
    phases = 4000 * PS + np.arange(-280, 281) * 2.5 * PS
    edges = []
    for symbol in (clean, tail):
        log_rate = StatisticalEye(time, symbol, 1000 * PS).log_bathtub(phases, assumptions)
        edges.append(budget.span_width(phases, log_rate, 4000 * PS, 1e-12)[1:])
    (opens, closes), (tail_opens, tail_closes) = edges
    # the later bit's tail reaches back onto the early side of the decided one
    assert tail_opens > opens + 10 * PS
    assert abs(tail_closes - closes) < tail_opens - opens


def test_cursors_follow_the_bit_order():
    # a bump 5 UI after the main cursor is the tail of a bit sent 5 UI earlier, which the 64 post
    # cursors take in, and one 5 UI before it would belong to a later bit, past the 3 pre-cursors
    time = np.arange(0, 20000) * 1 * PS
    main = trapezoid(time, 9500 * PS, 10500 * PS, 100 * PS, 0.2)
    late = trapezoid(time, 14500 * PS, 15500 * PS, 100 * PS, 0.03)
    early = trapezoid(time, 4500 * PS, 5500 * PS, 100 * PS, 0.03)
    assert StatisticalEye(time, main + late, 1000 * PS).worst_opening(10000 * PS) == pytest.approx(0.17, abs=1e-12)
    assert StatisticalEye(time, main + early, 1000 * PS).worst_opening(10000 * PS) == pytest.approx(0.2, abs=1e-12)


def test_crosstalk_closes_the_eye_by_its_worst_case():
    time = np.arange(0, 4000) * 1 * PS
    symbol = trapezoid(time, 1000 * PS, 2200 * PS, 100 * PS, 0.2)
    neighbour = trapezoid(time, 1000 * PS, 2200 * PS, 100 * PS, 0.03)
    eye = StatisticalEye(time, symbol, 1250 * PS, [neighbour, -neighbour])
    assert eye.height(1500 * PS, Assumptions(0, 0, 0)) == pytest.approx(2 * (0.2 - 0.06), abs=1e-9)
    assert eye.worst_opening(1500 * PS) == pytest.approx(0.14, abs=1e-12)
    assert eye.worst_opening(1500 * PS, crosstalk=False) == pytest.approx(0.2, abs=1e-12)


def test_bathtub_open_to_its_ends_fails():
    phases = np.arange(10) * PS
    with pytest.raises(BudgetError):
        budget.span_width(phases, np.full(10, -100.0), 5 * PS)


def test_broken_responses_fail():
    time = np.arange(10) * PS
    with pytest.raises(BudgetError):
        StatisticalEye(time, np.ones(9), 5 * PS)
    with pytest.raises(BudgetError):
        StatisticalEye(time[::-1], np.ones(10), 5 * PS)
    with pytest.raises(BudgetError):
        StatisticalEye(time, np.full(10, np.nan), 5 * PS)
    with pytest.raises(BudgetError):
        Assumptions(-1 * MV, 0, 0)


# channel and pads

def test_without_pads_the_transfer_is_the_channel_s21():
    frequency = np.array([0.0, 100e6, 400e6, 1.6e9])
    link = budget.Link(1250 * PS, 2.0, 0.0, 50.0, 200e-15, 115e-15, 3.0, 600e6, 30 * PS)
    found = budget.terminated_transfer(frequency, link, pads=False)[:, 0]
    assert np.allclose(found, channel.data_s21(frequency), rtol=1e-9, atol=1e-12)
    padded = budget.terminated_transfer(frequency, link)[:, 0]
    assert padded[0] == pytest.approx(found[0], rel=1e-9)
    assert abs(padded[3]) < abs(found[3])


def test_pulse_of_one_volt_incident_peaks_as_the_channel_page_gives():
    # 2 V of swing with no post tap is one volt of incident wave. Channel model, Results gives 0.724 V at
    # 4.451 ns for a pulse whose edge is half over 215 ps after its start
    link = budget.Link(1250 * PS, 2.0, 0.0, 50.0, 200e-15, 115e-15, 3.0, 600e6, 30 * PS)
    time, waves = budget.responses(link, pads=False)
    pins = waves["data", "pins"]
    assert pins.max() == pytest.approx(0.724, abs=0.002)
    assert time[np.argmax(pins)] == pytest.approx(4.451e-9 - 215 * PS, abs=5 * PS)
    # the post tap takes its share from the main cursor and puts it one UI later with the other sign
    tapped = budget.responses(budget.Link(1250 * PS, 2.0, 0.25, 50.0, 200e-15, 115e-15, 3.0, 600e6, 30 * PS),
                              pads=False)[1]["data", "pins"]
    later = np.argmax(pins) + int(round(1250 / 0.5))
    assert tapped[np.argmax(pins)] == pytest.approx(0.75 * pins.max() - 0.25 * pins[np.argmax(pins) - 2500], abs=1e-9)
    assert tapped[later] == pytest.approx(0.75 * pins[later] - 0.25 * pins.max(), abs=1e-9)


# model run files

def test_nominal_parameters_read():
    parameters = budget.read_parameters(NOMINAL)
    assert parameters.corner == "nominal"
    assert parameters.scalar("preamp_noise_mv") == 1.0
    assert parameters.origin("preamp_gain") == "nominal"


@pytest.mark.parametrize("old, new", [
    ("preamp_gain 3\n", "preamp_gain three\n"),
    ("preamp_gain 3\n", ""),
    ("preamp_gain 3\n", "preamp_gain 3\npreamp_gain 3\n"),
    ("preamp_gain 3\n", "preamp_gain\n"),
    ("preamp_gain 3\n", "preamp_gain nan\n"),
    ("preamp_noise_mv 1.0\n", "preamp_noise_mv -1.0\n"),
    ("preamp_offset_mv 0 0 0 0 0 0 0 0\n", "preamp_offset_mv 0 0 0 0 0 0 0\n"),
])
def test_garbled_or_missing_parameter_fails(tmp_path, old, new):
    text = NOMINAL.read_text()
    assert old in text
    path = tmp_path / "model.params"
    path.write_text(text.replace(old, new))
    with pytest.raises(BudgetError):
        budget.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_parameters(tmp_path / "model.params")
    with pytest.raises(BudgetError):
        budget.locate(tmp_path)


def test_training_log(tmp_path):
    path = tmp_path / "wrong_band.log"
    path.write_text(TRAINING_LOG)
    figures = budget.read_training(path)
    assert figures["deemph"] == 4
    assert budget.sampling_offset(figures, 1250 * PS) == pytest.approx(-8 * PS, abs=1e-15)
    assert budget.sampling_offset({"slicer_clock_ps": 100.0, "latch_centre_ps": 1000.0}, 1250 * PS) == pytest.approx(
        350 * PS)
    for broken in (TRAINING_LOG.replace("latch_centre_ps = 1082.1\n", ""),
                   TRAINING_LOG.replace("1082.1", "garbled"),
                   TRAINING_LOG.replace("train_status = 0", "train_status = 3"),
                   TRAINING_LOG.replace("errors = 0", "errors = 12"),
                   TRAINING_LOG.replace("deemph = 4", "deemph = 17")):
        path.write_text(broken)
        with pytest.raises(BudgetError):
            budget.read_training(path)
    with pytest.raises(BudgetError):
        budget.read_training(tmp_path / "missing.log")


def test_worst_offset_picks_the_largest_data_slicer_in_either_order():
    preamp = np.zeros(8)
    slicer = np.zeros(32)
    slicer[4 * 2 + 0] = 8.0
    slicer[4 * 5 + 2] = -12.0
    # an edge slicer does not decide data
    slicer[4 * 6 + 1] = 40.0
    assert budget.worst_offset(preamp, slicer, 4.0) == pytest.approx(3e-3)
    preamp[2] = 2.5
    preamp[5] = -1.0
    assert budget.worst_offset(preamp, slicer, 4.0) == pytest.approx(4.5e-3)
    assert budget.worst_offset(preamp[::-1], slicer.reshape(8, 4)[::-1].ravel(), 4.0) == pytest.approx(4.5e-3)
    assert budget.worst_offset(preamp, slicer, -4.0) == pytest.approx(4.5e-3)


def run_folder(tmp_path, corner="ss_cold"):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    text = NOMINAL.read_text()
    (folder / "model.params").write_text(f"# corner {corner}, schematic, ngspice\n# simulated: preamp_gain\n" + text)
    (folder / "wrong_band.log").write_text(TRAINING_LOG)
    return folder


def test_command_prints_the_estimate(tmp_path, capsys):
    run_folder(tmp_path)
    assert budget.main([str(tmp_path), "--corner", "ss_cold", "--jitter-ps", "20"]) == 0
    out = capsys.readouterr().out
    assert "estimate at ss_cold" in out
    assert "jitter 20 ps rms" in out and "noise 1 mV rms" in out and "offset 0 mV" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["trained_from_centre_ps"]) == pytest.approx(-8.0)
    assert 0 < float(figures["eye_height_mv"]) < float(figures["pin_worst_eye_height_mv"]) * 1.2
    assert 0.5 < float(figures["eye_width_ui"]) < 1.0
    assert float(figures["log10_ber"]) < -12


def test_command_fails_on_a_broken_run(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert budget.main([str(tmp_path), "--corner", "tt"]) == 1
    shutil.copy(folder / "model.params", tmp_path / "model.params")
    assert budget.main([str(tmp_path), "--corner", "tt"]) == 1
    (tmp_path / "model.params").unlink()
    (folder / "wrong_band.log").write_text(TRAINING_LOG.replace("slicer_clock_ps = 2324.1\n", ""))
    assert budget.main([str(tmp_path), "--corner", "ss_cold"]) == 1
    (folder / "wrong_band.log").write_text(TRAINING_LOG)
    params = folder / "model.params"
    params.write_text(params.read_text().replace("preamp_gain 3", "preamp_gain x"))
    assert budget.main([str(tmp_path)]) == 1
    assert "link budget:" in capsys.readouterr().err
