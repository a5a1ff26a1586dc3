#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py -- layout picture and size of a drawn block
# ------------------------------------------------------------------------------
# Generator: run with $PYTHON_EXE, whose klayout module renders the picture.
# Reads build/gds/ring.gds and writes doc/plots/ring_layout.png by default (the
# controller's picture comes from the flow's 6_final.gds), and prints the top
# cell's width, height and area in um.
# usage: plot_layout.py [LAYOUT.gds [OUTPUT.png]]
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
DEFAULT_LAYOUT = "build/gds/ring.gds"
DEFAULT_OUTPUT = "doc/plots/ring_layout.png"


def layer_properties():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
    path = os.path.join(kit, "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        sys.exit(f"plot_layout: no layer properties at {path}")
    return path


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        sys.exit(f"plot_layout: {path} has {len(tops)} top cells ({names}), one expected")
    return tops[0]


def main():
    if len(sys.argv) > 3:
        sys.exit("usage: plot_layout.py [LAYOUT.gds [OUTPUT.png]]")
    source = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_LAYOUT
    output = sys.argv[2] if len(sys.argv) > 2 else DEFAULT_OUTPUT
    if not os.path.isfile(source):
        sys.exit(f"plot_layout: no layout at {source}")

    # size of the top cell
    layout = db.Layout()
    layout.read(source)
    top = top_cell(layout, source)
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"plot_layout: top cell {top.name} in {source} is empty")

    # picture, whole hierarchy, on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, False)
    view.active_cellview_index = index
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    view.save_image_with_options(output, WIDTH_PX, height_px, 0, 1, 0,
                                 box.enlarged(0.02 * box.width(), 0.02 * box.height()), False)
    if not os.path.isfile(output) or os.path.getsize(output) == 0:
        sys.exit(f"plot_layout: {output} was not written")

    print(f"top cell   = {top.name}")
    print(f"width_um   = {box.width():.3f}")
    print(f"height_um  = {box.height():.3f}")
    print(f"area_um2   = {box.width() * box.height():.1f}")
    print(f"picture    = {output} ({WIDTH_PX} x {height_px} px)")


if __name__ == "__main__":
    main()
