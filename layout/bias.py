import sys
from pathlib import Path

import gdstk

from draw import (BUILD, CLEARANCE, COLUMN_PITCH, DEVICE_GAP, LEFT_MARGIN, MET1, MET2, MET3, MET4,
                  NWELL, RING, RPM, STUB, TRACK, TRACK_PITCH, Row, bus_column, generate, loose_tracks, mim,
                  place_mos, rect, tap_contact, tap_strip, via1, via3, wide_resistor)

# DEVICE KINDS
# name: (kit device, w per finger, l, fingers)
MOS = {
    "unit": ("nfet_01v8", 12, 5, 1),  # each half of XMN0, and its dummies
    "cascode": ("nfet_01v8_lvt", 7, 1.5, 2),  # XMN0C
    "diode": ("nfet_01v8", 0.6, 4, 1),  # XMN4
    "load": ("pfet_01v8_lvt", 9, 6, 1),  # XMP4
}
# name: (generator, w, l)
RESISTORS = {"divider": ("res_high_po_0p35", 0.35, 30)}  # a tenth of XRTOP or XRBOT
SEGMENTS = 10  # of each divider resistor
FILTER_LENGTH = 15.0  # XRF, res_high_po of w 1
FILTER_CAP, VCM_CAP = 10.0, 20.0  # XCF, XCVCM
SEGMENT_PITCH = 2.0
LINK_PITCH = 0.66
CAP_GAP = 3.0
FILTER_GAP = 3.0  # XRF's implant to the divider's

PORTS = "iref vcm nbias ncas pbias vdd vss".split()
# vss nearest the cell, so that the capacitors' bottom plates reach it in met3 without crossing a column
BUS = ["vss", "vcm", "nbias", "iref", "ncas", "pbias", "vdd"]


def resistor_row(kinds, top):
    """XRF, then the divider: dummy, XRTOP and XRBOT segments interleaved A B A B ..., dummy. Each resistor's
    segments are chained on met2 links above and below the row, one link track per resistor on each side,
    so that both ends of each resistor are at the bottom."""
    row = Row("resistors", [])
    x = LEFT_MARGIN + 0.8
    row.shapes.append(lambda y, x=x: wide_resistor(top, x, y, FILTER_LENGTH))
    filter_top = FILTER_LENGTH + 2 * 2.08
    row.down.append(("iref", x, 0.5))
    row.up.append(("nbias", x, filter_top - 0.5))

    kind = kinds["res_divider"]
    dy = -kind.y0
    (bottom_pad, top_pad) = kind.ends
    pad_low, pad_high = bottom_pad[1][1] + dy - 0.3, top_pad[0][1] + dy + 0.3
    first = x + 0.8 + FILTER_GAP
    centres = [first + n * SEGMENT_PITCH for n in range(2 * SEGMENTS + 2)]
    for cx in centres:
        row.shapes.append(lambda y, cx=cx: top.add(gdstk.Reference(kind.cell, (cx, y + dy))))
    rpm = kind.cell.get_polygons(layer=RPM[0], datatype=RPM[1])[0].bounding_box()
    row.shapes.append(lambda y: rect(top, RPM, centres[0] + rpm[0][0], y + dy + rpm[0][1], centres[-1] + rpm[1][0], y + dy + rpm[1][1]))

    # dummies shorted across their bodies, to vss
    for cx in (centres[0], centres[-1]):
        row.shapes.append(lambda y, cx=cx: rect(top, MET1, cx - 0.125, y + pad_low, cx + 0.125, y + pad_high))
        row.down.append(("vss", cx, pad_low))

    # XRTOP's links on the inner tracks, XRBOT's on the outer ones
    link_above = kind.top + dy + 0.5
    link_below = kind.bottom + dy - 0.5
    for offset, (start, end) in enumerate((("vdd", "vcm"), ("vcm", "vss"))):
        segments = centres[1 + offset:1 + 2 * SEGMENTS:2]
        for n, (a, b) in enumerate(zip(segments, segments[1:])):
            above = n % 2 == 0
            track = link_above + offset * LINK_PITCH if above else link_below - offset * LINK_PITCH
            pad_y = pad_high if above else pad_low
            row.shapes.append(lambda y, a=a, b=b, track=track, pad_y=pad_y: link(top, a, b, y + pad_y, y + track))
        row.down.append((start, segments[0], pad_low))
        row.down.append((end, segments[-1], pad_low))
    row.low = min(kind.bottom + dy, -0.2) - 0.5 - LINK_PITCH - 0.3
    row.high = max(kind.top + dy, filter_top + 0.2) + 0.5 + LINK_PITCH + 0.3
    row.right = centres[-1] + 2.0
    return row


def link(top, a, b, pad_y, track_y):
    for x in (a, b):
        rect(top, MET1, x - STUB / 2, min(pad_y, track_y), x + STUB / 2, max(pad_y, track_y))
        via1(top, x, track_y)
    rect(top, MET2, a, track_y - TRACK / 2, b, track_y + TRACK / 2)


def mos_row(name, kinds, top, entries, ring):
    row = Row(name, entries, ring)
    x = LEFT_MARGIN
    for entry in entries:
        x = place_mos(row, kinds, x, *entry, top) + DEVICE_GAP
    row.right = x + 1.5
    return row


def build(path):
    kinds = generate(BUILD / "layout" / "bias", MOS, RESISTORS)
    library = gdstk.Library("rishold", unit=1e-6, precision=1e-9)
    top = library.new_cell("bias")
    for kind in kinds.values():
        library.add(kind.cell)

    # ROWS
    # XMN0's two units common-centroid between dummies with its cascode and XMN4, then the resistors and XMP4
    dummy = ("unit", ["vss", "vss"], "vss")
    rows = [
        mos_row("nmos", kinds, top, [dummy, ("unit", ["vss", "ref"], "iref"), ("unit", ["ref", "vss"], "iref"), dummy,
                                     ("cascode", ["iref", "ref", "iref"], "vcm"), ("diode", ["ncas", "vss"], "ncas")], "p"),
        resistor_row(kinds, top),
        mos_row("pmos", kinds, top, [("load", ["vdd", "ncas"], "pbias")], "n"),
    ]
    rows[0].up.append(("vss", 1.0, None))
    rows[2].up.append(("vdd", 1.0, None))

    # CHANNELS
    tracks = {}  # net: [(y, x_from, x_to)]

    def channel(y, below, below_base, ring_top, above, above_base):
        lower = list(dict.fromkeys(net for net, *_ in below))
        upper = list(dict.fromkeys(net for net, *_ in above))
        where = {}
        y_track = y + 0.8
        for group, nets in (("low", lower), ("high", upper)):
            for net in nets:
                where[group, net] = y_track
                y_track += TRACK_PITCH
            y_track += 0.3 if nets else 0
        spans = {}
        for group, terminals, base in (("low", below, below_base), ("high", above, above_base)):
            for net, x, rel in terminals:
                yt = where[group, net]
                y_from = base + rel if rel is not None else ring_top
                rect(top, MET1, x - STUB / 2, min(y_from, yt), x + STUB / 2, max(y_from, yt))
                via1(top, x, yt)
                spans.setdefault((group, net), []).append(x)
        for (group, net), xs in spans.items():
            tracks.setdefault(net, []).append((where[group, net], min(xs), max(xs)))
        return y_track + 0.2

    # STACK
    # each row's base is fixed before the channel below it is wired, since the channel's height sets it
    y = 0.0
    previous, previous_base, previous_ring_top = None, 0.0, None
    well = None
    for row in rows:
        lower = previous.up if previous else []
        upper = row.down
        count = len(dict.fromkeys(n for n, *_ in lower)) + len(dict.fromkeys(n for n, *_ in upper))
        channel_top = y + 0.8 + count * TRACK_PITCH + 0.6 + 0.2
        ring_bottom = channel_top if row.ring else None
        base = (channel_top + RING + CLEARANCE if row.ring else channel_top + CLEARANCE) - row.low
        channel(y, lower, previous_base, previous_ring_top, upper, base)
        for shape in row.shapes:
            shape(base)
        y = base + row.high + CLEARANCE
        previous_ring_top = None
        if row.ring:
            right = row.right
            tap_strip(top, 0.0, ring_bottom, right, ring_bottom + RING, row.ring == "n")
            tap_strip(top, 0.0, y, right, y + RING, row.ring == "n")
            tap_strip(top, 0.0, ring_bottom + RING, RING, y, row.ring == "n")
            tap_strip(top, right - RING, ring_bottom + RING, right, y, row.ring == "n")
            tap_contact(top, 1.0, y + RING / 2)
            previous_ring_top = y + RING / 2
            if row.ring == "n":
                well = (-0.6, ring_bottom - 0.6, right + 0.6, y + RING + 0.6)
            y += RING
        previous, previous_base = row, base
    y = channel(y, previous.up, previous_base, previous_ring_top, [], 0.0)
    rect(top, NWELL, *well)

    # CAPACITORS
    # XCF and XCVCM beside XMP4. Their bottom plates join on met3 and reach the vss column at XCF's middle.
    # Each top plate leaves on met4 near its top edge for its own column, XCVCM's above XCF.
    column_x = {net: -2.0 - n * COLUMN_PITCH for n, net in enumerate(BUS)}
    cap_x = rows[2].right + CAP_GAP
    cap_y = well[1] + 0.6
    plates = {}
    for net, side in (("nbias", FILTER_CAP), ("vcm", VCM_CAP)):
        rect(top, MET3, cap_x - 0.2, cap_y - 0.2, cap_x + side + 0.2, cap_y + side + 0.2)
        mim(top, cap_x, cap_y, side)
        rect(top, MET4, column_x[net] - 0.2, cap_y + side - 1.2, cap_x + 1.2, cap_y + side - 0.2)
        via3(top, column_x[net], cap_y + side - 0.7)
        plates.setdefault(net, []).append(cap_y + side - 0.7)
        cap_x += side + CAP_GAP
    strap_y = cap_y + FILTER_CAP / 2
    rect(top, MET3, column_x["vss"], strap_y - 1.0, cap_x - VCM_CAP - CAP_GAP, strap_y + 1.0)
    plates["vss"] = [strap_y]

    # BUS
    for net in BUS:
        ys = [yt for yt, *_ in tracks.get(net, [])] + plates.get(net, [])
        bus_column(top, net, column_x[net], tracks.get(net, []), extra=plates.get(net, []), label_y=(min(ys) + max(ys)) / 2)
    loose_tracks(top, tracks, BUS)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    box = top.bounding_box()
    print(f"bias: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um -> {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "gds" / "bias.gds")
