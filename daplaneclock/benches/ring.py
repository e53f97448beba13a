"""Ring bench: the drawn ring's top frequency"""

import dataclasses
import re
import time

from ..ngspice import ROOT, SimulationError
from .common import COMPLIANCE_MARGIN, band_frequencies, finish, progress, report

TOP_BAND = 15
# every leaf block but the ring stays a schematic with estimated wire loads
SCHEMATIC_CELLS = ("bias", "vtoi", "ring_supply", "phase_buffer", "feed_inverter", "feed_dummy",
                   "prescaler", "count_cell", "program_logic", "swallow_logic", "pfd", "pump",
                   "filter")


def with_schematics(corner, cells=SCHEMATIC_CELLS):
    """The corner with its netlist (the drawn ring alone) joined by the other blocks' schematics."""
    ring = corner.netlist.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s+ring\s", ring):
        raise SimulationError(f"{corner.netlist} holds no ring subcircuit")
    parts = [ring]
    for cell in cells:
        if re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", ring):
            raise SimulationError(f"{corner.netlist} already holds {cell}")
        parts.append((ROOT / "circuits" / f"{cell}.spice").read_text())
    # signoff's own netlist may lie in the same folder, so it is never written over
    corner.folder.mkdir(parents=True, exist_ok=True)
    joined = corner.folder / "ring_with_schematics.spice"
    joined.write_text("\n".join(parts) + "\n")
    return dataclasses.replace(corner, netlist=joined)


def run(corner):
    """Band 15 at the top of the vctrl compliance range, loaded by buffers and divider."""
    started = time.time()
    drawn = with_schematics(corner)
    vctrl = corner.vdd - COMPLIANCE_MARGIN

    # run the top band
    progress(f"ring at {corner.name}: band {TOP_BAND} with vctrl at {vctrl:.2f} V")
    frequency = band_frequencies(drawn, [TOP_BAND], vctrl, "top")[0]
    report("f_max_mhz", frequency / 1e6)
    finish("ring", started)
