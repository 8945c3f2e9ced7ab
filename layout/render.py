#!/usr/bin/env python3
"""Pictures of the drawn leaves, build/gds/{cell}.gds to doc/layout_{cell}.png (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def render(cell, width=800, height=600):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    output = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(output), width, height)
    print(f"wrote {output.relative_to(ROOT)}")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        render(name)
