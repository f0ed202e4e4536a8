#!/usr/bin/env python3
"""Renders each drawn cell's GDS to a small PNG under doc/layout, with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 800

# layers that only cover or mark, hidden so the devices and wiring show
HIDDEN = {(81, 4), (236, 0), (235, 4), (64, 44), (93, 44), (94, 20), (95, 20), (122, 16), (81, 23)}


def render(gds: Path, png: Path) -> None:
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no top cell")
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: empty layout")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    if not LAYER_PROPERTIES.is_file():
        raise SystemExit(f"missing layer properties {LAYER_PROPERTIES}")
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        iterator.next()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


def main(cells: list[str]) -> None:
    if not cells:
        raise SystemExit("usage: layout_png.py CELL ...")
    out = ROOT / "doc" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"missing {gds}: run make layout first")
        render(gds, out / f"{cell}.png")


if __name__ == "__main__":
    main(sys.argv[1:])
