"""Counter through the kit's stock OpenROAD flow, then timed at the slow and fast libraries."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "counter" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "counter" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "counter" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2


def parse_slack(log):
    """Worst setup and hold slack in ns from a timing.tcl log; raises ValueError if either is
    missing, repeated or not a finite number (OpenSTA gives 1e30 when no path is timed)."""
    slack = {}
    for name in ("setup_ns", "hold_ns"):
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"timing log has {len(values)} lines '{name} = X'")
        try:
            value = float(values[0])
        except ValueError:
            raise ValueError(f"timing log: '{name} = {values[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ValueError(f"timing log: {name} = {values[0]}, so no path was timed")
        slack[name] = value
    return slack


def route_violations(metrics, drc_report):
    """Violations left by detailed routing, from the route stage's metrics, checked against the
    entries of its DRC report; raises ValueError when they disagree or the figure is missing."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ValueError("route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ValueError(f"route metrics: drc_errors = {count!r} is not a count")
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if listed != count:
        raise ValueError(f"route DRC report lists {listed} violations, metrics say {count}")
    return count


def design_size(report):
    """Standard-cell area (um2) and count from the final report's metrics, fill excluded."""
    try:
        metrics = json.loads(report)
        return (float(metrics["finish__design__instance__area__stdcell"]),
                int(metrics["finish__design__instance__count__stdcell"]))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise ValueError("final report metrics hold no standard-cell area or count") from None


def run(command, log, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-40:]))
        sys.exit(f"flow: {command[0]} failed (exit {done.returncode}), log in {log}")
    return log.read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not point at the ORFS flow directory")

    # Fresh flow run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}", "finish"], WORK / "flow.log")

    # Sign-off timing, one library a session
    figures = {}
    library_dir = pathlib.Path(flow_home, "platforms", "ihp-sg13g2", "lib")
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_LIBERTY=str(library_dir / liberty),
                   COUNTER_SDC=str(FLOW / "constraint.sdc"))
        log = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES),
                   str(FLOW / "timing.tcl")], WORK / f"timing_{corner}.log", env)
        try:
            slack = parse_slack(log)
        except ValueError as error:
            sys.exit(f"flow: {corner}: {error}")
        figures[f"setup_{corner}_ns"] = slack["setup_ns"]
        figures[f"hold_{corner}_ns"] = slack["hold_ns"]

    # Routing and size
    try:
        violations = route_violations((LOGS / "5_2_route.json").read_text(),
                                      (REPORTS / "5_route_drc.rpt").read_text())
        area, cells = design_size((LOGS / "6_report.json").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"flow: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    main()
