"""Deck assembly and ngspice runs shared by the censlew command benches."""

import os
import subprocess
import sys
from pathlib import Path

from .kit import KIT_CELLS

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ["spice/modulator.spice", "spice/switch_array.spice", "spice/censlew.spice",
          "spice/gated_load.spice", "spice/bench_parts.spice", "spice/trim_cosim.spice"]


class BenchError(RuntimeError):
    """A simulation that did not run to its end."""


def corner():
    """Corner settings that signoff hands a command bench."""
    names = ["CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{' '.join(missing)} unset; run the bench through signoff sim or signoff run")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


def preamble(settings):
    """Model, cell and level includes for a deck at the given corner."""
    cells = Path(settings["netlist"])
    if not cells.is_file():
        raise BenchError(f"cell netlist {cells} is missing")
    lines = [f".include {settings['header']}", f".include {cells}", f".include {KIT_CELLS}"]

    # The drawn core replaces the modulator level of the schematic.
    drawn = ".subckt modulator " in cells.read_text().lower()
    lines += [f".include {ROOT / level}" for level in LEVELS
              if not (drawn and level == "spice/modulator.spice")]
    return lines


def link_logic(folder):
    """Link the compiled trim logic into a run folder and return the link.

    ngspice lowercases the string parameter that carries the model's path to
    d_cosim, so a deck names this lowercase link instead of the build path.
    """
    vvp = ROOT / "build/logic/trim_sar.vvp"
    if not vvp.is_file():
        fail(f"{vvp} is missing; run make logic")
    link = Path(folder) / "trim_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    return link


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
