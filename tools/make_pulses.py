#!/usr/bin/env python3
"""Write benches/crrc2_pulse.inc, the PWL pulse source of the benches."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from sahel.pulses import pwl_subckt  # noqa: E402


def main():
    target = pathlib.Path(__file__).resolve().parents[1] / "benches" / "crrc2_pulse.inc"
    target.write_text(pwl_subckt())
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
