"""Draws doc/plots/{block}_layout.png of sirta_drive or sirta_opamp from its layout script."""

import importlib
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# shown layers and image size; every op-amp net carries a label, too many to read at its scale
BLOCKS = {
    "drive": ({kit.NWELL, kit.DIFF, kit.TAP, kit.POLY, kit.LI, kit.MET1, kit.MET2, kit.MET3,
               kit.LABEL[kit.MET1], kit.LABEL[kit.MET3]}, (900, 840)),
    "opamp": ({kit.NWELL, kit.DIFF, kit.TAP, kit.POLY, kit.POLY_RES, kit.MET1, kit.MET2, kit.MET3,
               kit.CAPM}, (470, 920)),
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
        sys.exit(f"usage: {sys.argv[0]} {'|'.join(BLOCKS)}")
    block = sys.argv[1]
    shown, (width, height) = BLOCKS[block]

    layout = kit.new_layout()
    top = importlib.import_module(block).draw(layout)
    gds = ROOT / "build" / "plots" / f"{top.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    # cuts, implants and markers hide the devices at this scale
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    target = ROOT / "doc" / "plots" / f"{block}_layout.png"
    view.save_image(str(target), width, height)
    print(target, f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
