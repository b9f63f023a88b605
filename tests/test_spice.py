import pytest

from hawserclock import spice


def test_good_deck_returns_log_and_cpu(tmp_path):
    text, spent = spice.run(tmp_path, "divider", "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
                            ".control\nop\nprint v(b)\n.endc\n.end\n")
    assert "7.5" in text
    assert spent >= 0


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="unknown subckt|not found|could not find"):
        spice.run(tmp_path, "missing", "missing\nx1 a 0 nokit_cell\nv1 a 0 1\n.control\nop\n.endc\n.end\n")


def test_non_finite_figure_fails():
    with pytest.raises(spice.BenchError):
        spice.figure("eye_height_mv", float("nan"))


def test_corner_names_missing_leaf(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text(".subckt term50 p vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(spice.BenchError, match="pad_esd"):
        spice.Corner(["term50", "pad_esd"])


def test_wrap_continues_long_lines():
    lines = spice.wrap("x " + " ".join(f"n{k}" for k in range(60)), width=40).splitlines()
    assert len(lines) > 1
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= 40 for line in lines)
