"""Long model records: gain over the swing, integrated noise and trim yield, from model parameter files."""

import math
import random
import sys
from pathlib import Path

from model import preamp
from model.preamp import ModelError
from trim.procedure import MEASURED_CODES, TrimError, fit_code

SWING_STEP = 0.005
NOISE_BAND = (10.0, 1e6)
SEEDS = 1000
SEED = 20261225
TRIMMED_LIMIT_UV = 600.0

# sigma of the mid-code offset over 20 mismatch seeds, every block extracted, trim bench at tt
# (row offset_untrimmed of signoff run signoff/preamp.toml)
RAW_SIGMA_UV = 533.0

COMMAND = "make model-records"


def open_loop_at(levels, vout):
    """A at one output level, linear in dB between the bench's levels."""
    levels = sorted(levels)
    if not levels[0][0] - 1e-9 <= vout <= levels[-1][0] + 1e-9:
        raise ModelError(f"{vout:.3f} V outside the levels, {levels[0][0]:.3f} to {levels[-1][0]:.3f} V")
    for (v_low, a_low), (v_high, a_high) in zip(levels, levels[1:]):
        if vout <= v_high + 1e-12:
            weight = (vout - v_low)/(v_high - v_low)
            return math.exp(math.log(a_low) + weight*math.log(a_high/a_low))
    return levels[-1][1]


def swing_gain(p, tap=10):
    """Incremental gain, input level and departure from the end-point line over the swing."""
    rf, rg, rref, _ = preamp.tap_split(p["divider"], tap)
    levels = p["levels"] if tap == 10 else p["levels_g20"]
    low, high = levels[0][0], levels[-1][0]
    count = round((high - low)/SWING_STEP)
    outputs = [low + k*(high - low)/count for k in range(count + 1)]
    gains = [preamp.closed_loop_gain(rf, rg, rref, open_loop_at(levels, v)) for v in outputs]

    # input level by trapezoids of dVin = dVout/G
    inputs = [0.0]
    for k in range(count):
        inputs.append(inputs[-1] + (outputs[k + 1] - outputs[k])*(1/gains[k] + 1/gains[k + 1])/2)
    end_point = (outputs[-1] - outputs[0])/inputs[-1]
    departures = [vin - (v - outputs[0])/end_point for v, vin in zip(outputs, inputs)]
    return outputs, gains, end_point, departures


def trim_yield(p, rng, seeds=SEEDS):
    """Seeds drawn about the record's mid-code offset, each trimmed by the production procedure."""
    step_uv = preamp.step(p)*1e6
    mean_uv = preamp.offset_mid(p)*1e6
    residuals, refused = [], 0
    for _ in range(seeds):
        raw_uv = rng.gauss(mean_uv, RAW_SIGMA_UV)
        measured = {code: raw_uv + (code - preamp.MID_CODE)*step_uv for code in MEASURED_CODES}
        try:
            code = fit_code(measured).code
        except TrimError:
            refused += 1
            continue
        residuals.append(raw_uv + (code - preamp.MID_CODE)*step_uv)
    return step_uv, residuals, refused


def read_records(folder, corners=()):
    """Parameter records by corner, in the order given, else by name."""
    paths = [Path(folder)/f"{name}.json" for name in corners] or sorted(Path(folder).glob("*.json"))
    if not paths:
        raise ModelError(f"no parameter records in {folder}")
    return [(path.stem, preamp.load(path)) for path in paths]


def whole_macro(p, key):
    """One of the whole macro's own figures, which the bench stores beside the parameters."""
    try:
        value = p["whole_macro"][key]
    except (KeyError, TypeError):
        raise ModelError(f"record for {p.get('corner', 'a corner')}: whole macro's {key} missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"record for {p.get('corner', 'a corner')}: whole macro's {key} is {value!r}")
    return value


def header(title, records):
    corners = ", ".join(name for name, _ in records)
    return [
        f"# {title}",
        "",
        f"Made by `{COMMAND}`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every "
        f"corner of that configuration ({corners}) and then `python3 -m model.records`. Generated file, do not edit.",
        "",
        "The figures come from the model. Its parameters come from simulations of each block alone. "
        "The amplifier is biased by ideal currents at the bias block's own figures, with the divider as its "
        "load and ideal sinks for the DAC. The DAC runs on the bias block's idac with its outputs held at the "
        "amplifier's load voltages, and the divider runs on its own. No parameter comes from the whole macro, "
        "which the model bench simulates only to compare with the model. The columns headed \"Whole macro\" "
        "come from that transistor-level simulation of the whole macro at the same corner.",
        "",
    ]


def gain_record(records):
    lines = header("Gain over the swing, from the model", records)
    lines += [
        f"Output over the bench's 11 levels (inputs 0.40 to 0.50 V at gain 10 and 0.425 to 0.475 V at gain 20, "
        f"outputs about 0.40 to 1.40 V) in steps of about {SWING_STEP*1000:.0f} mV. A(Vout) is interpolated in dB "
        "between the levels. The departure is the input level's distance from the end-point line, referred to "
        "the input.",
    ]
    for tap, suffix in ((10, ""), (20, "_g20")):
        lines += [
            "",
            f"Gain {tap}:",
            "",
            "| Corner | End-point gain | Whole macro | Gain error % | Incremental gain min | at V | max | "
            "Largest departure uV |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for name, p in records:
            outputs, gains, end_point, departures = swing_gain(p, tap)
            ideal = preamp.ideal_gain(*preamp.tap_split(p["divider"], tap)[:3])
            low = min(range(len(gains)), key=gains.__getitem__)
            worst = max(departures, key=abs)
            lines.append(f"| {name} | {end_point:.4f} | {whole_macro(p, 'gain' + suffix):.4f} | "
                         f"{100*(1 - end_point/ideal):.3f} | {gains[low]:.4f} | "
                         f"{outputs[low]:.3f} | {max(gains):.4f} | {worst*1e6:+.1f} |")
    lines += ["", "Gain error is against the divider's own gain at each tap, 1 + Rf/(Rm + Rg + Rref) at gain 10 and "
              "1 + (Rf + Rm)/(Rg + Rref) at gain 20, at each corner's resistances. The whole macro's gain is its "
              "DC sweep's end points, inputs 0.40 and 0.50 V at gain 10 and 0.425 and 0.475 V at gain 20."]
    return lines


def noise_record(records):
    band = f"{NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]/1e6:g} MHz"
    lines = header("Integrated input noise, from the model", records)
    lines += [
        f"RMS input noise over {band}, source resistor excluded, trim code 16.",
        "",
        "| Corner | Total uV rms | Without flicker uV rms | 1 kHz nV/rtHz | Whole macro | 100 kHz nV/rtHz | "
        "Whole macro |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, p in records:
        total = preamp.integrated_noise(p, *NOISE_BAND)
        white = dict(p, pair_unit=dict(p["pair_unit"], kf=0.0), mirror_unit=dict(p["mirror_unit"], kf=0.0))
        thermal = preamp.integrated_noise(white, *NOISE_BAND)
        lines.append(f"| {name} | {total*1e6:.2f} | {thermal*1e6:.2f} | {preamp.noise_density(p, 1e3)*1e9:.2f} | "
                     f"{whole_macro(p, 'noise_1k')*1e9:.2f} | {preamp.noise_density(p, 100e3)*1e9:.2f} | "
                     f"{whole_macro(p, 'noise_100k')*1e9:.2f} |")
    lines += ["", "The flicker-free column sets both units' flicker coefficients to zero. "
              "The DAC's term keeps its own spectrum."]
    return lines


def trim_record(records):
    lines = header("Trim over many seeds, from the model", records)
    lines += [
        f"{SEEDS} seeds a corner, drawn with Python's random generator (seeded with \"{SEED}-\" and the "
        f"corner's name) as a normal offset about that corner's mid-code offset with a sigma of "
        f"{RAW_SIGMA_UV:.0f} uV (the transistors' sigma over 20 mismatch seeds at tt). Each seed is trimmed by the production procedure from its offsets at codes "
        f"{', '.join(str(code) for code in MEASURED_CODES)}. The DAC is ideal here, with equal steps and no "
        f"tester noise. The limit after trim is {TRIMMED_LIMIT_UV:.0f} uV. The production trim runs at tt, and "
        "the other corners show that each corner's step stays inside the procedure's window.",
        "",
        "| Corner | Step uV | Whole macro | Mid-code offset uV | Whole macro | Seeds | Within limit | Refused | "
        "Largest residual uV | Sigma of residual uV |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = 0
    for name, p in records:
        rng = random.Random(f"{SEED}-{name}")
        step_uv, residuals, refused = trim_yield(p, rng)
        within = sum(abs(value) <= TRIMMED_LIMIT_UV for value in residuals)
        failures += SEEDS - within
        largest = max((abs(value) for value in residuals), default=float("nan"))
        mean = sum(residuals)/len(residuals) if residuals else float("nan")
        sigma = math.sqrt(sum((value - mean)**2 for value in residuals)/max(len(residuals) - 1, 1))
        lines.append(f"| {name} | {step_uv:.1f} | {whole_macro(p, 'step')*1e6:.1f} | {preamp.offset_mid(p)*1e6:.1f} | "
                     f"{whole_macro(p, 'offset_mid')*1e6:.1f} | {SEEDS} | {within} | {refused} | {largest:.1f} | "
                     f"{sigma:.1f} |")
    verdict = "Every seed met the limit." if failures == 0 else f"{failures} seeds missed the limit or were refused."
    lines += ["", verdict]
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m model.records PARAMETER_FOLDER OUTPUT_FOLDER [CORNER ...]", file=sys.stderr)
        return 2
    try:
        records = read_records(argv[1], argv[3:])
        outputs = {
            "model-gain.md": gain_record(records),
            "model-noise.md": noise_record(records),
            "model-trim.md": trim_record(records),
        }
    except ModelError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    folder = Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in outputs.items():
        (folder/name).write_text("\n".join(lines) + "\n")
        print(f"wrote {folder/name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
