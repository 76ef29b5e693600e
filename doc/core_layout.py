#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_layout.py: floorplan picture of the drawn switch core
# ---------------------------------------------------------------------------
"""Writes doc/core_layout.png from build/layout/tumrin_core.gds with KLayout's own renderer.

The PNG file is generated: run `make layout`, then `python3 doc/core_layout.py`.
"""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/tumrin_core.gds"
PNG = ROOT / "doc/core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.is_file():
        raise SystemExit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 640, 576)


if __name__ == "__main__":
    main()
