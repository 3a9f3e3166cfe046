# Layout of preamp_divider for SKY130, written to build/gds/preamp_divider.gds
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import LAYER, RING_METAL, TAP, Drawing, snap  # noqa: E402

# res_high_po unit, um
WIDTH = 5.73
LENGTH = 9.3
GAP = 0.48        # poly to poly, as the kit's generator spaces an array
RING_GAP = 0.6    # poly to the ring's tap
BAND = {"top": 2.0, "bottom": 3.0}
BAND_GAP = {"top": 0.3, "bottom": 0.5}  # the bottom far band carries met3 beside the ref plate
FINGER_END = 0.3  # finger end to the ring's met1, wide-metal spacing

# switches and inverter, um
SWITCH_W = 7.5
SWITCH_L = 0.15
INVERTER_N = 1.0
INVERTER_P = 2.0
SWITCH_Y = 1.0    # bottom of the switch diffusion
LINE_SPACE = 1.8  # switches to the inverter's NMOS, room for the gain20 line
SENSE_PLACE = 15.0  # where the gain-10 switch reads the tap10 band, in places

# Row from left to right, one letter a place: f for Rf, m for Rm, g for Rg, d for a dummy.
# Rf sits in the middle and Rm and Rg alternate outwards, so the row is symmetric about
# place 8 and all three centroids fall on it (offsets of zero between every two groups).
PLACES = "dmgmgmgfffgmgmgmd"

# nets of each unit, top then bottom: the chain runs out, rf_link1, rf_link2, tap10 through Rf,
# then up through Rm to tap20 and down through Rg to ref
CHAIN = [("XRf1", "out", "rf_link1"), ("XRf2", "rf_link2", "rf_link1"), ("XRf3", "rf_link2", "tap10")]
GROUP_NETS = {"m": ("tap20", "tap10"), "g": ("tap20", "ref"), "d": ("vss", "vss")}

# where each net lands on each side: near is over the heads, far is further out over the fingers
LEVEL = {"top": {"out": "near", "rf_link2": "near", "tap20": "far"},
         "bottom": {"rf_link1": "near", "ref": "near", "tap10": "far"}}

# gate of each tap switch
GATE = {"tap10": "gain10", "tap20": "gain20"}

PITCH = WIDTH + GAP

ROW = []
counts = {}
for letter in PLACES:
    counts[letter] = counts.get(letter, 0) + 1
    if letter == "f":
        ROW.append((letter, *CHAIN[counts[letter] - 1]))
    else:
        name = {"m": "XRm", "g": "XRg", "d": "XRd"}[letter] + str(counts[letter])
        ROW.append((letter, name, *GROUP_NETS[letter]))

# centroids, in places from the row's left end
CENTROIDS = {}
for letter, group in (("f", "Rf"), ("m", "Rm"), ("g", "Rg")):
    places = [index for index, unit in enumerate(ROW) if unit[0] == letter]
    CENTROIDS[group] = sum(places) / len(places)
OFFSETS = {f"{a}-{b}": CENTROIDS[a] - CENTROIDS[b] for a, b in (("Rf", "Rm"), ("Rf", "Rg"), ("Rm", "Rg"))}


drawing = Drawing("preamp_divider")
rect, via, stack, pin = drawing.rect, drawing.via, drawing.stack, drawing.pin


def gate_heads(gates, side):
    """Poly pads, contacts and a met1 strap on one side of the given gates of a finger row.

    The row's own heads take the gate's length for the contact, which a 0.15 um gate cannot hold.
    """
    edge = gates[0][4] if side == "top" else gates[0][3]
    sign = 1 if side == "top" else -1
    contact_y = edge + sign * 0.65
    for g0, g1, _, _, _ in gates:
        centre = (g0 + g1) / 2
        rect("poly", g0, edge, g1, edge + sign * 0.45)
        rect("poly", centre - 0.25, edge + sign * 0.4, centre + 0.25, edge + sign * 0.9)
        drawing.cuts("licon", centre - 0.085, contact_y - 0.085, centre + 0.085, contact_y + 0.085)
    lo = (gates[0][0] + gates[0][1]) / 2 - 0.25
    hi = (gates[-1][0] + gates[-1][1]) / 2 + 0.25
    rect("npc", lo - 0.1, contact_y - 0.185, hi + 0.1, contact_y + 0.185)
    rect("li", lo, contact_y - 0.165, hi, contact_y + 0.165)
    drawing.cuts("mcon", lo + 0.05, contact_y - 0.085, hi - 0.05, contact_y + 0.085)
    return rect("met1", lo, edge + sign * 0.3, hi, edge + sign * 1.0)


# Units and their fingers, all alike. Every unit is one referenced cell, flattened at the end,
# so the contact grid cannot round differently from one place to the next.
unit = Drawing("preamp_divider_unit")
unit_heads = unit.resistor_unit(0.0, 0.0, WIDTH, LENGTH)
heads = []
for index, _ in enumerate(ROW):
    drawing.cell.add(gdstk.Reference(unit.cell, (index * PITCH, 0.0)))
    bottom, top = ((box[0] + index * PITCH, box[1], box[2] + index * PITCH, box[3]) for box in unit_heads)
    heads.append({"bottom": bottom, "top": top})

near = {"top": (heads[0]["top"][1], heads[0]["top"][3]),
        "bottom": (heads[0]["bottom"][1], heads[0]["bottom"][3])}
far = {"top": (near["top"][1] + BAND_GAP["top"], near["top"][1] + BAND_GAP["top"] + BAND["top"]),
       "bottom": (near["bottom"][0] - BAND_GAP["bottom"] - BAND["bottom"], near["bottom"][0] - BAND_GAP["bottom"])}

fingers = []
for head in heads:
    x0, x1 = head["top"][0], head["top"][2]
    fingers.append({"top": rect("met1", x0, near["top"][0], x1, far["top"][1]),
                    "bottom": rect("met1", x0, far["bottom"][0], x1, near["bottom"][1])})

# p-tap ring on vss
row_x1 = (len(ROW) - 1) * PITCH + WIDTH
ring_x0 = -RING_GAP - TAP
ring_x1 = row_x1 + RING_GAP + TAP
ring_y0 = far["bottom"][0] - FINGER_END - RING_METAL - TAP
ring_y1 = far["top"][1] + FINGER_END + RING_METAL + TAP
ring = drawing.tap_ring(ring_x0, ring_y0, ring_x1, ring_y1, ntap=False)
edge_top = ring["metal"]["top"][3]
edge_bottom = ring["metal"]["bottom"][1]

# One psdm and one rpm over the whole row. Unit by unit they would leave slivers closer
# than their spacing rules between neighbours and between the end units and the ring.
rect("psdm", ring_x0 - 0.125, ring_y0 - 0.125, ring_x1 + 0.125, ring_y1 + 0.125)
rect("rpm", -0.2, -2.28, row_x1 + 0.2, LENGTH + 2.28)

# dummies tie both ends to the ring
for index, unit in enumerate(ROW):
    if unit[0] == "d":
        finger = fingers[index]
        rect("met1", finger["top"][0], finger["top"][3] - 0.1, finger["top"][2], ring["metal"]["top"][1] + 0.1)
        rect("met1", finger["bottom"][0], ring["metal"]["bottom"][3] - 0.1, finger["bottom"][2],
             finger["bottom"][1] + 0.1)

# Switches to the right of the ring, the inverter's NMOS beyond them and its PMOS in a well at
# the cell's edge. The switch row is drawn first so the bands know where to end.
switch_x = ring["metal"]["right"][2] + 0.3
islands = [(SWITCH_W, [tap, gate, "inn", gate, tap, gate, "inn", gate, tap]) for tap, gate in GATE.items()]
switches = drawing.finger_row(switch_x, SWITCH_Y, SWITCH_L, islands, False, False, {})
strips = {}
for net, box in switches.strip_boxes:
    strips.setdefault(net, []).append(box)

# The tap10 switch has its gate strap on top, since its taps run down to the tap10 band, and
# the tap20 switch has it below. Each strap is carried on met2 to the gate line of its net.
straps = {}
for (tap, gate), island, side in zip(GATE.items(), switches.islands, ("top", "bottom")):
    gates = [g for g in switches.gates if island[0] <= g[0] and g[1] <= island[2]]
    straps[tap] = gate_heads(gates, side)

# bands, and pads for ref, whose units are joined by the plate above
bands = {}
pads = []
for side, position in (("top", 2), ("bottom", 3)):
    nets = {}
    for index, unit in enumerate(ROW):
        if unit[0] != "d":
            nets.setdefault(unit[position], []).append(index)
    for net, members in nets.items():
        y0, y1 = near[side] if LEVEL[side][net] == "near" else far[side]
        if net == "ref":
            for index in members:
                box = rect("met2", heads[index][side][0], y0, heads[index][side][2], y1)
                via("met1", fingers[index][side], box)
                pads.append(box)
            continue
        x1 = heads[max(members)][side][2]
        if net == "tap20":
            # on past the ring to the switch, with no current beyond the last unit
            x1 = max(box[2] for box in strips[net])
        box = rect("met2", heads[min(members)][side][0], y0, x1, y1)
        for index in members:
            via("met1", fingers[index][side], box)
        bands[net] = box

# tap10 carries the whole current along the row, so met3 doubles its band
tap10_members = [index for index, unit in enumerate(ROW) if "tap10" in unit[2:]]
tap10_strip = rect("met3", heads[min(tap10_members)]["bottom"][0], bands["tap10"][1],
                   heads[max(tap10_members)]["bottom"][2], bands["tap10"][3])
via("met2", bands["tap10"], tap10_strip)

# The gain-10 switch reads tap10 on a met4 line landing on the band over the last Rm unit,
# where the band's drop from Rf3 is close to its mean drop to the six Rm heads, so the band
# adds next to nothing to either side of the ratio.
sense_x = SENSE_PLACE * PITCH + WIDTH / 2
sense_via = (sense_x - 1.0, bands["tap10"][1] + 0.5, sense_x + 1.0, bands["tap10"][3] - 0.5)
stack(sense_via, "met3", "met4")
xs10_taps = strips["tap10"]
sense_pad = (xs10_taps[0][0], sense_via[1], xs10_taps[-1][2], sense_via[3])
stack(sense_pad, "met2", "met4")
rect("met4", sense_via[0], sense_via[1], sense_pad[2], sense_via[3])

# out: up from its pad to met4 through a hole in the ref plate, then to the top edge
out_pad = bands["out"]
out_x = (out_pad[0] + out_pad[2]) / 2
out_island = (out_x - 1.5, out_pad[1], out_x + 1.5, out_pad[3])
stack(out_island, "met2", "met4")
out_riser = rect("met4", out_island[0], out_island[1], out_island[2], edge_top)

# ref plate: met3 from the Rg pads at the bottom over the whole row to the top edge
rg_units = [index for index, unit in enumerate(ROW) if unit[0] == "g"]
ref_plate = (snap(heads[min(rg_units)]["bottom"][0]), snap(near["bottom"][0]),
             snap(heads[max(rg_units)]["bottom"][2]), snap(edge_top))
hole = (out_island[0] - 0.6, out_island[1] - 0.6, out_island[2] + 0.6, out_island[3] + 0.6)
plate = gdstk.boolean(gdstk.rectangle(ref_plate[:2], ref_plate[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not",
                      layer=LAYER["met3"][0], datatype=LAYER["met3"][1])
for polygon in plate:
    drawing.cell.add(polygon)
for box in pads:
    via("met2", box, ref_plate)

# switch taps out to their band and their sense pad
for net, band in (("tap10", sense_pad), ("tap20", bands["tap20"])):
    for box in strips[net]:
        strip = rect("met1", box[0], min(box[1], band[1]), box[2], max(box[3], band[3]))
        via("met1", strip, band)

# inn: a met2 bus over the switches' inner strips, down to the bottom edge on met3
inn_bus = drawing.bus(switches, "inn", SWITCH_Y + SWITCH_W / 2 - 0.5, SWITCH_Y + SWITCH_W / 2 + 0.5)
inn_x = (strips["inn"][2][0] + strips["inn"][3][2]) / 2
inn_line = rect("met3", inn_x - 1.0, edge_bottom, inn_x + 1.0, inn_bus[3])
via("met2", inn_bus, inn_line)

# inverter NMOS beyond the switches, and bars above and below that carry the ring on as their taps
nmos_x = switches.x1 + LINE_SPACE
nmos = drawing.finger_row(nmos_x, SWITCH_Y, SWITCH_L, [(INVERTER_N, ["gain10", "gain20", "vss"])], False, False, {})
nmos_strips = dict(nmos.strip_boxes)
well_x0 = nmos.x1 + 0.9
bar_end = well_x0 - 0.5
bar_bottom = drawing.tap_bar((ring_x1, ring_y0, bar_end, ring_y0 + TAP), ntap=False)
bar_top = drawing.tap_bar((ring_x1, ring_y1 - TAP, bar_end, ring_y1), ntap=False)
vss_strip = nmos_strips["vss"]
rect("met1", vss_strip[0], vss_strip[1], vss_strip[2], bar_top[1] + 0.1)

# inverter PMOS in the well, gate contacts on both halves
pmos_x = well_x0 + 0.4
pmos = drawing.finger_row(pmos_x, SWITCH_Y, SWITCH_L, [(INVERTER_P, ["gain10", "gain20", "vdd"])], True, False, {})
pmos_strips = dict(pmos.strip_boxes)
nmos_gate = gate_heads(nmos.gates, "bottom")
pmos_gate = gate_heads(pmos.gates, "bottom")

# Gate lines: gain20 on met3 in the gap before the NMOS, gain10 on met3 over the NMOS drain,
# each from below the tap20 switch's strap to the tap10 switch's strap.
top_track = straps["tap10"][1:4:2]
bottom_track = (straps["tap20"][1] - 1.0, straps["tap20"][1] - 0.4)
line_x = {"gain20": switches.x1 + LINE_SPACE / 2, "gain10": (nmos_strips["gain10"][0] + nmos_strips["gain10"][2]) / 2}
for net, x in line_x.items():
    rect("met3", x - 0.3, bottom_track[0] - 0.1, x + 0.3, top_track[1] + 0.1)

# gain20 into the inverter's gates, from a pad on its line
gain20_pad = (line_x["gain20"] - 0.3, nmos_gate[1], line_x["gain20"] + 0.3, nmos_gate[3])
stack(gain20_pad, "met1", "met3", margin=0.05)
rect("met1", gain20_pad[0], nmos_gate[1], pmos_gate[2], nmos_gate[3])

# gain10 from the inverter's drains, on a met2 track at the tap10 switch's strap
drains = rect("met2", nmos_strips["gain10"][0], top_track[0], pmos_strips["gain10"][2], top_track[1])
for drain in (nmos_strips["gain10"], pmos_strips["gain10"]):
    riser = rect("met1", drain[0], drain[1], drain[2], top_track[1])
    via("met1", riser, drains)
via("met2", drains, (line_x["gain10"] - 0.3, top_track[0], line_x["gain10"] + 0.3, top_track[1]), margin=0.05)

# each switch's strap over to its gate line, the tap20 switch's on a track below the strap
rect("met1", straps["tap20"][0], bottom_track[0], straps["tap20"][2], straps["tap20"][3])
for tap, track in (("tap10", top_track), ("tap20", bottom_track)):
    x = line_x[GATE[tap]]
    stub = rect("met2", straps[tap][0], track[0], x + 0.3, track[1])
    via("met1", (straps[tap][0], track[0], straps[tap][2], track[1]), stub, margin=0.05)
    via("met2", stub, (x - 0.3, track[0], x + 0.3, track[1]), margin=0.05)

# n-well and its tap column on vdd
ntap_x = pmos.x1 + 0.6
edge_right = ntap_x + TAP + RING_METAL
well = rect("nwell", well_x0, SWITCH_Y - 1.6, edge_right, SWITCH_Y + INVERTER_P + 1.6)
ntap_metal = drawing.tap_bar((ntap_x, well[1] + 0.4, ntap_x + TAP, well[3] - 0.4), ntap=True)
vdd_strip = pmos_strips["vdd"]
rect("met1", vdd_strip[2] - 0.1, vdd_strip[1], ntap_metal[0] + 0.1, vdd_strip[3])

# gain20 out to the right edge on met2, over the tap column
gain20_line = rect("met2", pmos_gate[0], pmos_gate[1], edge_right, pmos_gate[3])
via("met1", pmos_gate, gain20_line)

# ports at the edges: ref over the row's centre, out and ref at the top, inn at the bottom,
# gain20 and vdd at the right
ref_x = (ref_plate[0] + ref_plate[2]) / 2
pin("met3", "ref", (ref_x - 1.0, edge_top - 0.6, ref_x + 1.0, edge_top))
pin("met4", "out", (out_riser[0], edge_top - 0.6, out_riser[2], edge_top))
pin("met3", "inn", (inn_line[0], edge_bottom, inn_line[2], edge_bottom + 0.6))
pin("met2", "gain20", (edge_right - 0.6, gain20_line[1], edge_right, gain20_line[3]))
pin("met1", "vdd", (edge_right - 0.6, ntap_metal[1], edge_right, ntap_metal[3]))
pin("met1", "vss", ring["metal"]["left"])

# The taps are labelled where the switches meet them, so the switch bench reads each
# switch alone rather than the band's drop to wherever the extraction names the net.
drawing.label("met2", "tap10", sense_pad)
drawing.label("met2", "tap20", (strips["tap20"][0][0], bands["tap20"][1], strips["tap20"][-1][2], bands["tap20"][3]))

drawing.cell.flatten()

if __name__ == "__main__":
    for group, place in CENTROIDS.items():
        print(f"{group} centroid at place {place:.3f} ({place * PITCH + WIDTH / 2:.2f} um)")
    for pair, offset in OFFSETS.items():
        print(f"{pair} offset {offset:+.3f} places ({offset * PITCH:+.3f} um)")
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp_divider.gds")
