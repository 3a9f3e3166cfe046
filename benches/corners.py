"""Corners of a signoff configuration, its included files first."""

import sys
import tomllib
from pathlib import Path


def corners(config, seen=None):
    seen = set() if seen is None else seen
    path = Path(config)
    if path.resolve() in seen:
        raise ValueError(f"{config} includes itself")
    seen.add(path.resolve())
    with open(path, "rb") as handle:
        data = tomllib.load(handle)

    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += corners(name, seen)
    found += data.get("corner", [])

    names = [corner["name"] for corner in found]
    repeated = {name for name in names if names.count(name) > 1}
    if repeated:
        raise ValueError(f"{config}: corners named twice: {', '.join(sorted(repeated))}")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.corners CONFIG", file=sys.stderr)
        return 2
    try:
        found = corners(argv[1])
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    if not found:
        print(f"corners: {argv[1]} has no corners", file=sys.stderr)
        return 1
    print(" ".join(corner["name"] for corner in found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
