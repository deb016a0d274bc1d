"""Render a drawn cell to a PNG for the documentation (doc/img/CELL.png from build/gds/CELL.gds).

Run with the Python that has the klayout module:  $PYTHON_EXE scripts/layout_png.py biera_caparray
"""

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# sky130 gds layer and datatype, colour and KLayout stipple, drawn from the bottom up
LAYERS = [
    ((68, 20), 0x3050d0, 5, "metal1"),
    ((69, 20), 0xd040d0, 9, "metal2"),
    ((70, 20), 0x40b0b0, 3, "metal3"),
    ((89, 44), 0xf0a000, 0, "capm"),
    ((71, 20), 0x30a030, 1, "metal4"),
    ((72, 20), 0xc03030, 13, "metal5"),
]


def render(cell, width):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    out = ROOT / "doc" / "img" / f"{cell}.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    render(args.cell, args.width)


if __name__ == "__main__":
    main()
