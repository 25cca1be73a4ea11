#!/usr/bin/env python3
"""Relative sigma of a figure over the mismatch samples of a signoff run, with its upper bound."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from collect_figures import figures  # noqa: E402

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class SpreadError(Exception):
    pass


def _lower_gamma_series(a, x):
    term = total = 1.0 / a
    for k in range(1, 1000):
        term *= x / (a + k)
        total += term
        if abs(term) < abs(total) * 1e-15:
            break
    return total * math.exp(-x + a * math.log(x) - math.lgamma(a))


def _upper_gamma_fraction(a, x):
    # modified Lentz evaluation of the continued fraction
    tiny = 1e-300
    b = x + 1.0 - a
    c = 1.0 / tiny
    d = 1.0 / b
    h = d
    for k in range(1, 1000):
        an = -k * (k - a)
        b += 2.0
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        delta = d * c
        h *= delta
        if abs(delta - 1.0) < 1e-15:
            break
    return h * math.exp(-x + a * math.log(x) - math.lgamma(a))


def chi2_cdf(x, dof):
    if x <= 0:
        return 0.0
    a, half = dof / 2.0, x / 2.0
    if half < a + 1.0:
        return _lower_gamma_series(a, half)
    return 1.0 - _upper_gamma_fraction(a, half)


def chi2_quantile(p, dof):
    if not 0.0 < p < 1.0 or dof < 1:
        raise SpreadError(f"no chi-square quantile for p={p}, dof={dof}")
    low, high = 0.0, dof + 20.0 * math.sqrt(2.0 * dof) + 20.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if chi2_cdf(middle, dof) < p:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def relative_spread(values, confidence=0.9):
    """Sample sigma over the mean, and its one-sided upper bound (chi-square, n - 1 dof)."""
    n = len(values)
    if n < 3:
        raise SpreadError(f"{n} samples are too few for a spread")
    mean = sum(values) / n
    if mean <= 0:
        raise SpreadError(f"mean {mean:g} is not positive")
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    ratio = sigma / mean
    upper = ratio * math.sqrt((n - 1) / chi2_quantile(1.0 - confidence, n - 1))
    return {"n": n, "mean": mean, "sigma": sigma, "ratio": ratio, "upper": upper}


def sample_values(bench_folder, figure, samples=None):
    """The figure of every sample log under BENCH/CORNER_sample_N, by corner."""
    found = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            found.setdefault(match.group(1), {})[int(match.group(2))] = folder / "run.log"
    if not found:
        raise SpreadError(f"no sample folders in {bench_folder}")

    values = {}
    for corner, logs in found.items():
        expected = samples or max(logs)
        if sorted(logs) != list(range(1, expected + 1)):
            raise SpreadError(f"{corner}: samples {sorted(logs)} instead of 1 to {expected}")
        values[corner] = []
        for number in range(1, expected + 1):
            log = logs[number]
            read = figures(log) if log.is_file() else {}
            if figure not in read or not math.isfinite(read[figure]):
                raise SpreadError(f"{corner} sample {number}: no {figure} in {log}")
            values[corner].append(read[figure])
    return values


def worst(spreads):
    """The corner whose upper bound is largest."""
    return max(spreads, key=lambda corner: spreads[corner]["upper"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_folder", nargs="+", help="build/.../spec/BENCH of one or more runs")
    parser.add_argument("--figure", required=True)
    parser.add_argument("--samples", type=int, help="samples each corner must have")
    parser.add_argument("--confidence", type=float, default=0.9)
    args = parser.parse_args()

    spreads = {}
    try:
        for folder in args.bench_folder:
            for corner, values in sample_values(folder, args.figure, args.samples).items():
                if corner in spreads:
                    raise SpreadError(f"{corner} appears in two runs")
                spreads[corner] = relative_spread(values, args.confidence)
    except (SpreadError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"| corner | samples | mean | sigma/mean | {args.confidence:.0%} upper bound |")
    print("|---|---|---|---|---|")
    for corner, spread in spreads.items():
        print(f"| {corner} | {spread['n']} | {spread['mean']:.4g} | {spread['ratio']:.2%} | {spread['upper']:.2%} |")
    print(f"worst: {worst(spreads)}")


if __name__ == "__main__":
    main()
