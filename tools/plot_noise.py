#!/usr/bin/env python3
"""Phase noise by source, from the model bench's table"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ModelError  # noqa: E402
from model.noise import read_table  # noqa: E402


def main(run_folder, output):
    table = read_table(run_folder)
    print(f"# read {len(table.frequency_hz)} offsets at {table.corner}", flush=True)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, values in table.dbc.items():
        if name == "total":
            continue
        jitter = table.jitter_s(name) * 1e12
        axes.semilogx(table.frequency_hz, values, linewidth=0.9,
                      label=f"{name.replace('_', ' ')} ({jitter:.2f} ps)")
    total = table.jitter_s() * 1e12
    axes.semilogx(table.frequency_hz, table.dbc["total"], color="black", linewidth=1.4,
                  linestyle="--", label=f"total ({total:.2f} ps rms)")
    axes.set_title(f"Phase noise by source, model estimate, {table.corner}")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, "estimate from simulated sensitivities and device noise; "
                "the reference is noiseless", fontsize=6, ha="right", va="bottom")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"# wrote {output} ({total:.2f} ps rms from 10 kHz to 100 MHz)", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_noise.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except ModelError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
