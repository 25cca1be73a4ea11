"""Deck assembly and ngspice runs shared by the censlew command benches."""

import os
import subprocess
import sys
from pathlib import Path

from .corners import CORNERS, header
from .kit import KIT_CELLS

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ROOT / "build/xschem/leaves.spice"
DRAWN_CORE = ROOT / "build/extracted/modulator.spice"
LEVELS = ["spice/modulator.spice", "spice/switch_array.spice", "spice/censlew.spice",
          "spice/gated_load.spice", "spice/bench_parts.spice", "spice/trim_cosim.spice"]


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def corner():
    """Corner settings from signoff's environment, or typical when run by hand."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_VDD" in os.environ:
        vdd = float(os.environ["SIGNOFF_VDD"])
    elif name in CORNERS:
        vdd = CORNERS[name][3]
    else:
        raise BenchError(f"unknown corner {name} and no SIGNOFF_VDD")
    return {
        "name": name,
        "vdd": vdd,
        "header": os.environ.get("SIGNOFF_HEADER"),
        "netlist": os.environ.get("SIGNOFF_NETLIST"),
        "core": os.environ.get("CENSLEW_CORE", "schematic"),
        "dir": Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run" / name)),
    }


def preamble(settings):
    """Model, cell and level includes for a deck at the given corner."""
    lines = []
    if settings["header"]:
        lines.append(f".include {settings['header']}")
    else:
        lines += header(settings["name"])
    if settings["netlist"]:
        cells = [Path(settings["netlist"])]
    elif settings["core"] == "extracted":
        cells = [LEAVES, DRAWN_CORE]
    elif settings["core"] == "schematic":
        cells = [LEAVES]
    else:
        raise BenchError(f"unknown core {settings['core']}, expected schematic or extracted")
    for path in cells:
        if not path.is_file():
            raise BenchError(f"cell netlist {path} is missing; run make netlists, or make layout and signoff extract")
    lines += [f".include {path}" for path in cells]
    lines.append(f".include {KIT_CELLS}")

    # The drawn core replaces the modulator level of the schematic.
    drawn = any(".subckt modulator " in path.read_text().lower() for path in cells)
    lines += [f".include {ROOT / level}" for level in LEVELS
              if not (drawn and level == "spice/modulator.spice")]
    return lines


def run_ngspice(deck_path, log_path, expect):
    """Run ngspice in batch mode and fail unless it ran clean and wrote `expect`."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    text = Path(log_path).read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lstrip().lower().startswith(("error", "fatal"))
                or "unable to open" in line.lower() or "mismatched" in line.lower()
                or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems or not Path(expect).is_file():
        tail = "\n".join(problems[:10] or text.splitlines()[-20:])
        raise BenchError(f"ngspice failed (exit {result.returncode}), see {log_path}:\n{tail}")


def fail(message):
    """Report a failed bench on stderr and exit non-zero."""
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)
