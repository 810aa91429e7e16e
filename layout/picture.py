# Picture of a layout
import os
import sys

import klayout.lay as lay


def main(gds, png, pixels=1400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()

    # keep the cell's aspect, with the long side at the given size
    box = view.cellview(0).cell.dbbox()
    scale = pixels / max(box.width(), box.height())
    view.zoom_fit()
    view.save_image(png, int(box.width() * scale) + 40, int(box.height() * scale) + 40)
    print(f"picture: {gds} drawn to {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
