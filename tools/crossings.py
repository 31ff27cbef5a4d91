#!/usr/bin/env python3
"""Crossings run of the shortest benches"""

import argparse
import datetime
import json
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/sahel_peak_crossings.toml"
RUNS = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

# benches and options of each signoff sim call
# A deck that signoff cannot read stops the whole call, so the calibration
# bench, the one with the most parts, gets a call of its own.
# The peak bench is held at 200 ns peaking, so the 50 ns stretch row shares
# its runs and is left out of the document.
GROUPS = {
    "blocks": (["read_pm", "write_pm", "startup", "iref_step", "early_read"], []),
    "peak": (["peak"], ["--at", "amp=0.3,0.7", "--at", "tpk=2e-7", "--samples", "0"]),
    "cal": (["cal"], ["--samples", "0"]),
}
LEFT_OUT = {"peak_error_50ns"}

FIGURES = re.compile(r"\w+=\S+(, \w+=\S+)*")
RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<where>[^:]+): (?P<text>.*)")
ROW_LINE = re.compile(r"row (?P<row>[\w.+-]+), (?P<status>[^:]+): (?P<text>.*)")
ROW_VALUE = re.compile(r"(?P<value>\S+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\) at (?P<where>[^;]+)")


def crossings():
    """[(name, process, vdd, temp, passives)] of the configuration's own corners."""
    with open(ROOT / CONFIG, "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    return [(corner["name"], corner["process"], corner["vdd"], corner["temp"], corner.get("res", "nominal"))
            for corner in corners]


def parse_log(text):
    """Figures and row verdicts of one signoff sim log; a log with no closing line fails."""
    lines = text.splitlines()
    if not any(line.startswith("Not a sign-off.") for line in lines):
        tail = " / ".join(lines[-3:]) or "no output"
        raise ValueError(f"signoff sim did not finish: {tail}")
    runs, rows = {}, {}
    for line in lines:
        if match := ROW_LINE.fullmatch(line):
            rows[match["row"]] = (match["status"], match["text"])
        elif match := RUN_LINE.fullmatch(line):
            text = match["text"]
            if FIGURES.fullmatch(text) and " more" not in text:
                runs[(match["bench"], match["where"])] = dict(pair.split("=", 1) for pair in text.split(", "))
            else:
                runs[(match["bench"], match["where"])] = text
    return runs, rows


def row_cell(status, text):
    """Table cell for a row verdict: worst value, marked plainly unless met."""
    match = ROW_VALUE.match(text)
    if not match:
        return f"**{status}**: {text}", ""
    where = match["where"].split(" ", 1)
    cell = f"{match['value']} ({where[1]})" if len(where) > 1 else match["value"]
    if status.startswith("met") or status.startswith("measured"):
        return cell, match["limit"]
    return f"**{status.split()[0]}** {cell}", match["limit"]


def run_group(corner, group):
    benches, options = GROUPS[group]
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, *options,
               "-j", "2", "--out", str(folder / group)]
    with open(folder / f"{group}.log", "w") as log:
        code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return code


def run_all(names):
    shutil.rmtree(RUNS, ignore_errors=True)
    start = time.time()
    for corner in names:
        for group in GROUPS:
            print(f"crossing {corner}: {group} ({', '.join(GROUPS[group][0])})", flush=True)
            code = run_group(corner, group)
            print(f"crossing {corner}: {group} exit {code}", flush=True)

    # record the cost and the source of the run
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    record = {"cpu_min": (usage.ru_utime + usage.ru_stime) / 60, "wall_min": (time.time() - start) / 60,
              "commit": commit, "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}
    (RUNS / "run.json").write_text(json.dumps(record, indent=1) + "\n")


def collect(names):
    """{corner: {group: (runs, rows) or error text}}"""
    found = {}
    for corner in names:
        for group in GROUPS:
            log = RUNS / corner / f"{group}.log"
            try:
                found.setdefault(corner, {})[group] = parse_log(log.read_text())
            except (OSError, ValueError) as error:
                found.setdefault(corner, {})[group] = str(error).replace(f"{ROOT}/", "")
    return found


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(out)


def render(corners, found, record):
    """The page's text, and [(crashed, text)] of every failure."""
    names = [corner[0] for corner in corners]
    problems = []
    text = ["# Crossings of the specification's ranges", ""]
    text.append(
        "The CI corners pair slow process with cold and a low supply, and fast process with hot and a high supply. "
        "The crossings below pair them the other way, and set the kit's resistor and capacitor corners against the "
        "transistors. Each block's shortest bench is run once at each crossing, with no mismatch, on the extracted "
        "layout of pd_core and the schematics of the other blocks (transistors with junction areas and estimated "
        "wire loads). signoff's verdicts read \"on the schematic\" because the other blocks are not drawn. The "
        "crossings are not part of CI.")
    text.append("")
    text.append(
        f"You rebuild this page with `make crossings`, which runs `{CONFIG}` through `signoff sim` with two "
        "simulations at a time and leaves each call's log in `build/crossings/CROSSING/`. The figures below come from "
        f"the run of commit {record.get('commit', 'unknown')} on {record.get('date', 'an unknown date')}, which took "
        f"{record.get('cpu_min', float('nan')):.0f} CPU minutes and {record.get('wall_min', float('nan')):.0f} minutes "
        "of wall time. The peak bench runs at 0.3 and 0.7 V with 200 ns peaking, so the 50 ns stretch row is not run. "
        "The startup bench holds the bias generator with the reference and the ramp mirror as its loads. The cal "
        "bench runs with no mismatch and so has no row of its own.")

    # list the crossings
    text += ["", "## Crossings", ""]
    text.append(table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "res and cap"],
                      [[name, process, f"{vdd:g}", f"{temp:g}", passives] for name, process, vdd, temp, passives in corners]))

    # tabulate the rows, one column a crossing
    verdicts, limits = {}, {}
    for corner in names:
        for group, result in found[corner].items():
            if isinstance(result, str):
                problems.append((True, f"At {corner}, the {group} call failed: {result}"))
                continue
            for bench in GROUPS[group][0]:
                if not any(name == bench for name, _ in result[0]):
                    problems.append((True, f"At {corner}, signoff printed no figure line of {bench}"))
            for row, (status, value) in result[1].items():
                if row in LEFT_OUT:
                    continue
                verdicts.setdefault(row, {})[corner], limit = row_cell(status, value)
                if limit:
                    limits[row] = limit
                if not (status.startswith("met") or status.startswith("measured")):
                    problems.append((False, f"At {corner}, row {row} is {status}: {value}"))
    text += ["", "## Rows", "",
             "Each cell is the worst value that signoff printed for the row at that crossing, with the condition "
             "where it is not the crossing alone. A row that is not met is marked in bold.", ""]
    text.append(table(["Row", "Limit", *names],
                      [[row, limits.get(row, ""), *(verdicts[row].get(corner, "**missing**") for corner in names)]
                       for row in verdicts]))

    # tabulate the figures, one table a bench and condition
    text += ["", "## Figures", "",
             "Every figure that a bench printed, in the unit of its name. A run that failed, printed no value or is "
             "missing from the log is marked in bold.", ""]

    def call_failed(corner, bench):
        return any(isinstance(found[corner].get(group), str) for group, (members, _) in GROUPS.items() if bench in members)

    benches = {}
    for corner in names:
        for result in found[corner].values():
            if isinstance(result, str):
                continue
            for (bench, where), figures in result[0].items():
                condition = where.split(" ", 1)[1] if " " in where else ""
                benches.setdefault((bench, condition), {})[corner] = figures
    for members, _ in GROUPS.values():
        for bench in members:
            if not any(name == bench for name, _ in benches):
                benches[(bench, "")] = {}
    for (bench, condition), by_corner in benches.items():
        text += ["", f"### {bench}" + f" ({condition})" * bool(condition), ""]
        figures = list(dict.fromkeys(name for runs in by_corner.values() if isinstance(runs, dict) for name in runs))
        lines = []
        failed = {corner: runs for corner, runs in by_corner.items() if isinstance(runs, str)}
        for corner, why in failed.items():
            problems.append((True, f"At {corner}, the {bench} run{' at ' + condition if condition else ''} failed: {why}"))
        for figure in figures:
            line = [figure]
            for corner in names:
                runs = by_corner.get(corner)
                if runs is None:
                    line.append("**failed**" if call_failed(corner, bench) else "**missing**")
                elif isinstance(runs, str):
                    line.append("**failed**")
                elif runs.get(figure, "none") == "none":
                    line.append("**no value**")
                    problems.append((True, f"At {corner}, {bench} printed no value of {figure}"))
                else:
                    line.append(runs[figure])
            lines.append(line)
        if not figures:
            lines.append(["(none)", *("**failed**" if corner in failed or call_failed(corner, bench) else "**missing**"
                                      for corner in names)])
        text.append(table(["Figure", *names], lines))

    # list every failure
    text += ["", "## Failures", ""]
    text += [f"- {problem}" for _, problem in problems] or ["Nothing failed."]
    return "\n".join(text) + "\n", problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", action="store_true", help="write the page from the logs of the last run")
    args = parser.parse_args()
    corners = crossings()
    names = [corner[0] for corner in corners]

    # run the benches unless the last run is only collected
    if not args.collect:
        run_all(names)
    try:
        record = json.loads((RUNS / "run.json").read_text())
    except OSError:
        record = {}

    # write the page
    text, problems = render(corners, collect(names), record)
    DOC.write_text(text)
    print(f"wrote {DOC.relative_to(ROOT)}: {len(problems)} failures")
    for crashed, problem in problems:
        print(("crashed: " if crashed else "missed: ") + problem)

    # fail when a run could not give its figures
    return 1 if any(crashed for crashed, _ in problems) else 0


if __name__ == "__main__":
    sys.exit(main())
