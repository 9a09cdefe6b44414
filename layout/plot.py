"""Layout plot of nipdrive_core."""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/nipdrive_core.gds"
PNG = "doc/layout.png"
WIDTH = 900


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Load the cell with the kit's layer colours
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG} ({WIDTH} x {height}, {os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
