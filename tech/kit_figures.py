#!/usr/bin/env python3
"""Read kavel's row figures from the IHP SG13G2 kit and print them.

Output, one figure a line, keys as in tech/kavel.tcl:
    key value   # source
Any kit file that is missing, unreadable or lacks a figure ends the run with
a message on stderr naming that file and a non-zero exit; nothing is printed
on stdout unless every figure was read.

Run: $PYTHON_EXE tech/kit_figures.py [--gds F] [--lef F] [--techlef F]
                                      [--models F] [--drc-dir D]
"""

import argparse
import glob
import json
import os
import re
import sys

import klayout.db as db

CELLS = ("sg13g2_inv_1", "sg13g2_dfrbpq_1")
SNAP = 0.005  # round every figure to the 5 nm grid

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)

# figures the two cells must share: they set how cells abut in a row
ROW_KEYS = (
    "rail_width", "nwell_bottom", "nwell_top", "nwell_overhang",
    "psd_dev_bottom", "psd_dev_top", "psd_tie_bottom", "psd_tie_top",
    "psd_overhang", "tie_vss_bottom", "tie_vss_top", "tie_vdd_bottom",
    "tie_vdd_top", "tie_cont_size", "tie_cont_x0", "tie_cont_pitch",
    "tie_cont_vss_bottom", "tie_cont_vdd_bottom",
)

ORDER = (
    "site_width", "site_height",
) + ROW_KEYS + (
    "pin_grid", "pin_offset", "grid", "mos_wmin", "mos_lmin",
    "layer_metal1_pin", "layer_metal1_label", "layer_boundary",
)


class KitError(Exception):
    """A kit file is missing, garbled, or lacks a figure."""

    def __init__(self, path, msg):
        super().__init__(f"{path}: {msg}")


def snap(v):
    r = round(round(v / SNAP) * SNAP, 3)
    return 0.0 if r == 0 else r  # no "-0.000"


def fmt(v):
    return v if isinstance(v, str) else f"{snap(v):.3f}"


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise KitError(path, f"cannot read ({e.strerror})")


def lef_number(path, text, what):
    try:
        return float(text)
    except ValueError:
        raise KitError(path, f"{what}: '{text}' is not a number")


# ---------------------------------------------------------------- LEF

def read_cell_lef(path, cells):
    """SITE CoreSite SIZE and each cell's MACRO SIZE."""
    lines = read_text(path).splitlines()
    site = None
    sizes = {}
    in_site = False
    macro = None
    for line in lines:
        w = line.split()
        if not w:
            continue
        # the SITE block, not a macro's "SITE CoreSite ;" reference
        if w[0] == "SITE" and len(w) == 2 and w[1] == "CoreSite":
            in_site = True
        elif in_site and w[0] == "END":
            in_site = False
        elif in_site and w[0] == "SIZE":
            m = re.match(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            if not m:
                raise KitError(path, f"SITE CoreSite: unparsed line '{line.strip()}'")
            site = (lef_number(path, m.group(1), "SITE SIZE"),
                    lef_number(path, m.group(2), "SITE SIZE"))
        elif w[0] == "MACRO" and len(w) == 2:
            macro = w[1]
        elif w[0] == "END" and len(w) == 2 and w[1] == macro:
            macro = None
        elif macro in cells and w[0] == "SIZE" and macro not in sizes:
            m = re.match(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            if not m:
                raise KitError(path, f"MACRO {macro}: unparsed line '{line.strip()}'")
            sizes[macro] = (lef_number(path, m.group(1), f"{macro} SIZE"),
                            lef_number(path, m.group(2), f"{macro} SIZE"))
    if site is None:
        raise KitError(path, "no SITE CoreSite block with a SIZE")
    for c in cells:
        if c not in sizes:
            raise KitError(path, f"no MACRO {c} with a SIZE")
        if abs(sizes[c][1] - site[1]) > 1e-9:
            raise KitError(path, f"MACRO {c} height {sizes[c][1]} differs from "
                                 f"SITE CoreSite height {site[1]}")
    return site, sizes


def read_tech_lef(path):
    """MANUFACTURINGGRID, and LAYER Metal2 PITCH and OFFSET."""
    lines = read_text(path).splitlines()
    grid = pitch = offset = None
    layer = None
    for line in lines:
        w = line.replace(";", " ; ").split()
        if not w:
            continue
        if w[0] == "MANUFACTURINGGRID":
            grid = lef_number(path, w[1], "MANUFACTURINGGRID")
        elif w[0] == "LAYER" and len(w) == 2:
            layer = w[1]  # a LAYER block opens (not "LAYER x ;" inside a VIA)
        elif w[0] == "END" and len(w) >= 2 and w[1] == layer:
            layer = None
        elif layer == "Metal2" and w[0] == "PITCH":
            # one value, or "xPitch yPitch": Metal2 runs vertical, so x
            pitch = lef_number(path, w[1], "Metal2 PITCH")
        elif layer == "Metal2" and w[0] == "OFFSET":
            offset = lef_number(path, w[1], "Metal2 OFFSET")
    for name, v in (("MANUFACTURINGGRID", grid), ("LAYER Metal2 PITCH", pitch),
                    ("LAYER Metal2 OFFSET", offset)):
        if v is None:
            raise KitError(path, f"no {name}")
    return grid, pitch, offset


# ---------------------------------------------------------------- models

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(path, s):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?",
                     s.strip().lower())
    if not m:
        raise KitError(path, f"wmin: '{s}' is not a SPICE number")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def read_wmin(path, model="sg13_lv_nmos"):
    """wmin= of the model's subckt line and its + continuations, in um."""
    lines = read_text(path).splitlines()
    head = None
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == model:
            head = i
            break
    if head is None:
        raise KitError(path, f"no .subckt {model}")
    card = [(head + 1, lines[head])]
    for n, line in enumerate(lines[head + 1:], head + 2):
        if not line.lstrip().startswith("+"):
            break
        card.append((n, line.lstrip()[1:]))
    for n, line in card:
        m = re.search(r"\bwmin\s*=\s*(\S+)", line)
        if m:
            return spice_number(path, m.group(1)) * 1e6, n
    raise KitError(path, f".subckt {model} has no wmin=")


# ---------------------------------------------------------------- DRC deck

def read_gat_a(drc_dir):
    """Rule Gat.a (min. GatPoly width) from the KLayout DRC deck.

    The deck's rule file states it in a comment line and checks the value it
    reads from the deck's rule table (drc_rules['Gat_a']); both are read and
    must agree.
    """
    if not os.path.isdir(drc_dir):
        raise KitError(drc_dir, "no such DRC deck folder")
    decks = sorted(glob.glob(os.path.join(drc_dir, "**", "*.drc"), recursive=True))
    if not decks:
        raise KitError(drc_dir, "no *.drc rule deck files")
    stated = None
    for deck in decks:
        for n, line in enumerate(read_text(deck).splitlines(), 1):
            m = re.match(r"\s*#\s*Rule\s+Gat\.a\s*:\s*Min\.?\s+GatPoly\s+width\s+is\s+"
                         r"([0-9.]+)\s*(?:µm|um)", line)
            if m:
                stated = (float(m.group(1)), deck, n, line.strip())
                break
        if stated:
            break
    if stated is None:
        raise KitError(drc_dir, "no deck line 'Rule Gat.a: Min. GatPoly width is ...'")
    deck = stated[1]
    if not re.search(r"drc_rules\[['\"]Gat_a['\"]\]", read_text(deck)):
        raise KitError(deck, "Gat.a is not checked against drc_rules['Gat_a']")
    tables = []
    for js in sorted(glob.glob(os.path.join(drc_dir, "**", "*.json"), recursive=True)):
        try:
            data = json.loads(read_text(js))
        except ValueError as e:
            raise KitError(js, f"garbled JSON ({e})")
        rules = data.get("drc_rules") if isinstance(data, dict) else None
        if isinstance(rules, dict) and "Gat_a" in rules:
            tables.append((float(rules["Gat_a"]), js))
    if not tables:
        raise KitError(drc_dir, "no rule table (*.json) with drc_rules Gat_a")
    for v, js in tables:
        if abs(v - stated[0]) > 1e-9:
            raise KitError(js, f"Gat_a {v} differs from {deck}:{stated[2]} "
                               f"'{stated[3]}'")
    return stated[0], deck, stated[2], tables[0][1]


# ---------------------------------------------------------------- GDS

def layer_region(layout, cell, ld, merged=True):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    if merged:
        r.merge()
    return r


def full_width_bands(region, x0, x1):
    """y bands (lo, hi) in which region covers x0..x1 without a gap."""
    ys = set()
    for p in region.each():
        ys.update(pt.y for pt in p.each_point_hull())
        for h in range(p.holes()):
            ys.update(pt.y for pt in p.each_point_hole(h))
    ys = sorted(ys)
    bands = []
    for lo, hi in zip(ys, ys[1:]):
        if (db.Region(db.Box(x0, lo, x1, hi)) - region).is_empty():
            if bands and bands[-1][1] == lo:
                bands[-1][1] = hi
            else:
                bands.append([lo, hi])
    return [tuple(b) for b in bands]


def side_extent(gds, cname, what, region, width):
    """Overhang past both cell sides, and bottom/top where it crosses them.

    Measured at the sides because that is what abuts the neighbour cell; the
    inside of a cell may notch the layer.
    """
    bb = region.bbox()
    left_ovh, right_ovh = -bb.left, bb.right - width
    if left_ovh != right_ovh:
        raise KitError(gds, f"{cname}: {what} overhangs left {left_ovh} but right "
                            f"{right_ovh} dbu")
    big = 10 ** 9
    left = (region & db.Region(db.Box(bb.left, -big, 1, big))).bbox()
    right = (region & db.Region(db.Box(width - 1, -big, bb.right, big))).bbox()
    if left.empty() or right.empty():
        raise KitError(gds, f"{cname}: {what} does not reach both cell sides")
    if (left.bottom, left.top) != (right.bottom, right.top):
        raise KitError(gds, f"{cname}: {what} spans y {left.bottom}..{left.top} on "
                            f"the left side but {right.bottom}..{right.top} on the right")
    return left_ovh, left.bottom, left.top


def cell_figures(gds, layout, cname, lef_size):
    """Row figures of one cell, in um (unsnapped)."""
    cell = layout.cell(cname)
    if cell is None:
        raise KitError(gds, f"no cell {cname}")
    dbu = layout.dbu
    um = lambda v: v * dbu
    f = {}

    # prBoundary: the cell outline, as the LEF's MACRO SIZE gives it
    bnd = layer_region(layout, cell, PRBOUNDARY, merged=False)
    boxes = [p.bbox() for p in bnd.each()]
    want = db.DBox(0, 0, lef_size[0], lef_size[1]).to_itype(dbu)
    if len(boxes) != 1 or boxes[0] != want:
        raise KitError(gds, f"{cname}: prBoundary 189/4 is {boxes}, not one box "
                            f"at the LEF outline {want}")
    width, height = want.right, want.top

    # pin and label layers must carry shapes
    if layer_region(layout, cell, METAL1_PIN).is_empty():
        raise KitError(gds, f"{cname}: no Metal1 pin shapes on 8/2")
    li = layout.find_layer(*METAL1_TEXT)
    if li is None or db.Texts(cell.begin_shapes_rec(li)).is_empty():
        raise KitError(gds, f"{cname}: no Metal1 text on 8/25")

    # rails: Metal1 across the full width, centred on y=0 and y=height
    m1 = layer_region(layout, cell, METAL1)
    rails = full_width_bands(m1, 0, width)
    if len(rails) != 2:
        raise KitError(gds, f"{cname}: rail_width: {len(rails)} full-width Metal1 "
                            f"bands, not 2")
    (v0, v1), (d0, d1) = rails
    if v0 + v1 != 0 or d0 + d1 != 2 * height or v1 - v0 != d1 - d0:
        raise KitError(gds, f"{cname}: rail_width: Metal1 rails {rails} are not "
                            f"equal and centred on y=0 and y={height}")
    f["rail_width"] = um(v1 - v0)

    # NWell
    nw = layer_region(layout, cell, NWELL)
    if nw.is_empty():
        raise KitError(gds, f"{cname}: no NWell")
    ovh, lo, hi = side_extent(gds, cname, "NWell", nw, width)
    f["nwell_overhang"], f["nwell_bottom"], f["nwell_top"] = um(ovh), um(lo), um(hi)

    # pSD: the tie one straddles the VSS rail, the device one lies above it
    psd = list(layer_region(layout, cell, PSD).each())
    tie = [p for p in psd if p.bbox().bottom < 0 < p.bbox().top]
    dev = [p for p in psd if p.bbox().bottom > 0]
    if len(tie) != 1 or len(dev) != 1 or len(psd) != 2:
        raise KitError(gds, f"{cname}: pSD is not one tie and one device shape")
    ovh_t, lo, hi = side_extent(gds, cname, "pSD tie", db.Region(tie[0]), width)
    f["psd_tie_bottom"], f["psd_tie_top"] = um(lo), um(hi)
    ovh_d, lo, hi = side_extent(gds, cname, "pSD device", db.Region(dev[0]), width)
    f["psd_dev_bottom"], f["psd_dev_top"] = um(lo), um(hi)
    if ovh_t != ovh_d:
        raise KitError(gds, f"{cname}: psd_overhang: tie {um(ovh_t)} and device "
                            f"{um(ovh_d)} differ")
    f["psd_overhang"] = um(ovh_t)

    # tie Activ strips: Activ across the full width under each rail
    act = layer_region(layout, cell, ACTIV)
    ties = full_width_bands(act, 0, width)
    if len(ties) != 2 or not (ties[0][0] < 0 < ties[0][1]) or \
            not (ties[1][0] < height < ties[1][1]):
        raise KitError(gds, f"{cname}: tie Activ: full-width bands {ties} are not "
                            f"one under each rail")
    (f["tie_vss_bottom"], f["tie_vss_top"]), (f["tie_vdd_bottom"], f["tie_vdd_top"]) = \
        [(um(a), um(b)) for a, b in ties]

    # tie contacts: Cont inside each tie strip (merge drops duplicate shapes)
    cont = list(layer_region(layout, cell, CONT).each())
    rows = []
    for lo, hi in ties:
        row = sorted((p.bbox() for p in cont
                      if lo <= p.bbox().bottom and p.bbox().top <= hi),
                     key=lambda b: b.left)
        if len(row) < 2:
            raise KitError(gds, f"{cname}: fewer than 2 tie contacts in y {um(lo)}..{um(hi)}")
        if any(not p.is_box() for p in cont if lo <= p.bbox().bottom and p.bbox().top <= hi):
            raise KitError(gds, f"{cname}: a tie contact is not a rectangle")
        rows.append(row)
    sizes = {(b.width(), b.height()) for row in rows for b in row}
    if len(sizes) != 1 or next(iter(sizes))[0] != next(iter(sizes))[1]:
        raise KitError(gds, f"{cname}: tie_cont_size: tie contacts are not one square "
                            f"size {sorted(sizes)}")
    f["tie_cont_size"] = um(next(iter(sizes))[0])
    pitches = {b.left - a.left for row in rows for a, b in zip(row, row[1:])}
    if len(pitches) != 1:
        raise KitError(gds, f"{cname}: tie_cont_pitch: tie contact pitch is not uniform "
                            f"{sorted(um(p) for p in pitches)}")
    f["tie_cont_pitch"] = um(pitches.pop())
    x0s = {row[0].left for row in rows}
    if len(x0s) != 1:
        raise KitError(gds, f"{cname}: tie_cont_x0: VSS and VDD rows start at "
                            f"{sorted(um(x) for x in x0s)}")
    f["tie_cont_x0"] = um(x0s.pop())
    for key, row in (("tie_cont_vss_bottom", rows[0]), ("tie_cont_vdd_bottom", rows[1])):
        bottoms = {b.bottom for b in row}
        if len(bottoms) != 1:
            raise KitError(gds, f"{cname}: {key}: contacts of the row are not aligned")
        f[key] = um(bottoms.pop())
    return f


def read_gds(gds, lef_sizes):
    if not os.path.isfile(gds):
        raise KitError(gds, "no such file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as e:  # klayout raises RuntimeError on junk streams
        raise KitError(gds, f"unreadable GDS ({str(e).splitlines()[0]})")
    per_cell = {c: cell_figures(gds, layout, c, lef_sizes[c]) for c in CELLS}
    a, b = CELLS
    for k in ROW_KEYS:
        if abs(snap(per_cell[a][k]) - snap(per_cell[b][k])) > 1e-9:
            raise KitError(gds, f"{k}: {a} has {snap(per_cell[a][k])}, "
                                f"{b} has {snap(per_cell[b][k])}")
    return per_cell[a]


# ---------------------------------------------------------------- main

def main(argv=None):
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    kit = os.path.join(root, "ihp-sg13g2")
    lib = os.path.join(kit, "libs.ref", "sg13g2_stdcell")
    ap = argparse.ArgumentParser(description="Read kavel's row figures from the SG13G2 kit.")
    ap.add_argument("--gds", help="stdcell GDS (default: kit's sg13g2_stdcell.gds)")
    ap.add_argument("--lef", help="stdcell LEF (default: kit's sg13g2_stdcell.lef)")
    ap.add_argument("--techlef", help="tech LEF (default: kit's sg13g2_tech.lef)")
    ap.add_argument("--models", help="ngspice LV MOS models (default: sg13g2_moslv_mod.lib)")
    ap.add_argument("--drc-dir", help="KLayout DRC rule_decks folder")
    a = ap.parse_args(argv)

    try:
        if None in (a.gds, a.lef, a.techlef, a.models, a.drc_dir) and not os.path.isdir(kit):
            raise KitError(kit, "no such kit folder (set PDK_ROOT)")
        gds = a.gds or os.path.join(lib, "gds", "sg13g2_stdcell.gds")
        lef = a.lef or os.path.join(lib, "lef", "sg13g2_stdcell.lef")
        techlef = a.techlef or os.path.join(lib, "lef", "sg13g2_tech.lef")
        models = a.models or os.path.join(kit, "libs.tech", "ngspice", "models",
                                          "sg13g2_moslv_mod.lib")
        drc_dir = a.drc_dir or os.path.join(kit, "libs.tech", "klayout", "tech", "drc",
                                            "rule_decks")

        def name(p):  # sources relative to PDK_ROOT when they lie in it
            p = os.path.abspath(p)
            r = os.path.abspath(root) + os.sep
            return p[len(r):] if p.startswith(r) else p

        (sw, sh), sizes = read_cell_lef(lef, CELLS)
        grid, pitch, offset = read_tech_lef(techlef)
        wmin, wline = read_wmin(models)
        lmin, deck, dline, table = read_gat_a(drc_dir)
        row = read_gds(gds, sizes)
    except KitError as e:
        print(f"kit_figures: {e}", file=sys.stderr)
        return 1

    cells = " and ".join(CELLS)
    g = f"{name(gds)} {cells}"
    src = {
        "site_width": f"{name(lef)} SITE CoreSite SIZE width",
        "site_height": f"{name(lef)} SITE CoreSite SIZE height (= both cells' MACRO SIZE)",
        "rail_width": f"{g}: Metal1 8/0 bands spanning the full width, centred on y=0 and y={sh:g}",
        "nwell_bottom": f"{g}: NWell 31/0 bottom where it crosses the cell sides",
        "nwell_top": f"{g}: NWell 31/0 top where it crosses the cell sides",
        "nwell_overhang": f"{g}: NWell 31/0 past the left and right cell sides",
        "psd_dev_bottom": f"{g}: device pSD 14/0 bottom at the cell sides",
        "psd_dev_top": f"{g}: device pSD 14/0 top at the cell sides",
        "psd_tie_bottom": f"{g}: tie pSD 14/0 (under VSS) bottom",
        "psd_tie_top": f"{g}: tie pSD 14/0 (under VSS) top",
        "psd_overhang": f"{g}: pSD 14/0 (tie and device) past the cell sides",
        "tie_vss_bottom": f"{g}: Activ 1/0 full-width strip under VSS, bottom",
        "tie_vss_top": f"{g}: Activ 1/0 full-width strip under VSS, top",
        "tie_vdd_bottom": f"{g}: Activ 1/0 full-width strip under VDD, bottom",
        "tie_vdd_top": f"{g}: Activ 1/0 full-width strip under VDD, top",
        "tie_cont_size": f"{g}: Cont 6/0 in the tie strips, side",
        "tie_cont_x0": f"{g}: Cont 6/0 in the tie strips, first left x",
        "tie_cont_pitch": f"{g}: Cont 6/0 in the tie strips, x pitch",
        "tie_cont_vss_bottom": f"{g}: Cont 6/0 in the VSS tie strip, bottom",
        "tie_cont_vdd_bottom": f"{g}: Cont 6/0 in the VDD tie strip, bottom",
        "pin_grid": f"{name(techlef)} LAYER Metal2 PITCH",
        "pin_offset": f"{name(techlef)} LAYER Metal2 OFFSET",
        "grid": f"{name(techlef)} MANUFACTURINGGRID",
        "mos_wmin": f"{name(models)} line {wline}: .subckt sg13_lv_nmos wmin=",
        "mos_lmin": f"{name(deck)} line {dline}: rule Gat.a (DRC deck), value "
                    f"drc_rules Gat_a in {name(table)}",
        "layer_metal1_pin": f"{g}: Metal1 pin shapes present on 8/2",
        "layer_metal1_label": f"{g}: Metal1 text present on 8/25",
        "layer_boundary": f"{g}: prBoundary 189/4 box at the LEF MACRO outline",
    }
    val = dict(row)
    val.update(site_width=sw, site_height=sh, pin_grid=pitch, pin_offset=offset,
               grid=grid, mos_wmin=wmin, mos_lmin=lmin,
               layer_metal1_pin="%d/%d" % METAL1_PIN,
               layer_metal1_label="%d/%d" % METAL1_TEXT,
               layer_boundary="%d/%d" % PRBOUNDARY)
    for k in ORDER:
        print(f"{k} {fmt(val[k])}   # {src[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
