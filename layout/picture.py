#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# picture.py   PNG of a drawn block for the documents
# ---------------------------------------------------------------------------
import argparse

import klayout.lay as lay

# ---------------------------------------------------------------------------
# Layers shown, bottom to top
# ---------------------------------------------------------------------------
SHOWN = [
    ((64, 20), 0x8fbc8f, "nwell"), ((65, 20), 0x2e8b57, "diff"), ((65, 44), 0x6b8e23, "tap"),
    ((66, 20), 0xcc3333, "poly"), ((67, 20), 0x9370db, "li"), ((68, 20), 0x4169e1, "met1"),
    ((69, 20), 0xdaa520, "met2"), ((70, 20), 0x20b2aa, "met3"), ((89, 44), 0xb22222, "capm"),
    ((71, 20), 0x808080, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description="draw a GDS into a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=520)
    parser.add_argument("--height", type=int, default=1000)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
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
