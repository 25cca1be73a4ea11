#!/usr/bin/env python3
"""Gather the "name = number" figures of bench logs into one CSV table."""

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(log):
    """Every figure a log prints, the last value of each name winning."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def table(runs, names):
    """Rows of label, status and the named figures; a run without them is a failure."""
    rows = []
    for label, log in runs:
        path = Path(log)
        values = figures(path) if path.is_file() else {}
        missing = [name for name in names if name not in values]
        status = "ok" if not missing else "failed: no " + " ".join(missing)
        rows.append([label, status] + [values.get(name, "") for name in names])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--names", required=True, help="figures to tabulate, with commas")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("runs", nargs="+", help="LABEL=LOG")
    args = parser.parse_args()

    names = args.names.split(",")
    runs = [item.split("=", 1) for item in args.runs]
    rows = table(runs, names)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "status"] + names)
        writer.writerows(rows)
    print(args.out.read_text(), end="")
    sys.exit(1 if any(row[1] != "ok" for row in rows) else 0)


if __name__ == "__main__":
    main()
