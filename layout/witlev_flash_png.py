"""Picture of the witlev_flash layout for the datasheet: python3 layout/witlev_flash_png.py GDS PNG"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 760

# device layers and the lower metals; m4 (the MIM top plates) would hide the rest
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "75/20", "86/20"}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        source = props.source.split("@")[0]
        props.visible = source in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(*sys.argv[1:3])
