import argparse
import sys

import klayout.db as db

from gds_cell import read_cell

# LAYERS
VIA1 = (19, 0)
COVER_LAYERS = ("Metal1", "Metal2")


class CutsError(Exception):
    pass


def read_shapes(path, dbu):
    """The LEF rectangles of each cover layer, as one KLayout region a layer. Each line of the
    file reads LAYER X0 Y0 X1 Y1 in um; any other line is an error."""
    regions = {layer: db.Region() for layer in COVER_LAYERS}
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise CutsError(f"{path}: cannot read ({e.strerror})")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in regions:
            raise CutsError(f"{path}:{number}: cannot read '{line}'")
        try:
            x0, y0, x1, y1 = (round(float(w) / dbu) for w in words[1:])
        except ValueError:
            raise CutsError(f"{path}:{number}: cannot read '{line}'")
        if x0 >= x1 or y0 >= y1:
            raise CutsError(f"{path}:{number}: empty rectangle '{line}'")
        regions[words[0]].insert(db.Box(x0, y0, x1, y1))
    for region in regions.values():
        region.merge()
    return regions


def check(gds, cell_name, shapes):
    layout, cell = read_cell(gds, cell_name, CutsError)
    covers = read_shapes(shapes, layout.dbu)

    # flattened cuts
    layer = layout.find_layer(*VIA1)
    cuts = []
    if layer is not None:
        for polygon in db.Region(cell.begin_shapes_rec(layer)).each():
            cuts.append(polygon)

    # cover of each cut
    uncovered = []
    for polygon in cuts:
        cut = db.Region(polygon)
        outside = [name for name in COVER_LAYERS if not (cut - covers[name]).is_empty()]
        if outside:
            uncovered.append((polygon.bbox(), outside))
    return len(cuts), uncovered, layout.dbu


def main(argv=None):
    ap = argparse.ArgumentParser(description="Check that the LEF covers every Via1 cut of a GDS cell.")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--shapes", required=True, help="LEF rectangles, one 'LAYER X0 Y0 X1 Y1' a line")
    a = ap.parse_args(argv)
    try:
        count, uncovered, dbu = check(a.gds, a.cell, a.shapes)
    except CutsError as e:
        print(f"cuts: {e}", file=sys.stderr)
        return 2
    for box, outside in uncovered:
        corners = " ".join(f"{v * dbu:.3f}" for v in (box.left, box.bottom, box.right, box.top))
        print(f"uncovered Via1 cut ({corners}): outside the LEF's {' and '.join(outside)}")
    print(f"checked {count} Via1 cuts, {len(uncovered)} uncovered")
    return 1 if uncovered else 0


if __name__ == "__main__":
    sys.exit(main())
