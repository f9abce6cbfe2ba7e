#!/usr/bin/env python3
# ============================================================================
# plot_layout.py           PNG of a drawn cell
# ============================================================================
"""Write a PNG of a GDS's top cell: python3 plot_layout.py IN.gds OUT.png."""

import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown, sky130 GDS numbers, bottom to top
# ----------------------------------------------------------------------------
LAYERS = [
    ("dnwell",  64, 18, "#c0c0ff"),
    ("nwell",   64, 20, "#e0d0a0"),
    ("diff",    65, 20, "#40a040"),
    ("poly",    66, 20, "#d04040"),
    ("li1",     67, 20, "#a060c0"),
    ("met1",    68, 20, "#4060e0"),
    ("met2",    69, 20, "#e080c0"),
    ("met3",    70, 20, "#40c0c0"),
    ("capm",    89, 44, "#f0a000"),
    ("met4",    71, 20, "#808080"),
]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py IN.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(argv[1], True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        print(f"{argv[1]}: no top cell", file=sys.stderr)
        return 1
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    # 900 pixels along the cell's longer side
    box = layout.top_cell().dbbox()
    scale = 900 / max(box.width(), box.height())
    view.save_image(argv[2], max(200, round(box.width() * scale)),
                    max(200, round(box.height() * scale)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
