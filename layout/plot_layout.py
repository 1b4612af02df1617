import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    # no oversampling and a plain background keep the PNG under 200 kB
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    size = os.path.getsize(png)
    print(f"{png}: {width} x {height}, {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"{png} is over 200 kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
