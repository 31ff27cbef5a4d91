#!/usr/bin/env python3
"""Least, typical and greatest value of every printed figure of a signoff run, for the datasheet.

Usage: tools/datasheet_figures.py [build/signoff/sahel_peak/spec] [BENCH ...]

Reads the 'name = number' lines that each run printed (run.log of a deck,
post.log of its script, command.log of a command bench). Typical is the
value at tt with no mismatch sample and no extra parameter.
"""

import collections
import pathlib
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")


def split_run(name):
    """Corner and the rest of a run folder's name, such as ('tt', 'amp_0.3')."""
    for corner in CORNERS:
        if name == corner or name.startswith(corner + "_"):
            return corner, name[len(corner) + 1:]
    raise ValueError(f"run folder {name!r} names no known corner")


def printed(folder):
    """Figures printed by one run, from every log that it left."""
    found = {}
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise ValueError(f"{folder} holds no log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                found[match[1]] = float(match[2])
    return found


def collect(spec, benches=None):
    """{(bench, figure): [(corner, rest, value)]} over every run under spec."""
    table = collections.defaultdict(list)
    for bench_dir in sorted(path for path in pathlib.Path(spec).iterdir() if path.is_dir()):
        if benches and bench_dir.name not in benches:
            continue
        for run_dir in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
            corner, rest = split_run(run_dir.name)
            for name, value in printed(run_dir).items():
                table[bench_dir.name, name].append((corner, rest, value))
    if not table:
        raise ValueError(f"no figures under {spec}")
    return table


def summary(entries):
    values = [value for _, _, value in entries]
    typical = [value for corner, rest, value in entries if corner == "tt" and not rest]
    return min(values), (typical[0] if len(typical) == 1 else None), max(values), len(values)


def main(argv):
    spec = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path("build/signoff/sahel_peak/spec")
    table = collect(spec, set(argv[2:]) or None)
    print("| Bench | Figure | Least | Typical | Greatest | Runs |")
    print("|---|---|---|---|---|---|")
    for (bench, name), entries in sorted(table.items()):
        least, typical, greatest, runs = summary(entries)
        shown = "" if typical is None else f"{typical:.4g}"
        print(f"| {bench} | {name} | {least:.4g} | {shown} | {greatest:.4g} | {runs} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
