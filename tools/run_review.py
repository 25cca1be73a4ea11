#!/usr/bin/env python3
"""Run a design-review deck over corners and parameter sets, outside signoff."""

import argparse
import csv
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from collect_figures import figures                     # noqa: E402
from censlew.bench import DRAWN_CORE, ROOT, BenchError, run_ngspice   # noqa: E402
from censlew.corners import header                       # noqa: E402
from censlew.kit import KIT_CELLS                        # noqa: E402


def one_run(deck, corner, params, folder, core):
    folder.mkdir(parents=True, exist_ok=True)
    lines = header(corner)
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += [f".include {KIT_CELLS}"]
    text = deck.read_text()
    if core == "extracted":
        if not DRAWN_CORE.is_file():
            return {"error": f"{DRAWN_CORE} is missing; run make layout and signoff extract"}
        text = text.replace(".include $ROOT/spice/modulator.spice", f".include {DRAWN_CORE}")
    body = text.replace("$ROOT", str(ROOT)).splitlines()
    done = folder / "done"
    done.unlink(missing_ok=True)
    text = "\n".join([body[0]] + lines + body[1:]) + "\n"
    (folder / "run.sp").write_text(text.replace(".endc", f"echo finished > {done}\n.endc"))
    try:
        run_ngspice(folder / "run.sp", folder / "run.log", done)
    except BenchError as error:
        return {"error": str(error).splitlines()[0]}
    return figures(folder / "run.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=V1,V2,... swept in every combination")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--core", choices=["schematic", "extracted"], default="schematic",
                        help="the modulator level of the schematic, or the drawn core as extracted")
    args = parser.parse_args()

    sweeps = [(item.split("=")[0], item.split("=")[1].split(",")) for item in args.param]
    names = [name for name, _ in sweeps]
    combos = list(itertools.product(*[values for _, values in sweeps])) or [()]
    base = ROOT / "build/review" / args.core / args.deck.stem
    jobs = []
    for corner in args.corners:
        for combo in combos:
            params = dict(zip(names, combo))
            tag = "_".join([corner] + [f"{k}{v}" for k, v in params.items()])
            jobs.append((corner, params, base / tag))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: one_run(args.deck, *job, args.core), jobs))

    keys = sorted({key for result in results for key in result})
    table = base.with_suffix(".csv")
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + names + keys)
        for (corner, params, _), result in zip(jobs, results):
            writer.writerow([corner] + list(params.values()) + [result.get(key, "") for key in keys])
    print(table.read_text())
    failed = [job for job, result in zip(jobs, results) if "error" in result]
    for corner, params, folder in failed:
        print(f"run failed: {corner} {params}, see {folder}/run.log")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
