from pathlib import Path

import pytest

from hawserclock.flow import (ReportError, cell_count, core_area, core_size, log_cpu, paths, report,
                              route_iterations, route_violations, stage_cpu, unique_instances, worst_slacks)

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


def test_cell_count():
    assert cell_count(text("cells.rpt")) == 14873
    for bad in ["", "cells 0\n", "cells 12.5\n", "cells 3\ncells 4\n", "instances 5\n"]:
        with pytest.raises(ReportError):
            cell_count(bad)


def test_core_size_reads_cells_and_areas():
    size = core_size(text("core_size.rpt"))
    assert size["synthesised_cells"] == 31045
    assert size["abc_buffers"] == 10109
    assert size["unbuffered_area_um2"] == pytest.approx(471203.9)
    assert size["synthesised_area_um2"] == pytest.approx(550787.4)


def test_core_size_missing_or_garbled_fails():
    lines = text("core_size.rpt").splitlines()
    with pytest.raises(ReportError, match="lacks abc_buffers"):
        core_size("\n".join(line for line in lines if not line.startswith("abc_buffers")))
    with pytest.raises(ReportError, match="unread"):
        core_size(text("core_size.rpt").replace("abc_buffers 10109", "abc_buffers ten"))
    with pytest.raises(ReportError, match="twice"):
        core_size(text("core_size.rpt") + "abc_buffers 3\n")
    swapped = text("core_size.rpt").replace("550787.4", "X").replace("471203.9", "550787.4").replace("X", "471203.9")
    with pytest.raises(ReportError, match="more area without buffers"):
        core_size(swapped)


def test_unique_instances_and_iterations_of_a_route_log():
    log = text("route_gcd.log")
    assert unique_instances(log) == 41
    assert route_iterations(log) == 4


def test_iterations_count_every_router_run():
    log = text("route_gcd.log")
    rerun = "[INFO DRT-0195] Start 0th optimization iteration.\n[INFO DRT-0195] Start 1st optimization iteration.\n"
    assert route_iterations(log + rerun) == 6
    stubborn = "[INFO DRT-0195] Start 4th stubborn tiles iteration.\n"
    assert route_iterations(log + stubborn) == 5


def test_route_log_missing_or_garbled_fails():
    log = text("route_gcd.log")
    with pytest.raises(ReportError, match="no count of unique instances"):
        unique_instances(log.replace("Number of unique instances", "Number of instances"))
    with pytest.raises(ReportError, match="unread unique-instance"):
        unique_instances(log.replace("unique instances = 41", "unique instances = forty"))
    with pytest.raises(ReportError, match="no detailed-route iteration"):
        route_iterations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="unread iteration"):
        route_iterations(log.replace("Start 2nd optimization", "Start second optimization"))
    with pytest.raises(ReportError, match="follows iteration"):
        route_iterations(log.replace("Start 2nd optimization", "Start 5th optimization"))


def test_log_cpu_adds_user_and_system_time():
    assert log_cpu(text("route_gcd.log")) == pytest.approx(34.37 + 0.88)
    with pytest.raises(ReportError, match="0 time lines"):
        log_cpu("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError, match="0 time lines"):
        log_cpu(text("route_gcd.log").replace("user 34.37", "user 34,37"))
    with pytest.raises(ReportError, match="2 time lines"):
        log_cpu(text("route_gcd.log") * 2)


def logs():
    return {path.name: path.read_text() for path in sorted((CASES / "logs").glob("*.log"))}


def test_stage_cpu_groups_logs_by_stage():
    totals = stage_cpu(logs())
    assert totals["synth"] == pytest.approx(0.15 + 0.90)
    assert totals["place"] == pytest.approx(1.54 + 0.51)
    assert totals["grt"] == pytest.approx(9.47)
    assert totals["route"] == pytest.approx(35.25)
    assert totals["finish"] == pytest.approx(0.27 + 2.68)
    assert totals["timing"] == pytest.approx(1.30)
    assert list(totals) == ["synth", "floorplan", "place", "cts", "grt", "route", "finish", "timing"]


def test_stage_cpu_missing_or_garbled_fails():
    found = logs()
    del found["4_1_cts.log"]
    with pytest.raises(ReportError, match="no logs for cts"):
        stage_cpu(found)
    found = logs()
    found["5_1_grt.log"] = "[INFO GRT-0018] Total wirelength: 10 um\n"
    with pytest.raises(ReportError, match="log 5_1_grt.log: 0 time lines"):
        stage_cpu(found)
    with pytest.raises(ReportError, match="belongs to no stage"):
        stage_cpu(dict(logs(), **{"8_lvs.log": text("route_gcd.log")}))
