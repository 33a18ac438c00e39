"""Makes doc/ota_layout.png, the plot of the drawn OTA.

Reads build/layout/ota.gds (make layout) and draws it with the kit's KLayout
layer colours, in batch:  $PYTHON_EXE doc/ota_layout.py
"""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/ota.gds"
PNG = "doc/ota_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(PNG, 760, 720)
    size = os.path.getsize(PNG)
    print(f"{PNG}: {size} bytes")
    if size > 200_000:
        sys.exit(f"{PNG} is over 200 kB")


if __name__ == "__main__":
    main()
