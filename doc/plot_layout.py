"""Draws the datasheet's layout plot, a PNG of the top cell bgcore, from its GDS.

It runs headless under KLayout's Python ($PYTHON_EXE) and shows every level of
the hierarchy in the kit's layer colours, with the cell size and a scale bar.
"""
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

TOP = "bgcore"
LONG_SIDE = 1100
SHORT_SIDE_MIN = 600
OVERSAMPLING = 2
TEXT_SCALE = 1.5

# Layers that add only clutter at datasheet scale
HIDDEN_LAYERS = {"HeatTrans", "HeatRes", "TEXT", "Substrate", "Recog", "prBoundary",
                 "EXTBlock", "NoRCX", "NoMetFiller", "TRANS", "DigiBnd", "DigiSub"}
HIDDEN_PURPOSES = {"filler", "nofill", "boundary", "OPC", "iOPC", "noqrc", "mask", "lvs",
                   "block"}


def fail(message):
    sys.exit(f"plot_layout: {message}")


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        fail(f"no layer properties file {path}")
    return path


def read_top(gds):
    if not os.path.isfile(gds):
        fail(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cell = layout.cell(TOP)
    if cell is None or not cell.is_top():
        fail(f"{gds} has no top cell {TOP}")
    if cell.bbox().empty():
        fail(f"top cell {TOP} in {gds} is empty")
    return layout, cell


def hide_clutter(view):
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        name, _, purpose = props.name.partition(".")
        if name in HIDDEN_LAYERS or purpose in HIDDEN_PURPOSES:
            props.visible = False
            view.set_layer_properties(layers, props)
        layers.next()


def scale_bar_length(width_um):
    """Round length (1, 2 or 5 times a power of ten) near a fifth of the width."""
    target = width_um / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def annotate(view, box, frame, margin):
    title = lay.Annotation()
    title.style = lay.Annotation.StyleLine
    title.p1 = db.DPoint(frame.left + 0.5 * margin, box.top + 0.6 * margin)
    title.p2 = db.DPoint(frame.right - 0.5 * margin, box.top + 0.6 * margin)
    title.main_position = lay.Annotation.PositionP1
    title.main_xalign = lay.Annotation.AlignLeft
    title.fmt = f"{TOP}, drawn layout, {box.width():.1f} um x {box.height():.1f} um"
    view.insert_annotation(title)

    length = scale_bar_length(box.width())
    bar = lay.Annotation()
    bar.style = lay.Annotation.StyleRuler
    bar.p1 = db.DPoint(box.left, box.bottom - 0.5 * margin)
    bar.p2 = db.DPoint(box.left + length, box.bottom - 0.5 * margin)
    bar.fmt = f"{length:g} um"
    view.insert_annotation(bar)


def image_size(width, height):
    short = max(SHORT_SIDE_MIN, round(LONG_SIDE * min(width, height) / max(width, height)))
    return (LONG_SIDE, short) if width >= height else (short, LONG_SIDE)


def is_png(path):
    with open(path, "rb") as image:
        return image.read(8) == b"\x89PNG\r\n\x1a\n"


def plot(gds, png):
    layout, cell = read_top(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("ruler-color", "#000000")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.load_layer_props(layer_file())
    hide_clutter(view)
    view.max_hier()

    box = cell.dbbox()
    margin = 0.08 * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    width, height = image_size(frame.width(), frame.height())
    frame = frame.enlarged(max(0, (frame.height() * width / height - frame.width()) / 2),
                           max(0, (frame.width() * height / width - frame.height()) / 2))
    annotate(view, box, frame, margin)

    # Remove an old plot first, so a failed write cannot leave it in place
    if os.path.exists(png):
        os.remove(png)
    # Line widths, text and stipples scaled together, so the labels are larger
    try:
        view.save_image_with_options(png, width, height, OVERSAMPLING * TEXT_SCALE, OVERSAMPLING,
                                     1 / (OVERSAMPLING * TEXT_SCALE), frame, False)
    except RuntimeError as error:
        fail(f"cannot write {png}: {error}")
    if not os.path.isfile(png) or not is_png(png):
        fail(f"cannot write {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    plot(sys.argv[1], sys.argv[2])
