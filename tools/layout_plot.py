#!/usr/bin/env python3
"""Picture of a drawn cell for the datasheet: build/gds/CELL.gds to doc/plots/CELL_layout.png."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")


def draw(cell, width=800, height=560):
    gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds} is missing; run make layout first")
    if not os.path.isfile(LAYERS):
        raise FileNotFoundError(f"{LAYERS} is missing")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    target = os.path.join(ROOT, "doc", "plots", f"{cell}_layout.png")
    view.save_image(target, width, height)
    return target


if __name__ == "__main__":
    try:
        for name in sys.argv[1:] or ["dline_stage"]:
            print(draw(name))
    except (FileNotFoundError, RuntimeError) as error:
        sys.exit(f"layout plot: {error}")
