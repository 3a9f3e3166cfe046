# Layout of preamp_trimdac for SKY130, written to build/gds/preamp_trimdac.gds
import math
import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "ip"))

import gen_trimdac as dac  # noqa: E402
from primitives import ISLAND_GAP, RING_METAL, SD, TAP, Drawing  # noqa: E402

# Unit map, top row first: D is a diode unit, a digit the bit whose sink the unit feeds.
# Every group is symmetric about the centre, and bits 2 to 4 about both axes too, so the
# script finds every centroid at (0, 0). Bit 4 and bits 0 to 3 also have nearly the same
# mean square distance from the centre (774 and 785 um2 along the rows, 146 and 156 um2
# across, at 17.6 by 5.15 um a place), so a bowed gradient moves the major carry little.
UNIT_MAP = [
    "DDDDD",
    "4DDD4",
    "23D32",
    "34D43",
    "44D44",
    "D101D",
    "44D44",
    "34D43",
    "23D32",
    "4DDD4",
    "DDDDD",
]

# switch slice of each bit, by array row from the bottom, bit 0 in its unit's row
SLICE_ROW = {1: 4, 3: 5, 0: 6, 4: 7, 2: 8}

PITCH_Y = 5.15       # tap bar, 0.5 gap, the unit, its gate strap and 0.25 to the next bar's met1
DIFF_OFFSET = 1.1    # unit diffusion above its row's tap bar
SLICE_OFFSET = 2.35  # switch diffusion above its row's tap bar, between its two gate straps
LINE_W = 0.5         # met2 column lines over the gates


drawing = Drawing("preamp_trimdac_rows")
rect, via, stack, pin = drawing.rect, drawing.via, drawing.stack, drawing.pin

# The cell is drawn with the unit rows along x and turned a quarter turn at the end,
# so that it stands about as tall as the amplifier beside it.
assert len(UNIT_MAP) == dac.ARRAY_ROWS and all(len(row) == dac.ARRAY_COLUMNS for row in UNIT_MAP)
columns, rows = dac.ARRAY_COLUMNS + 2, dac.ARRAY_ROWS + 2
unit_width = SD + dac.UNIT_L + SD
pitch_x = unit_width + ISLAND_GAP


def net_of(column, row):
    """Drain net of the unit at a place of the whole array, dummies included."""
    if column in (0, columns - 1) or row in (0, rows - 1):
        return None
    letter = UNIT_MAP[rows - 2 - row][column - 1]
    return "idac" if letter == "D" else f"sink{letter}"


# centroids, in places from the array's centre
groups = {}
for row in range(1, rows - 1):
    for column in range(1, columns - 1):
        groups.setdefault(net_of(column, row), []).append((column - columns // 2, row - rows // 2))
assert len(groups["idac"]) == dac.DIODE_UNITS
for bit in range(dac.BITS):
    assert len(groups[f"sink{bit}"]) == 2**bit
groups["sink0..3"] = sum((groups[f"sink{bit}"] for bit in range(dac.BITS - 1)), [])
CENTROIDS = {}
for name, places in groups.items():
    x = sum(place[0] for place in places) / len(places)
    y = sum(place[1] for place in places) / len(places)
    moment_x = sum((place[0] * pitch_x) ** 2 for place in places) / len(places)
    moment_y = sum((place[1] * PITCH_Y) ** 2 for place in places) / len(places)
    CENTROIDS[name] = (x, y, moment_x, moment_y)
    assert abs(x) < 1e-9 and abs(y) < 1e-9, (name, x, y)

# tap bars, one under every row, inside a ring on vss
ring_x1 = TAP + 0.6 + columns * pitch_x - ISLAND_GAP + 0.6 + TAP
ring_y1 = rows * PITCH_Y + TAP
ring = drawing.tap_ring(0.0, 0.0, ring_x1, ring_y1, ntap=False)
bar_metal = [ring["metal"]["bottom"]]
for row in range(1, rows):
    bar_metal.append(drawing.tap_bar((TAP, row * PITCH_Y, ring_x1 - TAP, row * PITCH_Y + TAP), ntap=False))
bar_metal.append(ring["metal"]["top"])

# unit rows
unit_rows = []
for row in range(rows):
    islands = []
    for column in range(columns):
        drain = net_of(column, row)
        islands.append((dac.UNIT_W, ["vss", "vss", "vss"] if drain is None else ["vss", "idac", drain]))
    y0 = row * PITCH_Y + DIFF_OFFSET
    unit_rows.append(drawing.finger_row(TAP + 0.6, y0, dac.UNIT_L, islands, False, False,
                                        {"idac": "top", "vss": "top"}))

for row, unit_row in enumerate(unit_rows):
    # sources and dummies down to the bar below, dummy gates up to the bar above
    for net, box in unit_row.strip_boxes:
        if net == "vss":
            rect("met1", box[0], bar_metal[row][3] - 0.1, box[2], box[1] + 0.1)
    for net, side, box in unit_row.straps:
        if net == "vss":
            rect("met1", box[0], box[3] - 0.1, box[2], bar_metal[row + 1][1] + 0.1)


def gate_x(column):
    return TAP + 0.6 + column * pitch_x + SD


def line_x(column, net):
    """Centre of a column's met2 line, over the right part of its gates."""
    if net == "idac":
        return gate_x(column) + 1.5
    return gate_x(column) + dac.UNIT_L - 1.0 - int(net[-1]) * 1.0


def band(row):
    """Middle part of a row's diffusion, where the drain stubs run."""
    y0 = row * PITCH_Y + DIFF_OFFSET
    return y0 + 0.9, y0 + 1.6


# switch slices sit in the rows of the array, beside it
bus_y = {f"sink{bit}": (row * PITCH_Y + SLICE_OFFSET, row * PITCH_Y + SLICE_OFFSET + dac.SWITCH_W)
         for bit, row in SLICE_ROW.items()}

# sink drains: a met1 stub over the gate to the column's line
lines = {}
for row in range(1, rows - 1):
    for column in range(1, columns - 1):
        net = net_of(column, row)
        if net == "idac":
            continue
        x = line_x(column, net)
        y0, y1 = band(row)
        stub = rect("met1", x - LINE_W / 2, y0, gate_x(column) + dac.UNIT_L + 0.1, y1)
        lines.setdefault((column, net), []).append(stub)

buses = {}
for (column, net), stubs in sorted(lines.items()):
    x = line_x(column, net)
    y0 = min([box[1] for box in stubs] + [bus_y[net][0]])
    y1 = max([box[3] for box in stubs] + [bus_y[net][1]])
    line = rect("met2", x - LINE_W / 2, y0, x + LINE_W / 2, y1)
    for stub in stubs:
        via("met1", stub, line)
    buses.setdefault(net, []).append(line)

# idac: one line down the centre column, on every working row's gate strap
centre_column = columns // 2
idac_x = line_x(centre_column, "idac")
edge_bottom = ring["metal"]["bottom"][1]
idac_line = rect("met2", idac_x - LINE_W / 2, edge_bottom, idac_x + LINE_W / 2,
                 max(box[3] for net, side, box in unit_rows[rows - 2].straps if net == "idac"))
for unit_row in unit_rows[1:-1]:
    for net, side, box in unit_row.straps:
        if net == "idac" and box[0] < idac_x < box[2]:
            via("met1", box, idac_line)

# switch slices: steering pair, then the inverter, its PMOS in a well at the cell's edge
SWITCH_X = ring_x1 + 1.8      # leaves room for the load_out line
LOAD_LINE_W = 0.6
switch_width = 3 * SD + 2 * dac.SWITCH_L
inverter_x = SWITCH_X + switch_width + 1.9   # past the load_diode line
bar_end = inverter_x + 2 * SD + dac.INVERTER_L + 0.2
well_x0 = bar_end + 0.5
pmos_x = well_x0 + 0.4
ntap_x = pmos_x + 2 * SD + dac.INVERTER_L + 0.6

# the bars above and below each slice carry on past the ring
slice_rows = sorted(SLICE_ROW.values())
for row in range(slice_rows[0], slice_rows[-1] + 2):
    drawing.tap_bar((ring_x1, row * PITCH_Y, bar_end, row * PITCH_Y + TAP), ntap=False)

load_out_x = SWITCH_X + SD / 2 - 1.3
load_diode_x = SWITCH_X + switch_width - SD / 2 + 1.3
well_y0 = slice_rows[0] * PITCH_Y + 1.0
well_y1 = (slice_rows[-1] + 1) * PITCH_Y - 0.4
edge_top = ring["metal"]["top"][3]
edge_right = ntap_x + TAP + RING_METAL
load_lines = {}
for net, x in (("load_out", load_out_x), ("load_diode", load_diode_x)):
    y0 = slice_rows[0] * PITCH_Y + SLICE_OFFSET + 0.15
    load_lines[net] = rect("met2", x - LOAD_LINE_W / 2, y0, x + LOAD_LINE_W / 2, edge_top)

trim_pins, switch_sinks = {}, {}
for bit, row in SLICE_ROW.items():
    trim, trim_n, sink = f"trim{bit}", f"trim{bit}_n", f"sink{bit}"
    y0 = row * PITCH_Y + SLICE_OFFSET
    switch_nets = ["load_out", trim, sink, trim_n, "load_diode"]
    switch = drawing.finger_row(SWITCH_X, y0, dac.SWITCH_L, [(dac.SWITCH_W, switch_nets)], False, False,
                                {trim: "top", trim_n: "bottom"})
    top = y0 + dac.SWITCH_W
    nmos = drawing.finger_row(inverter_x, top, dac.INVERTER_L, [(dac.INVERTER_W, [trim_n, trim, "vss"])],
                              False, False, {trim: "top"}, align="top")
    pmos = drawing.finger_row(pmos_x, top, dac.INVERTER_L, [(dac.INVERTER_W, [trim_n, trim, "vdd"])],
                              True, False, {trim: "top"}, align="top")
    strips = {(name, net): box for name, part in (("switch", switch), ("nmos", nmos), ("pmos", pmos))
              for net, box in part.strip_boxes}

    # loads out to their lines, mirror images of each other
    stub_y = (y0 + 0.15, y0 + 0.85)
    for net, x in (("load_out", load_out_x), ("load_diode", load_diode_x)):
        strip = strips[("switch", net)]
        stub = rect("met1", min(x - LOAD_LINE_W / 2, strip[0]), stub_y[0],
                    max(x + LOAD_LINE_W / 2, strip[2]), stub_y[1])
        via("met1", stub, load_lines[net])

    # sink up to its met3 bus
    switch_sinks[sink] = stack(strips[("switch", sink)], "met1", "met3")

    # trim across the three gate straps, then up to met2 and out to the edge
    switch_gate = next(box for net, side, box in switch.straps if net == trim)
    pmos_gate = next(box for net, side, box in pmos.straps if net == trim)
    rect("met1", switch_gate[0], switch_gate[1], pmos_gate[2], switch_gate[3])
    trim_pins[trim] = rect("met2", pmos_gate[0], pmos_gate[1], edge_right, pmos_gate[3])
    via("met1", pmos_gate, trim_pins[trim])

    # inverter output under the loads to the diode switch gate, and over to the PMOS on met2
    out_strip = strips[("nmos", trim_n)]
    diode_gate = next(box for net, side, box in switch.straps if net == trim_n)
    rect("met1", out_strip[0], diode_gate[1], out_strip[2], out_strip[3])
    rect("met1", diode_gate[0], diode_gate[1], out_strip[2], diode_gate[3])
    jumper = rect("met2", out_strip[0], out_strip[1], strips[("pmos", trim_n)][2], out_strip[3])
    via("met1", out_strip, jumper)
    via("met1", strips[("pmos", trim_n)], jumper)

    # supplies
    vss_strip = strips[("nmos", "vss")]
    rect("met1", vss_strip[0], bar_metal[row][3] - 0.1, vss_strip[2], vss_strip[1] + 0.1)
    vdd_strip = strips[("pmos", "vdd")]
    rect("met1", vdd_strip[2] - 0.1, vdd_strip[1], ntap_x - RING_METAL + 0.1, vdd_strip[3])

# n-well and its tap column on vdd
rect("nwell", well_x0, well_y0, edge_right, well_y1)
ntap_metal = drawing.tap_bar((ntap_x, well_y0 + 0.4, ntap_x + TAP, well_y1 - 0.4), ntap=True)

# met3 sink buses from the column lines to the switches
for net, column_lines in buses.items():
    bus = rect("met3", min(box[0] for box in column_lines), bus_y[net][0], switch_sinks[net][2], bus_y[net][1])
    for box in column_lines:
        via("met2", box, bus)

# ports
pin("met2", "idac", (idac_line[0], edge_bottom, idac_line[2], edge_bottom + 0.6))
for net, box in load_lines.items():
    pin("met2", net, (box[0], edge_top - 0.6, box[2], edge_top))
for net, box in trim_pins.items():
    pin("met2", net, (edge_right - 0.6, box[1], edge_right, box[3]))
pin("met1", "vdd", (ntap_metal[2] - 0.6, ntap_metal[1], ntap_metal[2], ntap_metal[3]))
pin("met1", "vss", ring["metal"]["left"])

# the quarter turn, with the lower left corner at the origin
cell = gdstk.Cell("preamp_trimdac")
cell.add(gdstk.Reference(drawing.cell, origin=(edge_top, -edge_bottom), rotation=math.pi / 2))
cell.flatten()
drawing.cell = cell

if __name__ == "__main__":
    for name, (x, y, moment_x, moment_y) in sorted(CENTROIDS.items()):
        print(f"{name:9s} centroid ({x:+.3f}, {y:+.3f}) places, "
              f"mean square distance {moment_x:.0f} um2 along the rows, {moment_y:.0f} um2 across")
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp_trimdac.gds")
