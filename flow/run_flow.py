#!/usr/bin/env python3
"""Lobira controller through the stock ORFS flow on ihp-sg13g2, then timed at the slow and fast corners."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "lobira_controller"
PLATFORM = "ihp-sg13g2"
STEP_TIMEOUT_S = 900

# Liberty and extraction scale of each corner. The kit's slow view (1.08 V, 125 C) and fast view
# (1.32 V, -40 C) lie outside the macro's 1.14 to 1.26 V and -40 to 105 C, so both are on the safe side.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.15),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.85),
}


class FlowError(Exception):
    pass


# report parsing

DRC_RECORD = [
    re.compile(r"^violation type: \S"),
    re.compile(r"^srcs:"),
    re.compile(r"^bbox = \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) - \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) on Layer \S+$"),
]


def route_drc_count(text):
    """Violations listed in the detailed router's DRC report, which is empty when routing is clean."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % len(DRC_RECORD):
        raise FlowError(f"DRC report has {len(lines)} lines, not whole records")
    for number, line in enumerate(lines):
        if not DRC_RECORD[number % len(DRC_RECORD)].match(line):
            raise FlowError(f"DRC report line not understood: {line!r}")
    return len(lines) // len(DRC_RECORD)


class MetricPairs(list):
    pass


def last_metrics(text, keys):
    """The last value of each key in a flow metrics file, which may repeat keys."""
    try:
        pairs = json.loads(text, object_pairs_hook=MetricPairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics file is not JSON: {error}") from None
    if not isinstance(pairs, MetricPairs):
        raise FlowError("metrics file is not an object")
    values = {}
    for key, value in pairs:
        if key in keys:
            values[key] = value
    for key in keys:
        if key not in values:
            raise FlowError(f"metrics file has no {key}")
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"metrics file gives {key} = {value!r}, not a count")
    return values


def route_violations(drc_report, metrics, antenna_report):
    """Routing DRC and antenna violations of the routed block from the route step's reports."""
    listed = route_drc_count(drc_report)
    values = last_metrics(metrics, ["detailedroute__route__drc_errors",
                                    "detailedroute__antenna__violating__nets"])
    if listed != values["detailedroute__route__drc_errors"]:
        raise FlowError(f"DRC report lists {listed} violations, the route metrics "
                        f"{values['detailedroute__route__drc_errors']}")
    antenna = values["detailedroute__antenna__violating__nets"]
    if (antenna > 0) != bool(antenna_report.strip()):
        raise FlowError(f"antenna report and route metrics ({antenna} nets) disagree")
    return listed, antenna


SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CHECK_SETUP_LINE = re.compile(r"^Warning: There (is|are) \d+ ")


def corner_figures(log):
    """Worst setup and hold slack (ns), die and core area (um2) and cell count from one timing log."""
    slack = {}
    figures = {}
    for line in log.splitlines():
        line = line.rstrip()
        if CHECK_SETUP_LINE.match(line):
            raise FlowError(f"constraints incomplete: {line}")
        if line.startswith("[ERROR"):
            raise FlowError(f"timing run: {line}")
        match = SLACK_LINE.match(line)
        if match:
            kind, value = match.groups()
            if kind in slack:
                raise FlowError(f"worst {kind} slack given twice")
            try:
                slack[kind] = float(value)
            except ValueError:
                raise FlowError(f"worst {kind} slack not a number: {value!r}") from None
            if not math.isfinite(slack[kind]):
                raise FlowError(f"worst {kind} slack is {value}, so nothing was timed")
            continue
        match = re.match(r"^(die|core) area ([0-9.]+) um2$", line)
        if match:
            figures[f"{match.group(1)}_area_um2"] = float(match.group(2))
            continue
        match = re.match(r"^cells (\d+) fill (\d+)$", line)
        if match:
            figures["cells"] = int(match.group(1))
            figures["fill_cells"] = int(match.group(2))
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"timing log has no worst {kind} slack")
    for name in ("die_area_um2", "core_area_um2", "cells"):
        if name not in figures:
            raise FlowError(f"timing log has no {name}")
    if "timing done" not in log:
        raise FlowError("timing run stopped early")
    figures["setup_slack_ns"] = slack["max"]
    figures["hold_slack_ns"] = slack["min"]
    return figures


def worst_slack(figures):
    """The lower of a corner's setup and hold slack."""
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


# running

def run(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=STEP_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {STEP_TIMEOUT_S} s, see {log_path}") from None
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log_path).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log_path}\n{tail}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="build folder for the flow and the timing runs")
    out = parser.parse_args().out.resolve()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Stale reports of an earlier run must never be read, so every run starts from an empty work area.
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(out / folder, ignore_errors=True)

    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", str(Path(flow_home) / "Makefile"),
         f"DESIGN_CONFIG={FLOW_DIR / (DESIGN + '.mk')}", f"WORK_HOME={out}"],
        out / "make.log", out, env)

    results = out / "results" / PLATFORM / DESIGN / "base"
    reports = out / "reports" / PLATFORM / DESIGN / "base"
    logs = out / "logs" / PLATFORM / DESIGN / "base"

    # violations
    drc, antenna = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"),
                                    read(reports / "drt_antennas.log"))

    # corners
    platform_dir = Path(flow_home) / "platforms" / PLATFORM
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"{odb} is missing")
    corners = {}
    for corner, (liberty, scale) in CORNERS.items():
        corner_env = dict(env, LOBIRA_ODB=str(odb), LOBIRA_LIB=str(platform_dir / "lib" / liberty),
                          LOBIRA_SDC=str(FLOW_DIR / (DESIGN + ".sdc")),
                          LOBIRA_RCX=str(platform_dir / "rcx_patterns.rules"),
                          LOBIRA_RC_SCALE=str(scale), LOBIRA_SPEF=str(out / f"{corner}.spef"))
        log_path = out / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(FLOW_DIR / "corner_timing.tcl")], log_path, out, corner_env)
        corners[corner] = corner_figures(read(log_path))

    slow, fast = corners["slow"], corners["fast"]
    if (slow["cells"], slow["die_area_um2"]) != (fast["cells"], fast["die_area_um2"]):
        raise FlowError("the two timing runs read different layouts")

    # figures
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        print(f"slack_{corner}_ns = {worst_slack(figures):.4f}")
    print(f"area_um2 = {slow['die_area_um2']:.1f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.1f}")
    print(f"cells = {slow['cells']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
