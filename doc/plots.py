#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   Datasheet response curve from a sign-off run
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib
import numpy as np

from lpf import bench, ladder

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def figures(post):
    found = {}
    for line in Path(post).read_text().split("\n"):
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value.split()[0])
    return found


def main():
    parser = argparse.ArgumentParser(description="draw doc/response.png from a signoff run's spec folder")
    parser.add_argument("spec", help="such as build/signoff/lpf/spec")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)

    coefficients = bench.netlist_coefficients(spec / "twotone/tt")
    frequencies = np.logspace(2, np.log10(ladder.CLOCK / 2), 400)
    ideal = 20 * np.log10(np.abs(ladder.response(coefficients, frequencies)[:, 4]))

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(frequencies, ideal, color="black", lw=1, label="ladder with the netlist's ratios")
    for corner, marker in zip(CORNERS, "osd"):
        found = figures(spec / f"twotone/{corner}/post.log")
        axis.semilogx([1000, 8000], [found["gain_1k_db"], -found["atten_8k_db"]], marker, label=f"transistors, twotone, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/response.png")


if __name__ == "__main__":
    main()
