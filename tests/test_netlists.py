import importlib.util
import re
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parents[1]/"ip"
LEAVES = ["preamp_bias", "preamp_ota", "preamp_trimdac", "preamp_divider"]


def test_trimdac_is_what_its_generator_types():
    spec = importlib.util.spec_from_file_location("gen_trimdac", IP/"gen_trimdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.netlist() == (IP/"preamp_trimdac.spice").read_text()


def devices(name):
    """Element lines of one subcircuit file."""
    lines = (IP/f"{name}.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.strip() and not line.startswith("*"):
            body.append(line)
    return body


# Every level is drawn, and lvs refuses ideal elements, so the wiring comes from extraction
@pytest.mark.parametrize("name", LEAVES)
def test_leaves_hold_kit_devices_only(name):
    for line in devices(name):
        assert line[0] in "Xx", line
        assert re.search(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|nfet_01v8_lvt|pfet_01v8_lvt|res_high_po|cap_mim_m3_1)\b", line), line


def test_top_holds_leaf_instances_only():
    for line in devices("preamp"):
        assert line[0] in "Xx" and line.split()[-1] in LEAVES, line


@pytest.mark.parametrize("name", LEAVES)
def test_every_mos_has_junctions_and_no_multiplier(name):
    for line in devices(name):
        lowered = line.lower()
        assert not re.search(r"\b(m|mult)\s*=", lowered), line
        if "fet_01v8" in lowered:
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}\s*=\s*[0-9.]+", lowered), (key, line)


def test_no_multiplier_on_own_subcircuits():
    top = (IP/"preamp.spice").read_text().lower()
    assert not re.search(r"\b(m|mult)\s*=", top)


def sizes(line):
    return {key: float(value) for key, value in re.findall(r"\b(W|L)=([0-9.]+)", line)}


def first(name, prefix):
    return next(line for line in devices(name) if line.startswith(prefix))


# copies of netlist sizes held by benches and the model
def test_m6_replica_matches_m6():
    m6 = [line for line in devices("preamp_ota") if line.startswith("XM6_")]
    deck = (IP.parent/"benches"/"transient.sp").read_text().splitlines()
    replica = [line for line in deck if re.match(r"xr\d+ replica_in", line)]
    assert len(replica) == len(m6)
    assert all(sizes(line) == sizes(m6[0]) for line in replica + m6)
    assert all("nfet_01v8_lvt" in line for line in replica + m6)


def test_model_units_match_the_pair_and_mirror():
    from model import bench
    for unit, prefix in ((bench.PAIR_UNIT, "XM1_1 "), (bench.MIRROR_UNIT, "XM3_1 ")):
        device = first("preamp_ota", prefix)
        assert unit.split()[0] == device.split()[5]
        assert sizes(unit) == sizes(device)
