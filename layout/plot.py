"""Render the Vernier layout to a PNG: the whole row above, its left end below."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
LEFT_END_UM = 260.0


def render(view, box, width, height):
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 1, 0.0, db.DBox())


def main(gds, png):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    top = view.cellview(0).layout().top_cell()
    bbox = top.dbbox()
    margin = 2.0
    row = bbox.enlarged(margin, margin)
    row_height = max(8, round(WIDTH * row.height() / row.width()))
    left = db.DBox(bbox.left - margin, bbox.bottom - margin,
                   bbox.left + LEFT_END_UM, bbox.top + margin)
    left_height = round(WIDTH * left.height() / left.width())

    whole = render(view, row, WIDTH, row_height)
    detail = render(view, left, WIDTH, left_height)

    gap = 6
    image = lay.PixelBuffer(WIDTH, row_height + gap + left_height)
    image.fill(0xffffffff)
    for y in range(row_height):
        for x in range(WIDTH):
            image.set_pixel(x, y, whole.pixel(x, y))
    for y in range(left_height):
        for x in range(WIDTH):
            image.set_pixel(x, row_height + gap + y, detail.pixel(x, y))
    image.write_png(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
