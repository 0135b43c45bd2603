#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_fine.py  Picture of the drawn fine cell
# ------------------------------------------------------------------------------------------------
"""Writes a PNG of build/layout/fine.gds (make layout first). Run with $PYTHON_EXE, which has the
klayout module: $PYTHON_EXE layout/plot_fine.py [gds] [png]."""

import sys

import klayout.lay as lay

# layer (GDS layer, datatype), fill colour, name
LAYERS = [
    ((1, 0), 0x2e8b57, "Activ"),
    ((5, 0), 0xd2691e, "GatPoly"),
    ((8, 0), 0x4169e1, "Metal1"),
    ((10, 0), 0xc0c0c0, "Metal2"),
    ((30, 0), 0x9370db, "Metal3"),
    ((50, 0), 0xdaa520, "Metal4"),
    ((67, 0), 0x708090, "Metal5"),
    ((36, 0), 0xff4500, "MIM"),
    ((126, 0), 0xb22222, "TopMetal1"),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/fine.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/fine_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = 1800
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    main()
