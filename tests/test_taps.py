import subprocess
import sys
from pathlib import Path

import pytest

from layout.taps import TapError, faults

ROOT = Path(__file__).resolve().parents[1]
BUILT = sorted((ROOT/"build"/"gds").glob("*.gds"))
CELLS = ["preamp_ota", "preamp_divider", "preamp_bias", "preamp_trimdac", "preamp"]


def test_every_drawn_cell_is_built():
    names = {path.stem for path in BUILT}
    assert set(CELLS) <= names, sorted(names)


@pytest.mark.parametrize("path", BUILT, ids=[path.stem for path in BUILT])
def test_built_cell_has_every_tap_on_its_supply(path):
    assert faults(str(path)) == []


@pytest.fixture(scope="module")
def taps(tmp_path_factory):
    path = tmp_path_factory.mktemp("taps")/"taps.gds"
    subprocess.run([sys.executable, str(ROOT/"tests"/"cases"/"taps"/"taps.py"), str(path)],
                   check=True, capture_output=True)
    return str(path)


def test_each_unwired_tap_and_untapped_well_is_found(taps):
    assert sorted(faults(taps)) == [
        "n-well with no tap on vdd at (40.0, -1.0, 50.0, 12.0)",
        "p-tap not wired to vss at (0.6, 0.0, 3.0, 0.6)",
        "p-tap not wired to vss at (10.0, 0.0, 10.6, 10.0)",
        "p-tap not wired to vss at (5.0, 0.0, 5.6, 10.0)",
    ]


def test_command_fails_on_unwired_taps(taps):
    result = subprocess.run([sys.executable, str(ROOT/"layout"/"taps.py"), taps], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.count("not wired") == 3
    assert result.stdout.count("no tap on vdd") == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(TapError):
        faults(str(tmp_path/"absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path/"garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(TapError):
        faults(str(path))
