"""Routed logic picture"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 900
# kit layer, colour and stipple of the drawn layers, lowest first
LAYERS = [
    ("11/0", "active", 0x606060, 1),
    ("19/0", "M1", 0x3f7fff, 0),
    ("20/0", "M2", 0xff4040, 0),
    ("30/0", "M3", 0x40c040, 0),
    ("40/0", "M4", 0xffa020, 0),
    ("50/0", "M5", 0xc060ff, 0),
    ("60/0", "M6", 0x40e0e0, 0),
    ("70/0", "M7", 0xffff60, 0),
]


def progress(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "flow" / "orfs" / "results" / "asap7" / "dumrx_logic"
                        / "base" / "6_final.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "logic_layout.png")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"layout_plot: {arguments.gds} not found; run make flow first")

    # load the merged layout
    progress(f"reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.clear_layers()
    for source, name, colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = source
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Draw the shapes without cell frames or names, because a picture of a few hundred kilobytes
    # cannot show thousands of cell names legibly.
    view.set_config("background-color", "#000000")
    view.set_config("cell-box-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())
    progress(f"{top.name}: {box.width():.1f} by {box.height():.1f} um, {layout.cells()} cells in the layout")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), WIDTH, height)
    progress(f"wrote {arguments.out} ({arguments.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
