# Generates doc/core_layout.png, a picture of the drawn core, from build/gds/core.gds (make layout first).
# Run with the Python that has the klayout module: $PYTHON_EXE doc/plot_layout.py
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only; implants, wells and markers would hide the devices
SHOWN = ["65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/core.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/core_layout.png")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(COLOURS)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1200, 880)


if __name__ == "__main__":
    main()
