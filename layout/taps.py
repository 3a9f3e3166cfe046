# Finds taps whose contacts reach no metal in a built GDS (python3 layout/taps.py FILE.gds ...)
import sys

import gdstk

TAP, LICON, LI, MCON, MET1 = (65, 44), (66, 44), (67, 20), (67, 44), (68, 20)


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
    return layers


def centres(polygons):
    return [tuple((low + high) / 2 for low, high in zip(*polygon.bounding_box())) for polygon in polygons]


def inside(points, polygon):
    return gdstk.inside(points, [polygon]) if points else ()


def floating_taps(path):
    """Bounding boxes of merged tap shapes none of whose contacts carries li, mcon and met1."""
    layers = shapes(path)
    taps = gdstk.boolean(layers.get(TAP, []), [], "or")
    licon_points = centres(layers.get(LICON, []))
    li = gdstk.boolean(layers.get(LI, []), [], "or")
    mcon_points = centres(layers.get(MCON, []))
    met1 = layers.get(MET1, [])
    on_met1 = gdstk.inside(mcon_points, met1) if mcon_points and met1 else ()
    mcon_points = [point for point, covered in zip(mcon_points, on_met1) if covered]

    # li pieces that carry a contact up to met1
    wired_li = [piece for piece in li if any(inside(mcon_points, piece))]

    floating = []
    for tap in taps:
        contacts = [point for point, hit in zip(licon_points, inside(licon_points, tap)) if hit]
        if not any(any(inside(contacts, piece)) for piece in wired_li):
            low, high = tap.bounding_box()
            floating.append((round(low[0], 3), round(low[1], 3), round(high[0], 3), round(high[1], 3)))
    return floating


def main(paths):
    if not paths:
        print("usage: taps.py FILE.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        found = floating_taps(path)
        for box in found:
            print(f"{path}: tap with no metal over its contacts at {box}")
        status |= bool(found)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
