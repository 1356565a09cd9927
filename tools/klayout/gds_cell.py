import klayout.db as db


def read_cell(gds, name, error):
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as e:  # klayout raises RuntimeError on junk streams
        raise error(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})")
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{gds}: no cell {name}")
    return layout, cell
