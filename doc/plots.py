#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   Datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

from lpf import bench, datasheet, ladder, model
from lpf import spectrum as spectrum_fit

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MARKERS = dict(zip(CORNERS, "osd"))
SIZE    = (6, 3.4)
DPI     = 100

# fullscale record: outp outn inp inn reset cha chb charge ready
FULLSCALE_COLUMNS = 9
FULLSCALE_PERIODS = 384
WINDOW            = 256

# model sweep, every multiple of 250 Hz up to 20 kHz in one run
MODEL_STEP = 250.0
MODEL_EDGE = 20000.0

# passband detail, every multiple of 100 Hz up to the edge
DETAIL_STEP = 100.0
DETAIL_EDGE = 3400.0


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------
def model_sweeps(spec, step, edge):
    """(corner, frequencies, gains) of the model at each corner of the run."""
    sweeps = []
    with tempfile.TemporaryDirectory() as folder:
        for corner in CORNERS:
            run = spec / f"model/{corner}"
            parameters = model.read_parameters(run / "model.parameters")
            frequencies, gains = model.passband(Path(folder), parameters, bench.netlist_coefficients(run),
                                                step=step, edge=edge)
            sweeps.append((corner, frequencies, gains))
    return sweeps


def response(spec, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, frequencies, gains in model_sweeps(spec, MODEL_STEP, MODEL_EDGE):
        axis.semilogx(frequencies, gains, lw=1, label=f"model, {corner}")
    for corner in CORNERS:
        found = datasheet.printed(spec / f"twotone/{corner}/command.log")
        axis.semilogx([1000, 8000], [found["gain_1k_db"], -found["atten_8k_db"]], MARKERS[corner], color="black",
                      fillstyle="none", label=f"transistors, twotone, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-70, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "response.png")


def passband(spec, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, frequencies, gains in model_sweeps(spec, DETAIL_STEP, DETAIL_EDGE):
        axis.plot(frequencies / 1e3, gains, lw=1, label=f"model, {corner}")
    for corner in CORNERS:
        found = datasheet.printed(spec / f"twotone/{corner}/command.log")
        axis.plot([1.0], [found["gain_1k_db"]], MARKERS[corner], color="black", fillstyle="none",
                  label=f"transistors, twotone, {corner}")
    full_scale = datasheet.values(spec / "values.csv")["function_tt"]["tt"]
    axis.plot([1.0], [full_scale], "x", color="black", label="transistors, full scale, tt")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_xlim(0, DETAIL_EDGE / 1e3)
    axis.set_ylim(-0.5, 0.5)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output / "passband.png")


# ---------------------------------------------------------------------------
# Full-scale output spectrum
# ---------------------------------------------------------------------------
def spectrum(spec, output):
    times, columns = bench.read_wrdata(spec / "fullscale/tt/fullscale.dat", FULLSCALE_COLUMNS)
    samples = bench.ladder_samples(times, columns, FULLSCALE_PERIODS)
    record = samples[-WINDOW:, 0] - samples[-WINDOW:, 1]

    # The start-up ringing is fitted and taken out, as the THD figure does.
    # Two whole periods of 1 kHz fill the window, so no taper is needed.
    modes = bench.mode_list(bench.netlist_coefficients(spec / "fullscale/tt"))
    record = spectrum_fit.remove_modes(record, ladder.CLOCK, 1000.0, 9, modes)
    amplitudes = np.abs(np.fft.rfft(record)) / (WINDOW / 2)
    frequencies = np.fft.rfftfreq(WINDOW, 1 / ladder.CLOCK)
    tone = np.argmin(np.abs(frequencies - 1000.0))
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-12) / amplitudes[tone])

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.vlines(frequencies[1:] / 1e3, -160, levels[1:], color="black", lw=1)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, ladder.CLOCK / 2e3)
    axis.grid(True, alpha=0.3)
    axis.set_title("1 kHz at 1.4 Vpp, tt, transistors with lpf_int5 extracted, ringing removed", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "spectrum.png")


# ---------------------------------------------------------------------------
# Noise budget
# ---------------------------------------------------------------------------
def noise(spec, output):
    shares = [name for name, _ in datasheet.SHARES if name != "noise_uvrms"]
    labels = [words for name, words in datasheet.SHARES if name != "noise_uvrms"]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    width = 0.25
    for index, corner in enumerate(CORNERS):
        found = datasheet.printed(spec / f"noise/{corner}/command.log")
        heights = [found[name] for name in shares]
        axis.barh(np.arange(len(shares)) + (index - 1) * width, heights, width, label=corner)
    axis.set_yticks(np.arange(len(shares)))
    axis.set_yticklabels(labels, fontsize=8)
    axis.invert_yaxis()
    axis.set_xlabel("output noise, 0.3 to 3.4 kHz (uVrms, estimate)")
    axis.grid(True, axis="x", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "noise.png")


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a sign-off run's spec folder")
    parser.add_argument("spec", help="such as build/signoff/lpf/spec")
    parser.add_argument("output", nargs="?", default="doc", help="folder of the pictures")
    arguments = parser.parse_args()
    spec, output = Path(arguments.spec), Path(arguments.output)
    response(spec, output)
    passband(spec, output)
    spectrum(spec, output)
    noise(spec, output)


if __name__ == "__main__":
    bench.script(main)
