"""The logic through the stock OpenROAD flow: routing violations, worst slack and power."""

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
STAGES = "sky130hd/sahel_logic/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise ValueError(f"the route log gives no {what}")
    return int(counts[-1])


def route_violations(text):
    """Routing DRC violations left after the last iteration of the detailed router."""
    return last_count(text, r"DRT-0199\]\s+Number of violations = (\d+)", "DRC count")


def antenna_violations(text):
    """Nets that break the antenna rule at the last check."""
    return last_count(text, r"ANT-0002\] Found (\d+) net violations", "antenna count")


def worst_slack(text):
    """Worst setup and hold slack in ns over the corners of the slack report."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) (setup|hold) ({NUMBER})", line.strip())
        if not match or match[1] not in CORNERS or (match[1], match[2]) in found:
            raise ValueError(f"slack report line not understood: {line.strip()!r}")
        found[match[1], match[2]] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in found]
    if missing:
        raise ValueError(f"the slack report lacks {', '.join(missing)}")
    if any(not math.isfinite(value) or abs(value) > 1e6 for value in found.values()):
        raise ValueError("a corner has no timed path")
    return (min(found[corner, "setup"] for corner in CORNERS),
            min(found[corner, "hold"] for corner in CORNERS))


def power_uw(text):
    """Largest total power over the corners, in uW, from the final report's power tables."""
    heading = re.search(r"(?m)^\w+ report_power$", text)
    if not heading:
        raise ValueError("the final report has no power section")
    section = text[heading.end():]
    totals, corner = {}, None
    for line in section.splitlines():
        if line.startswith("Corner:"):
            corner = line.split()[1]
        elif line.startswith("Total") and corner:
            words = line.split()
            if len(words) < 5 or corner in totals:
                raise ValueError(f"power total not understood: {line.strip()!r}")
            totals[corner] = float(words[4])
            corner = None
    missing = [corner for corner in CORNERS if corner not in totals]
    if missing:
        raise ValueError(f"the power report lacks {', '.join(missing)}")
    if any(value <= 0 for value in totals.values()):
        raise ValueError("a corner draws no power")
    return 1e6 * max(totals[corner] for corner in CORNERS)


def run_flow(run_dir):
    """Run the flow in the run folder and return its wall and CPU seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")

    # Clear what an earlier run left
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / folder, ignore_errors=True)

    # One thread, with every file written here
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={run_dir}", "NUM_CORES=1", "finish"]
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    with open(run_dir / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - start
    if done.returncode:
        raise RuntimeError(f"the flow exited with {done.returncode}, see {run_dir / 'flow.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def read_reports(run_dir):
    route = (run_dir / "logs" / STAGES / "5_2_route.log").read_text()
    setup, hold = worst_slack((run_dir / "reports" / STAGES / "6_corner_slack.rpt").read_text())
    return {
        "violations": route_violations(route) + antenna_violations(route),
        "drc_violations": route_violations(route),
        "antenna_violations": antenna_violations(route),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_uw": power_uw((run_dir / "reports" / STAGES / "6_finish.rpt").read_text()),
    }


def figures(run_dir, options):
    run_dir = pathlib.Path(run_dir).resolve()
    print("running the OpenROAD flow on sahel_logic", flush=True)
    wall, cpu = run_flow(run_dir)
    print(f"flow finished in {wall / 60:.1f} min, {cpu / 60:.1f} CPU min", flush=True)
    print(f"command CPU time: {cpu:.1f} s", flush=True)
    found = read_reports(run_dir)
    found.update(wall_min=wall / 60, cpu_min=cpu / 60)
    return found
