import shutil
from pathlib import Path

import pytest

from benches.corners import corners
from benches.settling_psrr import GatherError, figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent/"cases"/"curves"


def run(tmp_path, name):
    folder = tmp_path/name
    folder.mkdir()
    shutil.copy(CASES/name, folder/"run.log")
    return folder


def test_figures_read_from_a_run_log(tmp_path):
    found = figures(run(tmp_path, "run_ok.log"), ("small_settle_1mv_ns", "rise_settle_1mv_ns", "psrr_100_db"))
    assert found == pytest.approx({"small_settle_1mv_ns": 99.5, "rise_settle_1mv_ns": 320.5,
                                   "psrr_100_db": 95.66315})


@pytest.mark.parametrize("name, wanted", [("run_ok.log", ("fall_settle_1mv_ns",)),
                                          ("run_twice.log", ("small_settle_1mv_ns",)),
                                          ("run_nan.log", ("small_settle_1mv_ns",)),
                                          ("run_negative.log", ("small_settle_1mv_ns",)),
                                          ("run_never_left.log", ("small_settle_1mv_ns",))])
def test_missing_repeated_or_garbled_figure_fails(tmp_path, name, wanted):
    with pytest.raises(GatherError):
        figures(run(tmp_path, name), wanted)


def test_run_without_a_log_fails(tmp_path):
    with pytest.raises(GatherError):
        figures(tmp_path, ("small_settle_1mv_ns",))


def test_corners_follow_the_include(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert [corner["name"] for corner in corners("tests/cases/curves/extra.toml")] == ["tt", "fs_hot"]
    with pytest.raises(ValueError):
        corners("tests/cases/curves/repeated.toml")
