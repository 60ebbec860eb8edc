"""Renders a drawn cell to a PNG with KLayout's layer colours; run it with $PYTHON_EXE, which has klayout."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# implants, npc and cut layers only clutter a picture at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def main(gds=ROOT / "build/gds/redramp_core.gds", png=ROOT / "doc/core_layout.png", width=1200):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source not in HIDDEN and layout.find_layer(*source) is not None
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    width = int(width)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:])
