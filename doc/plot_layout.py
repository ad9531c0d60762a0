"""Render a drawn cell's GDS to a small PNG for the datasheet (generator of doc/layout_CELL.png).

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE doc/plot_layout.py build/layout/ota1.gds doc/layout_ota1.png
The layers take the kit's KLayout colours (sky130A.lyp); the view shows the whole cell.
"""
import os
import sys

import klayout.lay as lay


def render(gds, png, width=800):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    bbox = view.active_cellview().cell.dbbox()
    height = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds CELL.png")
    render(sys.argv[1], sys.argv[2])
