import os
import sys
from pathlib import Path

import klayout.lay as lay

# Layers drawn, bottom up (GDS layer, datatype); implants and markers would hide the wiring.
SHOWN = [(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (66, 13), (86, 20)]


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: picture.py CELL.gds CELL.png [WIDTH]")
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 800
    if not gds.is_file():
        sys.exit(f"picture.py: no file {gds}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))

    # SHOWN LAYERS
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if not node.has_children():
            node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # IMAGE SIZE
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    main(sys.argv)
