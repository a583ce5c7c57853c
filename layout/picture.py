import os
import sys

import klayout.db as db
import klayout.lay as lay

# the cut layers, implants, pins and fill blocks are left out, so that wells, devices and metals stay readable
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (75, 20)}

# blocks as drawn by core.py, in um
BLOCKS = [
    ("node 1 E row", -78.5, -27.5, -3.5, -5.4),
    ("node 2 E row", 3.5, -27.5, 69.3, -5.4),
    ("C1 native gates", -67.8, -0.3, -1.8, 137.0),
    ("C2 native gates", 1.8, -0.3, 67.8, 137.0),
    ("C1 MIM", -29.0, 4.2, -1.0, 32.2),
    ("C2 MIM", 1.0, 4.2, 29.0, 32.2),
    ("CY1 comp. MIM", -70.0, 4.2, -34.0, 40.2),
    ("CY2 comp. MIM", 34.0, 4.2, 70.0, 40.2),
    ("sink 1", -45.7, -48.5, -36.3, -35.5),
    ("sink 2", 31.7, -48.5, 41.1, -35.5),
    ("ref. diode", -8.7, -48.5, 8.7, -40.5),
    ("E+ mirror 1", -38.0, -62.5, -25.5, -54.5),
    ("E+ mirror 2", 21.0, -62.5, 67.7, -54.5),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("default-font-size", "2")

    # block outlines, names and a scale bar
    for text, x1, y1, x2, y2 in BLOCKS:
        frame = lay.Annotation()
        frame.p1, frame.p2 = db.DPoint(x1, y1), db.DPoint(x2, y2)
        frame.outline = lay.Annotation.OutlineBox
        frame.style = lay.Annotation.StyleLine
        frame.fmt, frame.fmt_x, frame.fmt_y = text, "", ""
        frame.main_position = lay.Annotation.PositionCenter
        frame.main_xalign, frame.main_yalign = lay.Annotation.AlignCenter, lay.Annotation.AlignCenter
        view.insert_annotation(frame)
    bar = lay.Annotation()
    bar.p1, bar.p2 = db.DPoint(-80.0, -70.0), db.DPoint(-60.0, -70.0)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = "20 um"
    view.insert_annotation(bar)

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
