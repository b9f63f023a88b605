import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
SELFCHECK = ROOT / "tests" / "cases" / "model_selfcheck.sv"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
RIGHT_BAND = 8
UNIT_INTERVAL_PS = 1250.0


def model_files():
    return [line.strip() for line in (ROOT / "model" / "files.f").read_text().splitlines() if line.strip()]


@pytest.fixture(scope="module")
def selfcheck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_build")
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", "-Mdir", str(folder),
               "-o", "selfcheck", "--top-module", "model_selfcheck", *model_files(), str(SELFCHECK)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    binary = folder / "selfcheck"
    assert binary.is_file()
    return binary


def parameters():
    table = {}
    for line in NOMINAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, *values = line.split()
            table[name] = values
    return table


def write_parameters(path, changes=(), drop=(), extra=""):
    """The nominal file with lines replaced, removed or added."""
    changes = dict(changes)
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split()[0] if line.strip() and not line.startswith("#") else None
        if name in drop:
            continue
        if name in changes:
            value = changes.pop(name)
            line = f"{name} {value if isinstance(value, str) else ' '.join(f'{v:g}' for v in value)}"
        lines.append(line)
    assert not changes, f"no such parameters: {list(changes)}"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(binary, params, *arguments, folder):
    command = [str(binary), *([f"+params={params}"] if params else []), *arguments]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, output, figures


def passed(binary, params, *arguments, folder):
    code, output, figures = run(binary, params, *arguments, folder=folder)
    assert code == 0 and "PASS" in output, output[-3000:]
    return figures


# trapezoid of one UI between its 50% points, with 50 ps edges, and a copy scaled by post one UI later
def ideal_channel(post=0.0, step=10.0, count=400):
    time = np.arange(count) * step

    def trapezoid(shift):
        x = time - shift
        return np.clip(np.minimum(x / 50.0, (UNIT_INTERVAL_PS + 50.0 - x) / 50.0), 0.0, 1.0)

    return trapezoid(0.0) + post * trapezoid(UNIT_INTERVAL_PS)


# a ramp across one UI, rising to its peak or falling from it, so the opening is largest at one end of the span
def ramp_channel(rising, step=10.0, count=400):
    time = np.arange(count) * step
    ramp = np.where(time <= 1240.0, time / 1240.0, 0.0)
    return ramp if rising else np.where(time <= 1240.0, 1.0 - ramp, 0.0)


def ideal_parameters(path, post=0.0, pulse=None, **changes):
    base = {
        "pulse_step_ps": "10",
        "pulse_start_ps": "3000",
        "pulse_response": ideal_channel(post) if pulse is None else pulse,
        "crosstalk_left": [0.0] * 4,
        "crosstalk_right": [0.0] * 4,
        "pad_capacitance_ff": "0",
        "preamp_input_ff": "0",
    }
    base.update(changes)
    return write_parameters(path, base)


def test_model_is_lint_clean():
    command = ["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "lane_model", *model_files()]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr[-3000:]


def test_parameter_file_is_fresh():
    result = subprocess.run([sys.executable, "scripts/model_params.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr


def test_pulse_response_matches_the_board_model():
    table = parameters()
    pulse = np.array([float(v) for v in table["pulse_response"]])
    step = float(table["pulse_step_ps"][0])
    start = float(table["pulse_start_ps"][0])
    # peak 0.724 V at 4.451 ns for a pulse starting at 0.2 ns (Channel model, Results)
    assert pulse.max() == pytest.approx(0.724, rel=0.005)
    assert start + pulse.argmax() * step == pytest.approx(4451.0 - 215.0, abs=10.0)
    assert pulse.sum() * step / UNIT_INTERVAL_PS == pytest.approx(0.949, rel=0.03)
    for side in ("crosstalk_left", "crosstalk_right"):
        assert max(abs(float(v)) for v in table[side]) < 2e-3
    assert 3000.0 < float(table["clock_line_delay_ps"][0]) < 3700.0


@pytest.mark.parametrize("start", [0, 1])
def test_lock_steering_and_data(selfcheck, tmp_path, start):
    params = write_parameters(tmp_path / "start.params", {"rx_div2_start": str(start)})
    figures = passed(selfcheck, params, "+case=lock", f"+band={RIGHT_BAND}", "+seed=7", folder=tmp_path)
    assert figures["model_seed"] == 7
    assert figures["hold_mhz"] == pytest.approx(416.0, abs=0.01)
    for code in (0, 7, 31, 63):
        assert figures[f"step_ps_{code}"] == pytest.approx(-39.0625, abs=0.5)
    for lane in range(8):
        assert figures[f"errors_lane{lane}"] == 0
        assert figures[f"edge_errors_lane{lane}"] == 0
        assert figures[f"bits_lane{lane}"] >= 4000
    assert figures["settle_ns"] < 500
    assert figures["drift_moved_ps"] == pytest.approx(100.0, abs=2.0)


def test_wrong_band_does_not_lock(selfcheck, tmp_path):
    table = parameters()
    centre = float(table["ring_band_mhz"][5])
    lowest = centre - float(table["pump_limit_v"][0]) * float(table["ring_kvco_mhz_per_v"][0])
    lowest = max(lowest, centre * (1 - float(table["ring_tune_low_pct"][0]) / 100))
    assert lowest > 420.0
    figures = passed(selfcheck, NOMINAL, "+case=wrong_band", "+band=5", folder=tmp_path)
    assert figures["hold_mhz"] == pytest.approx(centre, abs=0.01)
    assert figures["released_mhz"] == pytest.approx(lowest, abs=0.1)


@pytest.mark.parametrize("name, changes, arguments, failing", [
    ("open line", {}, ["+open=20"], {5}),
    ("preamp offset", {"preamp_offset_mv": [0, 0, 0, 0, 0, 0, -500, 0]}, [], {6}),
    ("data slicer offset", {"slicer_offset_mv": [0] * 12 + [2000] + [0] * 19}, [], {3}),
    ("edge slicer offset", {"slicer_offset_mv": [0] * 13 + [2000] + [0] * 18}, [], set()),
    ("noise", {"preamp_noise_mv": "300"}, [], set(range(8))),
    ("jitter", {"sampling_jitter_ps": "600"}, [], set(range(8))),
    ("inverting preamp", {"preamp_gain": "-3"}, [], set(range(8))),
])
def test_faults_hit_their_lanes(selfcheck, tmp_path, name, changes, arguments, failing):
    params = write_parameters(tmp_path / "fault.params", changes)
    expect = f"+expect={sum(1 << lane for lane in failing):02x}"
    figures = passed(selfcheck, params, "+case=faults", f"+band={RIGHT_BAND}", "+bits=1000", expect, *arguments,
                     folder=tmp_path)
    for lane in range(8):
        if lane in failing:
            assert figures[f"errors_lane{lane}"] > 100
        else:
            assert figures[f"errors_lane{lane}"] == 0
        if name == "edge slicer offset":
            assert (figures[f"edge_errors_lane{lane}"] > 50) == (lane == 3)


@pytest.mark.parametrize("post, deemph, swing, height", [
    (0.0, 0, 400, 400.0),
    (0.0, 0, 200, 200.0),
    (0.25, 0, 400, 300.0),
    (0.25, 8, 400, 250.0),
])
def test_eye_known_answers(selfcheck, tmp_path, post, deemph, swing, height):
    params = ideal_parameters(tmp_path / "ideal.params", post, driver_swing_mvppd=str(swing))
    figures = passed(selfcheck, params, "+case=eye", f"+band={RIGHT_BAND}", f"+deemph={deemph}", folder=tmp_path)
    assert figures["eye_height_mv"] == pytest.approx(height, abs=0.5)
    assert figures["eye_bits"] == 1024
    # without ISI every crossing sits on the UI boundary; the post cursor spreads them by 6 ps
    assert 1.0 - 2.5 / 128 <= figures["eye_width_ui"] <= 1.0
    if post == 0.0:
        assert figures["eye_centre_ps_lane0"] == pytest.approx(3000.0 + 25.0 + UNIT_INTERVAL_PS / 2, abs=10.0)


@pytest.mark.parametrize("rising", [True, False])
def test_eye_height_is_the_largest_opening(selfcheck, tmp_path, rising):
    # the middle of the open span sees half the ramp, 200 mVppd, and the end of it the whole swing
    params = ideal_parameters(tmp_path / "ramp.params", pulse=ramp_channel(rising))
    figures = passed(selfcheck, params, "+case=eye", f"+band={RIGHT_BAND}", folder=tmp_path)
    assert figures["eye_height_mv"] == pytest.approx(400.0, abs=5.0)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("open_lane", [0, 7])
def test_eye_reports_the_worst_lane(selfcheck, tmp_path, open_lane):
    params = ideal_parameters(tmp_path / "ideal.params")
    figures = passed(selfcheck, params, "+case=eye", f"+band={RIGHT_BAND}", f"+open={1 << open_lane:02x}",
                     folder=tmp_path)
    assert figures["eye_height_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["eye_width_ui"] == 0.0
    other = 7 - open_lane
    assert figures[f"eye_height_mv_lane{other}"] == pytest.approx(400.0, abs=0.5)


def test_nominal_eye(selfcheck, tmp_path):
    figures = passed(selfcheck, NOMINAL, "+case=eye", f"+band={RIGHT_BAND}", "+deemph=6", folder=tmp_path)
    assert 100.0 < figures["eye_height_mv"] < 400.0
    assert 0.5 < figures["eye_width_ui"] < 1.0


@pytest.mark.parametrize("case, arguments, message", [
    ("no file given", ["+case=eye"], "no parameter file"),
    ("illegal weights", ["+case=illegal"], "illegal steer weights"),
    ("eye while stopped", ["+case=eye", "+enable=0"], "data_enable low"),
])
def test_model_stops_on_a_broken_run(selfcheck, tmp_path, case, arguments, message):
    params = None if case == "no file given" else NOMINAL
    code, output, _ = run(selfcheck, params, f"+band={RIGHT_BAND}", *arguments, folder=tmp_path)
    assert code != 0 and message in output, output[-2000:]
    assert "PASS" not in output


def test_model_reports_no_lock_and_runs_on(selfcheck, tmp_path):
    params = write_parameters(tmp_path / "weak.params", {"detector_unit_ua": "1e-6"})
    code, output, _ = run(selfcheck, params, "+case=release", f"+band={RIGHT_BAND}", folder=tmp_path)
    assert output.count("model: no lock 5000.0 ns after release") == 1, output[-2000:]
    assert "no lock 10 us after hold fell" in output and code != 0, output[-2000:]


def test_model_locks_after_release_in_the_right_band(selfcheck, tmp_path):
    code, output, _ = run(selfcheck, NOMINAL, "+case=release", f"+band={RIGHT_BAND}", folder=tmp_path)
    assert code == 0 and "PASS" in output and "no lock" not in output, output[-2000:]


@pytest.mark.parametrize("changes, drop, extra, message", [
    ({}, ("preamp_gain",), "", "preamp_gain missing"),
    ({"preamp_gain": "3x"}, (), "", "does not parse"),
    ({"preamp_gain": "0"}, (), "", "too small to carry data"),
    ({"driver_post_tap": [0.0] * 15}, (), "", "has 15 values"),
    ({}, (), "preamp_gian 3\n", "not a model parameter"),
    ({}, ("ring_start_ps",), "ring_start_ps\n", "has no value"),
    ({}, (), "seed 2\n", "given twice"),
])
def test_garbled_parameters_are_fatal(selfcheck, tmp_path, changes, drop, extra, message):
    params = write_parameters(tmp_path / "garbled.params", changes, drop, extra)
    code, output, _ = run(selfcheck, params, "+case=eye", f"+band={RIGHT_BAND}", folder=tmp_path)
    assert code != 0 and message in output, output[-2000:]


def test_missing_parameter_file_is_fatal(selfcheck, tmp_path):
    code, output, _ = run(selfcheck, tmp_path / "absent.params", "+case=eye", f"+band={RIGHT_BAND}", folder=tmp_path)
    assert code != 0 and "cannot open" in output
