#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layouts.py: pictures of the drawn core and of the whole IP
# ---------------------------------------------------------------------------
"""Writes doc/core_layout.png and doc/tumrin_layout.png from the GDS files under build/layout
with KLayout's own renderer.

The PNG files are generated: run `make layout`, then `python3 doc/layouts.py`.
"""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PICTURES = {
    "tumrin_core": (640, 576),
    "tumrin": (720, 588),
}


def main():
    for cell, (width, height) in PICTURES.items():
        gds = ROOT / f"build/layout/{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"{gds} is missing: run make layout first")
        view = lay.LayoutView()
        view.load_layout(str(gds))
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.zoom_fit()
        png = ROOT / "doc" / ("core_layout.png" if cell == "tumrin_core" else "tumrin_layout.png")
        view.save_image(str(png), width, height)


if __name__ == "__main__":
    main()
