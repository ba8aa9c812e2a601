#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN = "odila_ctrl"
VARIANT = Path("sky130hd") / DESIGN / "base"
NUM_CORES = 3
CORNERS = ("slow", "fast")
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
SECTIONS = ("setup path", "hold path", "worst slack")

# This OpenSTA checks recovery and removal by default. The variable is set all the same,
# because the worst hold is the removal check on the sequencer's reset.
STA_SCRIPT = """\
set sta_recovery_removal_checks_enabled 1
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
puts "check_setup [check_setup -verbose]"
report_parasitic_annotation
puts "== setup path"
report_checks -path_delay max -sort_by_slack -digits 3
puts "== hold path"
report_checks -path_delay min -sort_by_slack -digits 3
puts "== worst slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""


class FlowError(Exception):
    pass


# PARSING
def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r}")
    return value


def split_sections(text):
    """Lines of a session log under each '== NAME' marker, every marker exactly once."""
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise FlowError(f"section {name} printed twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowError("missing section: " + ", ".join(missing))
    return {name: "\n".join(lines) for name, lines in sections.items()}


def first_path(text):
    """Start, end, check and slack of the first path in a report_checks section."""
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)\s*\(([^)]*)\)", text, re.M)
    slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if not (start and end and slack):
        raise FlowError("no whole path in a report_checks section")
    return f"{start.group(1)} to {end.group(1)}, {end.group(2)}", parse_number(slack.group(1), "path slack")


def parse_sta(text):
    """Worst setup and hold slack in ns and the worst paths from one corner's session."""
    if not re.search(r"^check_setup 1$", text, re.M):
        raise FlowError("check_setup found unconstrained or unclocked logic")
    sections = split_sections(text)
    result = {}
    for kind, delay in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {delay} (.*)$", sections["worst slack"], re.M)
        if len(found) != 1:
            raise FlowError(f"worst {kind} slack printed {len(found)} times")
        result[kind] = parse_number(found[0].strip(), f"worst {kind} slack")

        # The paths are sorted by slack, so the first one must be the worst.
        result[f"{kind}_path"], path_slack = first_path(sections[f"{kind} path"])
        if path_slack != result[kind]:
            raise FlowError(f"worst {kind} path has {path_slack} ns against a worst slack of {result[kind]} ns")
    return result


def worst_over_corners(corners):
    """Lowest setup and hold slack over the corners."""
    if not corners:
        raise FlowError("no corner timed")
    return {kind: min(slacks[kind] for slacks in corners.values()) for kind in ("setup", "hold")}


def parse_route_violations(log_text, metrics):
    """The router's last violation count, which must agree with its metrics."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", log_text, re.M)
    if not found:
        raise FlowError("no violation count in the detailed-routing log")
    text = found[-1].strip().rstrip(".")
    if not text.isdigit():
        raise FlowError(f"violation count: cannot read {text!r}")
    count = int(text)
    if metrics.get("detailedroute__route__drc_errors") != count:
        raise FlowError(f"routing log gives {count} violations, its metrics {metrics.get('detailedroute__route__drc_errors')}")
    return count


def parse_design(metrics):
    """Cells (with taps), registers, taps and cell area in um2 of the finished design."""
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "registers": "finish__design__instance__count__class:sequential_cell",
        "taps": "finish__design__instance__count__class:tap_cell",
        "area_um2": "finish__design__instance__area__stdcell",
    }
    design = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"{key} missing from the final report")
        design[name] = value
    return design


def parse_make_variables(text, names):
    values = dict(line.split(": ", 1) for line in text.splitlines() if ": " in line)
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError("flow variables not set: " + ", ".join(missing))
    return {name: values[name].split() for name in names}


# RUNNING
def make(*arguments, log=None):
    command = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}", *arguments]
    if log is None:
        return subprocess.run(command + ["-s", "--no-print-directory"], capture_output=True, text=True, check=True).stdout
    with open(log, "w") as output:
        if subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode != 0:
            raise FlowError(f"flow failed, log in {log.relative_to(ROOT)}")


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    make("finish", log=WORK / "flow.log")
    wall = time.monotonic() - start
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
    return wall, cpu


def run_sta(corner, liberty, results):
    folder = WORK / "sta"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    log = folder / f"{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=" ".join(liberty), results=results, design=DESIGN))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{corner} timing failed, log in {log.relative_to(ROOT)}")
    try:
        return parse_sta(result.stdout)
    except FlowError as error:
        raise FlowError(f"{corner}: {error}, log in {log.relative_to(ROOT)}") from None


def measure(flow_times):
    results = WORK / "results" / VARIANT
    logs = WORK / "logs" / VARIANT

    sdc = (results / "6_final.sdc").read_text()
    if not all(line in sdc for line in DERATE):
        raise FlowError("6_final.sdc has lost the 5% derate")

    # One session per corner, because the flow's own report reads the SPEF without a corner.
    names = ["CORNERS"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = parse_make_variables(make(*(f"print-{name}" for name in names)), names)
    if tuple(variables["CORNERS"]) != CORNERS:
        raise FlowError(f"flow corners are {variables['CORNERS']}, not {list(CORNERS)}")
    corners = {corner: run_sta(corner, variables[f"{corner.upper()}_LIB_FILES"], results) for corner in CORNERS}
    worst = worst_over_corners(corners)

    violations = parse_route_violations((logs / "5_2_route.log").read_text(),
                                        json.loads((logs / "5_2_route.json").read_text()))
    design = parse_design(json.loads((logs / "6_report.json").read_text()))

    for corner, slack in corners.items():
        print(f"{corner}: setup slack {slack['setup']:.3f} ns ({slack['setup_path']})")
        print(f"{corner}: hold slack {slack['hold']:.3f} ns ({slack['hold_path']})")
    print(f"design: {design['cells']} cells ({design['registers']} registers, {design['taps']} taps), "
          f"{design['area_um2']:.1f} um2")
    if flow_times:
        print(f"flow: {flow_times[0]:.0f} s wall, {flow_times[1]:.0f} s CPU")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    print(f"route_violations = {violations}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="time the last flow's results again")
    arguments = parser.parse_args()
    try:
        flow_times = None if arguments.reuse else run_flow()
        measure(flow_times)
    except (FlowError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
