#!/usr/bin/env python3
"""Place the channel's drawn leaves, and estimate each channel net's wire from their labelled ports."""

import argparse
import sys
from pathlib import Path

import gdstk

# PLACEMENT
# lower-left corner of each leaf's bounding box, in um. The core sits with its summing-node
# labels level with hp_network's, the switch driver in the gap between them beside the core's
# switch rows, and bias and test_mux under the core.
PLACEMENT = {
    "hp_network": (0.0, 0.0),
    "switch_driver": (201.0, 375.0),
    "core": (223.0, 280.0),
    "bias": (260.0, 170.0),
    "test_mux": (250.0, 40.0),
}
# the kit's three buffers, a few um across, taken as one point under the switch driver
SEQ_BUFFERS = (210.0, 360.0)

# CHANNEL NETS
# (cell, port) pins of each net between leaves, as spice/rishold.spice wires them
NETS = {
    "outp": [("core", "outp"), ("core", "rstn"), ("hp_network", "outp"), ("test_mux", "outp")],
    "outn": [("core", "outn"), ("core", "rstp"), ("hp_network", "outn"), ("test_mux", "outn")],
    "xinp": [("test_mux", "xinp"), ("hp_network", "xinp")],
    "xinn": [("test_mux", "xinn"), ("hp_network", "xinn")],
    "sump": [("hp_network", "sump"), ("core", "sump")],
    "sumn": [("hp_network", "sumn"), ("core", "sumn")],
    "vcm": [("bias", "vcm"), ("core", "vcm")],
    "nbias": [("bias", "nbias"), ("core", "nbias")],
    "ncas": [("bias", "ncas"), ("core", "ncas")],
    "pbias": [("bias", "pbias"), ("core", "pbias")],
    "ph": [("switch_driver", "ph"), ("core", "ph")],
    "phb": [("switch_driver", "phb"), ("core", "phb")],
    "dph": [("switch_driver", "dph"), ("core", "dph")],
    "dphb": [("switch_driver", "dphb"), ("core", "dphb")],
    "reset": [("seq_buffers", "reset"), ("switch_driver", "reset")],
    "test": [("seq_buffers", "test"), ("test_mux", "test")],
    "test_out_en": [("seq_buffers", "test_out_en"), ("test_mux", "test_out_en"), ("core", "boost")],
}

# WIRE
# met3 over substrate with its edges (Magic's sky130A rules: 12.4 aF/um2 and 41 aF/um an edge,
# 0.09 fF/um at 0.4 um wide), rounded up for a neighbour on one side
FF_PER_UM = 0.1
METALS = {68, 69, 70, 71, 72}


class FloorplanError(Exception):
    pass


def read_leaf(path, name):
    """Bounding box and port label positions of a leaf's top cell, in its own frame."""
    if not path.exists():
        raise FloorplanError(f"{name}: no layout at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise FloorplanError(f"{name}: {path} is not a layout ({error})")
    tops = [cell for cell in library.top_level() if cell.name == name]
    if not tops:
        raise FloorplanError(f"{name}: {path} has no top cell of that name")
    box = tops[0].bounding_box()
    ports = {}
    for label in tops[0].get_labels(depth=0):
        if label.layer in METALS:
            ports.setdefault(label.text, tuple(label.origin))
    return box, ports


def half_perimeter(points):
    if len(points) < 2:
        raise FloorplanError("a net needs two pins")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def pins(net, leaves):
    points = []
    for cell, port in NETS[net]:
        if cell == "seq_buffers":
            points.append(SEQ_BUFFERS)
            continue
        box, ports = leaves[cell]
        if port not in ports:
            raise FloorplanError(f"{cell} has no label {port}")
        x0, y0 = PLACEMENT[cell]
        points.append((x0 - box[0][0] + ports[port][0], y0 - box[0][1] + ports[port][1]))
    return points


def outline(leaves):
    boxes = []
    for cell, (box, _) in leaves.items():
        x0, y0 = PLACEMENT[cell]
        boxes.append((x0, y0, x0 + box[1][0] - box[0][0], y0 + box[1][1] - box[0][1]))
    for a, first in enumerate(boxes):
        for second in boxes[a + 1:]:
            if first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]:
                raise FloorplanError(f"leaves overlap: {first} and {second}")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)), boxes


def plot(leaves, boxes, extent, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 4.5 * (extent[3] - extent[1]) / (extent[2] - extent[0])))
    for cell, (x0, y0, x1, y1) in zip(leaves, boxes):
        axes.add_patch(plt.Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, linewidth=1))
        narrow = x1 - x0 < 40
        axes.text((x0 + x1) / 2, (y0 + y1) / 2, f"{cell}\n{x1 - x0:.0f} x {y1 - y0:.0f}", ha="center", va="center",
                  fontsize=5 if narrow else 7, rotation=90 if narrow else 0)
    axes.set_xlim(extent[0] - 5, extent[2] + 5)
    axes.set_ylim(extent[1] - 5, extent[3] + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"channel {extent[2] - extent[0]:.0f} x {extent[3] - extent[1]:.0f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--png", type=Path)
    args = parser.parse_args(argv)
    try:
        leaves = {cell: read_leaf(args.gds / f"{cell}.gds", cell) for cell in PLACEMENT}
        extent, boxes = outline(leaves)
        lengths = {net: half_perimeter(pins(net, leaves)) for net in NETS}
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")
    print("| Leaf | Width (um) | Height (um) |")
    print("|---|---|---|")
    for cell, (x0, y0, x1, y1) in zip(leaves, boxes):
        print(f"| {cell} | {x1 - x0:.1f} | {y1 - y0:.1f} |")
    width, height = extent[2] - extent[0], extent[3] - extent[1]
    print(f"\nchannel: {width:.1f} x {height:.1f} um, {width * height / 1e6:.3f} mm2\n")
    print("| Net | Wire (um) | Load (fF) |")
    print("|---|---|---|")
    for net, length in lengths.items():
        print(f"| {net} | {length:.0f} | {length * FF_PER_UM:.0f} |")
    if args.png:
        plot(leaves, boxes, extent, args.png)


if __name__ == "__main__":
    main()
