#!/usr/bin/env python3
"""Render the drawn SC biquad core to doc/sc_biquad_layout.png; this script generates that file."""

import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/sc_biquad.gds")
    parser.add_argument("png", nargs="?", default="doc/sc_biquad_layout.png")
    parser.add_argument("--longest", type=int, default=1400, help="pixels along the longer side")
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        print(f"layout_png: error: no layout at {args.gds}; run make layout first", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = klay.LayoutView()
    view.load_layout(args.gds)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = args.longest / max(box.width(), box.height())
    view.save_image(args.png, round(box.width() * scale), round(box.height() * scale))
    print(f"layout_png: wrote {args.png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
