"""Each device's share of the input noise, from the noise bench's ASCII raw files."""

import math
import os
import re
import sys
from pathlib import Path

CODES = (0, 16, 31)
MODES = {"": "gain 10", "_g20": "gain 20"}
FREQUENCIES = (1e3, 100e3)
TOP = 8
GENERATOR = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_thermal|_1overf)$")
INSTANCE = re.compile(r"^onoise(?:\.m\.|_r\.|_)(.+?)(?:\.m[a-z0-9_]+|\.rbody|\.rhead)?$")


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of the first plot of an ASCII raw file, by name; complex values keep their real part."""
    lines = Path(path).read_text().splitlines()
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RawError(f"{path}: not an ASCII raw file") from None

    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) == count*points:
            break
        try:
            numbers.append(float(fields[-1].split(",")[0] if "complex" in flags else fields[-1]))
        except ValueError:
            raise RawError(f"{path}: garbled value {line!r}") from None
    if len(names) != count or len(numbers) != count*points:
        raise RawError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    return {name: numbers[index::count] for index, name in enumerate(names)}


def shares(vectors, frequency):
    """Input-referred noise of each instance at one frequency, largest first, in V/rtHz."""
    try:
        index = min(range(len(vectors["frequency"])), key=lambda i: abs(vectors["frequency"][i] - frequency))
        gain = vectors["onoise_spectrum"][index]/vectors["inoise_spectrum"][index]
    except (KeyError, ZeroDivisionError):
        raise RawError("the raw file lacks the total spectra") from None
    if abs(vectors["frequency"][index]/frequency - 1) > 1e-3:
        raise RawError(f"no point at {frequency:g} Hz")

    power = {}
    for name, values in vectors.items():
        if name in ("frequency", "onoise_spectrum", "inoise_spectrum") or GENERATOR.search(name):
            continue
        match = INSTANCE.match(name)
        if not match:
            raise RawError(f"unknown vector {name}")
        power[match.group(1)] = power.get(match.group(1), 0.0) + (values[index]/gain)**2
    return sorted(((math.sqrt(value), instance) for instance, value in power.items()), reverse=True)


def blocks(instance_shares):
    """The shares summed in power over each block, the instance name less its last part."""
    power = {}
    for density, instance in instance_shares:
        block = instance.rsplit(".", 1)[0]
        power[block] = power.get(block, 0.0) + density**2
    return sorted(((math.sqrt(value), block) for block, value in power.items()), reverse=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for suffix, mode in MODES.items():
            for code in CODES:
                vectors = read_raw(folder/f"noise_code{code}{suffix}.raw")
                for frequency in FREQUENCIES:
                    found = shares(vectors, frequency)
                    for density, instance in found[:TOP]:
                        print(f"share {mode} code {code:2d} at {frequency/1e3:5.0f} kHz  "
                              f"{density*1e9:7.3f} nV/rtHz  {instance}")
                    # the tap and Cc switches sit in the divider and the amplifier
                    for density, block in blocks(found):
                        print(f"block {mode} code {code:2d} at {frequency/1e3:5.0f} kHz  "
                              f"{density*1e9:7.3f} nV/rtHz  {block}")
    except (OSError, RawError) as error:
        print(f"noise shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
