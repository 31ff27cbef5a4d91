"""Figures of one bench run: python3 -m sahel.post BENCH [options]."""

import importlib
import os
import sys


def main(argv):
    if not argv:
        print("usage: python3 -m sahel.post BENCH [options]", file=sys.stderr)
        return 2
    bench, options = argv[0], argv[1:]
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    module = importlib.import_module(f"sahel.benches.{bench}")
    figures = module.figures(run_dir, options)
    pairs = figures.items() if isinstance(figures, dict) else figures
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
