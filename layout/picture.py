#!/usr/bin/env python3
#------------------------------------------------------------------------------
# picture.py  PNG views of the drawn blocks for the datasheet
#------------------------------------------------------------------------------
import argparse
import math
import pathlib

import klayout.db as db
import klayout.lay as lay

HEIGHT = 900
PANEL_GAP = 3.0   # um between the panels of a tall block

# layer: fill colour, drawn bottom to top
STYLE = {
    (31, 0): 0xd8e8d0,   # NWell
    (14, 0): 0xf0e0a0,   # pSD
    (1, 0):  0x40a040,   # Activ
    (5, 0):  0xd03030,   # GatPoly
    (6, 0):  0x000000,   # Cont
    (8, 0):  0x3060d0,   # Metal1
    (19, 0): 0x202020,   # Via1
    (10, 0): 0xc08020,   # Metal2
    (29, 0): 0x202020,   # Via2
    (30, 0): 0x9040c0,   # Metal3
    (49, 0): 0x202020,   # Via3
    (50, 0): 0x30a0a0,   # Metal4
}


def panels(gds):
    """The block cut into slices of equal height, bottom slice first, set side by side."""
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    box = top.dbbox()
    count = max(1, round(math.sqrt(box.height() / box.width() / 2)))
    step = box.height() / count
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(top.name)
    for layer, datatype in STYLE:
        index = source.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        target = layout.layer(layer, datatype)
        for k in range(count):
            window = db.DBox(box.left, box.bottom + k * step, box.right, box.bottom + (k + 1) * step)
            piece = shapes & db.Region(window.to_itype(source.dbu))
            shift = db.DVector(k * (box.width() + PANEL_GAP), -k * step)
            cell.shapes(target).insert(piece.moved(shift.to_itype(source.dbu)))
    return layout


def picture(gds, png):
    view = lay.LayoutView()
    view.show_layout(panels(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # kit colours for the drawing layers, everything else hidden
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index())
        colour = STYLE.get((info.layer, info.datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = node.frame_color = 0xff000000 | colour
            node.dither_pattern = {31: 1, 14: 1, 50: 5}.get(info.layer, 0)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = max(200, round(HEIGHT * box.width() / box.height()))
    view.save_image_with_options(str(png), width, HEIGHT, 0, 0, 0, box, False)
    print(f"{png}: {png.stat().st_size // 1024} kB, {width} x {HEIGHT}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for gds in map(pathlib.Path, args.gds):
        picture(gds, out / f"{gds.stem}.png")


if __name__ == "__main__":
    main()
