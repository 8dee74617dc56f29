import json
import os
import re
import subprocess
import sys
import time
from contextlib import ExitStack
from pathlib import Path

from assure_lock.spice import CoreSlots

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run"
DESIGN = Path("sky130hd") / "assure_lock_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


# SLACK
def parse_slack(path):
    """{(corner, check): slack in ns} from the flow's corner report, every corner and check exactly once."""
    lines = read(path).splitlines()
    try:
        start = lines.index("corner check slack_ns") + 1
    except ValueError:
        raise FlowError(f"{path}: no slack section") from None
    slack = {}
    for line in lines[start:]:
        if not line.strip():
            break
        match = re.fullmatch(r"(\S+) (\S+) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{path}: unparsed line {line!r}")
        if match[3] == "none":
            raise FlowError(f"{path}: no timed path for {match[1]} {match[2]}")
        if not re.fullmatch(r"-?\d+(?:\.\d+)?", match[3]):
            raise FlowError(f"{path}: unparsed slack in {line!r}")
        key = (match[1], match[2])
        if key[0] not in CORNERS or key[1] not in CHECKS:
            raise FlowError(f"{path}: unknown corner or check in {line!r}")
        if key in slack:
            raise FlowError(f"{path}: {key[0]} {key[1]} given twice")
        slack[key] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


# ROUTING
def parse_route_violations(log_path, report_path):
    """The detailed router's last violation count, which must agree with its DRC report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", read(log_path), re.MULTILINE)
    if not counts:
        raise FlowError(f"{log_path}: no violation count from the detailed router")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"{log_path}: unparsed violation count {counts[-1]!r}")
    violations = int(counts[-1])

    report = read(report_path)
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and not listed:
        raise FlowError(f"{report_path}: no violation entries in a report that is not empty")
    if listed != violations:
        raise FlowError(f"{report_path}: {listed} violations listed, {violations} in {log_path}")
    return violations


# SIZE
def parse_size(path):
    """Standard cells and their area without taps and fill, and the die area, from the flow's final metrics."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    names = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
             "finish__design__instance__count__class:tap_cell", "finish__design__instance__area__class:tap_cell",
             "finish__design__die__area")
    values = {}
    for name in names:
        value = metrics.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise FlowError(f"{path}: no figure {name}")
        values[name] = value
    return {
        "cells": int(values[names[0]] - values[names[2]]),
        "cell_area_um2": values[names[1]] - values[names[3]],
        "die_area_um2": values[names[4]],
    }


def parse_run(work):
    """Every figure of the bench from one finished run folder."""
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    slack = parse_slack(reports / "6_corner_slack.rpt")
    figures = {
        "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
        "route_violations": parse_route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt"),
    }
    for (corner, check), value in slack.items():
        figures[f"{check}_slack_{corner}_ns"] = value
    figures.update(parse_size(logs / "6_report.json"))
    return figures


# COMMAND BENCH
def run_flow(work):
    """Runs flow/run in work on two cores of the project's shared pool; the wall time of the flow itself."""
    log = work / "flow.log"
    with ExitStack() as stack:
        slots = CoreSlots(ROOT / "build" / "cores")
        for _ in range(CORES):
            stack.enter_context(slots.core())
        start = time.monotonic()
        with open(log, "w") as output:
            result = subprocess.run([str(RUN), str(work / "run")], cwd=ROOT, stdout=output,
                                    stderr=subprocess.STDOUT)
        seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"flow exited with {result.returncode}, see {log}\n{tail}")
    return seconds


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        sys.exit("SIGNOFF_DIR is not set; the flow bench runs in a run folder of its own")
    work = Path(workdir).resolve()
    if work == ROOT or ROOT in work.parents and "build" not in work.relative_to(ROOT).parts:
        sys.exit(f"{work} is in the source tree")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set")
    if work == Path(flow_home).resolve() or Path(flow_home).resolve() in work.parents:
        sys.exit(f"{work} is inside FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)

    try:
        seconds = run_flow(work)
        figures = parse_run(work / "run")
    except (FlowError, OSError) as error:
        sys.exit(f"flow bench: {error}")
    figures["run_time_s"] = seconds

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
