"""Writes doc/layout_CELL.png for each drawn cell in build/layout (or the cells named)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers worth seeing, bottom up; fill, marker and implant layers stay hidden
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0)}


def plot(gds, png, pixels=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        node.dither_pattern = 5 if node.source_layer in (8, 10, 30) else node.dither_pattern
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    scale = pixels / max(box.width(), box.height())
    view.save_image(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20)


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
