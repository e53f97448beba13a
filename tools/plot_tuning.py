#!/usr/bin/env python3
"""Tuning curves of every band"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from daplaneclock.benches import common, osc  # noqa: E402
from daplaneclock.fingers import joined_copy, netlist_source  # noqa: E402
from daplaneclock.ngspice import Corner  # noqa: E402


def main(run_folder, output, corner_name="tt", vdd=1.8, temp=25):
    run_folder = Path(run_folder).resolve()
    netlist = run_folder / "cells.spice"
    corner = Corner(corner_name, vdd, temp, run_folder / "header.spice",
                    joined_copy(netlist, run_folder / "tuning"), run_folder / "tuning", "")
    vctrl = np.linspace(0.45, vdd - 0.45, 5)
    print(f"# tuning curves at {corner_name}: 16 bands x {vctrl.size} points", flush=True)

    # sweep as the oscillator bench does, which lengthens its windows for a slow band
    def curve(index, v):
        ceiling = 1 / (common.STEPS_PER_CYCLE * common.step_guess(15, v, vdd))
        return osc.sweep(corner, range(16), v, f"curve_{index}", ceiling, vdd, temp=temp)

    frequency = np.array(common._in_parallel(curve, list(enumerate(vctrl)))).T / 1e6

    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band in range(16):
        axes.plot(vctrl, frequency[band], marker="o", markersize=3, label=f"{band}")
    axes.axhspan(500, 750, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning curves, {netlist_source(netlist)}, {corner_name}")
    axes.legend(title="band", ncol=2, fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"# wrote {output}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_tuning.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
