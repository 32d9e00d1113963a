"""flow bench: fc_trim_search through the kit's ORFS, and the routed block's timing and checks."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

CORES = 2
FOLDERS = ("results", "logs", "reports", "objects")
SLACKS = ("setup_slack_ns", "hold_slack_ns", "setup_slack_fast_ns", "hold_slack_slow_ns")
FIGURES = (
    *SLACKS,
    "antenna_violations",
    "slew_violations",
    "cap_violations",
    "fanout_violations",
    "cells",
    "core_utilisation_pct",
    "crossing_endpoints",
    "crossing_endpoints_other",
)
COUNTS = ("drc_violations", "antenna_violations", "slew_violations", "cap_violations", "fanout_violations")


def fail(message, log=None):
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:]), file=sys.stderr)
    sys.exit(f"flow: {message}")


def orfs(root, flow_home, work, *targets, log=None):
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"FLOW_HOME={flow_home}",
        f"PLATFORM_DIR={flow_home / 'platforms' / 'ihp-sg13g2'}",
        f"WORK_HOME={work}",
        f"RESULTS_DIR={work / 'results'}",
        f"LOG_DIR={work / 'logs'}",
        f"REPORTS_DIR={work / 'reports'}",
        f"OBJECTS_DIR={work / 'objects'}",
        f"NUM_CORES={CORES}",
        *targets,
    ]
    if log is None:
        return subprocess.run(command, cwd=work, capture_output=True, text=True)
    with open(log, "w") as out:
        return subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)


def settings(root, flow_home, work, names):
    run = orfs(root, flow_home, work, *(f"print-{name}" for name in names))
    if run.returncode:
        fail(f"ORFS settings not read: {run.stderr.strip()}")
    found = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        fail(f"ORFS settings empty: {', '.join(missing)}")
    return found


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match and match[1] in FIGURES:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                fail(f"figure {match[1]} is not a number: {match[2]}", log)
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        fail(f"figures missing or not finite: {', '.join(missing)}", log)

    # OpenSTA gives an unconstrained corner a slack of about 1e39.
    unconstrained = [name for name in SLACKS if abs(figures[name]) > 1e3]
    if unconstrained:
        fail(f"no constrained path for {', '.join(unconstrained)}", log)
    return figures


def drc_count(report):
    if not report.is_file():
        fail(f"no detailed-route DRC report {report}")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))


def main():
    root = Path.cwd().resolve()
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        fail("FLOW_HOME and PDK_ROOT must be set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # FRESH RUN
    for folder in FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    # FLOW
    log = work / "flow.log"
    start = time.monotonic()
    run = orfs(root, flow_home, work, log=log)
    wall = time.monotonic() - start
    print(f"flow log: {log}")
    if run.returncode:
        fail(f"ORFS failed (exit {run.returncode}) after {wall:.0f} s", log)

    # FIGURES FROM THE FINAL DATABASE
    names = ("RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "BLOCK_SDC_FILE")
    env = dict(os.environ, **settings(root, flow_home, work, names))
    check_log = work / "final_checks.log"
    with open(check_log, "w") as out:
        check = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES),
             str(root / "flow" / "final_checks.tcl")],
            cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if check.returncode:
        fail(f"final checks failed (exit {check.returncode})", check_log)

    figures = read_figures(check_log)
    figures["drc_violations"] = drc_count(Path(env["REPORTS_DIR"]) / "5_route_drc.rpt")

    # CLOCK CROSSINGS
    # The block's crossings are the synchronisers' first flops and count_q, 21 endpoints.
    if figures["crossing_endpoints"] == 0:
        fail("no path between the clocks was found: the crossings are not constrained", check_log)
    if figures["crossing_endpoints_other"] > 0:
        fail(f"{int(figures['crossing_endpoints_other'])} paths between the clocks end outside "
             f"a synchroniser or count_q", check_log)

    # PRINT
    for name in SLACKS:
        print(f"{name} = {figures[name]:.4f}")
    for name in COUNTS:
        print(f"{name} = {int(figures[name])}")
    print(f"violations = {sum(int(figures[name]) for name in COUNTS)}")
    print(f"cells = {int(figures['cells'])}")
    print(f"core_utilisation_pct = {figures['core_utilisation_pct']:.1f}")
    print(f"crossing_endpoints = {int(figures['crossing_endpoints'])}")
    print(f"flow_wall_s = {wall:.0f}")


if __name__ == "__main__":
    main()
