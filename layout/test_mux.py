import sys
from pathlib import Path

import gdstk

from draw import (BUILD, COLUMN_PITCH, DEVICE_GAP, NWELL, RING, Row, Stack, bus_column, generate,
                  loose_tracks, place_mos, rect, tie_rings)

# DEVICE KINDS
# name: (kit device, w per finger, l, fingers)
MOS = {
    "inverter_n": ("nfet_01v8", 2, 0.15, 1),  # XNT1/2, XNE1/2
    "inverter_p": ("pfet_01v8", 6, 0.15, 1),  # XPT1/2, XPE1/2
    "input_n": ("nfet_01v8_lvt", 5, 0.35, 6),  # XNIP/N, XNTP/N
    "input_p": ("pfet_01v8_lvt", 5, 0.35, 12),  # XPIP/N, XPTP/N
    "output_n": ("nfet_01v8_lvt", 5, 0.35, 20),  # XNOP/N
    "output_p": ("pfet_01v8_lvt", 5, 0.35, 48),  # XPOP/N
}
MARGIN = 1.5


# ROWS
def gate(kind, source, drain, gate_net):
    """A multi-finger gate with its source on both outer strips."""
    fingers = MOS[kind][3]
    return (kind, [source if n % 2 == 0 else drain for n in range(fingers + 1)], gate_net)


def inverter(kind, output, supply, gate_net, supply_first):
    return (kind, [supply, output] if supply_first else [output, supply], gate_net)


N_SIDE = {net: net[:-1] + "n" for net in ("inp", "xinp", "test_inp", "outp", "test_outp")}


def mirrored(p_side, middle):
    """The p side's gates, the middle, then the n side's in reverse order on the n side's nets."""
    n_side = [(kind, [N_SIDE.get(net, net) for net in reversed(nets)], N_SIDE.get(gate_net, gate_net))
              for kind, nets, gate_net in reversed(p_side)]
    return [*p_side, *middle, *n_side]


def rows_of_mux():
    # input gates: testb high passes inp, testbuf high passes test_inp
    inputs_n = mirrored([gate("input_n", "inp", "xinp", "testb"), gate("input_n", "test_inp", "xinp", "testbuf")],
                        [inverter("inverter_n", "testb", "vss", "test", False),
                         inverter("inverter_n", "testbuf", "vss", "testb", True)])
    inputs_p = mirrored([gate("input_p", "inp", "xinp", "testbuf"), gate("input_p", "test_inp", "xinp", "testb")],
                        [inverter("inverter_p", "testb", "vdd", "test", False),
                         inverter("inverter_p", "testbuf", "vdd", "testb", True)])
    # output gates: en high connects the pads
    outputs_p = mirrored([gate("output_p", "test_outp", "outp", "enb")],
                         [inverter("inverter_p", "enb", "vdd", "test_out_en", False),
                          inverter("inverter_p", "en", "vdd", "enb", True)])
    outputs_n = mirrored([gate("output_n", "test_outp", "outp", "en")],
                         [inverter("inverter_n", "enb", "vss", "test_out_en", False),
                          inverter("inverter_n", "en", "vss", "enb", True)])
    return [Row("inputs_n", inputs_n, ring="p"), Row("inputs_p", inputs_p, ring="n_low"),
            Row("outputs_p", outputs_p, ring="n_high"), Row("outputs_n", outputs_n, ring="p")]


# PORTS
# (net, edge): bottom faces the pads, top faces hp_network and the core, left carries the supplies
PORTS = [("inp", "bottom"), ("inn", "bottom"), ("test_inp", "bottom"), ("test_inn", "bottom"),
         ("xinp", "top"), ("xinn", "top"), ("outp", "top"), ("outn", "top"),
         ("test_outp", "bottom"), ("test_outn", "bottom"), ("test", "bottom"), ("test_out_en", "bottom"),
         ("vdd", "left"), ("vss", "left")]
# met3 columns beyond the rings, innermost first; the n side's mirror the p side's on the right
LEFT_COLUMNS = ["outp", "test_outp", "xinp", "test_inp", "inp", "en", "enb", "test_out_en", "testbuf", "testb", "test",
                "vdd", "vss"]
RIGHT_COLUMNS = ["outn", "test_outn", "xinn", "test_inn", "inn"]
# The outputs' tracks lie next to the row, so that their stubs are the shortest and cross no other
# track, because every femtofarad on them loads the second stage.
NEAREST = ["outp", "outn"]


def build(path):
    kinds = generate(BUILD / "layout" / "test_mux", MOS, {})
    library = gdstk.Library("rishold", unit=1e-6, precision=1e-9)
    top = library.new_cell("test_mux")
    for kind in kinds.values():
        library.add(kind.cell)

    # rows centred on one axis, so that the two sides mirror
    rows = rows_of_mux()
    spans = [sum(kinds[kind].width for kind, *_ in row.entries) + DEVICE_GAP * (len(row.entries) - 1) for row in rows]
    width = max(spans) + 2 * (RING + MARGIN)
    for row, span in zip(rows, spans):
        x = (width - span) / 2
        for kind, nets, gate_net in row.entries:
            x = place_mos(row, kinds, x, kind, nets, gate_net, top) + DEVICE_GAP
    tie_rings(rows, width)

    # CHANNELS
    # one met2 track a net in each channel, the lower row's terminals below the upper row's
    stack = Stack(top, width, nearest=NEAREST)
    y, previous, previous_base = stack.rows(rows)
    tracks, ring_start = stack.tracks, stack.ring_start
    y = stack.channel(y, previous.up, previous_base, [])
    height = y

    # nwell over both PMOS rows and their well taps
    rect(top, NWELL, -0.6, ring_start["well_bottom"] - 0.6, width + 0.6, ring_start["well_top"] + 0.6)

    # BUS
    # met3 columns beyond the rings join each net's tracks; a port's column runs on to its edge
    edges = dict(PORTS)
    columns = {net: -2.0 - n * COLUMN_PITCH for n, net in enumerate(LEFT_COLUMNS)}
    columns.update({net: width + 2.0 + n * COLUMN_PITCH for n, net in enumerate(RIGHT_COLUMNS)})
    for net, x in columns.items():
        ys = [yt for yt, *_ in tracks[net]]
        y0, y1 = min(ys) - 0.4, max(ys) + 0.4
        edge = edges.get(net)
        if edge == "bottom":
            y0 = 0.0
        elif edge == "top":
            y1 = height
        label_y = {"bottom": y0 + 0.3, "top": y1 - 0.3}.get(edge, (y0 + y1) / 2) if edge else None
        bus_column(top, net, x, tracks[net], ends=(y0, y1), label_y=label_y)
    loose_tracks(top, tracks, columns)

    loose = [net for net, spans in tracks.items() if len(spans) > 1 and net not in columns]
    if loose:
        sys.exit(f"nets on more than one track with no column: {loose}")

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"test_mux: {x1 - x0:.2f} x {y1 - y0:.2f} um -> {path}")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "gds" / "test_mux.gds")
