import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_steering.py"
spec = importlib.util.spec_from_file_location("plot_steering", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def sweep_log(steps, extra=""):
    lines = ["band = 9", "lock_phase_0_ps = 1000"]
    lines += [f"step_{code}_{code + 1}_ps = {step:.6g}" for code, step in enumerate(steps)]
    return "\n".join(lines) + "\n" + extra


def test_steps_are_read_in_code_order():
    steps = np.full(63, 39.0625)
    steps[7], steps[40] = 41.5, 36.0
    read = plot.sweep_steps(sweep_log(steps[::-1][::-1]))
    assert read[7] == pytest.approx(41.5)
    assert read[40] == pytest.approx(36.0)
    assert read.size == 63


def test_plot_is_written(tmp_path):
    steps = 39.0625 + np.sin(np.arange(63))
    (tmp_path / "command.log").write_text(sweep_log(steps))
    plot.main([str(tmp_path), str(tmp_path / "dnl.png")])
    assert (tmp_path / "dnl.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [
    sweep_log(np.full(62, 39.0)),
    sweep_log(np.full(63, 39.0), "step_3_4_ps = 40\n"),
    sweep_log(np.full(63, 39.0), "step_3_5_ps = 40\n"),
    sweep_log(np.full(63, 39.0), "step_x_ps = 40\n"),
    sweep_log(np.full(63, 39.0)).replace("step_5_6_ps = 39", "step_5_6_ps = failed"),
    sweep_log(np.full(63, 39.0)).replace("step_5_6_ps = 39", "step_5_6_ps = nan"),
])
def test_garbled_sweep_fails(text):
    with pytest.raises(plot.PlotError):
        plot.sweep_steps(text)


def test_missing_run_fails(tmp_path):
    with pytest.raises(plot.PlotError, match="missing"):
        plot.main([str(tmp_path), str(tmp_path / "dnl.png")])


def test_sweep_in_two_parts_is_joined(tmp_path):
    steps = 39.0625 + np.cos(np.arange(63))
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    (first / "command.log").write_text(sweep_log(steps[:41]))
    (second / "command.log").write_text("\n".join(f"step_{code}_{code + 1}_ps = {steps[code]:.6g}"
                                                 for code in range(41, 63)) + "\n")
    plot.main([str(first), str(second), str(tmp_path / "dnl.png")])
    assert (tmp_path / "dnl.png").stat().st_size > 1000


def test_step_given_by_both_parts_fails(tmp_path):
    steps = np.full(63, 39.0)
    for name in ("first", "second"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(sweep_log(steps))
    with pytest.raises(plot.PlotError, match="twice"):
        plot.main([str(tmp_path / "first"), str(tmp_path / "second"), str(tmp_path / "dnl.png")])
