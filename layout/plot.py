#!/usr/bin/env python3
"""Draw the delay line's GDS into doc/plots/layout.png with the PDK's KLayout colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "simq_delay_line.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"plot: {gds} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    margin = 0.02 * box.width()
    target = box.enlarged(db.DVector(margin, margin))
    height = max(200, int(args.width * target.height() / target.width()))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, target, False)
    print(f"plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
