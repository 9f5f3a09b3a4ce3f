# Draws doc/slice.png (the slice turned on its side, bitcells to the right) and doc/sense_amp.png
# from the GDS that Magic writes. Run by `make plots`: klayout -zz -r scripts/layout_png.py -rd gds=... -rd out=doc
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(cell_name, turned, path, width, height):
    layout = pya.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if turned:
        cell = layout.create_cell(cell_name + "_turned")
        cell.insert(pya.CellInstArray(layout.cell(cell_name).cell_index(), pya.Trans(pya.Trans.R270)))
    view = pya.LayoutView()
    index = view.show_layout(layout, False)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


render("column_slice", True, os.path.join(out, "slice.png"), 1600, 200)
render("sense_amp", False, os.path.join(out, "sense_amp.png"), 500, 1000)
