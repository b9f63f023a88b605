import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_measure as rm  # noqa: E402

STEP = 10e-12
SUPPLY = 1.2


def ring_waves(freq=400e6, span=10e-9, shifts=None, middle=0.675, amplitude=0.28):
    time = np.arange(0, span, STEP)
    shifts = shifts or {}
    phases = []
    for j in range(8):
        lag = j / (8 * freq) + shifts.get(j % 4, 0.0)
        phases.append(middle + amplitude * np.sin(2 * np.pi * freq * (time - lag)))
    return time, phases


def square(time, freq, high_share, lag=0.0):
    phase = ((time - lag) * freq) % 1.0
    return np.where(phase < high_share, SUPPLY, 0.0) + 0.0 * time


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def ring_table(freq, span=12e-9):
    time, phases = ring_waves(freq=freq, span=span)
    columns = {"time": time}
    for j in range(8):
        columns[f"v(ph{j})"] = phases[j]
    lag = 100e-12
    columns["v(c0)"] = square(time, freq, 0.5, lag)
    columns["v(c4)"] = square(time, freq, 0.5, lag + 0.5 / freq)
    columns["v(cd)"] = square(time, freq, 0.5, lag + 1 / (8 * freq))
    columns["i(vring)"] = np.full_like(time, -3.2e-3)
    return columns


def test_period_and_spacing_of_clean_ring():
    time, phases = ring_waves()
    errors, cycle = rm.spacing_errors(time, phases)
    assert cycle == pytest.approx(2.5e-9, abs=0.5e-12)
    assert max(abs(error) for error in errors) < 0.5e-12


def test_late_phase_gives_signed_errors():
    time, phases = ring_waves(shifts={2: 20e-12})
    errors, _ = rm.spacing_errors(time, phases)
    assert errors[1] == pytest.approx(20e-12, abs=1e-12)
    assert errors[2] == pytest.approx(-20e-12, abs=1e-12)
    assert errors[5] == pytest.approx(20e-12, abs=1e-12)


def test_swapped_phases_fail():
    time, phases = ring_waves()
    phases[1], phases[2] = phases[2], phases[1]
    phases[5], phases[6] = phases[6], phases[5]
    with pytest.raises(rm.MeasureError):
        rm.spacing_errors(time, phases)


def test_levels_of_known_sine():
    time, phases = ring_waves()
    high, low, middle = rm.levels(time, phases[0], 2.5e-9)
    assert high == pytest.approx(0.955, abs=2e-3)
    assert low == pytest.approx(0.395, abs=2e-3)
    assert middle == pytest.approx(0.675, abs=2e-3)


def test_duty_and_its_complement():
    time = np.arange(0, 10e-9, 1e-12)
    assert rm.duty(time, square(time, 400e6, 0.6), SUPPLY) == pytest.approx(0.6, abs=0.005)
    assert rm.duty(time, SUPPLY - square(time, 400e6, 0.6), SUPPLY) == pytest.approx(0.4, abs=0.005)


def test_delay_is_measured_forward():
    time, phases = ring_waves()
    difference = phases[0] - phases[4]
    output = square(time, 400e6, 0.5, lag=123e-12)
    assert rm.delay(time, difference, output, SUPPLY) == pytest.approx(123e-12, abs=2e-12)


def test_worst_keeps_sign_in_either_order():
    assert rm.worst([1.0, -3.0, 2.0]) == -3.0
    assert rm.worst([2.0, -3.0, 1.0]) == -3.0
    assert rm.worst([-1.0, 4.0]) == 4.0
    assert rm.worst([4.0, -1.0]) == 4.0


def test_stopped_ring_fails():
    time = np.arange(0, 5e-9, STEP)
    flat = [np.full_like(time, 0.9) for _ in range(8)]
    with pytest.raises(rm.MeasureError):
        rm.spacing_errors(time, flat)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(rm.MeasureError):
        rm.read_table(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ph0)\n" + "".join(f"{i}e-12 0.5\n" for i in range(20)) + "3e-10 oops\n")
    with pytest.raises(rm.MeasureError):
        rm.read_table(str(garbled))
    headless = tmp_path / "headless.txt"
    headless.write_text("".join(f"{i}e-12 0.5\n" for i in range(20)))
    with pytest.raises(rm.MeasureError):
        rm.read_table(str(headless))


def test_settle_time_of_growing_oscillation():
    time = np.arange(0, 20e-9, STEP)
    envelope = np.minimum(1.0, np.exp((time - 8e-9) / 1e-9))
    difference = 0.5 * envelope * np.sin(2 * np.pi * 400e6 * time)
    tail = time >= 16e-9
    settled = rm.settle_time(time, difference, tail, 0.9)
    assert 7.0e-9 < settled < 9.0e-9


def test_tune_report_slope(tmp_path, capsys):
    for millivolts in (-300, -200, -100, 0, 100, 200, 300):
        freq = 400e6 + 200e6 * millivolts / 1000
        write_table(tmp_path / f"tune_{millivolts}.txt", ring_table(freq))
    rm.tune_report(str(tmp_path), SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["kvco_mhz_per_v"]) == pytest.approx(200, rel=0.01)
    assert float(figures["tune_low_pct"]) == pytest.approx(-15, abs=0.2)
    assert float(figures["tune_high_pct"]) == pytest.approx(15, abs=0.2)
    assert float(figures["tune_least_step_mhz"]) == pytest.approx(20, abs=0.5)


def test_phase_report_of_clean_ring(tmp_path, capsys):
    write_table(tmp_path / "phase.txt", ring_table(400e6))
    rm.phase_report(str(tmp_path), SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["spacing_ps_01"]) == pytest.approx(312.5, abs=0.5)
    assert float(figures["spacing_ps_70"]) == pytest.approx(312.5, abs=0.5)
    assert float(figures["c2c_delay_ps"]) == pytest.approx(100, abs=6)
    assert float(figures["c2c_duty_pct"]) == pytest.approx(50, abs=0.5)
    assert float(figures["ring_ma"]) == pytest.approx(3.2, abs=0.01)


def test_phase_report_gives_size_and_sign_of_the_worst_error(tmp_path, capsys):
    columns = ring_table(400e6)
    time, phases = ring_waves(freq=400e6, span=12e-9, shifts={1: 8e-12, 3: -20e-12})
    for j in range(8):
        columns[f"v(ph{j})"] = phases[j]
    write_table(tmp_path / "phase.txt", columns)
    rm.phase_report(str(tmp_path), SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["phase_error_ps"]) == pytest.approx(20, abs=1)
    assert float(figures["phase_skew_ps"]) == pytest.approx(-20, abs=1)
    assert float(figures["spacing_ps_01"]) == pytest.approx(320.5, abs=1)


def test_tune_report_needs_centre_point(tmp_path):
    for millivolts in (-300, -200, -100, 100, 200, 300):
        write_table(tmp_path / f"tune_{millivolts}.txt", ring_table(400e6 + 200e6 * millivolts / 1000))
    with pytest.raises(rm.MeasureError):
        rm.tune_report(str(tmp_path), SUPPLY)


def start_table(onset, spacing=1, freq=400e6, span=20e-9):
    time = np.arange(0, span, STEP)
    envelope = np.minimum(1.0, np.exp((time - onset) / 0.5e-9))
    columns = {"time": time}
    for j in range(8):
        lag = spacing * j / (8 * freq)
        columns[f"v(ph{j})"] = 0.675 + 0.28 * envelope * np.sin(2 * np.pi * freq * (time - lag))
    return columns


def chirp_table(settled_at, span=30e-9, start_freq=700e6, freq=400e6):
    """A ring that runs fast from the start and reaches its band frequency at settled_at."""
    time = np.arange(0, span, STEP)
    share = np.clip(time / settled_at, 0.0, 1.0)
    cycles = np.cumsum(start_freq + (freq - start_freq) * share) * STEP
    columns = {"time": time}
    for j in range(8):
        columns[f"v(ph{j})"] = 0.675 + 0.28 * np.sin(2 * np.pi * (cycles - j / 8))
    return columns


def report(tmp_path, capsys):
    rm.start_report(str(tmp_path), SUPPLY)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_start_report_takes_slowest_case(tmp_path, capsys):
    for case, onset in enumerate((3e-9, 6e-9, 4e-9, 2e-9)):
        write_table(tmp_path / f"start_{case}.txt", start_table(onset))
    figures = report(tmp_path, capsys)
    assert 5.0 < figures["start_worst_ns"] < 7.0
    assert figures["start_cases"] == 4
    assert figures["start_freq_mhz"] == pytest.approx(400, rel=2e-3)


def test_start_report_rejects_wrong_mode(tmp_path):
    for case in range(3):
        write_table(tmp_path / f"start_{case}.txt", start_table(2e-9))
    write_table(tmp_path / "start_3.txt", start_table(2e-9, spacing=3))
    with pytest.raises(rm.MeasureError, match="start_3.txt"):
        rm.start_report(str(tmp_path), SUPPLY)


def test_judging_window_holds_four_periods_at_any_band():
    for freq in (270e6, 330e6, 400e6, 780e6):
        columns = start_table(1e-9, freq=freq, span=30e-9)
        time = columns["time"]
        tail = rm.judging_window(time, columns["v(ph0)"] - columns["v(ph4)"])
        assert (time[-1] - time[tail][0]) * freq == pytest.approx(5.5, abs=0.02)
        assert len(rm.crossings(time[tail], columns["v(ph0)"][tail] - columns["v(ph4)"][tail])) >= 5


def test_slow_band_passes_with_long_run(tmp_path, capsys):
    for case, onset in enumerate((3e-9, 6e-9, 4e-9, 2e-9, 9e-9)):
        write_table(tmp_path / f"start_{case}.txt", start_table(onset, freq=330e6, span=30e-9))
    figures = report(tmp_path, capsys)
    assert 8.0 < figures["start_worst_ns"] < 10.0
    assert figures["start_freq_mhz"] == pytest.approx(330, rel=2e-3)


def test_late_settling_case_is_judged_after_it_settles(tmp_path, capsys):
    for case in range(4):
        write_table(tmp_path / f"start_{case}.txt", start_table(2e-9, span=30e-9))
    write_table(tmp_path / "start_4.txt", chirp_table(14e-9))
    assert report(tmp_path, capsys)["start_freq_mhz"] == pytest.approx(400, rel=2e-3)


def test_case_still_settling_at_the_end_fails(tmp_path):
    for case in range(4):
        write_table(tmp_path / f"start_{case}.txt", start_table(2e-9, span=30e-9))
    write_table(tmp_path / "start_4.txt", chirp_table(29e-9))
    with pytest.raises(rm.MeasureError, match="start_4.txt: period not settled"):
        rm.start_report(str(tmp_path), SUPPLY)


def test_stopped_ring_and_short_run_have_their_own_messages(tmp_path):
    still = start_table(2e-9, span=30e-9)
    for j in range(8):
        still[f"v(ph{j})"] = np.full_like(still["time"], 0.9 if j < 4 else 0.5)
    for case in range(4):
        write_table(tmp_path / f"start_{case}.txt", start_table(2e-9, span=30e-9))
    write_table(tmp_path / "start_4.txt", still)
    with pytest.raises(rm.MeasureError, match="start_4.txt: only 0 rising crossings over the whole run"):
        rm.start_report(str(tmp_path), SUPPLY)
    write_table(tmp_path / "start_4.txt", start_table(1e-9, freq=330e6, span=15e-9))
    with pytest.raises(rm.MeasureError, match="start_4.txt: run of 15.0 ns is shorter than the judging window"):
        rm.start_report(str(tmp_path), SUPPLY)


def test_start_report_fails_on_garbled_or_missing_phase(tmp_path):
    for case in range(4):
        write_table(tmp_path / f"start_{case}.txt", start_table(2e-9, span=30e-9))
    columns = start_table(2e-9, span=30e-9)
    del columns["v(ph5)"]
    write_table(tmp_path / "start_4.txt", columns)
    with pytest.raises(rm.MeasureError, match="no column v\\(ph5\\)"):
        rm.start_report(str(tmp_path), SUPPLY)
    text = (tmp_path / "start_3.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "start_3.txt").write_text("\n".join(text) + "\n")
    (tmp_path / "start_4.txt").unlink()
    with pytest.raises(rm.MeasureError, match="not a number"):
        rm.start_report(str(tmp_path), SUPPLY)


def test_band_report_finds_nearest_band(tmp_path, capsys):
    for band in range(16):
        write_table(tmp_path / f"band_{band}.txt", ring_table(600e6 * 0.95 ** band))
    rm.band_report(str(tmp_path), SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["freq_mhz_b0"]) == pytest.approx(600, rel=1e-3)
    assert float(figures["freq_mhz_b15"]) == pytest.approx(600 * 0.95 ** 15, rel=1e-3)
    assert int(float(figures["band_nearest"])) == 8
    assert float(figures["band_step_min_pct"]) == pytest.approx(100 / 0.95 - 100, abs=0.05)


def test_band_report_needs_every_band(tmp_path):
    for band in range(15):
        write_table(tmp_path / f"band_{band}.txt", ring_table(600e6 * 0.95 ** band))
    with pytest.raises(rm.MeasureError):
        rm.band_report(str(tmp_path), SUPPLY)


def test_layout_bench_includes_every_block_of_the_locked_deck():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
    import ring_layout
    import ring_phase

    root = os.path.join(os.path.dirname(__file__), "..")
    names = {os.path.basename(path)[:-len(".spice")] for path in ring_layout.BLOCKS}
    assert names | {"pll_ring"} == set(ring_phase.LEAVES)
    for path in ring_layout.BLOCKS + ring_phase.INCLUDES:
        assert os.path.isfile(os.path.join(root, path))


def test_phase_figures_need_no_ring_current():
    columns = ring_table(400e6)
    del columns["i(vring)"]
    figures = rm.phase_figures(columns, SUPPLY)
    assert figures["freq_mhz"] == pytest.approx(400, rel=1e-3)
    assert "ring_ma" not in figures
    with pytest.raises(KeyError):
        rm.ring_figures(columns, SUPPLY)
