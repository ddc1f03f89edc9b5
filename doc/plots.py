#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   Datasheet curves from a sign-off run's records
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib
import numpy as np

from lpf import bench, ladder

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def response(coefficients, twotone, path):
    frequencies = np.logspace(2, np.log10(ladder.CLOCK / 2), 400)
    ideal = 20 * np.log10(np.abs(ladder.response(coefficients, frequencies)[:, 4]))
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(frequencies, ideal, label="ladder with the netlist's ratios")
    axis.semilogx([1000, 8000], [twotone["gain_1k_db"], -twotone["atten_8k_db"]], "o", label="transistors, twotone at tt")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def fullscale(record, path):
    times, columns = bench.read_wrdata(record, 4)
    keep = times >= bench.RELEASE
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot((times[keep] - bench.RELEASE) * 1e3, columns[keep, 0] - columns[keep, 1], lw=0.8, label="outp - outn")
    axis.plot((times[keep] - bench.RELEASE) * 1e3, columns[keep, 2] - columns[keep, 3], lw=0.8, label="inp - inn")
    axis.set_xlabel("time after release (ms)")
    axis.set_ylabel("differential (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet curves from a signoff run folder")
    parser.add_argument("run", help="the run's spec folder, such as build/signoff/lpf/spec")
    arguments = parser.parse_args()
    spec = Path(arguments.run)
    twotone = {}
    for line in (spec / "twotone/tt/post.log").read_text().split("\n"):
        name, _, value = line.partition(" = ")
        if value:
            twotone[name.strip()] = float(value.split()[0])
    coefficients = bench.netlist_coefficients(spec / "twotone/tt")
    response(coefficients, twotone, "doc/response.png")
    fullscale(spec / "fullscale/tt/fullscale.dat", "doc/fullscale.png")


if __name__ == "__main__":
    main()
