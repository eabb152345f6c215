#!/usr/bin/env python3
"""Sense layout plot"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=ROOT / "build/layout/sense.gds", type=Path)
    parser.add_argument("--cell", default="sense")
    parser.add_argument("--out", default=ROOT / "doc/sense_layout.png", type=Path)
    parser.add_argument("--size", default=1400, type=int, help="pixels along the longer side")
    args = parser.parse_args()

    # Load the layout with the PDK's layer colours
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if layers.exists():
        view.load_layer_props(str(layers))
    print(f"plot_layout: read {args.gds}")

    # Show the whole hierarchy of the top cell
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the image's aspect equal to the cell's
    box = layout.cell(args.cell).dbbox()
    scale = args.size / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), width, height)
    print(f"plot_layout: wrote {args.out} ({width} x {height} px, {args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
