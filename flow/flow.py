#!/usr/bin/env python3
"""Sequencer through the stock ORFS flow for ihp-sg13g2, with its route, slack and power figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cyclic_seq.sdc"
CORNERS = ("slow", "fast")

# One corner loaded at a time, the committed SDC (with its derate) read over the final database
STA_SCRIPT = """\
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
"""

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


def route_violations(log):
    """Violations left by the last detailed routing and the last antenna check of the route log."""
    counts = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.M))
    done = list(re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", log))
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log)
    if not counts or not done or not antennas:
        raise FlowError("route log lacks the detailed router's final count or the antenna check")
    if done[-1].start() < counts[-1].start():
        raise FlowError("route log ends inside a detailed routing iteration")
    try:
        return int(counts[-1].group(1)) + int(antennas[-1])
    except ValueError as error:
        raise FlowError(f"unreadable violation count: {error}") from None


def worst_slacks(output):
    """Setup and hold slack, in ns, of one corner's timing run."""
    for line in output.splitlines():
        if re.match(r"\s*(\[(ERROR|WARNING)|Error|Warning)", line):
            raise FlowError(f"timing run: {line.strip()}")
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", output, re.M)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"timing run: no single numeric worst {kind} slack")
        found[kind] = float(values[0])
    return found["max"], found["min"]


def power_uw(report):
    """Total power in uW of each corner in the flow's final report."""
    section = report.partition("report_power")[2]
    power = {}
    for corner, body in re.findall(r"^Corner: (\S+)\s*$(.*?)(?=^Corner: |\Z|^=====)", section, re.M | re.S):
        total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%", body, re.M)
        if not total:
            raise FlowError(f"power report of corner {corner} has no total")
        power[corner] = float(total.group(4)) * 1e6
    if set(power) != set(CORNERS):
        raise FlowError(f"power report for corners {sorted(power)}, expected {sorted(CORNERS)}")
    return power


def figures(route_log, timing_runs, finish_report):
    """Figures of one flow run: route violations, and the worst slack and power over corners."""
    if set(timing_runs) != set(CORNERS):
        raise FlowError(f"timing runs for corners {sorted(timing_runs)}, expected {sorted(CORNERS)}")
    slacks = {corner: worst_slacks(output) for corner, output in timing_runs.items()}
    power = power_uw(finish_report)
    return {
        "route_violations": route_violations(route_log),
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "power_uw": max(power.values()),
        "corners": {corner: (*slacks[corner], power[corner]) for corner in CORNERS},
    }


def flow_variables(work, names):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    lines = subprocess.run(command, check=True, capture_output=True, text=True).stdout.splitlines()
    values = dict(line.split(": ", 1) for line in lines if ": " in line)
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {missing}")
    return values


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Flow, from synthesis to the final report. Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                                 f"WORK_HOME={work}"], cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"flow failed ({status}), see {work / 'flow.log'}")

    paths = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE",
                                  "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results, reports, logs = (Path(paths[key]) for key in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # Timing at each corner
    (work / "sta.tcl").write_text(STA_SCRIPT)
    timing_runs = {}
    for corner in CORNERS:
        liberty = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, the timing run loads one")
        run = subprocess.run([paths["OPENROAD_EXE"], "-no_init", "-threads", "1", "-exit", str(work / "sta.tcl")],
                             env=dict(environment, STA_ODB=str(results / "6_final.odb"), STA_LIBERTY=liberty[0],
                                      STA_SDC=str(SDC), STA_SPEF=str(results / "6_final.spef")),
                             cwd=work, capture_output=True, text=True)
        timing_runs[corner] = run.stdout + run.stderr
        (work / f"sta_{corner}.log").write_text(timing_runs[corner])
        if run.returncode:
            raise FlowError(f"timing run at {corner} failed ({run.returncode})")

    # Figures
    result = figures((logs / "5_2_route.log").read_text(), timing_runs, (reports / "6_finish.rpt").read_text())
    for corner, (setup, hold, power) in result["corners"].items():
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, power {power:.1f} uW")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the flow and timing runs: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"power_uw = {result['power_uw']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
