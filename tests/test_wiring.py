from pathlib import Path

import pytest

from benches import wiring
from benches.wiring import WiringError
from model import bench
from model.bench import BenchError

CASES = Path(__file__).parent/"cases"/"wiring"


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.12575p", 0.12575e-12), ("3", 3.0)])
def test_values_with_and_without_suffix(text, farads):
    assert wiring.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "ten"])
def test_garbled_value_fails(text):
    with pytest.raises(WiringError):
        wiring.value(text)


def test_capacitance_counts_on_both_nets():
    ports, caps = wiring.subcircuit(CASES/"extracted"/"one.spice")
    assert ports == ["vss", "in", "out"]
    assert caps["out"] == pytest.approx(4.5e-15)
    assert caps["in"] == pytest.approx(0.5e-15)


def test_wire_is_the_top_less_its_blocks():
    # mid: 7 + 0.5 + 1 fF in the top, 3 + 0.5 + 1 fF in one and 1 fF in two
    caps = wiring.wiring_caps(CASES/"extracted", CASES/"top.spice", nets=["mid"])
    assert caps["mid"] == pytest.approx(3e-15)


def test_net_missing_from_the_top_fails():
    with pytest.raises(WiringError):
        wiring.wiring_caps(CASES/"extracted", CASES/"top.spice", nets=["nowhere"])


def test_missing_or_garbled_extraction_fails(tmp_path):
    with pytest.raises(WiringError):
        wiring.subcircuit(tmp_path/"absent.spice")
    with pytest.raises(WiringError):
        wiring.subcircuit(CASES/"extracted"/"garbled.spice")


def test_strap_by_squares():
    # 40 squares of met3 add 1.88 ohm to the divider's own part
    straps = wiring.strap_ohm(1.0, 40.0)
    assert set(straps) == {"strap_ohm", "strap_ohm_g20"}
    for name, ohm in straps.items():
        assert ohm == pytest.approx(wiring.DIVIDER_EXCESS_OHM[name] + 1.88)


def test_negative_strap_is_not_credited(monkeypatch):
    monkeypatch.setattr(wiring, "DIVIDER_EXCESS_OHM", {"strap_ohm": 0.1, "strap_ohm_g20": -0.5})
    straps = wiring.strap_ohm(100.0, 1.0)
    assert straps["strap_ohm"] == pytest.approx(0.1 + 0.047/100)
    assert straps["strap_ohm_g20"] == 0.0


def test_benches_read_the_strap(tmp_path):
    path = tmp_path/"wiring.spice"
    path.write_text("* wiring\n.param strap_ohm = 0.0125\n")
    assert bench.strap_ohm(path) == pytest.approx(0.0125)


@pytest.mark.parametrize("text", ["* no parameter\n", ".param strap_ohm = fast\n"])
def test_strap_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path/"wiring.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        bench.strap_ohm(path)
    with pytest.raises(BenchError):
        bench.strap_ohm(tmp_path/"absent.spice")
