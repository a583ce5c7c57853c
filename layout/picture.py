import os
import sys

import klayout.lay as lay

# the cut layers and implants are left out, so that wells, devices and metals stay readable
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (75, 20)}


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
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
