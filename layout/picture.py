# ============================================================================
# picture.py -- renders a GDS cell to a small PNG
# ============================================================================
"""Usage: picture.py LAYOUT.gds PICTURE.png [PIXELS_PER_UM]

Draws the top cell with the kit's KLayout layer colours; needs the klayout
module and $PDK_ROOT.
"""

import os
import sys

import klayout.lay as lay


def render(layout_path: str, picture_path: str, pixels_per_um: float = 4.0) -> None:
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    # background and marker layers would hide the devices
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(1.0, 1.0)
    width = max(1, int(round(box.width() * pixels_per_um)))
    height = max(1, int(round(box.height() * pixels_per_um)))
    view.save_image_with_options(picture_path, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    render(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) == 4 else 4.0)
