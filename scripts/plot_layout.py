#!/usr/bin/env python3
"""Draw doc/CELL_layout.png from build/layout/CELL.gds in the kit's KLayout colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LONG_SIDE = 900

# implants and markers that cover whole blocks and hide the devices under their hatch
HIDDEN = {(75, 20), (93, 44), (94, 20), (95, 20), (79, 20), (81, 4)}


def layer_properties() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise RuntimeError(f"no KLayout layer properties in {path}")
    return path


def draw(gds: Path, image: Path) -> None:
    if not gds.is_file():
        raise RuntimeError(f"{gds} does not exist; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.set_config("grid-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.width() <= 0 or box.height() <= 0:
        raise RuntimeError(f"{gds} holds an empty top cell")
    scale = LONG_SIDE / max(box.width(), box.height())
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), round(box.width() * scale), round(box.height() * scale))


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="top cell, such as ostrimref_ladder")
    cell = parser.parse_args().cell
    try:
        draw(ROOT / "build" / "layout" / f"{cell}.gds", ROOT / "doc" / f"{cell}_layout.png")
    except RuntimeError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
