# Layout of preamp_bias for SKY130, written to build/gds/preamp_bias.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import CLEAR, RING_METAL, SD, TAP, Drawing  # noqa: E402

# unit sizes, um
PMOS_UNIT = (2.0, 4.0)       # lvt mirror unit, W and L
DAC_UNIT = (1.2, 6.3)        # MDP and MDV
CORE_UNIT = (10.0, 4.0)      # MN1, MN2, MSD
LONG_UNIT = (4.0, 16.0)      # MF, MO, MTD, MT
FOLLOWER = (10.0, 1.0)       # MA and each MB finger
STARTER = (0.5, 4.0)         # MS
PULL_UP = (0.5, 20.0)        # MSU1..3
R1 = (0.35, 41.0)
R2 = (0.35, 70.0)

BUS = 0.5          # met2 bus height
BUS_PITCH = 0.9
TRUNK_WIDTH = 0.8
TRUNK_PITCH = 1.6
ROW_GAP = 0.6      # between a row's zone and a tap bar
RES_GAP = 1.0      # poly to poly between resistor units
RES_CLEAR = 1.0    # resistor poly to a tap
WELL_GAP = 1.2     # p-tap ring to n-well

drawing = Drawing("preamp_bias")
rect, via, pin, label = drawing.rect, drawing.via, drawing.pin, drawing.label

# Trunks run on met3 over the rows. The three outputs keep the places the top level wires to.
TRUNKS = ["vss", "su", "nb", "pb", "y", "z", "f", "tb", "idac", "itail", "iout", "x", "rs"]
trunk_x = {net: 121.0 + TRUNK_PITCH * index for index, net in enumerate(TRUNKS)}


def islands(units, source):
    """Islands of fingers from (gate, drain) units in drawing order, None for a dummy.

    A finger shares a strip with the one before it where the nets allow, and an island
    ends where they do not. A dummy is an island of its own, or its strap on the source
    would touch the next gate's strap.
    """
    result, nets = [], []
    for index, unit in enumerate(units):
        if unit is None:
            if nets:
                result.append(nets)
                nets = []
            result.append([source, source, source])
            continue
        gate, drain = unit
        if nets and nets[-1] == source:
            nets += [gate, drain]
            continue
        if nets and nets[-1] == drain:
            nets += [gate, source]
            continue
        if nets:
            result.append(nets)
        following = units[index + 1] if index + 1 < len(units) else None
        nets = [source, gate, drain] if following and following[1] == drain else [drain, gate, source]
    if nets:
        result.append(nets)
    return result


class Band:
    """Finger rows at one height, with gate buses below and strip buses above."""

    def __init__(self, rows, gates, strips, pmos, y):
        # rows: (x, length, width, islands, lvt, dummy_net)
        self.gates, self.strips = gates, strips
        self.gate_depth = 1.0 if len(gates) <= 1 else 1.4 + BUS_PITCH * (len(gates) - 1) - 0.4
        self.y0 = y + self.gate_depth
        self.rows = []
        for x, length, width, nets, lvt, dummy_net in rows:
            heads = {net: "bottom" for net in gates}
            heads[dummy_net] = "bottom"
            widths = width if isinstance(width, list) else [width] * len(nets)
            self.rows.append(drawing.finger_row(x, self.y0, length, list(zip(widths, nets)), pmos, lvt, heads))
        self.y1 = max(row.y1 for row in self.rows)
        self.top = self.y1 + 0.5 + BUS_PITCH * len(strips) - 0.4
        self.bottom = y
        self.x1 = max(row.x1 for row in self.rows)

    def gate_bus(self, net):
        index = self.gates.index(net)
        if index == 0:
            return self.y0 - 0.9, self.y0 - 0.4
        top = self.y0 - 1.4 - BUS_PITCH * (index - 1)
        return top - BUS, top

    def strip_bus(self, net):
        bottom = self.y1 + 0.5 + BUS_PITCH * self.strips.index(net)
        return bottom, bottom + BUS

    def pieces(self, net):
        return [box for row in self.rows for snet, side, box in row.straps if snet == net]

    def strip_boxes(self, net):
        return [box for row in self.rows for snet, box in row.strip_boxes if snet == net]

    def draw_buses(self, reach):
        """met2 buses out over reach[net] (an x span), with via1 on every strip and gate of the net."""
        self.buses = {}
        for net in self.gates:
            y0, y1 = self.gate_bus(net)
            pieces = self.pieces(net)
            xs = [box[0] for box in pieces] + [box[2] for box in pieces] + list(reach[net])
            bus = rect("met2", min(xs), y0, max(xs), y1)
            for box in pieces:
                drop = box if box[1] <= y0 else rect("met1", box[0], y0, box[2], box[3])
                via("met1", (drop[0], y0, drop[2], y1), bus)
            self.buses[("gate", net)] = bus
        for net in self.strips:
            y0, y1 = self.strip_bus(net)
            boxes = self.strip_boxes(net)
            xs = [box[0] for box in boxes] + [box[2] for box in boxes] + list(reach[net])
            bus = rect("met2", min(xs), y0, max(xs), y1)
            for box in boxes:
                rise = rect("met1", box[0], box[3] - 0.1, box[2], y1)
                via("met1", (rise[0], y0, rise[2], y1), bus)
            self.buses[("strip", net)] = bus


class Across:
    """Drawing with x and y exchanged, so that the vertical resistor unit lies along x."""

    def rect(self, layer, x0, y0, x1, y1):
        box = drawing.rect(layer, y0, x0, y1, x1)
        return box[1], box[0], box[3], box[2]

    def cuts(self, kind, x0, y0, x1, y1):
        Drawing.cuts(self, kind, x0, y0, x1, y1)


def resistor_across(x, y, size):
    """A res_high_po unit along x with its body's lower left corner at (x, y); returns the
    met1 boxes of its left and right heads."""
    heads = Drawing.resistor_unit(Across(), y, x, size[0], size[1])
    return [(box[1], box[0], box[3], box[2]) for box in heads]


# long-L rows, all about one vertical axis. MF sits at the centre of the out rows with MO
# about it, MTD at the centre of the tail rows, and a dummy ends every row.
F, T = "f", "tb"
long_dummy = ["vss", "vss", "vss"]
out_rows = [
    [long_dummy, ["iout", F, "vss", F, "iout", F, "vss"], ["vss", F, "f"],
     ["vss", F, "iout", F, "vss", F, "iout"], long_dummy],
    [long_dummy, ["iout", F, "vss", F, "f"], ["vss", F, "iout", F, "vss", F, "iout"],
     ["f", F, "vss", F, "iout"], long_dummy],
]
tail_rows = [
    [long_dummy, ["vss", T, "itail", T, "vss", T, "tb"], ["vss", T, "itail", T, "vss", T, "itail"], long_dummy],
    [long_dummy, ["itail", T, "vss", T, "itail", T, "vss"], ["tb", T, "vss", T, "itail", T, "vss"], long_dummy],
]

# core: MN1 at the centre of MN2, dummies at the ends, then the start-up pair
core_dummy = ["vss", "vss", "vss"]
mn2 = ["rs", "nb", "pb", "nb", "rs", "nb", "pb", "nb", "rs"]
core = [core_dummy, mn2, ["vss", "nb", "nb"], mn2, core_dummy, ["vss", "nb", "su"], ["nb", "su", "pb"]]
core_widths = [CORE_UNIT[0]] * 6 + [STARTER[0]]
assert CORE_UNIT[1] == STARTER[1]
follower = [["vss", "x", "y"], ["x", "y", "z", "y", "x", "y", "z", "y", "x"]]

# PMOS row A, the pb family about the diode MP2: one unit each of MP4 and MP3 either side of
# its centre unit, MP1 and MP5 split 3:2 and 2:3 about it
MP1, MP2, MP3, MP4, MP5 = ("pb", "nb"), ("pb", "pb"), ("pb", "y"), ("pb", "f"), ("pb", "tb")
row_a = islands([None, MP2, MP1, MP1, MP5, MP5, MP5, MP2, MP3, MP4, MP2,
                 MP4, MP3, MP2, MP1, MP1, MP1, MP5, MP5, MP2, None], "vdd")

# row B, the z family, centred under row A
MPV, MPV4 = ("z", "z"), ("z", "f")
row_b = islands([None, MPV4, MPV, MPV, MPV, MPV4, MPV4, MPV4, MPV4, MPV, MPV, None], "vdd")

# MDP's two fingers at the centre of MDV's five, all on one idac drain
dac_gates = ["z", "z", "pb", "z", "pb", "z", "z"]
row_dac = ["vdd"]
for index, gate in enumerate(dac_gates):
    row_dac += [gate, "idac" if index % 2 == 0 else "vdd"]
row_up = ["vdd", "vss", "sua", "vss", "sub", "vss", "su"]


def width_of(islands_, length):
    total = 0.0
    for nets in islands_:
        strips = (len(nets) + 1) // 2
        total += strips * SD + (len(nets) - strips) * length
    return total + 0.4 * (len(islands_) - 1)


# p region, bottom up: out rows, tail rows, core with the resistors beside it
ring_x0, ring_y0 = 0.0, 0.0
rows_x = ring_x0 + TAP + CLEAR
out_width = width_of(out_rows[0], LONG_UNIT[1])
assert all(abs(width_of(row, LONG_UNIT[1]) - out_width) < 1e-6 for row in out_rows)
axis = rows_x + out_width / 2
tail_x = axis - width_of(tail_rows[0], LONG_UNIT[1]) / 2

bands = []
tap_bars = []
y = ring_y0 + TAP + ROW_GAP + 0.4


def next_band(rows, gates, strips, pmos, bar=False):
    global y
    band = Band(rows, gates, strips, pmos, y)
    bands.append(band)
    y = band.top + ROW_GAP
    if bar:
        tap_bars.append(y)
        y += TAP + ROW_GAP
    return band


# the diodes' drains reach their gate buses through the gate straps, so they need no strip bus
out_bands = [next_band([(rows_x, LONG_UNIT[1], LONG_UNIT[0], row, False, "vss")], ["f"], ["vss", "iout"], False,
                       bar=index == 1) for index, row in enumerate(out_rows)]
tail_bands = [next_band([(tail_x, LONG_UNIT[1], LONG_UNIT[0], row, False, "vss")], ["tb"], ["vss", "itail"], False,
                        bar=index == 1) for index, row in enumerate(tail_rows)]
follower_x = rows_x + width_of(core, CORE_UNIT[1]) + 1.0
core_band = next_band([(rows_x, CORE_UNIT[1], core_widths, core, False, "vss"),
                       (follower_x, FOLLOWER[1], FOLLOWER[0], follower, False, "vss")],
                      ["nb", "su", "x", "y"], ["rs", "pb", "nb", "su", "y", "x", "z"], False)
p_rows_top = y

# resistor stack beside the follower, each unit lying along x
res_order = [("XRD_1", R2, "vss", "vss"), ("XR1", R1, "vss", "rs"), ("XR2A", R2, "r2a", "x"),
             ("XR2B", R2, "r2a", "r2b"), ("XR2C", R2, "r2c", "r2b"), ("XR2D", R2, "r2c", "vss"),
             ("XRD_2", R2, "vss", "vss")]
res_pitch = R2[0] + RES_GAP
res_x0 = core_band.x1 + 1.5 + 2.08
res_y0 = core_band.y0 + 0.4
res_x1 = res_x0 + R2[1] + 2.08
res_y1 = res_y0 + res_pitch * (len(res_order) - 1) + R2[0]
assert res_y1 + 0.4 < core_band.y1

p_ring_x1 = max(max(band.x1 for band in bands) + CLEAR, res_x1 + RES_CLEAR) + TAP
p_ring_y1 = p_rows_top + TAP
p_ring = drawing.tap_ring(ring_x0, ring_y0, p_ring_x1, p_ring_y1, ntap=False)
bar_metal = [drawing.tap_bar((ring_x0 + TAP, bar_y, p_ring_x1 - TAP, bar_y + TAP), ntap=False)
             for bar_y in tap_bars]
# the top rows' supply strips rise straight to the ring's top bar, in place of a bus
for box in core_band.strip_boxes("vss"):
    rect("met1", box[0], box[3] - 0.1, box[2], p_ring["metal"]["top"][1] + 0.1)

# n region, bottom up: row A with the DAC's copies, row B with the pull-up
n_ring_y0 = p_ring_y1 + RING_METAL + WELL_GAP + 0.3 + RING_METAL
y = n_ring_y0 + TAP + ROW_GAP + 0.4
row_a_width = width_of(row_a, PMOS_UNIT[1])
dac_x = rows_x + row_a_width + 0.8
a_band = next_band([(rows_x, PMOS_UNIT[1], PMOS_UNIT[0], row_a, True, "vdd"),
                    (dac_x, DAC_UNIT[1], DAC_UNIT[0], [row_dac], True, "vdd")],
                   ["pb", "z"], ["vdd", "nb", "y", "f", "tb", "idac"], True)
row_b_x = rows_x + (row_a_width - width_of(row_b, PMOS_UNIT[1])) / 2
up_x = row_b_x + width_of(row_b, PMOS_UNIT[1]) + 2.0
b_band = next_band([(row_b_x, PMOS_UNIT[1], PMOS_UNIT[0], row_b, True, "vdd"),
                    (up_x, PULL_UP[1], PULL_UP[0], [row_up], False, "vdd")],
                   ["z", "vss"], ["f", "su"], True)
n_ring_y1 = y + TAP
n_ring_x1 = p_ring_x1
assert max(band.x1 for band in bands) + CLEAR <= n_ring_x1 - TAP
n_ring = drawing.tap_ring(ring_x0, n_ring_y0, n_ring_x1, n_ring_y1, ntap=True)
rect("nwell", ring_x0 - 0.3, n_ring_y0 - 0.3, n_ring_x1 + 0.3, n_ring_y1 + 0.3)
for box in b_band.strip_boxes("vdd"):
    rect("met1", box[0], box[3] - 0.1, box[2], n_ring["metal"]["top"][1] + 0.1)

# buses: supplies to the left ring bar, signals to their trunks
left_reach = {"vss": [p_ring["metal"]["left"][0] + 0.1], "vdd": [n_ring["metal"]["left"][0] + 0.1]}
trunk_reach = {net: [x - TRUNK_WIDTH / 2, x + TRUNK_WIDTH / 2] for net, x in trunk_x.items()}
reach = {**trunk_reach, **left_reach}
for band in bands:
    band.draw_buses({**reach, "vss": trunk_reach["vss"]} if band is b_band else reach)
    for (kind, net), bus in band.buses.items():
        if net in left_reach and not (band is b_band and kind == "gate"):
            ring = p_ring if net == "vss" else n_ring
            via("met1", ring["metal"]["left"], bus)

# resistors, with one rpm over the stack
heads = {}
for index, (name, size, left_net, right_net) in enumerate(res_order):
    left, right = resistor_across(res_x0, res_y0 + index * res_pitch, size)
    heads[name] = {"left": (left, left_net), "right": (right, right_net)}
rect("rpm", res_x0 - 2.08 - 0.2, res_y0 - 0.46, res_x1 + 0.2, res_y1 + 0.46)

# links between neighbours, with the vss ends on the ring's right bar and the dummies' left
# ends on the tap bar below and the ring's top bar
links = {}
ring_right = p_ring["metal"]["right"]
for name, ends in heads.items():
    for side, (box, net) in ends.items():
        if net != "vss":
            links.setdefault(net, []).append(box)
        elif side == "right":
            rect("met1", box[0], box[1], ring_right[2], box[3])
        elif name == "XRD_1":
            rect("met1", box[0], bar_metal[-1][1], box[2], box[3])
        elif name == "XRD_2":
            rect("met1", box[0], box[1], box[2], p_ring["metal"]["top"][3])
        else:
            links.setdefault("vss_left", []).append(box)
links["vss_left"].append(heads["XRD_1"]["left"][0])
for net in ("r2a", "r2b", "r2c", "vss_left"):
    first, second = links[net]
    rect("met1", min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]),
         max(first[3], second[3]))

# x and rs on met2 to their trunks
for net in ("x", "rs"):
    box = links[net][0]
    middle = (box[1] + box[3]) / 2
    start = min(box[0], trunk_x[net] - TRUNK_WIDTH / 2)
    bus = rect("met2", start, middle - BUS / 2, max(box[2], trunk_x[net] + TRUNK_WIDTH / 2), middle + BUS / 2)
    via("met1", box, bus)
    heads[net] = bus

# trunks
trunk_boxes = {}
for net in TRUNKS:
    touching = [bus for band in bands for (kind, bus_net), bus in band.buses.items()
                if bus_net == net and bus[0] < trunk_x[net] < bus[2]]
    if net in ("x", "rs"):
        touching.append(heads[net])
    if net == "vss":
        touching = [b_band.buses[("gate", "vss")]]
    y0 = min(bus[1] for bus in touching)
    y1 = max(bus[3] for bus in touching)
    # the three outputs leave at the bottom edge, towards the amplifier and the DAC
    if net in ("itail", "iout", "idac"):
        y0 = p_ring["metal"]["bottom"][1]
    if net == "vss":
        y0 = p_ring["metal"]["top"][1]
    x = trunk_x[net]
    trunk_boxes[net] = rect("met3", x - TRUNK_WIDTH / 2, y0, x + TRUNK_WIDTH / 2, y1)
    for bus in touching:
        via("met2", bus, trunk_boxes[net])

# the pull-up's gates reach vss through the p ring's top bar
vss_drop = (trunk_x["vss"] - TRUNK_WIDTH / 2, p_ring["metal"]["top"][1], trunk_x["vss"] + TRUNK_WIDTH / 2,
            p_ring["metal"]["top"][3])
drawing.stack(vss_drop, "met1", "met3")

# ports at the edges
edge_bottom = p_ring["metal"]["bottom"][1]
for net in ("itail", "iout", "idac"):
    box = trunk_boxes[net]
    pin("met3", net, (box[0], edge_bottom, box[2], edge_bottom + 1.0))
pin("met1", "vdd", n_ring["metal"]["top"])
pin("met1", "vss", p_ring["metal"]["bottom"])
# the start-up testbenches read the core's resistor voltage
label("met3", "rs", trunk_boxes["rs"])


# matching: each group's centroid from the drawn gates
DEVICES = {("f", "f"): "MF", ("f", "iout"): "MO", ("tb", "tb"): "MTD", ("tb", "itail"): "MT",
           ("nb", "nb"): "MN1", ("nb", "pb"): "MN2",
           ("pb", "nb"): "MP1", ("pb", "pb"): "MP2", ("pb", "y"): "MP3", ("pb", "f"): "MP4", ("pb", "tb"): "MP5",
           ("z", "z"): "MPV", ("z", "f"): "MPV4", ("pb", "idac"): "MDP", ("z", "idac"): "MDV"}
PAIRS = [("MF", "MO"), ("MTD", "MT"), ("MN1", "MN2"), ("MP2", "MP1"), ("MP2", "MP3"), ("MP2", "MP4"),
         ("MP2", "MP5"), ("MP3", "MP4"), ("MPV", "MPV4"), ("MP4", "MPV4"), ("MDP", "MDV")]


def centroids():
    places = {}
    for band in bands:
        for row in band.rows:
            strips = {round(sx, 3): net for sx, net, _, _ in row.strips}
            for g0, g1, gate, y0, y1 in row.gates:
                sides = {strips.get(round(g0 - SD / 2, 3)), strips.get(round(g1 + SD / 2, 3))}
                drains = [net for net in sides if net not in ("vss", "vdd", "rs")] or [gate]
                name = DEVICES.get((gate, drains[0])) if len(drains) == 1 else None
                if name:
                    places.setdefault(name, []).append(((g0 + g1) / 2, (y0 + y1) / 2))
    return {name: (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points), len(points))
            for name, points in places.items()}


def report():
    found = centroids()
    for name in sorted(found):
        x, y_, count = found[name]
        print(f"{name:5s} {count:2d} units, centroid ({x:7.2f}, {y_:6.2f}) um")
    for first, second in PAIRS:
        (x1, y1, _), (x2, y2, _) = found[first], found[second]
        print(f"{second:5s} from {first:4s} {x2 - x1:+6.2f} um along, {y2 - y1:+6.2f} um across")
    print(f"row B centre from row A centre {b_band.rows[0].centre - a_band.rows[0].centre:+.2f} um")


if __name__ == "__main__":
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp_bias.gds")
    report()
