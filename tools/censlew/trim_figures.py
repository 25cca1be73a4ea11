"""Figures of the trim bench from its waveforms."""

import numpy as np

from .measure import (MeasureError, crossing, decode_bus, flag_time, intervals, peak_abs,
                      wake_time)

TRIALS = 4
EXPECTED_SUMS = (256, 255)
LATCH_WINDOW = 0.5e-9
SLEEP_TAIL = 30e-9
REQUEST_SLACK = 20e-9


def _at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def _code(waves, when, vdd):
    return decode_bus([_at(waves, f"code{bit}", when) for bit in (3, 2, 1, 0)], vdd)


def _sum(waves, when, vdd):
    names = ["cout"] + [f"s{bit}" for bit in range(7, -1, -1)]
    return decode_bus([_at(waves, name, when) for name in names], vdd)


def _early_latch(waves, rise, vdd):
    """True if p1_done or p3_det is set within 0.5 ns of a wake-up's start."""
    worst = max(peak_abs(waves["time"], waves[name], rise, rise + LATCH_WINDOW)
                for name in ("p1_done", "p3_det"))
    return worst > vdd / 2


def _follows(interval, request):
    """True if an awake interval ends and rises within the slack after its request."""
    rise, fall = interval
    return fall is not None and 0 <= rise - request < REQUEST_SLACK


def _asleep_at_end(waves, vdd):
    """True if Sleep_Local and phase3 are low at the end of the run."""
    end = waves["time"][-1]
    return _at(waves, "sleep_local", end) < 0.05 * vdd and _at(waves, "phase3", end) < 0.1 * vdd


def summarise(waves, vdd, request_rises):
    """Figures and note lines for a search of four trials and two requested wake-ups."""
    t = waves["time"]
    done = crossing(t, waves["trim_done"], vdd / 2, "rise")
    awake = intervals(t, waves["sleep_global"], vdd)
    trials = [(rise, fall) for rise, fall in awake if rise < done]
    wakes = [(rise, fall) for rise, fall in awake if rise > done]
    if len(trials) != TRIALS:
        raise MeasureError(f"{len(trials)} trial wake-ups before trim_done, expected {TRIALS}")
    if len(wakes) != len(request_rises):
        raise MeasureError(f"{len(wakes)} wake-ups after trim_done, expected {len(request_rises)}")
    for wake, request in zip(wakes, request_rises):
        if not _follows(wake, request):
            raise MeasureError(f"wake-up at {wake[0]:g} s does not follow the request at {request:g} s")

    notes = []
    trial_bounce = []
    for number, (rise, fall) in enumerate(trials, start=1):
        code = _code(waves, rise, vdd)
        try:
            flag = f"{flag_time(t, waves['sleep_global'], waves['phase3'], vdd, rise) * 1e9:.2f} ns"
        except MeasureError:
            flag = "none"
        bounce = peak_abs(t, waves["vss"], rise, min(fall + SLEEP_TAIL, t[-1]))
        trial_bounce.append(bounce)
        notes.append(f"trial {number}: code {code:04b}, flag {flag}, bounce {bounce * 1e3:.2f} mV")

    final_code = _code(waves, done + 1e-9, vdd)
    flags, wake_times, bounces, sums, codes = [], [], [], [], []
    for rise, fall in wakes:
        flags.append(flag_time(t, waves["sleep_global"], waves["phase3"], vdd, rise))
        wake_times.append(wake_time(t, waves["sleep_global"], waves["sleep_local"],
                                    waves["vgnd"], vdd, rise))
        bounces.append(peak_abs(t, waves["vss"], rise, fall))
        sums.append(_sum(waves, fall - 5e-9, vdd))
        codes.append(_code(waves, rise, vdd))
    early = sum(_early_latch(waves, rise, vdd) for rise, _ in trials + wakes)
    vgnd_at_flag = _at(waves, "vgnd", wakes[0][0] + flags[0])
    asleep = _asleep_at_end(waves, vdd)

    ok = (tuple(sums) == EXPECTED_SUMS and all(code == final_code for code in codes)
          and early == 0 and asleep)
    for number, (flag, wake, bounce, total) in enumerate(zip(flags, wake_times, bounces, sums), 1):
        notes.append(f"requested wake-up {number}: flag {flag * 1e9:.2f} ns, wake {wake * 1e9:.2f} ns,"
                     f" bounce {bounce * 1e3:.2f} mV, sum {total}")
    figures = {
        "function_ok": int(ok),
        "code": final_code,
        "t_flag_ns": flags[0] * 1e9,
        "t_wake_ns": max(wake_times) * 1e9,
        "bounce_mv": max(bounces) * 1e3,
        "bounce_trials_mv": max(trial_bounce) * 1e3,
        "latch_early_sets": early,
        "vgnd_at_flag_mv": vgnd_at_flag * 1e3,
        "sum1": sums[0],
        "sum2": sums[1],
    }
    return figures, notes
