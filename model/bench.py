"""Model bench: each block simulated alone for the model's parameters, the model, and the whole macro beside it."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches.noise_shares import RawError, read_raw
from model import preamp
from model.preamp import ModelError
from trim.procedure import TrimError, offset_uv

LEVELS = [round(0.40 + 0.01*k, 2) for k in range(11)]
LEVELS_G20 = [round(0.425 + 0.005*k, 3) for k in range(11)]
REF = {10: 0.40, 20: 0.426316}
MILLER_AT = 1e6
PROBE_CURRENT = 1e-6
REST_INPUT = 0.45
TESTER_INPUTS = (0.44, 0.45, 0.46)
REST_OUTPUT = 0.90
SENSE_OHM = 1.0
REF_PORT_OHM = 1.0
WIRING = Path("benches/wiring.spice")
THERMAL_AT = 100e3
FLICKER_AT = (10.0, 1e3)
COMPARE_AT = (1e3, 100e3)
NOISE_SWEEP = "dec 10 10 10meg 1"
CODE_PINS = 5
END_CODES = (0, 31)
REST_NODES = ("inp", "inn", "fb", "out", "xota.tail", "load_diode", "load_out", "itail", "iout", "xota.s3")

# design currents of the bias outputs, and the DAC's 31 sinks mirrored from 24 diode units
NOMINAL_BIAS = {"itail": 10e-6, "iout": 10e-6}
NOMINAL_IDAC = 1e-6
DAC_SINKS = 31
DAC_DIODES = 24
BIAS_PINS = ("itail", "iout", "idac")

# fb reaches inn through the inductor at DC only; at 1 Hz inn sees 2.5e-11 of fb
LOOP_HENRY = 1e9
LOOP_FARAD = 1.0
AC_GROUND_LEAK = 1e-6
RELTOL = 1e-5

PAIR_UNIT = "sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58"
MIRROR_UNIT = "sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58"


class BenchError(RuntimeError):
    pass


def trim_pins(code, vdd):
    return [f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(CODE_PINS)]


def set_code(code, vdd):
    return [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(CODE_PINS)]


def deck(title, header, netlist, vdd, circuit, control):
    # The default reltol lets a DC sweep stop 1e-3 of a node's voltage short, which moved the
    # macro's rest offset by 6 uV at fs_hot. The offsets compared here are microvolts.
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".option reltol={RELTOL:g}",
             f"vdd vdd 0 {vdd}"]
    lines += circuit + [".control", "set num_threads=1", "set filetype=ascii"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def strap_ohm(path=WIRING, name="strap_ohm"):
    """The macro's own reference path at one tap, which the benches add to the port's 1 ohm."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    match = re.search(rf"^\.param {name}\s*=\s*([0-9.eE+-]+)\s*$", text, flags=re.M)
    if not match:
        raise BenchError(f"no {name} parameter in {path}")
    return float(match.group(1))


def reference_ohm(tap):
    return REF_PORT_OHM + strap_ohm(name="strap_ohm" if tap == 10 else "strap_ohm_g20")


def mode_pins(tap, vdd):
    return [f"vgain20 gain20 0 {vdd if tap == 20 else 0}", f"vref ref_source 0 {REF[tap]}"]


# amplifier block

def amplifier(bias, load_sink, vdd, tap=10, holds=None):
    """Amplifier block alone on ideal bias currents, the divider as its load, the loop closed for DC only."""
    lines = mode_pins(tap, vdd) + [
        f"vsource source 0 dc {REST_INPUT} ac 0",
        "rsource source inp 1k",
        f"rref ref_source ref {reference_ohm(tap)}",
        "xota vdd 0 inp inn out itail iout load_diode load_out gain20 preamp_ota",
        f"iitail itail 0 {bias['itail']:.9g}",
        f"iiout iout 0 {bias['iout']:.9g}",
        f"iload_diode load_diode 0 {load_sink:.9g}",
        f"iload_out load_out 0 {load_sink:.9g}",
        "xdivider vdd 0 out fb ref gain20 preamp_divider",
        f"lloop fb inn {LOOP_HENRY:g}",
        f"cloop inn 0 {LOOP_FARAD:g}",
    ]
    # load nodes held at their rest voltages, so small signals there become currents
    for node, value in (holds or {}).items():
        lines.append(f"vhold_{node} {node} 0 dc {value:.9g} ac 0")
    return lines


def rest_control():
    control = ["op"]
    for node in REST_NODES:
        control += [f"let node_value = v({node})", f'echo "rest {node} $&node_value"']
    return control


def levels_control(levels=LEVELS):
    control = rest_control() + ["alter vsource acmag = 1"]
    for level in levels:
        control += [
            f"alter vsource dc = {level}",
            "op",
            "let level_out = v(out)",
            f'echo "level {level} $&level_out"',
            "ac lin 1 1 1",
            "let open_loop = v(out)/v(inp)",
            "let a_real = real(open_loop)",
            "let a_imag = imag(open_loop)",
            "let leak = mag(v(inn))/mag(v(inp))",
            f'echo "open_loop {level} $&a_real $&a_imag $&leak"',
        ]
    return control


def small_signal_control():
    return rest_control() + [
        "alter vsource acmag = 1",
        "ac lin 1 1 1",
        "let pair_gm = mag(i(vhold_load_out) - i(vhold_load_diode))/mag(v(inp) - v(inn))",
        "let common_share = mag(i(vhold_load_out) + i(vhold_load_diode))/mag(i(vhold_load_out) - i(vhold_load_diode))",
        'echo "gm1 $&pair_gm"',
        'echo "gm1_common_share $&common_share"',
        "alter vsource acmag = 0",
        "alter vhold_load_diode acmag = 1",
        "ac lin 1 1 1",
        "let mirror_gm = mag(i(vhold_load_out))/mag(v(load_diode))",
        'echo "gm3 $&mirror_gm"',
    ]


def miller_control():
    """Capacitance from out to the held load_out: Cc in use, with M6's overlap."""
    return [
        "op",
        "alter vhold_out acmag = 1",
        f"ac lin 1 {MILLER_AT:g} {MILLER_AT:g}",
        f"let miller = abs(imag(i(vhold_load_out)))/(2*pi*{MILLER_AT:g})",
        'echo "miller $&miller"',
    ]


# bias block

def bias_circuit(pins):
    return [
        "xbias vdd 0 itail iout idac preamp_bias",
        *(f"vhold_{pin} {pin} 0 {pins[pin]:.9g}" for pin in BIAS_PINS),
    ]


def bias_control():
    # itail and iout sink current from their holds, idac drives current into its own
    return [
        "op",
        "let pin_current = -i(vhold_itail)",
        'echo "bias itail $&pin_current"',
        "let pin_current = -i(vhold_iout)",
        'echo "bias iout $&pin_current"',
        "let pin_current = i(vhold_idac)",
        'echo "bias idac $&pin_current"',
    ]


# trim DAC block

def dac_circuit(idac, loads, vdd):
    return trim_pins(preamp.MID_CODE, vdd) + [
        f"iidac vdd idac {idac:.9g}",
        "xtrim vdd 0 idac trim0 trim1 trim2 trim3 trim4 dac_diode dac_out preamp_trimdac",
        f"vhold_diode hold_diode 0 {loads['load_diode']:.9g}",
        f"rsense_diode hold_diode dac_diode {SENSE_OHM} noisy=0",
        f"vhold_out hold_out 0 dc {loads['load_out']:.9g} ac 1",
        f"rsense_out hold_out dac_out {SENSE_OHM} noisy=0",
    ]


def dac_pin_control():
    return ["op", "let pin_voltage = v(idac)", 'echo "dac_pin idac $&pin_voltage"']


def dac_control(vdd):
    control = []
    for code in (*END_CODES, preamp.MID_CODE):
        control += set_code(code, vdd) + [
            "op",
            "let diode_sink = -i(vhold_diode)",
            "let out_sink = -i(vhold_out)",
            f'echo "dac_sink {code} $&diode_sink $&out_sink"',
        ]
    control += [f"noise v(dac_out, dac_diode) vhold_out {NOISE_SWEEP}", "setplot previous", "write dac.raw"]
    return control


# unit devices and the divider

def units_circuit(rest):
    return [
        f"vpair_gate pair_gate 0 dc {rest['fb']:.9g} ac 1",
        f"vpair_source pair_source 0 {rest['xota.tail']:.9g}",
        f"vpair_hold pair_hold 0 {rest['load_diode']:.9g}",
        f"rpair_sense pair_drain pair_hold {SENSE_OHM} noisy=0",
        f"xpair pair_drain pair_gate pair_source vdd {PAIR_UNIT}",
        f"vmirror_gate mirror_gate 0 dc {rest['load_diode']:.9g} ac 1",
        f"vmirror_hold mirror_hold 0 {rest['xota.s3']:.9g}",
        f"rmirror_sense mirror_drain mirror_hold {SENSE_OHM} noisy=0",
        f"xmirror mirror_drain mirror_gate 0 0 {MIRROR_UNIT}",
    ]


def units_control():
    return [
        f"noise v(pair_drain) vpair_gate {NOISE_SWEEP}",
        "setplot previous",
        "write pair_unit.raw",
        f"noise v(mirror_drain) vmirror_gate {NOISE_SWEEP}",
        "setplot previous",
        "write mirror_unit.raw",
    ]


def divider_circuit():
    """The divider from its pins alone: out and ref held, inn open or fed a probe current."""
    return [
        "vgain20 gain20 0 0",
        "xdc vdd 0 dc_out dc_inn dc_ref gain20 preamp_divider",
        f"vdc_out dc_out 0 dc {REST_OUTPUT} ac 1",
        f"vdc_ref dc_ref 0 {REF[10]}",
        "iprobe 0 dc_inn 0",
    ]


def divider_control(vdd):
    # With no current at inn it sits at its tap, so the ratios give each part of the string;
    # a probe current then reads the tap's source resistance with the switch in series.
    control = []
    for tap in (10, 20):
        control += [
            f"alter vgain20 dc = {vdd if tap == 20 else 0}",
            "alter iprobe dc = 0",
            "op",
            "let total = abs((v(dc_out) - v(dc_ref))/i(vdc_out))",
            "let ratio = (v(dc_inn) - v(dc_ref))/(v(dc_out) - v(dc_ref))",
            "let open = v(dc_inn)",
            "set total = $&total",
            "set ratio = $&ratio",
            "set open = $&open",
            f"alter iprobe dc = {PROBE_CURRENT:g}",
            "op",
            f"let source = (v(dc_inn) - $open)/{PROBE_CURRENT:g}",
            f'echo "divider {tap} $total $ratio $&source"',
        ]
    control += ["alter vgain20 dc = 0", "alter iprobe dc = 0",
                f"noise v(dc_inn) vdc_out {NOISE_SWEEP}", "setplot previous", "write divider.raw"]
    return control


def divider_parts(rows):
    """Rf, Rm, Rg and each switch's resistance from the two taps' ratio and source resistance."""
    found = {int(tap): (total, ratio, source) for tap, total, ratio, source in rows}
    if sorted(found) != [10, 20]:
        raise BenchError("divider figures missing for a tap")
    total = found[10][0]
    below10, below20 = found[10][1]*total, found[20][1]*total
    if not 0 < below20 < below10 < total:
        raise BenchError(f"divider taps out of order: {below20:.2f}, {below10:.2f} of {total:.2f} ohm")
    parts = {"rf": total - below10, "rm": below10 - below20, "rg": below20}
    for tap, below in ((10, below10), (20, below20)):
        thevenin = below*(total - below)/total
        parts["ron" if tap == 10 else "ron_g20"] = found[tap][2] - thevenin
    if not min(parts.values()) > 0:
        raise BenchError(f"divider parts not all positive: {parts}")
    return parts


# whole macro, the reference the model is compared with

def macro_circuit(top, vdd):
    return [f".include {top}", f".include {WIRING.resolve()}"] + trim_pins(preamp.MID_CODE, vdd) + mode_pins(10, vdd) + [
        f"vsource source 0 dc {REST_INPUT} ac 1",
        "rsource source inp 1k noisy=0",
        f"rref ref_source ref {reference_ohm(10)} noisy=0",
        "xdut vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 gain20 preamp",
        "xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring",
        "cload out 0 5p",
    ]


def macro_control(vdd):
    control = []
    for code in (*END_CODES, preamp.MID_CODE):
        control += set_code(code, vdd)
        control += [f"dc vsource {LEVELS[0]} {LEVELS[-1]} 0.01"]
        for index, level in enumerate(LEVELS):
            control += [f"let point = v(out)[{index}]", f'echo "macro {code} {level} $&point"']
    control += [f"noise v(out) vsource {NOISE_SWEEP}", "setplot previous", "write macro_noise.raw"]

    # gain 20 at the mid code
    control += [f"alter vgain20 dc = {vdd}", f"alter vref dc = {REF[20]}", f"alter rref = {reference_ohm(20)}",
                f"dc vsource {LEVELS_G20[0]} {LEVELS_G20[-1]} 0.005"]
    for index, level in enumerate(LEVELS_G20):
        control += [f"let point = v(out)[{index}]", f'echo "macro_g20 {level} $&point"']
    control += [f"noise v(out) vsource {NOISE_SWEEP}", "setplot previous", "write macro_noise_g20.raw"]
    return control


# reading what the decks printed and wrote

def records(text, tag, fields):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 1:
            raise BenchError(f"garbled {tag} line {line!r}")
        try:
            rows.append([float(value) for value in parts[1:]])
        except ValueError:
            raise BenchError(f"garbled {tag} line {line!r}") from None
    if not rows:
        raise BenchError(f"no {tag} lines")
    return rows


def single(text, tag):
    rows = records(text, tag, 1)
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} {tag} lines, expected one")
    return rows[0][0]


def named(text, tag, names):
    """Values printed as 'tag name value', every name required."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == [tag]:
            if len(parts) != 3:
                raise BenchError(f"garbled {tag} line {line!r}")
            try:
                values[parts[1]] = float(parts[2])
            except ValueError:
                raise BenchError(f"garbled {tag} line {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{tag} figures missing for {', '.join(missing)}")
    return values


def rest_voltages(text):
    return named(text, "rest", REST_NODES)


def bias_currents(text):
    currents = named(text, "bias", BIAS_PINS)
    for pin, value in currents.items():
        if not value > 0:
            raise BenchError(f"bias block gives {value} A on {pin}")
    return currents


def dac_sinks(text):
    """Currents the DAC sinks from its diode and output sides, by code."""
    sinks = {int(code): {"load_diode": diode, "load_out": out} for code, diode, out in records(text, "dac_sink", 3)}
    if sorted(sinks) != sorted((*END_CODES, preamp.MID_CODE)):
        raise BenchError("DAC sink currents missing")
    return sinks


def open_loop_levels(text, levels=LEVELS):
    """[(Vout, A), ...] from the amplifier deck, checked to be open-loop, positive and real."""
    outputs = {row[0]: row[1] for row in records(text, "level", 2)}
    open_loop = {row[0]: row[1:] for row in records(text, "open_loop", 4)}
    if sorted(outputs) != levels or sorted(open_loop) != levels:
        raise BenchError("levels missing from the amplifier run")
    for level, (real, imag, leak) in open_loop.items():
        if not real > 0 or abs(imag) > 0.05*real:
            raise BenchError(f"open-loop gain at input {level} V is not a positive real number: {real} {imag}")
        if not leak < AC_GROUND_LEAK:
            raise BenchError(f"inn is not an AC ground at input {level} V: {leak:g} of the input")
    return outputs, [[outputs[level], open_loop[level][0]] for level in levels]


def at(vectors, name, frequency):
    frequencies = vectors["frequency"]
    index = min(range(len(frequencies)), key=lambda k: abs(frequencies[k] - frequency))
    if abs(frequencies[index]/frequency - 1) > 1e-6:
        raise BenchError(f"no point at {frequency:g} Hz")
    try:
        return vectors[name][index]
    except KeyError:
        raise BenchError(f"vector {name} missing") from None


def unit_parameters(vectors, instance, temperature_k):
    """Thermal factor and flicker of one unit from its own .noise, per unit of its gm."""
    prefix = f"onoise.m.{instance}."
    generators = [name for name in vectors if name.startswith(prefix) and name.count(".") > 3]
    flicker_name = next((name for name in generators if name.endswith(".1overf")), None)
    if flicker_name is None or len(generators) < 2:
        raise BenchError(f"no noise generators of {instance}")

    gm = at(vectors, "onoise_spectrum", FLICKER_AT[1])/at(vectors, "inoise_spectrum", FLICKER_AT[1])/SENSE_OHM
    thermal = sum((at(vectors, name, THERMAL_AT)/SENSE_OHM)**2 for name in generators if name != flicker_name)
    low, high = ((at(vectors, flicker_name, f)/SENSE_OHM)**2 for f in FLICKER_AT)
    slope = math.log(low/high)/math.log(FLICKER_AT[1]/FLICKER_AT[0])
    return {
        "gm": gm,
        "gamma": thermal/(4*preamp.BOLTZMANN*temperature_k*gm),
        "kf": low*FLICKER_AT[0]**slope/gm**2,
        "af": slope,
    }


def spectrum(vectors, name, scale=1.0):
    return [[f, value/scale] for f, value in zip(vectors["frequency"], vectors[name])]


def run_deck(work, name, text):
    (work/f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    (work/f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp with exit code {result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower():
            raise BenchError(f"{name}.sp: {line.strip()}")
    return result.stdout


def tester_offset(outputs):
    """Offset referred to the rest point, as the production trim reads it, in volts."""
    try:
        return offset_uv(*(outputs[v] for v in TESTER_INPUTS), TESTER_INPUTS[0], TESTER_INPUTS[-1])*1e-6
    except TrimError as error:
        raise BenchError(str(error)) from None


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    temperature_k = temp_c + 273.15
    top = Path("ip/preamp.spice").resolve()

    def simulate(name, title, circuit, control):
        return run_deck(work, name, deck(f"preamp model: {title}", header, netlist, vdd, circuit, control))

    try:
        # pin voltages on design currents: amplifier pins and the DAC's diode
        nominal_sink = NOMINAL_IDAC*DAC_SINKS/DAC_DIODES/2
        nominal = rest_voltages(simulate("amplifier_nominal", "amplifier pins on design currents",
                                         amplifier(NOMINAL_BIAS, nominal_sink, vdd), rest_control()))
        loads = {node: nominal[node] for node in ("load_diode", "load_out")}
        text = simulate("dac_nominal", "DAC pin on its design current",
                        dac_circuit(NOMINAL_IDAC, loads, vdd), dac_pin_control())
        pins = {"itail": nominal["itail"], "iout": nominal["iout"], **named(text, "dac_pin", ["idac"])}

        # bias block alone, its outputs held at those voltages. The outputs are L=16 sinks and L=4
        # sources, so 25 mV on a pin moves its current by under 0.1 %, and one pass is enough.
        bias = bias_currents(simulate("bias", "bias block", bias_circuit(pins), bias_control()))

        # trim DAC alone on the bias block's idac, outputs held at the amplifier's load voltages.
        # The amplifier's own deck needs the DAC's total, so the DAC takes the load voltages of the
        # design-current run. They differ by up to 25 mV, which moves the unit current by 0.1 %.
        text = simulate("dac", "trim DAC", dac_circuit(bias["idac"], loads, vdd), dac_control(vdd))
        sinks = dac_sinks(text)
        unit_current = (sinks[31]["load_out"] - sinks[0]["load_out"])/31
        mid = sinks[preamp.MID_CODE]
        imbalance = mid["load_out"] - mid["load_diode"]
        dac_total = mid["load_out"] + mid["load_diode"]
        if not unit_current > 0 or not dac_total > 0:
            raise BenchError(f"DAC unit current {unit_current} A, total {dac_total} A")
        dac_noise = spectrum(read_raw(work/"dac.raw"), "onoise_spectrum", SENSE_OHM)

        # amplifier alone on the bias block's currents, balanced DAC loads: rest, levels, A(Vout), offset
        text = simulate("levels", "amplifier levels", amplifier(bias, dac_total/2, vdd), levels_control())
        rest = rest_voltages(text)
        outputs, levels = open_loop_levels(text)
        amplifier_offset = tester_offset({v: outputs[v] for v in TESTER_INPUTS})
        text = simulate("levels_g20", "amplifier levels at gain 20", amplifier(bias, dac_total/2, vdd, tap=20),
                        levels_control(LEVELS_G20))
        _, levels_g20 = open_loop_levels(text, LEVELS_G20)

        # the same, load nodes held: gm1 and gm3
        holds = {"load_diode": rest["load_diode"], "load_out": rest["load_out"]}
        text = simulate("small_signal", "gm1 and gm3", amplifier(bias, dac_total/2, vdd, holds=holds),
                        small_signal_control())
        gm1, gm3 = single(text, "gm1"), single(text, "gm3")
        common_share = single(text, "gm1_common_share")

        # Miller capacitance in use at each gain, out driven and load_out held
        holds = {"load_out": rest["load_out"], "out": rest["out"]}
        miller = {tap: single(simulate(f"miller_g{tap}", f"Miller capacitance at gain {tap}",
                                       amplifier(bias, dac_total/2, vdd, tap=tap, holds=holds), miller_control()),
                              "miller") for tap in (10, 20)}

        # one pair unit and one mirror unit at the amplifier's own bias
        simulate("units", "unit noise", units_circuit(rest), units_control())
        pair_unit = unit_parameters(read_raw(work/"pair_unit.raw"), "xpair", temperature_k)
        mirror_unit = unit_parameters(read_raw(work/"mirror_unit.raw"), "xmirror", temperature_k)

        # divider block
        text = simulate("divider", "divider", divider_circuit(), divider_control(vdd))
        divider = divider_parts(records(text, "divider", 4))
        divider_noise = at(read_raw(work/"divider.raw"), "onoise_spectrum", THERMAL_AT)

        # whole macro on transistors
        text = simulate("macro", "whole macro", macro_circuit(top, vdd), macro_control(vdd))
        macro = {}
        for code, level, value in records(text, "macro", 3):
            macro.setdefault(int(code), {})[level] = value
        macro_g20 = {level: value for level, value in records(text, "macro_g20", 2)}
        macro_noise = read_raw(work/"macro_noise.raw")
        macro_noise_g20 = read_raw(work/"macro_noise_g20.raw")
    except (BenchError, RawError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    p = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": temp_c,
        "vdd": vdd,
        "bias": bias,
        "gm1": gm1,
        "gm3": gm3,
        "pair_unit": pair_unit,
        "mirror_unit": mirror_unit,
        "divider": {**divider, "rref": reference_ohm(10), "rref_g20": reference_ohm(20)},
        "miller": miller[10],
        "miller_g20": miller[20],
        "unit_current": unit_current,
        "dac": {"imbalance": imbalance, "total": dac_total, "noise": dac_noise},
        "amplifier_offset": amplifier_offset,
        "levels": levels,
        "levels_g20": levels_g20,
    }
    (work/"model_parameters.json").write_text(json.dumps(p, indent=1) + "\n")

    try:
        p = preamp.check(json.loads(json.dumps(p)))
        transistor_gain = (macro[preamp.MID_CODE][LEVELS[-1]] - macro[preamp.MID_CODE][LEVELS[0]])/(LEVELS[-1] - LEVELS[0])
        model_gain = preamp.gain(p)
        transistor_gain_g20 = (macro_g20[LEVELS_G20[-1]] - macro_g20[LEVELS_G20[0]])/(LEVELS_G20[-1] - LEVELS_G20[0])
        model_gain_g20 = preamp.gain(p, tap=20)
        transistor_offsets = {code: tester_offset(macro[code]) for code in macro}
        transistor_step = (transistor_offsets[31] - transistor_offsets[0])/31
        model_offset = preamp.offset_mid(p)
        figures = {}
        for frequency in COMPARE_AT:
            label = f"{frequency/1e3:.0f}k"
            model_en = preamp.noise_density(p, frequency)
            transistor_en = at(macro_noise, "inoise_spectrum", frequency)
            figures[label] = (model_en, transistor_en, preamp.error_pct(model_en, transistor_en))
            model_en = preamp.noise_density(p, frequency, tap=20)
            transistor_en = at(macro_noise_g20, "inoise_spectrum", frequency)
            figures[label + "_g20"] = (model_en, transistor_en, preamp.error_pct(model_en, transistor_en))
        terms = preamp.noise_terms(p, THERMAL_AT)
        terms_g20 = preamp.noise_terms(p, THERMAL_AT, tap=20)
    except (ModelError, BenchError, KeyError, ZeroDivisionError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # the macro's own figures go beside the parameters for the records' comparison columns
    p["whole_macro"] = {
        "gain": transistor_gain,
        "gain_g20": transistor_gain_g20,
        "noise_100k_g20": figures["100k_g20"][1],
        "step": transistor_step,
        "offset_mid": transistor_offsets[preamp.MID_CODE],
        "noise_1k": figures["1k"][1],
        "noise_100k": figures["100k"][1],
    }
    (work/"model_parameters.json").write_text(json.dumps(p, indent=1) + "\n")

    print(f"noise_error_pct = {figures['100k'][2]:.3f}")
    print(f"gain_agreement_pct = {preamp.error_pct(model_gain, transistor_gain):.4f}")
    print(f"noise_model_100k_nv = {figures['100k'][0]*1e9:.3f}")
    print(f"noise_transistor_100k_nv = {figures['100k'][1]*1e9:.3f}")
    print(f"noise_model_1k_nv = {figures['1k'][0]*1e9:.3f}")
    print(f"noise_transistor_1k_nv = {figures['1k'][1]*1e9:.3f}")
    print(f"noise_error_1k_pct = {figures['1k'][2]:.3f}")
    for name, value in terms.items():
        print(f"noise_{name}_100k_nv = {math.sqrt(value)*1e9:.3f}")
    print(f"gain_model = {model_gain:.5f}")
    print(f"gain_transistor = {transistor_gain:.5f}")
    print(f"gain_ideal = {preamp.ideal_gain(*preamp.tap_split(p['divider'], 10)[:3]):.5f}")

    # gain 20
    print(f"noise_error_pct_g20 = {figures['100k_g20'][2]:.3f}")
    print(f"gain_agreement_pct_g20 = {preamp.error_pct(model_gain_g20, transistor_gain_g20):.4f}")
    print(f"noise_model_100k_nv_g20 = {figures['100k_g20'][0]*1e9:.3f}")
    print(f"noise_transistor_100k_nv_g20 = {figures['100k_g20'][1]*1e9:.3f}")
    print(f"noise_error_1k_pct_g20 = {figures['1k_g20'][2]:.3f}")
    for name, value in terms_g20.items():
        print(f"noise_{name}_100k_nv_g20 = {math.sqrt(value)*1e9:.3f}")
    print(f"gain_model_g20 = {model_gain_g20:.5f}")
    print(f"gain_transistor_g20 = {transistor_gain_g20:.5f}")
    print(f"gain_ideal_g20 = {preamp.ideal_gain(*preamp.tap_split(p['divider'], 20)[:3]):.5f}")
    for tap, suffix in ((10, ""), (20, "_g20")):
        print(f"miller_pf{suffix} = {p['miller' + suffix]*1e12:.4f}")
        print(f"crossover_model_mhz{suffix} = {preamp.loop_crossover(p, tap)/1e6:.3f}")
    print(f"open_loop_rest_db = {20*math.log10(levels[5][1]):.2f}")
    print(f"open_loop_top_db = {20*math.log10(levels[-1][1]):.2f}")
    print(f"step_model_uv = {preamp.step(p)*1e6:.2f}")
    print(f"step_transistor_uv = {transistor_step*1e6:.2f}")
    print(f"offset_mid_uv = {model_offset*1e6:.2f}")
    print(f"offset_transistor_mid_uv = {transistor_offsets[preamp.MID_CODE]*1e6:.2f}")
    print(f"offset_mid_difference_uv = {(model_offset - transistor_offsets[preamp.MID_CODE])*1e6:.2f}")
    print(f"offset_amplifier_uv = {amplifier_offset*1e6:.2f}")
    print(f"dac_imbalance_na = {imbalance*1e9:.3f}")
    print(f"dac_total_na = {dac_total*1e9:.2f}")
    for pin in BIAS_PINS:
        print(f"bias_{pin}_ua = {bias[pin]*1e6:.4f}")
    print(f"load_shift_mv = {max(abs(rest[node] - loads[node]) for node in loads)*1e3:.3f}")
    print(f"gm1_ms = {gm1*1e3:.4f}")
    print(f"gm3_ms = {gm3*1e3:.4f}")
    print(f"gm1_common_share = {common_share:.4f}")
    print(f"pair_units = {gm1/pair_unit['gm']:.3f}")
    print(f"mirror_units = {gm3/mirror_unit['gm']:.3f}")
    print(f"gamma_pair = {pair_unit['gamma']:.4f}")
    print(f"gamma_mirror = {mirror_unit['gamma']:.4f}")
    print(f"af_pair = {pair_unit['af']:.4f}")
    print(f"af_mirror = {mirror_unit['af']:.4f}")
    print(f"unit_current_na = {unit_current*1e9:.3f}")
    for part in ("rf", "rm", "rg", "ron", "ron_g20"):
        print(f"{part}_ohm = {divider[part]:.4f}")
    print(f"divider_sim_100k_nv = {divider_noise*1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
