import sys
from pathlib import Path

import gdstk

from draw import (BUILD, CLEARANCE, COLUMN, COLUMN_PITCH, LABEL, MET1, MET2, MET3, NWELL, RING, STUB, TRACK,
                  TRACK_PITCH, generate, rect, tap_contact, tap_strip, via1, via2)

# DEVICE KINDS
# name: (kit device, w, l, fingers)
MOS = {
    "n1": ("nfet_01v8", 0.62, 0.15, 1),  # XN1
    "pass_n": ("nfet_01v8", 0.6, 0.15, 1),  # XNT
    "ph_n": ("nfet_01v8", 1.4, 0.15, 1),  # XNPH
    "dph_n": ("nfet_01v8", 1, 0.15, 1),  # XNDPH
    "phb_n": ("nfet_01v8", 1.8, 0.15, 1),  # XNPHB
    "dphb_n": ("nfet_01v8", 0.8, 0.15, 1),  # XNDPHB
    "p1": ("pfet_01v8", 3.12, 0.15, 1),  # XP1
    "pass_p": ("pfet_01v8", 1.2, 0.15, 1),  # XPT
    "ph_p": ("pfet_01v8", 4.2, 0.15, 1),  # XPPH
    "dph_p": ("pfet_01v8", 4.69, 0.15, 1),  # XPDPH
    "phb_p": ("pfet_01v8", 5.4, 0.15, 1),  # XPPHB
    "dphb_p": ("pfet_01v8", 3.5, 0.15, 1),  # XPDPHB
}

# STAGES
# (NMOS kind, PMOS kind, left strip, NMOS right strip, PMOS right strip, NMOS gate, PMOS gate), one column each.
# The first two stages face their sources and drains to the gate channel and the output stages their
# gates, so that n1 and n2 never leave that channel. Every output stage has its drain on the left strip.
STAGES = [
    ("n1", "p1", "n1", "vss", "vdd", "reset", "reset"),
    ("pass_n", "pass_p", "n2", "reset", "reset", "vdd", "vss"),
    ("ph_n", "ph_p", "ph", "vss", "vdd", "n1", "n1"),
    ("dph_n", "dph_p", "dph", "vss", "vdd", "n2", "n2"),
    ("phb_n", "phb_p", "phb", "vss", "vdd", "n2", "n2"),
    ("dphb_n", "dphb_p", "dphb", "vss", "vdd", "n1", "n1"),
]
INPUT_STAGES = 2
OUTPUTS = ["ph", "dph", "phb", "dphb"]
GATE_TRACKS = ["vss", "n1", "reset", "n2", "vdd"]  # bottom up, so vss is nearest its ring and vdd nearest its own
COLUMNS = {"vss": -1.8, "vdd": -0.8, "reset": 1.7}
PORTS = "reset ph phb dph dphb vdd vss".split()
FIRST_STAGE, INPUT_PITCH, OUTPUT_PITCH = 2.5, 2.0, 2.5
COLUMN_OFFSET = 0.5
RING_TAP = 1.0


class Row:
    """Devices whose diffusion edges on the gate channel's side sit on one line."""

    def __init__(self, facing_up):
        self.facing_up = facing_up
        self.devices = []  # (kind, x offset, flipped, left net, right net, gate net)
        self.below = self.above = 0.0

    def origin(self, kind, flipped, line):
        edge = kind.y1 if self.facing_up != flipped else kind.y0
        return line + edge if flipped else line - edge

    def place_y(self, kind, flipped, line, y):
        oy = self.origin(kind, flipped, line)
        return oy - y if flipped else oy + y

    def add(self, kind, x, flipped, left, right, gate):
        self.devices.append((kind, x - kind.x0, flipped, left, right, gate))
        ys = [self.place_y(kind, flipped, 0.0, y) for y in (kind.bottom, kind.top, kind.gate[1], kind.gate[3])]
        self.below, self.above = max(self.below, -min(ys)), max(self.above, max(ys))

    def draw(self, top, line):
        for kind, dx, flipped, *_ in self.devices:
            top.add(gdstk.Reference(kind.cell, (dx, self.origin(kind, flipped, line)), x_reflection=flipped))

    def terminals(self, line):
        """(net, x, y inside the strip's or gate pad's outer end, True where it faces the gate channel)"""
        for kind, dx, flipped, left, right, gate in self.devices:
            strip_y = self.place_y(kind, flipped, line, kind.strip_top - 0.2)
            strips_inward = (not flipped) == self.facing_up
            yield left, dx + kind.strips[0], strip_y, strips_inward
            yield right, dx + kind.strips[1], strip_y, strips_inward
            g = kind.gate
            yield gate, dx + (g[0] + g[2]) / 2, self.place_y(kind, flipped, line, g[3] - 0.05), not strips_inward


def build(path):
    kinds = generate(BUILD / "layout" / "switch_driver", MOS, {})
    library = gdstk.Library("rishold", unit=1e-6, precision=1e-9)
    top = library.new_cell("switch_driver")
    for kind in kinds.values():
        library.add(kind.cell)

    # PLACEMENT
    nmos, pmos = Row(facing_up=True), Row(facing_up=False)
    x = FIRST_STAGE
    for n, (n_kind, p_kind, left, n_right, p_right, n_gate, p_gate) in enumerate(STAGES):
        output = n >= INPUT_STAGES
        nmos.add(kinds[n_kind], x, output, left, n_right, n_gate)
        pmos.add(kinds[p_kind], x, not output, left, p_right, p_gate)
        x += INPUT_PITCH if n + 1 < INPUT_STAGES else OUTPUT_PITCH
    width = x - OUTPUT_PITCH + max(kind.width for kind in kinds.values()) + 1.5

    # STACK
    # bottom channel, NMOS ring and row, gate channel, PMOS ring and row, top channel. The shortest output
    # stages take the tracks nearest their rows, which evens out the phases' stubs.
    height = {left: kinds[n_kind].y1 - kinds[n_kind].y0 for n_kind, _, left, *_ in STAGES}
    near_first = sorted(OUTPUTS, key=height.get) + ["vss", "vdd", "reset"]
    bottom_nets = [net for net in near_first if any(t[0] == net and not t[3] for t in nmos.terminals(0.0))]
    top_nets = [net for net in near_first if any(t[0] == net and not t[3] for t in pmos.terminals(0.0))]
    bottom_track = {net: 0.8 + (len(bottom_nets) - 1 - n) * TRACK_PITCH for n, net in enumerate(bottom_nets)}
    ring_n = 0.8 + len(bottom_nets) * TRACK_PITCH + 0.2
    line_n = ring_n + RING + CLEARANCE + nmos.below
    ring_n_top = line_n + nmos.above + CLEARANCE
    gate_track = {net: ring_n_top + RING + 0.8 + n * TRACK_PITCH for n, net in enumerate(GATE_TRACKS)}
    ring_p = ring_n_top + RING + 0.8 + len(GATE_TRACKS) * TRACK_PITCH + 0.2
    line_p = ring_p + RING + CLEARANCE + pmos.below
    ring_p_top = line_p + pmos.above + CLEARANCE
    top_track = {net: ring_p_top + RING + 0.8 + n * TRACK_PITCH for n, net in enumerate(top_nets)}

    nmos.draw(top, line_n)
    pmos.draw(top, line_p)

    tracks = {}  # net: [(y, x)]
    wire = {net: 0.0 for net in OUTPUTS}

    def stub(net, x, y_from, y_to, via=True):
        rect(top, MET1, x - STUB / 2, min(y_from, y_to), x + STUB / 2, max(y_from, y_to))
        if via:
            via1(top, x, y_to)
            tracks.setdefault(net, []).append((y_to, x))
        if net in OUTPUTS:
            wire[net] += abs(y_to - y_from)

    # terminals facing the gate channel from both rows meet in one stub where they share a column and a net
    inner = {}
    for row, line, outer in ((nmos, line_n, bottom_track), (pmos, line_p, top_track)):
        for net, x, y, inward in row.terminals(line):
            if inward:
                inner.setdefault(round(x, 3), []).append((net, y))
            else:
                stub(net, x, y, outer[net])
    for x, ends in inner.items():
        (net, y_n), (p_net, y_p) = sorted(ends, key=lambda end: end[1])
        if net == p_net:
            stub(net, x, y_n, y_p, via=False)
            via1(top, x, gate_track[net])
            tracks.setdefault(net, []).append((gate_track[net], x))
        else:
            if gate_track[net] >= gate_track[p_net]:
                sys.exit(f"stubs of {net} and {p_net} would cross at x = {x}")
            stub(net, x, y_n, gate_track[net])
            stub(p_net, x, y_p, gate_track[p_net])

    # RINGS
    for bottom, top_y, well_tap in ((ring_n, ring_n_top, False), (ring_p, ring_p_top, True)):
        tap_strip(top, 0.0, bottom, width, bottom + RING, well_tap)
        tap_strip(top, 0.0, top_y, width, top_y + RING, well_tap)
        tap_strip(top, 0.0, bottom + RING, RING, top_y, well_tap)
        tap_strip(top, width - RING, bottom + RING, width, top_y, well_tap)
    rect(top, NWELL, -0.6, ring_p - 0.6, width + 0.6, ring_p_top + RING + 0.6)
    for net, y_ring, y_track in (("vss", ring_n + RING / 2, bottom_track["vss"]),
                                 ("vss", ring_n_top + RING / 2, gate_track["vss"]),
                                 ("vdd", ring_p + RING / 2, gate_track["vdd"]),
                                 ("vdd", ring_p_top + RING / 2, top_track["vdd"])):
        tap_contact(top, RING_TAP, y_ring)
        stub(net, RING_TAP, y_ring, y_track)

    # TRACKS AND COLUMNS
    label = LABEL[MET3]
    for net, points in tracks.items():
        if net in OUTPUTS:
            continue
        for y in sorted({y for y, _ in points}):
            xs = [x for yy, x in points if yy == y] + ([COLUMNS[net]] if net in COLUMNS else [])
            rect(top, MET2, min(xs), y - TRACK / 2, max(xs), y + TRACK / 2)
    for net, x in COLUMNS.items():
        ys = sorted({y for y, _ in tracks[net]})
        rect(top, MET3, x - COLUMN / 2, ys[0] - 0.2, x + COLUMN / 2, ys[-1] + 0.2)
        for y in ys:
            via2(top, x, y)
        top.add(gdstk.Label(net, (x, (ys[0] + ys[-1]) / 2), layer=label[0], texttype=label[1]))

    # PHASE OUTPUTS
    # Each phase joins its NMOS drain on the bottom channel and its PMOS drain on the top channel on a met3
    # column just right of its stage, which runs on to the cell's top edge, where the port is. Each
    # column's offset from its stage evens out the stubs, so every phase has the same length of wire from
    # its stage to its port, and a main phase's column is its dummy's neighbour.
    edge = max(top_track.values()) + 0.8
    own = {}
    for net in OUTPUTS:
        (y_b, x_b), (y_t, x_t) = sorted(tracks[net])
        own[net] = wire[net] + (edge - y_b) + abs(x_t - x_b)
    total = max(own.values()) + 2 * COLUMN_OFFSET
    column_x = {}
    for net in OUTPUTS:
        (y_b, x_b), (y_t, x_t) = sorted(tracks[net])
        column_x[net] = round(max(x_b, x_t) + (total - own[net]) / 2, 2)
    ordered = [column_x[net] for net in OUTPUTS]
    if any(b - a < COLUMN_PITCH for a, b in zip(ordered, ordered[1:])):
        sys.exit(f"phase columns closer than {COLUMN_PITCH} um: {ordered}")
    for net in OUTPUTS:
        x = column_x[net]
        (y_b, x_b), (y_t, x_t) = sorted(tracks[net])
        rect(top, MET3, x - COLUMN / 2, y_b - 0.2, x + COLUMN / 2, edge)
        for y, x_from in ((y_b, x_b), (y_t, x_t)):
            rect(top, MET2, x_from, y - TRACK / 2, x, y + TRACK / 2)
            via2(top, x, y)
        top.add(gdstk.Label(net, (x, edge - 0.2), layer=label[0], texttype=label[1]))
        wire[net] += (edge - y_b) + 2 * x - x_b - x_t

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    box = top.bounding_box()
    lengths = ", ".join(f"{net} {length:.2f}" for net, length in wire.items())
    print(f"switch_driver: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um, phase wire {lengths} um -> {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "gds" / "switch_driver.gds")
