"""Tests of the trim bench figures on synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from censlew.measure import MeasureError          # noqa: E402
from censlew.trim_figures import summarise         # noqa: E402
from synthetic_waves import NS, STEP, VDD, square          # noqa: E402

def synthetic(flags, wake_bounce=(0.012, 0.015), trial_bounce=0.02, sums=(256, 255), code=5):
    """Four trials, then two requested wake-ups whose flags come flags[i] after the rise."""
    trials = [(100 * NS + k * 200 * NS, 180 * NS + k * 200 * NS) for k in range(4)]
    wakes = [(1000 * NS, 1150 * NS), (1300 * NS, 1450 * NS)]
    t = np.arange(0, 1600 * NS, STEP)
    waves = {"time": t}
    waves["sleep_global"] = square(t, trials + wakes)
    waves["trim_done"] = square(t, [(950 * NS, 1600 * NS)])
    phase3 = [(rise + 20 * NS, fall) for rise, fall in trials]
    phase3 += [(rise + flag, fall) for (rise, fall), flag in zip(wakes, flags)]
    waves["phase3"] = square(t, phase3)
    # Sleep_Local reaches VDD and VGND falls to 0 at flag + 2 ns
    done = [(rise + flag + 2 * NS, fall + 5 * NS) for (rise, fall), flag in zip(wakes, flags)]
    waves["sleep_local"] = square(t, done)
    waves["vgnd"] = VDD - square(t, done)
    vss = np.zeros_like(t)
    for (rise, _), peak in zip(wakes, wake_bounce):
        vss[np.argmin(abs(t - rise - 10 * NS))] = peak
    vss[np.argmin(abs(t - trials[1][0] - 10 * NS))] = -trial_bounce
    waves["vss"] = vss
    for bit in range(4):
        waves[f"code{bit}"] = np.full_like(t, VDD * ((code >> bit) & 1))
    names = ["cout"] + [f"s{bit}" for bit in range(7, -1, -1)]
    for name in names:
        waves[name] = np.zeros_like(t)
    for (rise, fall), total in zip(wakes, sums):
        inside = (t > rise) & (t < fall)
        for position, name in enumerate(names):
            if (total >> (8 - position)) & 1:
                waves[name][inside] = VDD
    for name in ("p1_done", "p3_det"):
        waves[name] = square(t, [(rise + 3 * NS, fall) for rise, fall in trials + wakes])
    return waves, [rise for rise, _ in wakes]


def test_known_answer():
    waves, requests = synthetic([25 * NS, 26 * NS])
    figures, _ = summarise(waves, VDD, requests)
    assert figures["function_ok"] == 1
    assert figures["code"] == 5
    assert figures["t_flag_ns"] == pytest.approx(25.0, abs=0.05)
    assert figures["t_wake_ns"] == pytest.approx(28.0, abs=0.1)
    assert figures["bounce_mv"] == pytest.approx(15.0, abs=0.01)
    assert figures["bounce_trials_mv"] == pytest.approx(20.0, abs=0.01)
    assert (figures["sum1"], figures["sum2"]) == (256, 255)


def test_worst_in_both_orders():
    first, requests = synthetic([26 * NS, 24 * NS], wake_bounce=(0.018, 0.011))
    second, _ = synthetic([24 * NS, 26 * NS], wake_bounce=(0.011, 0.018))
    for waves in (first, second):
        figures, _ = summarise(waves, VDD, requests)
        assert figures["t_wake_ns"] == pytest.approx(28.0, abs=0.1)
        assert figures["bounce_mv"] == pytest.approx(18.0, abs=0.01)


def test_wrong_sum_clears_function():
    waves, requests = synthetic([25 * NS, 25 * NS], sums=(256, 254))
    figures, _ = summarise(waves, VDD, requests)
    assert figures["function_ok"] == 0


def test_early_latch_clears_function():
    waves, requests = synthetic([25 * NS, 25 * NS])
    rise = requests[0]
    waves["p3_det"][(waves["time"] > rise) & (waves["time"] < rise + 0.3 * NS)] = VDD
    figures, _ = summarise(waves, VDD, requests)
    assert figures["latch_early_sets"] == 1
    assert figures["function_ok"] == 0


def test_missing_wake_fails():
    waves, requests = synthetic([25 * NS, 25 * NS])
    with pytest.raises(MeasureError):
        summarise(waves, VDD, requests + [1500 * NS])


def test_missing_signal_fails():
    waves, requests = synthetic([25 * NS, 25 * NS])
    del waves["vss"]
    with pytest.raises(KeyError):
        summarise(waves, VDD, requests)
