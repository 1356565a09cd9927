import argparse
import os
import sys

# The klayout Python module of $PYTHON_EXE renders without a display, the same module
# that tech/kit_figures.py uses, so no klayout binary is needed for the picture.
import klayout.db as db
import klayout.lay as lay

from gds_cell import read_cell

# LAYERS SHOWN
LAYERS = {
    (1, 0): "Activ",
    (5, 0): "GatPoly",
    (6, 0): "Cont",
    (7, 0): "nSD",
    (8, 0): "Metal1",
    (8, 2): "Metal1.pin",
    (8, 25): "Metal1.text",
    (19, 0): "Via1",
    (10, 0): "Metal2",
    (14, 0): "pSD",
    (31, 0): "NWell",
    (189, 0): "prBoundary",
    (189, 4): "prBoundary.boundary",
}
BOUNDARY = (189, 4)

WIDTH = 800          # px, the most either side may have
MARGIN = 0.04        # of the cell's extent, on every side
RULER_ROOM = 0.08    # of the height, below the cell for the scale bar
TEXT_SIZE = 0.22     # um, pin names
MAX_BYTES = 200000


class PictureError(Exception):
    pass


def layer_props():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise PictureError(f"{path}: no such layer properties file (PDK_ROOT={root})")
    return path


def flatten(layout, target):
    """Flatten target, keeping its own labels only. A subcell's pin labels would sit on and
    beside the cell's own, which name its ports."""
    for index in target.called_cells():
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            shapes = child.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    target.flatten(-1, True)


def render(gds, png, cell):
    if not os.path.isfile(gds):
        raise PictureError(f"{gds}: no such file")
    lyp = layer_props()

    # layout and cell
    layout, target = read_cell(gds, cell, PictureError)
    box = target.dbbox()
    if box.empty():
        raise PictureError(f"{gds}: cell {cell} is empty")
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or target.bbox_per_layer(boundary).empty():
        raise PictureError(f"{gds}: cell {cell} has no prBoundary.boundary shape")

    flatten(layout, target)

    # view
    view = lay.LayoutView()
    index = view.show_layout(layout, True)
    view.cellview(index).set_cell_name(cell)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        source = (props.source_layer, props.source_datatype)
        props.visible = source in LAYERS
        if source == BOUNDARY:
            props.width = 2
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    for key, value in (("background-color", "#ffffff"),
                       ("text-visible", "true"),
                       ("text-color", "#000000"),
                       ("text-lazy-rendering", "false"),
                       ("text-font", "2"),
                       ("apply-text-trans", "false"),
                       ("default-text-size", str(TEXT_SIZE))):
        view.set_config(key, value)

    # frame and size
    dx = box.width() * MARGIN
    dy = box.height() * MARGIN
    frame = db.DBox(box.left - dx, box.bottom - dy - box.height() * RULER_ROOM,
                    box.right + dx, box.top + dy)
    scale = WIDTH / max(frame.width(), frame.height())
    width = round(frame.width() * scale)
    height = round(frame.height() * scale)
    view.zoom_box(frame)
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    if not os.path.isfile(png):
        raise PictureError(f"{png}: not written")
    size = os.path.getsize(png)
    if size > MAX_BYTES:
        os.remove(png)
        raise PictureError(f"{png}: {size} bytes, more than {MAX_BYTES}; removed")
    return width, height, size


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw a cell's layout to a PNG.")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    try:
        width, height, size = render(a.gds, a.png, a.cell)
    except PictureError as e:
        print(f"picture: {e}", file=sys.stderr)
        return 1
    print(f"picture: {a.png} {width}x{height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
