# ------------------------------------------------------------------------------
# flow.py    Routed register figures from the ORFS flow
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from karto.measure import MeasurementError

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "flow" / "run_flow.sh"
TOOLS   = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
KINDS   = ("setup", "hold")

SECTION   = re.compile(r"^== (\w+) (setup|hold)\s*$")
SLACK     = re.compile(r"\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)\s*$")
ROUTE_END = re.compile(r"Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(RuntimeError):
    """The flow could not run to its end."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def slacks(text):
    """Worst slack in ns for each (corner, kind) section of slack.tcl's log."""
    found = {}
    section = None
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            section = (header.group(1), header.group(2))
            found.setdefault(section, [])
            continue
        value = SLACK.search(line)
        if value and section:
            found[section].append(float(value.group(1)))

    worst = {}
    for corner in CORNERS:
        for kind in KINDS:
            values = found.get((corner, kind))
            if not values:
                raise MeasurementError(f"no {kind} slack at the {corner} corner")
            worst[corner, kind] = min(values)
    return worst


def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = ROUTE_END.findall(text)
    if not counts:
        raise MeasurementError("the route log gives no violation count")
    return int(counts[-1])


def drc_entries(text):
    """Violations listed in the router's DRC report, which is empty when clean."""
    return sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))


def figures(slack_log, route_log, drc_report):
    worst = slacks(slack_log)
    return {
        "setup_slack_ns": min(worst[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(worst[corner, "hold"] for corner in CORNERS),
        "drc_errors": max(route_violations(route_log), drc_entries(drc_report)),
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def check_tools():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {' '.join(missing)}")


def run(work):
    check_tools()
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"flow failed with exit code {done.returncode}, see {work / 'flow.log'}")

    logs    = next(work.glob("logs/ihp-sg13g2/karto_ctrl/*"), None)
    reports = next(work.glob("reports/ihp-sg13g2/karto_ctrl/*"), None)
    if logs is None or reports is None:
        raise FlowError(f"no logs or reports under {work}")
    paths = (work / "slack.log", logs / "5_2_route.log", reports / "5_route_drc.rpt")
    for path in paths:
        if not path.is_file():
            raise FlowError(f"missing report: {path}")
    return figures(*(path.read_text() for path in paths))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "orfs" if folder else ROOT / "build" / "flow"
    try:
        found = run(work)
    except (FlowError, MeasurementError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
