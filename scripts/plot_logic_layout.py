"""Logic layout plot from the flow's routed GDS, drawn with klayout's Python module: run it with $PYTHON_EXE."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "tt" / "results" / "asap7" / "nutiq_ctrl" / "base" / "6_final.gds"
PLOT = ROOT / "doc" / "plots" / "logic_layout.png"
SIZE = 600
LARGEST_BYTES = 150_000

# asap7 GDS layers of the routing, lowest first, so the upper metals are drawn over the lower ones.
# M1 is left out because inside the cells it is a uniform texture.
LAYERS = [
    ("M2", 20, "#1f77b4"),
    ("M3", 30, "#2ca02c"),
    ("M4", 40, "#d62728"),
    ("M5", 50, "#9467bd"),
    ("M6", 60, "#ff7f0e"),
    ("M7", 70, "#17becf"),
]
ROUTED = ("M2", "M3")


def color(text):
    return int(text.lstrip("#"), 16)


def plot(gds, png, size=SIZE):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no routed GDS {gds}; run make flow first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()

    # Each metal is a half-transparent solid fill. The cells' own outlines stay off, since
    # at this scale they hide the routing.
    layout = view.cellview(index).layout()
    found = [name for name, number, _ in LAYERS if layout.find_layer(db.LayerInfo(number, 0)) is not None]
    if not set(ROUTED) <= set(found):
        raise ValueError(f"{gds} has no routing on " + " and ".join(sorted(set(ROUTED) - set(found))))
    for name, number, hue in LAYERS:
        if name not in found:
            continue
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/0@{index + 1}"
        node.frame_color = color(hue)
        node.fill_color = color(hue)
        node.dither_pattern = 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), size, size, 0, 0, 0, db.DBox(), False)
    written = os.path.getsize(png)
    if written > LARGEST_BYTES:
        raise ValueError(f"{png} is {written} bytes, over {LARGEST_BYTES}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=PLOT)
    parser.add_argument("--size", type=int, default=SIZE, help="pixels a side")
    options = parser.parse_args(argv)
    written = plot(options.gds, options.out, options.size)
    print(f"{options.out}: {written} bytes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
