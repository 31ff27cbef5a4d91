#!/usr/bin/env python3
"""Draw a small picture of the core's layout for the docs: $PYTHON_EXE tools/layout_png.py."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv):
    gds = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/pd_core.gds"
    target = ROOT / "doc/img/pd_core_layout.png"
    if not gds.exists():
        print(f"no layout at {gds}: run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if not LAYERS.exists():
        print(f"no layer properties at {LAYERS}", file=sys.stderr)
        return 1
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), 1200, 360)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
