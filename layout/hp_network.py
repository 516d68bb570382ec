import math
import sys
from pathlib import Path

import gdstk

from draw import (BUILD, CAPM, LABEL, MET1, MET2, MET3, MET4, RPM, VIA3, boxes, centred, generate, grid, rect,
                  tap_contact, tap_strip, via1, via2, via3)

MET5 = (72, 20)
VIA4 = (71, 44)
URPM = (79, 20)
LABEL_MET5 = (72, 5)

# DEVICE KINDS
# name: (generator, w, l)
RESISTORS = {"rf": ("res_xhigh_po_0p35", 0.35, 135)}  # every segment of XRFP and XRFN, and the two dummies

# UNIT ARRAY
# Cf is two half units a side, so that every group of units, Cin and Cf of both sides, has its
# centroid at the array's centre. Columns are sides p, n, n, p, eleven rows high.
UNIT = 35.165  # capm side of one 2.5 pF unit
EDGE = 0.5  # bottom plate beyond capm
GAP = 1.0  # between bottom plates in a column
CHANNEL = 6.0
# Dummies are strips 10 um deep and a unit long, which give every outer unit a capm and plate edge
# at the same gap as inside the array. Deeper ones would add area and nothing else.
DUMMY = 10.0
OUTER = 1.5  # dummy capm from the outer edge of the vss sheet, room for its shorting vias
PLATE = UNIT + 2 * EDGE
ROWS = 11
SIDES = "pnnp"
# Cf sits three rows off the centre, where its spread in y (9 rows squared) is closest to Cin's (11)
FEEDBACK = {(0, 2): "p", (3, 8): "p", (1, 8): "n", (2, 2): "n"}
FEEDBACK_OUTPUT = {"p": "outn", "n": "outp"}

# CHANNELS
# B channels carry the inputs and outputs in met2, T channels the summing nodes in met4 and nothing else.
# Every column of units lies between a B and a T channel, so no summing-node track runs beside an input
# or output track anywhere in the array.
CHANNEL_KINDS = "BTBTB"
TRACKS = {  # (channel, net): track centre from the channel's left edge
    (0, "xinp"): 4.0, (0, "outn"): 2.0,
    (2, "xinn"): 2.0, (2, "outp"): 4.0,
    (4, "xinp"): 2.0, (4, "outn"): 4.0,
    (1, "sump"): 1.7, (1, "sumn"): 4.3,
    (3, "sumn"): 1.7, (3, "sump"): 4.3,
}
TRACK = 1.0
TAB = 2.0

# RF
RF_PATTERN = "pnnp"  # repeated six times, so that each side's segments have one centroid
RF_PITCH = 2.0
RF_LAND = 70.0  # via1 landing beyond each head, from the segment's centre


def plate_cell(library, name, width, height):
    """One MIM plate: met3 under it, capm, its met4 top plate and the via3 field, origin at capm's corner."""
    cell = library.new_cell(name)
    rect(cell, MET3, -EDGE, -EDGE, width + EDGE, height + EDGE)
    rect(cell, CAPM, 0, 0, width, height)
    rect(cell, MET4, 0.195, 0.195, width - 0.195, height - 0.195)
    columns, rows = int((width - 1.0) // 0.4) + 1, int((height - 1.0) // 0.4) + 1
    x_start, y_start = grid((width - (columns - 1) * 0.4) / 2), grid((height - (rows - 1) * 0.4) / 2)
    for i in range(columns):
        for j in range(rows):
            centred(cell, VIA3, x_start + i * 0.4, y_start + j * 0.4, 0.2, 0.2)
    return cell


def via4(cell, x, y):
    centred(cell, MET4, x, y, 1.18, 1.18)
    centred(cell, VIA4, x, y, 0.8, 0.8)
    centred(cell, MET5, x, y, 1.6, 1.6)


def stack(cell, x, y, top_layer):
    """Vias from met1 up to top_layer at one point."""
    via1(cell, x, y)
    via2(cell, x, y)
    centred(cell, MET3, x, y, 0.6, 0.6)  # met3's minimum area
    if top_layer in (MET4, MET5):
        via3(cell, x, y)
    if top_layer == MET5:
        via4(cell, x, y)


def label(cell, net, layer, x, y):
    texttype = LABEL_MET5 if layer == MET5 else LABEL[layer]
    cell.add(gdstk.Label(net, (x, y), layer=texttype[0], texttype=texttype[1]))


def build(path):
    kinds = generate(BUILD / "layout" / "hp_network", {}, RESISTORS)
    library = gdstk.Library("rishold", unit=1e-6, precision=1e-9)
    top = library.new_cell("hp_network")
    for kind in kinds.values():
        library.add(kind.cell)
    unit = plate_cell(library, "hp_unit", UNIT, UNIT)
    dummy_side = plate_cell(library, "hp_dummy_side", DUMMY, UNIT)
    dummy_end = plate_cell(library, "hp_dummy_end", UNIT, DUMMY)
    dummy_corner = plate_cell(library, "hp_dummy_corner", DUMMY, DUMMY)

    # FLOORPLAN
    frame = OUTER + DUMMY + EDGE
    channel_x = [frame + k * (PLATE + CHANNEL) for k in range(5)]
    column_x = [x + CHANNEL for x in channel_x[:4]]
    right = channel_x[4] + CHANNEL + frame
    y_inputs = {"xinp": 1.0, "xinn": 3.0}
    band_bottom = 5.0
    row_y = [band_bottom + frame + GAP + r * (PLATE + GAP) for r in range(ROWS)]
    band_top = row_y[-1] + PLATE + GAP
    strip = band_top + frame  # bottom of the top strip
    y_outputs = {"outn": strip + 1.0, "outp": strip + 2.5}  # met1, under the sheet
    y_sump, y_sumn = strip + 2.0, strip + 5.0  # met5 and met4, over the sheet
    sheet_top = strip + 7.0

    # VSS SHEET
    # One met3 net under the dummies, down both sides, along the T channels and over the top strip. In
    # the T channels and the strip it lies under every summing-node track, so that the output and input
    # tracks in met1 and met2 and the substrate see vss, never a summing node.
    rect(top, MET3, 0, band_bottom, right, band_bottom + frame)
    rect(top, MET3, 0, band_bottom, frame, sheet_top)
    rect(top, MET3, right - frame, band_bottom, right, sheet_top)
    rect(top, MET3, 0, band_top, right, sheet_top)
    for k, channel_kind in enumerate(CHANNEL_KINDS):
        if channel_kind == "T":
            rect(top, MET3, channel_x[k] + 0.9, band_bottom + frame, channel_x[k] + CHANNEL - 0.9, band_top)

    # DUMMY RING
    # Each dummy's top plate is tied to the sheet through via3 beside its capm, on the side away from
    # the array.
    def dummy(cell, x, y, width, height, outward):
        top.add(gdstk.Reference(cell, (x, y)))
        if outward in "lr":
            edge = x if outward == "l" else x + width
            sign = -1 if outward == "l" else 1
            rect(top, MET4, edge - sign * 0.5, y + 0.195, edge + sign * 0.7, y + height - 0.195)
            for n in range(int((height - 1.0) // 2.0) + 1):
                centred(top, VIA3, edge + sign * 0.5, y + 0.5 + n * 2.0, 0.2, 0.2)
        else:
            edge = y if outward == "b" else y + height
            sign = -1 if outward == "b" else 1
            rect(top, MET4, x + 0.195, edge - sign * 0.5, x + width - 0.195, edge + sign * 0.7)
            for n in range(int((width - 1.0) // 2.0) + 1):
                centred(top, VIA3, x + 0.5 + n * 2.0, edge + sign * 0.5, 0.2, 0.2)

    low, high = band_bottom + OUTER, band_top + EDGE
    for r in range(ROWS):
        dummy(dummy_side, OUTER, row_y[r] + EDGE, DUMMY, UNIT, "l")
        dummy(dummy_side, right - OUTER - DUMMY, row_y[r] + EDGE, DUMMY, UNIT, "r")
    for c in range(4):
        dummy(dummy_end, column_x[c] + EDGE, low, UNIT, DUMMY, "b")
        dummy(dummy_end, column_x[c] + EDGE, high, UNIT, DUMMY, "t")
    for x, y, outward in ((OUTER, low, "b"), (right - OUTER - DUMMY, low, "b"), (OUTER, high, "t"),
                          (right - OUTER - DUMMY, high, "t")):
        dummy(dummy_corner, x, y, DUMMY, DUMMY, outward)

    # ACTIVE UNITS
    # Every unit has its bottom-plate tab on its B side and its top-plate tab on its T side. Tabs on
    # the left of a B channel sit in the lower quarter of the row and those on the right in the upper,
    # so that tabs crossing to the far track never meet.
    spans = {}  # (channel, net): [y]
    for c in range(4):
        side = SIDES[c]
        left_b = c % 2 == 1  # columns 1 and 3 have their B channel on the right
        b_channel = c + 1 if left_b else c
        t_channel = c if left_b else c + 1
        for r in range(ROWS):
            x0, y0 = column_x[c], row_y[r]
            top.add(gdstk.Reference(unit, (x0 + EDGE, y0 + EDGE)))
            bottom_net = FEEDBACK_OUTPUT[side] if FEEDBACK.get((c, r)) else f"xin{side}"
            top_net = f"sum{side}"

            # bottom plate to its track
            track = channel_x[b_channel] + TRACKS[b_channel, bottom_net]
            y_tab = grid(y0 + PLATE * (0.25 if left_b else 0.75))
            edge = x0 + PLATE if left_b else x0
            reach = track + (TRACK / 2 + 0.1) * (1 if left_b else -1)
            rect(top, MET3, edge, y_tab - TAB / 2, reach, y_tab + TAB / 2)
            for dy in (-0.5, 0.5):
                via2(top, track, y_tab + dy)
            spans.setdefault((b_channel, bottom_net), []).append(y_tab)

            # top plate to its track
            track = channel_x[t_channel] + TRACKS[t_channel, top_net]
            y_tab = grid(y0 + PLATE / 2)
            inner = x0 + EDGE + UNIT - 1.0 if not left_b else x0 + EDGE + 1.0
            reach = track + (TRACK / 2) * (1 if not left_b else -1)
            rect(top, MET4, inner, y_tab - TAB / 2, reach, y_tab + TAB / 2)
            spans.setdefault((t_channel, top_net), []).append(y_tab)

    # CHANNEL TRACKS
    # inputs down to the bottom strip, outputs and summing nodes up to the top strip
    track_x = {(k, net): channel_x[k] + TRACKS[k, net] for k, net in spans}
    for (k, net), ys in spans.items():
        x = track_x[k, net]
        if net.startswith("xin"):
            rect(top, MET2, x - TRACK / 2, y_inputs[net] - 0.2, x + TRACK / 2, max(ys) + 1.0)
            via2(top, x, y_inputs[net])
        elif net.startswith("out"):
            rect(top, MET2, x - TRACK / 2, min(ys) - 1.0, x + TRACK / 2, y_outputs[net] + 0.2)
            via1(top, x, y_outputs[net])
        elif net == "sump":
            rect(top, MET4, x - TRACK / 2, min(ys) - 1.0, x + TRACK / 2, y_sump)
            via4(top, x, y_sump)
        else:
            rect(top, MET4, x - TRACK / 2, min(ys) - 1.0, x + TRACK / 2, y_sumn + TRACK / 2)

    # RF
    # Segments lie across the top of the block, centred on x_rf, with their heads east and west. The
    # sides' chains start (summing node) and end (output) at the east heads; a chain's neighbours on
    # a head are joined in met1, those with the other side's segments between them in met2.
    kind = kinds["res_rf"]
    x_rf = right - 81.0
    ring_bottom = strip + 6.0
    positions = list(range(-1, 25))
    y_rf = {k: ring_bottom + 2.25 + (k + 1) * RF_PITCH for k in positions}
    ring_top = y_rf[24] + 0.635 + 1.2 + 0.41
    for k in positions:
        top.add(gdstk.Reference(kind.cell, (x_rf, y_rf[k]), rotation=math.pi / 2))
    # one implant over the row, since 0.84 um of spacing would not fit between segments
    for layer in (URPM, RPM):
        for (a, b), (c, d) in boxes(kind.cell, layer):
            rect(top, layer, x_rf - d, y_rf[-1] + a, x_rf - b, y_rf[24] + c)

    (_, bottom_far), (_, bottom_near) = kind.ends[0]  # the generator's south head, east after the turn
    head_in, head_out = -bottom_near, -bottom_far

    def pad(k, sign):
        return (x_rf + sign * head_in, y_rf[k] - 0.125, x_rf + sign * head_out, y_rf[k] + 0.125)

    def landing(k, sign, x):
        rect(top, MET1, x_rf + sign * (head_out - 0.05), y_rf[k] - 0.16, x + sign * 0.2, y_rf[k] + 0.16)

    # the joints are labelled with the schematic's names, which the channel's decks set at start-up
    chains = {side: [k for k in range(24) if RF_PATTERN[k % 4] == side] for side in "pn"}
    for side, chain in chains.items():
        for n in range(11):
            a, b = chain[n], chain[n + 1]
            sign = -1 if n % 2 == 0 else 1  # west heads after even segments
            y_joint = (y_rf[a] + y_rf[b]) / 2
            if b - a == 1:
                rect(top, MET1, *pad(a, sign)[:2], pad(b, sign)[2], pad(b, sign)[3])
                label(top, f"rf{side}{n + 1}", MET1, x_rf + sign * (head_in + head_out) / 2, y_joint)
            else:
                x = x_rf + sign * RF_LAND
                for k in (a, b):
                    landing(k, sign, x)
                    via1(top, x, y_rf[k])
                rect(top, MET2, x - 0.16, y_rf[a], x + 0.16, y_rf[b])
                label(top, f"rf{side}{n + 1}", MET2, x, y_joint)

    # substrate ring, tied to the sheet below it
    x_west, x_east = x_rf - RF_LAND - 1.41, x_rf + RF_LAND + 1.41
    tap_strip(top, x_west, ring_bottom, x_east, ring_bottom + 0.41, False)
    tap_strip(top, x_west, ring_top - 0.41, x_east, ring_top, False)
    tap_strip(top, x_west, ring_bottom + 0.41, x_west + 0.41, ring_top - 0.41, False)
    tap_strip(top, x_east - 0.41, ring_bottom + 0.41, x_east, ring_top - 0.41, False)
    for x in (x_rf - 60.0, x_rf, x_rf + 60.0):
        tap_contact(top, x, ring_bottom + 0.205)
        via1(top, x, ring_bottom + 0.205)
        via2(top, x, ring_bottom + 0.205)
    for k in (-1, 24):
        for sign, x in ((-1, x_west + 0.205), (1, x_east - 0.205)):
            tap_contact(top, x, y_rf[k])
            landing(k, sign, x)

    # TOP STRIP
    # Summing nodes in met4 and met5 over the sheet, outputs in met1 under it. sump runs in met5 because
    # its two T tracks lie outside sumn's.
    sump_x, sumn_x = x_rf + 73.0, x_rf + 75.5
    output_x = {"outp": x_rf + 78.0, "outn": x_rf + 80.0}
    ends = {"outn": 23, "outp": 22}
    x_first = {net: min(x for (_, name), x in track_x.items() if name == net) for _, net in track_x}
    rect(top, MET5, x_first["sump"] - 0.8, y_sump - 0.8, right, y_sump + 0.8)
    rect(top, MET4, x_first["sumn"] - TRACK / 2, y_sumn - TRACK / 2, right, y_sumn + TRACK / 2)
    rect(top, MET5, sump_x - 0.8, y_sump, sump_x + 0.8, y_rf[0])
    rect(top, MET4, sumn_x - TRACK / 2, y_sumn, sumn_x + TRACK / 2, y_rf[1])
    landing(0, 1, sump_x)
    stack(top, sump_x, y_rf[0], MET5)
    landing(1, 1, sumn_x)
    stack(top, sumn_x, y_rf[1], MET4)
    for net, x in output_x.items():
        rect(top, MET1, x_first[net] - 0.3, y_outputs[net] - 0.3, x + 0.3, y_outputs[net] + 0.3)
        via1(top, x, y_outputs[net])
        rect(top, MET2, x - 0.2, y_outputs[net], x + 0.2, y_rf[ends[net]])
        via1(top, x, y_rf[ends[net]])
        landing(ends[net], 1, x)

    # INPUT STRIP
    for net, y in y_inputs.items():
        x_last = max(x for (_, name), x in track_x.items() if name == net)
        rect(top, MET3, 0, y - TRACK / 2, x_last + 0.3, y + TRACK / 2)

    # PORTS
    # inputs and vss on the west edge, towards test_mux; summing nodes and outputs on the east edge
    label(top, "xinp", MET3, 0.5, y_inputs["xinp"])
    label(top, "xinn", MET3, 0.5, y_inputs["xinn"])
    label(top, "sump", MET5, right - 0.8, y_sump)
    label(top, "sumn", MET4, right - 0.5, y_sumn)
    label(top, "outp", MET2, output_x["outp"], y_rf[ends["outp"]] - 10.0)
    label(top, "outn", MET2, output_x["outn"], y_rf[ends["outn"]] - 10.0)
    label(top, "vss", MET3, 0.75, (band_bottom + band_top) / 2)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    box = top.bounding_box()
    print(f"hp_network: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um -> {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "gds" / "hp_network.gds")
