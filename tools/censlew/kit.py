"""Paths of the SKY130 kit on this machine."""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
