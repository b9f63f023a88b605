import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "tests" / "cases" / "logic_area" / "stat_sample.txt"


def area_module():
    spec = importlib.util.spec_from_file_location("logic_area", ROOT / "scripts" / "logic_area.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_known_report():
    area = area_module()
    groups = area.grouped(area.parse(SAMPLE.read_text()))
    assert set(groups) == {"steer_decoder", "reset_sync", "hawserclock_logic"}
    assert groups["reset_sync"] == {"instances": 2, "cells": 4, "flops": 4, "area": pytest.approx(195.9552)}
    assert groups["steer_decoder"]["flops"] == 36
    assert groups["steer_decoder"]["cells"] == 53
    assert groups["hawserclock_logic"]["flops"] == 1
    rows, total = area.table(groups)
    assert total["cells"] == 77
    assert total["flops"] == 41
    assert total["area"] == pytest.approx(2316.298)
    assert rows.splitlines()[2].startswith("| steer_decoder | 1 | 53 | 36 | 1,871 |")


@pytest.mark.parametrize("change", [
    ("   Chip area for module '\\reset_sync$hawserclock_logic.tx_reset': 97.977600\n", ""),
    ("        2   97.978   sg13g2_dfrbpq_1\n", "        2   97.978   dfrbpq garbled\n"),
    ("       53 1.88E+03 cells\n", ""),
    ("=== hawserclock_logic ===", "=== other_top ==="),
    ("=== reset_sync$hawserclock_logic.tx_reset ===", "=== reset_sync$hawserclock_logic.rx_reset ==="),
])
def test_damaged_report_fails(change):
    area = area_module()
    text = SAMPLE.read_text()
    assert change[0] in text
    with pytest.raises(ValueError):
        area.parse(text.replace(change[0], change[1], 1))


def test_empty_report_fails():
    with pytest.raises(ValueError):
        area_module().parse("")
