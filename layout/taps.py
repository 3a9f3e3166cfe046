# Finds taps that do not reach their supply, and n-wells with no tap on vdd, in a built GDS
# (python3 layout/taps.py FILE.gds ...)
import sys

import gdstk

TAP, NWELL, NSDM, PSDM = (65, 44), (64, 20), (93, 44), (94, 20)
LICON, CAPM = (66, 44), (89, 44)
METALS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]  # li, met1 to met5
CUTS = [(67, 44), (68, 44), (69, 44), (70, 44), (71, 44)]              # mcon, via1 to via4
LABELS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5), (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}
LABEL_METAL = {67: 0, 68: 1, 69: 2, 70: 3, 71: 4, 72: 5}


class TapError(RuntimeError):
    pass


def shapes(path):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise TapError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise TapError(f"{path}: {len(tops)} top cells, expected one")
    flat = tops[0].copy(tops[0].name + "_flat").flatten()
    layers = {}
    for polygon in flat.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers, flat.labels


def centres(polygons):
    return [tuple((low + high) / 2 for low, high in zip(*polygon.bounding_box())) for polygon in polygons]


def box(polygon):
    low, high = polygon.bounding_box()
    return (round(low[0], 3), round(low[1], 3), round(high[0], 3), round(high[1], 3))


def owners(points, pieces):
    """Index of the piece holding each point, or None."""
    found = [None] * len(points)
    if not points:
        return found
    for index, piece in enumerate(pieces):
        for number, hit in enumerate(gdstk.inside(points, [piece])):
            if hit and found[number] is None:
                found[number] = index
    return found


class Nets:
    """Union-find over the merged pieces of li and the five metals, joined by their cuts."""

    def __init__(self, layers):
        self.pieces = [gdstk.boolean(layers.get(layer, []), [], "or") for layer in METALS]
        self.parent = {(level, index): (level, index) for level, pieces in enumerate(self.pieces)
                       for index in range(len(pieces))}
        capm = layers.get(CAPM, [])
        for level, cut in enumerate(CUTS):
            points = centres(layers.get(cut, []))
            if cut == (70, 44) and capm:
                # via3 on a MIM lands on its top plate, not on met3
                points = [point for point, on_cap in zip(points, gdstk.inside(points, capm)) if not on_cap]
            below = owners(points, self.pieces[level])
            above = owners(points, self.pieces[level + 1])
            for low, high in zip(below, above):
                if low is not None and high is not None:
                    self.join((level, low), (level + 1, high))

    def root(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)


def supply_roots(nets, labels):
    """Net roots of the vdd and vss labels."""
    roots = {"vdd": set(), "vss": set()}
    for label in labels:
        if label.text not in roots or (label.layer, label.texttype) not in LABELS:
            continue
        level = LABEL_METAL[label.layer]
        index = owners([label.origin], nets.pieces[level])[0]
        if index is not None:
            roots[label.text].add(nets.root((level, index)))
    return roots


def faults(path):
    """Each tap that reaches no metal of its supply, and each n-well with no tap on vdd."""
    layers, labels = shapes(path)
    nets = Nets(layers)
    roots = supply_roots(nets, labels)

    taps = layers.get(TAP, [])
    nsdm = layers.get(NSDM, [])
    psdm = layers.get(PSDM, [])
    licon_points = centres(layers.get(LICON, []))
    licon_li = owners(licon_points, nets.pieces[0])

    found = []
    wired_ntaps = []
    for tap in taps:
        centre = centres([tap])[0]
        if any(gdstk.inside([centre], nsdm)):
            supply, kind = "vdd", "n-tap"
        elif any(gdstk.inside([centre], psdm)):
            supply, kind = "vss", "p-tap"
        else:
            found.append(f"tap with no implant at {box(tap)}")
            continue
        inside = gdstk.inside(licon_points, [tap]) if licon_points else ()
        reached = {nets.root((0, index)) for index, hit in zip(licon_li, inside) if hit and index is not None}
        if not reached & roots[supply]:
            found.append(f"{kind} not wired to {supply} at {box(tap)}")
        elif supply == "vdd":
            wired_ntaps.append(centre)

    for well in gdstk.boolean(layers.get(NWELL, []), [], "or"):
        if not any(gdstk.inside(wired_ntaps, [well])) if wired_ntaps else True:
            found.append(f"n-well with no tap on vdd at {box(well)}")
    return found


def main(paths):
    if not paths:
        print("usage: taps.py FILE.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = faults(path)
        except TapError as error:
            print(error)
            status = 1
            continue
        for line in found:
            print(f"{path}: {line}")
        status |= bool(found)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
