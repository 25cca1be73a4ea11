"""Figures of the trim bench's restart run from its waveforms."""

from .measure import MeasureError, flag_time, intervals, peak_abs, wake_time
from .trim_figures import (EXPECTED_SUMS, SLEEP_TAIL, TRIALS, _asleep_at_end, _code, _early_latch,
                           _follows, _sum)

WAIT_CYCLES = 120


def summarise_restart(waves, vdd, request_rises, clock):
    """Figures and note lines for a search, a wake-up that trim_start cuts short, a second search and a wake-up."""
    t = waves["time"]
    first_request, second_request = request_rises

    # trim_start pulse and the two searches' ends
    pulses = intervals(t, waves["trim_start"], vdd)
    if len(pulses) != 1 or pulses[0][1] is None:
        raise MeasureError(f"{len(pulses)} trim_start pulses, expected one that ends")
    start_rise, start_fall = pulses[0]
    done = intervals(t, waves["trim_done"], vdd)
    if not done or done[0][0] > start_rise:
        raise MeasureError("trim_done does not rise before trim_start")
    if done[0][1] is None:
        raise MeasureError("trim_done stays high through trim_start")
    if len(done) < 2:
        raise MeasureError("trim_done does not rise again after trim_start")
    first_done, second_done = done[0][0], done[1][0]
    ends_done = len(done) == 2 and done[1][1] is None

    # awake intervals in order
    awake = intervals(t, waves["sleep_global"], vdd)
    first_trials = [pair for pair in awake if pair[0] < first_done]
    if len(first_trials) != TRIALS:
        raise MeasureError(f"{len(first_trials)} trial wake-ups before trim_done, expected {TRIALS}")
    before_start = [pair for pair in awake if first_done < pair[0] < start_rise]
    if len(before_start) != 1 or not _follows(before_start[0], first_request):
        raise MeasureError("trim_start does not come in one wake-up that follows the first request")
    first_wake = before_start[0]
    forced_sleep = first_wake[1]
    if forced_sleep < start_rise:
        raise MeasureError(f"the wake-up ends at {forced_sleep:g} s, before trim_start")
    second_trials = [pair for pair in awake if forced_sleep < pair[0] < second_done]
    after_done = [pair for pair in awake if pair[0] > second_done]
    if len(after_done) != 1 or not _follows(after_done[0], second_request):
        raise MeasureError(f"{len(after_done)} wake-ups after the second search, expected one that follows "
                           f"the request at {second_request:g} s")
    second_wake = after_done[0]

    # first wake-up, complete before trim_start
    first_wake_time = wake_time(t, waves["sleep_global"], waves["sleep_local"], waves["vgnd"], vdd,
                                first_wake[0])
    awake_at_start = first_wake[0] + first_wake_time < start_rise
    sleep_on_start = forced_sleep - start_rise < clock

    # second search
    wait = (second_trials[0][0] - forced_sleep) / clock if second_trials else 0.0
    notes = [f"trim_start {start_rise * 1e9:.2f} to {start_fall * 1e9:.2f} ns, sleep_global falls "
             f"{(forced_sleep - start_rise) * 1e9:.2f} ns after its rise, then {wait:.2f} cycles asleep"]
    restart_bounce = peak_abs(t, waves["vss"], start_rise, min(forced_sleep + SLEEP_TAIL, t[-1]))
    notes.append(f"forced sleep: bounce {restart_bounce * 1e3:.2f} mV")
    trial_bounce = []
    for number, (rise, fall) in enumerate(second_trials, start=1):
        end = t[-1] if fall is None else min(fall + SLEEP_TAIL, t[-1])
        trial_bounce.append(peak_abs(t, waves["vss"], rise, end))
        notes.append(f"second search, trial {number}: code {_code(waves, rise, vdd):04b}, "
                     f"bounce {trial_bounce[-1] * 1e3:.2f} mV")

    # wake-up after the second search
    rise, fall = second_wake
    flag = flag_time(t, waves["sleep_global"], waves["phase3"], vdd, rise)
    second_wake_time = wake_time(t, waves["sleep_global"], waves["sleep_local"], waves["vgnd"], vdd, rise)
    wake_bounce = peak_abs(t, waves["vss"], rise, fall)
    sums = (_sum(waves, forced_sleep - 5e-9, vdd), _sum(waves, fall - 5e-9, vdd))
    notes.append(f"wake-up after the second search: flag {flag * 1e9:.2f} ns, wake {second_wake_time * 1e9:.2f} ns,"
                 f" bounce {wake_bounce * 1e3:.2f} mV, sum {sums[1]}")

    first_code = _code(waves, first_done + 1e-9, vdd)
    second_code = _code(waves, second_done + 1e-9, vdd)
    codes_held = (_code(waves, first_wake[0], vdd) == first_code
                  and _code(waves, rise, vdd) == second_code)
    early = sum(_early_latch(waves, start, vdd) for start, _ in awake)
    asleep = _asleep_at_end(waves, vdd)

    ok = (awake_at_start and sleep_on_start and wait >= WAIT_CYCLES - 0.5
          and len(second_trials) == TRIALS and ends_done and second_code == first_code
          and codes_held and sums == EXPECTED_SUMS and early == 0 and asleep)
    figures = {
        "restart_ok": int(ok),
        "code_first": first_code,
        "code_second": second_code,
        "trials_second": len(second_trials),
        "wait_cycles": wait,
        "t_wake_first_ns": first_wake_time * 1e9,
        "t_flag_second_ns": flag * 1e9,
        "t_wake_second_ns": second_wake_time * 1e9,
        "bounce_second_mv": wake_bounce * 1e3,
        "bounce_restart_mv": max([restart_bounce] + trial_bounce) * 1e3,
        "sum_first": sums[0],
        "sum_second": sums[1],
        "latch_early_sets": early,
    }
    return figures, notes
