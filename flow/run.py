#!/usr/bin/env python3
# ==============================================================================
# run.py : OpenROAD flow of the SAR logic and its figures
# ==============================================================================
"""Usage: python3 flow/run.py WORK_FOLDER

Prints violations, slack and wall time as name = number.
"""

import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("ihp-sg13g2", "sar", "base")
DECK = Path("platforms", "ihp-sg13g2", "drc", "sg13g2_minimal.lydrc")
CORNERS = ["slow", "fast"]

# The flow runs beside the analog benches
THREADS = 2


class FlowError(Exception):
    pass


# ==============================================================================
# Flow
# ==============================================================================

# The flow's own drc target runs the deck with its global density rules,
# which hold for a filled chip and not for a 115 um block. The deck is run
# here with densityRules=false instead, on one thread.

def run_flow(flow_home, work, log):
    for folder in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(work / folder, ignore_errors=True)

    flow = ["make", "-C", str(flow_home), "--no-print-directory",
            f"DESIGN_CONFIG={CONFIG}", f"SELBIAS_ROOT={ROOT}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    drc = ["klayout", "-zz", "-r", str(flow_home / DECK),
           "-rd", f"in_gds={work / 'results' / STAGE / '6_final.gds'}",
           "-rd", f"report_file={work / 'reports' / STAGE / '6_drc.lyrdb'}",
           "-rd", "densityRules=false", "-rd", "threads=1"]

    with open(log, "w") as output:
        for name, command in [("the flow", flow), ("the flow's DRC deck", drc)]:
            output.flush()
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"{name} exited {result.returncode}, see {log}")


# ==============================================================================
# Reports
# ==============================================================================

def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} cannot be read ({error})") from None


def metric(metrics, path, name):
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path} has no figure {name}")
    return value


def klayout_markers(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} cannot be read ({error})") from None
    if root.find("items") is None:
        raise FlowError(f"{path} has no item list")
    return len(root.findall("items/item"))


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    gds = results / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds} is missing")

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)

    lines = []

    # Violations
    routing = metric(route, route_path, "detailedroute__route__drc_errors")
    antenna = metric(route, route_path, "detailedroute__antenna__violating__nets")
    klayout = klayout_markers(reports / "6_drc.lyrdb")
    lines.append(f"route_drc_violations = {routing}")
    lines.append(f"antenna_violations = {antenna}")
    lines.append(f"klayout_drc_violations = {klayout}")
    lines.append(f"violations = {routing + antenna + klayout}")

    # Slack
    slacks = []
    for corner in CORNERS:
        for check in ["setup", "hold"]:
            value = metric(final, final_path, f"finish__timing__{check}__ws__corner:{corner}")
            lines.append(f"{check}_slack_{corner}_ns = {value:.4f}")
            slacks.append(value)
    for check in ["setup", "hold"]:
        slacks.append(metric(final, final_path, f"finish__timing__{check}__ws"))
    lines.append(f"worst_slack_ns = {min(slacks):.4f}")
    return lines


# ==============================================================================
# Main
# ==============================================================================

def main(arguments):
    if len(arguments) != 1:
        raise FlowError("usage: run.py WORK_FOLDER")
    work = Path(arguments[0]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    start = time.monotonic()
    run_flow(flow_home, work, work / "flow.log")
    wall = time.monotonic() - start

    lines = figures(work)
    lines.append(f"flow_wall_s = {wall:.0f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.stderr.write(f"run.py: {error}\n")
        sys.exit(1)
