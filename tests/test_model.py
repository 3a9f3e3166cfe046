import json
import math
from pathlib import Path

import pytest

from model import preamp
from model import bench
from model import records as records_module
from model.bench import BenchError, records, rest_voltages, single, unit_parameters
from model.preamp import ModelError

CASES = Path(__file__).parent/"cases"/"model"
DAC_NETLIST = Path(__file__).parent.parent/"ip"/"preamp_trimdac.spice"
KT_300 = 4*preamp.BOLTZMANN*300.0
GAIN_ROW_MAX_PCT = 0.2


def flat_record(density):
    """A record whose every term is white, so the sum is known by hand."""
    unit = {"gm": 1e-4, "gamma": 1.0, "kf": 0.0, "af": 1.0}
    return {
        "temp_c": 300 - 273.15, "gm1": 1e-3, "gm3": 0.5e-3, "unit_current": 40e-9, "amplifier_offset": 0.0,
        "bias": {"itail": 10e-6, "iout": 10e-6, "idac": 1e-6},
        "pair_unit": dict(unit), "mirror_unit": dict(unit),
        "divider": {"rf": 1800.0, "rm": 100.0, "rg": 100.0, "rref": 1.0, "rref_g20": 1.0, "ron": 50.0, "ron_g20": 40.0},
        "dac": {"imbalance": 0.0, "total": 1.24e-6, "noise": [[1.0, density], [1e7, density]]},
        "levels": [[0.4, 1000.0], [1.4, 1000.0]],
        "levels_g20": [[0.4, 1000.0], [1.4, 1000.0]],
        "miller": 1e-12, "miller_g20": 0.5e-12,
    }


# gain

def test_gain_error_by_hand():
    # A = 1000 and beta = 0.1: G = 10/1.01
    assert preamp.feedback_factor(9000, 1000, 0) == pytest.approx(0.1)
    assert preamp.closed_loop_gain(9000, 1000, 0, 1000) == pytest.approx(9.90099, rel=1e-5)
    assert preamp.gain_error_pct(9000, 1000, 0, 1000) == pytest.approx(0.990099, rel=1e-5)


def test_reference_resistance_adds_to_rg():
    # 1 + 1800/201 against 1 + 1800/200
    assert preamp.ideal_gain(1800, 200, 1) == pytest.approx(9.955224, rel=1e-6)
    assert preamp.ideal_gain(1800, 200, 0) == pytest.approx(10.0)
    assert preamp.feedback_factor(1800, 200, 1) == pytest.approx(201/2001)


def test_end_point_gain_is_the_harmonic_mean():
    # G = 9.90099 at A = 1000 and 9.09091 at A = 100; two equal halves give 2/(1/G1 + 1/G2)
    expected = 2/(1/9.900990 + 1/9.090909)
    assert expected == pytest.approx(9.478673, rel=1e-6)
    levels = [(0.4, 1000.0), (0.9, 1000.0), (1.4, 100.0)]
    half_high = 1/(0.5/9.900990 + 0.5*(1/9.900990 + 1/9.090909)/2)
    assert preamp.end_point_gain(9000, 1000, 0, levels) == pytest.approx(half_high, rel=1e-6)
    assert preamp.end_point_gain(9000, 1000, 0, [(0.4, 1000.0), (1.4, 100.0)]) == pytest.approx(expected, rel=1e-6)
    assert preamp.end_point_gain(9000, 1000, 0, [(1.4, 100.0), (0.4, 1000.0)]) == pytest.approx(expected, rel=1e-6)


def test_constant_open_loop_gain_gives_the_closed_loop_gain():
    levels = [(0.4 + 0.1*k, 2000.0) for k in range(11)]
    assert preamp.end_point_gain(1800, 200, 1, levels) == pytest.approx(
        preamp.closed_loop_gain(1800, 200, 1, 2000.0), rel=1e-12)


def test_one_level_is_refused():
    with pytest.raises(ModelError):
        preamp.end_point_gain(1800, 200, 1, [(0.9, 2000.0)])


def test_each_tap_splits_the_string():
    divider = flat_record(0.0)["divider"]
    assert preamp.tap_split(divider, 10) == (1800.0, 200.0, 1.0, 50.0)
    assert preamp.tap_split(divider, 20) == (1900.0, 100.0, 1.0, 40.0)
    # 1 + 1800/201 and 1 + 1900/101
    assert preamp.ideal_gain(*preamp.tap_split(divider, 20)[:3]) == pytest.approx(19.811881, rel=1e-6)
    with pytest.raises(ModelError):
        preamp.tap_split(divider, 15)


def test_gain_20_uses_its_own_levels():
    p = flat_record(2e-12)
    p["levels_g20"] = [[0.4, 500.0], [1.4, 500.0]]
    assert preamp.gain(p, tap=20) == pytest.approx(preamp.closed_loop_gain(1900, 100, 1, 500.0), rel=1e-12)
    assert preamp.gain(p) == pytest.approx(preamp.closed_loop_gain(1800, 200, 1, 1000.0), rel=1e-12)


def test_crossover_holds_when_cc_halves_with_beta():
    p = flat_record(2e-12)
    # beta 201/2001 at 1 mS and 1 pF: 15.99 MHz; beta 101/2001 at 0.5 pF is about the same
    assert preamp.loop_crossover(p) == pytest.approx(201/2001*1e-3/(2*math.pi*1e-12), rel=1e-9)
    assert preamp.loop_crossover(p, tap=20)/preamp.loop_crossover(p) == pytest.approx(101/201*2, rel=1e-9)


def test_halved_open_loop_gain_moves_the_gain_row():
    p = preamp.load(CASES/"tt.json")
    ideal = preamp.ideal_gain(*preamp.tap_split(p["divider"], 10)[:3])
    gain = preamp.gain(p)
    halved = preamp.gain(dict(p, levels=[[vout, a/2] for vout, a in p["levels"]]))
    transistor = p["whole_macro"]["gain"]

    # gain error goes as 1/(A beta), so it doubles
    error, halved_error = (100*(1 - value/ideal) for value in (gain, halved))
    assert halved_error/error == pytest.approx(2.0, rel=0.02)

    # against the same transistor gain the model moves by that much, and the row fails
    assert 100*(gain - halved)/transistor == pytest.approx(halved_error - error, rel=0.01)
    assert preamp.error_pct(gain, transistor) < GAIN_ROW_MAX_PCT
    assert preamp.error_pct(halved, transistor) > GAIN_ROW_MAX_PCT


# offset against code

def test_step_by_hand():
    # 2 x 41.6 nA / 0.4357 mS = 191.0 uV
    assert preamp.trim_step(41.6e-9, 0.4357e-3) == pytest.approx(190.96e-6, rel=1e-4)


def test_rest_offset_by_hand():
    # 42 nA over 0.42 mS is 100 uV, added to the amplifier's own offset with the imbalance's sign
    assert preamp.rest_offset(-100e-6, 42e-9, 0.42e-3) == pytest.approx(0.0, abs=1e-12)
    assert preamp.rest_offset(-100e-6, -42e-9, 0.42e-3) == pytest.approx(-200e-6)
    assert preamp.rest_offset(50e-6, 0.0, 0.42e-3) == pytest.approx(50e-6)


def test_offset_mid_of_a_record():
    p = flat_record(2e-12)
    p["amplifier_offset"], p["dac"]["imbalance"] = 30e-6, -20e-9
    # -20 nA over 1 mS is -20 uV
    assert preamp.offset_mid(p) == pytest.approx(10e-6)


def test_offset_line():
    assert preamp.offset(16, -100e-6, 200e-6) == pytest.approx(-100e-6)
    assert preamp.offset(0, -100e-6, 200e-6) == pytest.approx(-3.3e-3)
    assert preamp.offset(31, -100e-6, 200e-6) == pytest.approx(2.9e-3)
    assert preamp.offset(17, 0.0, 200e-6) > preamp.offset(15, 0.0, 200e-6)


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_code_outside_the_dac_is_refused(code):
    with pytest.raises(ModelError):
        preamp.offset(code, 0.0, 200e-6)


# noise

def test_device_noise_by_hand():
    unit = {"gm": 1e-4, "gamma": 1.0, "kf": 1e-12, "af": 1.0}
    # thermal 4kT/gm at 1 mS; flicker kf (gm_unit/gm)/f with ten units
    thermal = KT_300/1e-3
    assert thermal == pytest.approx(1.6568e-20, rel=1e-4)
    assert preamp.device_noise(1e-3, unit, 300.0, 1e3) == pytest.approx(thermal + 1e-16, rel=1e-9)
    assert preamp.device_noise(1e-3, unit, 300.0, 1e4) == pytest.approx(thermal + 1e-17, rel=1e-9)


def test_terms_by_hand():
    p = flat_record(2e-12)
    terms = preamp.noise_terms(p, 1e5)
    assert terms["pair"] == pytest.approx(2*KT_300/1e-3)
    # gm3/gm1 = 0.5 refers the mirror by a quarter
    assert terms["mirror"] == pytest.approx(2*0.25*KT_300/0.5e-3)
    # Rf || Rg = 180 ohm, and the switch's 50 ohm in series with it
    assert terms["divider"] == pytest.approx(KT_300*180)
    assert math.sqrt(terms["divider"]) == pytest.approx(1.7262e-9, rel=1e-4)
    assert terms["switch"] == pytest.approx(KT_300*50)
    # gain 20: 1900 || 100 = 95 ohm and the other switch's 40
    terms_g20 = preamp.noise_terms(p, 1e5, tap=20)
    assert terms_g20["divider"] == pytest.approx(KT_300*95)
    assert terms_g20["switch"] == pytest.approx(KT_300*40)
    assert terms_g20["pair"] == terms["pair"]
    # 2 pA/rtHz over 1 mS is 2 nV/rtHz
    assert terms["dac"] == pytest.approx(4e-18)
    assert preamp.noise_density(p, 1e5) == pytest.approx(math.sqrt(sum(terms.values())))


def test_integrated_noise_of_a_white_density():
    p = flat_record(2e-12)
    density = preamp.noise_density(p, 1e3)
    assert preamp.integrated_noise(p, 10, 1e6) == pytest.approx(density*math.sqrt(1e6 - 10), rel=1e-6)


def test_interpolation_on_log_axes():
    table = [[10.0, 1.0], [1e3, 100.0]]
    assert preamp.interpolate_log(table, 100.0) == pytest.approx(10.0)
    assert preamp.interpolate_log(table, 10.0) == pytest.approx(1.0)
    for frequency in (5.0, 2e3):
        with pytest.raises(ModelError):
            preamp.interpolate_log(table, frequency)


def test_typical_record():
    p = preamp.load(CASES/"tt.json")
    # the model bench printed 14.008 nV, 40.698 nV, 9.91776, 19.66843, 194.89 uV and -176.95 uV for this record
    assert preamp.noise_density(p, 100e3) == pytest.approx(14.008e-9, rel=1e-3)
    assert preamp.noise_density(p, 1e3) == pytest.approx(40.698e-9, rel=1e-3)
    assert preamp.gain(p) == pytest.approx(9.91776, rel=1e-5)
    assert preamp.gain(p, tap=20) == pytest.approx(19.66843, rel=1e-5)
    assert preamp.step(p) == pytest.approx(194.89e-6, rel=1e-4)
    assert preamp.offset_mid(p) == pytest.approx(-176.95e-6, rel=1e-3)


def test_mirror_term_dropped_reads_low():
    p = preamp.load(CASES/"tt.json")
    full = preamp.noise_density(p, 100e3)
    without_mirror = preamp.noise_density(p, 100e3, leave_out=("mirror",))
    shortfall = 1 - without_mirror/full
    # about 8.4 nV against 14.0 nV: the mirror's term must not be left out
    assert 0.3 < shortfall < 0.5


def test_error_is_a_magnitude():
    assert preamp.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert preamp.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert preamp.error_pct(10.0, 11.0) == pytest.approx(9.0909, rel=1e-4)
    assert preamp.error_pct(14.0, 10.0) > preamp.error_pct(9.0, 10.0)
    for reference in (0.0, -10.0, float("nan")):
        with pytest.raises(ModelError):
            preamp.error_pct(9.0, reference)


# parameter record

@pytest.mark.parametrize("name", ["missing_gm3.json", "text_kf.json", "falling_levels.json", "truncated.json",
                                  "absent.json"])
def test_bad_record_fails(name):
    with pytest.raises(ModelError):
        preamp.load(CASES/name)


@pytest.mark.parametrize("key, value", [("levels", None), ("gm1", 0.0), ("gm1", -4e-4), ("unit_current", True),
                                        ("temp_c", float("inf")), ("levels", [[0.9, 2000.0]])])
def test_unphysical_value_fails(tmp_path, key, value):
    record = json.loads((CASES/"tt.json").read_text())
    record[key] = value
    path = tmp_path/"record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError):
        preamp.load(path)


@pytest.mark.parametrize("block, key", [(None, "amplifier_offset"), (None, "gm1"), ("dac", "imbalance"),
                                        ("dac", "total"), ("bias", "idac"), ("divider", "rg"), ("divider", "rm"),
                                        ("divider", "ron_g20"), (None, "bias"), (None, "levels_g20"),
                                        (None, "miller_g20")])
def test_record_missing_a_block_figure_fails(tmp_path, block, key):
    record = json.loads((CASES/"tt.json").read_text())
    del (record[block] if block else record)[key]
    path = tmp_path/"record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError):
        preamp.load(path)


def test_record_that_is_not_an_object_fails(tmp_path):
    path = tmp_path/"list.json"
    path.write_text("[1, 2]")
    with pytest.raises(ModelError):
        preamp.load(path)


# reading the bench's decks

def unit_vectors(gm, gamma, kf, af, temperature_k):
    frequencies = [10.0, 1e3, 100e3]
    thermal = math.sqrt(gamma*4*preamp.BOLTZMANN*temperature_k*gm)
    flicker = [math.sqrt(kf*gm**2/f**af) for f in frequencies]
    total = [math.sqrt(thermal**2 + value**2) for value in flicker]
    return {
        "frequency": frequencies,
        "onoise_spectrum": total,
        "inoise_spectrum": [value/gm for value in total],
        "onoise.m.xunit.msky130_fd_pr__pfet_01v8_lvt.id": [thermal]*3,
        "onoise.m.xunit.msky130_fd_pr__pfet_01v8_lvt.1overf": flicker,
    }


def test_unit_parameters_by_hand():
    vectors = unit_vectors(5e-5, 0.8, 3e-13, 0.9, 300.0)
    unit = unit_parameters(vectors, "xunit", 300.0)
    assert unit["gm"] == pytest.approx(5e-5)
    assert unit["gamma"] == pytest.approx(0.8)
    assert unit["af"] == pytest.approx(0.9)
    assert unit["kf"] == pytest.approx(3e-13)


def test_unit_without_generators_fails():
    vectors = unit_vectors(5e-5, 0.8, 3e-13, 0.9, 300.0)
    del vectors["onoise.m.xunit.msky130_fd_pr__pfet_01v8_lvt.1overf"]
    with pytest.raises(BenchError):
        unit_parameters(vectors, "xunit", 300.0)


def test_printed_records():
    text = "level 0.40 0.41 1500\nnoise\nlevel 0.45 0.9 2600\n"
    assert records(text, "level", 3) == [[0.40, 0.41, 1500.0], [0.45, 0.9, 2600.0]]
    assert single("gm1 4.3e-4\n", "gm1") == pytest.approx(4.3e-4)
    for bad in ("level 0.40 0.41\n", "level 0.40 x 1500\n", "nothing\n"):
        with pytest.raises(BenchError):
            records(bad, "level", 3)
    with pytest.raises(BenchError):
        single("gm1 1\ngm1 2\n", "gm1")


def test_rest_voltages_complete_or_fail():
    text = "".join(f"rest {node} {0.1*k:.2f}\n" for k, node in enumerate(bench.REST_NODES))
    assert rest_voltages(text)["inn"] == pytest.approx(0.1)
    with pytest.raises(BenchError):
        rest_voltages(text.replace("rest xota.s3 0.90\n", ""))
    with pytest.raises(BenchError):
        rest_voltages(text + "rest out\n")


def test_tester_offset_either_sign():
    # gain 10 about the rest point; 1 mV high at the output is 100 uV at the input
    assert bench.tester_offset({0.44: 0.801, 0.45: 0.901, 0.46: 1.001}) == pytest.approx(100e-6)
    assert bench.tester_offset({0.44: 0.799, 0.45: 0.899, 0.46: 0.999}) == pytest.approx(-100e-6)
    with pytest.raises(BenchError):
        bench.tester_offset({0.44: 1.0, 0.45: 0.9, 0.46: 0.8})


# each block's figures, complete or refused

def test_bias_currents_complete_or_fail():
    text = "bias itail 9.8e-06\nbias iout 9.8e-06\nbias idac 1.01e-06\n"
    assert bench.bias_currents(text)["idac"] == pytest.approx(1.01e-6)
    for bad in (text.replace("bias idac 1.01e-06\n", ""), text.replace("9.8e-06\nbias idac", "-1e-09\nbias idac")):
        with pytest.raises(BenchError):
            bench.bias_currents(bad)


def test_dac_sinks_need_every_code():
    text = "dac_sink 0 1.3e-06 1e-12\ndac_sink 31 1e-12 1.3e-06\ndac_sink 16 6.3e-07 6.7e-07\n"
    sinks = bench.dac_sinks(text)
    assert sinks[16]["load_out"] - sinks[16]["load_diode"] == pytest.approx(40e-9)
    with pytest.raises(BenchError):
        bench.dac_sinks(text.replace("dac_sink 16 6.3e-07 6.7e-07\n", ""))


def amplifier_text(leak=1e-9, skip=None):
    lines = []
    for level in bench.LEVELS:
        if level != skip:
            lines += [f"level {level} {0.4 + 10*(level - 0.40):.4f}", f"open_loop {level} 2500 -0.1 {leak}"]
    return "\n".join(lines) + "\n"


def test_open_loop_levels_complete_and_open():
    outputs, levels = bench.open_loop_levels(amplifier_text())
    assert outputs[0.45] == pytest.approx(0.9)
    assert levels[-1] == [pytest.approx(1.4), 2500.0]
    for bad in (amplifier_text(skip=0.47), amplifier_text(leak=1e-3)):
        with pytest.raises(BenchError):
            bench.open_loop_levels(bad)


def test_dac_unit_counts_match_the_netlist():
    devices = [line.split()[0] for line in DAC_NETLIST.read_text().splitlines() if line.startswith("X")]
    assert sum(name.startswith("Xdiode") for name in devices) == bench.DAC_DIODES
    assert sum(name.startswith("Xunit") for name in devices) == bench.DAC_SINKS


# long records

class FixedDraws:
    def __init__(self, values):
        self.values = list(values)

    def gauss(self, mean, sigma):
        return self.values.pop(0)


def test_open_loop_interpolated_in_db():
    levels = [[0.4, 100.0], [1.4, 10000.0]]
    assert records_module.open_loop_at(levels, 0.9) == pytest.approx(1000.0)
    assert records_module.open_loop_at(list(reversed(levels)), 0.9) == pytest.approx(1000.0)
    with pytest.raises(ModelError):
        records_module.open_loop_at(levels, 1.5)


def test_swing_of_a_constant_open_loop_gain_is_straight():
    p = flat_record(2e-12)
    outputs, gains, end_point, departures = records_module.swing_gain(p)
    assert outputs[0] == pytest.approx(0.4) and outputs[-1] == pytest.approx(1.4)
    assert end_point == pytest.approx(preamp.closed_loop_gain(1800, 200, 1, 1000.0))
    assert max(abs(value) for value in departures) < 1e-12


def test_falling_gain_bows_the_input_line():
    p = flat_record(2e-12)
    p["levels"] = [[0.4, 1000.0], [0.9, 1000.0], [1.4, 100.0]]
    outputs, gains, end_point, departures = records_module.swing_gain(p)
    assert min(gains) < end_point < max(gains)
    # the top half needs more input than the line allows, so the middle sits below it
    assert departures[len(departures)//2] < 0


def test_trim_of_known_draws():
    p = flat_record(2e-12)
    p["unit_current"] = 100e-9
    # step 2 x 100 nA / 1 mS = 200 uV: 1000 uV takes code 11 exactly, 1050 uV leaves 50 uV, -1070 uV leaves -70 uV
    step_uv, residuals, refused = records_module.trim_yield(p, FixedDraws([1000.0, 1050.0, -1070.0]), seeds=3)
    assert step_uv == pytest.approx(200.0)
    assert residuals == pytest.approx([0.0, 50.0, -70.0], abs=1e-9)
    assert refused == 0


def test_records_need_parameter_files(tmp_path):
    with pytest.raises(ModelError):
        records_module.read_records(tmp_path)
    (tmp_path/"tt.json").write_text("{")
    with pytest.raises(ModelError):
        records_module.read_records(tmp_path)


def test_records_in_the_order_given(tmp_path):
    text = (CASES/"tt.json").read_text()
    for name in ("tt", "ss_cold"):
        (tmp_path/f"{name}.json").write_text(text)
    assert [name for name, _ in records_module.read_records(tmp_path, ["tt", "ss_cold"])] == ["tt", "ss_cold"]
    assert [name for name, _ in records_module.read_records(tmp_path)] == ["ss_cold", "tt"]
    with pytest.raises(ModelError):
        records_module.read_records(tmp_path, ["tt", "ff_hot"])


def test_records_name_their_sources(tmp_path):
    (tmp_path/"in").mkdir()
    (tmp_path/"in"/"tt.json").write_text((CASES/"tt.json").read_text())
    assert records_module.main(["records", str(tmp_path/"in"), str(tmp_path/"out"), "tt"]) == 0
    gain = (tmp_path/"out"/"model-gain.md").read_text()
    assert "each block alone" in gain and "| End-point gain | Whole macro |" in gain
    assert "| tt | 9.9178 | 9.9175 |" in gain


def test_records_without_the_macro_figures_fail(tmp_path):
    record = json.loads((CASES/"tt.json").read_text())
    del record["whole_macro"]["step"]
    (tmp_path/"tt.json").write_text(json.dumps(record))
    assert records_module.main(["records", str(tmp_path), str(tmp_path/"out"), "tt"]) == 1


def test_divider_parts_from_a_known_string():
    # 1800, 100 and 100 ohm with 50 and 40 ohm switches: each tap's source is its Thevenin
    # resistance (180 and 95 ohm) plus its switch
    rows = [[20, 2000.0, 0.05, 135.0], [10, 2000.0, 0.1, 230.0]]
    parts = bench.divider_parts(rows)
    assert parts == pytest.approx({"rf": 1800.0, "rm": 100.0, "rg": 100.0, "ron": 50.0, "ron_g20": 40.0})


@pytest.mark.parametrize("rows", [[[10, 2000.0, 0.1, 230.0]],
                                  [[10, 2000.0, 0.05, 230.0], [20, 2000.0, 0.1, 135.0]],
                                  [[10, 2000.0, 0.1, 100.0], [20, 2000.0, 0.05, 135.0]]])
def test_divider_parts_refuse_a_missing_tap_swapped_taps_or_no_switch(rows):
    with pytest.raises(BenchError):
        bench.divider_parts(rows)
