#!/usr/bin/env python3
"""Draw doc/ostrimref_core_layout.png from build/layout/ostrimref_core.gds (run with $PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/ostrimref_core.gds"
IMAGE = ROOT / "doc/ostrimref_core_layout.png"
SIZE_PX = (450, 900)

# implants and markers that cover whole blocks and hide the devices under their hatch
HIDDEN = {(75, 20), (93, 44), (94, 20), (95, 20), (79, 20), (81, 4)}


def layer_properties() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not root or not path.is_file():
        raise RuntimeError(f"no KLayout layer properties under PDK_ROOT={root!r}")
    return path


def draw(gds: Path, image: Path) -> None:
    try:
        import klayout.lay as lay
    except ImportError:
        raise RuntimeError("this Python has no klayout module; run it with $PYTHON_EXE") from None
    if not gds.is_file():
        raise RuntimeError(f"{gds.relative_to(ROOT)} does not exist; run make layout first")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.zoom_fit()
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), *SIZE_PX)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--image", type=Path, default=IMAGE)
    args = parser.parse_args()
    try:
        draw(args.gds.resolve(), args.image.resolve())
    except RuntimeError as error:
        print(f"plot_core_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
