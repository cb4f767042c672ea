#!/usr/bin/env python3
# Row layout picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description="draw a PNG of the first group of the row")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds", "row.gds"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "row-layout.png"))
    parser.add_argument("--width", type=int, default=2000)
    args = parser.parse_args()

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

    # first group of four cells and its driver
    right = 4 * bitcell.width() + driver.width()
    group = db.DBox(box.left - 0.5, box.bottom - 0.5, box.left + right + 0.5, box.top + 0.5)
    height = int(args.width * group.height() / group.width())
    view.zoom_box(group)
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
