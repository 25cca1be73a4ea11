"""Tests of the restart figures on synthetic waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from censlew.measure import MeasureError                  # noqa: E402
from censlew.restart_figures import summarise_restart     # noqa: E402
from synthetic_waves import NS, STEP, VDD, square          # noqa: E402

# a 1 ns clock keeps the 120-cycle wait short
CLOCK = 1 * NS


def synthetic(flag=25 * NS, wait=120, trials=4, codes=(5, 5), restart_bounce=0.021,
              trial_bounce=0.018, wake_bounce=0.013, sums=(256, 255)):
    """First search, a wake-up that trim_start ends, a second search and a requested wake-up."""
    first_trials = [(100 * NS + k * 60 * NS, 120 * NS + k * 60 * NS) for k in range(4)]
    first_done = 330 * NS
    first_wake = (401 * NS, 450.2 * NS)
    start = (449.5 * NS, 450.5 * NS)
    forced_sleep = first_wake[1]
    # mid-level crossings lie 0.05 ns inside each interval
    second_start = forced_sleep + wait * CLOCK - 0.1 * NS
    second_trials = [(second_start + k * 60 * NS, second_start + 20 * NS + k * 60 * NS)
                     for k in range(trials)]
    second_done = second_trials[-1][1] + 10 * NS
    second_wake = (851 * NS, 1001 * NS)
    t = np.arange(0, 1100 * NS, STEP)
    waves = {"time": t}
    waves["sleep_global"] = square(t, first_trials + [first_wake] + second_trials + [second_wake])
    waves["trim_start"] = square(t, [start])
    waves["trim_done"] = square(t, [(first_done, forced_sleep), (second_done, 1200 * NS)])
    wakes = [first_wake, second_wake]
    phase3 = [(rise + 20 * NS, fall) for rise, fall in first_trials + second_trials]
    phase3 += [(rise + flag, fall) for rise, fall in wakes]
    waves["phase3"] = square(t, phase3)
    # Sleep_Local reaches VDD and VGND falls to 0 at flag + 2 ns
    settled = [(rise + flag + 2 * NS, fall + 5 * NS) for rise, fall in wakes]
    waves["sleep_local"] = square(t, settled)
    waves["vgnd"] = VDD - square(t, settled)

    vss = np.zeros_like(t)
    vss[np.argmin(abs(t - forced_sleep - 8 * NS))] = restart_bounce
    vss[np.argmin(abs(t - second_trials[-1][0] - 10 * NS))] = -trial_bounce
    vss[np.argmin(abs(t - second_wake[0] - 10 * NS))] = wake_bounce
    waves["vss"] = vss

    # code 1000 from the restart until the second search ends
    for bit in range(4):
        level = [VDD * ((code >> bit) & 1) for code in (codes[0], 8, codes[1])]
        waves[f"code{bit}"] = np.select([t < forced_sleep, t < second_done], level[:2], level[2])
    names = ["cout"] + [f"s{bit}" for bit in range(7, -1, -1)]
    for name in names:
        waves[name] = np.zeros_like(t)
    for (rise, fall), total in zip(wakes, sums):
        inside = (t > rise) & (t < fall)
        for position, name in enumerate(names):
            if (total >> (8 - position)) & 1:
                waves[name][inside] = VDD
    for name in ("p1_done", "p3_det"):
        waves[name] = square(t, [(rise + 3 * NS, fall)
                                 for rise, fall in first_trials + wakes + second_trials])
    return waves, [400 * NS, 850 * NS]


def test_known_answer():
    waves, requests = synthetic()
    figures, _ = summarise_restart(waves, VDD, requests, CLOCK)
    assert figures["restart_ok"] == 1
    assert (figures["code_first"], figures["code_second"]) == (5, 5)
    assert figures["trials_second"] == 4
    assert figures["wait_cycles"] == pytest.approx(120.0, abs=0.05)
    assert figures["t_wake_first_ns"] == pytest.approx(27.0, abs=0.1)
    assert figures["t_flag_second_ns"] == pytest.approx(25.0, abs=0.05)
    assert figures["t_wake_second_ns"] == pytest.approx(27.0, abs=0.1)
    assert figures["bounce_second_mv"] == pytest.approx(13.0, abs=0.01)
    assert figures["bounce_restart_mv"] == pytest.approx(21.0, abs=0.01)
    assert (figures["sum_first"], figures["sum_second"]) == (256, 255)
    assert figures["latch_early_sets"] == 0


def test_worst_bounce_in_both_orders():
    for restart_bounce, trial_bounce in ((0.021, 0.018), (0.018, 0.021)):
        waves, requests = synthetic(restart_bounce=restart_bounce, trial_bounce=trial_bounce)
        figures, _ = summarise_restart(waves, VDD, requests, CLOCK)
        assert figures["bounce_restart_mv"] == pytest.approx(21.0, abs=0.01)
        assert figures["bounce_second_mv"] == pytest.approx(13.0, abs=0.01)


def test_other_second_code_clears_restart():
    waves, requests = synthetic(codes=(5, 6))
    figures, _ = summarise_restart(waves, VDD, requests, CLOCK)
    assert (figures["code_first"], figures["code_second"]) == (5, 6)
    assert figures["restart_ok"] == 0


def test_short_wait_clears_restart():
    waves, requests = synthetic(wait=100)
    figures, _ = summarise_restart(waves, VDD, requests, CLOCK)
    assert figures["wait_cycles"] == pytest.approx(100.0, abs=0.05)
    assert figures["restart_ok"] == 0


def test_three_trials_clear_restart():
    waves, requests = synthetic(trials=3)
    figures, _ = summarise_restart(waves, VDD, requests, CLOCK)
    assert figures["trials_second"] == 3
    assert figures["restart_ok"] == 0


def test_wrong_sum_clears_restart():
    waves, requests = synthetic(sums=(256, 254))
    figures, _ = summarise_restart(waves, VDD, requests, CLOCK)
    assert figures["restart_ok"] == 0


def test_missing_pulse_fails():
    waves, requests = synthetic()
    waves["trim_start"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        summarise_restart(waves, VDD, requests, CLOCK)


def test_garbled_and_missing_signals_fail():
    waves, requests = synthetic()
    waves["vss"][100] = np.nan
    with pytest.raises(MeasureError):
        summarise_restart(waves, VDD, requests, CLOCK)
    del waves["trim_done"]
    with pytest.raises(KeyError):
        summarise_restart(waves, VDD, requests, CLOCK)
