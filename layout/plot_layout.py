"""Picture of the drawn core"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 480


def main(gds, png):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(lyp):
        sys.exit(f"plot_layout: no layer properties at {lyp}")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # write a portrait picture of the whole cell
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image(png, WIDTH_PX, height)
    print(f"plot_layout: wrote {png}, {WIDTH_PX} by {height} px", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
