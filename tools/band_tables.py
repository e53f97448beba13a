#!/usr/bin/env python3
"""Band tables of the logic bench, from the oscillator bench"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daplaneclock.benches.common import (COMPLIANCE_MARGIN, band_frequencies,  # noqa: E402
                                         preset_level)
from daplaneclock.benches.logic import BAND_FILE, BANDS, write_band_table  # noqa: E402
from daplaneclock.ngspice import Corner, measured  # noqa: E402

CONFIG = "signoff/daplaneclock.toml"


def header_value(text, pattern, name):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"the header holds {len(found)} {name} lines, one expected")
    return float(found[0])


def table(corner_name, run_folder, work):
    """Tuning ends from an osc run, and a band sweep at the preset level on its netlist."""
    log = (run_folder / "command.log").read_text()
    header = run_folder / "header.spice"
    text = header.read_text()
    vdd = header_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd")
    temp = header_value(text, r"^\.temp\s+(\S+)", ".temp")
    low = [measured(log, f"f_b{band:02d}_low_mhz") for band in range(BANDS)]
    high = [measured(log, f"f_b{band:02d}_high_mhz") for band in range(BANDS)]

    corner = Corner(name=corner_name, vdd=vdd, temp=temp, header=header,
                    netlist=run_folder / "cells.spice", folder=work / f"preset_{corner_name}",
                    seed="")
    print(f"# {corner_name}: preset level", flush=True)
    vmid = preset_level(corner)
    print(f"# {corner_name}: 16 bands at the preset level {vmid:.3f} V", flush=True)
    middle = band_frequencies(corner, range(BANDS), vmid, "preset_bands") / 1e6
    points = [COMPLIANCE_MARGIN, vmid, vdd - COMPLIANCE_MARGIN]
    rows = [[low[band], middle[band], high[band]] for band in range(BANDS)]
    return vdd, temp, vmid, points, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", choices=["tt", "ss", "ff"])
    parser.add_argument("--from", dest="source", type=Path,
                        help="an existing osc run folder (one corner only)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "band_tables")
    arguments = parser.parse_args()
    if arguments.source and len(arguments.corners) != 1:
        parser.error("--from takes one corner")
    work = arguments.work.resolve()

    for name in arguments.corners:
        if arguments.source:
            run_folder = arguments.source.resolve()
            command = (f"signoff sim {CONFIG} osc --corner {name} "
                       f"(its run in {run_folder.relative_to(ROOT)})")
        else:
            out = work / f"osc_{name}"
            print(f"# {name}: osc bench", flush=True)
            subprocess.run(["signoff", "sim", CONFIG, "osc", "--corner", name, "--out", str(out)],
                           cwd=ROOT, check=True)
            run_folder = out / "spec" / "osc" / name
            command = f"signoff sim {CONFIG} osc --corner {name}"
        vdd, temp, vmid, points, rows = table(name, run_folder, work)
        path = ROOT / BAND_FILE.format(corner=name)
        path.parent.mkdir(parents=True, exist_ok=True)
        source = (f"{command} and a 16-band sweep at the preset level on that run's "
                  "header and cells")
        write_band_table(path, name, vdd, temp, vmid, points, rows, source)
        print(f"# {name}: wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
