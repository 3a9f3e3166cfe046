from pathlib import Path

import pytest

from trim.bench import CORE_MV_MIN, drift_uv_per_c, ngspice_errors, read_records
from trim.procedure import TrimError, fit_code, main, offset_uv, parse_records

CASES = Path(__file__).parent/"cases"/"trim"


def records(name):
    with open(CASES/name) as handle:
        return parse_records(handle)


# offset referred to the rest point

def test_rest_point_reads_zero_whatever_the_gain():
    assert abs(offset_uv(0.9 - 0.01*9.95, 0.900, 0.9 + 0.01*9.95)) < 10


def test_offset_known_value_and_sign():
    gain = 9.95
    assert offset_uv(0.8, 0.9 + 2e-3*gain, 0.8 + 0.02*gain) == pytest.approx(2000, abs=1)
    assert offset_uv(0.8, 0.9 - 2e-3*gain, 0.8 + 0.02*gain) == pytest.approx(-2000, abs=1)


def test_inverted_gain_refused():
    with pytest.raises(TrimError):
        offset_uv(1.0, 0.9, 0.8)


# the procedure

def test_known_offset_gives_code_ten():
    fit = fit_code(records("raw_plus_1mv.txt"))
    assert fit.code == 10
    assert fit.slope_uv == pytest.approx(6000/31, rel=1e-3)
    assert abs(fit.intercept_uv + fit.slope_uv*fit.code) <= 100


@pytest.mark.parametrize("name", ["negated.txt", "reversed_codes.txt", "carry_broken.txt"])
def test_bad_polarity_or_carry_refused(name):
    with pytest.raises(TrimError):
        fit_code(records(name))


@pytest.mark.parametrize("name", ["garbled.txt", "repeated.txt", "short_line.txt"])
def test_garbled_records_refused(name):
    with pytest.raises(TrimError):
        records(name)


def test_missing_code_refused():
    with pytest.raises(TrimError):
        fit_code(records("missing.txt"))


def test_command_exit_codes(capsys):
    assert main(["trim", str(CASES/"raw_plus_1mv.txt")]) == 0
    assert "code = 10" in capsys.readouterr().out
    for name in ["negated.txt", "reversed_codes.txt", "garbled.txt", "missing.txt"]:
        assert main(["trim", str(CASES/name)]) == 1
    assert main(["trim", str(CASES/"no_such_file.txt")]) == 1


# drift is a magnitude

def test_drift_known_value_either_sign():
    assert drift_uv_per_c(-67*5.0, 0.0, 58*5.0) == pytest.approx(5.0)
    assert drift_uv_per_c(67*5.0, 0.0, -58*5.0) == pytest.approx(5.0)
    assert drift_uv_per_c(67*10.0, 0.0, -58*10.0) == pytest.approx(10.0)


def test_drift_takes_worse_half_in_both_orders():
    assert drift_uv_per_c(-67*1.0, 0.0, 58*4.0) == pytest.approx(4.0)
    assert drift_uv_per_c(-67*4.0, 0.0, 58*1.0) == pytest.approx(4.0)


# simulator records

def record_text(core_mv=70.0, drop=None):
    lines = []
    for temperature in (27, -40, 85):
        for code in range(32):
            if (temperature, code) == drop:
                continue
            rest = 0.9 + 9.95*(code - 10)*190e-6
            lines.append(f"record {temperature} {code} {rest - 0.0995} {rest} {rest + 0.0995} {core_mv}")
    return "\n".join(lines)


def test_records_read_back():
    offsets = read_records(record_text())
    assert len(offsets) == 96
    assert offsets[27, 10] == pytest.approx(0, abs=1)
    assert offsets[85, 20] == pytest.approx(1900, rel=1e-3)


def test_dead_reference_refused():
    with pytest.raises(TrimError):
        read_records(record_text(core_mv=CORE_MV_MIN/2))


def test_missing_record_refused():
    with pytest.raises(TrimError):
        read_records(record_text(drop=(85, 31)))


def test_garbled_record_refused():
    with pytest.raises(TrimError):
        read_records(record_text() + "\nrecord 27 3 0.9 nan-ish 0.91 70")
    with pytest.raises(TrimError):
        read_records(record_text() + "\nrecord 27 3 0.9 0.9 0.91 70")


def test_ngspice_errors_are_found():
    text = "Circuit: trim\nError: no such vector strap_ohm_g20\nrecord 27 0 0.8 0.9 1.0 70\n  fatal error in line 3\n"
    assert ngspice_errors(text) == ["Error: no such vector strap_ohm_g20", "fatal error in line 3"]
    assert ngspice_errors("record 27 0 0.8 0.9 1.0 70\nNo. of Data Rows : 3\n") == []


def gain20_text(ends=("low", "high")):
    # gain 19.7 across 0.44 to 0.46 V: the outputs step by 0.197 V, and each end rests 0.95 mV apart
    lines = []
    for end, shift in zip(ends, (0.95e-3, -0.95e-3)):
        for code in range(32):
            rest = 0.9 + 19.7*((code - 16)*195e-6 + shift)
            lines.append(f"record20 {end} {code} {rest - 0.197} {rest} {rest + 0.197} 70")
    return "\n".join(lines)


def test_gain20_records_by_reference_end():
    text = record_text() + "\n" + gain20_text()
    offsets = read_records(text, "record20", ("low", "high"))
    assert len(offsets) == 64
    assert offsets["low", 16] == pytest.approx(950, rel=1e-3)
    assert offsets["high", 16] == pytest.approx(-950, rel=1e-3)
    # the gain-10 records are read apart from them
    assert len(read_records(text)) == 96


def test_gain20_record_of_an_unknown_end_refused():
    with pytest.raises(TrimError):
        read_records(gain20_text(ends=("low", "middle")), "record20", ("low", "high"))
