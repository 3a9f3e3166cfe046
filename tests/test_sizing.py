import re
from pathlib import Path

import pytest

from sizing import TableError, load
from sizing.size import OTA, Tables, by_gm_id, by_width, main, preamp_ota
from sizing.tables import DEFAULT_DIR

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
ROOT = Path(__file__).resolve().parents[1]


# Hand-made table: gm/ID falls 2 per 0.1 V while ID/W rises 0.1 uA/um per 0.1 V,
# so gm/ID 15 sits halfway between rows 3 and 4, at 0.35 uA/um and 0.65 V.

def test_linear_table_at_gm_id():
    row = load("linear", 1, CASES).at(15)
    assert row["id_w"] == pytest.approx(0.35e-6, rel=1e-6)
    assert row["vgs"] == pytest.approx(0.65, rel=1e-6)
    assert row["ft"] == pytest.approx(3.5e8, rel=1e-6)


def test_linear_table_width():
    tables = Tables(CASES)
    device = by_gm_id(tables, "MX", "nfet_01v8", "linear", 1, 7e-6, 15, "test")
    assert device.width == pytest.approx(20.0, rel=1e-3)
    assert device.gm == pytest.approx(105e-6, rel=1e-3)


def test_linear_table_width_inverse():
    tables = Tables(CASES)
    device = by_width(tables, "MX", "nfet_01v8", "linear", 1, 7e-6, 20.0, "test")
    assert device.row["gm_id"] == pytest.approx(15, rel=1e-3)


def test_linear_table_at_vgs():
    row = load("linear", 1, CASES).at_vgs(0.85)
    assert row["gm_id"] == pytest.approx(11, rel=1e-6)


def test_outside_range_raises():
    table = load("linear", 1, CASES)
    with pytest.raises(TableError):
        table.at(25)
    with pytest.raises(TableError):
        table.at_density(1e-5)


# Broken inputs must raise, never give a number

def test_missing_table_raises():
    with pytest.raises(TableError, match="missing"):
        load("absent", 1, CASES)


def test_non_numeric_field_raises():
    with pytest.raises(TableError):
        load("garbled_text", 1, CASES)


def test_wrong_column_count_raises():
    with pytest.raises(TableError, match="fields"):
        load("garbled_columns", 1, CASES)


def test_missing_header_column_raises(tmp_path):
    text = (CASES / "linear_L1.txt").read_text().replace("gds_id", "gds")
    (tmp_path / "renamed_L1.txt").write_text(text)
    with pytest.raises(TableError, match="header"):
        load("renamed", 1, tmp_path)


def test_empty_table_raises(tmp_path):
    (tmp_path / "empty_L1.txt").write_text("")
    with pytest.raises(TableError):
        load("empty", 1, tmp_path)


def test_script_fails_without_tables(tmp_path, capsys):
    assert main(["--tables", str(tmp_path)]) != 0
    assert "missing" in capsys.readouterr().err


def test_script_rejects_unknown_block():
    with pytest.raises(SystemExit):
        main(["--tables", str(CASES), "no_such_block"])


# The netlist carries the script's sizes (needs the swept tables)

def netlist_groups():
    """Total width and the lengths of each device group; the shorted dummies XD* are left out."""
    groups = {}
    for line in (ROOT / "ip" / "preamp_ota.spice").read_text().splitlines():
        match = re.match(r"X(M\d+C?|Cc)(?:_?\d+)?\s.*\sW=([\d.]+)\s+L=([\d.]+)", line)
        if not match:
            continue
        name, width, length = match.group(1), float(match.group(2)), float(match.group(3))
        total, lengths = groups.get(name, (0.0, set()))
        groups[name] = (total + width, lengths | {length})
    return groups


@pytest.mark.skipif(not (DEFAULT_DIR / "pfet_01v8_lvt_nwell_L4.txt").is_file(),
                    reason="gm/ID tables not built")
def test_netlist_matches_sizing():
    entries = {entry.name: entry for entry in preamp_ota(Tables(), OTA)}
    groups = netlist_groups()
    pairs = [("M1/M2", "M1"), ("M1/M2", "M2"), ("M3/M4", "M3"), ("M3/M4", "M4"),
             ("M3C/M4C", "M3C"), ("M3C/M4C", "M4C"), ("M10", "M10"), ("M11", "M11"),
             ("M6", "M6"), ("M8", "M8"), ("M5", "M5"), ("M12", "M12"), ("M9", "M9"),
             ("M7", "M7")]
    assert set(groups) == {instance for _, instance in pairs} | {"Cc"}

    for entry, instance in pairs:
        width, lengths = groups[instance]
        assert width == pytest.approx(entries[entry].width, rel=0.02), instance
        assert lengths == {entries[entry].length}, instance

    # two halves of equal width and length
    width, lengths = groups["Cc"]
    assert lengths == {entries["Cc half L"].value}
    assert width == pytest.approx(2*entries["Cc W"].value, rel=0.02)
