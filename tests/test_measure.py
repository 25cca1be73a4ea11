import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from censlew import measure  # noqa: E402
from censlew.measure import MeasureError  # noqa: E402

VDD = 1.8
NS = 1e-9


def ramp(times, points):
    """Piecewise-linear waveform through (time, value) points."""
    return np.interp(times, [p[0] for p in points], [p[1] for p in points])


def grid(stop, step=0.01 * NS):
    return np.arange(0.0, stop + step / 2, step)


def write_wrdata(path, header, rows):
    lines = ["  ".join(header)] + ["  ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# read_wrdata

def test_read_wrdata_columns(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", ["time", "v(a)", "v(b)"],
                        [[0.0, 1.0, -1.0], [1e-9, 2.0, -2.0], [2e-9, 3.0, -3.0]])
    waves = measure.read_wrdata(path, ["v(b)", "v(a)"])
    assert set(waves) == {"time", "v(a)", "v(b)"}
    assert np.array_equal(waves["time"], [0.0, 1e-9, 2e-9])
    assert np.array_equal(waves["v(a)"], [1.0, 2.0, 3.0])
    assert np.array_equal(waves["v(b)"], [-1.0, -2.0, -3.0])


def test_read_wrdata_names_ignore_case(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", ["time", "i(vdd)"], [[0.0, 1.0], [1.0, 2.0]])
    assert np.array_equal(measure.read_wrdata(path, ["I(VDD)"])["I(VDD)"], [1.0, 2.0])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("\n\n")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_header_only(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", ["time", "v(a)"], [])
    with pytest.raises(MeasureError, match="two data rows"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])
    with pytest.raises(MeasureError, match="no column 'v\\(b\\)'"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_wrdata_no_time_column(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", ["v(a)", "v(b)"], [[0.0, 1.0], [1.0, 2.0]])
    with pytest.raises(MeasureError, match="not time"):
        measure.read_wrdata(path, ["v(a)"])


@pytest.mark.parametrize("value", ["1.0e-3x", "nan", "-"])
def test_read_wrdata_not_a_number(tmp_path, value):
    path = write_wrdata(tmp_path / "w.txt", ["time", "v(a)"], [[0.0, 1.0], [1.0, value], [2.0, 3.0]])
    with pytest.raises(MeasureError, match="not"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_short_row(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", ["time", "v(a)"], [[0.0, 1.0], [1.0], [2.0, 3.0]])
    with pytest.raises(MeasureError, match="fields"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_time_backwards(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", ["time", "v(a)"], [[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]])
    with pytest.raises(MeasureError, match="monotonic"):
        measure.read_wrdata(path, ["v(a)"])


# crossing

def test_crossing_ramp_exact():
    t = np.array([0.0, 1.0, 2.0]) * NS
    v = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(t, v, 0.25, "rise") == pytest.approx(0.25 * NS, rel=1e-12)


def test_crossing_edges_not_swapped():
    t = grid(6 * NS)
    v = ramp(t, [(0, 0), (1 * NS, 0), (2 * NS, VDD), (4 * NS, VDD), (5 * NS, 0)])
    assert measure.crossing(t, v, VDD / 2, "rise") == pytest.approx(1.5 * NS, rel=1e-9)
    assert measure.crossing(t, v, VDD / 2, "fall") == pytest.approx(4.5 * NS, rel=1e-9)
    assert measure.crossing(t, v, 0.45, "rise") == pytest.approx(1.25 * NS, rel=1e-9)


def test_crossing_after_skips_earlier_edge():
    t = grid(10 * NS)
    v = ramp(t, [(0, 0), (1 * NS, VDD), (2 * NS, 0), (7 * NS, 0), (8 * NS, VDD)])
    assert measure.crossing(t, v, VDD / 2, "rise", after=3 * NS) == pytest.approx(7.5 * NS, rel=1e-9)


def test_crossing_none_raises():
    t = grid(3 * NS)
    v = ramp(t, [(0, 0), (3 * NS, VDD)])
    with pytest.raises(MeasureError, match="no fall"):
        measure.crossing(t, v, VDD / 2, "fall")
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing(t, v, VDD / 2, "rise", after=2 * NS)


def test_crossing_bad_input():
    t = grid(1 * NS)
    with pytest.raises(MeasureError, match="edge"):
        measure.crossing(t, t, 0.5, "up")
    with pytest.raises(MeasureError, match="samples"):
        measure.crossing(t, t[:-1], 0.5, "rise")
    with pytest.raises(MeasureError, match="monotonic"):
        measure.crossing(t[::-1], t, 0.5, "rise")
    with pytest.raises(MeasureError, match="finite"):
        measure.crossing(t, np.full(t.shape, np.nan), 0.5, "rise")


# settle_time

def test_settle_time_rc_below():
    tau = 1 * NS
    t = grid(10 * NS, 0.001 * NS)
    v = VDD * np.exp(-t / tau)
    settled = measure.settle_time(t, v, VDD * math.exp(-3), True, 0.0)
    assert settled == pytest.approx(3 * tau, rel=1e-4)


def test_settle_time_rc_above():
    tau = 2 * NS
    t = grid(20 * NS, 0.001 * NS)
    v = VDD * (1 - np.exp(-t / tau))
    settled = measure.settle_time(t, v, VDD * (1 - math.exp(-2)), False, 0.0)
    assert settled == pytest.approx(2 * tau, rel=1e-4)


def test_settle_time_takes_last_entry():
    t = grid(10 * NS)
    v = ramp(t, [(0, 1.0), (2 * NS, 0.0), (4 * NS, 1.0), (6 * NS, 0.0)])
    assert measure.settle_time(t, v, 0.5, True, 0.0) == pytest.approx(5 * NS, rel=1e-9)
    v = 1.0 - v
    assert measure.settle_time(t, v, 0.5, False, 0.0) == pytest.approx(5 * NS, rel=1e-9)


def test_settle_time_already_settled_at_start():
    t = grid(10 * NS)
    v = ramp(t, [(0, 1.0), (2 * NS, 0.0)])
    assert measure.settle_time(t, v, 0.5, True, 3 * NS) == pytest.approx(3 * NS)


def test_settle_time_not_settled_raises():
    t = grid(10 * NS)
    v = ramp(t, [(0, 1.0), (5 * NS, 0.0), (9 * NS, 1.0)])
    with pytest.raises(MeasureError, match="not settled below"):
        measure.settle_time(t, v, 0.5, True, 0.0)
    with pytest.raises(MeasureError, match="not settled above"):
        measure.settle_time(t, 1.0 - v, 0.5, False, 0.0)


def test_settle_time_start_outside_record():
    t = grid(10 * NS)
    with pytest.raises(MeasureError, match="window"):
        measure.settle_time(t, np.zeros_like(t), 0.5, True, 11 * NS)


# wake_time and flag_time

def wake_record(vgnd_done, gate_done, sleep_fall=None, stop=60 * NS):
    """Sleep_Global rising through VDD/2 at 10.5 ns, VGND and Sleep_Local ramps ending when given."""
    t = grid(stop)
    points = [(0, 0), (10 * NS, 0), (11 * NS, VDD)]
    if sleep_fall is not None:
        points += [(sleep_fall - 0.5 * NS, VDD), (sleep_fall + 0.5 * NS, 0)]
    sleep_global = ramp(t, points)
    vgnd = ramp(t, [(0, VDD), (12 * NS, VDD), (vgnd_done, 0.0)])
    sleep_local = ramp(t, [(0, 0), (gate_done - 5 * NS, 0), (gate_done, VDD)])
    return t, sleep_global, sleep_local, vgnd


def test_wake_time_gate_last():
    t, sleep_global, sleep_local, vgnd = wake_record(32 * NS, 35 * NS)
    # VGND below 18 mV at 31.8 ns and Sleep_Local above 99% at 34.95 ns
    wake = measure.wake_time(t, sleep_global, sleep_local, vgnd, VDD)
    assert wake == pytest.approx(34.95 * NS - 10.5 * NS, rel=1e-6)


def test_wake_time_ground_last():
    t, sleep_global, sleep_local, vgnd = wake_record(40 * NS, 30 * NS)
    # VGND below 18 mV at 40 - 28 * 0.01 = 39.72 ns, Sleep_Local done at 29.95 ns
    wake = measure.wake_time(t, sleep_global, sleep_local, vgnd, VDD)
    assert wake == pytest.approx(39.72 * NS - 10.5 * NS, rel=1e-6)


def test_wake_time_bounce_restarts():
    t, sleep_global, sleep_local, vgnd = wake_record(20 * NS, 22 * NS)
    vgnd = vgnd + ramp(t, [(0, 0), (30 * NS, 0), (31 * NS, 0.05), (32 * NS, 0)])
    # bounce back below 18 mV at 31 + 32/50 ns
    wake = measure.wake_time(t, sleep_global, sleep_local, vgnd, VDD)
    assert wake == pytest.approx((31 + 32 / 50) * NS - 10.5 * NS, rel=1e-6)


def test_wake_time_incomplete_before_sleep():
    t, sleep_global, sleep_local, vgnd = wake_record(40 * NS, 30 * NS, sleep_fall=35 * NS)
    with pytest.raises(MeasureError, match="not complete"):
        measure.wake_time(t, sleep_global, sleep_local, vgnd, VDD)


def test_wake_time_no_rise():
    t = grid(20 * NS)
    low = np.zeros_like(t)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.wake_time(t, low, low, low, VDD)


def test_wake_time_second_cycle():
    t = grid(120 * NS)
    sleep_global = ramp(t, [(0, 0), (10 * NS, 0), (11 * NS, VDD), (50 * NS, VDD), (51 * NS, 0),
                            (70 * NS, 0), (71 * NS, VDD)])
    vgnd = ramp(t, [(0, VDD), (12 * NS, VDD), (30 * NS, 0), (52 * NS, 0), (60 * NS, VDD),
                    (72 * NS, VDD), (100 * NS, 0)])
    sleep_local = ramp(t, [(0, 0), (20 * NS, 0), (21 * NS, VDD), (51 * NS, VDD), (52 * NS, 0),
                           (80 * NS, 0), (81 * NS, VDD)])
    first = measure.wake_time(t, sleep_global, sleep_local, vgnd, VDD)
    second = measure.wake_time(t, sleep_global, sleep_local, vgnd, VDD, start_after=60 * NS)
    assert first == pytest.approx((30 - 18 * 0.01) * NS - 10.5 * NS, rel=1e-6)
    assert second == pytest.approx((100 - 28 * 0.01) * NS - 70.5 * NS, rel=1e-6)


def test_flag_time_known():
    t = grid(60 * NS)
    sleep_global = ramp(t, [(0, 0), (10 * NS, 0), (11 * NS, VDD)])
    phase3 = ramp(t, [(0, 0), (35 * NS, 0), (36 * NS, VDD)])
    assert measure.flag_time(t, sleep_global, phase3, VDD) == pytest.approx(25 * NS, rel=1e-6)


def test_flag_time_uses_own_interval():
    t = grid(120 * NS)
    sleep_global = ramp(t, [(0, 0), (10 * NS, 0), (11 * NS, VDD), (50 * NS, VDD), (51 * NS, 0),
                            (70 * NS, 0), (71 * NS, VDD)])
    phase3 = ramp(t, [(0, 0), (30 * NS, 0), (31 * NS, VDD), (50 * NS, VDD), (51 * NS, 0),
                      (100 * NS, 0), (101 * NS, VDD)])
    assert measure.flag_time(t, sleep_global, phase3, VDD) == pytest.approx(20 * NS, rel=1e-6)
    late = measure.flag_time(t, sleep_global, phase3, VDD, start_after=60 * NS)
    assert late == pytest.approx(30 * NS, rel=1e-6)


def test_flag_time_after_sleep_raises():
    t = grid(80 * NS)
    sleep_global = ramp(t, [(0, 0), (10 * NS, 0), (11 * NS, VDD), (40 * NS, VDD), (41 * NS, 0)])
    phase3 = ramp(t, [(0, 0), (60 * NS, 0), (61 * NS, VDD)])
    with pytest.raises(MeasureError, match="phase3 does not rise"):
        measure.flag_time(t, sleep_global, phase3, VDD)


def test_flag_time_already_high_raises():
    t = grid(60 * NS)
    sleep_global = ramp(t, [(0, 0), (10 * NS, 0), (11 * NS, VDD)])
    with pytest.raises(MeasureError, match="phase3 does not rise"):
        measure.flag_time(t, sleep_global, np.full_like(t, VDD), VDD)


# peak_abs

def bounce(t, positive, negative):
    return ramp(t, [(0, 0), (2 * NS, positive), (4 * NS, 0), (6 * NS, negative), (8 * NS, 0)])


def test_peak_abs_positive_larger():
    t = grid(10 * NS)
    assert measure.peak_abs(t, bounce(t, 0.03, -0.02), 0, 10 * NS) == pytest.approx(0.03)


def test_peak_abs_negative_larger():
    t = grid(10 * NS)
    assert measure.peak_abs(t, bounce(t, 0.02, -0.03), 0, 10 * NS) == pytest.approx(0.03)


def test_peak_abs_window():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    v = np.array([0.0, -0.4, 0.1, 0.9])
    assert measure.peak_abs(t, v, 1.5 * NS, 2.5 * NS) == pytest.approx(0.5)
    assert measure.peak_abs(t, v, 0.0, 0.5 * NS) == pytest.approx(0.2)


def test_peak_abs_empty_window():
    t = grid(10 * NS)
    with pytest.raises(MeasureError, match="empty window"):
        measure.peak_abs(t, t, 5 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="empty window"):
        measure.peak_abs(t, t, 6 * NS, 5 * NS)
    with pytest.raises(MeasureError, match="outside"):
        measure.peak_abs(t, t, 5 * NS, 12 * NS)


# energy and charge

def test_energy_constant_power():
    t = grid(10 * NS)
    current = np.full_like(t, -1e-3)
    assert measure.energy(t, current, VDD, 0, 10 * NS) == pytest.approx(-18e-12, rel=1e-9)
    assert measure.supply_energy(t, current, VDD, 0, 10 * NS) == pytest.approx(18e-12, rel=1e-9)


def test_supply_energy_sign_from_ngspice():
    # a source that takes current back in absorbs energy
    t = grid(10 * NS)
    current = np.full_like(t, 2e-3)
    voltage = np.full_like(t, 1.5)
    assert measure.supply_energy(t, current, voltage, 2 * NS, 6 * NS) == pytest.approx(-12e-12, rel=1e-9)


def test_energy_ramp_partial_window():
    t = np.array([0.0, 4.0, 10.0]) * NS
    current = np.array([0.0, 4e-3, 10e-3])
    # integral of 1.0 V * 1 mA/ns * t from 1 to 3 ns is 4 pJ
    assert measure.energy(t, current, 1.0, 1 * NS, 3 * NS) == pytest.approx(4e-12, rel=1e-9)


def test_energy_bad_input():
    t = grid(10 * NS)
    with pytest.raises(MeasureError, match="empty window"):
        measure.energy(t, t, 1.0, 5 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        measure.energy(t, t[:-3], 1.0, 0, 5 * NS)


def test_charge_constant_and_triangle():
    t = grid(10 * NS)
    assert measure.charge(t, np.full_like(t, 1e-3), 0, 2 * NS) == pytest.approx(2e-12, rel=1e-9)
    triangle = ramp(t, [(0, 0), (2 * NS, -4e-3), (4 * NS, 0)])
    assert measure.charge(t, triangle, 0, 10 * NS) == pytest.approx(-8e-12, rel=1e-9)


def test_charge_bad_window():
    t = grid(10 * NS)
    with pytest.raises(MeasureError, match="empty window"):
        measure.charge(t, t, 3 * NS, 3 * NS)
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(t, t, -1 * NS, 3 * NS)


# decode_bus

def levels(word, width, high=VDD, low=0.0):
    return [high if word >> bit & 1 else low for bit in range(width - 1, -1, -1)]


def test_decode_bus_msb_first():
    assert measure.decode_bus(levels(0xA5, 8), VDD) == 0xA5
    assert measure.decode_bus(levels(0x100, 9), VDD) == 0x100
    assert measure.decode_bus([VDD, 0.0], VDD) == 2
    assert measure.decode_bus([0.0, VDD], VDD) == 1


def test_decode_bus_weak_levels_resolve():
    assert measure.decode_bus([0.72 * VDD, 0.28 * VDD, 0.72 * VDD], VDD) == 0b101


def test_decode_bus_unresolved_raises():
    with pytest.raises(MeasureError, match="bit 1 unresolved"):
        measure.decode_bus([VDD, 0.5 * VDD, 0.0], VDD)
    with pytest.raises(MeasureError, match="unresolved"):
        measure.decode_bus([0.31 * VDD], VDD)


def test_decode_bus_bad_input():
    with pytest.raises(MeasureError):
        measure.decode_bus([], VDD)
    with pytest.raises(MeasureError):
        measure.decode_bus([VDD, float("nan")], VDD)


# intervals

def test_intervals_open_last():
    t = grid(100 * NS)
    sleep_global = ramp(t, [(0, 0), (10 * NS, 0), (11 * NS, VDD), (40 * NS, VDD), (42 * NS, 0),
                            (70 * NS, 0), (71 * NS, VDD)])
    pairs = measure.intervals(t, sleep_global, VDD)
    assert len(pairs) == 2
    assert pairs[0][0] == pytest.approx(10.5 * NS)
    assert pairs[0][1] == pytest.approx(41 * NS)
    assert pairs[1][0] == pytest.approx(70.5 * NS)
    assert pairs[1][1] is None


def test_intervals_start_awake_skipped():
    t = grid(50 * NS)
    sleep_global = ramp(t, [(0, VDD), (10 * NS, VDD), (11 * NS, 0), (30 * NS, 0), (31 * NS, VDD),
                            (40 * NS, VDD), (41 * NS, 0)])
    pairs = measure.intervals(t, sleep_global, VDD)
    assert pairs == [pytest.approx((30.5 * NS, 40.5 * NS))]


def test_intervals_bad_input():
    with pytest.raises(MeasureError):
        measure.intervals([0.0], [0.0], VDD)


# ngspice round trip

def test_wrdata_probe_rc_half_time(tmp_path):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    # the RC deck is a bench of tests/benches.toml, so it simulates through signoff sim
    run = subprocess.run([signoff, "sim", "tests/benches.toml", "wrdata_probe", "--corner", "tt",
                          "--samples", "0", "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    waves = measure.read_wrdata(tmp_path / "spec" / "wrdata_probe" / "tt" / "wrdata_probe.txt",
                                ["v(in)", "v(out)", "i(vin)"])
    start = measure.crossing(waves["time"], waves["v(in)"], 0.9, "rise")
    half = measure.crossing(waves["time"], waves["v(out)"], 0.9, "rise")
    assert start == pytest.approx(1.0005 * NS, rel=1e-3)
    assert half - start == pytest.approx(math.log(2) * NS, rel=0.02)
    # the source delivers C VDD^2 = 3.24 pJ while the RC charges
    delivered = measure.supply_energy(waves["time"], waves["i(vin)"], waves["v(in)"], 0, 8 * NS)
    assert delivered == pytest.approx(1e-12 * VDD**2 * (1 - math.exp(-7)), rel=0.02)
