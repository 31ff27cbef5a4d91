#!/usr/bin/env python3
"""Print the CPU time of the ngspice process that runs this script."""

import os
import sys


def ngspice_ancestor():
    """Nearest ancestor process named ngspice, and its CPU seconds."""
    pid = os.getppid()
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        with open(f"/proc/{pid}/comm") as handle:
            name = handle.read().strip()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise RuntimeError("no ngspice process above this one")


if __name__ == "__main__":
    print(f"ngspice CPU time: {ngspice_ancestor():.1f} s")
    sys.exit(0)
