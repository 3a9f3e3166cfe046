from pathlib import Path

import pytest

from layout.lef_check import LefError, problems

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent/"cases"/"lef"


def test_built_macro_is_classed_and_obstructed():
    assert problems(str(ROOT/"build"/"lef"/"preamp.lef")) == []


def test_built_macro_has_the_gain_pin():
    text = (ROOT/"build"/"lef"/"preamp.lef").read_text()
    assert "PIN gain20" in text


def test_good_abstract_passes():
    assert problems(str(CASES/"good.lef")) == []


@pytest.mark.parametrize("name, finding", [
    ("vdd_without_use.lef", "pin vdd has no USE"),
    ("vss_as_signal.lef", "pin vss has USE SIGNAL, not GROUND"),
    ("no_direction.lef", "pin inp has no DIRECTION"),
    ("met4_open.lef", "met4 is blocked over 50% of the macro"),
])
def test_each_fault_is_found(name, finding):
    assert problems(str(CASES/name)) == [finding]


@pytest.mark.parametrize("name", ["garbled.lef", "absent.lef"])
def test_garbled_or_missing_abstract_fails(name):
    with pytest.raises(LefError):
        problems(str(CASES/name))
