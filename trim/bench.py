"""Trim bench: one mismatch sample through the production trim procedure."""

import os
import subprocess
import sys
from pathlib import Path

from trim.procedure import MEASURED_CODES, TrimError, fit_code, offset_uv

TEMPERATURES = (27, -40, 85)
INPUTS = (0.44, 0.45, 0.46)
CORE_MV_MIN = 30.0


def deck(header, netlist, top, vdd):
    lines = [
        "* preamp trim sample",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {top.parent.parent/'benches'/'wiring.spice'}",
        f"vdd vdd 0 {vdd}",
        *(f"vtrim{bit} trim{bit} 0 0" for bit in range(5)),
        "vsource source 0 0.45",
        "rsource source inp 1k",
        "vref ref_source 0 0.40",
        "rref ref_source ref {1 + strap_ohm}",
        "xdut vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 preamp",
        "xwiring 0 inp xdut.fb out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref preamp_wiring",
        "cload out 0 5p",
        ".control",
        "set num_threads=1",
    ]
    for temperature in TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for code in range(32):
            for bit in range(5):
                level = vdd if code >> bit & 1 else 0
                lines.append(f"alter vtrim{bit} dc = {level}")
            lines += [
                f"dc vsource {INPUTS[0]} {INPUTS[-1]} 0.01",
                "let out_low = v(out)[0]",
                "let out_rest = v(out)[1]",
                "let out_high = v(out)[2]",
                "let core = v(xdut.xbias.rs)[1]*1000",
                f'echo "record {temperature} {code} $&out_low $&out_rest $&out_high $&core"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_records(text):
    """Offsets in uV by (temperature, code) from the deck's record lines."""
    offsets = {}
    for line in text.splitlines():
        if not line.startswith("record "):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise TrimError(f"garbled record {line!r}")
        try:
            temperature, code = int(fields[1]), int(fields[2])
            out_low, out_rest, out_high, core_mv = (float(value) for value in fields[3:])
        except ValueError:
            raise TrimError(f"garbled record {line!r}") from None
        if (temperature, code) in offsets:
            raise TrimError(f"record for {temperature} C, code {code} repeated")
        if core_mv < CORE_MV_MIN:
            raise TrimError(f"reference not running at {temperature} C, code {code}: {core_mv:.1f} mV")
        offsets[temperature, code] = offset_uv(out_low, out_rest, out_high, INPUTS[0], INPUTS[-1])
    expected = len(TEMPERATURES)*32
    if len(offsets) != expected:
        raise TrimError(f"{len(offsets)} records of {expected}")
    return offsets


def drift_uv_per_c(cold, room, hot, temperatures=(-40, 27, 85)):
    """Largest magnitude of the offset's slope over the two halves of the range."""
    low, middle, high = temperatures
    return max(abs(room - cold)/(middle - low), abs(hot - room)/(high - middle))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path("ip/preamp.spice").resolve(), os.environ["SIGNOFF_VDD"])
    (work/"trim.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=work, capture_output=True, text=True)
    (work/"trim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"ngspice failed with exit code {run.returncode}, see trim.log", file=sys.stderr)
        return 1

    try:
        offsets = read_records(run.stdout)
        tester = {code: offsets[27, code] for code in MEASURED_CODES}
        fit = fit_code(tester)
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1

    trimmed = offsets[27, fit.code]
    print(f"trim_code = {fit.code}")
    print(f"step_uv = {fit.slope_uv:.3f}")
    print(f"raw_offset_uv = {offsets[27, 16]:.3f}")
    print(f"raw_offset_cold_uv = {offsets[-40, 16]:.3f}")
    print(f"raw_offset_hot_uv = {offsets[85, 16]:.3f}")
    print(f"offset_uv = {abs(trimmed):.3f}")
    print(f"drift_uv_per_c = {drift_uv_per_c(offsets[-40, fit.code], trimmed, offsets[85, fit.code]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
