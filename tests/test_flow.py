from pathlib import Path

import pytest

from hawserclock.flow import ReportError, core_area, paths, report, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def reordered(report_text):
    blocks = report_text.split("Startpoint: ")
    return "".join("Startpoint: " + block for block in reversed(blocks[1:]))


def test_paths_read_corner_type_and_slack():
    found = paths(text("timing_known.rpt"))
    assert found[0] == ("slow", "max", 2.5)
    assert found[1] == ("slow", "max", -0.3125)
    assert found[-1] == ("fast", "min", -0.02)
    assert len(found) == 6


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_slacks_pick_the_worst_of_both_corners(order):
    rpt = text("timing_known.rpt")
    if order == "reversed":
        rpt = reordered(rpt)
    setup, hold = worst_slacks(rpt)
    assert setup == pytest.approx(-0.3125, abs=1e-9)
    assert hold == pytest.approx(-0.02, abs=1e-9)


def test_positive_slacks_stay_positive():
    rpt = text("timing_known.rpt").replace("-0.3125   slack (VIOLATED)", "0.3125   slack (MET)")
    rpt = rpt.replace("-0.0200   slack (VIOLATED)", "0.0200   slack (MET)")
    assert worst_slacks(rpt) == pytest.approx((0.3125, 0.02))


def test_slack_sign_must_agree_with_verdict():
    rpt = text("timing_known.rpt").replace("2.5000   slack (MET)", "-2.5000   slack (MET)")
    with pytest.raises(ReportError, match="marked MET"):
        worst_slacks(rpt)


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="without one type, corner and slack"):
        worst_slacks(text("timing_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast max, fast min"):
        worst_slacks(text("timing_fast_missing.rpt"))


def test_unknown_corner_and_stray_text_fail():
    with pytest.raises(ReportError, match="not one of"):
        worst_slacks(text("timing_known.rpt").replace("Corner: fast", "Corner: typ"))
    with pytest.raises(ReportError, match="ahead of the first path"):
        worst_slacks("Error: sdc read failed\n" + text("timing_known.rpt"))
    with pytest.raises(ReportError, match="no paths"):
        worst_slacks("")


def test_route_violations_counted_and_checked_against_log():
    assert route_violations(text("route_drc_two.rpt"), text("route_two.log")) == 2
    assert route_violations(text("route_drc_clean.rpt"), text("route_clean.log")) == 0
    with pytest.raises(ReportError, match="ends at 0 violations, the report lists 2"):
        route_violations(text("route_drc_two.rpt"), text("route_clean.log"))


def test_garbled_route_report_or_log_fails():
    with pytest.raises(ReportError, match="groups of three"):
        route_violations("\n".join(text("route_drc_two.rpt").splitlines()[:-1]), text("route_two.log"))
    with pytest.raises(ReportError, match="unread violation"):
        route_violations(text("route_drc_two.rpt").replace("bbox = (", "box = ("), text("route_two.log"))
    with pytest.raises(ReportError, match="no count"):
        route_violations(text("route_drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_core_area():
    assert core_area(text("core_area.rpt")) == pytest.approx(612345.6)
    for bad in ["", "core_area_um2 nan\n", "core_area_um2 0\n", "core_area_um2 5\ncore_area_um2 6\n"]:
        with pytest.raises(ReportError):
            core_area(bad)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing report"):
        report(tmp_path / "timing.rpt")
