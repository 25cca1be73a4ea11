"""Runs tests/logic/cosim_demo.sp in the run folder that signoff sim gives it.

The deck finds cosim_paths.spice in its own folder: the corner's model header,
the kit cells, the co-simulation wrapper and the name of the compiled logic.
The compiled logic is linked into the run folder by link_logic.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from censlew.bench import ROOT, BenchError, corner, fail, link_logic, run_ngspice   # noqa: E402
from censlew.kit import KIT_CELLS   # noqa: E402

FIGURES = ("expected", "search_done", "wakes_ok", "code", "function_ok")


def main():
    try:
        settings = corner()
        folder = settings["dir"]
        link_logic(folder)
        (folder / "cosim_paths.spice").write_text("\n".join([
            "* Paths for the trim_sar co-simulation, written by tests/logic/cosim_demo.py",
            f".include {settings['header']}",
            f".include {KIT_CELLS}",
            f".include {ROOT / 'spice/trim_cosim.spice'}",
            '.param trim_sar_vvp="trim_sar.vvp"',
        ]) + "\n")
        deck = folder / "cosim_demo.sp"
        deck.write_text((ROOT / "tests/logic/cosim_demo.sp").read_text())
        log = folder / "cosim_demo.log"
        run_ngspice(deck, log, log)
    except BenchError as error:
        fail(str(error))
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("trial "):
            print(line)
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            fail(f"{log} has no {name}")
        print(f"{name} = {match.group(1)}")


if __name__ == "__main__":
    main()
