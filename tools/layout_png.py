#!/usr/bin/env python3
"""Render a GDS top cell to a small PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layers = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the cell's aspect ratio at a fixed width
    box = view.box()
    height = max(200, round(WIDTH * box.height() / box.width()))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
