import dataclasses
import shutil

import numpy as np
import pytest

from hawserclock import channel
from hawserclock.channel import ChannelError, cursors, loss_from_ac, read_table
from hawserclock.wave import crossings



@pytest.fixture(scope="module")
def ngspice():
    # a missing simulator fails the check rather than skipping it
    assert shutil.which("ngspice"), "ngspice is not on the path"


# netlist

def test_netlist_is_generated_from_parameters():
    assert channel.SPICE_PATH.read_text() == channel.spice_text()


def test_netlist_has_one_subckt_and_stable_ports():
    lines = channel.SPICE_PATH.read_text().splitlines()
    assert lines[0] == "* channel"
    subckts = [line for line in lines if line.startswith(".subckt")]
    assert subckts == [".subckt channel " + " ".join(channel.port_names())]
    assert lines[-1] == ".ends channel"
    assert channel.port_names()[:4] == ["data_near_p", "data_near_n", "data_far_p", "data_far_n"]
    assert channel.port_names()[-1] == "vss"


def test_fit_errors_are_small():
    fit = channel.fit_branches()
    assert fit["skin_error"] < 0.05
    assert fit["dielectric_error"] < 0.08


# analytic model, known answers

def lossless():
    return dataclasses.replace(channel.PARAMETERS, rdc_per_metre=0.0, skin_per_metre=0.0, tan_delta=0.0,
                               connector_inductance=0.0, connector_capacitance=0.0, coupling_k=0.0,
                               mutual_capacitance=0.0)


def test_lossless_channel_passes_everything_with_its_delay():
    parameters = lossless()
    frequency = np.array([50e6, 100e6])
    s21 = channel.data_s21(frequency, parameters)
    assert np.allclose(np.abs(s21), 1.0, atol=1e-3)
    delay = -np.diff(np.unwrap(np.angle(s21)))[0] / (2 * np.pi * 50e6)
    total = (2 * parameters.module_length + parameters.board_length) * parameters.delay_per_metre
    assert delay == pytest.approx(total, rel=0.01)


def test_lossless_channel_stays_flat_to_2_ghz():
    frequency = np.linspace(1e6, 2e9, 400)
    assert np.all(np.abs(channel.data_s21(frequency, lossless())) > 0.98)


def test_uniform_reference_line_known_answers():
    parameters = lossless()
    s21 = channel.distributed_s21(np.array([1e9, 1.001e9]), parameters)
    assert np.allclose(np.abs(s21), 1.0, atol=1e-9)
    delay = -np.angle(s21[1] / s21[0]) / (2 * np.pi * 1e6)
    assert delay == pytest.approx(3.06e-9, rel=1e-3)
    p = channel.PARAMETERS
    series = p.rdc_per_metre * (2 * p.module_length + p.board_length)
    assert abs(channel.distributed_s21(0.0)[0]) == pytest.approx(2 * 50 / (100 + series), rel=1e-3)


def test_dc_gain_is_the_resistive_divider():
    p = channel.PARAMETERS
    series = p.rdc_per_metre * (2 * p.module_length + p.board_length)
    expected = 2 * 50 / (100 + series)
    assert abs(channel.data_s21(0.0)[0]) == pytest.approx(expected, rel=1e-3)


def test_pulse_area_is_dc_gain_times_width():
    time, response = channel.pulse_response()
    area = np.sum(response) * (time[1] - time[0])
    assert area == pytest.approx(abs(channel.data_s21(0.0)[0]) * 1250e-12, rel=0.01)


def test_lossless_pulse_arrives_whole_after_the_delay():
    parameters = lossless()
    total = (2 * parameters.module_length + parameters.board_length) * parameters.delay_per_metre
    time, response = channel.pulse_response(edge=200e-12, points=16384, parameters=parameters)
    # the lumped sections delay a 200 ps edge by about 20 ps more than the low-frequency delay
    rising = crossings(time, response, 0.5, "rise")
    falling = crossings(time, response, 0.5, "fall")
    assert rising[0] == pytest.approx(200e-12 + 100e-12 + total, abs=30e-12)
    assert falling[0] == pytest.approx(200e-12 + 1250e-12 + 100e-12 + total, abs=30e-12)
    middle = np.interp(200e-12 + 725e-12 + total, time, response)
    assert middle == pytest.approx(1.0, abs=0.03)


def test_pulse_response_rejects_bad_arguments():
    with pytest.raises(ChannelError):
        channel.pulse_response(width=20e-12, edge=30e-12)
    with pytest.raises(ChannelError):
        channel.pulse_response(step=0.0)


# spice against the analytic model

def test_spice_ac_loss_equals_analytic(ngspice, tmp_path):
    result = channel.spice_ac(tmp_path, 400e6, 400e6, 1)
    spice = loss_from_ac(result["data"])[0]
    assert spice == pytest.approx(channel.loss_db(400e6)[0], abs=0.05)


def test_spice_ac_crosstalk_equals_analytic(ngspice, tmp_path):
    result = channel.spice_ac(tmp_path, 200e6, 1.6e9, 8)
    voltage = channel.far_end_voltages(result["frequency"], {"data_p": 1.0, "data_n": -1.0})
    index = channel.LINES.index
    clock = voltage[:, index("clock_p")] - voltage[:, index("clock_n")]
    assert np.allclose(np.abs(result["clock"]), np.abs(clock), rtol=0.02)
    assert np.all(np.abs(clock) > 1e-4)


def test_spice_pulse_matches_inverse_fft(ngspice, tmp_path):
    time, response = channel.spice_pulse(tmp_path)
    spice = cursors(time, response)
    analytic = cursors(*channel.pulse_response())
    assert spice["peak"] == pytest.approx(analytic["peak"], rel=0.02)
    assert spice["peak_time"] == pytest.approx(analytic["peak_time"], abs=3e-12)
    for name in ("cursor-1", "cursor+1", "cursor+2"):
        assert spice[name] == pytest.approx(analytic[name], rel=0.1, abs=1e-3)
    assert spice["cursor+1"] > 0.05


def test_ngspice_error_raises(ngspice, tmp_path):
    with pytest.raises(ChannelError):
        channel.run_ngspice("broken\n.include no_such_file.spice\nr1 a 0 1k\n.op\n.end\n", tmp_path)


# measurement code

def test_loss_from_ac_known_answers():
    assert loss_from_ac(1.0)[0] == pytest.approx(0.0)
    assert loss_from_ac(0.5)[0] == pytest.approx(6.0206, abs=1e-4)
    assert loss_from_ac(0.5, emf_difference=1.0)[0] == pytest.approx(0.0, abs=1e-9)
    assert loss_from_ac(-0.5j)[0] == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("value", [np.nan, 0.0, []])
def test_loss_from_ac_rejects_garbage(value):
    with pytest.raises(ChannelError):
        loss_from_ac(value)


def synthetic(peaks, step=2e-12, stop=12e-9):
    time = np.arange(0, stop, step)
    response = np.zeros_like(time)
    for at, height in peaks:
        response += height * np.exp(-0.5 * ((time - at) / 300e-12) ** 2)
    return time, response


def test_cursors_known_answer():
    time, response = synthetic([(4.0013e-9, 0.7)])
    result = cursors(time, response)
    assert result["peak"] == pytest.approx(0.7, rel=1e-4)
    assert result["peak_time"] == pytest.approx(4.0013e-9, abs=0.1e-12)
    expected = 0.7 * np.exp(-0.5 * (1250 / 300) ** 2)
    assert result["cursor+1"] == pytest.approx(expected, rel=0.01)
    assert result["cursor-1"] == pytest.approx(expected, rel=0.01)
    assert result["cursor+2"] == pytest.approx(0.0, abs=1e-6)


def test_cursors_tell_pre_from_post():
    time, response = synthetic([(4e-9, 0.7), (5.25e-9, 0.1), (2.75e-9, 0.02)])
    result = cursors(time, response)
    assert result["cursor+1"] > 0.09
    assert result["cursor-1"] < 0.03


@pytest.mark.parametrize("order", [[(3e-9, 0.5), (7e-9, 0.8)], [(3e-9, 0.8), (7e-9, 0.5)]])
def test_cursors_pick_the_larger_peak_either_way(order):
    time, response = synthetic(order)
    result = cursors(time, response)
    assert result["peak"] == pytest.approx(0.8, rel=1e-3)
    assert result["peak_time"] == pytest.approx([at for at, height in order if height == 0.8][0], abs=1e-12)


def test_cursors_reject_bad_records():
    time, response = synthetic([(4e-9, 0.7)])
    with pytest.raises(ChannelError):
        cursors(time[::-1], response)
    with pytest.raises(ChannelError):
        cursors(time, response[:-1])
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(ChannelError):
        cursors(time, garbled)
    with pytest.raises(ChannelError):
        cursors(time, -response)
    with pytest.raises(ChannelError):
        cursors(time[:2100], response[:2100])


def test_read_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  data_re\n 1e8 0.5\n 2e8 0.25\n")
    table = read_table(path, ["frequency", "data_re"])
    assert np.allclose(table["data_re"], [0.5, 0.25])


@pytest.mark.parametrize("text", [
    "",
    " frequency data_re\n",
    " frequency other\n 1e8 0.5\n",
    " frequency data_re\n 1e8 0.5\n 2e8\n",
    " frequency data_re\n 1e8 nan\n",
    " frequency data_re\n 1e8 0,5\n",
])
def test_read_table_rejects_garbage(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ChannelError):
        read_table(path, ["frequency", "data_re"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ChannelError):
        read_table(tmp_path / "absent.txt", ["frequency", "data_re"])
