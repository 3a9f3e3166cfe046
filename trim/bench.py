"""Trim bench: one mismatch sample through the production trim procedure."""

import os
import subprocess
import sys
from pathlib import Path

from model.bench import BenchError, strap_ohm
from trim.procedure import MEASURED_CODES, TrimError, fit_code, offset_uv

TEMPERATURES = (27, -40, 85)
INPUTS = (0.44, 0.45, 0.46)
CORE_MV_MIN = 30.0

# gain 20 rests at 0.90 V with ref at (20 x 0.45 - 0.90)/19; the part is trimmed at both ends
# of the reference's tolerance, as the chip's own reference may sit anywhere in it
REF_G10 = 0.40
REF_G20 = 0.426316
REF_G20_TOLERANCE = 0.001
REF_ENDS = {"low": REF_G20 - REF_G20_TOLERANCE, "high": REF_G20 + REF_G20_TOLERANCE}


def deck(header, netlist, top, vdd, strap_g20):
    lines = [
        "* preamp trim sample",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {top.parent.parent/'benches'/'wiring.spice'}",
        f"vdd vdd 0 {vdd}",
        *(f"vtrim{bit} trim{bit} 0 0" for bit in range(5)),
        "vgain20 gain20 0 0",
        "vsource source 0 0.45",
        "rsource source inp 1k",
        f"vref ref_source 0 {REF_G10}",
        "rref ref_source ref {1 + strap_ohm}",
        "xdut vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 gain20 preamp",
        "xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring",
        "cload out 0 5p",
        ".control",
        "set num_threads=1",
    ]

    def sweep_codes(prefix, condition):
        for code in range(32):
            for bit in range(5):
                level = vdd if code >> bit & 1 else 0
                lines.append(f"alter vtrim{bit} dc = {level}")
            lines.extend([
                f"dc vsource {INPUTS[0]} {INPUTS[-1]} 0.01",
                "let out_low = v(out)[0]",
                "let out_rest = v(out)[1]",
                "let out_high = v(out)[2]",
                "let core = v(xdut.xbias.rs)[1]*1000",
                f'echo "{prefix} {condition} {code} $&out_low $&out_rest $&out_high $&core"',
            ])

    for temperature in TEMPERATURES:
        lines.append(f"option temp={temperature}")
        sweep_codes("record", temperature)

    # gain 20 at 27 C, with the tap's own reference path
    lines += ["option temp=27", f"alter vgain20 dc = {vdd}", f"alter rref = {1 + strap_g20:.6f}"]
    for end, level in REF_ENDS.items():
        lines.append(f"alter vref dc = {level:.6f}")
        sweep_codes("record20", end)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_records(text, prefix="record", conditions=TEMPERATURES):
    """Offsets in uV by (condition, code) from the deck's record lines of one prefix.

    The condition is the temperature of the gain-10 records and the reference's end of the
    gain-20 ones.
    """
    offsets = {}
    kind = type(conditions[0])
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise TrimError(f"garbled record {line!r}")
        try:
            condition, code = kind(fields[1]), int(fields[2])
            out_low, out_rest, out_high, core_mv = (float(value) for value in fields[3:])
        except ValueError:
            raise TrimError(f"garbled record {line!r}") from None
        if condition not in conditions:
            raise TrimError(f"record for an unknown condition {condition!r}")
        if (condition, code) in offsets:
            raise TrimError(f"record for {condition}, code {code} repeated")
        if core_mv < CORE_MV_MIN:
            raise TrimError(f"reference not running at {condition}, code {code}: {core_mv:.1f} mV")
        offsets[condition, code] = offset_uv(out_low, out_rest, out_high, INPUTS[0], INPUTS[-1])
    expected = len(conditions)*32
    if len(offsets) != expected:
        raise TrimError(f"{len(offsets)} records of {expected}")
    return offsets


def drift_uv_per_c(cold, room, hot, temperatures=(-40, 27, 85)):
    """Largest magnitude of the offset's slope over the two halves of the range."""
    low, middle, high = temperatures
    return max(abs(room - cold)/(middle - low), abs(hot - room)/(high - middle))


def ngspice_errors(text):
    """Error lines of an ngspice run, which go on with the control section and exit 0."""
    return [line.strip() for line in text.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    top = Path("ip/preamp.spice").resolve()
    try:
        strap_g20 = strap_ohm(top.parent.parent/"benches"/"wiring.spice", "strap_ohm_g20")
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top, os.environ["SIGNOFF_VDD"], strap_g20)
    (work/"trim.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=work, capture_output=True, text=True)
    (work/"trim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"ngspice failed with exit code {run.returncode}, see trim.log", file=sys.stderr)
        return 1
    errors = ngspice_errors(run.stdout + run.stderr)
    if errors:
        print(f"ngspice reported {errors[0]!r}, see trim.log", file=sys.stderr)
        return 1

    try:
        offsets = read_records(run.stdout)
        tester = {code: offsets[27, code] for code in MEASURED_CODES}
        fit = fit_code(tester)
        offsets_g20 = read_records(run.stdout, "record20", tuple(REF_ENDS))
        fits_g20 = {end: fit_code({code: offsets_g20[end, code] for code in MEASURED_CODES}) for end in REF_ENDS}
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

    # gain 20, trimmed with the code found at gain 20 at each end of the reference's tolerance
    for end, found in fits_g20.items():
        print(f"trim_code_g20_ref_{end} = {found.code}")
        print(f"step_uv_g20_ref_{end} = {found.slope_uv:.3f}")
        print(f"raw_offset_uv_g20_ref_{end} = {offsets_g20[end, 16]:.3f}")
        print(f"offset_uv_g20_ref_{end} = {abs(offsets_g20[end, found.code]):.3f}")
        print(f"offset_g20_at_g10_code_uv_ref_{end} = {offsets_g20[end, fit.code]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
