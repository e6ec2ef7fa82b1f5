#!/usr/bin/env python3
"""Picture of the drawn oscillator core for the documents."""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/gds/vco_core.gds"
PICTURE = ROOT / "doc/plots/vco_core_layout.png"

# drawn from the bottom up, so the caps' top plates stay visible over the devices
LAYERS = (
    ("NWell", (31, 0), "#c8e6c9"),
    ("Activ", (1, 0), "#66bb6a"),
    ("GatPoly", (5, 0), "#e53935"),
    ("Metal1", (8, 0), "#1e88e5"),
    ("Metal2", (10, 0), "#8e24aa"),
    ("Metal3", (30, 0), "#00acc1"),
    ("Metal4", (50, 0), "#fb8c00"),
    ("Metal5", (67, 0), "#9e9e9e"),
    ("TopMetal1", (126, 0), "#ffd54f"),
)


def polygons(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]


def main():
    if not LAYOUT.is_file():
        sys.exit(f"no layout at {LAYOUT.relative_to(ROOT)}: run make layout first")
    layout = db.Layout()
    layout.read(str(LAYOUT))
    cell = layout.cell("vco_core")
    if cell is None:
        sys.exit(f"{LAYOUT.relative_to(ROOT)} has no cell vco_core")
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(5.0, 5.0 * box.height() / box.width() + 0.4), dpi=120)
    for name, number, colour in LAYERS:
        shapes = polygons(layout, cell, number)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("µm")
    axes.set_title(f"vco_core as drawn: {box.width():.1f} × {box.height():.1f} µm, {box.width() * box.height():,.0f} µm²",
                   fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PICTURE, metadata={"Comment": "build/gds/vco_core.gds drawn by scripts/plot_layout.py"})
    print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
