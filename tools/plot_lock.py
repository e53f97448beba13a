#!/usr/bin/env python3
"""Lock transient of the loop bench"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from daplaneclock import measure  # noqa: E402
from daplaneclock.fingers import netlist_source  # noqa: E402
from daplaneclock.ngspice import read_table  # noqa: E402


def main(run_folder, output, vdd=1.8):
    wave = read_table(Path(run_folder) / "loop" / "loop.dat",
                      ["time", "v(ref)", "v(fdiv)", "v(xpll.vctrl)"])
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2)
    divided = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    errors = measure.phase_errors(reference, divided)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(wave["time"] * 1e6, wave["v(xpll.vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock transient, {netlist_source(Path(run_folder) / 'cells.spice')}, tt")
    bottom.plot(divided * 1e6, errors * 1e9, marker=".", linewidth=0.8)
    bottom.axhspan(-0.25, 0.25, color="0.9", zorder=0)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"# wrote {output}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_lock.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
