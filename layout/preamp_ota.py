# Layout of preamp_ota for SKY130, written to build/gds/preamp_ota.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import (CLEAR, ENDCAP, HEAD, ISLAND_GAP, RING_METAL, SD, TAP, TRUNK, Drawing, dummy,  # noqa: E402
                        row_width, strap, strip_x, units, width_of)

# sizes: fingers, width and length in um
PAIR = dict(fingers=8, w=37.5, l=4.0)          # M1 and M2, each side
MIRROR = dict(fingers=4, w=14.0, l=4.0)        # M3 and M4, each side
CASCODE = dict(fingers=2, w=10.25, l=1.0)      # M3C and M4C, each side
BIAS_DIODE = dict(fingers=1, w=10.5, l=1.0)    # M10
BIAS_TRIODE = dict(fingers=1, w=3.0, l=4.0)    # M11
TAIL_DIODE = dict(fingers=2, w=25.5, l=2.0)    # M8
TAIL = dict(fingers=14, w=25.5, l=2.0)         # M5
CASCODE_FEED = dict(fingers=2, w=25.5, l=2.0)  # M12
STAGE2 = dict(fingers=14, w=26.0, l=1.0)       # M6
LOAD_DIODE = dict(fingers=1, w=18.6, l=1.0)    # M9
LOAD = dict(fingers=14, w=97.0, l=1.0)         # M7
CC_SIDE = 22.0                                 # Cc, two cap_mim_m3_1 halves of 22 x 11
CC_GAP = 1.0
SWITCH = dict(fingers=4, w=5.0, l=0.5)         # XSC
SHORT_L = 0.5                                  # XSH, XIN, XIP
CLAMP_W, INVERTER_NW, INVERTER_PW = 1.0, 1.0, 2.0


drawing = Drawing("preamp_ota")
rect, label, cuts, via, stack = drawing.rect, drawing.label, drawing.cuts, drawing.via, drawing.stack
finger_row, bus, trunk, strap_to_trunk, tap_ring = (drawing.finger_row, drawing.bus, drawing.trunk,
                                                    drawing.strap_to_trunk, drawing.tap_ring)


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
def split_row(letters, sides, count, width, dummy_net, inner_dummies=False):
    left, right = half(letters[:2], count), half(letters[2:], count)
    tap = [(width, dummy(dummy_net)), (width, "tap"), (width, dummy(dummy_net))] if inner_dummies else [(width, "tap")]
    return [(width, "tap"), (width, dummy(dummy_net)), (width, units(left, sides))] + tap + \
        [(width, units(right, sides)), (width, dummy(dummy_net)), (width, "tap")]


pair_rows = [split_row("ABBA", PAIR_SIDES, pair_letters, PAIR["w"], "vdd"),
             split_row("BAAB", PAIR_SIDES, pair_letters, PAIR["w"], "vdd")]
# the mirror's inner fingers face a dummy gate across the tap, as its outer ones do
mirror_islands = split_row("ABBA", MIRROR_SIDES, mirror_letters, MIRROR["w"], "vss", inner_dummies=True)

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
column_width = max(pair_width, tail_width, row_width(mirror_islands, MIRROR["l"]))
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
# a p-tap strip between the mirror's heads and the cascodes keeps the mirror's middle within latch-up reach
mirror_strip_y0 = mirror_top + 0.35
cascode_w = max(CASCODE["w"], BIAS_DIODE["w"], BIAS_TRIODE["w"])
cascode_y = mirror_strip_y0 + TAP + 0.4 + ENDCAP + 0.1 + cascode_w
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
drawing.tap_bar((ring_x0 + TAP, mirror_strip_y0, nmos_ring_x1 - TAP, mirror_strip_y0 + TAP), ntap=False)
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

# the centre tap of each pair row to the ring and the well column on met2
for row in (pair1, pair2):
    well_reach = [nwell_ring["metal"]["left"][0] + 0.5, well_column_metal[2] - 0.5]
    row.buses["vdd"] = bus(row, "vdd", row.y0 + 8.0, row.y0 + 10.8, reach=well_reach)
    for box in row.tap_metal + [nwell_ring["metal"]["left"], well_column_metal]:
        via("met1", box, row.buses["vdd"])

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
# the inner dummies split the mirror's gate strap, so met2 joins its halves and meets the trunk
gate_pieces = [box for net, side, box in mirror.straps if net == "load_diode"]
mirror_gate = rect("met2", gate_pieces[0][0], gate_pieces[0][1], gate_pieces[-1][2], gate_pieces[0][3])
for box in gate_pieces:
    via("met1", box, mirror_gate)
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
# tied to the left bar only, so that no part of M6's return runs along the mirror's sources
vss_reach = [nmos_ring["metal"]["left"][0] + 0.5] + [(box[0] + box[2]) / 2 for box in mirror.tap_metal]
mirror.buses = {
    "vss": bus(mirror, "vss", my + 1.0, my + 3.8, reach=vss_reach),
    "s3": bus(mirror, "s3", my + 5.2, my + 8.0),
    "s4": bus(mirror, "s4", my + 9.4, my + 12.2),
}
via("met1", nmos_ring["metal"]["left"], mirror.buses["vss"])
for box in mirror.tap_metal:
    via("met1", box, mirror.buses["vss"])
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
# the vss buses stop short of the right bar, where the vdd lane to the gain inverter runs
vdd_lane = (stage2_ring["metal"]["right"][0] + 0.1, stage2_ring["metal"]["right"][2] - 0.1)
stage2_reach = [stage2_ring["metal"]["left"][0] + 0.5, vdd_lane[0] - 0.85]
out_x0 = nmos_ring_x1 + 0.2
stage2.buses = {
    "vss": bus(stage2, "vss", sy + 1.5, sy + 4.3, reach=stage2_reach),
    "out": bus(stage2, "out", sy + 6.0, sy + 8.8, reach=[out_x0 + 0.45]),
    "vss_upper": bus(stage2, "vss", sy + 14.0, sy + 16.8, reach=stage2_reach),
    "out_upper": bus(stage2, "out", sy + 19.0, sy + 21.8, reach=[out_x0 + 0.45]),
}

# Cc over M6 in two halves: met3 plate on out, met4 plates on load_out (upper) and cc_half (lower)
out_trunk_x0, out_trunk_x1 = out_x0, out_x0 + 1.8
cc_x0, cc_y0 = out_trunk_x1 + 0.3, stage2.y0 + 0.5
capm_low = rect("capm", cc_x0, cc_y0, cc_x0 + CC_SIDE, cc_y0 + CC_SIDE / 2)
capm_high = rect("capm", cc_x0, capm_low[3] + CC_GAP, cc_x0 + CC_SIDE, capm_low[3] + CC_GAP + CC_SIDE / 2)
capm = (capm_low[0], capm_low[1], capm_high[2], capm_high[3])
assert capm[2] <= stage2_ring_x1 + RING_METAL
plate = rect("met3", out_trunk_x0, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
out_top = max(box[3] for name, box in load.buses.items() if name.startswith("out"))
trunks["out"] = rect("met3", out_trunk_x0, plate[1], out_trunk_x1, out_top)
for name, box in load.buses.items():
    if name.startswith("out"):
        via("met2", box, trunks["out"])
for name in ("out", "out_upper"):
    via("met2", stage2.buses[name], trunks["out"])
for box in (capm_low, capm_high):
    rect("met4", box[0] + 0.1, box[1] + 0.1, box[2] - 0.1, box[3] - 0.1)
    cuts("via3", box[0] + 0.2, box[1] + 0.2, box[2] - 0.2, box[3] - 0.2)

# load_out across the channel to M6's gates and the upper plate
channel = rect("met2", x_out - TRUNK / 2, channel_y0, stage2.x0 + stage2_width / 2 + 0.6, channel_y1)
via("met2", channel, trunks["load_out"])
stack((x_out - TRUNK / 2, channel_y0, x_out + TRUNK / 2, channel_y1), "met3", "met4")
stage2_gate = strap(stage2, "load_out", "top")
drop = rect("met2", channel[2] - 1.2, stage2_gate[1], channel[2], channel_y1)
via("met1", stage2_gate, drop)
rect("met4", x_out - TRUNK / 2, channel_y0, capm[0] + CC_SIDE / 2 + 2.0, channel_y1)
rect("met4", capm[0] + CC_SIDE / 2 - 2.0, capm[3] - 2.0, capm[0] + CC_SIDE / 2 + 2.0, channel_y1)

# gain switch under M6's ring: the half's switch beside a p-tap column, then the clamp and
# the inverter's NMOS sharing a vss strip, and the inverter's PMOS in its own n-well
band_top = stage2_ring["metal"]["bottom"][1] - 1.7
switch_nets = ["load_out"]
for finger in range(SWITCH["fingers"]):
    switch_nets += ["gain10", "cc_half" if finger % 2 == 0 else "load_out"]
assert SWITCH["fingers"] % 2 == 0 and CLAMP_W == INVERTER_NW
# the load_out lane keeps 0.6 um from the lower half, whose met4 is another net
lane_x = (capm[0] - 1.6, capm[0] - 0.6)
switch_x = lane_x[1] + 1.1
gate_row = finger_row(
    switch_x, band_top, SWITCH["l"],
    [(SWITCH["w"], "tap"), (SWITCH["w"], switch_nets),
     (CLAMP_W, ["gain10", "gain20", "vss", "gain20", "cc_half"])],
    False, False, {"gain10": "top", "gain20": "bottom"}, align="top")
inverter_width = width_of(["gain10", "gain20", "vdd"], SHORT_L)
inverter_x = vdd_lane[0] + 0.1 - ISLAND_GAP - inverter_width
inverter = finger_row(
    inverter_x, band_top, SHORT_L, [(INVERTER_PW, ["gain10", "gain20", "vdd"]), (INVERTER_PW, "tap")],
    True, False, {"gain20": "bottom"}, align="top")
assert abs(SWITCH["l"] - SHORT_L) < 1e-9
rect("nwell", inverter.x0 - 1.0, inverter.y0 - 1.6, inverter.x1 + 0.5, band_top + 0.6)
strips = {}
for row in (gate_row, inverter):
    for net, box in row.strip_boxes:
        strips.setdefault((row is inverter, net), []).append(box)

# p-tap column up to the ring's bottom bar
tap_column = gate_row.tap_metal[0]
rect("met1", tap_column[0], tap_column[3], tap_column[2], stage2_ring["metal"]["bottom"][1] + 0.1)

# load_out and cc_half buses over the switch; load_out reaches the channel on met4 beside Cc
switch_bottom = band_top - SWITCH["w"]
gate_row.buses = {
    "load_out": bus(gate_row, "load_out", switch_bottom + 0.4, band_top - 1.6, reach=[sum(lane_x) / 2]),
    "cc_half": bus(gate_row, "cc_half", band_top - 0.95, band_top - 0.05),
}
stack((lane_x[0], gate_row.buses["load_out"][1], lane_x[1], gate_row.buses["load_out"][3]), "met2", "met4")
rect("met4", lane_x[0], gate_row.buses["load_out"][1], lane_x[1], channel_y1)
riser_x = (switch_x + TAP + ISLAND_GAP + 1.0, switch_x + TAP + ISLAND_GAP + 2.0)
stack((riser_x[0], gate_row.buses["cc_half"][1], riser_x[1], gate_row.buses["cc_half"][3]), "met2", "met4")
rect("met4", riser_x[0], gate_row.buses["cc_half"][1], riser_x[1], capm_low[1] + 0.5)

# gain10 from the inverter's drains to the switch gates
switch_gate = strap(gate_row, "gain10", "top")
nmos_out = strips[(False, "gain10")][-1]
pmos_out = strips[(True, "gain10")][0]
for box in (nmos_out, pmos_out):
    rect("met1", box[0], box[1], box[2], switch_gate[3])
rect("met1", switch_gate[2] - 0.1, switch_gate[1], nmos_out[2], switch_gate[3])
gain10_wire = rect("met2", nmos_out[0], switch_gate[1], pmos_out[2], switch_gate[3])
for box in (nmos_out, pmos_out):
    via("met1", (box[0], switch_gate[1], box[2], switch_gate[3]), gain10_wire)

# the shared vss strip up to the ring, the PMOS source across to its tap, the tap to the vdd lane
vss_strip = strips[(False, "vss")][0]
rect("met1", vss_strip[0], vss_strip[3], vss_strip[2], stage2_ring["metal"]["bottom"][1] + 0.1)
vdd_strip = strips[(True, "vdd")][0]
rect("met1", vdd_strip[2] - 0.1, vdd_strip[1], inverter.tap_metal[0][0] + 0.1, vdd_strip[3])
vdd_wire = rect("met2", vdd_lane[0], inverter.y0, vdd_lane[1], nwell_ring["metal"]["right"][1] + 3.0)
via("met1", inverter.tap_metal[0], vdd_wire)
via("met1", nwell_ring["metal"]["right"], vdd_wire)

# gain20 across both gate straps and down to the cell's bottom edge
clamp_gate = strap(gate_row, "gain20", "bottom")
pmos_gate = strap(inverter, "gain20", "bottom")
gain20_wire = rect("met2", clamp_gate[0], pmos_gate[1], pmos_gate[2], clamp_gate[3])
for box in (clamp_gate, pmos_gate):
    via("met1", box, gain20_wire)
cell_bottom = switch_bottom - 0.8
gain20_x = (inverter.x0 + clamp_gate[2]) / 2
gain20_drop = rect("met2", gain20_x - 0.5, cell_bottom, gain20_x + 0.5, gain20_wire[3])
gain20_pin = (gain20_drop[0], cell_bottom, gain20_drop[2], cell_bottom + 0.6)

# supply straps on met3 over the right-hand bars, sized for 1 mA, so that M7's and M6's
# currents reach the cell's edge without running along the 1.2 um ring bars
supply_x0 = capm[2] + 1.45
vdd_buses = [box for name, box in load.buses.items() if name.startswith("vdd")]
vdd_strap = rect("met3", supply_x0, min(box[1] for box in vdd_buses), nwell_ring["metal"]["right"][2],
                 nwell_ring["metal"]["top"][3])
vss_strap = rect("met3", supply_x0, stage2_ring["metal"]["bottom"][1], stage2_ring["metal"]["right"][2],
                 stage2.buses["vss_upper"][3])
for box in vdd_buses:
    via("met2", box, vdd_strap)
for name in ("vss", "vss_upper"):
    via("met2", stage2.buses[name], vss_strap)
# With the buses off the right bar, this stack is the rings' only tie to the vss strap.
ring_corner = stage2_ring["metal"]["bottom"]
stack((supply_x0 + 0.05, ring_corner[1], vdd_lane[0] - 0.4, ring_corner[3]), "met1", "met3")

# labels
label("met3", "vdd", vdd_strap)
label("met3", "vss", vss_strap)
label("met3", "inp", trunks["inp"])
label("met3", "inn", trunks["inn"])
label("met3", "out", trunks["out"])
label("met1", "itail", strap(tail, "itail", "bottom"))
label("met1", "iout", strap(load, "iout", "top"))
label("met3", "load_diode", trunks["load_diode"])
label("met2", "load_out", channel)
label("met3", "tail", trunks["tail"])
drawing.pin("met2", "gain20", gain20_pin)
label("met2", "cc_half", gate_row.buses["cc_half"])
label("met2", "gain10", gain10_wire)

if __name__ == "__main__":
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp_ota.gds")
