"""Generates doc/layout_CELL.png from build/layout/CELL.gds for every drawn cell, or the cells named."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# IHP SG13G2 GDS layers, drawn bottom up: name, layer, colour, dither pattern
LAYERS = [
    ("NWell", 31, 0xc8c8c8, 1),
    ("Activ", 1, 0x2ca02c, 2),
    ("GatPoly", 5, 0xd62728, 2),
    ("Cont", 6, 0x000000, 0),
    ("Metal1", 8, 0x1f77b4, 3),
    ("Via1", 19, 0x000000, 0),
    ("Metal2", 10, 0x9467bd, 5),
    ("Via2", 29, 0x000000, 0),
    ("Metal3", 30, 0xff7f0e, 9),
]


def plot(gds, png, pixels=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, colour, dither in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/0@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(0.2, 0.2))
    scale = pixels / max(box.width(), box.height())
    view.save_image(png, int(box.width() * scale), int(box.height() * scale))


def main(cells):
    layout_dir = os.path.join(ROOT, "build", "layout")
    if not cells:
        cells = sorted(f[:-4] for f in os.listdir(layout_dir) if f.endswith(".gds"))
    for cell in cells:
        png = os.path.join(ROOT, "doc", f"layout_{cell}.png")
        plot(os.path.join(layout_dir, f"{cell}.gds"), png)
        print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
