"""Model headers for runs outside signoff, laid out as signoff lays its own."""

from .kit import COMBINED

# name: process, resistor and capacitor corner, supply, temperature
CORNERS = {
    "tt": ("tt", "typical", "typical", 1.8, 27),
    "ss_n40C_1v62": ("ss", "high", "high", 1.62, -40),
    "ff_85C_1v98": ("ff", "low", "low", 1.98, 85),
    # crossings run before the corners count as closed
    "ss_85C_1v62": ("ss", "high", "high", 1.62, 85),
    "ss_n40C_1v62_rclow": ("ss", "low", "low", 1.62, -40),
    "ff_85C_1v62": ("ff", "low", "low", 1.62, 85),
    "ff_n40C_1v98": ("ff", "low", "low", 1.98, -40),
    "ff_85C_1v98_rchigh": ("ff", "high", "high", 1.98, 85),
    "ff_85C_1v98_caphigh": ("ff", "low", "high", 1.98, 85),
}

NOMINAL = {"typical": "nom", "high": "high", "low": "low"}


def header(name):
    """Model includes, temperature and supply of a named corner."""
    process, res, cap, vdd, temp = CORNERS[name]
    lines = [f"* {name}"] + [f".param {key}=0" for key in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {key}=1" for key in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
              f".include {COMBINED}/continuous/parameters_res_{NOMINAL[res]}.spice",
              f".include {COMBINED}/continuous/parameters_cap_{NOMINAL[cap]}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return lines
