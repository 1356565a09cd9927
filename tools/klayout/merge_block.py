import argparse
import os
import re
import sys

import klayout.db as db

# LAYERS
LABEL_PURPOSE = 25
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
# The map file writes instance names as texts on 63/0 (TEXT) in the top cell; they are
# dropped there.
DROPPED = [(63, 0)]


class MergeError(Exception):
    pass


def read_def(path):
    """The design name, {instance: master} of COMPONENTS and [pin name] of PINS."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MergeError(f"cannot read {path} ({e.strerror})")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design or not re.search(r"^\s*END DESIGN", text, re.M):
        raise MergeError(f"{path} is cut off or is not DEF")

    def section(name):
        body = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END {name}", text, re.M | re.S)
        if not body:
            raise MergeError(f"{path} has no {name} section")
        entries = [" ".join(entry.split()) for entry in body[2].split(";") if entry.strip()]
        if len(entries) != int(body[1]):
            raise MergeError(f"{path}: {name} counts {body[1]} but holds {len(entries)}")
        return entries

    masters = {}
    for entry in section("COMPONENTS"):
        words = entry.split()
        if len(words) < 3 or words[0] != "-":
            raise MergeError(f"{path}: cannot read the component '{entry}'")
        masters[words[1]] = words[2]
    pins = []
    for entry in section("PINS"):
        words = entry.split()
        if len(words) < 2 or words[0] != "-":
            raise MergeError(f"{path}: cannot read the pin '{entry}'")
        if not re.search(r"\+ (PLACED|FIXED|COVER) \(", entry):
            raise MergeError(f"{path}: pin {words[1]} has no place")
        pins.append(words[1])
    if not masters:
        raise MergeError(f"{path} places no instance")
    return design[1], masters, pins


def read_routed(def_path, lefs, map_file):
    """The DEF as KLayout reads it: the routing and pins in the top cell, and an empty ghost
    cell for each macro that it places."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(lef) for lef in lefs]
    config.map_file = os.path.abspath(map_file)
    config.read_lef_with_def = False
    config.net_property_name = None
    config.instance_property_name = None
    config.pin_property_name = None
    config.via_cellname_prefix = "VIA_"
    layout = db.Layout()
    try:
        layout.read(def_path, options)
    except Exception as e:
        raise MergeError(f"{def_path}: KLayout cannot read it ({str(e).splitlines()[0]})")
    return layout


def read_sources(paths):
    """{cell name: [(path, layout)]} of the GDS that hold each cell, a GDS whose top cell it
    is first."""
    holders = {}
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as e:
            raise MergeError(f"{path}: unreadable GDS ({str(e).splitlines()[0]})")
        tops = {cell.name for cell in layout.top_cells()}
        for cell in layout.each_cell():
            holders.setdefault(cell.name, []).append((cell.name not in tops, path, layout))
    return {name: [(path, layout) for _, path, layout in sorted(entries, key=lambda entry: entry[0])]
            for name, entries in holders.items()}


def flat_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layer))


def same_drawing(first, first_cell, second, second_cell):
    """Whether two cells draw the same shapes on every layer, flattened."""
    layers = {}
    for layout, cell in ((first, first_cell), (second, second_cell)):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layers.setdefault((info.layer, info.datatype), [None, None])
    for key in layers:
        regions = []
        for layout, cell in ((first, first_cell), (second, second_cell)):
            index = layout.find_layer(*key)
            regions.append(db.Region() if index is None else flat_region(layout, cell, index))
        if not (regions[0] ^ regions[1]).is_empty():
            return False
    return True


def copy_cell(target, source, name, copied):
    """Copies the cell name and every cell below it from source into target, by name, each
    once; returns its index."""
    source_cell = source[1].cell(name)
    if name in copied:
        return target.cell(name).cell_index()
    copied[name] = source
    # The DEF reader leaves each macro with a FOREIGN cell as an empty ghost cell to fill.
    cell = target.cell(name) or target.create_cell(name)
    cell.clear()
    cell.ghost_cell = False
    for index in source[1].layer_indexes():
        info = source[1].get_info(index)
        cell.shapes(target.layer(info.layer, info.datatype)).insert(source_cell.shapes(index))
    for instance in source_cell.each_inst():
        array = instance.cell_inst.dup()
        array.cell_index = copy_cell(target, source, source[1].cell(instance.cell_index).name, copied)
        cell.insert(array)
    return cell.cell_index()


def merge(def_path, lefs, map_file, gds_paths):
    """The routed block with each placed cell's GDS. Returns the layout and its top."""
    design, masters, pins = read_def(def_path)
    layout = read_routed(def_path, lefs, map_file)
    top = layout.cell(design)
    if top is None:
        raise MergeError(f"KLayout found no cell {design} in {def_path}")
    holders = read_sources(gds_paths)

    # cells
    wanted = sorted(set(masters.values()))
    missing = [name for name in wanted if name not in holders]
    if missing:
        users = {name: sorted(inst for inst, master in masters.items() if master == name) for name in missing}
        raise MergeError("no GDS holds " + "; ".join(f"{name} (instances {', '.join(users[name])})" for name in missing))
    copied = {}
    for name in wanted:
        copy_cell(layout, holders[name][0], name, copied)

    # checks
    # A cell that several GDS hold (a subcell of a composite, and its own GDS) must be drawn
    # alike in all of them.
    for name, (path, source) in sorted(copied.items()):
        for other_path, other in holders[name]:
            if other is not source and not same_drawing(source, source.cell(name), other, other.cell(name)):
                raise MergeError(f"{name} differs between {path} and {other_path}")
    for name in wanted:
        cell = layout.cell(name)
        if cell.bbox().empty():
            raise MergeError(f"{name} is empty in {holders[name][0][0]}")
    called = {layout.cell(index).name for index in top.called_cells()}
    if lost := sorted(set(wanted) - called):
        raise MergeError(f"the block does not place {', '.join(lost)}, which the DEF names")
    if ghosts := sorted(layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell()):
        raise MergeError(f"the block places cells with no layout: {', '.join(ghosts)}")
    for layer, datatype in DROPPED:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            top.shapes(index).clear()
    unlabelled = sorted(set(pins) - set(top_labels(layout, top)))
    if unlabelled:
        raise MergeError(f"no label on metal in {design} for the pins {', '.join(unlabelled)}")

    # cells that the DEF reader made for LEF macros and nothing places
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()
    return layout, top


def top_labels(layout, top):
    """{text: count} of the labels in the top cell on a metal's label purpose that lie on
    that metal."""
    found = {}
    for number in METALS.values():
        index = layout.find_layer(number, LABEL_PURPOSE)
        metal = layout.find_layer(number, 0)
        if index is None or metal is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(metal))
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            if shape.is_text() and not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                found[shape.text_string] = found.get(shape.text_string, 0) + 1
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(description="Merge the cells' GDS into a routed block read from DEF.")
    ap.add_argument("--def", dest="def_path", required=True)
    ap.add_argument("--lef", action="append", required=True, help="tech LEF first, then the cells' LEFs")
    ap.add_argument("--map", required=True, help="the platform's DEF-to-GDS layer map")
    ap.add_argument("--gds", action="append", required=True, help="GDS of the placed cells")
    ap.add_argument("--out", action="append", required=True, help="GDS to write; one or more")
    a = ap.parse_args(argv)
    try:
        for path in [*a.lef, a.map]:
            if not os.path.isfile(path):
                raise MergeError(f"cannot read {path}")
        layout, top = merge(a.def_path, a.lef, a.map, a.gds)
    except MergeError as e:
        print(f"merge_block: {e}", file=sys.stderr)
        return 1
    for path in a.out:
        layout.write(path)
    count = len(list(top.each_inst()))
    print(f"merge_block: {top.name}, {count} instances and vias; wrote {', '.join(a.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
