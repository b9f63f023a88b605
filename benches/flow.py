"""Flow bench: the logic through the stock OpenROAD flow, timed at its slow and fast corners."""

import os
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock.flow import (ReportError, cell_count, core_area, core_size, report, route_iterations,  # noqa: E402
                              route_violations, stage_cpu, unique_instances, worst_slacks)

WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "hawserclock_logic" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "hawserclock_logic" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "hawserclock_logic" / "base"

# About three times the wall time of a run on four free cores, which leaves room for a loaded CI
# machine and still ends a stuck tool well inside the CI run.
TIMEOUT_S = 3000


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, NUM_CORES=str(min(4, os.cpu_count() or 1)))

    load_start = os.getloadavg()[0]
    start = cpu()
    # the flow runs in its own session, so that a time-out also stops make and openroad below the script
    process = subprocess.Popen([str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        output, _ = process.communicate()
        (folder / "flow.log").write_text(output)
        # the killed tools were never waited for, so their CPU time is not known here
        print(f"flow: timed out after {TIMEOUT_S} s")
        return 1
    spent = cpu() - start
    load_end = os.getloadavg()[0]
    (folder / "flow.log").write_text(output)

    for name in ("timing.rpt", "check_setup.rpt", "core_area.rpt", "cells.rpt", "core_size.rpt", "5_route_drc.rpt"):
        if (REPORTS / name).is_file() and folder != WORK:
            shutil.copy(REPORTS / name, folder / name)
    if process.returncode != 0:
        print("\n".join(output.strip().splitlines()[-20:]))
        print(f"flow: script failed with exit code {process.returncode}, see flow.log")
        return 1

    try:
        setup, hold = worst_slacks(report(REPORTS / "timing.rpt"))
        violations = route_violations(report(REPORTS / "5_route_drc.rpt"), report(LOGS / "5_2_route.log"))
        area = core_area(report(REPORTS / "core_area.rpt"))
        cells = cell_count(report(REPORTS / "cells.rpt"))
        size = core_size(report(REPORTS / "core_size.rpt"))
        route_log = report(LOGS / "5_2_route.log")
        unique = unique_instances(route_log)
        iterations = route_iterations(route_log)
        stages = stage_cpu({path.name: path.read_text() for path in sorted(LOGS.glob("*.log"))})
    except ReportError as error:
        print(f"flow: {error}")
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"synthesised_cells = {size['synthesised_cells']:.0f}")
    print(f"abc_buffers = {size['abc_buffers']:.0f}")
    print(f"unbuffered_area_um2 = {size['unbuffered_area_um2']:.1f}")
    print(f"unique_instances = {unique}")
    print(f"route_iterations = {iterations}")
    for stage, seconds in stages.items():
        print(f"cpu_{stage}_s = {seconds:.1f}")
    print(f"cpu_s = {spent:.1f}")
    print(f"load_start = {load_start:.2f}")
    print(f"load_end = {load_end:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
