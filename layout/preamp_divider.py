# Layout of preamp_divider for SKY130, written to build/gds/preamp_divider.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from primitives import RING_METAL, TAP, Drawing  # noqa: E402

# res_high_po unit, um
WIDTH = 5.73
LENGTH = 9.3
GAP = 0.48        # poly to poly, as the kit's generator spaces an array
RING_GAP = 0.6    # poly to the ring's tap
BAND = 2.0        # far band height
BAND_GAP = 0.3
FINGER_END = 0.3  # finger end to the ring's met1, wide-metal spacing

# Row from left to right: name, top net, bottom net. Rf runs out, rf_link1, rf_link2, fb
# and takes positions 2, 3 and 6; Rg takes 1, 4 and 5. Their centroids sit at 3.67 and
# 3.33 pitches, a third of a pitch apart, the least that six positions allow.
ROW = [
    ("XRd1", "vss", "vss"),
    ("XRg1", "ref", "fb"),
    ("XRf3", "rf_link2", "fb"),
    ("XRf2", "rf_link2", "rf_link1"),
    ("XRg2", "ref", "fb"),
    ("XRg3", "ref", "fb"),
    ("XRf1", "out", "rf_link1"),
    ("XRd2", "vss", "vss"),
]

# Each net on a side lands on a met2 band, either over the heads or further out over the fingers
LEVEL = {"ref": "near", "out": "near", "rf_link2": "far", "fb": "near", "rf_link1": "far"}

PITCH = WIDTH + GAP


drawing = Drawing("preamp_divider")
rect, via, stack, pin = drawing.rect, drawing.via, drawing.stack, drawing.pin

# units and their fingers, all alike
heads = []
for index, _ in enumerate(ROW):
    bottom, top = drawing.resistor_unit(index * PITCH, 0.0, WIDTH, LENGTH)
    heads.append({"bottom": bottom, "top": top})

near = {"top": (heads[0]["top"][1], heads[0]["top"][3]),
        "bottom": (heads[0]["bottom"][1], heads[0]["bottom"][3])}
far = {"top": (near["top"][1] + BAND_GAP, near["top"][1] + BAND_GAP + BAND),
       "bottom": (near["bottom"][0] - BAND_GAP - BAND, near["bottom"][0] - BAND_GAP)}

fingers = []
for head in heads:
    x0, x1 = head["top"][0], head["top"][2]
    fingers.append({"top": rect("met1", x0, near["top"][0], x1, far["top"][1]),
                    "bottom": rect("met1", x0, far["bottom"][0], x1, near["bottom"][1])})

# p-tap ring on vss
ring_x0 = -RING_GAP - TAP
ring_x1 = (len(ROW) - 1) * PITCH + WIDTH + RING_GAP + TAP
ring_y0 = far["bottom"][0] - FINGER_END - RING_METAL - TAP
ring_y1 = far["top"][1] + FINGER_END + RING_METAL + TAP
ring = drawing.tap_ring(ring_x0, ring_y0, ring_x1, ring_y1, ntap=False)

# One psdm and one rpm over the whole row. Unit by unit they would leave slivers closer
# than their spacing rules between neighbours and between the end units and the ring.
rect("psdm", ring_x0 - 0.125, ring_y0 - 0.125, ring_x1 + 0.125, ring_y1 + 0.125)
rect("rpm", -0.2, -2.28, (len(ROW) - 1) * PITCH + WIDTH + 0.2, LENGTH + 2.28)

# dummies tie both ends to the ring
for index, (name, top_net, bottom_net) in enumerate(ROW):
    if top_net == bottom_net == "vss":
        finger = fingers[index]
        rect("met1", finger["top"][0], finger["top"][3] - 0.1, finger["top"][2], ring["metal"]["top"][1] + 0.1)
        rect("met1", finger["bottom"][0], ring["metal"]["bottom"][3] - 0.1, finger["bottom"][2],
             finger["bottom"][1] + 0.1)

# bands
bands = {}
for side, position in (("top", 1), ("bottom", 2)):
    nets = {}
    for index, unit in enumerate(ROW):
        if unit[position] != "vss":
            nets.setdefault(unit[position], []).append(index)
    for net, members in nets.items():
        y0, y1 = near[side] if LEVEL[net] == "near" else far[side]
        box = rect("met2", heads[min(members)][side][0], y0, heads[max(members)][side][2], y1)
        for index in members:
            via("met1", fingers[index][side], box)
        bands[net] = box

# ref strap: the band over the Rg heads with met3 over it, out to the top edge
ref_band = bands["ref"]
ref_plate = rect("met3", ref_band[0], ref_band[1], ref_band[2], ring["metal"]["top"][3])
via("met2", ref_band, ref_plate)

# fb: the band under the Rg heads with met3 over it, out to the bottom edge
fb_band = bands["fb"]
fb_plate = rect("met3", fb_band[0], ring["metal"]["bottom"][1], fb_band[2], fb_band[3])
via("met2", fb_band, fb_plate)

# out: its band carried up to the top edge on met2
out_band = bands["out"]
out_tab = rect("met2", out_band[0], out_band[1], out_band[2], ring["metal"]["top"][3])

# ports at the edges, ref placed over the Rg centroid
rg_units = [index for index, unit in enumerate(ROW) if unit[1] == "ref"]
ref_x = sum(index * PITCH + WIDTH / 2 for index in rg_units) / len(rg_units)
edge_top = ring["metal"]["top"][3]
edge_bottom = ring["metal"]["bottom"][1]
pin("met3", "ref", (ref_x - 1.0, edge_top - 0.6, ref_x + 1.0, edge_top))
pin("met3", "fb", (ref_x - 1.0, edge_bottom, ref_x + 1.0, edge_bottom + 0.6))
pin("met2", "out", (out_tab[0], edge_top - 0.6, out_tab[2], edge_top))
pin("met1", "vss", ring["metal"]["left"])

if __name__ == "__main__":
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp_divider.gds")
