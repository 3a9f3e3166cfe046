import subprocess
import sys
from pathlib import Path

import pytest

from layout.taps import TapError, floating_taps

ROOT = Path(__file__).resolve().parents[1]
BUILT = sorted((ROOT/"build"/"gds").glob("*.gds"))
CELLS = ["preamp_ota", "preamp_divider", "preamp_bias", "preamp_trimdac", "preamp"]


def test_every_drawn_cell_is_built():
    names = {path.stem for path in BUILT}
    assert set(CELLS) <= names, sorted(names)


@pytest.mark.parametrize("path", BUILT, ids=[path.stem for path in BUILT])
def test_built_cell_has_no_floating_tap(path):
    assert floating_taps(str(path)) == []


@pytest.fixture
def two_taps(tmp_path):
    path = tmp_path/"two_taps.gds"
    subprocess.run([sys.executable, str(ROOT/"tests"/"cases"/"taps"/"two_taps.py"), str(path)],
                   check=True, capture_output=True)
    return str(path)


def test_floating_and_bare_taps_are_found(two_taps):
    assert sorted(floating_taps(two_taps)) == [(5.0, 0.0, 5.6, 10.0), (10.0, 0.0, 10.6, 10.0)]


def test_command_fails_on_floating_tap(two_taps):
    result = subprocess.run([sys.executable, str(ROOT/"layout"/"taps.py"), two_taps], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.count("tap with no metal") == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(TapError):
        floating_taps(str(tmp_path/"absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path/"garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(TapError):
        floating_taps(str(path))
