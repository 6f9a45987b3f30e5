"""stage1_core layout plot"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = ("nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "met3.drawing", "met4.drawing", "capm.drawing")
SCALE_UM = 20
MARGIN_UM = 24    # room at each side for the pin names
PITCH_UM = 6      # least height between two names


def annotate(view, p1, p2, text, style, align=None):
    ruler = lay.Annotation()
    ruler.p1, ruler.p2 = p1, p2
    ruler.fmt = text
    ruler.style = style
    ruler.outline = lay.Annotation.OutlineDiag
    if align is not None:
        ruler.main_position = lay.Annotation.PositionP2
        ruler.main_xalign = align
        ruler.main_yalign = lay.Annotation.AlignCenter
    view.insert_annotation(ruler)


def callouts(view, box, pins):
    """A leader from each pin (name, x, y) to the nearer side, the names spread so that none meet."""
    for side, x_end, align in ((-1, box.left - MARGIN_UM, lay.Annotation.AlignLeft),
                               (1, box.right + MARGIN_UM, lay.Annotation.AlignRight)):
        mine = sorted((p for p in pins if (p[1] > box.center().x) == (side > 0)), key=lambda p: p[2])
        y_last = -1e9
        for name, x, y in mine:
            y_text = max(y, y_last + PITCH_UM)
            y_last = y_text
            annotate(view, db.DPoint(x, y), db.DPoint(x_end, y_text), name, lay.Annotation.StyleArrowStart,
                     align)


def main(gds, png, width=640):
    # load the GDS with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)

    # show wells, diffusion, poly and the wiring layers
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = props.name.split(" - ")[0] in SHOWN
        it.next()
    for key, value in (("grid-visible", "false"), ("ruler-color", "#ffffff"), ("ruler-halo", "false")):
        view.set_config(key, value)
    view.max_hier()

    # name each port beside the cell, led from its label (the top cell holds them on metal)
    cell = view.active_cellview().cell
    layout = view.active_cellview().layout()
    box = cell.dbbox()
    pins = [(shape.text_string, shape.text_dpos.x, shape.text_dpos.y) for index in layout.layer_indexes()
            for shape in cell.shapes(index).each(db.Shapes.STexts)]
    callouts(view, box, pins)

    # title above the cell and a scale bar below it
    # (a ruler of no length drops its alignment, so the title's is a hundredth of a micron)
    annotate(view, db.DPoint(box.center().x - 0.01, box.top + 12), db.DPoint(box.center().x, box.top + 12),
             f"stage1_core, {box.width():.1f} x {box.height():.1f} um", lay.Annotation.StyleLine,
             lay.Annotation.AlignCenter)
    annotate(view, db.DPoint(box.left, box.bottom - 8), db.DPoint(box.left + SCALE_UM, box.bottom - 8),
             f"{SCALE_UM} um", lay.Annotation.StyleRuler)

    # frame the cell with room for both, size the picture to it and write it
    frame = box.enlarged(db.DVector(MARGIN_UM + 4, 20))
    view.zoom_box(frame)
    height = int(width * frame.height() / frame.width())
    view.save_image(png, width, height)
    print(f"stage1_core plot: {width} x {height} px, {os.path.getsize(png) // 1024} kB; wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
