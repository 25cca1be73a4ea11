#!/usr/bin/env python3
"""Datasheet plots from a trim bench waveform file."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from censlew import measure  # noqa: E402

NAMES = ["v(sleep_global)", "v(xdut.sl)", "v(vgnd)", "v(vss)", "v(phase3)", "v(trim_done)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", required=True, help="run that made the waveforms")
    parser.add_argument("--wake", required=True, help="output PNG of the first requested wake-up")
    parser.add_argument("--search", required=True, help="output PNG of the whole search")
    args = parser.parse_args()

    waves = measure.read_wrdata(args.waves, NAMES)
    t = waves["time"]
    done = measure.crossing(t, waves["v(trim_done)"], args.vdd / 2, "rise")
    rise = measure.crossing(t, waves["v(sleep_global)"], args.vdd / 2, "rise", after=done)
    window = (t > rise - 5e-9) & (t < rise + 45e-9)
    ns = (t[window] - rise) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.2]})
    for name, label in [("v(sleep_global)", "Sleep_Global"), ("v(xdut.sl)", "Sleep_Local"),
                        ("v(vgnd)", "VGND"), ("v(phase3)", "phase3")]:
        top.plot(ns, waves[name][window], label=label)
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(f"Trimmed wake-up ({args.label})", fontsize=9)
    bottom.plot(ns, waves["v(vss)"][window] * 1e3, color="black")
    bottom.set_ylabel("ground bounce (mV)")
    bottom.set_xlabel("time from Sleep_Global (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.wake, dpi=90)

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    us = t * 1e6
    axis.plot(us, waves["v(xdut.sl)"], label="Sleep_Local", lw=0.8)
    axis.plot(us, waves["v(vgnd)"], label="VGND", lw=0.8)
    axis.plot(us, waves["v(trim_done)"], label="trim_done", lw=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(f"Search of four trials and two requested wake-ups ({args.label})", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.search, dpi=90)


if __name__ == "__main__":
    main()
