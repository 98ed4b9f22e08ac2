"""Layout picture of a drawn cell"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py CELL.gds CELL OUT.png")
    gds, cell, out = argv
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"plot.py: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 900, 700)
    print(f"plot.py: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
