# ---------------------------------------------------------------------------
# layout_png.py  PNG view of the routed sequencer
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 600
LABEL = "flow/layout_png.py"
LABEL_LAYER = (255, 0)
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), LABEL_LAYER}


def main(gds, png):
    layout = db.Layout(True)
    layout.read(gds)
    top = layout.top_cell()

    # Cell and pin names are dropped, so that the one text is the label.
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(layer).erase(shape)

    # label below the die
    die = top.dbbox()
    height = die.height() * 0.06
    label = layout.layer(*LABEL_LAYER)
    top.shapes(label).insert(db.DText(LABEL, db.DTrans(die.left, die.bottom - 1.5 * height)))

    view = lay.LayoutView()
    view.show_layout(layout, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(properties):
        raise SystemExit(f"layout_png: no layer properties at {properties}")
    view.load_layer_props(properties)
    view.add_missing_layers()

    # metals only, since the cells' own layers hide the routing at this size
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(db.DBox(die.left, die.bottom - 3 * height, die.right, die.top).enlarged(die.width() * 0.02))
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py FINAL_GDS PNG")
    main(*sys.argv[1:])
