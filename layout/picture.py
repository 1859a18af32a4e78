import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LABEL_LAYER = db.LayerInfo(1000, 0, "cell names")
WIDTH = 1600  # pixels
HEIGHT = 900


def read_top(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"picture.py: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def combine(paths):
    """One layout with every top cell side by side, each named above it in drawn text."""
    combined = db.Layout()
    sources = [read_top(path) for path in paths]
    combined.dbu = sources[0][0].dbu
    top = combined.create_cell("picture")
    label_layer = combined.layer(LABEL_LAYER)
    tallest = max(cell.dbbox().height() for _, cell in sources)
    gap = max(0.1 * tallest, 5.0)
    font = db.TextGenerator.default_generator()

    x = 0.0
    for layout, cell in sources:
        box = cell.dbbox()
        copy = combined.create_cell(cell.name)
        copy.copy_tree(cell)
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        label_height = min(0.08 * tallest, box.width() / max(len(cell.name), 1) * 1.2)
        text = font.text(cell.name, combined.dbu, label_height / font.dheight())
        text.move(db.DVector(x, box.height() + 0.3 * label_height).to_itype(combined.dbu))
        top.shapes(label_layer).insert(text)
        x += box.width() + gap
    return combined


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: picture.py CELL.gds [CELL.gds ...] OUT.png")
    *sources, target = arguments
    missing = [path for path in sources if not Path(path).is_file()]
    if missing:
        sys.exit(f"picture.py: no such GDS file: {', '.join(missing)} (run make layout first)")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(combine(sources), False)
    view.max_hier()

    # KIT COLOURS
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties), True)
    else:
        print(f"picture.py: {properties} not found, using default colours", file=sys.stderr)
    label = lay.LayerPropertiesNode()
    label.source = f"{LABEL_LAYER.layer}/{LABEL_LAYER.datatype}@{index + 1}"
    label.fill_color = label.frame_color = 0xFFFFFF
    label.dither_pattern = 0
    view.insert_layer(view.end_layers(), label)

    view.zoom_fit()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), WIDTH, HEIGHT, 0, 1, 0, db.DBox(), False)
    print(f"picture.py: wrote {target} ({Path(target).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1:])
