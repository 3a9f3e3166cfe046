# Layout of preamp_ota for SKY130, written to build/gds/preamp_ota.gds
import os
import sys
from types import SimpleNamespace

import gdstk

# sizes: fingers, width and length in um
PAIR = dict(fingers=8, w=37.5, l=4.0)          # M1 and M2, each side
MIRROR = dict(fingers=4, w=14.0, l=4.0)        # M3 and M4, each side
CASCODE = dict(fingers=2, w=10.25, l=1.0)      # M3C and M4C, each side
BIAS_DIODE = dict(fingers=1, w=10.5, l=1.0)    # M10
BIAS_TRIODE = dict(fingers=1, w=3.0, l=4.0)    # M11
TAIL_DIODE = dict(fingers=2, w=25.5, l=2.0)    # M8
TAIL = dict(fingers=14, w=25.5, l=2.0)         # M5
CASCODE_FEED = dict(fingers=2, w=25.5, l=2.0)  # M12
STAGE2 = dict(fingers=10, w=26.0, l=1.0)       # M6
LOAD_DIODE = dict(fingers=1, w=18.6, l=1.0)    # M9
LOAD = dict(fingers=14, w=97.0, l=1.0)         # M7
CC_SIDE = 22.0                                 # Cc, cap_mim_m3_1 W = L

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
       "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
METALS = ["li", "met1", "met2", "met3", "met4"]
VIA_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

SD = 0.6         # source or drain strip between gates
ISLAND_GAP = 0.4
ENDCAP = 0.2
HEAD = 1.2       # poly head, gate contacts and met1 strap beyond the diffusion
TAP = 0.6
RING_METAL = 0.3  # met1 of a ring overhangs its tap by this much
CLEAR = 1.6      # devices to the inner edge of a ring
TRUNK = 1.0
GRID = 0.005

top = gdstk.Cell("preamp_ota")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
    return (x0, y0, x1, y1)


def label(layer, text, box):
    x = snap((box[0] + box[2]) / 2)
    y = snap((box[1] + box[3]) / 2)
    top.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def cuts(kind, x0, y0, x1, y1):
    size, space = CUT[kind]
    pitch = size + space
    nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    sx = snap(x0 + (x1 - x0 - (nx * pitch - space)) / 2 - GRID / 2)
    sy = snap(y0 + (y1 - y0 - (ny * pitch - space)) / 2 - GRID / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            rect(kind, x, y, x + size, y + size)


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def via(lower, a, b, margin=0.1):
    """Cuts from metal `lower` up one level where boxes a and b overlap."""
    box = overlap(a, b)
    assert box, (lower, a, b)
    cuts(VIA_ABOVE[lower], box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)


def stack(box, bottom, top_metal, margin=0.1):
    """Metal on every level from bottom to top_metal over box, with cuts between."""
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for level in range(first, last + 1):
        rect(METALS[level], *box)
    for level in range(first, last):
        cuts(VIA_ABOVE[METALS[level]], box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)
    return box


# finger row

def finger_row(x, y, length, islands, pmos, lvt, heads, align="bottom"):
    """Draw islands of fingers side by side.

    Each island is (width, nets) with nets alternating strip, gate, strip, ...,
    or (width, "tap") for a well tap column. Gates of a net in `heads` get a poly
    head, contacts and a met1 strap on that side ("top" or "bottom"). Islands line
    up on their bottom or top diffusion edge, with the edge at y.
    """
    row = SimpleNamespace()
    row.strips, row.gates, row.islands, row.taps = [], [], [], []
    cursor = x
    for width, nets in islands:
        y0, y1 = (y, y + width) if align == "bottom" else (y - width, y)
        start = cursor
        if nets == "tap":
            row.taps.append(rect("tap", cursor, y0, cursor + TAP, y1))
            rect("li", cursor, y0, cursor + TAP, y1)
            cuts("licon", cursor + 0.2, y0 + 0.2, cursor + TAP - 0.2, y1 - 0.2)
            cursor += TAP + ISLAND_GAP
            continue
        for index, net in enumerate(nets):
            if index % 2 == 0:
                row.strips.append((cursor + SD / 2, net, y0, y1))
                cursor += SD
            else:
                row.gates.append((cursor, cursor + length, net, y0, y1))
                cursor += length
        row.islands.append((start, y0, cursor, y1))
        rect("diff", start, y0, cursor, y1)
        cursor += ISLAND_GAP
    row.x0, row.x1 = x, cursor - ISLAND_GAP
    row.y0 = min(box[1] for box in row.islands)
    row.y1 = max(box[3] for box in row.islands)
    row.centre = (row.x0 + row.x1) / 2

    # gates, heads and straps
    spans = {"top": [], "bottom": []}
    for g0, g1, net, y0, y1 in row.gates:
        side = heads.get(net)
        low = y0 - (HEAD - 0.2 if side == "bottom" else ENDCAP)
        high = y1 + (HEAD - 0.2 if side == "top" else ENDCAP)
        rect("poly", g0, low, g1, high)
        if side:
            edge = y1 if side == "top" else y0
            sign = 1 if side == "top" else -1
            contact_y = edge + sign * 0.65
            cuts("licon", g0 + 0.1, contact_y - 0.085, g1 - 0.1, contact_y + 0.085)
            lo, hi = g0, g1
            for sx, snet, _, _ in row.strips:
                if snet == net and abs(sx - g0) < SD and sx < g0:
                    lo = sx - SD / 2
                if snet == net and abs(sx - g1) < SD and sx > g1:
                    hi = sx + SD / 2
            spans[side].append([lo, hi, net, edge, sign])
    row.straps = []
    for side, items in spans.items():
        items.sort()
        merged = []
        for item in items:
            if merged and merged[-1][2] == item[2]:
                merged[-1][1] = max(merged[-1][1], item[1])
            else:
                merged.append(item)
        for lo, hi, net, edge, sign in merged:
            inner, outer = edge + sign * 0.3, edge + sign * 1.0
            contact_y = edge + sign * 0.65
            rect("li", lo, contact_y - 0.165, hi, contact_y + 0.165)
            cuts("mcon", lo + 0.05, contact_y - 0.085, hi - 0.05, contact_y + 0.085)
            box = rect("met1", lo, inner, hi, outer)
            row.straps.append((net, side, box))
        # one npc strip a side, so no two pieces sit closer than their spacing
        if items:
            contact_y = items[0][3] + items[0][4] * 0.65
            lo = min(item[0] for item in items) - 0.1
            hi = max(item[1] for item in items) + 0.1
            rect("npc", lo, contact_y - 0.185, hi, contact_y + 0.185)

    # source and drain strips
    row.strip_boxes = []
    for sx, net, y0, y1 in row.strips:
        cuts("licon", sx - 0.085, y0 + 0.12, sx + 0.085, y1 - 0.12)
        rect("li", sx - 0.165, y0, sx + 0.165, y1)
        cuts("mcon", sx - 0.085, y0 + 0.12, sx + 0.085, y1 - 0.12)
        low, high = y0, y1
        for net_s, side, box in row.straps:
            if net_s == net and box[0] <= sx - SD / 2 + 1e-6 and sx + SD / 2 <= box[2] + 1e-6:
                if side == "top":
                    high = box[3]
                else:
                    low = box[1]
        row.strip_boxes.append((net, rect("met1", sx - SD / 2, low, sx + SD / 2, high)))

    # implants, cut open over the taps
    implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    holes = [(t[0] - 0.125, t[1] - 0.125, t[2] + 0.125, t[3] + 0.125) for t in row.taps]
    for hole in holes:
        rect(tap_implant, *hole)
    region(implant, (row.x0 - 0.125, row.y0 - 0.125, row.x1 + 0.125, row.y1 + 0.125), holes)
    if lvt:
        region("lvtn", (row.x0 - 0.18, row.y0 - 0.18, row.x1 + 0.18, row.y1 + 0.18), holes)
    return row


def region(layer, box, holes):
    shape = gdstk.rectangle(box[:2], box[2:])
    cut = [gdstk.rectangle((hole[0], box[1] - 1), (hole[2], box[3] + 1)) for hole in holes]
    for polygon in gdstk.boolean(shape, cut, "not", layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        top.add(polygon)


def strip_x(row, net):
    return [sx for sx, snet, _, _ in row.strips if snet == net]


def strap(row, net, side):
    return next(box for snet, sside, box in row.straps if snet == net and sside == side)


def bus(row, net, y0, y1, reach=()):
    """Horizontal met2 over a row, with via1 on every strip of net it crosses."""
    xs = strip_x(row, net) + list(reach)
    box = rect("met2", min(xs) - 0.45, y0, max(xs) + 0.45, y1)
    for snet, strip_box in row.strip_boxes:
        if snet == net and overlap(strip_box, box) and strip_box[0] >= box[0] and strip_box[2] <= box[2]:
            via("met1", strip_box, box)
    return box


def trunk(x, y0, y1, width=TRUNK):
    return rect("met3", x - width / 2, y0, x + width / 2, y1)


def strap_to_trunk(row, net, side, x):
    box = strap(row, net, side)
    assert box[0] <= x - TRUNK / 2 and x + TRUNK / 2 <= box[2], (net, side, x, box)
    return stack((x - TRUNK / 2, box[1], x + TRUNK / 2, box[3]), "met1", "met2")


def tap_ring(x0, y0, x1, y1, ntap, shared_left=False):
    """Tap ring with outer edges x0..x1, y0..y1, contacts and a met1 ring.

    With shared_left, the left bar belongs to the ring beside it and is not drawn.
    """
    bars = [(x0 + TAP if shared_left else x0, y0, x1, y0 + TAP),
            (x0 + TAP if shared_left else x0, y1 - TAP, x1, y1),
            (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    drawn = [bar for index, bar in enumerate(bars) if not (shared_left and index == 2)]
    implant = "nsdm" if ntap else "psdm"
    for bar in drawn:
        rect("tap", *bar)
        rect("li", *bar)
        rect(implant, bar[0] - 0.125, bar[1] - 0.125, bar[2] + 0.125, bar[3] + 0.125)
        rect("met1", bar[0] - RING_METAL, bar[1] - RING_METAL, bar[2] + RING_METAL, bar[3] + RING_METAL)
    for kind in ("licon", "mcon"):
        for bar in bars[:2]:
            cuts(kind, bar[0] + 0.12, bar[1] + 0.2, bar[2] - 0.12, bar[3] - 0.2)
        for bar in drawn[2:]:
            cuts(kind, bar[0] + 0.2, bar[1] + TAP + 0.15, bar[2] - 0.2, bar[3] - TAP - 0.15)
    return {"bottom": bars[0], "top": bars[1], "left": bars[2], "right": bars[3],
            "metal": {name: (b[0] - RING_METAL, b[1] - RING_METAL, b[2] + RING_METAL, b[3] + RING_METAL)
                      for name, b in zip(("bottom", "top", "left", "right"), bars)}}


def units(letters, sides):
    """Strip and gate nets of two-finger units that share their drain."""
    nets = [sides["source"]]
    for letter in letters:
        gate, drain = sides[letter]
        nets += [gate, drain, gate, sides["source"]]
    return nets


def width_of(nets, length):
    if nets == "tap":
        return TAP
    strips = (len(nets) + 1) // 2
    return strips * SD + (len(nets) - strips) * length


def row_width(islands, length):
    return sum(width_of(nets, length) for _, nets in islands) + ISLAND_GAP * (len(islands) - 1)


def dummy(net):
    return [net, net, net]


# nets of each side
PAIR_SIDES = {"source": "tail", "A": ("inn", "load_diode"), "B": ("inp", "load_out")}
MIRROR_SIDES = {"source": "vss", "A": ("load_diode", "s3"), "B": ("load_diode", "s4")}

assert PAIR["fingers"] % 8 == 0 and MIRROR["fingers"] % 4 == 0
pair_letters = PAIR["fingers"] // 8      # units of each side in a quarter of the pair
mirror_letters = MIRROR["fingers"] // 4  # units of each side in a half of the mirror
assert TAIL["w"] == TAIL_DIODE["w"] == CASCODE_FEED["w"] and TAIL["l"] == TAIL_DIODE["l"] == CASCODE_FEED["l"]
assert TAIL["fingers"] % 2 == 0 and TAIL_DIODE["fingers"] == CASCODE_FEED["fingers"] == 2


def half(pattern, count):
    return "".join(letter * count for letter in pattern)


# pair and mirror rows split in the middle by a well tap, so the centroid stays on it
def split_row(letters, sides, count, width, dummy_net):
    left, right = half(letters[:2], count), half(letters[2:], count)
    return [(width, dummy(dummy_net)), (width, units(left, sides)), (width, "tap"),
            (width, units(right, sides)), (width, dummy(dummy_net))]


pair_rows = [split_row("ABBA", PAIR_SIDES, pair_letters, PAIR["w"], "vdd"),
             split_row("BAAB", PAIR_SIDES, pair_letters, PAIR["w"], "vdd")]
mirror_islands = split_row("ABBA", MIRROR_SIDES, mirror_letters, MIRROR["w"], "vss")

# the tail row: M8 in the middle of the row, M5 units either side, M12 at the right end
tail_units = TAIL["fingers"] // 2
tail_nets = ["vdd"]
for name in ["tail"] * (tail_units - tail_units // 2) + ["itail"] + ["tail"] * (tail_units // 2) + ["vbc"]:
    tail_nets += ["itail", name, "itail", "vdd"]

load_nets = ["vdd"]
for finger in range(LOAD["fingers"]):
    load_nets += ["iout", "out" if finger % 2 == 0 else "vdd"]
if LOAD["fingers"] % 2:
    load_nets[-1] = "out"
load_islands = [(LOAD["w"], load_nets), (LOAD_DIODE["w"], ["iout", "iout", "vdd"])]

stage2_nets = ["vss"]
for finger in range(STAGE2["fingers"]):
    stage2_nets += ["load_out", "out" if finger % 2 == 0 else "vss"]

# pair column and the load column, side by side in one n-well, a tap column between
pair_width = row_width(pair_rows[0], PAIR["l"])
tail_width = width_of(tail_nets, TAIL["l"])
column_width = max(pair_width, tail_width)
WELL_TAP_GAP = 0.9

ring_x0 = 0.0
column_x0 = ring_x0 + TAP + CLEAR
well_tap_x0 = column_x0 + column_width + WELL_TAP_GAP
load_x0 = well_tap_x0 + TAP + WELL_TAP_GAP
load_width = row_width(load_islands, LOAD["l"])
nwell_ring_x1 = load_x0 + load_width + CLEAR + TAP

# NMOS block under the pair column, M6 under the load column
nmos_y0 = 0.0
mirror_y = nmos_y0 + TAP + CLEAR + ENDCAP + 0.1
mirror_top = mirror_y + MIRROR["w"] + HEAD
cascode_w = max(CASCODE["w"], BIAS_DIODE["w"], BIAS_TRIODE["w"])
cascode_y = mirror_top + 0.6 + ENDCAP + 0.1 + cascode_w
stage2_y = nmos_y0 + TAP + CLEAR + ENDCAP + 0.1
nmos_y1 = max(cascode_y + HEAD, stage2_y + STAGE2["w"] + HEAD) + CLEAR + TAP

channel_y0 = nmos_y1 + RING_METAL + 0.6
channel_y1 = channel_y0 + 1.0
nwell_ring_y0 = channel_y1 + 0.6 + RING_METAL

# a tap strip under the tail row keeps its middle within latch-up reach
pair2_y = nwell_ring_y0 + TAP + CLEAR + HEAD
pair1_y = pair2_y + PAIR["w"] + HEAD + 0.6 + HEAD
well_strip_y0 = pair1_y + PAIR["w"] + HEAD + 0.5
tail_y = well_strip_y0 + TAP + 0.5 + HEAD
load_y = nwell_ring_y0 + TAP + CLEAR + ENDCAP + 0.1
nwell_ring_y1 = max(tail_y + TAIL["w"] + ENDCAP + 0.1, load_y + LOAD["w"] + HEAD) + CLEAR + TAP

nmos_ring_x1 = column_x0 + column_width + CLEAR + TAP
stage2_ring_x1 = nwell_ring_x1

# rings and the n-well's inner taps
nwell_ring = tap_ring(ring_x0, nwell_ring_y0, nwell_ring_x1, nwell_ring_y1, ntap=True)
rect("nwell", ring_x0 - 0.3, nwell_ring_y0 - 0.3, nwell_ring_x1 + 0.3, nwell_ring_y1 + 0.3)
nmos_ring = tap_ring(ring_x0, nmos_y0, nmos_ring_x1, nmos_y1, ntap=False)
stage2_ring = tap_ring(nmos_ring_x1 - TAP, nmos_y0, stage2_ring_x1, nmos_y1, ntap=False, shared_left=True)
well_column = (well_tap_x0, nwell_ring_y0 + TAP, well_tap_x0 + TAP, nwell_ring_y1 - TAP)
well_strip = (ring_x0 + TAP, well_strip_y0, well_tap_x0, well_strip_y0 + TAP)
for bar in (well_column, well_strip):
    rect("tap", *bar)
    rect("li", *bar)
    rect("nsdm", bar[0] - 0.125, bar[1] - 0.125, bar[2] + 0.125, bar[3] + 0.125)
    rect("met1", bar[0] - RING_METAL, bar[1] - RING_METAL, bar[2] + RING_METAL, bar[3] + RING_METAL)
for kind in ("licon", "mcon"):
    cuts(kind, well_column[0] + 0.2, well_column[1] + 0.15, well_column[2] - 0.2, well_column[3] - 0.15)
    cuts(kind, well_strip[0] + 0.15, well_strip[1] + 0.2, well_strip[2] - 0.15, well_strip[3] - 0.2)
well_column_metal = (well_column[0] - RING_METAL, well_column[1], well_column[2] + RING_METAL, well_column[3])

# input pair: rows ABBA over BAAB, dummies on vdd at the row ends
pair_x = column_x0 + (column_width - pair_width) / 2
pair_heads = {"inn": "top", "vdd": "top", "inp": "bottom"}
pair1 = finger_row(pair_x, pair1_y, PAIR["l"], pair_rows[0], True, True, pair_heads)
pair2 = finger_row(pair_x, pair2_y, PAIR["l"], pair_rows[1], True, True, pair_heads)

# trunks sit on the middle units' drains and gates, mirrored about the centre
centre = pair1.centre
drains = [x for x in strip_x(pair1, "load_diode") + strip_x(pair1, "load_out") if x < centre]
x_tail = centre
x_diode, x_out = 2 * centre - max(drains), max(drains)
x_diode, x_out = min(x_diode, x_out), max(x_diode, x_out)
x_inn = x_diode - (SD + PAIR["l"]) / 2
x_inp = 2 * centre - x_inn
x_vbc = x_out + 2 * (SD + PAIR["l"])

# tail row above the pair
tail_x = column_x0 + (column_width - tail_width) / 2
tail = finger_row(tail_x, tail_y, TAIL["l"], [(TAIL["w"], tail_nets)], True, False, {"itail": "bottom"})

# M7 with M9 at its right end, one strap on iout
load_top = load_y + LOAD["w"]
load = finger_row(load_x0, load_top, LOAD["l"], load_islands, True, False, {"iout": "top"}, align="top")

# cascode row: M3C under the load_diode trunk, M4C under load_out, M10 and M11 on vbc
cascode_nets = ["s3", "vbc", "load_diode", "vbc", "s3"]
cascode_out_nets = ["s4", "vbc", "load_out", "vbc", "s4"]
assert CASCODE["fingers"] == 2 and BIAS_DIODE["fingers"] == BIAS_TRIODE["fingers"] == 1
cascode_width = width_of(cascode_nets, CASCODE["l"])
bias_diode_width = width_of(dummy("vbc"), BIAS_DIODE["l"])
cascode_row = finger_row(
    x_diode - cascode_width / 2, cascode_y, CASCODE["l"], [(CASCODE["w"], cascode_nets)],
    False, True, {"vbc": "top"}, align="top")
cascode_out_row = finger_row(
    x_out - cascode_width / 2, cascode_y, CASCODE["l"], [(CASCODE["w"], cascode_out_nets)],
    False, True, {"vbc": "top"}, align="top")
bias_row = finger_row(
    x_vbc - bias_diode_width / 2, cascode_y, BIAS_DIODE["l"], [(BIAS_DIODE["w"], ["vbc", "vbc", "s10"])],
    False, True, {"vbc": "top"}, align="top")
triode_x = bias_row.x1 + ISLAND_GAP + 0.6
triode_row = finger_row(
    triode_x, cascode_y, BIAS_TRIODE["l"], [(BIAS_TRIODE["w"], ["s10", "vbc", "vss"])],
    False, True, {"vbc": "top"}, align="top")
assert cascode_row.x1 + 1.0 < cascode_out_row.x0 and cascode_out_row.x1 + 1.0 < bias_row.x0
assert triode_row.x1 + CLEAR <= nmos_ring_x1 - TAP

# one vbc strap across the cascode row
cascode_straps = [strap(r, "vbc", "top") for r in (cascode_row, cascode_out_row, bias_row, triode_row)]
vbc_strap = rect("met1", cascode_straps[0][0], cascode_straps[0][1], cascode_straps[-1][2], cascode_straps[0][3])
rect("li", cascode_straps[0][0], cascode_y + 0.65 - 0.165, cascode_straps[-1][2], cascode_y + 0.65 + 0.165)

# mirror: ABBA with a dummy on vss at each end
mirror = finger_row(
    centre - row_width(mirror_islands, MIRROR["l"]) / 2, mirror_y, MIRROR["l"], mirror_islands,
    False, True, {"load_diode": "top", "vss": "top"})
assert abs(mirror.centre - centre) < 0.01

# M6 in its own ring
stage2_inner = (nmos_ring_x1, stage2_ring_x1 - TAP)
stage2_width = width_of(stage2_nets, STAGE2["l"])
stage2_x = (stage2_inner[0] + stage2_inner[1] - stage2_width) / 2
stage2 = finger_row(stage2_x, stage2_y, STAGE2["l"], [(STAGE2["w"], stage2_nets)], False, True, {"load_out": "top"})

# pair buses and trunks
# every bus spans the whole row, so both sides see the same wire
trunks = {}
for row in (pair1, pair2):
    y0 = row.y0
    span = [min(strip_x(row, "tail")), max(strip_x(row, "tail"))]
    row.buses = {
        "tail": bus(row, "tail", y0 + 2.0, y0 + 4.8),
        "load_diode": bus(row, "load_diode", y0 + 15.0, y0 + 17.8, reach=span),
        "load_out": bus(row, "load_out", y0 + 19.7, y0 + 22.5, reach=span),
        "tail_upper": bus(row, "tail", y0 + 32.7, y0 + 35.5),
    }

# tail row buses
ty = tail.y0
tail.buses = {
    "tail": bus(tail, "tail", ty + 1.5, ty + 4.3),
    "vbc": bus(tail, "vbc", ty + 6.0, ty + 8.8, reach=[x_vbc]),
    "vdd": bus(tail, "vdd", ty + 12.0, ty + 14.8, reach=[nwell_ring["metal"]["left"][0] + 0.5]),
    "vdd_upper": bus(tail, "vdd", ty + 20.0, ty + 22.8, reach=[nwell_ring["metal"]["left"][0] + 0.5]),
}
for name in ("vdd", "vdd_upper"):
    via("met1", nwell_ring["metal"]["left"], tail.buses[name])

# tail: pair sources up to the tail row
trunks["tail"] = trunk(x_tail, pair2.buses["tail"][1], tail.buses["tail"][3])
for box in (pair1.buses["tail"], pair1.buses["tail_upper"], pair2.buses["tail"], pair2.buses["tail_upper"],
            tail.buses["tail"]):
    via("met2", box, trunks["tail"])

# gates of the pair
inn_straps = [strap_to_trunk(row, "inn", "top", x_inn) for row in (pair1, pair2)]
inp_straps = [strap_to_trunk(row, "inp", "bottom", x_inp) for row in (pair1, pair2)]
trunks["inn"] = trunk(x_inn, inn_straps[1][1], inn_straps[0][3])
trunks["inp"] = trunk(x_inp, inp_straps[1][1], inp_straps[0][3])
for box in inn_straps:
    via("met2", box, trunks["inn"])
for box in inp_straps:
    via("met2", box, trunks["inp"])

# pair dummies: gates and strips to the well taps on met1
for row in (pair1, pair2):
    left, right = [box for net, side, box in row.straps if net == "vdd"]
    rect("met1", nwell_ring["metal"]["left"][2] - 0.3, left[1], left[0] + 0.3, left[3])
    rect("met1", right[2] - 0.3, right[1], well_column_metal[0] + 0.3, right[3])

# drains to the cascodes, one trunk a side, equal lengths
cascode_y0 = cascode_y - CASCODE["w"]
cascode_row.buses = {
    "load_diode": bus(cascode_row, "load_diode", cascode_y - 4.0, cascode_y - 1.2),
    "s3": bus(cascode_row, "s3", cascode_y0 + 0.8, cascode_y0 + 3.6),
}
cascode_out_row.buses = {
    "load_out": bus(cascode_out_row, "load_out", cascode_y - 4.0, cascode_y - 1.2),
    "s4": bus(cascode_out_row, "s4", cascode_y0 + 0.8, cascode_y0 + 3.6),
}
mirror_gate = strap_to_trunk(mirror, "load_diode", "top", x_diode)
trunks["load_diode"] = trunk(x_diode, mirror_gate[1], pair1.buses["load_diode"][3])
trunks["load_out"] = trunk(x_out, cascode_out_row.buses["load_out"][1], pair1.buses["load_out"][3])
for row in (pair1, pair2):
    via("met2", row.buses["load_diode"], trunks["load_diode"])
    via("met2", row.buses["load_out"], trunks["load_out"])
via("met2", cascode_row.buses["load_diode"], trunks["load_diode"])
via("met2", mirror_gate, trunks["load_diode"])
via("met2", cascode_out_row.buses["load_out"], trunks["load_out"])

# mirror buses, cascode sources down to the mirror drains
my = mirror.y0
vss_reach = [nmos_ring["metal"]["left"][0] + 0.5, nmos_ring["metal"]["right"][2] - 0.5]
mirror.buses = {
    "vss": bus(mirror, "vss", my + 1.0, my + 3.8, reach=vss_reach),
    "s3": bus(mirror, "s3", my + 5.2, my + 8.0),
    "s4": bus(mirror, "s4", my + 9.4, my + 12.2),
}
via("met1", nmos_ring["metal"]["left"], mirror.buses["vss"])
via("met1", nmos_ring["metal"]["right"], mirror.buses["vss"])
for name, row, x in (("s3", cascode_row, x_diode + 1.4), ("s4", cascode_out_row, x_out - 1.4)):
    box = trunk(x, mirror.buses[name][1], row.buses[name][3], width=0.8)
    via("met2", mirror.buses[name], box)
    via("met2", row.buses[name], box)

# cascode bias: M12 down to the vbc strap, M10 and M11 sources
bias_gate = stack((x_vbc - TRUNK / 2, vbc_strap[1], x_vbc + TRUNK / 2, vbc_strap[3]), "met1", "met2")
trunks["vbc"] = trunk(x_vbc, bias_gate[1], tail.buses["vbc"][3])
via("met2", bias_gate, trunks["vbc"])
via("met2", tail.buses["vbc"], trunks["vbc"])
triode_top = cascode_y
s10_box = rect("met2", strip_x(bias_row, "s10")[0] - 0.45, triode_top - 2.6,
               strip_x(triode_row, "s10")[0] + 0.45, triode_top - 0.4)
for row in (bias_row, triode_row):
    for net, box in row.strip_boxes:
        if net == "s10":
            via("met1", box, s10_box)
triode_vss = bus(triode_row, "vss", triode_top - 2.6, triode_top - 0.4, reach=[nmos_ring["metal"]["right"][2] - 0.5])
via("met1", nmos_ring["metal"]["right"], triode_vss)

# M7 and M9 buses
ly = load.y0
right_reach = [nwell_ring["metal"]["right"][2] - 0.5]
load.buses = {}
for index, offset in enumerate((2.0, 30.0, 58.0, 86.0)):
    if offset + 10.0 > LOAD["w"]:
        break
    load.buses[f"out{index}"] = bus(load, "out", ly + offset, ly + offset + 2.8)
    load.buses[f"vdd{index}"] = bus(load, "vdd", ly + offset + 4.0, ly + offset + 6.8, reach=right_reach)
    via("met1", nwell_ring["metal"]["right"], load.buses[f"vdd{index}"])
diode_bottom = load_top - LOAD_DIODE["w"]
load.buses["vdd_diode"] = bus(load, "vdd", diode_bottom + 1.0, diode_bottom + 3.8, reach=right_reach)
via("met1", nwell_ring["metal"]["right"], load.buses["vdd_diode"])

# M6 buses
sy = stage2.y0
stage2_reach = [stage2_ring["metal"]["left"][0] + 0.5, stage2_ring["metal"]["right"][2] - 0.5]
out_x0 = nmos_ring_x1 + 0.2
stage2.buses = {
    "vss": bus(stage2, "vss", sy + 1.5, sy + 4.3, reach=stage2_reach),
    "out": bus(stage2, "out", sy + 6.0, sy + 8.8, reach=[out_x0 + 0.45]),
    "vss_upper": bus(stage2, "vss", sy + 14.0, sy + 16.8, reach=stage2_reach),
    "out_upper": bus(stage2, "out", sy + 19.0, sy + 21.8, reach=[out_x0 + 0.45]),
}
# the shared left bar already takes the mirror's vias
for name in ("vss", "vss_upper"):
    via("met1", stage2_ring["metal"]["right"], stage2.buses[name])

# Cc over M6: met3 plate on out, met4 plate on load_out
out_trunk_x0, out_trunk_x1 = out_x0, out_x0 + 1.8
capm = (out_trunk_x1 + 0.3, stage2.y0 + 0.5)
capm = rect("capm", capm[0], capm[1], capm[0] + CC_SIDE, capm[1] + CC_SIDE)
assert capm[2] <= stage2_ring_x1 + RING_METAL
plate = rect("met3", out_trunk_x0, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
out_top = max(box[3] for name, box in load.buses.items() if name.startswith("out"))
trunks["out"] = rect("met3", out_trunk_x0, plate[1], out_trunk_x1, out_top)
for name, box in load.buses.items():
    if name.startswith("out"):
        via("met2", box, trunks["out"])
for name in ("out", "out_upper"):
    via("met2", stage2.buses[name], trunks["out"])
rect("met4", capm[0] + 0.1, capm[1] + 0.1, capm[2] - 0.1, capm[3] - 0.1)
cuts("via3", capm[0] + 0.2, capm[1] + 0.2, capm[2] - 0.2, capm[3] - 0.2)

# load_out across the channel to M6's gates and the met4 plate
channel = rect("met2", x_out - TRUNK / 2, channel_y0, stage2.x0 + stage2_width / 2 + 0.6, channel_y1)
via("met2", channel, trunks["load_out"])
stack((x_out - TRUNK / 2, channel_y0, x_out + TRUNK / 2, channel_y1), "met3", "met4")
stage2_gate = strap(stage2, "load_out", "top")
drop = rect("met2", channel[2] - 1.2, stage2_gate[1], channel[2], channel_y1)
via("met1", stage2_gate, drop)
rect("met4", x_out - TRUNK / 2, channel_y0, capm[0] + CC_SIDE / 2 + 2.0, channel_y1)
rect("met4", capm[0] + CC_SIDE / 2 - 2.0, capm[3] - 2.0, capm[0] + CC_SIDE / 2 + 2.0, channel_y1)

# labels
label("met1", "vdd", nwell_ring["metal"]["top"])
label("met1", "vss", nmos_ring["metal"]["bottom"])
label("met3", "inp", trunks["inp"])
label("met3", "inn", trunks["inn"])
label("met3", "out", trunks["out"])
label("met1", "itail", strap(tail, "itail", "bottom"))
label("met1", "iout", strap(load, "iout", "top"))
label("met3", "load_diode", trunks["load_diode"])
label("met2", "load_out", channel)
label("met3", "tail", trunks["tail"])

if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp_ota.gds"
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library = gdstk.Library("preamp_ota", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)
    box = top.bounding_box()
    print(f"{path}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
