# Drawing primitives shared by the preamplifier's layout scripts (SKY130, gdstk)
import math
import os
from types import SimpleNamespace

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "via4": (71, 44), "met5": (72, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut size and spacing
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
       "via2": (0.2, 0.2), "via3": (0.2, 0.2), "via4": (0.8, 0.8)}
# via4 needs 0.31 of met5 round it, far more than the other cuts
ENCLOSURE = {"via4": 0.31}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
VIA_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

SD = 0.6         # source or drain strip between gates
ISLAND_GAP = 0.4
ENDCAP = 0.2
HEAD = 1.2       # poly head, gate contacts and met1 strap beyond the diffusion
TAP = 0.6
RING_METAL = 0.3  # met1 of a ring overhangs its tap by this much
CLEAR = 1.6      # devices to the inner edge of a ring
TRUNK = 1.0
GRID = 0.005

# res_high_po unit, as the kit's Magic generator draws it
RES_HEAD = 2.08        # poly beyond the body at each end
RES_SLOT = (0.19, 2.0)  # licon slot
RES_SLOT_PITCH = 0.71
RES_RPM = 0.2
RES_RPM_MIN = 1.27      # rpm.1a, which binds the narrow units
RES_PSDM = 0.11
RES_NPC = 0.095


def snap(value):
    return round(value / GRID) * GRID


def on_grid_start(low, high, span):
    """Lower edge, on the grid, of a span centred between low and high without leaving them."""
    first = math.ceil(low / GRID - 1e-6)
    last = math.floor(high / GRID + 1e-6)
    room = last - first - round(span / GRID)
    return (first + room // 2) * GRID


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def width_of(nets, length):
    if nets == "tap":
        return TAP
    strips = (len(nets) + 1) // 2
    return strips * SD + (len(nets) - strips) * length


def row_width(islands, length):
    return sum(width_of(nets, length) for _, nets in islands) + ISLAND_GAP * (len(islands) - 1)


def dummy(net):
    return [net, net, net]


def units(letters, sides):
    """Strip and gate nets of two-finger units that share their drain."""
    nets = [sides["source"]]
    for letter in letters:
        gate, drain = sides[letter]
        nets += [gate, drain, gate, sides["source"]]
    return nets


def strip_x(row, net):
    return [sx for sx, snet, _, _ in row.strips if snet == net]


def strap(row, net, side):
    return next(box for snet, sside, box in row.straps if snet == net and sside == side)


class Drawing:
    """One cell and the shapes drawn into it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        return (x0, y0, x1, y1)

    def place(self, path, x, y, turn=0, mirror=False):
        """A reference to the top cell of a built GDS, turned by quarter turns and mirrored left to
        right, with its origin at (x, y); returns the placed box and the labels at their new places."""
        library = gdstk.read_gds(path)
        child = library.top_level()[0]
        if mirror:
            reference = gdstk.Reference(child, (x, y), rotation=math.pi * ((turn / 2 + 1) % 2), x_reflection=True)
        else:
            reference = gdstk.Reference(child, (x, y), rotation=math.pi * turn / 2)
        self.cell.add(reference)

        def moved(px, py):
            if mirror:
                px = -px
            for _ in range(turn % 4):
                px, py = -py, px
            return snap(px + x), snap(py + y)

        names = {number: name for name, number in LABEL.items()}
        corners = [moved(px, py) for px, py in child.bounding_box()]
        box = (min(c[0] for c in corners), min(c[1] for c in corners), max(c[0] for c in corners),
               max(c[1] for c in corners))
        labels = {label.text: (names[(label.layer, label.texttype)], *moved(*label.origin)) for label in child.labels}

        # each label's pin shape, where it has one
        pins = {}
        for label in child.labels:
            for polygon in child.polygons:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if ((polygon.layer, polygon.datatype) == PIN.get(names[(label.layer, label.texttype)])
                        and x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1):
                    ends = [moved(x0, y0), moved(x1, y1)]
                    pins[label.text] = (min(e[0] for e in ends), min(e[1] for e in ends),
                                        max(e[0] for e in ends), max(e[1] for e in ends))
        return box, labels, pins

    def label(self, layer, text, box):
        x = snap((box[0] + box[2]) / 2)
        y = snap((box[1] + box[3]) / 2)
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def pin(self, layer, text, box):
        """Pin shape and label on a port's metal."""
        x0, y0, x1, y1 = (snap(value) for value in box)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *PIN[layer]))
        self.label(layer, text, box)

    def cuts(self, kind, x0, y0, x1, y1):
        """An array of cuts centred in the box, each on the grid and inside the box; where the
        room left over is an odd number of grid steps, the odd step goes above and to the right."""
        size, space = CUT[kind]
        pitch = size + space
        nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        sx = on_grid_start(x0, x1, nx * pitch - space)
        sy = on_grid_start(y0, y1, ny * pitch - space)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * pitch, sy + j * pitch
                self.rect(kind, x, y, x + size, y + size)

    def via(self, lower, a, b, margin=0.1):
        """Cuts from metal `lower` up one level where boxes a and b overlap."""
        box = overlap(a, b)
        assert box, (lower, a, b)
        kind = VIA_ABOVE[lower]
        margin = max(margin, ENCLOSURE.get(kind, 0))
        self.cuts(kind, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)

    def stack(self, box, bottom, top_metal, margin=0.1):
        """Metal on every level from bottom to top_metal over box, with cuts between."""
        first, last = METALS.index(bottom), METALS.index(top_metal)
        for level in range(first, last + 1):
            self.rect(METALS[level], *box)
        for level in range(first, last):
            kind = VIA_ABOVE[METALS[level]]
            inset = max(margin, ENCLOSURE.get(kind, 0))
            self.cuts(kind, box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
        return box

    def region(self, layer, box, holes):
        shape = gdstk.rectangle(box[:2], box[2:])
        cut = [gdstk.rectangle((hole[0], box[1] - 1), (hole[2], box[3] + 1)) for hole in holes]
        for polygon in gdstk.boolean(shape, cut, "not", layer=LAYER[layer][0], datatype=LAYER[layer][1]):
            self.cell.add(polygon)

    def tap_bar(self, box, ntap):
        """A tap with contacts, li and met1 over its whole length; returns the met1 box."""
        x0, y0, x1, y1 = box
        self.rect("tap", *box)
        self.rect("li", *box)
        self.rect("nsdm" if ntap else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        metal = self.rect("met1", x0 - RING_METAL, y0 - RING_METAL, x1 + RING_METAL, y1 + RING_METAL)
        margin_x, margin_y = (0.2, 0.15) if y1 - y0 > x1 - x0 else (0.15, 0.2)
        for kind in ("licon", "mcon"):
            self.cuts(kind, x0 + margin_x, y0 + margin_y, x1 - margin_x, y1 - margin_y)
        return metal

    # finger row

    def finger_row(self, x, y, length, islands, pmos, lvt, heads, align="bottom"):
        """Draw islands of fingers side by side.

        Each island is (width, nets) with nets alternating strip, gate, strip, ...,
        or (width, "tap") for a well tap column. Gates of a net in `heads` get a poly
        head, contacts and a met1 strap on that side ("top" or "bottom"). Islands line
        up on their bottom or top diffusion edge, with the edge at y.
        """
        rect, cuts = self.rect, self.cuts
        row = SimpleNamespace()
        row.strips, row.gates, row.islands, row.taps, row.tap_metal = [], [], [], [], []
        cursor = x
        for width, nets in islands:
            y0, y1 = (y, y + width) if align == "bottom" else (y - width, y)
            start = cursor
            if nets == "tap":
                # contacts and met1 over the column, which the cell ties to its supply
                row.taps.append(rect("tap", cursor, y0, cursor + TAP, y1))
                rect("li", cursor, y0, cursor + TAP, y1)
                cuts("licon", cursor + 0.2, y0 + 0.2, cursor + TAP - 0.2, y1 - 0.2)
                cuts("mcon", cursor + 0.2, y0 + 0.2, cursor + TAP - 0.2, y1 - 0.2)
                row.tap_metal.append(rect("met1", cursor, y0, cursor + TAP, y1))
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
        self.region(implant, (row.x0 - 0.125, row.y0 - 0.125, row.x1 + 0.125, row.y1 + 0.125), holes)
        if lvt:
            # a tap at a row end takes the whole margin, or lvtn leaves a sliver beyond it
            box = (row.x0 - 0.18, row.y0 - 0.18, row.x1 + 0.18, row.y1 + 0.18)
            holes = [(box[0] if hole[0] < row.x0 else hole[0], hole[1],
                      box[2] if hole[2] > row.x1 else hole[2], hole[3]) for hole in holes]
            self.region("lvtn", box, holes)
        return row

    def bus(self, row, net, y0, y1, reach=()):
        """Horizontal met2 over a row, with via1 on every strip of net it crosses."""
        xs = strip_x(row, net) + list(reach)
        box = self.rect("met2", min(xs) - 0.45, y0, max(xs) + 0.45, y1)
        for snet, strip_box in row.strip_boxes:
            if snet == net and overlap(strip_box, box) and strip_box[0] >= box[0] and strip_box[2] <= box[2]:
                self.via("met1", strip_box, box)
        return box

    def trunk(self, x, y0, y1, width=TRUNK):
        return self.rect("met3", x - width / 2, y0, x + width / 2, y1)

    def strap_to_trunk(self, row, net, side, x):
        box = strap(row, net, side)
        assert box[0] <= x - TRUNK / 2 and x + TRUNK / 2 <= box[2], (net, side, x, box)
        return self.stack((x - TRUNK / 2, box[1], x + TRUNK / 2, box[3]), "met1", "met2")

    def tap_ring(self, x0, y0, x1, y1, ntap, shared_left=False):
        """Tap ring with outer edges x0..x1, y0..y1, contacts and a met1 ring.

        With shared_left, the left bar belongs to the ring beside it and is not drawn.
        """
        bars = [(x0 + TAP if shared_left else x0, y0, x1, y0 + TAP),
                (x0 + TAP if shared_left else x0, y1 - TAP, x1, y1),
                (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
        drawn = [bar for index, bar in enumerate(bars) if not (shared_left and index == 2)]
        implant = "nsdm" if ntap else "psdm"
        for bar in drawn:
            self.rect("tap", *bar)
            self.rect("li", *bar)
            self.rect(implant, bar[0] - 0.125, bar[1] - 0.125, bar[2] + 0.125, bar[3] + 0.125)
            self.rect("met1", bar[0] - RING_METAL, bar[1] - RING_METAL, bar[2] + RING_METAL, bar[3] + RING_METAL)
        for kind in ("licon", "mcon"):
            for bar in bars[:2]:
                self.cuts(kind, bar[0] + 0.12, bar[1] + 0.2, bar[2] - 0.12, bar[3] - 0.2)
            for bar in drawn[2:]:
                self.cuts(kind, bar[0] + 0.2, bar[1] + TAP + 0.15, bar[2] - 0.2, bar[3] - TAP - 0.15)
        return {"bottom": bars[0], "top": bars[1], "left": bars[2], "right": bars[3],
                "metal": {name: (b[0] - RING_METAL, b[1] - RING_METAL, b[2] + RING_METAL, b[3] + RING_METAL)
                          for name, b in zip(("bottom", "top", "left", "right"), bars)}}

    # resistor unit

    def resistor_unit(self, x, y, width, length):
        """A vertical res_high_po unit with its body's lower left corner at (x, y).

        Returns the met1 boxes of the bottom and top heads.
        """
        rect = self.rect
        x0, x1 = x, x + width
        y0, y1 = y - RES_HEAD, y + length + RES_HEAD
        rect("poly", x0, y0, x1, y1)
        rect("poly_res", x0, y, x1, y + length)
        rpm = max(RES_RPM, (RES_RPM_MIN - width) / 2)
        rect("rpm", x0 - rpm, y0 - RES_RPM, x1 + rpm, y1 + RES_RPM)
        rect("psdm", x0 - RES_PSDM, y0 - RES_PSDM, x1 + RES_PSDM, y1 + RES_PSDM)
        rect("npc", x0 - RES_NPC, y0 - RES_NPC, x1 + RES_NPC, y1 + RES_NPC)
        slot_w, slot_l = RES_SLOT
        slots = max(1, int((width - 0.16 + RES_SLOT_PITCH - slot_w) / RES_SLOT_PITCH + 1e-6))
        first = x0 + (width - (slots - 1) * RES_SLOT_PITCH - slot_w) / 2
        heads = []
        for inner, outer in ((y, y - slot_l), (y + length, y + length + slot_l)):
            low, high = sorted((inner, outer))
            for index in range(slots):
                sx = first + index * RES_SLOT_PITCH
                rect("licon", sx, low, sx + slot_w, high)
            sign = 1 if outer > inner else -1
            li = rect("li", x0, inner - sign * 0.08, x1, outer + sign * 0.08)
            # The lower head's mcon rows sit one grid step off centre, toward its outer end, and
            # the upper head's are centred. Magic's rc extraction of the divider then puts the
            # terminals of Rg's heads on ref at the middle of their contact slots, and reads tap10's
            # excess in line with a hand estimate of the wiring. With both heads' rows centred it
            # puts them at the body's end, behind a stretch of li, and reads tap10's excess
            # 0.27 ohm higher (layout-npc-enclosure.md).
            pull = 2 * GRID if sign < 0 else 0.0
            self.cuts("mcon", li[0] + 0.08, li[1] + 0.08, li[2] - 0.08, li[3] - 0.08 - pull)
            heads.append(rect("met1", x0 + 0.02, inner - sign * 0.025, x1 - 0.02, outer + sign * 0.02))
        return heads[0], heads[1]

    def move(self, dx, dy):
        """Shift everything drawn so far, for example to put a macro's corner at the origin."""
        for polygon in self.cell.polygons:
            polygon.translate(dx, dy)
        for label in self.cell.labels:
            label.origin = (label.origin[0] + dx, label.origin[1] + dy)
        for reference in self.cell.references:
            reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        library = gdstk.Library(self.cell.name, unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(path)
        box = self.cell.bounding_box()
        print(f"{path}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um")
