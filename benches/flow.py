#!/usr/bin/env python3
# ==============================================================================
# flow.py    Trim engine through the stock OpenROAD flow
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "sky130hd/trim_engine/base"

SECTION    = re.compile(r"^finish (report_checks -path_delay (min|max)[^\n]*)$", re.M)
PATH_SLACK = re.compile(r"^Corner: (\w+)$|^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", re.M)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
DRC_ENTRY  = re.compile(r"^\s*violation type:", re.M)


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def path_slacks(text):
    """{'max': [(corner, slack)], 'min': [...]} from 6_finish.rpt's report_checks."""
    sections = list(SECTION.finditer(text))
    found = {"max": [], "min": []}
    for index, section in enumerate(sections):
        end = sections[index + 1].start() if index + 1 < len(sections) else len(text)
        body = text[section.end():end].split("\nfinish ", 1)[0]
        corner = None
        for match in PATH_SLACK.finditer(body):
            if match.group(1):
                corner = match.group(1)
            elif corner is None:
                raise FlowError(f"a slack with no corner in {section.group(1)}")
            else:
                found[section.group(2)].append((corner, float(match.group(2))))
                corner = None
    for kind, check in (("max", "setup"), ("min", "hold")):
        if not found[kind]:
            raise FlowError(f"6_finish.rpt has no {check} path (report_checks -path_delay {kind})")
    return found


def worst(slacks):
    """(corner, slack) of the smallest slack."""
    return min(slacks, key=lambda item: item[1])


def route_violations(log_text, drc_text):
    """Violations left by detailed routing, from its log and its DRC report."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("5_2_route.log does not show detailed routing completed")
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("5_2_route.log has no violation count")
    return max(int(counts[-1]), len(DRC_ENTRY.findall(drc_text)))


def figures(work):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    slacks = path_slacks(read(reports / "6_finish.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    return violations, worst(slacks["max"]), worst(slacks["min"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    start = time.monotonic()
    finished = subprocess.run(["bash", str(SCRIPT), str(work)], capture_output=True, text=True)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "run.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode:
        print(finished.stdout[-4000:] + finished.stderr[-4000:], file=sys.stderr)
        print(f"flow: flow/run.sh exited with {finished.returncode}", file=sys.stderr)
        return 1
    try:
        violations, (setup_corner, setup), (hold_corner, hold) = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow run: wall {wall:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"worst setup path at {setup_corner}, worst hold path at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
