#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lookup.py   gm/ID table queries for device sizing
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
BOLTZMANN = 1.380649e-23


def load(device, corner, folder=TABLES):
    path = Path(folder) / f"{device}_{corner}.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found, run 'make gmid' first")
    with np.load(path) as data:
        return {key: data[key] for key in data.files}


def _vds_slice(table, name, length_index, vds):
    grid = table["vds"]
    if not grid[0] <= vds <= grid[-1]:
        raise ValueError(f"VDS {vds} V is outside the table ({grid[0]} to {grid[-1]} V)")
    upper = int(np.clip(np.searchsorted(grid, vds), 1, grid.size - 1))
    share = (vds - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    values = table[name][length_index]
    return (1 - share) * values[upper - 1] + share * values[upper]


def _length_pair(table, length):
    lengths = table["l"]
    if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
        raise ValueError(f"L {length} um is outside the table ({lengths[0]} to {lengths[-1]} um)")
    exact = np.flatnonzero(np.isclose(lengths, length))
    if exact.size:
        return [(int(exact[0]), 1.0)]
    upper = int(np.clip(np.searchsorted(lengths, length), 1, lengths.size - 1))
    low, high = lengths[upper - 1], lengths[upper]
    share = np.log(length / low) / np.log(high / low)
    return [(upper - 1, 1 - share), (upper, share)]


def _at_gmid(table, length_index, vds, gmid):
    current = _vds_slice(table, "id", length_index, vds)
    ratio = _vds_slice(table, "gm", length_index, vds) / np.maximum(current, 1e-30)

    # Only the branch above the gm/ID peak is single-valued
    peak = int(np.argmax(np.where(current > 1e-12, ratio, 0)))
    branch = ratio[peak:]
    if not branch[-1] <= gmid <= branch[0]:
        raise ValueError(f"gm/ID {gmid} is outside {branch[-1]:.1f} to {branch[0]:.1f} "
                         f"at L {table['l'][length_index]} um")
    vgs = np.interp(gmid, branch[::-1], table["vgs"][peak:][::-1])

    def value(name):
        return float(np.interp(vgs, table["vgs"], _vds_slice(table, name, length_index, vds)))

    point = {name: value(name) for name in ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")}
    point["vgs"] = float(vgs)

    noise_vgs = table["noise_vgs"]
    for name in ("sid_flicker", "sid_white"):
        point[name] = float(np.exp(np.interp(vgs, noise_vgs, np.log(table[name][length_index]))))
    return point


def query(device, corner, length, gmid, vds=None, current=None, folder=TABLES):
    """Sizing figures of one device at gm/ID, L and VDS, for one width or for a drain current."""
    table = load(device, corner, folder)
    if vds is None:
        vds = float(table["vdd"]) / 2
    points = [(_at_gmid(table, index, vds, gmid), share)
              for index, share in _length_pair(table, length)]
    merged = {key: sum(point[key] * share for point, share in points) for key in points[0][0]}

    width = float(table["w"])
    temp = float(table["temp"]) + 273.15
    result = {
        "device": device, "corner": corner, "l_um": length, "vds_v": vds, "gmid": gmid,
        "vgs_v": merged["vgs"], "vth_v": merged["vth"], "vdsat_v": merged["vdsat"],
        "id_per_um": merged["id"] / width,
        "intrinsic_gain": merged["gm"] / merged["gds"],
        "ft_hz": merged["gm"] / (2 * np.pi * merged["cgg"]),
        "cgg_per_um": merged["cgg"] / width,
        "gamma": merged["sid_white"] / (4 * BOLTZMANN * temp * merged["gm"]),
        "flicker_vg2_um_at_1hz": merged["sid_flicker"] / merged["gm"] ** 2 * width,
    }
    if current is not None:
        result["id_a"] = current
        result["w_um"] = current / result["id_per_um"]
        result["gm_s"] = gmid * current
        result["gds_s"] = result["gm_s"] / result["intrinsic_gain"]
        result["cgg_f"] = result["cgg_per_um"] * result["w_um"]
    return result


def legal_widths(device, length):
    """Widths (um) that the kit's model bins accept at this length, nf = 1."""
    pdk = os.environ.get("PDK_ROOT", "")
    path = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice" / f"sky130_fd_pr__{device}.pm3.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found")
    pattern = re.compile(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)")
    ranges = []
    for match in pattern.finditer(path.read_text()):
        lmin, lmax, wmin, wmax = (float(value) * 1e6 for value in match.groups())
        if lmin <= length <= lmax:
            ranges.append((round(wmin, 3), round(wmax, 3)))
    return sorted(set(ranges))


def main():
    parser = argparse.ArgumentParser(description="gm/ID table query")
    parser.add_argument("device")
    parser.add_argument("corner")
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--gmid", type=float, required=True, help="gm/ID in 1/V")
    parser.add_argument("--vds", type=float, help="|VDS| in V, default half the supply")
    parser.add_argument("--id", type=float, help="drain current in A, to size the width")
    parser.add_argument("--bins", action="store_true", help="also list the legal widths at this L")
    args = parser.parse_args()
    try:
        result = query(args.device, args.corner, args.l, args.gmid, args.vds, args.id)
    except (FileNotFoundError, ValueError) as error:
        print(f"lookup.py: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        text = f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{key:<24}{text}")
    if args.bins:
        print(f"{'legal_w_um':<24}{legal_widths(args.device, args.l)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
