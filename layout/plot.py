# Hulra core layout plot

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers that show the floorplan; cuts, implants and markers are left out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (70, 5), (71, 20), (89, 44)}


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hulra_core.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img/hulra_core_layout.png")
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")

    # load the layout with the PDK's layer colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(str(kit))

    # hide everything but the floorplan layers
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    # render at a size that keeps the file small, with room for the port labels
    view.max_hier()
    frame = view.active_cellview().cell.dbbox().enlarged(db.DVector(9.0, 2.0))
    view.zoom_box(frame)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 860, round(860 * frame.height() / frame.width()))
    print(f"wrote {png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
