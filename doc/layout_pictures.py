"""Pictures of the drawn blocks for the README, from the GDS that the layout scripts write."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
BLOCKS = ("baotrip_stage", "baotrip_bias", "baotrip_comparator", "baotrip_divider", "baotrip_output")
WIDTH = 640


def picture(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        sys.exit(f"error: {gds} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    bounds = view.active_cellview().cell.dbbox()
    height = max(int(WIDTH * bounds.height() / bounds.width()), 1)
    path = ROOT / "doc" / f"{name}_layout.png"
    view.save_image(str(path), WIDTH, height)
    print(f"{name}: {bounds.width():.1f} x {bounds.height():.1f} um -> {path}")


if __name__ == "__main__":
    for block in sys.argv[1:] or BLOCKS:
        picture(block)
