import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
POLY_RESISTOR = (66, 13)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# WIRING RULES
TRACK = 0.32
TRACK_PITCH = 0.66
COLUMN = 0.4
COLUMN_PITCH = 1.0
STUB = 0.23
CLEARANCE = 0.7
DEVICE_GAP = 1.0
SEGMENT_PITCH = 2.0


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def centred(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def grid(value):
    return round(value / 0.005) * 0.005


# DEVICE GENERATION
def generate(folder, mos, resistors):
    """Draw every device kind with the kit's Magic procedures into folder, again only when the list changes,
    and read them back."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["proc make {name kind params} {", "    load $name",
             "    set p [sky130::sky130_fd_pr__${kind}_defaults]",
             "    foreach {key value} $params { dict set p $key $value }",
             "    set p [sky130::sky130_fd_pr__${kind}_check $p]",
             "    sky130::sky130_fd_pr__${kind}_draw $p", "    save $name", "    gds write $name.gds", "}"]
    for name, (device, width, length, fingers) in mos.items():
        lines.append(f"make {name} {device} {{w {width} l {length} nf {fingers} guard 0 topc 0 botc 1}}")
    for name, (generator, width, length) in resistors.items():
        lines.append(f"make res_{name} {generator} {{w {width} l {length} guard 0}}")
    lines.append("quit -noprompt")
    script = "\n".join(lines) + "\n"
    stamp = folder / "make.tcl"
    names = [*mos, *(f"res_{name}" for name in resistors)]
    if not (stamp.exists() and stamp.read_text() == script and all((folder / f"{name}.gds").exists() for name in names)):
        # Magic's load would open an earlier .mag of the same name and draw over it
        for name in names:
            for suffix in (".gds", ".mag"):
                (folder / f"{name}{suffix}").unlink(missing_ok=True)
        stamp.write_text(script)
        rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "make.tcl"], cwd=folder,
                                capture_output=True, text=True)
        missing = [name for name in names if not (folder / f"{name}.gds").exists()]
        if result.returncode or missing:
            sys.exit(f"Magic did not draw {missing or 'the devices'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: Kind(name, gdstk.read_gds(str(folder / f"{name}.gds"))) for name in names}


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


class Kind:
    """A generated device read back: its diffusion, source/drain strips and gate pads, in its own frame."""

    def __init__(self, name, library):
        self.cell = next(cell for cell in library.top_level() if cell.name == name)
        diff = boxes(self.cell, DIFF)
        if diff:
            (self.x0, self.y0), (self.x1, self.y1) = diff[0]
            metal = boxes(self.cell, MET1)
            self.strips = sorted((b[0][0] + b[1][0]) / 2 for b in metal if b[0][1] >= self.y0 - 0.05)
            self.strip_top = max(b[1][1] for b in metal if b[0][1] >= self.y0 - 0.05)
            pads = [b for b in metal if b[1][1] < self.y0]
            self.gate = (min(b[0][0] for b in pads), min(b[0][1] for b in pads), max(b[1][0] for b in pads), max(b[1][1] for b in pads))
            self.bottom = min(b[0][1] for b in boxes(self.cell, POLY))
            self.top = max(b[1][1] for layer in (POLY, NSDM, PSDM, DIFF) for b in boxes(self.cell, layer))
        else:
            (self.x0, self.y0), (self.x1, self.y1) = boxes(self.cell, POLY)[0]
            metal = sorted(boxes(self.cell, MET1), key=lambda b: b[0][1])
            self.ends = metal[0], metal[-1]
            self.bottom = min(b[0][1] for layer in (RPM, PSDM) for b in boxes(self.cell, layer))
            self.top = max(b[1][1] for layer in (RPM, PSDM) for b in boxes(self.cell, layer))

    @property
    def width(self):
        return self.x1 - self.x0


# PRIMITIVES
def via1(cell, x, y):
    centred(cell, MET1, x, y, 0.32, 0.32)
    centred(cell, VIA1, x, y, 0.15, 0.15)
    centred(cell, MET2, x, y, 0.32, 0.32)


def via2(cell, x, y):
    centred(cell, MET2, x, y, 0.4, 0.4)
    centred(cell, VIA2, x, y, 0.2, 0.2)
    centred(cell, MET3, x, y, 0.4, 0.4)


def via3(cell, x, y):
    centred(cell, MET3, x, y, 0.4, 0.4)
    centred(cell, VIA3, x, y, 0.2, 0.2)
    centred(cell, MET4, x, y, 0.4, 0.4)


def tap_strip(cell, x0, y0, x1, y1, well_tap):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, NSDM if well_tap else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, LI, x0, y0, x1, y1)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.41) // 0.5) + 1
    start = grid((length - (count - 1) * 0.5) / 2)
    for n in range(count):
        along = start + n * 0.5
        x, y = (x0 + along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + along)
        centred(cell, LICON, x, y, 0.17, 0.17)


RING = 0.41


def tap_contact(cell, x, y):
    centred(cell, MCON, x, y, 0.17, 0.17)
    centred(cell, MET1, x, y, 0.41, 0.41)


def mim(cell, x0, y0, side):
    """One MIM unit: its top plate in met4 over via3, the bottom plate is the caller's met3."""
    rect(cell, CAPM, x0, y0, x0 + side, y0 + side)
    rect(cell, MET4, x0 + 0.195, y0 + 0.195, x0 + side - 0.195, y0 + side - 0.195)
    count = int((side - 1.0) // 0.4) + 1
    start = grid((side - (count - 1) * 0.4) / 2)
    for i in range(count):
        for j in range(count):
            centred(cell, VIA3, x0 + start + i * 0.4, y0 + start + j * 0.4, 0.2, 0.2)


ZERO_WIDTH, ZERO_LENGTH = 1.0, 5.4


def wide_resistor(cell, x, y, length=ZERO_LENGTH):
    """res_high_po of w 1, which no kit procedure draws; the layers follow the 0.69 um generator's.
    Returns the bottom and top met1 pads."""
    half, end = ZERO_WIDTH / 2, 2.08
    top = y + length + 2 * end
    rect(cell, POLY, x - half, y, x + half, top)
    rect(cell, POLY_RESISTOR, x - half, y + end, x + half, top - end)
    rect(cell, NPC, x - half - 0.095, y - 0.095, x + half + 0.095, top + 0.095)
    rect(cell, PSDM, x - half - 0.11, y - 0.11, x + half + 0.11, top + 0.11)
    rect(cell, RPM, x - half - 0.29, y - 0.2, x + half + 0.29, top + 0.2)
    pads = []
    for body_edge, sign in ((y + end, -1), (top - end, 1)):
        far = body_edge + sign * end
        rect(cell, LICON, x - 0.095, body_edge + sign * 0.0, x + 0.095, body_edge + sign * 2.0)
        rect(cell, LI, x - half, body_edge - sign * 0.08, x + half, far)
        for n in range(6):
            for dx in (-0.18, 0.18):
                centred(cell, MCON, x + dx, body_edge + sign * (0.095 + n * 0.36), 0.17, 0.17)
        pads.append((x - 0.45, min(body_edge - sign * 0.055, far - sign * 0.03), x + 0.45, max(body_edge - sign * 0.055, far - sign * 0.03)))
        rect(cell, MET1, *pads[-1])
    return pads


# ROWS
class Row:
    """Devices side by side with their diffusion bottoms level. Gates and resistor bottoms are wired to the
    channel below, sources, drains and resistor tops to the channel above."""

    def __init__(self, name, entries, ring=None):
        self.name, self.entries, self.ring = name, entries, ring
        self.up, self.down = [], []  # (net, x, y above the row's base)
        self.shapes = []  # (drawing function taking the base y)
        self.low = self.high = 0.0
        self.right = 0.0


def place_mos(row, kinds, x, kind_name, nets, gate, top):
    kind = kinds[kind_name]
    dx, dy = x - kind.x0, -kind.y0
    row.shapes.append(lambda y, k=kind, dx=dx, dy=dy: top.add(gdstk.Reference(k.cell, (dx, y + dy))))
    for strip, net in zip(kind.strips, nets):
        row.up.append((net, dx + strip, kind.strip_top + dy - 0.2))
    g = kind.gate
    row.shapes.append(lambda y, g=g, dx=dx, dy=dy: rect(top, MET1, dx + g[0], y + dy + g[1], dx + g[2], y + dy + g[3]))
    row.down.append((gate, dx + (g[0] + g[2]) / 2, dy + g[3] - 0.05))
    row.low = min(row.low, kind.bottom + dy, g[1] + dy)
    row.high = max(row.high, kind.top + dy)
    return x + kind.width


def place_resistors(row, kinds, x, chains, top):
    for chain in chains:
        if chain[0] == "zero":
            _, bottom_net, top_net = chain
            cx = x + 0.8
            row.shapes.append(lambda y, cx=cx: wide_resistor(top, cx, y))
            row.down.append((bottom_net, cx, 0.5))
            row.up.append((top_net, cx, ZERO_LENGTH + 2 * 2.08 - 0.5))
            row.high = max(row.high, ZERO_LENGTH + 4.16 + 0.2)
            row.low = min(row.low, -0.2)
            x = cx + 0.8 + SEGMENT_PITCH
            continue
        name, count, first, last = chain
        kind = kinds[f"res_{name}"]
        dy = -kind.y0
        bottom_pad, top_pad = kind.ends
        centres = [x - kind.x0 + n * SEGMENT_PITCH for n in range(count)]
        for n, cx in enumerate(centres):
            row.shapes.append(lambda y, k=kind, cx=cx, dy=dy: top.add(gdstk.Reference(k.cell, (cx, y + dy))))
            if n + 1 < count:
                pad = top_pad if n % 2 == 0 else bottom_pad
                row.shapes.append(lambda y, pad=pad, a=cx, b=centres[n + 1], dy=dy: rect(top, MET1, a + pad[0][0], y + dy + pad[0][1],
                                                                                   b + pad[1][0], y + dy + pad[1][1]))
        # one implant over the chain, since 0.84 um of rpm spacing would not fit between segments
        rpm = boxes(kind.cell, RPM)[0]
        row.shapes.append(lambda y, a=centres[0], b=centres[-1], rpm=rpm, dy=dy: rect(top, RPM, a + rpm[0][0], y + dy + rpm[0][1],
                                                                                    b + rpm[1][0], y + dy + rpm[1][1]))
        row.down.append((first, centres[0], bottom_pad[1][1] + dy - 0.3))
        row.down.append((last, centres[-1], bottom_pad[1][1] + dy - 0.3))
        row.low = min(row.low, kind.bottom + dy)
        row.high = max(row.high, kind.top + dy)
        x = centres[-1] + kind.x1 + SEGMENT_PITCH
    return x


LEFT_MARGIN = 2.5


def tie_rings(rows, width):
    """Stretch each ringed row to the full width and give its ring's bottom and top a terminal."""
    for row in rows:
        if row.ring:
            row.right = width
            supply = "vdd" if row.ring[0] == "n" else "vss"
            if not row.ring.endswith("high"):
                row.down.append((supply, 1.0, None))
            if not row.ring.endswith("low"):
                row.up.append((supply, 1.0, None))


def place_row(row, kinds, top):
    x = LEFT_MARGIN
    if row.entries[0] == "resistors":
        x = place_resistors(row, kinds, x, row.entries[1], top)
    else:
        for entry in row.entries:
            if entry[0] == "gap":
                x += entry[1]
                continue
            x = place_mos(row, kinds, x, *entry, top) + DEVICE_GAP
    row.right = x + 1.5


# STACKING
class Stack:
    """Rows stacked bottom up, each ringed or not, with a met2 channel between each pair: a track a
    net for the row below, then a track a net for the row above, joined to their terminals by met1
    stubs. tracks keeps every net's (y, x_from, x_to) for the bus that joins them."""

    def __init__(self, top, width, nearest=()):
        self.top, self.width, self.nearest = top, width, nearest
        self.tracks = {}
        self.pending = []
        self.below_ring_top = 0.0
        self.ring_start = {}

    def channel(self, y, below, below_base, above, stubs=()):
        """Tracks for the terminals of the row below, then for those of the row above and any met3 stubs
        (net, x) that come down from above; returns the channel's top."""
        y_track = y + 0.8
        lower = sorted(dict.fromkeys(net for net, *_ in below), key=lambda net: net not in self.nearest)
        upper = list(dict.fromkeys([*(net for net, *_ in above), *(net for net, _ in stubs)]))
        where = {}
        for n, net in enumerate(lower):
            where["low", net] = y_track + n * TRACK_PITCH
        y_track += len(lower) * TRACK_PITCH + (0.3 if lower else 0)
        for n, net in enumerate(upper):
            where["high", net] = y_track + n * TRACK_PITCH
        top_y = y_track + len(upper) * TRACK_PITCH + 0.5
        spans = {}
        for net, x, rel in below:
            yt = where["low", net]
            y_from = below_base + rel if rel is not None else self.below_ring_top
            rect(self.top, MET1, x - STUB / 2, y_from, x + STUB / 2, yt)
            via1(self.top, x, yt)
            spans.setdefault(("low", net), []).append(x)
        self.pending.clear()
        for net, x, rel in above:
            self.pending.append((net, x, rel, where["high", net]))
            spans.setdefault(("high", net), []).append(x)
        for net, x in stubs:
            self.pending.append((net, x, "met3", where["high", net]))
            spans.setdefault(("high", net), []).append(x)
        for (group, net), xs in spans.items():
            self.tracks.setdefault(net, []).append((where[group, net], min(xs), max(xs)))
        return top_y

    def finish_above(self, base, ring_bottom):
        for net, x, rel, yt in self.pending:
            if rel == "met3":
                continue
            y_from = base + rel if rel is not None else ring_bottom
            rect(self.top, MET1, x - STUB / 2, yt, x + STUB / 2, y_from)
            via1(self.top, x, yt)

    def rows(self, rows, y=0.0):
        """Place the rows from y up with their channels and rings; returns the top of the last row's ring
        and the last row with its base, whose upper terminals the caller's last channel takes."""
        previous, previous_base = None, 0.0
        for row in rows:
            y = self.channel(y, previous.up if previous else [], previous_base, row.down)
            ring_bottom = None
            if row.ring and not row.ring.endswith("high"):
                ring_bottom = y + RING / 2
                base = y + RING + CLEARANCE - row.low
                self.ring_start[row.ring[0]] = y
                tap_strip(self.top, 0.0, y, self.width, y + RING, row.ring[0] == "n")
                tap_contact(self.top, 1.0, ring_bottom)
            else:
                base = y + CLEARANCE - row.low
            self.finish_above(base, ring_bottom)
            for shape in row.shapes:
                shape(base)
            y = base + row.high + CLEARANCE
            if row.ring and not row.ring.endswith("low"):
                well_tap = row.ring[0] == "n"
                tap_strip(self.top, 0.0, y, self.width, y + RING, well_tap)
                tap_contact(self.top, 1.0, y + RING / 2)
                start = self.ring_start[row.ring[0]]
                tap_strip(self.top, 0.0, start + RING, RING, y, well_tap)
                tap_strip(self.top, self.width - RING, start + RING, self.width, y, well_tap)
                self.below_ring_top = y + RING / 2
                if well_tap:
                    self.ring_start.setdefault("well_bottom", start)
                    self.ring_start["well_top"] = y + RING
                y += RING
            previous, previous_base = row, base
        return y, previous, previous_base


# BUS
def bus_column(top, net, x, spans, ends=None, extra=(), label_y=None):
    """A met3 column at x joining a net's met2 tracks (y, x_from, x_to), from 0.4 um past its outer
    tracks or other points (extra) unless ends are given, with the net's label at label_y."""
    ys = [yt for yt, *_ in spans] + list(extra)
    y0, y1 = ends if ends else (min(ys) - 0.4, max(ys) + 0.4)
    rect(top, MET3, x - COLUMN / 2, y0, x + COLUMN / 2, y1)
    for yt, x_from, x_to in spans:
        rect(top, MET2, min(x, x_from), yt - TRACK / 2, max(x, x_to), yt + TRACK / 2)
        via2(top, x, yt)
    if label_y is not None:
        layer = LABEL[MET3]
        top.add(gdstk.Label(net, (x, label_y), layer=layer[0], texttype=layer[1]))
    return y0, y1


def loose_tracks(top, tracks, bussed):
    """The met2 tracks of nets that no bus column joins."""
    for net, spans in tracks.items():
        if net not in bussed:
            for yt, x_from, x_to in spans:
                rect(top, MET2, x_from, yt - TRACK / 2, x_to, yt + TRACK / 2)
