#!/usr/bin/env python3
# Plot of the drawn delay line for the docs: python layout/plot.py build/layout/vcdl.gds doc/plots/layout_vcdl.png
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLOURS = {
    (64, 20): "#f4c7c3", (65, 20): "#7cb36b", (66, 20): "#c0392b", (67, 20): "#7f8cff",
    (68, 20): "#3498db", (69, 20): "#e884e8", (70, 20): "#f0a040", (71, 20): "#40b8b8", (89, 44): "#c8c800",
}


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("vcdl")
    figure, axes = plt.subplots(figsize=(16, 3.6))
    for (layer, datatype), colour in COLOURS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            xs = [point.x * layout.dbu for point in polygon.each_point_hull()]
            ys = [point.y * layout.dbu for point in polygon.each_point_hull()]
            axes.fill(xs, ys, color=colour, alpha=0.5, linewidth=0)
    box = top.bbox()
    axes.set_xlim(box.left * layout.dbu, box.right * layout.dbu)
    axes.set_ylim(box.bottom * layout.dbu, box.top * layout.dbu)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("Bridl delay line: two conditioning cells, cells 0 to 8 and dummy below, spare buffer and buffers above")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
