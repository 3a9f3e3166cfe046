# Layout of preamp_bias for SKY130, written to build/gds/preamp_bias.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import CLEAR, RING_METAL, TAP, Drawing, row_width  # noqa: E402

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
WELL_GAP = 1.2     # p-tap ring to n-well

drawing = Drawing("preamp_bias")
rect, via, pin, label = drawing.rect, drawing.via, drawing.pin, drawing.label

# channel trunks, left to right; x and rs sit next to the resistors
TRUNKS = ["vss", "su", "nb", "pb", "y", "z", "f", "tb", "idac", "itail", "iout", "x", "rs"]


def chain(tokens, source):
    """Islands of fingers from (gate, drain, count) tokens.

    A pair shares its drain strip, and pairs share source strips. A single finger
    ends its island on its drain, or opens the next one flipped. A dummy is an island
    of its own, or its strap on the source would touch the next gate's strap.
    """
    islands, nets = [], []
    for gate, drain, count in tokens:
        if gate == "dummy":
            if nets:
                islands.append(nets)
                nets = []
            islands.append([source, source, source])
            continue
        if count == 2:
            nets += ([] if nets else [source]) + [gate, drain, gate, source]
        elif nets:
            nets += [gate, drain]
            islands.append(nets)
            nets = []
        else:
            nets = [drain, gate, source]
    if nets:
        islands.append(nets)
    return islands


class Band:
    """Finger rows at one height, with gate buses below and strip buses above."""

    def __init__(self, rows, gates, strips, pmos, y):
        # rows: (x, length, width, islands, lvt, dummy_net)
        self.gates, self.strips = gates, strips
        self.gate_depth = 1.0 if len(gates) <= 1 else 1.4 + BUS_PITCH * (len(gates) - 1) - 0.4
        self.y0 = y + self.gate_depth
        self.rows = []
        for x, length, width, islands, lvt, dummy_net in rows:
            heads = {net: "bottom" for net in gates}
            heads[dummy_net] = "bottom"
            widths = width if isinstance(width, list) else [width] * len(islands)
            self.rows.append(drawing.finger_row(x, self.y0, length, list(zip(widths, islands)),
                                                pmos, lvt, heads))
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
        """met2 buses out to reach[net] (an x), with via1 on every strip and gate of the net."""
        self.buses = {}
        for net in self.gates:
            y0, y1 = self.gate_bus(net)
            pieces = self.pieces(net)
            xs = [box[0] for box in pieces] + [box[2] for box in pieces] + [reach[net]]
            bus = rect("met2", min(xs), y0, max(xs), y1)
            for box in pieces:
                drop = box if box[1] <= y0 else rect("met1", box[0], y0, box[2], box[3])
                via("met1", (drop[0], y0, drop[2], y1), bus)
            self.buses[("gate", net)] = bus
        for net in self.strips:
            y0, y1 = self.strip_bus(net)
            boxes = self.strip_boxes(net)
            xs = [box[0] for box in boxes] + [box[2] for box in boxes] + [reach[net]]
            bus = rect("met2", min(xs), y0, max(xs), y1)
            for box in boxes:
                rise = rect("met1", box[0], box[3] - 0.1, box[2], y1)
                via("met1", (rise[0], y0, rise[2], y1), bus)
            self.buses[("strip", net)] = bus


def finger_count(islands):
    return sum((len(nets) - 1) // 2 for nets in islands)


# PMOS array: the pb family under the z family, each row mirrored about the same centre
P = "pb"
row_a = chain([("dummy", "", 1), (P, "tb", 2), (P, "nb", 2), (P, "pb", 2), (P, "f", 2), (P, "nb", 1),
               (P, "pb", 1), (P, "tb", 1), (P, "y", 2), (P, "pb", 2), (P, "nb", 2), (P, "tb", 2),
               ("dummy", "", 1)], "vdd")
row_b = chain([("dummy", "", 1), ("z", "z", 2), ("z", "f", 2), ("z", "z", 1),
               ("z", "f", 1), ("z", "f", 2), ("z", "z", 2), ("dummy", "", 1)], "vdd")
# MDP's two fingers at the centre of MDV's five, all on one idac drain
dac_gates = ["z", "z", "pb", "z", "pb", "z", "z"]
row_dac = ["vdd"]
for index, gate in enumerate(dac_gates):
    row_dac += [gate, "idac" if index % 2 == 0 else "vdd"]
row_up = ["vdd", "vss", "sua", "vss", "sub", "vss", "su"]

# NMOS: MN1 at the centre of MN2, dummies at the ends
core = [["vss", "vss", "vss"], ["rs", "nb", "pb", "nb", "rs", "nb", "pb", "nb", "rs"], ["vss", "nb", "nb"],
        ["rs", "nb", "pb", "nb", "rs", "nb", "pb", "nb", "rs"], ["vss", "vss", "vss"]]
start = [["vss", "nb", "su"], ["nb", "su", "pb"]]
follower = [["vss", "x", "y"], ["x", "y", "z", "y", "x", "y", "z", "y", "x"]]

# long-L rows: MTD centred in the first tail row, MF near the centre of the out rows
T, F = "tb", "f"
tail_rows = [chain([(T, "itail", 2), (T, "tb", 2), (T, "itail", 2)], "vss"),
             chain([(T, "itail", 2), (T, "itail", 2), (T, "itail", 2)], "vss")]
out_rows = [[["iout", F, "vss", F, "iout", F, "vss", F, "f", F, "vss", F, "iout", F, "vss"]],
            [["vss", F, "iout", F, "vss", F, "iout", F, "vss", F, "iout", F, "vss", F, "f"]]]
assert finger_count(out_rows[0]) + finger_count(out_rows[1]) == 14

# p region, bottom up
ring_x0, ring_y0 = 0.0, 0.0
rows_x = ring_x0 + TAP + CLEAR
bands = []
y = ring_y0 + TAP + ROW_GAP + 0.4
tap_bars = []


def next_band(rows, gates, strips, pmos, bar=True):
    global y
    band = Band(rows, gates, strips, pmos, y)
    bands.append(band)
    y = band.top + ROW_GAP
    if bar:
        tap_bars.append(y)
        y += TAP + ROW_GAP
    return band


for islands in out_rows:
    next_band([(rows_x, LONG_UNIT[1], LONG_UNIT[0], islands, False, "vss")],
              ["f"], ["vss", "iout", "f"], False)
for islands in tail_rows:
    next_band([(rows_x, LONG_UNIT[1], LONG_UNIT[0], islands, False, "vss")],
              ["tb"], ["vss", "itail", "tb"], False)
start_x = rows_x
follower_x = rows_x + 2 * (2 * 0.6 + CORE_UNIT[1]) + 0.4 + 2.0
assert CORE_UNIT[1] == STARTER[1]
small_band = next_band([(start_x, CORE_UNIT[1], [CORE_UNIT[0], STARTER[0]], start, False, "vss"),
                        (follower_x, FOLLOWER[1], FOLLOWER[0], follower, False, "vss")],
                       ["nb", "su", "x", "y"], ["vss", "su", "nb", "pb", "y", "x", "z"], False)
core_band = next_band([(rows_x, CORE_UNIT[1], CORE_UNIT[0], core, False, "vss")],
                      ["nb"], ["vss", "rs", "pb", "nb"], False, bar=False)
p_rows_top = y

rows_x1 = max(band.x1 for band in bands)

# trunk channel and resistor column; the PMOS rows are narrower than the long-L rows
channel_x0 = rows_x1 + CLEAR
trunk_x = {net: channel_x0 + TRUNK_WIDTH / 2 + TRUNK_PITCH * index for index, net in enumerate(TRUNKS)}
channel_x1 = channel_x0 + TRUNK_PITCH * (len(TRUNKS) - 1) + TRUNK_WIDTH
res_x0 = channel_x1 + 2.5
res_order = [("XRD_1", R2, "vss", "vss"), ("XR1", R1, "vss", "rs"), ("XR2A", R2, "r2a", "x"),
             ("XR2B", R2, "r2a", "r2b"), ("XR2C", R2, "r2c", "r2b"), ("XR2D", R2, "r2c", "vss"),
             ("XRD_2", R2, "vss", "vss")]
res_pitch = R2[0] + RES_GAP
res_body_y = ring_y0 + TAP + 0.6 + 2.08 + 0.4
res_top = res_body_y + R2[1] + 2.08 + 0.4
p_ring_x1 = res_x0 + res_pitch * (len(res_order) - 1) + R2[0] + 1.0 + TAP
p_ring_y1 = max(p_rows_top, res_top + 0.6) + TAP

# p ring and tap bars between the rows
p_ring = drawing.tap_ring(ring_x0, ring_y0, p_ring_x1, p_ring_y1, ntap=False)
for bar_y in tap_bars:
    drawing.tap_bar((ring_x0 + TAP, bar_y, channel_x1 + 0.4, bar_y + TAP), ntap=False)

# n region, bottom up: the pb row, the z and DAC rows, the pull-up
n_ring_y0 = p_ring_y1 + RING_METAL + WELL_GAP + 0.3 + RING_METAL
y = n_ring_y0 + TAP + ROW_GAP + 0.4
row_a_band = next_band([(rows_x, PMOS_UNIT[1], PMOS_UNIT[0], row_a, True, "vdd")],
                       ["pb"], ["vdd", "nb", "pb", "y", "f", "tb"], True, bar=False)
dac_x = rows_x + row_width([(PMOS_UNIT[0], nets) for nets in row_b], PMOS_UNIT[1]) + 2.0
row_b_band = next_band([(rows_x, PMOS_UNIT[1], PMOS_UNIT[0], row_b, True, "vdd"),
                        (dac_x, DAC_UNIT[1], DAC_UNIT[0], [row_dac], True, "vdd")],
                       ["z", "pb"], ["vdd", "z", "f", "idac"], True, bar=False)
y += 1.0  # lvtn to the standard-Vt pull-up
up_band = next_band([(rows_x, PULL_UP[1], PULL_UP[0], [row_up], False, "vdd")],
                    ["vss"], ["vdd", "su"], True, bar=False)
n_ring_y1 = y + TAP
n_ring_x1 = channel_x1 + 0.6 + TAP
assert max(band.x1 for band in bands) < channel_x0 - 1.0
n_ring = drawing.tap_ring(ring_x0, n_ring_y0, n_ring_x1, n_ring_y1, ntap=True)
rect("nwell", ring_x0 - 0.3, n_ring_y0 - 0.3, n_ring_x1 + 0.3, n_ring_y1 + 0.3)

# buses: supplies to the left ring bar, signals to their trunks
left_reach = {"vss": p_ring["metal"]["left"][0] + 0.1, "vdd": n_ring["metal"]["left"][0] + 0.1}
reach = {net: x + TRUNK_WIDTH / 2 for net, x in trunk_x.items()}
reach.update(left_reach)
for band in bands:
    if band is up_band:
        band.draw_buses({**reach, "vss": trunk_x["vss"] + TRUNK_WIDTH / 2})
    else:
        band.draw_buses(reach)
    for (kind, net), bus in band.buses.items():
        if net in left_reach and not (band is up_band and kind == "gate"):
            ring = p_ring if net == "vss" else n_ring
            via("met1", ring["metal"]["left"], bus)

# resistors, with one rpm over the column
heads = {}
for index, (name, size, bottom_net, top_net) in enumerate(res_order):
    x = res_x0 + index * res_pitch
    bottom, top = drawing.resistor_unit(x, res_body_y, size[0], size[1])
    heads[name] = {"bottom": (bottom, bottom_net), "top": (top, top_net)}
rect("rpm", res_x0 - 0.46, res_body_y - 2.08 - 0.2, res_x0 + res_pitch * (len(res_order) - 1) + R2[0] + 0.46,
     res_top - 0.2)

# series links and the ends on the ring
links = {}
for name, ends in heads.items():
    for side, (box, net) in ends.items():
        if net == "vss":
            ring_bar = p_ring["metal"]["bottom"] if side == "bottom" else p_ring["metal"]["top"]
            if side == "bottom":
                rect("met1", box[0], ring_bar[1], box[2], box[3])
            else:
                rect("met1", box[0], box[1], box[2], ring_bar[3])
        else:
            links.setdefault(net, []).append(box)
for net in ("r2a", "r2b", "r2c"):
    first, second = links[net]
    rect("met1", first[0], first[1], second[2], first[3])

# x and rs on met2 to their trunks
for net in ("x", "rs"):
    box = links[net][0]
    bus = rect("met2", trunk_x[net] - TRUNK_WIDTH / 2, box[3] - BUS, box[2], box[3])
    via("met1", box, bus)
    heads[net] = bus

# trunks
trunk_boxes = {}
for net in TRUNKS:
    touching = [bus for band in bands for (kind, bus_net), bus in band.buses.items()
                if bus_net == net and bus[0] < trunk_x[net] < bus[2]]
    if net in ("x", "rs"):
        touching.append(heads[net])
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
# the start-up testbench reads the core's resistor voltage
label("met3", "rs", trunk_boxes["rs"])

if __name__ == "__main__":
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp_bias.gds")
