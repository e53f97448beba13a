# Generate plots/ring_layout.png from the ring GDS

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20",
         "68/5", "69/5", "70/5"}


def main(gds, png, width=900, height=600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.load_layout(gds, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)

    # keep the wells, devices and metals only
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        key = "%d/%d" % (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print("wrote %s" % png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
