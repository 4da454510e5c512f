"""Draws doc/plots/bridge_layout.png from build/gds/sirta_bridge.gds (make gds first)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/gds/sirta_bridge.gds"
PNG = ROOT / "doc/plots/bridge_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# via and contact arrays would only grey the picture at this scale
HIDDEN = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (94, 20), (95, 20)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run make gds")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        info = db.LayerInfo.from_string(properties.source.split("@")[0]) if properties.source else None
        if info and (info.layer, info.datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(str(PNG), 900, 720)
    print(f"wrote {PNG}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
