"""A PNG of a built cell, drawn by KLayout with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

from .errors import LayoutError, exit_on_error

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawing layers only, no pins, texts or boundary
SHOWN = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD"}


def draw(gds, png, pdk_root, width=900):
    gds, lyp = Path(gds), Path(pdk_root) / LYP
    for path, what in ((gds, "layout"), (lyp, "the kit's layer properties")):
        if not path.is_file():
            raise LayoutError(f"{path}: {what} not found")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    shown = 0
    for node in view.each_layer():
        node.visible = node.name in {f"{layer}.drawing" for layer in SHOWN}
        shown += node.visible
    if not shown:
        raise LayoutError(f"{lyp}: none of {sorted(SHOWN)} found")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.2, 0.2)
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--width", type=int, default=900)
    args = ap.parse_args(argv)
    draw(args.gds, args.png, args.pdk_root, args.width)


if __name__ == "__main__":
    exit_on_error(main)
