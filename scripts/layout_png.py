"""Writes a PNG of a GDS with the kit's layer colours: layout_png.py IN.gds OUT.png [WIDTH HEIGHT]"""
import sys

import klayout.lay as lay

LYP = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=480, height=1800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    main(*sys.argv[1:])
