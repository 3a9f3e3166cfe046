# Layout of the preamp macro for SKY130, written to build/gds/preamp.gds from the blocks' GDS
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import preamp_divider as divider_script  # noqa: E402
import preamp_ota as ota  # noqa: E402
from primitives import Drawing  # noqa: E402

GDS = os.path.join(HERE, "..", "build", "gds")
GAP = 3.0          # between blocks
EDGE = 3.0         # outermost shape to the macro's edge
SUPPLY = 3.0       # met5 straps, under 0.35 mA/um at 1 mA
POWER = 1.8        # a stack up to met5 needs 1.6 of met5 and 0.31 round each via4
WIRE = 1.0

drawing = Drawing("preamp")
rect, stack, pin = drawing.rect, drawing.stack, drawing.pin


def footprint(name, turn=0, mirror=False):
    """Box and labels of a block placed at the origin, without drawing it."""
    return Drawing("scratch").place(os.path.join(GDS, f"{name}.gds"), 0, 0, turn, mirror)


def block(name, x, y, turn=0, mirror=False):
    return drawing.place(os.path.join(GDS, f"{name}.gds"), x, y, turn, mirror)


def hwire(layer, x0, x1, y, width=WIRE):
    return rect(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width=WIRE):
    return rect(layer, x - width / 2, y0, x + width / 2, y1)


def pad(x, y, bottom, top, size=WIRE):
    return stack((x - size / 2, y - size / 2, x + size / 2, y + size / 2), bottom, top)


def middle(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# amplifier at the origin, its ports read from its own script
ota_box, ota_labels, _ = block("preamp_ota", 0, 0)
trunks = ota.trunks
# itail lands on the tail diode's drain strip, iout on M9's gate strap
itail_x = ota.strip_x(ota.tail, "itail")[0]
itail_y = max(box[3] for box in ota.tail.islands) - 1.0
iout_strap = ota.strap(ota.load, "iout", "top")

# Trim DAC turned half a turn at the amplifier's left, so that its load lines face the
# amplifier's load trunks and its trim pins face the bottom edge. Its load lines land low on
# the trunks, below the inn trunk, so the load nodes cross nothing of the pair's inputs.
box, labels, _ = footprint("preamp_trimdac", turn=2)
dac_x = ota_box[0] - GAP - box[2]
dac_y = trunks["load_out"][1] + 1.0 - min(labels[net][2] for net in ("load_out", "load_diode"))
dac_box, dac, dac_pins = block("preamp_trimdac", dac_x, dac_y, turn=2)

# Divider turned and mirrored, so its long axis runs up the amplifier's right side: inn faces
# the amplifier near the divider's top, ref and out face the macro's right edge, and vdd and
# gain20 leave at its top. inn sits just above the top of the out trunk, so the inn wire never
# crosses out.
box, labels, _ = footprint("preamp_divider", turn=3, mirror=True)
fb_y = trunks["out"][3] + 3.5
divider_y = fb_y - labels["inn"][2]
divider_box, divider, divider_pins = block("preamp_divider", ota_box[2] + GAP - box[0], divider_y, turn=3, mirror=True)

# Bias above the amplifier and the DAC, its output pins over the amplifier
box, labels, _ = footprint("preamp_bias")
bias_y = max(ota_box[3], dac_box[3]) + 3 * GAP + WIRE - box[1]
bias_box, bias, bias_pins = block("preamp_bias", dac_box[0] - box[0], bias_y)

# macro outline
left = dac_box[0] - EDGE - 2 * WIRE
right = divider_box[2] + EDGE + 2 * WIRE
bottom = min(ota_box[1], dac_box[1]) - EDGE - SUPPLY - 2 * GAP
top = bias_box[3] + GAP + SUPPLY

# inp straight down from its trunk to the bottom edge
x, _ = middle(trunks["inp"])
wire = vwire("met3", x, bottom, trunks["inp"][1] + 0.5)
pin("met3", "inp", (wire[0], bottom, wire[2], bottom + 0.6))

# inn straight across from the divider on met4 over the amplifier, clear of the out
# trunk's top end, then down on met3 to the inn trunk
_, fx, fy = divider["inn"]
x_inn, _ = middle(trunks["inn"])
x_turn = divider_box[0] - GAP / 2
hwire("met3", x_turn - 0.5, fx + 0.3, fy)
pad(x_turn, fy, "met3", "met4")
hwire("met4", x_inn - 0.5, x_turn + 0.5, fy)
pad(x_inn, fy, "met3", "met4")
vwire("met3", x_inn, trunks["inn"][3] - 0.5, fy)

# out from its trunk on met4 across to the divider's out pin and on to the right edge, over
# the ref strap
_, ox, oy = divider["out"]
x_out, _ = middle(trunks["out"])
pad(x_out, oy, "met3", "met4", size=1.6)
wire = hwire("met4", x_out - 0.8, right, oy, width=1.6)
pin("met4", "out", (right - 0.6, wire[1], right, wire[3]))

# ref: the strap plate over Rg's ends carried out to the right edge at its full width
ref_strap = rect("met3", divider_box[2] - 0.6, divider_y + divider_script.ref_plate[0],
                 right, divider_y + divider_script.ref_plate[2])
pin("met3", "ref", (right - 0.6, ref_strap[1], right, ref_strap[3]))

# load nodes straight across from the DAC to their trunks, on met4
for net in ("load_diode", "load_out"):
    _, lx, ly = dac[net]
    x_trunk, _ = middle(trunks[net])
    x_turn = dac_box[2] + GAP / 2
    hwire("met2", lx - 0.3, x_turn + 0.5, ly)
    pad(x_turn, ly, "met2", "met4")
    hwire("met4", x_turn - 0.5, x_trunk + 0.5, ly)
    pad(x_trunk, ly, "met3", "met4")

# trim pins straight down to the bottom edge
trim_x = []
for bit in range(5):
    _, tx, ty = dac[f"trim{bit}"]
    wire = vwire("met2", tx, bottom, ty + 0.3, width=0.7)
    pin("met2", f"trim{bit}", (wire[0], bottom, wire[2], bottom + 0.6))
    trim_x.append(tx)

# gain20 beside the trim pins, along the bottom gap under the amplifier's gain20 pin, then up
# the divider's far side and over its top to the divider's own pin. It only crosses inp, ref and
# out, and it is static.
pitch = (max(trim_x) - min(trim_x)) / 4
gain_x = max(trim_x) + pitch
gain_y = bottom + SUPPLY + GAP
wire = vwire("met2", gain_x, bottom, gain_y + 0.35, width=0.7)
pin("met2", "gain20", (wire[0], bottom, wire[2], bottom + 0.6))
side_x = divider_box[2] + 1.5
over_y = divider_box[3] + 1.5
hwire("met2", gain_x - 0.35, side_x + 0.35, gain_y, width=0.7)
vwire("met2", side_x, gain_y - 0.35, over_y + 0.35, width=0.7)
_, ax, ay = ota_labels["gain20"]
vwire("met2", ax, gain_y - 0.35, ay, width=0.7)
_, gx, gy = divider["gain20"]
hwire("met2", gx - 0.35, side_x + 0.35, over_y, width=0.7)
vwire("met2", gx, gy, over_y + 0.35, width=0.7)

# bias outputs down into the amplifier's top, then across on met4 to the diodes' straps
for net, x_strap, y_strap in (("itail", itail_x, itail_y),
                              ("iout", iout_strap[2] - 5.0, (iout_strap[1] + iout_strap[3]) / 2)):
    _, bx, by = bias[net]
    vwire("met3", bx, y_strap - 0.5, by + 0.3)
    pad(bx, y_strap, "met3", "met4")
    hwire("met4", min(bx, x_strap) - 0.5, max(bx, x_strap) + 0.5, y_strap)
    stack((x_strap - 0.3, y_strap - 0.3, x_strap + 0.3, y_strap + 0.3), "met1", "met4")

# idac down from the bias into the gap, round the DAC's left side and into its pin
_, ix, iy = bias["idac"]
_, dx, dy = dac["idac"]
x_side = left + WIRE
y_gap = (dac_box[3] + bias_box[1]) / 2
vwire("met3", ix, y_gap - 0.5, iy + 0.3)
pad(ix, y_gap, "met3", "met4")
hwire("met4", x_side - 0.5, ix + 0.5, y_gap)
vwire("met4", x_side, dy - 0.5, y_gap + 0.5)
hwire("met2", x_side - 0.5, dx + 0.3, dy)
pad(x_side, dy, "met2", "met4")

# supply straps on met5 along the bottom (vss) and top (vdd) edges
vss_strap = rect("met5", left, bottom, right, bottom + SUPPLY)
vdd_strap = rect("met5", left, top - SUPPLY, right, top)
pin("met5", "vss", vss_strap)
pin("met5", "vdd", vdd_strap)


def drop(box, bottom_metal, to_strap):
    """A stack from a block's supply metal to met5, and met5 on to a strap."""
    stack(box, bottom_metal, "met5")
    if to_strap is vss_strap:
        rect("met5", box[0], vss_strap[1], box[2], box[3])
    else:
        rect("met5", box[0], box[1], box[2], vdd_strap[3])


# amplifier: its met3 straps; vdd taken above the fb and out wires that cross it
vdd_box = ota.vdd_strap
drop((vdd_box[0], max(fy, oy) + 3.0, vdd_box[2], vdd_box[3] - 0.5), "met3", vdd_strap)
vss_box = ota.vss_strap
drop((vss_box[0], vss_box[1] + 0.5, vss_box[2], vss_box[3] - 0.5), "met3", vss_strap)

# DAC: its vdd bar faces the bottom edge among the trim wires, so met1 carries it below the
# DAC and the stacks stand between the trim wires
bar = dac_pins["vdd"]
rect("met1", bar[0], bar[1] - GAP - POWER, bar[2], bar[3])
trims = sorted(dac[f"trim{bit}"][1] for bit in range(5))
for x0, x1 in zip(trims, trims[1:]):
    x = (x0 + x1) / 2
    drop((x - POWER / 2, bar[1] - GAP - POWER, x + POWER / 2, bar[1] - GAP), "met1", vdd_strap)

# DAC and bias: their vss bars face each other across the gap and are joined on met1; the bias's
# bar drops to the strap beyond the DAC, clear of the idac wire
dac_bar, bias_bar = dac_pins["vss"], bias_pins["vss"]
x = dac_box[2] - 8.0
rect("met1", x - POWER / 2, dac_bar[1], x + POWER / 2, bias_bar[3])
x = bias_bar[2] - 6.0
rect("met1", x - POWER / 2, bias_bar[1] - GAP - POWER, x + POWER / 2, bias_bar[3])
drop((x - POWER / 2, bias_bar[1] - GAP - POWER, x + POWER / 2, bias_bar[1] - GAP), "met1", vss_strap)

# bias vdd: its top bar up to the strap
bar = bias_pins["vdd"]
for x in (bar[0] + 10.0, (bar[0] + bar[2]) / 2, bar[2] - 10.0):
    rect("met1", x - POWER / 2, bar[1], x + POWER / 2, bar[3] + GAP)
    drop((x - POWER / 2, bar[3] + 0.5, x + POWER / 2, bar[3] + GAP), "met1", vdd_strap)

# divider: its vss bar runs along its bottom, its vdd pin (the tap switches' inverter) at its top
bar = divider_pins["vss"]
x = (bar[0] + bar[2]) / 2
rect("met1", x - POWER / 2, bar[1] - GAP - POWER, x + POWER / 2, bar[3])
drop((x - POWER / 2, bar[1] - GAP - POWER, x + POWER / 2, bar[1] - GAP), "met1", vss_strap)
pad_box = divider_pins["vdd"]
x = (pad_box[0] + pad_box[2]) / 2
rect("met1", x - POWER / 2, pad_box[1], x + POWER / 2, pad_box[3] + GAP + POWER)
drop((x - POWER / 2, pad_box[3] + GAP, x + POWER / 2, pad_box[3] + GAP + POWER), "met1", vdd_strap)

# the macro's lower left corner at the origin
drawing.move(-left, -bottom)

if __name__ == "__main__":
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp.gds")
