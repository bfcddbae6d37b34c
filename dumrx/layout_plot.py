"""Routed logic picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
WIDTH = 900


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

    # load the merged layout with the kit's layer colours
    progress(f"reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(PLATFORM / "KLayout" / "asap7.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Draw the shapes without cell frames or names, because a few hundred kilobytes cannot show
    # thousands of cell names legibly.
    view.set_config("background-color", "#ffffff")
    view.set_config("cell-box-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())
    progress(f"{top.name}: {box.width():.1f} by {box.height():.1f} um, {layout.cells()} cells in the layout")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(arguments.out), WIDTH, height, 0, 0, 0, db.DBox(), True)
    progress(f"wrote {arguments.out} ({arguments.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
