"""Picture of the drawn cells side by side ($PYTHON_EXE layout/plot.py OUT.png CELL.gds ...)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0


def main(argv):
    if len(argv) < 2:
        print("usage: layout/plot.py OUT.png CELL.gds ...", file=sys.stderr)
        return 2
    out, sources = argv[0], argv[1:]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stage1")
    x = 0.0
    for path in sources:
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 500)
    return 0 if index >= 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
