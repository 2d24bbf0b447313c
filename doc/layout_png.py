"""Usage: $PYTHON_EXE doc/layout_png.py build/layout/CELL.gds doc/img/CELL_layout.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
MARGIN = 0.3
TEXT_SIZE = 0.22

# layer numbers of the metals whose labels name the ports
METALS = {8, 10, 30}

# markers and boundaries that cover the devices
HIDDEN = {32, 40, 111, 189}


def load(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    # the generators label their own terminals, so only the top cell keeps its texts
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)
    return layout


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                              "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")

    layout = load(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", str(TEXT_SIZE))
    view.show_layout(layout, False)
    view.load_layer_props(properties)
    view.max_hier()

    for node in view.each_layer():
        if node.source_layer in HIDDEN:
            node.visible = False
        elif node.source_datatype in (2, 25) and node.source_layer not in METALS:
            node.visible = False

    box = layout.top_cell().dbbox().enlarged(MARGIN, MARGIN)
    height = min(WIDTH, max(120, round(WIDTH * box.height() / box.width())))
    view.zoom_box(box)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png}: {WIDTH} x {height} px, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
