# Reads the macro's LEF for pin directions and uses, and an obstruction over the macro on every routing layer
ROUTING = ("met1", "met2", "met3", "met4", "met5")
USES = {"vdd": "POWER", "vss": "GROUND"}
# The share of the macro each routing layer must block, pins and their clearance aside.
# Magic blocks each layer over its own drawn extent, so what stays open is a strip at the
# macro's edges outside every shape of that layer.
COVERED = 0.85
STEP = 0.5


class LefError(RuntimeError):
    pass


def read(path):
    """Size, pins (direction, use, port rectangles by layer) and obstructions by layer."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise LefError(f"{path}: cannot read ({error})") from None
    size, pins, obstructions = None, {}, {}
    pin, layer, section = None, None, None
    for number, line in enumerate(lines, 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        try:
            if words[0] == "SIZE":
                size = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                pin, section = words[1], "pin"
                pins[pin] = {"direction": None, "use": None, "rects": {}}
            elif words[0] == "END" and len(words) > 1 and words[1] == pin:
                pin, section = None, None
            elif words[0] == "OBS":
                section = "obs"
            elif words[0] == "DIRECTION" and pin:
                pins[pin]["direction"] = words[1]
            elif words[0] == "USE" and pin:
                pins[pin]["use"] = words[1]
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                rect = tuple(float(value) for value in words[1:5])
                if len(rect) != 4:
                    raise ValueError
                target = pins[pin]["rects"] if section == "pin" else obstructions if section == "obs" else None
                if target is None:
                    raise LefError(f"{path}:{number}: a RECT outside a pin or the obstructions")
                target.setdefault(layer, []).append(rect)
        except (ValueError, IndexError):
            raise LefError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
    if size is None:
        raise LefError(f"{path}: no SIZE")
    return size, pins, obstructions


def within(point, rect, margin=0.0):
    x, y = point
    return rect[0] - margin <= x <= rect[2] + margin and rect[1] - margin <= y <= rect[3] + margin


def problems(path):
    size, pins, obstructions = read(path)
    found = []
    for name, pin in sorted(pins.items()):
        if pin["direction"] is None:
            found.append(f"pin {name} has no DIRECTION")
        if pin["use"] is None:
            found.append(f"pin {name} has no USE")
        elif name in USES and pin["use"] != USES[name]:
            found.append(f"pin {name} has USE {pin['use']}, not {USES[name]}")
    for name in USES:
        if name not in pins:
            found.append(f"no pin {name}")

    # sample the macro on a grid; a point near a pin of the layer is the pin's, not open
    columns, rows = int(size[0]/STEP), int(size[1]/STEP)
    for layer in ROUTING:
        blocked = obstructions.get(layer, [])
        pin_rects = [rect for pin in pins.values() for rect in pin["rects"].get(layer, [])]
        covered = 0
        for i in range(columns):
            for j in range(rows):
                point = ((i + 0.5)*STEP, (j + 0.5)*STEP)
                if any(within(point, rect) for rect in blocked) or any(within(point, rect, 1.0) for rect in pin_rects):
                    covered += 1
        share = covered/(columns*rows)
        if share < COVERED:
            found.append(f"{layer} is blocked over {share:.0%} of the macro")
    return found

