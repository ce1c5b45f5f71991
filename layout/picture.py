# Layout picture for the datasheet

import os
import sys

import klayout.lay as lay

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the cell in the picture
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"picture: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
