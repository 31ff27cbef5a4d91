#!/usr/bin/env python3
"""Table of the CPU time of every ngspice run that a signoff run left in build/signoff."""

import collections
import pathlib
import re
import sys

PATTERN = re.compile(r"(?:ngspice|command) CPU time: ([0-9.]+) s")


def runs(root):
    """(configuration, bench, run, seconds) for every deck's run.log and command's command.log under root."""
    found = []
    logs = list(pathlib.Path(root).glob("**/run.log")) + list(pathlib.Path(root).glob("**/command.log"))
    for log in sorted(logs):
        parts = log.relative_to(root).parts
        if "spec" not in parts:
            continue
        index = parts.index("spec")
        if len(parts) < index + 4:
            continue
        match = PATTERN.findall(log.read_text(errors="replace"))
        seconds = float(match[-1]) if match else None
        found.append(("/".join(parts[:index]), parts[index + 1], parts[index + 2], seconds))
    return found


def table(found):
    groups = collections.OrderedDict()
    for config, bench, run, seconds in found:
        groups.setdefault((config, bench), []).append((run, seconds))
    lines = ["| Configuration | Bench | Runs | CPU a run | CPU in all |", "|---|---|---|---|---|"]
    total = 0.0
    missing = 0
    for (config, bench), items in groups.items():
        known = [seconds for _, seconds in items if seconds is not None]
        missing += len(items) - len(known)
        spread = f"{min(known):.0f} to {max(known):.0f} s" if known else "not recorded"
        lines.append(f"| {config} | {bench} | {len(items)} | {spread} | {sum(known) / 60:.1f} min |")
        total += sum(known)
    lines.append(f"| all | | {len(found)} | | {total / 60:.1f} min |")
    return "\n".join(lines), missing


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff")
    found = runs(root)
    if not found:
        print(f"no runs under {root}", file=sys.stderr)
        return 1
    text, missing = table(found)
    print(text)
    if missing:
        print(f"{missing} runs printed no CPU time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
