import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from censlew.wiring import WiringError, capacitors, farads, signal_wiring   # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_units():
    assert farads("3.1e-16") == pytest.approx(3.1e-16)
    assert farads("10f") == pytest.approx(1e-14)
    assert farads("2fF") == pytest.approx(2e-15)
    assert farads("1p") == pytest.approx(1e-12)


def test_signal_nets_only():
    total, by_net = signal_wiring(capacitors(CASES / "wiring_small.spice"))
    assert total == pytest.approx(12.5)
    assert by_net["a"] == pytest.approx(12.5)
    assert by_net["b"] == pytest.approx(2.5)


def test_supply_to_signal_counts_either_way_round():
    one = signal_wiring([("vss", "x", 1e-15), ("y", "vdd", 3e-15)])
    other = signal_wiring([("x", "vss", 1e-15), ("vdd", "y", 3e-15)])
    assert one == other
    assert one[0] == pytest.approx(4.0)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(WiringError):
        capacitors(tmp_path / "none.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text("C1 a b ten\n")
    with pytest.raises(WiringError):
        capacitors(bad)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nR1 a b 1k\n")
    with pytest.raises(WiringError):
        capacitors(empty)
