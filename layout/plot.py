"""Render a GDS cell to PNG with the kit's layer colours, turned on its side when it is taller than wide.

$PYTHON_EXE layout/plot.py build/layout/haisram6_column.gds haisram6_column doc/layout.png 1600
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, cell, png, width=480):
    view = lay.LayoutView()
    view.load_layout(gds)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"no cell {cell} in {gds}")
    if top.dbbox().height() > top.dbbox().width():
        turned = layout.create_cell(cell + "_turned")
        turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))
        top = turned
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: plot.py GDS CELL PNG [WIDTH]")
    main(*sys.argv[1:4], *(int(value) for value in sys.argv[4:]))
