#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# picture.py   PNG of drawn blocks for the documents
# ---------------------------------------------------------------------------
import argparse
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP = 40.0               # um between blocks side by side

# ---------------------------------------------------------------------------
# Layers shown, bottom to top
# ---------------------------------------------------------------------------
SHOWN = [
    ((64, 20), 0x8fbc8f, "nwell"), ((65, 20), 0x2e8b57, "diff"), ((65, 44), 0x6b8e23, "tap"),
    ((66, 20), 0xcc3333, "poly"), ((67, 20), 0x9370db, "li"), ((68, 20), 0x4169e1, "met1"),
    ((69, 20), 0xdaa520, "met2"), ((70, 20), 0x20b2aa, "met3"), ((89, 44), 0xb22222, "capm"),
    ((71, 20), 0x808080, "met4"),
]


def side_by_side(paths, output):
    """One GDS holding the blocks left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        block = layout.create_cell(source.top_cell().name)
        block.copy_tree(source.top_cell())
        box = block.dbbox()
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + GAP
    layout.write(str(output))


def main():
    parser = argparse.ArgumentParser(description="draw one GDS, or several side by side, into a PNG")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=520)
    parser.add_argument("--height", type=int, default=1000)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    folder = tempfile.TemporaryDirectory()
    gds = arguments.gds[0]
    if len(arguments.gds) > 1:
        gds = Path(folder.name) / "blocks.gds"
        side_by_side(arguments.gds, gds)
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), color, name in SHOWN:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 0 if name in ("capm", "diff") else 5
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
