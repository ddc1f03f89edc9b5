#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep.py   gm/ID table sweep of one device at one corner
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lpf.limits.toml"
WIDTH = 5.0

# Lengths that the kit bins at W = 5 um, from minimum to 4 um
LENGTHS = {
    "nfet_01v8":     [0.15, 0.25, 0.5, 1.0, 2.0, 4.0],
    "nfet_01v8_lvt": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8":     [0.15, 0.25, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0, 1.5, 2.0, 4.0],
}
PARAMETERS = ["id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat"]
VGS_STEP = 0.01
VDS_STEP = 0.05
NOISE_VGS_STEP = 0.05
NOISE_FREQUENCIES = (1.0, 1e8)


def corner_settings(name):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"sweep.py: corner {name} is not in {LIMITS.name}")


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("sweep.py: PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"sweep.py: {path} not found")
    return path


def device_name(index, device):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{{}}]"


def write_deck(path, device, corner, lengths):
    vdd = float(corner["vdd"])
    sign = -1.0 if device.startswith("pfet") else 1.0
    vgs_stop = sign * vdd
    vds_start = sign * VDS_STEP
    vds_stop = sign * vdd
    noise_vds = sign * vdd / 2
    lines = [
        f"gm/ID sweep {device} {corner['name']}",
        f'.lib "{kit_library()}" {corner["process"]}',
        f".temp {corner['temp']}",
        f"vg g 0 dc 0 ac 1",
        f"vd d 0 dc {noise_vds}",
    ]
    junction = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    for index, length in enumerate(lengths):
        lines += [
            f"vs{index} d d{index} 0",
            f"XM{index} d{index} g 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} nf=1 "
            f"ad={junction:.4f} as={junction:.4f} pd={perimeter:.4f} ps={perimeter:.4f}",
            f"h{index} n{index} 0 vs{index} 1",
        ]

    vectors = []
    for index in range(len(lengths)):
        template = device_name(index, device)
        vectors += [template.format(parameter) for parameter in PARAMETERS]

    lines += [".control", "set noaskquit"]

    # Drain-current noise at half supply, one output at a time
    noise_points = np.arange(NOISE_VGS_STEP * 2, vdd + 1e-9, NOISE_VGS_STEP)
    values = " ".join(f"{sign * value:.3f}" for value in noise_points)
    low, high = NOISE_FREQUENCIES
    lines.append(f"foreach vgs {values}")
    lines.append("  alter vg dc=$vgs")
    for index in range(len(lengths)):
        lines += [
            f"  noise v(n{index}) vg lin 2 {low} {high}",
            "  let flicker = noise1.onoise_spectrum[0]",
            "  let white = noise1.onoise_spectrum[1]",
            f"  echo NOISE {index} $vgs $&flicker $&white",
            "  destroy all",
        ]
    lines.append("end")

    # Operating-point parameters over the bias grid
    # The save list is given only now because it would also hide the noise vectors.
    lines += ["save v(g) v(d)"] + [f"save {vector}" for vector in vectors]
    lines += [
        f"dc vg 0 {vgs_stop} {sign * VGS_STEP} vd {vds_start} {vds_stop} {sign * VDS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata dc.txt v(g) v(d) {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return vectors, noise_points


def parse_dc(path, vectors, lengths, vdd):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SystemExit(f"sweep.py: {path} has no usable sweep")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    vgs_count = int(round(vdd / VGS_STEP)) + 1
    vds_count = data.shape[0] // vgs_count
    if vgs_count * vds_count != data.shape[0]:
        raise SystemExit(f"sweep.py: {path} has {data.shape[0]} rows, not a full grid")
    shape = (vds_count, vgs_count)
    tables = {}
    for parameter in PARAMETERS:
        stack = []
        for index in range(len(lengths)):
            key = vectors[index * len(PARAMETERS) + PARAMETERS.index(parameter)].lower()
            if key not in columns:
                raise SystemExit(f"sweep.py: {key} missing from {path}")
            stack.append(columns[key].reshape(shape))
        tables[parameter] = np.abs(np.array(stack))
    vgs = np.abs(columns["v(g)"].reshape(shape)[0])
    vds = np.abs(columns["v(d)"].reshape(shape)[:, 0])
    return vgs, vds, tables


def parse_noise(log, lengths, noise_points):
    flicker = np.full((len(lengths), len(noise_points)), np.nan)
    white = np.full_like(flicker, np.nan)
    pattern = re.compile(r"^NOISE (\d+) (\S+) (\S+) (\S+)$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        index = int(match.group(1))
        column = int(np.argmin(np.abs(noise_points - abs(float(match.group(2))))))
        flicker[index, column] = float(match.group(3)) ** 2
        white[index, column] = float(match.group(4)) ** 2
    if np.isnan(flicker).any():
        raise SystemExit("sweep.py: noise sweep is incomplete")
    return flicker, white


def main():
    parser = argparse.ArgumentParser(description="gm/ID sweep of one device")
    parser.add_argument("device", choices=sorted(LENGTHS))
    parser.add_argument("corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    args = parser.parse_args()

    corner = corner_settings(args.corner)
    lengths = LENGTHS[args.device]
    out = Path(args.out)
    work = out / f"run_{args.device}_{args.corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")

    deck = work / "sweep.sp"
    vectors, noise_points = write_deck(deck, args.device, corner, lengths)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                            capture_output=True, text=True)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"sweep.py: ngspice failed, see {work / 'ngspice.log'}")

    if not (work / "dc.txt").is_file():
        raise SystemExit(f"sweep.py: ngspice wrote no sweep, see {work / 'ngspice.log'}")
    vdd = float(corner["vdd"])
    vgs, vds, tables = parse_dc(work / "dc.txt", vectors, lengths, vdd)
    flicker, white = parse_noise(result.stdout, lengths, noise_points)

    target = out / f"{args.device}_{args.corner}.npz"
    np.savez_compressed(
        target, device=args.device, corner=args.corner, process=corner["process"],
        vdd=vdd, temp=float(corner["temp"]), w=WIDTH, l=np.array(lengths),
        vgs=vgs, vds=vds, noise_vgs=noise_points, noise_vds=vdd / 2,
        noise_frequencies=np.array(NOISE_FREQUENCIES),
        sid_flicker=flicker, sid_white=white, **tables)
    print(f"{target}: {len(lengths)} lengths, {vds.size} x {vgs.size} bias points")


if __name__ == "__main__":
    sys.exit(main())
