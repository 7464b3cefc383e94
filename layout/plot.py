#!/usr/bin/env python3
"""A PNG of a drawn block: python3 layout/plot.py build/gds/bias_core.gds doc/img/bias_core_layout.png"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

# drawn layers, bottom to top, with a colour each
LAYERS = [((31, 0), "NWell", "#b8e0b8"), ((1, 0), "Activ", "#30a030"), ((128, 0), "PolyRes", "#ff9a40"),
          ((5, 0), "GatPoly", "#d03030"), ((8, 0), "Metal1", "#3050ff"), ((10, 0), "Metal2", "#c8a000"),
          ((30, 0), "Metal3", "#00a8a8"), ((50, 0), "Metal4", "#a030a0"), ((67, 0), "Metal5", "#707070"),
          ((36, 0), "MIM", "#202020"), ((126, 0), "TopMetal1", "#ff8080")]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(7, 7.5))
    for (number, datatype), name, colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        patches = []
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            patches.append(Rectangle((box.left / 1000, box.bottom / 1000), box.width() / 1000, box.height() / 1000))
            shapes.next()
        axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor=colour, alpha=0.45, linewidth=0.2))
        axes.plot([], [], "s", color=colour, label=name)
    box = top.bbox()
    axes.set_xlim(box.left / 1000 - 2, box.right / 1000 + 2)
    axes.set_ylim(box.bottom / 1000 - 2, box.top / 1000 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name.replace('_', ' ')} as drawn, {box.width() / 1000:.0f} um x {box.height() / 1000:.0f} um")
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
