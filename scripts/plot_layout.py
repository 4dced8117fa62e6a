"""Renders the drawn column slice to doc/column_slice_layout.png with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds="build/layout/column_slice.gds", png="doc/column_slice_layout.png"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 240, 1900)


if __name__ == "__main__":
    main(*sys.argv[1:])
