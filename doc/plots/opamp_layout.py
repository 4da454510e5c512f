"""Draws doc/plots/opamp_layout.png from the layout script's sirta_opamp (make gds first, or it is drawn here)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import opamp  # noqa: E402
import kit  # noqa: E402

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# every net carries a label, too many to read at this scale
SHOWN = {kit.NWELL, kit.DIFF, kit.TAP, kit.POLY, kit.POLY_RES, kit.MET1, kit.MET2, kit.MET3, kit.CAPM}


def main():
    layout = kit.new_layout()
    top = opamp.draw(layout)
    gds = ROOT / "build" / "plots" / "sirta_opamp.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    # cuts, implants and markers hide the devices at this scale
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    target = ROOT / "doc" / "plots" / "opamp_layout.png"
    view.save_image(str(target), 470, 920)
    print(target, f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
