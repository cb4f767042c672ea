#!/usr/bin/env python3
# Row layout pictures

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
MARGIN = 0.5


def save(view, box, path, width):
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(path, width, height)
    print(f"wrote {path} ({width} x {height})")


def main():
    parser = argparse.ArgumentParser(description="draw PNGs of the whole row and of its first group")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "row.gds"))
    parser.add_argument("--row", default=os.path.join(ROOT, "doc", "row-layout.png"))
    parser.add_argument("--group", default=os.path.join(ROOT, "doc", "row-group.png"))
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        print(f"error: no layout at {args.gds}; run make layout first")
        return 2

    # load with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    layout = view.cellview(0).layout()
    row = layout.top_cell()
    bitcell = layout.cell(layout.cell_by_name("bitcell")).dbbox()
    driver = layout.cell(layout.cell_by_name("sldrv")).dbbox()
    box = row.dbbox()
    print(f"row {box.width():.2f} x {box.height():.2f} um")

    # hide the Metal4 shield so that the cells below it show
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer == 50 and node.source_datatype == 0:
            shown = node.dup()
            shown.visible = False
            view.set_layer_properties(iterator, shown)
        iterator.next()

    # draw the whole row, then the first group of four cells and its driver
    save(view, box.enlarged(MARGIN, MARGIN), args.row, args.width)
    right = 4 * bitcell.width() + driver.width()
    top = max(bitcell.top, driver.top)
    group = db.DBox(box.left - MARGIN, box.bottom - MARGIN, box.left + right + MARGIN, top + MARGIN)
    save(view, group, args.group, args.width * 2 // 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
