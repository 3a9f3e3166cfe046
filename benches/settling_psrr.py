"""Settling, slew and supply rejection at every corner, gathered into doc/records/settling-psrr.md."""

import re
import sys
from pathlib import Path

from benches.corners import corners

STEP = "curve_step"
PSRR = "curve_psrr"
SETTLING = ("small_settle_1mv_ns", "small_settle_pct_ns", "rise_settle_1mv_ns", "rise_settle_pct_ns",
            "fall_settle_1mv_ns", "fall_settle_pct_ns")
SLEW = ("slew_small_v_us", "slew_rise_v_us", "slew_fall_v_us")
REJECTION = ("psrr_100_db", "psrr_10k_db", "psrr_1meg_db")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
EXTRACTED = "* preamp_ota, extracted by Magic"


class GatherError(Exception):
    pass


def run_folder(runs, corner, bench):
    return Path(runs)/corner/bench/"spec"/bench/corner


def figures(folder, names):
    """The named figures that a run printed to its log, each exactly once."""
    log = folder/"run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise GatherError(f"{log}: cannot read ({error})") from None

    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise GatherError(f"{log}: {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise GatherError(f"{log}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if value != value or abs(value) == float("inf"):
            raise GatherError(f"{log}: {match.group(1)} is not finite")
        if match.group(1) in SETTLING and value < 0:
            raise GatherError(f"{log}: {match.group(1)} is negative, the output never left its band")
        found[match.group(1)] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise GatherError(f"{log}: no {', '.join(missing)}")
    return found


def extracted(folder):
    try:
        return EXTRACTED in (folder/"cells.spice").read_text().splitlines()
    except OSError as error:
        raise GatherError(f"{folder/'cells.spice'}: cannot read ({error})") from None


def condition(corner):
    text = f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C"
    if "res" in corner:
        text += f", RC {corner['res']}"
    return text


def rows(found, names, digits, with_condition=False):
    lines = []
    for corner in found:
        cells = [corner["name"]] + ([condition(corner)] if with_condition else [])
        cells += [f"{corner['figures'][name]:.{digits}f}" for name in names]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def record(config, runs, found):
    names = [corner["name"] for corner in found]
    lines = [
        "# Settling and supply rejection over the corners",
        "",
        "Made by `make curves-corners`, which runs these two commands at every corner of",
        f"`{config}` ({', '.join(names)}):",
        "",
        "```",
        f"signoff sim benches/curves.toml {STEP} --corner NAME -j 1 --out {runs}/NAME/{STEP}",
        f"signoff sim benches/curves.toml {PSRR} --corner NAME -j 1 --out {runs}/NAME/{PSRR}",
        "```",
        "",
        "The figures come from transistor-level simulation of the whole macro at trim code 16 without",
        "mismatch, with every block from its Magic extraction (capacitance only) and the wiring between",
        "the blocks from the top level's extraction (`benches/wiring.spice`).",
        "",
        "## Step response",
        "",
        "The bridge input is driven through 1 kohm with 20 ns edges, and the output drives 5 pF. The small",
        "step raises the input by 10 mV from its 0.45 V rest, so the output moves by about 100 mV. The",
        "full-swing steps take the input from 0.40 to 0.50 V and back, so the output crosses its whole",
        "0.40 to 1.40 V range. Settling is counted from the start of the input edge until the output",
        "stays within 1 mV, or within 1 % of the step, of its final level. For the small step the two",
        "bands are nearly the same. The 1 ns ceiling on the time step limits the resolution to 1 ns.",
        "",
        "| Corner | Condition | Small, 1 mV (ns) | Small, 1 % (ns) | Up, 1 mV (ns) | Up, 1 % (ns) "
        "| Down, 1 mV (ns) | Down, 1 % (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += rows(found, SETTLING, 0, with_condition=True)

    lines += [
        "",
        "Slew is the mean slope of the output between 20 % and 80 % of each step. The small step",
        "rises at the amplifier's linear rate, so a full-swing slope near ten times the small one",
        "means the output is still settling linearly rather than slewing.",
        "",
        "| Corner | Small (V/us) | Up (V/us) | Down (V/us) |",
        "|---|---|---|---|",
    ]
    lines += rows(found, SLEW, 1)

    lines += [
        "",
        "## Supply rejection",
        "",
        "PSRR is the gain from the bridge input to the output divided by the gain from vdd to the",
        "output, with the trim pin that is high (code 16) tied to vdd, as when the pins are driven",
        "from the macro's own supply. Ripple on vdd therefore appears at the input divided by this figure.",
        "",
        "| Corner | 100 Hz (dB) | 10 kHz (dB) | 1 MHz (dB) |",
        "|---|---|---|---|",
    ]
    lines += rows(found, REJECTION, 1)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m benches.settling_psrr CONFIG RUNS RECORD", file=sys.stderr)
        return 2
    config, runs, output = argv[1:]

    try:
        found = corners(config)
        for corner in found:
            step = run_folder(runs, corner["name"], STEP)
            psrr = run_folder(runs, corner["name"], PSRR)
            if not (extracted(step) and extracted(psrr)):
                raise GatherError(f"{corner['name']}: preamp_ota was not simulated from its extraction")
            corner["figures"] = figures(step, SETTLING + SLEW) | figures(psrr, REJECTION)
    except (OSError, ValueError, KeyError, GatherError) as error:
        print(f"settling_psrr: {error}", file=sys.stderr)
        return 1

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(record(config, runs, found))
    print(f"{output}: {len(found)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
