import sys
from pathlib import Path

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
COVER_NM = 180  # Rhi.c and Rppd.b, the implant and block margin around the resistor's poly
CLOSE_NM = 155  # merges covers closer than EXTB.b (0.31 um), as in the kit's own Magic output rules

# Magic writes rhigh and rppd with the same layers, so only the generator's cell name tells them apart.
ADDED = {"rhigh": [EXTBLOCK, NSD], "rppd": [EXTBLOCK], "rsil": []}


def covers(layout, cell):
    """The cover of each resistor body with its contact heads, widened by the margin and merged where covers nearly touch."""
    bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
    poly = db.Region(cell.shapes(layout.layer(*POLY)))
    boxes = db.Region()
    for body in bodies.merged().each():
        heads = poly.interacting(db.Region(body).sized(5))
        boxes.insert(body.bbox() + heads.bbox())
    return boxes.sized(COVER_NM).sized(CLOSE_NM).sized(-CLOSE_NM), bodies.merged().count()


def main(path):
    if not Path(path).exists():
        sys.exit(f"resistor_layers: {path}: no such file")
    if not Path(path).is_file():
        sys.exit(f"resistor_layers: {path}: not a regular file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"resistor_layers: {path}: can't be read as a layout: {error}")

    counted = {kind: 0 for kind in ADDED}
    for cell in layout.each_cell():
        if cell.shapes(layout.layer(*POLYRES)).is_empty():
            continue
        kind = cell.name.split("_")[0]
        if kind not in ADDED:
            sys.exit(f"resistor_layers: {path}: cell {cell.name} holds PolyRes but is no rhigh, rppd or rsil generator cell")
        boxes, bodies = covers(layout, cell)
        for layer in ADDED[kind]:
            shapes = cell.shapes(layout.layer(*layer))
            shapes.insert(boxes - db.Region(shapes))
        counted[kind] += bodies

    layout.write(path)
    print(f"resistor_layers: {path}: {counted['rhigh']} rhigh and {counted['rppd']} rppd bodies covered")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py LAYOUT.gds")
    main(sys.argv[1])
