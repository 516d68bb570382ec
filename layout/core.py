import sys
from pathlib import Path

import gdstk

from draw import (BUILD, COLUMN_PITCH, MET3, MET4, NWELL, Row, Stack, bus_column, generate, loose_tracks, mim,
                  place_row, rect, tie_rings, via2, via3)

# DEVICE KINDS
# name: (kit device, w per finger, l, fingers)
MOS = {
    "sink": ("nfet_01v8", 12, 5, 1),  # m unit of XMT, XMN1, XMET and XM6P/N
    "pair": ("nfet_01v8_lvt", 7, 1.5, 2),  # m unit of XM1P/N and XMN1C
    "cmfb": ("nfet_01v8_lvt", 7, 1.5, 1),  # half of XMEA/B, so that each pair is two by two
    "cascode": ("nfet_01v8", 4.4, 0.5, 2),  # XM7P/N
    "kick_sink": ("nfet_01v8", 6.7, 5, 1),  # XMKN
    "starter": ("nfet_01v8", 1, 2, 1),  # XMSP/N
    "kick_cap": ("nfet_01v8", 12, 10, 1),  # m unit of XCK
    "inverter_n": ("nfet_01v8", 0.5, 0.15, 1),  # XMIN
    "boost_n": ("nfet_01v8_lvt", 4, 0.15, 1),  # XMBNP/N
    "switch_n": ("nfet_01v8_lvt", 2, 0.35, 1),  # half of XN, all of XND
    "load": ("pfet_01v8_lvt", 9, 6, 1),  # m unit of XMP1 and XM3P/N
    "mirror": ("pfet_01v8_lvt", 3, 4, 1),  # m unit of XMDA/B and XM4P/N
    "kick_source": ("pfet_01v8_lvt", 3, 4, 1),  # XMKP
    "output": ("pfet_01v8_lvt", 7, 1, 4),  # half of XM5P/N
    "inverter_p": ("pfet_01v8", 1, 0.15, 1),  # XMIP
    "boost_p": ("pfet_01v8_lvt", 5, 0.35, 2),  # XMBPP/N
    "switch_p": ("pfet_01v8_lvt", 3, 0.35, 1),  # half of XP, all of XPD
}
# name: (generator, w, l)
RESISTORS = {
    "reset": ("res_high_po_0p69", 0.69, 41.35),  # XR1, XR2
    "sense": ("res_high_po_0p35", 0.35, 37.5),  # an eighth of XRSP/N
    "cm_shift": ("res_high_po_0p35", 0.35, 7.5),  # XRDA1/2, XRDB1/2
    "load_shift": ("res_high_po_0p35", 0.35, 1.77),  # XRP1A/B
}
MILLER, BOOST_UNIT, SENSE_CAP = 29.85, 27.29, 14.0


# CAPACITOR BLOCK
PITCH = MILLER + 2.0
FEED = 1.6  # met3 keeps 1.34 um from a MIM's capm and 1.2 um from its bottom plate, so vias drop below the block


def cap_block(top, x0, y0):
    """Miller, cboost and sense capacitors of both sides. Returns the (net, x) of each met3 stub down from y0."""
    stubs = []
    for side, mirror in (("p", False), ("n", True)):
        def fx(x):
            return 2 * x0 + 4 * PITCH - x if mirror else x

        def box(layer, xa, ya, xb, yb):
            rect(top, layer, fx(xa), ya, fx(xb), yb)

        def unit(xa, ya, size):
            mim(top, min(fx(xa), fx(xa + size)), ya, size)

        out, zero, boost = f"out{side}", f"zero{side}", f"boost{side}"
        # output sheet, the bottom plate of Miller and cboost units
        box(MET3, x0 + 0.8, y0 + 0.8, x0 + PITCH - 0.8, y0 + PITCH + 0.8)
        box(MET3, x0 + 0.8, y0 + PITCH + 0.8, x0 + 2 * PITCH - 0.8, y0 + 5 * PITCH - 0.8)
        unit(x0 + 1.0, y0 + 1.0, MILLER)
        inset = (PITCH - BOOST_UNIT) / 2
        for column in range(2):
            for level in range(1, 5):
                unit(x0 + column * PITCH + inset, y0 + level * PITCH + inset, BOOST_UNIT)
        # cboost top plates joined across the gaps
        box(MET4, x0 + inset + 0.195, y0 + PITCH + inset + 0.195, x0 + 2 * PITCH - inset - 0.195, y0 + 5 * PITCH - inset - 0.195)
        # sense capacitor: bottom plate on its own met3, top plate fed down in met4
        sx, sy = x0 + PITCH + 3.0, y0 + 3.0
        box(MET3, sx - 0.2, sy - 0.2, sx + SENSE_CAP + 0.2, sy + SENSE_CAP + 0.2)
        unit(sx, sy, SENSE_CAP)
        box(MET3, sx + 0.8, y0 - FEED, sx + 1.2, sy)
        stubs.append(("sense", fx(sx + 1.0)))
        box(MET4, sx + 1.0, sy + 1.0, sx + 10.0, sy + 2.0)
        box(MET4, sx + 9.0, y0 - FEED - 0.2, sx + 10.0, sy + 2.0)
        via3(top, fx(sx + 9.5), y0 - FEED)
        stubs.append((out, fx(sx + 9.5)))
        # cboost top plates fed down beside the sense capacitor
        fx_boost = x0 + PITCH + 20.0
        box(MET4, fx_boost, y0 - FEED - 0.2, fx_boost + 2.0, y0 + PITCH + inset + 1.0)
        via3(top, fx(fx_boost + 1.0), y0 - FEED)
        stubs.append((boost, fx(fx_boost + 1.0)))
        # Miller top plate fed down past the output sheet
        box(MET4, x0 + 5.5, y0 - FEED - 0.2, x0 + 6.5, y0 + 3.0)
        via3(top, fx(x0 + 6.0), y0 - FEED)
        stubs.append((zero, fx(x0 + 6.0)))
        # output sheet stub
        box(MET3, x0 + 1.8, y0 - FEED, x0 + 2.2, y0 + 1.5)
        stubs.append((out, fx(x0 + 2.0)))
    return stubs


# ASSEMBLY
def unit_of(kind, a, b, gate):
    fingers = MOS[kind][3]
    return (kind, [a if n % 2 == 0 else b for n in range(fingers + 1)], gate)


def rows_of_core():
    def sink(drain):
        return unit_of("sink", "vss", drain, "nbias")

    def pair(drain, gate):
        return unit_of("pair", "tail", drain, gate)

    def cm(drain, gate):
        return unit_of("cmfb", "cmtail", drain, gate)

    def load(drain):
        return unit_of("load", "vdd", drain, "pbias")

    def mirror(drain, gate):
        return unit_of("mirror", "vdd", drain, gate)

    def output(drain, gate):
        return unit_of("output", "vdd", drain, gate)

    switch_n = {side: unit_of("switch_n", f"inner{side}", f"sum{side}", "ph") for side in "pn"}
    dummy_n = {side: unit_of("switch_n", f"sum{side}", f"sum{side}", "dph") for side in "pn"}
    switch_p = {side: unit_of("switch_p", f"inner{side}", f"sum{side}", "phb") for side in "pn"}
    dummy_p = {side: unit_of("switch_p", f"sum{side}", f"sum{side}", "dphb") for side in "pn"}
    sink_dummy = unit_of("sink", "vss", "vss", "vss")
    pair_dummy = unit_of("pair", "vss", "vss", "vss")
    cm_dummy = unit_of("cmfb", "vss", "vss", "vss")
    load_dummy = unit_of("load", "vdd", "vdd", "vdd")
    mirror_dummy = unit_of("mirror", "vdd", "vdd", "vdd")
    reference_cascode = unit_of("pair", "pmirror", "pbias", "vcm")
    gap = ("gap", 3.0)

    # NMOS sinks, point-symmetric over four rows, bottom row first
    # XMT (T) and XMN1 (M) form a checkerboard in the middle columns, because their mismatch moves the output
    # common mode most. XMET (E) and XM6P/N (P, N) take the outer columns, each centred on the array too.
    sinks = {"T": "tail", "M": "pmirror", "E": "cmtail", "P": "sinkp", "N": "sinkn"}
    sink_rows = ["PNEMTMTEPN", "NPNTMTMPNP", "PNPMTMTNPN", "NPETMTMENP"]
    beside_sinks = [gap, unit_of("cascode", "sinkp", "outp", "ncas"), unit_of("cascode", "sinkn", "outn", "ncas"),
                    gap, unit_of("kick_sink", "vss", "kick", "nbias"), unit_of("starter", "vss", "stage1p", "kick"),
                    unit_of("starter", "vss", "stage1n", "kick")]

    # PMOS loads, point-symmetric over three rows: XMP1 (R) around XM3P and XM3N (P, N), which have the same
    # centroid and spread
    loads = {"R": "pshift", "P": "stage1p", "N": "stage1n"}
    load_rows = ["RNRPRR", "RPNNPR", "RRPRNR"]

    def array_row(drains, pattern, dummy, make):
        return [dummy, *(make(drains[letter]) for letter in pattern), dummy]

    rows = [Row(f"sinks_{n}", array_row(sinks, pattern, sink_dummy, sink) + (beside_sinks if n == 1 else []), ring="p")
            for n, pattern in enumerate(sink_rows)]
    return rows + [
        # input pair common-centroid over two rows between the units of XMN1C, so that XMN1's drain follows the
        # tail; CMFB pair common-centroid beside them in the same ring
        Row("pair_a", [pair_dummy, reference_cascode, pair("stage1p", "sump"), pair("stage1n", "sumn"), reference_cascode, pair_dummy,
                       gap, cm_dummy, cm("cmfb", "sense"), cm("cmref", "vcm"), cm_dummy], ring="p_low"),
        Row("pair_b", [pair_dummy, reference_cascode, pair("stage1n", "sumn"), pair("stage1p", "sump"), reference_cascode, pair_dummy,
                       gap, cm_dummy, cm("cmref", "vcm"), cm("cmfb", "sense"), cm_dummy], ring="p_high"),
        # reset gates of both sides interleaved, their dummies at the ends; the start-up integrator XCK last
        Row("switches_n", [dummy_n["p"], switch_n["p"], switch_n["n"], switch_n["n"], switch_n["p"], dummy_n["n"], gap,
                           unit_of("boost_n", "zerop", "boostp", "boost"), unit_of("boost_n", "boostn", "zeron", "boost"),
                           unit_of("inverter_n", "vss", "boostb", "boost"), gap,
                           *[unit_of("kick_cap", "vss", "vss", "kick")] * 3], ring="p"),
        Row("resistors", ["resistors", [("zero", "stage1p", "zerop"), ("reset", 2, "rstp", "innerp"), ("sense", 8, "outp", "sense"),
                                        ("sense", 8, "outn", "sense"), ("reset", 2, "rstn", "innern"), ("zero", "stage1n", "zeron"),
                                        ("cm_shift", 2, "cmfbshift", "cmfb"), ("cm_shift", 2, "cmrefshift", "cmref"),
                                        ("load_shift", 2, "pshift", "pbias")]]),
        Row("switches_p", [dummy_p["p"], switch_p["p"], switch_p["n"], switch_p["n"], switch_p["p"], dummy_p["n"], gap,
                           unit_of("boost_p", "zerop", "boostp", "boostb"), unit_of("boost_p", "zeron", "boostn", "boostb"),
                           unit_of("inverter_p", "vdd", "boostb", "boost")], ring="n"),
        # CMFB mirror units of XMDA, XMDB and XM4P/N interleaved over two rows beside the loads, XMKP last
        Row("loads_a", array_row(loads, load_rows[0], load_dummy, load) + [
            gap, mirror_dummy, mirror("cmfbshift", "cmfb"), mirror("cmrefshift", "cmref"), mirror("stage1p", "cmfb"),
            mirror("stage1n", "cmfb"), mirror("cmrefshift", "cmref"), mirror("cmfbshift", "cmfb"), mirror("cmfbshift", "cmfb"),
            mirror("cmrefshift", "cmref"), mirror_dummy], ring="n"),
        Row("loads_b", array_row(loads, load_rows[1], load_dummy, load) + [
            gap, mirror_dummy, mirror("cmrefshift", "cmref"), mirror("cmfbshift", "cmfb"), mirror("stage1n", "cmfb"),
            mirror("stage1p", "cmfb"), mirror("cmfbshift", "cmfb"), mirror("cmrefshift", "cmref"),
            unit_of("kick_source", "vdd", "kick", "cmref"), mirror_dummy], ring="n"),
        # second-stage halves common-centroid
        Row("loads_c", array_row(loads, load_rows[2], load_dummy, load) + [
            gap, output("outp", "stage1p"), output("outn", "stage1n"), output("outn", "stage1n"), output("outp", "stage1p")],
            ring="n"),
    ]


PORTS = "sump sumn outp outn rstp rstn vcm ph phb dph dphb boost nbias ncas pbias vdd vss".split()
PROBED = ["stage1p", "stage1n", "kick"]


def build(path):
    kinds = generate(BUILD / "layout" / "devices", MOS, RESISTORS)
    library = gdstk.Library("rishold", unit=1e-6, precision=1e-9)
    top = library.new_cell("core")
    for kind in kinds.values():
        library.add(kind.cell)

    rows = rows_of_core()
    for row in rows:
        place_row(row, kinds, top)
    width = max(row.right for row in rows)
    tie_rings(rows, width)

    stack = Stack(top, width)
    y, previous, previous_base = stack.rows(rows)
    tracks, pending, ring_start = stack.tracks, stack.pending, stack.ring_start

    # capacitors above the last channel
    block_x = 0.0
    stubs = cap_block(gdstk.Cell("stubs"), block_x, 0.0)
    y = stack.channel(y, previous.up, previous_base, [], stubs=stubs)
    block_y = y + 0.5 + FEED
    cap_block(top, block_x, block_y)
    for net, x, rel, yt in pending:
        rect(top, MET3, x - 0.2, yt, x + 0.2, block_y - FEED)
        via2(top, x, yt)

    # nwell over the PMOS rows and their well taps
    rect(top, NWELL, -0.6, ring_start["well_bottom"] - 0.6, width + 0.6, ring_start["well_top"] + 0.6)

    # BUS
    # met3 columns left of the rows for ports and for nets on more than one track
    named = [*PORTS, *PROBED]
    bussed = [net for net in dict.fromkeys([*named, *tracks]) if net in tracks and (net in named or len(tracks[net]) > 1)]
    for n, net in enumerate(bussed):
        ys = [yt for yt, *_ in tracks[net]]
        bus_column(top, net, -2.0 - n * COLUMN_PITCH, tracks[net], label_y=(min(ys) + max(ys)) / 2 if net in named else None)
    loose_tracks(top, tracks, bussed)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    box = top.bounding_box()
    print(f"core: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um, {len(bussed)} bus columns -> {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "gds" / "core.gds")
