# ============================================================================
# picture.py : PNG of a GDS layout for the datasheet
# ============================================================================

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        print(f"picture: no layout {source}", file=sys.stderr)
        return 1
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(source, 0)
    view.max_hier()
    if os.path.isfile(colours):
        view.load_layer_props(colours)

    # the picture keeps the layout's aspect ratio, 900 pixels on its long side
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    scale = 900 / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(target, max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
