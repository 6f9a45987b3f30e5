"""stage1_core layout plot"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = ("nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "met3.drawing", "met4.drawing", "capm.drawing")


def main(gds, png, width=800):
    # load the GDS with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    # show only wells, diffusion, poly and the wiring layers
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = props.name.split(" - ")[0] in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    # size the picture to the cell's aspect ratio and write it
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"stage1_core plot: {width} x {height} px, {os.path.getsize(png) // 1024} kB; wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
