#!/usr/bin/env python3
"""Trim bench: search, two requested wake-ups with the adder, and sleep.

With restart=1, trim_start restarts the search during the first wake-up instead.
"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from censlew import measure                                  # noqa: E402
from censlew.bench import BenchError, corner, fail, link_logic, preamble, run_ngspice   # noqa: E402
from censlew.restart_figures import summarise_restart         # noqa: E402
from censlew.trim_figures import summarise                    # noqa: E402

CLOCK_NS = 5.0
RESET_NS = 22.0
# Search: 120 cycles asleep, then four trials of 16 + 120 cycles
SEARCH_END_NS = RESET_NS + CLOCK_NS * (120 + 4 * 136) + 40
WAKES_NS = [(SEARCH_END_NS + 62.5, SEARCH_END_NS + 362.5),
            (SEARCH_END_NS + 1062.5, SEARCH_END_NS + 1362.5)]
PATTERN_SWITCH_NS = SEARCH_END_NS + 700
STOP_NS = WAKES_NS[-1][1] + 200

# Restart: trim_start spans the clock edge 150 ns into the first wake-up. The
# second search follows the first one's timing, and the request that the logic
# ignores during it still falls at its old time.
RESTART_EDGE_NS = WAKES_NS[0][0] + 153
RESTART_SEARCH_END_NS = RESTART_EDGE_NS + CLOCK_NS * (120 + 4 * 136) + 40
RESTART_WAKES_NS = [WAKES_NS[0], (RESTART_SEARCH_END_NS + 62.5, RESTART_SEARCH_END_NS + 362.5)]
RESTART_STOP_NS = RESTART_WAKES_NS[-1][1] + 200

PROBES = {
    "sleep_global": "v(sleep_global)", "sleep_local": "v(xdut.sl)", "vgnd": "v(vgnd)",
    "vss": "v(vss)", "phase3": "v(phase3)", "trim_done": "v(trim_done)",
    "code3": "v(code3)", "code2": "v(code2)", "code1": "v(code1)", "code0": "v(code0)",
    "p1_done": "v(xdut.xmodulator.p1_done)",
    "p3_det": "v(xdut.xmodulator.p3_det)",
    "cout": "v(xdomain.cout)", **{f"s{bit}": f"v(xdomain.s{bit})" for bit in range(8)},
}
RESTART_PROBES = {**PROBES, "trim_start": "v(trim_start)"}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def restart_requested():
    """True when signoff sets restart=1, False when it is 0 or unset."""
    text = os.environ.get("SIGNOFF_RESTART", "0")
    try:
        value = float(text)
    except ValueError:
        fail(f"restart={text} is not a number")
    if value not in (0, 1):
        fail(f"restart={text}, expected 0 or 1")
    return value == 1


def deck(settings, vvp, wave_file, restart=False):
    wakes = RESTART_WAKES_NS if restart else WAKES_NS
    probes = RESTART_PROBES if restart else PROBES
    stop = RESTART_STOP_NS if restart else STOP_NS
    if restart:
        pulse = [(0, 0), (RESTART_EDGE_NS - CLOCK_NS / 2, 0), (RESTART_EDGE_NS - CLOCK_NS / 2 + 0.1, "{vdd}"),
                 (RESTART_EDGE_NS + CLOCK_NS / 2, "{vdd}"), (RESTART_EDGE_NS + CLOCK_NS / 2 + 0.1, 0)]
        start = [f"vstart start_source 0 {pwl(pulse)}", "rstart start_source trim_start 1k"]
    else:
        start = ["rstart trim_start vss 1k"]

    wake = [(0, 0)]
    for rise, fall in wakes:
        wake += [(rise, 0), (rise + 0.1, "{vdd}"), (fall, "{vdd}"), (fall + 0.1, 0)]
    va = [(0, "{vdd}"), (PATTERN_SWITCH_NS, "{vdd}"), (PATTERN_SWITCH_NS + 0.2, 0)]
    vb = [(0, 0), (PATTERN_SWITCH_NS, 0), (PATTERN_SWITCH_NS + 0.2, "{vdd}")]
    title = "trim bench with a restart" if restart else "trim bench"
    lines = [f"* censlew {title} at {settings['name']}"] + preamble(settings) + [
        f'.param trim_sar_vvp="{vvp}"',
        "",
        "* supplies and the board ground path",
        "vsupply vdd 0 {vdd}",
        "rboard vss board 1",
        "lboard board 0 0.5n",
        "",
        "* clock, reset and requests through a source impedance",
        "vclock clock_source 0 pulse(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)",
        "rclock clock_source clk 50",
        f"vreset reset_source 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.2}n {{vdd}})",
        "rreset reset_source rst_n 50",
        *start,
        f"vwake wake_source 0 {pwl(wake)}",
        "rwake wake_source wake_request 50",
        "",
        "* trim logic",
        "xlogic clk rst_n trim_start wake_request phase3 sleep_global code3 code2 code1 code0",
        "+ trim_done vdd vss trim_sar_cosim vvp_file=trim_sar_vvp",
        "",
        "* IP and the gated domain",
        "xdut vdd vdd vss vgnd sleep_global code3 code2 code1 code0 phase3 censlew",
        "xdomain vdd vss vgnd sleep_global va vb vc gated_domain",
        f"vpattern_a pattern_a 0 {pwl(va)}",
        "rpattern_a pattern_a va 100",
        f"vpattern_b pattern_b 0 {pwl(vb)}",
        "rpattern_b pattern_b vb 100",
        "rpattern_c vdd vc 100",
        ".ic v(vgnd)={vdd}",
        "",
        f".tran 0.1n {stop:.1f}n",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes.values()),
        "run",
        f"wrdata {wave_file} " + " ".join(probes.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    settings = corner()
    restart = restart_requested()
    probes = RESTART_PROBES if restart else PROBES
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    link = link_logic(folder)
    waves_path = folder / "trim_waves.txt"
    waves_path.unlink(missing_ok=True)
    deck_path = folder / "trim.sp"
    deck_path.write_text(deck(settings, link.name, waves_path.name, restart))

    start = time.monotonic()
    try:
        run_ngspice(deck_path, folder / "trim_ngspice.log", waves_path)
        raw = measure.read_wrdata(waves_path, list(probes.values()))
        waves = {name: raw[probe] for name, probe in probes.items()}
        waves["time"] = raw["time"]
        if restart:
            figures, notes = summarise_restart(waves, settings["vdd"],
                                               [w[0] * 1e-9 for w in RESTART_WAKES_NS], CLOCK_NS * 1e-9)
        else:
            figures, notes = summarise(waves, settings["vdd"], [w[0] * 1e-9 for w in WAKES_NS])
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))

    for line in notes:
        print(line)
    run = " with a restart" if restart else ""
    print(f"trim bench{run} took {time.monotonic() - start:.0f} s at {settings['name']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
