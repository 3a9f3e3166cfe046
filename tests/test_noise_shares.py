from pathlib import Path

import pytest

from benches.noise_shares import RawError, blocks, read_raw, shares

CASES = Path(__file__).parent/"cases"/"noise"


def test_shares_referred_to_the_input():
    vectors = read_raw(CASES/"two_devices.raw")

    # gain 10 at 1 kHz; xb's head and body add in power: sqrt(6^2 + 5.29^2) = 8
    low = shares(vectors, 1e3)
    assert [instance for _, instance in low] == ["xb", "xa"]
    assert low[0][0] == pytest.approx(8e-9, rel=1e-4)
    assert low[1][0] == pytest.approx(6e-9, rel=1e-4)

    # at 100 kHz the order turns round
    high = shares(vectors, 100e3)
    assert [instance for _, instance in high] == ["xa", "xb"]
    assert dict((name, value) for value, name in high) == pytest.approx({"xa": 2.0e-9, "xb": 1.6e-9})


def test_order_follows_the_values(tmp_path):
    text = (CASES/"two_devices.raw").read_text()
    swapped = text.replace("6.000000e-08\n\t6.000000e-08\n\t0.000000e+00\n\t6.000000e-08",
                           "9.000000e-08\n\t9.000000e-08\n\t0.000000e+00\n\t6.000000e-08")
    path = tmp_path/"swapped.raw"
    path.write_text(swapped)
    low = shares(read_raw(path), 1e3)
    assert [instance for _, instance in low] == ["xa", "xb"]
    assert low[0][0] == pytest.approx(9e-9, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path/"none.raw")


def test_garbled_value_fails(tmp_path):
    path = tmp_path/"garbled.raw"
    path.write_text((CASES/"two_devices.raw").read_text().replace("5.291503e-08", "5.29x503e-08"))
    with pytest.raises(RawError):
        read_raw(path)


def test_short_file_fails(tmp_path):
    path = tmp_path/"short.raw"
    lines = (CASES/"two_devices.raw").read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(RawError):
        read_raw(path)


def test_frequency_not_in_sweep_fails():
    with pytest.raises(RawError):
        shares(read_raw(CASES/"two_devices.raw"), 10e3)


def test_complex_file_gives_real_parts_of_its_first_plot():
    vectors = read_raw(CASES/"complex_two_plots.raw")
    assert vectors["frequency"] == pytest.approx([10.0, 100.0])
    assert vectors["v(out)"] == pytest.approx([3.0, -2.0])


def test_blocks_add_their_devices_in_power():
    found = [(3e-9, "xdut.xota.xm1"), (1e-9, "xdut.xdivider.xs10_1"), (4e-9, "xdut.xota.xm3"),
             (2e-9, "xdut.xdivider.xrf1")]
    summed = blocks(found)
    assert [block for _, block in summed] == ["xdut.xota", "xdut.xdivider"]
    assert summed[0][0] == pytest.approx(5e-9)
    assert summed[1][0] == pytest.approx(5**0.5*1e-9)
    assert blocks(list(reversed(found))) == summed
