#!/usr/bin/env python3
"""Render a PNG of each standard cell layout from its GDS."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 200
MARGIN_UM = 0.1
LABEL_HEIGHT_UM = 0.14
HALO_UM = 0.015

# Label halo layer, in memory only
HALO = (1000, 0)

# Each entry is drawn over the ones before it. Dither 0 is solid, 1 is
# hollow, 5 and 9 are light hatches leaning left and right.
STYLES = [
    # layer, datatype, name, fill, frame, dither
    (236, 0, "boundary", 0x000000, 0x000000, 1),
    (64, 20, "nwell", 0xfbf6e8, 0xd0b878, 0),
    (65, 20, "diff", 0x48b048, 0x207820, 0),
    (66, 20, "poly", 0xe03030, 0xa01010, 0),
    (66, 44, "licon", 0x202020, 0x000000, 0),
    (67, 20, "li1", 0x2070e0, 0x1050b0, 5),
    (67, 44, "mcon", 0x5a1a8a, 0x3a0060, 0),
    (68, 20, "met1", 0xc040b0, 0x902080, 9),
    (*HALO, "label halo", 0xffffff, 0xffffff, 0),
    (67, 5, "li1 label", 0x0a2a6a, 0x0a2a6a, 0),
    (68, 5, "met1 label", 0x5a0a50, 0x5a0a50, 0),
]

LABEL_LAYERS = {(67, 5), (68, 5)}


def fail(message):
    print(f"cell_pictures: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    if not os.path.isfile(path):
        fail(f"{path}: missing or not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: cannot read GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def draw_labels(layout, top, index, halo):
    # The viewer's own text font is a small fixed bitmap, so we turn every
    # label into polygons of a set height to keep it readable at this scale.
    generator = db.TextGenerator.default_generator()
    magnification = LABEL_HEIGHT_UM / generator.dheight()
    glyphs = db.Region()
    for shape in top.shapes(index).each(db.Shapes.STexts):
        text = generator.text(shape.text_string, layout.dbu, magnification)
        if text.is_empty():
            continue
        center = text.bbox().center()
        anchor = shape.text_pos
        glyphs += text.moved(anchor.x - center.x, anchor.y - center.y)

    top.shapes(index).clear()
    top.shapes(index).insert(glyphs.merged())
    top.shapes(halo).insert(glyphs.sized(int(round(HALO_UM / layout.dbu))))


def prepare(layout, top):
    shown = {(layer, datatype) for layer, datatype, *_ in STYLES}
    halo = layout.layer(*HALO)
    top.flatten(True)

    # Keep the shown layers, merged so overlapping rectangles get one outline
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key not in shown:
            layout.clear_layer(index)
        elif key in LABEL_LAYERS:
            draw_labels(layout, top, index, halo)
        elif key != HALO:
            merged = db.Region(top.shapes(index)).merged()
            top.shapes(index).clear()
            top.shapes(index).insert(merged)

    box = db.Box()
    for index in layout.layer_indexes():
        box += top.bbox_per_layer(index)
    if box.empty():
        return None
    margin = int(round(MARGIN_UM / layout.dbu))
    return box.enlarged(margin, margin)


def render(path, out_dir):
    layout, top = load(path)
    box = prepare(layout, top)
    if box is None:
        fail(f"{path}: no drawn shapes")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("bitmap-oversampling", "1")

    cellview = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.clear_layers()
    for layer, datatype, name, fill, frame, dither in STYLES:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{layer}/{datatype}@{cellview + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # Size the image from the box so every cell shares one scale
    area = box.to_dtype(layout.dbu)
    width = int(round(area.width() * PIXELS_PER_UM))
    height = int(round(area.height() * PIXELS_PER_UM))
    out_path = os.path.join(out_dir, f"{top.name}.png")
    view.save_image_with_options(out_path, width, height, 1, 1, 1, area, False)
    return out_path


def main(argv):
    if len(argv) < 3:
        fail("usage: cell_pictures.py OUT_DIR CELL.gds [CELL.gds ...]")
    out_dir = argv[1]
    os.makedirs(out_dir, exist_ok=True)
    for path in argv[2:]:
        print(render(path, out_dir))


if __name__ == "__main__":
    main(sys.argv)
